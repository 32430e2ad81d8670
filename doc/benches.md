# Benches

Every bench runs under the sign-off tool, which supplies the kit's models, the corner and, for mismatch rows, the seed. The comparator is simulated as Magic's extraction of its drawn layout, with capacitance only, in every bench that uses it; the other blocks are schematics with estimated wire loads. The bench's own sources reach the IP through a source impedance and with edges of 1 ns or more: the reference current through 10 kOhm beside 100 MOhm, the 1.2 V control lines through 1 kOhm into level_up, the ramp reset level through 100 Ohm, the pixel gate through 1 kOhm, and the count clock through 50 Ohm.

## Test array

The victim column sits at the far end of 16-segment rails of the corner's rail_ohm (5.0 Ohm typical, 5.85 Ohm at the high-end sheet resistance), each segment with its share of 613 fF to the substrate. GNDA, VDDA, GNDL and VDDL each have such a rail. The ramp line (28 Ohm, 141 fF), the AZ line and the lines of VREF, VBP, VBPC and VCL (113 Ohm, 96 fF each) run along the same path, and the bias block, the ramp generator and the control shifters sit at the pad end. The 255 neighbours are two copies, each of the column and its pixel, written from the netlist under test with every element multiplied: beside an even victim 128 odd columns and 127 even, beside an odd victim 127 odd and 128 even. The copies share the victim's far-end nodes, and their pixels share one gate source unless a case gives the odd copy its own. The ramp-only runs load the ramp line with the input networks split the same way.

Every CMP_L carries the capture registers' clock load (capture_load in the test array's netlist): the kit's sg13g2_buf_1, the first cell of the capture logic, driving 90 fF, both on the column's own VDDL and GNDL at the far end. The 90 fF are the 24 clock pins of the two 11-bit counts and two valid bits at 2.8 fF each in the kit's library, the flag's data pin and about 20 fF of wire. The copies carry it multiplied with the column, so the logic rails take the charge of every column's edge.

| Node | Column | Load |
|---|---|---|
| cmp_victim | the victim, even unless the conversion asks for an odd one | capture_load |
| cmp_odd | odd copy, plate lines switching | capture_load, a column each |
| cmp_even | even copy, plate held on VREF | capture_load, a column each |
| pix_victim, pix_odd, pix_even | the column lines | |

Every column carries a shift capacitor from INP to a plate node and two switches (Kato et al., "Circuit Techniques to Improve Low-Light Characteristics and High-Accuracy Evaluation System for CMOS Image Sensor", Section 2). An odd column holds its plate on VDDA through auto-zero, then opens SW1 and closes SW2, so that the plate falls to VREF and INP steps down. The ramp must then rise C_shift (VDDA - VREF) / C_ramp further before INP is back at its auto-zero level, about 78 counts at tt and 46 to 113 counts over the corners (below), in both windows alike, and CDS removes it. An even column ties PLATE_SUPPLY_N to VDDA and PLATE_REFERENCE_N to GNDA, so its plate stays on VREF. The odd columns' plate lines come from the bench's 1.2 V sources through their own level_up shifters at the pad and run to the far end like AZ (28 Ohm, 141 fF). A bench of one column runs an even column.

| Line | 1.2 V level | Switch | Array benches |
|---|---|---|---|
| plate_supply | high opens SW1 (plate to VDDA) | sg13_hv_pmos 0.5u/0.45u, well on VDDA | low until 20 ns after auto-zero ends, then high |
| plate_reference | low closes SW2 (plate to VREF) | sg13_hv_pmos 0.5u/0.45u, well on VDDA | high until 40 ns after auto-zero ends, then low |

Without a plan of their own, both lines hold every plate on VREF, as in the trim search and the full-length ramp.

The copies are checked before any figure is taken, without mismatch, because the victim's own mismatch is not the copies'. Each copy runs on its own sources beside one column of its parity, and the check compares static VDDA current in and after auto-zero, the charge drawn from RAMP, PIX, VREF and VBP for a 10 mV step, and the charge from VDDA and VDDL over one flip with the capture load, each 128 or 127 times the single column's within 2%. The odd pair also switches its plates after auto-zero, and the charge drawn from each plate line and from VREF in that step is held to the same 2% of 128. Its ramp runs 80 mV higher from then on, near the shift at tt (45 to 109 mV over the corners), so that the odd pair still starts below its trip point and flips inside the rising step. Each multiplied cell is checked once, in the parity it has beside an even victim. The bench prints the ratios as odd_copy_ratio_NAME and even_copy_ratio_NAME and stops on one outside its limit.

