# Comparator layout: coupling into OUT, D1 and the inputs

The first routing of the drawn comparator (C1 right of the jumpers, every metal2 track run the full height of its row, tracks and jumpers at the minimum pitch in any order) raised the stage 2 step at tt from 0.55% on the schematic to 3.16% and the stage2 bench's delay from 337 ns to 413 ns, in the stage2 bench of the comparator's own configuration (`signoff sim signoff/comparator.toml stage2 --corner tt --samples 0`, extracted). Magic found 6.8 fF from OUT to D1, the gate of M8, mostly from the two nets' neighbouring jumpers and tracks, 18 fF from OUT to GNDA2 along the long OUT bus, and 11.7 fF and 12.5 fF of wiring on INP and INN, with 2.1 fF from INN to D1 and 2.1 fF between the inputs, where the schematic had estimated 2 fF on each input.

C1 now sits beside M12, each track runs only between its vias and its bus, each jumper sits near its net's devices at least 1.2 um from the next, OUT, INP and INN have empty slots beside them in both channels, and the pair's tracks run D1, INP, TAIL, INN, D2. The same bench gives 2.07% and 242 ns at tt; OUT to D1 is 2.0 fF and the inputs carry 8.9 fF and 8.8 fF.

The step stays above the schematic's because the GNDA2 ammeter no longer sees all of OUT's charge. While OUT settles onto the clamp in the windows 2 to 16 counts after the edge, the charge of OUT's junctions and wiring to the substrate returns through GNDA, which the column joins to GNDA2: the supply current moves by at most 0.27% and the ground current by 2.07% at tt.
