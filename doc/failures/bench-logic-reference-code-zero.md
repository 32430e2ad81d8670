# Logic bench: code 0 of the reference sweep never crossed

The exhaustive search read no edge at code 0, at every ramp, which the fast ramp's case showed: its nearest code is 0. The ramp model sets its slope when its trim input changes and its held level when its reset input or VRST changes. The reference ramp's trim and VRST were declared with their first values, which raises no event in Icarus, so the first reference row ran with a slope and a held level of zero. The reference trim and VRST are now declared without a value and set once the reset test is done, so each first value is a change.
