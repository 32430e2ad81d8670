# Comparator layout

The comparator cell is drawn by a Magic Tcl script from the kit's layers. `make layout` writes build/layout/comparator.gds, and every bench that lists the comparator simulates Magic's extraction of it with capacitance only. The cell is about 63 um x 44 um, 2800 um² by the sign-off tool's count.

![drawn comparator, thick-oxide layer hidden](comparator-layout.png)

## Floorplan

From the bottom up:

| Band | Contents |
|---|---|
| substrate tap | p+ strip on GNDA under the NMOS row; every NMOS device lies within 10 um of it |
| NMOS row | M13 in its own n-well at the left, then M12, the mirror M4 M5 M8 M5 M8 M4 M8 M4 M5, then M6 and M7 |
| lower channel | metal3 buses of the NMOS row's nets |
| upper channel | metal3 buses of the PMOS row's nets; metal4 jumpers join the nets of both rows |
| PMOS row | n-wells on VDDA2 (M9, M10), OUT (M11) and VDDA (M1, then M2, M3 and two dummies), each with its tap along the top |

Every transistor unit is a column of fingers with horizontal gates, contacted on the right. Its metal2 tracks run beside it to its row's channel and end there on their own bus. The NMOS row is aligned right, so that the auto-zero switches M6 and M7 sit under the input pair that they short, and the inputs, D1 and D2 stay short. M13 sits at the left end of the NMOS row, where its gate track reaches the lower OUT bus beside M12 and the three M8 units.

## Device placement

| Device | Units drawn | Placement | Body |
|---|---|---|---|
| M1 | 6 x 2u/12u | left of the pair in its well | VDDA well |
| M2, M3 | 4 fingers of 8u/1u | one column, A B B A (A = M2), TAIL shared; shorted dummies above and below | VDDA well, shared with M1 |
| M9, M10 | 3 x 2u/12u, 1 x 2u/1u | one well, the cascode at the end | VDDA2 well |
| M11 | 1 x 1u/0.45u | own well between the load and the tail | OUT well |
| M4, M5, M8 | 3 + 3 + 3 units of 0.4u/8u | one row, M4 M5 M8 M5 M8 M4 M8 M4 M5 | substrate, GNDA |
| M6, M7 | 0.5u/0.45u each | under the pair | substrate, GNDA |
| M12 | 0.5u/0.45u | between M13 and the mirror | substrate, GNDA |
| M13 | 1 x 8u/4u | left of M12, gate on OUT, source, drain and well tap on GNDA2 | GNDA2 well |

With three units of each device, the mirror cannot be symmetric about its centre unit. The order puts the centroid of every device on the centre and M8's units nearest to it (positions -2, 0 and +2 of -4 to +4), and M4 and M5 mirror each other, so a linear gradient cancels in M4 against M8 and in M4 against M5. The script finds this order itself from the counts in its size table.

The substrate is one net. GNDA taps it, and the bodies of M8 and M12 are on GNDA in the schematic too; stage 2's sources, its load's well and M13's well stay on VDDA2 and GNDA2 (design note: Comparator layout: two grounds on one substrate). M13's n-well on GNDA2 forms a junction with the substrate that is at zero bias in the column, where the two grounds join.

With two fingers a side, the pair's outer diffusions are both D1 and its middle one is D2, so D1 carries 5.4 um² of drain junction against D2's 3.0 um². Auto-zero stores the static part; four fingers a side would share D1 as well.

## Pins

Every port is labelled on its metal3 bus in the top cell. The inner nets D1, D2, TAIL and CASCODE are labelled too, so that benches can probe them.

| Port | Direction | Channel |
|---|---|---|
| INP, INN | input | lower and upper |
| AZ | input | lower |
| VBP, VBPC, VCL | input | upper |
| OUT | output | lower and upper |
| VDDA, VDDA2 | supply | upper |
| GNDA | ground, substrate | lower |
| GNDA2 | ground of stage 2 | lower and upper |

## Results

All figures are from the extracted layout unless a row says otherwise, with the bias block, input network, level shifter and ramp generator as schematics in the missca benches. Runs of 2026-12-22 between 03:18 and 03:25 UTC; the schematic column repeats the figures of the merged schematic for comparison.