The pixel model is an sg13_hv_nmos source follower with its row-select device, a column line of 2 kOhm and 2 pF in five sections, and a 5 uA sink on the column's own GNDA whose gate comes from a master at the pad.

## Conversion timing in the array benches

Each window carries its own length. The conversion bench's windows are 128 counts long; the interference bench's are 224 counts, the sequencer's reset window, and every phase after the reset window starts 0.96 us later.

| Phase | Start, 128 counts | Start, 224 counts | Action |
|---|---|---|---|
| Auto-zero | 0 | 0 | AZ high, ramp held at its reset level of 0.40 V on the integrator |
| Release | 1.0 us | 1.0 us | AZ low; odd columns open SW1 at 1.02 us and close SW2 at 1.04 us; the neighbours' pixels step at 1.05 us |
| Preset | 1.1 us | 1.1 us | ramp reset level 64 LSB lower |
| Reset window | about 1.3 us | about 1.3 us | ramp runs from the full ramp's own start level |
| Transfer | 2.6 us | 3.56 us | ramp back to the reset window's start; pixel gate steps |
| Signal preset | 3.4 us | 4.36 us | ramp reset level set 64 LSB below the expected crossing |
| Signal window | about 3.6 us | about 4.56 us | ramp runs for the window's length |
| Stop | about 4.88 us | about 6.8 us | end of the signal window |

Each window's release is moved so that its count falls on the clock grid, and the count is loaded one edge later. The count that a window's counter is preset to is what the full-length transistor ramp at the same trim code, corner and load would have counted where the far end of the ramp line, the node that C_ramp sees, reaches the victim's crossing level. The follower's bias recovers from each preset step over microseconds, so the line carries each window's history. A ramp-only run under the array's own control plan, with the column lines' steps on its input networks, finds that time, and is repeated at the planned releases until both windows agree with the full ramp within 0.01 counts. Each window starts 200 ns after its preset, so that the line has settled from the step. In the array run the bench finds where the victim crosses (the line risen as far as the pixel has fallen since auto-zero) and stops if the count there is more than 0.1 counts from the full ramp's. In a window where the neighbours cross before the victim, the line is compared with its ramp-only run no later than their crossing, because their kick is what the interference bench measures; where they cross after it, at the victim's own crossing. A bench may plan the windows once and run several CDS pairs under that plan.

The conversion bench runs its half-scale pair a second time behind the end of a previous row, so that the function rows cover a row in the middle of a frame as well as the first. The previous row's ramp is released 100 ns into the deck from the integrator level where the full-length ramp stands 128 counts before the end of a full 1248-count signal window. After its 128 counts the far end of the line stands at the top level of a whole row (2.203 V at tt, as at the end of the first row of the two-row bench), and the ramp falls there at the readout, 60 counts before the measured row's auto-zero. Every time of the measured pair moves 1.98 us later. This keeps what the previous row leaves on the ramp's bias lines: the fall from the full level, which kicks the follower's gate line and the ramp source's cascode gates, at the real distance before the auto-zero level that the next CDS pair is referred to. The rise before the fall is shorter than a real row's (1.28 us against 12.48 us), and the measured pair's crossings come earlier after it than in a whole row, so this conversion checks the function behind a history, while the two-row bench measures the step. Auto-zero stays closed through the previous row, so that every column input starts from the operating point; the line's history does not depend on it. The pair runs under the half-scale pair's own windows, planned as for a first row, so that the history shows in its code instead of being preset away, and its windows are not held to the full-length ramp. Its deck starts from an operating point of its own kind (even_previous), with the ramp held at the previous row's preset level.

Every array run of a bench starts from one operating point for each kind of deck, the victim's parity with the plates switched or held, because the trim code, pixels and controls stand at the same levels at time zero in all of them. The first deck of a kind runs the operating point alone, and the others take its node voltages as .nodeset lines. Each deck still solves its own operating point, in about a dozen Newton iterations where the kit's MOS took about 1600 of gmin stepping from a cold start. The interference bench's quiet reference at tt, rerun by hand with `ngspice -b` and rusage in its run folder on 2026-12-23, took 9908 iterations in all with the nodeset in place of 11499 without it, and its victim's edges moved by less than 10 fs. Cases in which the neighbours flip carry the transient's own scatter, and the bench's figures moved within it (Interference bench, Results).

