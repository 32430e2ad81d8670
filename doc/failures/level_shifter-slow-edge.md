# Level shifter delay at ss_cold

The plain two-inverter level shifter took 74 ns at ss_cold (15.5 ns at tt) from the moment the comparator output crossed the shifter's DC threshold to the CMP_L edge, against a 10 ns limit. At 1.08 V and -25 C both thick-gate devices of the first inverter sit in weak inversion at the threshold, and the comparator output rises at only about 2 to 3 V/us, so the first stage output moves slowly. A weak thin-gate PMOS keeper from VDDL to the first stage output, gated by CMP_L, now raises the threshold, where the input device conducts more, and lets go as CMP_L rises, so the edge regenerates. The ramp test gives 8.2 ns at tt, 6.5 ns at ss_cold and 8.7 ns at ff_hot from thresholds of 0.76, 0.85 and 0.70 V.
