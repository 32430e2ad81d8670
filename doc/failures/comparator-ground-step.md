# Comparator ground current step

The first cut of the comparator stepped its GNDA2 current by 5.2% of the static 1.5 uA in the ramp test at tt, while the VDDA2 current held within 0.15%. Charge was leaving the output node through gates that return to other pins: a 4 um x 1 um clamp whose well sat on OUT (gate to VCL) and the level shifter input, while the 30 um² gate of the common-source device coupled the moving D1 node into GNDA2. In addition, OUT sat near 1 V during auto-zero and was still falling from it during counts -64 to -48, so the static window itself carried 1.2% of extra ground current. The clamp was cut to 1 um x 0.45 um, the level shifter input to 0.3 um and 0.6 um wide devices, the diode loads and common-source device to 0.4 um x 8 um units, and an NMOS switch on AZ now holds OUT at GNDA2 during auto-zero. The same ramp test gives 0.82% at tt, 0.93% at ss_cold and 0.76% at ff_hot.
