# Interference path in the reset window

On a chip every column crosses its reset window with its neighbours. This note records where that coincidence enters the victim column, and what the design does about each path. All figures come from the interference bench's own decks at ff_hot (ff, 3.6 V, 1.32 V, 90 C, bcs passives, 5.85 Ohm rails) with the comparator extracted and the other blocks on the schematic. The decks were run by hand outside the sign-off tool on 2026-12-22 between 18:05 and 19:10 UTC, with the corner's header written as the tool writes it.

## Method

Two CDS pairs were compared at mid scale. In the reference the neighbours cross in neither window (their column lines step 200 LSB down just after auto-zero). In the other they cross the reset window together with the victim and stay quiet in the signal window. Both decks were rerun with the victim's inner nodes and the far ends of every shared line written out. Each shared node was then replayed into the victim alone. Every pin of the victim was cut from its line and driven by a source that carries the active run's waveform of that line, and one pin at a time took the reference run's waveform instead. The change of the victim's reset edge against the run with no pin swapped is that node's part. The victim's own kick into its lines is absent in these replays, so the parts add up only roughly, and the figures below are read as a ranking.

## Before the repair

The victim's reset edge came 3.26 ns later with the neighbours crossing than without, and its code moved -0.304 counts. Of that, 1.70 ns was already there at the victim's analog crossing, and the rest came between the crossing and the edge.

| Node replayed | Reset edge moves (ns) |
|---|---|
| victim's column line | -2.72 |
| GNDL | -2.16 |
| VDDL and GNDL together | -1.86 |
| VBP | -0.74 |
| VBP, VBPC and VCL together | -0.90 |
| VREF | +0.37 |
| ramp line, VBPC, VCL, VDDA, GNDA, AZ | within ±0.03 each |

The largest path was not the comparator. The reference's 255 column lines stepping 195 mV down pulled the shared gate line of the pixels' current sinks by 4.4 mV, which recovered with a time constant of about 400 ns through the pad's master device. The victim's own sink followed it, so its column line still stood 0.16 mV off at its reset crossing 0.8 us later. The second path was the logic ground. The 256 level shifters commit within a nanosecond of each other, and GNDL at the far end moved by about 2 mV while the victim's own shifter was still deciding. The third was VBP, which the neighbours' stage 1 tails and stage 2 loads pulled up by 0.5 mV through the window. That lowered the victim's load current while its output slewed.

## Repair

Each column's current sink now samples the shared bias during auto-zero and holds it on a capacitor to the pad ground through the row. This is the column bias sampling of Hyeon et al., "A Low-Power CMOS Image Sensor With Multiple-Column-Parallel Readout Structure", Section III. The sink is part of the pixel bench model, and the datasheet states it as a condition on the pixel array. The hold capacitor returns to the pad ground as the shared line did, so a step of the column's own ground still moves the pixel output. The runs below used a hold capacitor of 150 fF (cap_cmim, 10 um by 10 um). The design carries 1.35 pF (30 um by 30 um), because with 150 fF the release of the sampling switch and the sink's own gate-drain capacitance moved the victim's column line by 3.6 mV at auto-zero's end and by 0.9 mV over a full-scale fall, which the model's agreement with the transistor column could not carry.

| Run at ff_hot, neighbours crossing the reset window with the victim | Code shift (counts) | At the crossing (ns) | Reset edge (ns) |
|---|---|---|---|
| before | -0.304 | 1.70 | 3.26 |
| column bias sampling | -0.140 | 0.02 | 1.41 |

After the repair the victim's column line no longer carries the neighbours' steps (replay part +0.08 ns). GNDL (-1.99 ns) and VBP (-0.83 ns) remain. The GNDL path is the simultaneous commit of the level shifters, which the timing shift between odd and even columns halves (Kato et al., "Circuit Techniques to Improve Low-Light Characteristics and High-Accuracy Evaluation System for CMOS Image Sensor", Section 2). The odd columns cross 46 to 113 counts after the even ones over the corners, and at ss_cold, where the shift is least, still 15 counts after the even victim's edge (the parity bench's row shift_clear), so their commits and their pull on VBP fall after that edge.

Two other repairs were tried on top of the column bias sampling, in the same pair of decks. Three times the VBP decoupling in the bias block (67.5 pF) left the shift at -0.145 counts, because the neighbours' charge reaches the victim along the line before the decoupling at its near end takes it. Four times the level shifter's local VDDL to GNDL decoupling (about 440 fF) took it to -0.111 counts. Neither is in the design, since the timing shift answers both paths at their source.