| Figure | tt | ss_cold | ff_hot | Schematic (tt, ss_cold, ff_hot) | Run |
|---|---|---|---|---|---|
| DRC, kit deck | 0 errors | | | | `signoff run signoff/comparator.toml` |
| LVS | 13 devices and 11 ports match | | | | same |
| stage2 step_pct, comparator alone | 1.71% | 2.01% | 1.29% | 0.52%, 0.61%, 0.38% | `signoff sim signoff/comparator.toml stage2 --corner C --samples 0`, and with `--schematic` |
| stage2 delay_ns, comparator alone | 243 | 299 | 155 | 315, 330, 287 | same |
| stage2 step_pct, missca bench | 1.76% | 2.05% | 1.32% | 0.37% to 0.61% over corners and crossings | `signoff sim signoff/missca.toml stage2 delay noise --corner tt,ss_cold,ff_hot --samples 0 -j 2` |
| stage2 delay_ns, missca bench | 302 | 329 | 256 | 266 to 361 over corners and crossings | same |
| delay bench: bottom, top, difference (ns) | 384.9, 384.2, 0.74 | 406.3, 405.7, 0.61 | 351.1, 349.9, 1.15 | 263 to 381 ns over corners and crossings | same |
| noise cds_uvrms, an estimate from .noise | 286 | 247 | 333 | 293, 256, 345 | same |
| interference shift_lsb | 0.074 | 0.041 | 0.215 | 0.037, 0.053, 0.089 | `signoff sim signoff/missca.toml interference --corner tt,ss_cold,ff_hot --samples 0 -j 2` |

Every row is met against the specification's limits (stage 2 step 10%, delay difference 5 ns, noise 400 uVrms, interference 0.3 LSB). The interference figures of this table predate the level shifter's local decoupling and the bench's leads of a quarter, a half and one count; the README gives the present ones. The interference stretch row (0.1 LSB) is missed at ff_hot, where the schematic met it; the four cases there read 0.215, 0.025, 0.049 and 0.050 LSB with the neighbours 0, 4, 16 and 48 counts ahead (design note: Comparator layout: interference at ff_hot). The planted circuit fault (the clamp's gate on OUT, in schematic and layout alike) reads a stage 2 step of 27.8% at tt and 45.9% at ss_cold on the extracted comparator of a patched copy (`signoff sim signoff/missca.toml stage2 --corner tt,ss_cold --samples 0 -j 2`), and the planted layout fault fails LVS with port OUT short of one sg13_hv_pmos body.

The crossings of the specification's ranges, on the extracted comparator (`signoff sim crossings/missca.toml stage2 delay noise --corner ss_high_cold,ff_low_hot,ss_cold_bcs,ff_hot_wcs --samples 0 -j 2`, 03:43 UTC):

| Figure | ss_high_cold | ff_low_hot | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| stage2 step_pct | 2.10% | 1.32% | 1.99% | 1.48% |
| delay bench: bottom, difference (ns) | 434.8, 0.65 | 304.2, 0.29 | 383.8, 0.58 | 370.2, 0.54 |
| noise cds_uvrms, an estimate from .noise | 246 | 350 | 258 | 316 |

The longest delay, 435 ns at ss_high_cold against 381 ns on the schematic, puts the edge 105 counts into the 128-count window after the delay bench's run-in of 61.6 counts.

Wiring capacitance that Magic extracts on the comparator's nets (`signoff extract signoff/comparator.toml comparator`), summed over every other net:

| Net | fF | Largest parts |
|---|---|---|
| OUT | 24.9 | GNDA2 11.8, GNDA 5.3, D1 2.3, VDDA2 1.3, CASCODE 1.2, AZ 1.1 |
| INP | 8.9 | TAIL 2.8, VDDA 1.7, GNDA 1.7, D1 1.4, AZ 0.67 |
| INN | 8.8 | TAIL 2.4, VDDA 1.7, D2 1.6, GNDA 1.5, AZ 0.86 |
| D1 | 33.0 | GNDA 20.6, TAIL 3.3, OUT 2.3, AZ 2.1 |
| D2 | 25.0 | GNDA 14.6, AZ 3.0, GNDA2 2.2, INN 1.6 |

OUT's total beside M13's 65 to 90 fF of gate capacitance is about a quarter more than the schematic's. The stage 2 step is 1.3% to 2.1% against 0.4% to 0.6% on the schematic: while OUT settles onto the clamp, the charge of its junctions and wiring to the substrate returns through GNDA, which the stage 2 bench does not count and the column joins to GNDA2. The supply current alone moves by at most 0.25% (design note: Comparator layout: coupling into OUT, D1 and the inputs).

The coupling from AZ is not the same on both sides (0.86 fF to INN against 0.67 fF to INP, 3.0 fF to D2 against 2.1 fF to D1). When AZ falls it leaves an offset of a few counts, which CDS removes, and the extracted comparator trips earlier than the schematic: its stage2 bench delay is 243 ns against 315 ns at tt.

## Resizing

The table `size` at the top of layout/comparator.tcl holds each device's w (total over its fingers), l, ng and m as in the schematic, and a resize is one edit there. More units of M1, M9, M13, M4, M5 or M8 follow from m: the mirror's order is searched anew from the counts (every centroid on the centre, then M8 nearest to it), and the pair repeats A B B A over ng x m fingers a side. A new device needs a row in the table, one `unit` call in its row with its nets and track order, and its nets in the channel lists `lower` and `upper` (and `both` where it joins the two rows).