## Benches and their figures

| Bench | Circuit | Figures |
|---|---|---|
| conversion | trim search on the ramp generator alone (six binary steps and a seventh comparison toward 97.66 mV/us), a full-length ramp at the chosen code, then three CDS pairs in the array with quiet neighbours: dark, half scale, and half scale behind a previous row. The capture logic runs in Icarus through d_cosim. | error_lsb (largest magnitude of code less expected code over the three pairs), offset_lsb (dark), code, edge_code (the code from edge times, unquantised), follow_counts (the worst window's count error at its crossing), trim_code; for the pair behind a previous row previous_error_lsb, previous_code, previous_edge_code, previous_step_lsb (its edge code less the half-scale pair's) and previous_follow_counts |
| fullscale, power-up case | the ramp generator, bias and control shifters from 0 V supplies, missca_logic in Icarus through d_cosim, and the reference columns' input networks with ideal comparators, through a start-up calibration requested the least wait after the supplies are up; then the ramp generator alone at the kept code from its operating point (Power-up case) | power_up_counts (full scale at the kept code; row full_scale_power_up), power_up_trim_code, power_up_calibration_rows, power_up_calibration_us, power_up_first_trial_row_N_counts, power_up_wait_us |
| rows | trim search as in conversion, then the ramp generator, bias and control shifters over two whole rows on the sequencer's timing, the ramp line loaded by the input networks of 256 columns (Two-row bench) | step_lsb (largest magnitude of the second row's code less the first's at 0, 512 and 1000 LSB), the codes and steps at each level, rest_step_mv, vbf_step_mv, source_vsd_min_v |
| interference | as conversion at half scale, with 224-count windows under one plan; the even copy crosses the reset window, the signal window or both (the odd copy its shift later), or both copies cross the signal window together (image), at leads from minus the victim's delay to 48 counts, against neighbours quiet in both (Interference bench) | shift_lsb, the largest magnitude of the victim's CDS shift taken from its edge times, over every case; shift_image_lsb, that of the image case |
| stage2 | comparator with its input network and level shifter, bias block, ramp from a bench source through 300 Ohm across -80 to +160 counts | step_pct: VDDA2 and GNDA2 current over counts -64 to -48 of the crossing against 8-count averages 2, 8, 32, 56 and 96 counts after the CMP_L edge |
| delay | two comparators on the transistor ramp: a dark pixel crossing after the row's 64-count run-in, and a pixel 0.97 V down crossing after about a thousand counts | difference_ns, taken where each comparator's own input difference returns to its auto-zero value |
| noise | .noise at the trip point with the stage 2 output held at mid swing, each spectrum interpolated log-log onto 16 points of the CDS difference's 80 kHz period and weighted by a box average over the integration time that a transient at the same corner measures and by the CDS difference of a full-scale pixel; the ramp source's current noise integrated on the 10 pF integrator up to each crossing; the ramp buffer's noise | cds_uvrms, an estimate from .noise, and rppd_share_pct, the share of the weighted noise from rppd resistors |
| power | one column, its pixel, the bias block and the ramp generator over one 17.52 us row, whose auto-zero, ramp reset and hold, and reset level step come from the row sequencer in Icarus through d_cosim and the control shifters | column_uw: VDDA and VDDL power of the column plus 1/256 of the bias block, ramp generator excluded |
| logic | missca_logic in Icarus around the real-number model (the column, two reference columns and the ramp) with a typical and a slow ramp of typed-in figures, self-checking: reset test, phase order, calibration against an exhaustive search of the 64 codes, the seventh comparison both ways, a slow ramp whose first trial misses its top edge, conversions from -2 LSB to 1.2 V | failures (failed checks), unknown_outputs (outputs unknown after reset), checks |
| model | block runs of the transistor circuit (trim search, the ramp generator alone at code 0 and each trim bit alone, full-length ramps at codes 0, 32, 63 and the searched code, the comparator on bench ramps at five rates and one column held on the shared ramp line beside the neighbours' two copies, whose odd columns switch their plates after auto-zero, five quiet conversions in the array and one with the neighbours crossing 16 counts ahead), then the real-number model in Icarus with the parameters that they give | dnl_lsb and inl_lsb from a code density sweep of the model, agreement_lsb against the five array conversions, and the fitted figures (Real-number model) |
| stage2 (comparator configuration) | the extracted comparator alone, biased by copies of the bias block's masters fed through 10 kOhm, with the input network's capacitors and a copy of the level shifter's devices as its load, which tests hold equal to their cells | step_pct, as the stage2 bench |

The noise figures of the design notes and the comparator layout record were made before the bench resampled its spectra, so they read low; on the present circuit that estimate read 5 to 7% below the resampled one.

The interference bench leaves the capture logic out. Its figure is a fraction of a count and comes from edge times, and the Icarus shim of d_cosim reports a time reversal where ngspice takes back a step as 256 columns flip. The conversion bench accepts such reports below 100 ps, a hundredth of a count, and fails on a longer one.

## Power-up case

The fullscale bench runs this case beside its calibration from the operating point, since it is the longest of its runs. VDDA, VDDL and the pixel supply rise from 0 V to the corner's levels in 0.5 us, every node starting at 0 V, and the 2 uA reference current follows VDDA. missca_logic runs in Icarus through d_cosim (harness logic_cosim) on the 100 MHz count clock. It leaves reset at 1.9 us, and calibrate_request rises the least wait of the datasheet's operating conditions after the supplies are up. Its AZ, ramp reset and hold and six trim bits reach the ramp generator through level_up, at the level of VDDL as it rises, and its preset line steps VRST 64 LSB down through 100 Ohm. The ramp line carries the input networks of 256 columns as in the two-row bench, their column lines rising with the pixel supply, and the odd columns' plates stay on VREF. The two reference columns are input networks at the far end of the lines with ideal comparators: both inputs auto-zero to one level while AZ is high, and the comparator trips where INP passes INN, so that VREF enters each edge through C_ref as in a column. The bottom reference's pixel stands at its level and the top one's steps 1 V down on the preset line. The comparators' offset and delay are left out, as they would move both edges alike.

The run lasts until 28 calibration rows after the request could have ended, with a 2 ns print step; with 5 ns the run took half the time, but the Icarus shim reported time reversals of 1 to 1.5 ns in two of eight runs, which void a run. An output of the logic that changed on the calibration's last clock, while the analog side took 2 ns steps, drew such a reversal of about 1 ns at ff_hot. So no output changes then: the harness passes the trim code to the ramp one clock late, in the first count of a row's auto-zero, holds the code under trial once calibrated rises, and prints the kept code and the time at which calibrated rose. The bench reads those, and the count between the reference edges in each row after the request as the logic would read it, 2047 where the top edge misses the window. It then reruns the ramp generator alone at the kept code from its operating point and takes its full scale as for the calibration from the operating point.

| Figure | Meaning |
|---|---|
| power_up_counts | full scale of the ramp rerun at the kept code; row full_scale_power_up, 1015 to 1031 counts |
| power_up_trim_code | the code kept |
| power_up_calibration_rows, power_up_calibration_us | rows of the calibration, and the time from the request to calibrated |
| power_up_first_trial_row_N_counts | count of each of the first trial's four rows at code 32 |
| power_up_wait_us | the wait from the supplies being up to the request |

## Two-row bench

Every CDS pair is referred to the ramp line's level at the end of its own auto-zero, so what a row's ramp leaves behind at its readout enters the next row's code. The two-row bench runs the ramp generator, bias and control shifters over two rows back to back on the sequencer's timing: auto-zero 100, release 10, preset 10, reset window 224, transfer 100, signal window 1248 and readout 60 counts. The ramp is held at its reset level (0.40 V on the integrator) through auto-zero and release and 64 LSB lower from the preset to the end of the readout, and runs in both windows. The ramp line carries the input networks of 256 columns as in the ramp-only runs of the array benches (Test array), with the column lines held still. The first row starts from the operating point, as after idle or calibration, and the second follows the first's readout. The trim code is the one that the trim search finds on the transistor ramp at the corner, as in the conversion bench.

For each row the bench takes the far end of the line at the end of the row's auto-zero as the level on which a column auto-zeroes. The code at a level is the count at which the line has risen that far above it in the signal window, less the count at which it is back at it in the reset window, unquantised.

| Figure | Meaning |
|---|---|
| code_first_N, code_second_N | code of each row at N LSB (0, 512, 1000) |
| step_N_lsb | the second row's code less the first's at N LSB |
| step_lsb | largest magnitude of the three steps; rows row_step (at most 0.5 LSB) and row_step_stretch (0.1 LSB) |
| rest_step_mv, vbf_step_mv | the line and VBF at the end of the second auto-zero, less the first |
| source_vsd_min_v | least source-drain voltage of the follower's current source (VDDA less the ramp at the pad), at the top of the ramp |

On the design before the fix of the ramp's bias lines (design failure note: every row carried the previous row's ramp reset), at tt, the second row read 1.12, 1.29 and 1.18 LSB above the first, with the line 2.33 mV high and VBF 4.91 mV low at the end of its auto-zero. After it, with `signoff sim signoff/missca.toml rows --corner CORNER --samples 0` on the schematic:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_0_lsb, step_512_lsb, step_1000_lsb | -0.008, -0.009, -0.010 | -0.005, -0.006, -0.007 | -0.004, -0.006, -0.007 |
| step_lsb | 0.010 | 0.007 | 0.007 |
| rest_step_mv, vbf_step_mv | 0.016, -0.033 | 0.009, -0.018 | 0.030, -0.062 |
| source_vsd_min_v | 1.096 | 0.685 | 1.536 |
| trim_code | 35 | 50 | 19 |
| run (2026-12-23, UTC) | 09:11 | 09:12 | 09:13 |

