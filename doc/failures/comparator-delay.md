# Comparator delay with a 97 fF band limit

With an 8 um x 8 um cap_cmim (about 97 fF) from OUT to GNDA2, the ramp test at tt gave a delay of 374 ns (37 counts) from the ideal crossing to the CMP_L edge, above the 200 to 300 ns aimed for. Stage 2 integrates the deficit of its load current, so the delay grows with the output capacitance. A 6.5 um x 6.5 um capacitor (about 64 fF) gives 272 ns at tt, 313 ns at ss_cold and 228 ns at ff_hot in the same test, with the level shifter's raised threshold included.
