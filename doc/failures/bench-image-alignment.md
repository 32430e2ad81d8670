# Interference bench: odd neighbours out of step in the image case

The image case is meant to put all 255 neighbours in the victim's signal window together. Its first version lowered the odd neighbours' pixels by the odd columns' later crossing, which it read from an odd victim's input step over the input's gain (later_crossing, as in the parity bench). In `signoff run signoff/missca.toml` from 2026-12-23 23:11 UTC (comparator extracted, other blocks schematic), the odd neighbours' edge at the image mode's worst lead came 0.72 counts before the even ones' at tt, 0.54 at ss_cold and 0.93 at ff_hot. So the case had 127 and 128 columns committing about a count apart, not together.

Cause: the input step gives where the odd columns' inputs cross back to their auto-zero level. It does not give when their level shifters commit, and that is what loads the shared rails. Why the two differ by most of a count was not traced.

Fix: the bench now corrects the shift from the image case itself. It runs the case at lead 0 and moves the odd pixels by the measured distance between the two edges. It repeats this until the edges lie within 0.05 counts, in at most three runs, and stops if they do not. The aligned run serves as the image case at lead 0. In the clean-clone `bash .ci/run` of 7a3a2df (2026-12-24 00:35 UTC), two runs per corner aligned the edges to 0.001 to 0.004 counts. The bench prints that distance as alignment_counts.
