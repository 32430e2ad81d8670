# Conversion bench: ramp parked at the trip point during the transfer

The first array run reset the ramp to its auto-zero level during the transfer, which is the comparator's trip point, and preset it only 200 ns before the signal window. The comparator sat high through the transfer and did not return low before the window, so the signal edge was missing. As in the row's own timing, the ramp now waits at the reset window's start level through the transfer and is preset once the pixel has settled.