The run before the fix was the same command at tt at 09:00 UTC (trim code 35). Each run takes about a minute at one corner.

The conversion bench's pair behind a previous row reads, from `signoff sim signoff/missca.toml conversion --corner CORNER --samples 0` on the schematic with the comparator extracted:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| previous_code, expected | 510, 510.24 | 512, 511.74 | 512, 512.15 |
| previous_edge_code against the half-scale pair's edge_code | 510.261, 510.270 | 511.735, 511.738 | 512.226, 512.229 |
| previous_step_lsb | -0.008 | -0.003 | -0.003 |
| previous_follow_counts | 0.060 | 0.046 | 0.077 |
| error_lsb, the worst of the three pairs | 0.242 | 0.262 | 0.146 |
| run (2026-12-23, UTC) | 09:30 | 09:22 | 09:24 |

On the design before the fix the same command at tt (09:18 UTC) read a previous edge code of 512.825 against 511.781 for the half-scale pair, 1.04 LSB higher with a window 1.87 counts off the full-length ramp, though both codes read 512. With its five mismatch samples (`signoff sim signoff/missca.toml conversion --corner tt`, 09:43 UTC) the pair behind a previous row stood 1.05 to 1.06 LSB above the half-scale pair in every sample, and read 2.86 LSB off in sample 2, over function_mismatch's 2 LSB, where the half-scale pair read 1.86 LSB. After the fix the same command (09:33 UTC) reads the pair behind a previous row within 0.011 LSB of the half-scale pair's edge code in every sample. The pair behind a previous row adds one operating point and one array run of 6.9 us to the bench: at tt they took 23 s of its 124 s, about a fifth more.

