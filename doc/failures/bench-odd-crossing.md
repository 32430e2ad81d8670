# Odd victim's crossing level

The first parity runs took an odd victim's later crossing from the step of its own input between 15 ns after auto-zero and the preset. That span holds the tail of the auto-zero release step as well as the plate step, so it read 127.5 mV at tt where the edges were 79 counts apart, and the odd victim's delay came out negative. The odd victim's crossing is now taken from the difference between its input and an even victim's at the same time after the plates have switched, so the release step drops out. Its windows are also preset at that later crossing, where a window preset at the even crossing read 0.28 counts off the full-length ramp.
