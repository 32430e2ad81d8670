# Comparator layout: interference at ff_hot

With the redrawn comparator extracted, the interference bench read 0.074 LSB at tt, 0.041 at ss_cold and 0.215 at ff_hot (`signoff sim signoff/missca.toml interference --corner tt,ss_cold,ff_hot --samples 0 -j 2`), against 0.037, 0.053 and 0.089 on the schematic. The row's 0.3 LSB is met; the stretch row's 0.1 LSB is missed at ff_hot. The worst case is the one with every neighbour crossing together with the victim, where the neighbours' level shifters committed 1.28 ns before the victim's.

The bench's ff_hot decks for that case and for quiet neighbours were rerun by hand in a copy of its run folder, with the comparator netlist changed as the table says and the neighbour copy written again from it. Each figure is the victim's shift against quiet neighbours, in LSB, from the edge times that the decks measure.

| Comparator netlist in the decks | Shift | Neighbours ahead of the victim |
|---|---|---|
| extracted, as the bench ran it | 0.215 | 1.28 ns |
| extracted, 0.5 ns time step | 0.226 | 1.26 ns |
| extracted, reltol 1e-6, chgtol 1e-18 | | 1.24 ns |
| extracted without its wiring capacitance | 0.111 | 0.04 ns |
| extracted with only the wiring capacitance that touches AZ | | 1.19 ns |
| extracted with AZ's coupling to INP and INN made equal | 0.205 | 1.26 ns |
| schematic | 0.088 | 0.03 ns |

The victim lags the copy of 255 neighbours because the two leave auto-zero 0.02 mV apart at the input, and that difference comes with the extracted coupling from AZ. It is no matter of the time step or the tolerances, and a copy of one column in place of the 255 crosses with the victim within 0.01 ns; what makes the copy of 255 leave auto-zero differently was not found.

The lag matters because the shift peaks where the neighbours commit a few nanoseconds before the victim crosses the shifter's threshold, on either netlist. Moving the neighbours' signal level so that they cross ahead of the victim gave these shifts in the same decks:

| Neighbours ahead (counts) | -0.5 | -0.25 | 0 | 0.25 | 0.5 | 1 | 2 |
|---|---|---|---|---|---|---|---|
| extracted | 0.105 | 0.116 | 0.215 | 0.160 | 0.134 | 0.114 | 0.065 |
| schematic | 0.046 | 0.061 | 0.088 | 0.119 | 0.100 | 0.071 | 0.012 |

The schematic's own worst case, about 0.12 LSB at a quarter count, lies between the bench's cases of 0 and 4 counts, so the bench reads it low. The extracted comparator's worst sampled case is the bench's own, 0.215 LSB, and the row holds there. Nothing in the layout was changed for it.