## Shift between odd and even columns

The shift was measured on a dark conversion in the array, once with an even victim and once with an odd one, each through the conversion bench's own preparation and window.simulate at the corner's header and netlists from `signoff sim` (comparator extracted, quiet neighbours, no capture logic). Both windows ran for 240 counts, with the signal preset at 3.9 us and its release at 4.1 us, so that the odd victim's later edge lies inside the reset window; the conversion benches do not yet place an odd victim's windows. Runs of 2026-12-22 between 19:14 and 19:38 UTC.

The expected shift is C_shift / C_ramp, from the kit's area and edge capacitance at the corner, times the plate's fall from VDDA to VREF at the far end, counted on the full-length ramp from the even victim's crossing level. On the ramp line the odd victim's crossing level comes that many counts later to within 0.01 counts at each corner. Its edge comes a little later still, because its comparator, held further below its trip point, takes 4 to 12 ns longer to flip. That delay is the same in both windows, so CDS removes it with the rest.

| Corner | VDDA at the far end | VREF at the far end | Expected | Reset edge shift | Signal edge shift | Comparator delay, even and odd | CDS edge code, even and odd |
|---|---|---|---|---|---|---|---|
| tt | 3.294 V | 2.084 V | 78.49 counts | 79.30 counts | 79.20 counts | 283.1, 291.2 ns | 0.15, 0.05 |
| ss_cold | 2.994 V | 2.285 V | 45.67 counts | 46.10 counts | 46.09 counts | 314.7, 319.1 ns | 0.06, 0.05 |
| ff_hot | 3.593 V | 1.872 V | 111.64 counts | 112.79 counts | 112.70 counts | 224.2, 235.7 ns | 0.16, 0.07 |

