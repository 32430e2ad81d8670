# Conversion bench: window preset from the full ramp's start transient

The first windowed conversion took the count preset from the full-length ramp alone, assuming that a ramp started from any level leaves the reset switch the way the full ramp does. The bench's own check, which compares the window's ramp with the prediction, found it 0.39 counts off at half scale, because the switch's release pedestal depends on the level. Each signal window now gets its own short ramp run from its start level, and its count is preset from the time at which the full-length ramp reaches the level that this ramp has after 40 counts.
