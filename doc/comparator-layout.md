# Comparator layout

The comparator cell is drawn by a Magic Tcl script from the kit's layers, with C1 from the kit's cap_cmim generator. `make layout` writes build/layout/comparator.gds, and every bench that lists the comparator simulates Magic's extraction of it with capacitance only. The cell is 54.9 um x 44.5 um, 2440 um².

![drawn comparator, metal5 and above hidden](comparator-layout.png)

## Floorplan

From the bottom up:

| Band | Contents |
|---|---|
| substrate tap | p+ strip on GNDA under the NMOS row; every N+ active lies within 10 um of it |
| NMOS row | C1, M12, the mirror M5 M4 M8 M8 M8 M4 M5, then M6 and M7 |
| lower channel | metal3 buses of the NMOS row's nets |
| upper channel | metal3 buses of the PMOS row's nets; metal4 jumpers join the nets of both rows |
| PMOS row | n-wells on VDDA (M1), VDDA2 (M9, M10), OUT (M11) and TAIL (M2, M3 and two dummies), each with its tap along the top |

Every transistor unit is a column of fingers with horizontal gates, contacted on the right. Its metal2 tracks run beside it to its row's channel and end there on their own bus. The NMOS row is aligned right, so that the auto-zero switches M6 and M7 sit under the input pair that they short, and the inputs, D1 and D2 stay short.

## Device placement

| Device | Units drawn | Placement | Body |
|---|---|---|---|
| M1 | 4 x 2u/12u | beside M9 in the PMOS row, tail and load units together | VDDA well |
| M9, M10 | 3 x 2u/12u, 1 x 2u/1u | one well, the cascode at the end | VDDA2 well |
| M11 | 1 x 1u/0.45u | own well between the load and the pair | OUT well |
| M2, M3 | 4 fingers of 8u/1u | one column, A B B A (A = M2), TAIL shared; shorted dummies above and below | TAIL well |
| M4, M5, M8 | 2 + 2 + 3 units of 0.4u/8u | one row, M5 M4 M8 M8 M8 M4 M5, common centroid | substrate, GNDA |
| M6, M7 | 0.5u/0.45u each | under the pair | substrate, GNDA |
| M12 | 0.5u/0.45u | beside C1 and the mirror | substrate, GNDA |
| C1 | 7.3u x 7.3u cap_cmim | left of M12; top plate to OUT through TopVia1, bottom plate to GNDA2 on metal5 | |

The substrate is one net. GNDA taps it, and the bodies of M8 and M12 are on GNDA in the schematic too; stage 2's sources, its load's well and C1 stay on VDDA2 and GNDA2 (design note: Comparator layout: two grounds on one substrate).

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

All figures are from the extracted layout unless a row says otherwise, with the bias block, input network, level shifter and ramp generator as schematics in the missca benches. Runs of 2026-12-22, 02:14 to 02:19 UTC.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| DRC, kit deck | 0 errors | | | `signoff run signoff/comparator.toml` |
| LVS | 13 devices and 11 ports match | | | same |
| stage2 step_pct, comparator alone | 2.07% | 2.58% | 1.50% | same |
| stage2 delay_ns, comparator alone | 242 | 340 | 128 | same |
| stage2 step_pct, missca bench | 2.10% | 2.62% | 1.54% | `signoff sim signoff/missca.toml stage2 --corner C --samples 0` |
| stage2 delay_ns, missca bench | 322 | 379 | 257 | same |
| delay bench: bottom, top, difference (ns) | 413.5, 412.7, 0.89 | 465.2, 464.5, 0.71 | 363.2, 362.9, 0.30 | `signoff sim signoff/missca.toml delay --corner C --samples 0` |
| delay bench on the schematic, no wire loads (ns) | | 414.2, 413.6, 0.54 | | same with `--schematic` |
| noise cds_uvrms | 300 | | 356 | `signoff sim signoff/missca.toml noise --corner C --samples 0` |
| noise cds_uvrms at ff_low_hot | 376 | | | `signoff sim crossings/missca.toml noise --corner ff_low_hot --samples 0` |

The planted-fault check (`signoff run signoff/missca.toml --only faults -j 2`, 02:20 to 02:42 UTC) first runs every row on a clean copy, with the comparator extracted and the other blocks as schematics:

| Row | Limit | tt | ss_cold | ff_hot | Schematic, for comparison |
|---|---|---|---|---|---|
| function: CDS code error | 2 LSB | 1.07 | 0.50 | 1.59 | 1.07, 1.50, 1.58 |
| function_mismatch: five samples at tt | 2 LSB | 0.52 to 2.62 | | | 1.16 to 2.13 |
| interference | 0.3 LSB | 0.197 | 0.241 | 0.662 | 0.225, 0.222, 0.543 |
| stage2_step_mismatch: ten samples at tt | 10% | 2.01 to 2.14 | | | 0.50 to 0.54 |
| noise | 400 uVrms | 300 | 250 | 356 | 300, 253, 373 |
| power | 20 uW | 13.6 | | | 13.6 |

The schematic column is the README's run with estimated wire loads. The extracted netlist numbers its devices afresh, so a mismatch sample draws other values than the schematic's sample of the same number.

Wiring capacitance that Magic extracts on the comparator's nets (`signoff extract signoff/comparator.toml comparator`), summed over every other net:

| Net | fF | Largest parts |
|---|---|---|
| OUT | 19.8 | GNDA2 6.9, GNDA 5.8, D1 2.0 |
| INP | 8.9 | TAIL 4.4, GNDA 1.6, D1 1.4 |
| INN | 8.8 | TAIL 4.0, D2 1.6, GNDA 1.5 |
| D1 | 27.3 | GNDA 15.9, TAIL 3.4, AZ 2.1, OUT 2.0 |
| D2 | 19.9 | GNDA 10.6, AZ 3.0, GNDA2 1.8, INN 1.6 |

The stage 2 step is 2.1% against 0.55% on the schematic: while OUT settles onto the clamp, the charge of its junctions and wiring to the substrate returns through GNDA, which the stage 2 bench does not count and the column joins to GNDA2. The supply current alone moves by at most 0.27% (design note: Comparator layout: coupling into OUT, D1 and the inputs).

## Resizing

The table `size` at the top of layout/comparator.tcl holds each device's w (total over its fingers), l, ng and m as in the schematic, and a resize is one edit there. More units of M1, M9, M4, M5 or M8 follow from m: the mirror keeps M8 in the middle and splits M4 and M5 to either side, and the pair repeats A B B A over ng x m fingers a side. A new device needs a row in the table, one `unit` call in its row with its nets and track order, and its nets in the channel lists `lower` and `upper` (and `both` where it joins the two rows).