VREF follows the bias block's corner, so the plate falls 0.71 V at ss_cold and 1.72 V at ff_hot, and the shift spans 46 to 113 counts rather than the 58 to 97 counts that a fixed 2.09 V would give.

## Interference bench

The bench converts one CDS pair of the victim at half scale (0.5 V) as a row does, once with the neighbours quiet and once for each case in which the 255 neighbours cross a window with it. Both windows are 224 counts long and start 64 LSB below the victim's crossing. The shift of a case is the victim's code from its edge times less the quiet reference's, in LSB; the capture logic stays out, because the figure is a fraction of a count.

Before any case, the bench checks the neighbour copy, finds the trim code, runs the full-length ramp and the pixel's transfer, and plans both windows once from the quiet reference's ramp-only run. Every case then runs under that plan, so that a shift is the change of the victim's edge times alone and carries no plan of its own. Each case still stops the bench where a window reads its crossing more than 0.1 counts off the full-length ramp, checked before the neighbours' kick where they cross first.

### Cases

A lead L counts is positive where the neighbours cross before the victim and negative where they cross after it. The neighbours' pixels set it; where they do not cross a window, their crossing lies 200 LSB behind the victim's, as in the quiet reference, beyond the window's end.

| Case | Reset window | Signal window | Name of its figure |
|---|---|---|---|
| quiet | column lines 200 LSB down at 1.05 us | 200 LSB behind the victim | |
| reset | column lines L LSB up at 1.05 us | 200 LSB behind the victim | reset_L_lsb |
| signal | column lines 200 LSB down at 1.05 us | pixel L LSB less than the victim's | signal_L_lsb |
| both | column lines L LSB up at 1.05 us | pixel L LSB less than the victim's | both_L_lsb |
| image | column lines 200 LSB down at 1.05 us | even pixels L LSB less than the victim's, odd pixels one timing shift less again, so that all 255 cross together | image_L_lsb |

The image case is the signal window of an image whose odd pixels differ from the even ones by the timing shift. The odd neighbours' later crossing is first read from an odd victim's input step under the same plan (later_crossing, as in the parity bench), and then corrected from image runs at lead 0 until the odd neighbours' edge comes within 0.05 counts of the even ones', at most three runs; the bench stops if it does not. The aligned run is the image case at lead 0.

In a name, a minus sign reads m and a decimal point p: reset_m4_lsb is the reset case at L = -4, signal_0p25_lsb the signal case at L = 0.25. The pixel's transfer is swept to 0.2 V above its reset level, so that its column line can step up.

### Search

The quiet reference gives the victim's delay D in its reset window (edge less crossing). Each mode runs the coarse leads -D, -16, -4, -1, -0.25, 0, 0.25, 0.5, 1, 4, 16 and 48 counts, those below -D left out. Around the largest magnitude of each window's mode (reset, signal and image), between its neighbours on the grid, a golden-section search on the magnitude runs for these modes together until each bracket is at most 0.02 counts wide, at most 20 rounds. The mode with both windows joins the search only where its largest magnitude on the grid is at least the windows' largest; otherwise its worst stays the grid's, and its bracket width says so. Both windows at one lead largely cancel in the CDS pair: in the clean-clone run of 2026-12-22 23:48 UTC, whose search still refined all three modes, their worst was 0.068, 0.035 and 0.021 LSB at tt, ss_cold and ff_hot against the windows' 0.114, 0.057 and 0.127 LSB, and at ss_cold their search took 17 of the bench's 73 runs across a bracket of 15.5 counts. A round holds at most four runs: one lead in each open bracket, and a second in the widest while there is room. Leads are rounded to 0.001 counts. The cases run on a pool of six ngspice processes (MISSCA_WORKERS sets another size); every round waits for all of its runs, so the leads and figures do not depend on the order in which runs finish. Each run stops 160 counts into its signal window, 96 counts after the victim's crossing, which holds the victim's edge and the neighbours' when they cross as far behind it as its delay; the signal window's remaining counts would move neither edge.

