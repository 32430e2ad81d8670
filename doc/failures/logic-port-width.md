# Capture harness input width

The first ngspice run of the capture harness read code 1023 with the over-range flag set and neither valid bit, although the logic counted. The harness declared an 18-bit input vector for 17 input signals. d_cosim maps the listed nodes onto the vector from its most significant bit, so every input landed one bit too high and the comparator edge never reached the capture registers. The vector is now 17 bits wide, and the example deck reads code 72 with both valid bits set at the typical corner, both by hand and under signoff.