### Figures

| Figure | Meaning |
|---|---|
| shift_lsb | largest magnitude over every case; the rows interference and interference_stretch judge it |
| shift_reset_lsb, shift_signal_lsb, shift_both_lsb, shift_image_lsb | largest magnitude of each mode; the row interference_image judges the image mode |
| lead_MODE_counts | the set lead where it lies |
| measured_lead_reset_counts, measured_lead_signal_counts, measured_lead_both_reset_counts, measured_lead_both_signal_counts, measured_lead_image_counts, measured_lead_image_odd_counts | the lead of that case from the neighbours' and the victim's edges, in each window that the neighbours cross, and for the odd neighbours in image |
| bracket_MODE_counts | width of each mode's final bracket |
| reset_L_lsb, signal_L_lsb, both_L_lsb, image_L_lsb | every case's signed shift |
| later_mv, alignment_counts | the odd neighbours' later crossing that the image case uses, and their edge's last distance from the even ones' at lead 0 |
| delay_counts | D, the victim's delay in the quiet reference's reset window |
| refinement_rounds, array_runs | rounds of the search, and array runs with the quiet reference; the odd victim's run and the alignment runs before the aligned one come on top |
| shift_held_lsb, held_MODE_L_lsb | the same at the worst lead of each mode but image with every plate held on VREF, so that odd and even columns cross together, against a held quiet reference; quoted by the row interference_held and never judged |

`python3 -m missca.interference --confirm LEAD MODE` runs outside sign-off. It reruns the quiet reference and one case at the bench's time step and at a 0.5 ns maximum step and prints both shifts (MODE_L_lsb and MODE_L_fine_lsb). It takes the sign-off tool's environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner's SIGNOFF_ parameters) or, without it, the typical corner on the schematic.

### Results

The first runs of this bench, before the column bias sampling and before the timing shift (`signoff sim signoff/missca.toml interference`, 2026-12-22, 18:59 UTC at tt and 19:19 UTC at ff_hot, comparator extracted), read 0.249 LSB at tt and 0.425 LSB at ff_hot, both in the reset window a fraction of a count ahead of the victim. With both repairs the same command at ff_hot (20:33 to 20:45 UTC, with the sink's hold capacitor at 150 fF, 5 fF on each CMP_L and no image case) read:

| Figure | ff_hot |
|---|---|
| shift_lsb | 0.125 |
| shift_reset_lsb, at lead (measured) | 0.125 at 0.068 (0.171) |
| shift_signal_lsb, at lead (measured) | 0.102 at 0.079 (0.184) |
| shift_both_lsb, at lead (measured in the reset and signal windows) | 0.032 at 3.997 (4.003, 3.959) |
| shift_held_lsb (every plate held on VREF) | 0.220 |
| delay_counts | 22.8 |
| refinement_rounds, array_runs | 8, 67, and 7 held runs |

The peak was confirmed at a 0.5 ns step outside CI (`--confirm 0.068 reset`, in that run's header and netlists, 20:48 to 20:53 UTC): -0.1252 LSB at the bench's 2 ns step against -0.1257 LSB at 0.5 ns. The figures of every corner from the clean-clone CI run are in the README. The bench's 2 ns step leaves a scatter of about 0.02 LSB at tt and up to 0.06 LSB at ff_hot between leads a hundredth of a count apart in the first runs, most of it in the mode with both windows.

On the code of the README's run of record the same command at ff_hot (2026-12-23, 07:41 to 07:46 UTC) read 0.138 LSB in the reset window at lead 0.073 (measured 0.180), the figure of the clean-clone run, and its confirm (`--confirm 0.073 reset`, 07:47 to 07:49 UTC) read -0.1379 LSB at 2 ns against -0.1242 LSB at 0.5 ns, so the bench's step reads that peak 0.014 LSB high. The shared operating point moved the victim's edges of the quiet reference at tt by less than 10 fs, but in a case whose neighbours flip the transient's own scatter moved them further: at tt the reset case at lead 0.5 read 0.089 LSB before it and 0.109 LSB after, its signal edge 0.20 ns earlier, while its neighbours on the search's grid stay near 0.08 LSB. That case is now the worst at tt, and at ss_cold the worst moved from 0.075 LSB at lead 35.9 to 0.074 LSB at lead 0.345, each about 0.02 LSB above the leads a hundredth of a count beside it.
