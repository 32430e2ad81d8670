# MISSCA datasheet

MISSCA is a 10-bit single-slope column ADC for the readout of a low-light image sensor on IHP SG13G2. Each of 256 columns compares its pixel, through a pair of coupling capacitors, against a ramp that one transistor ramp generator drives for the whole array. A global Gray count at 100 MHz runs in the 1.2 V domain, and each column captures it at its comparator edge, once for the pixel's reset level and once for its signal level. The code is the difference of the two captures (digital CDS), 12 bits signed with an over-range and an under-range flag.

The comparator's second stage keeps a constant supply current. Its common-source device and a PMOS clamp from the output to ground share one cascoded current-source load, so whatever current the device does not take flows through the clamp, and the stage draws the same current from VDDA and into GNDA in either output state (RUSH current compensation, after Kato et al., "Circuit Techniques to Improve Low-Light Characteristics and High-Accuracy Evaluation System for CMOS Image Sensor", Section 2). The output swing is clamped to about 1.5 V, and a level shifter on VDDL reads it into the 1.2 V domain. The shifter's threshold stages run from a filtered copy of VDDL and GNDL, so that the capture logic's supply current, which every column draws on its edge, does not move the threshold of a column still deciding.

Odd columns convert a fixed number of counts later than even ones (timing shift, after the same paper, Section 2). Each column has a shift capacitor on its comparator input whose far plate an odd column moves from VDDA to VREF once auto-zero has opened, so its crossings come 46 to 113 counts later in both windows and CDS removes the shift. An even column holds its plate on VREF. With an even victim, only the 127 even neighbours then flip within its slewing time, and the 128 odd ones commit after its edge. Neighbours crossing together with a column still move its code by a fraction of an LSB through the logic ground and the bias lines (Results, Interference by window).

At start-up a calibration converts two reference columns, whose pixels stand at the bottom and at the top of the 1 V range, and binary-searches the ramp generator's six trim bits for a full scale of 1023 counts.

## Blocks

| Block | Cell | Contents | Supply |
|---|---|---|---|
| Input network | input_network | C_pix and C_ramp of two 5.72 um cap_cmim units each (about 100 fF), C_ref of four (about 200 fF), the shift capacitor C_shift (cap_cmim 2 um by 2 um, about 6.3 fF) with its plate switches SW1 to VDDA and SW2 to VREF | VDDA (switch wells) |
| Comparator | comparator | PMOS pair at 3 uA with diode loads, stage 2 with its cascoded load and clamp branch (1.5 uA in all), two auto-zero switches, band limit by a MOS gate capacitance on the output | VDDA |
| Level shifter | level_shifter | constant-current threshold stages on QUIET_VDDL and QUIET_GNDL, each fed through 39 kOhm of rppd with 1.8 pF across (a filter of about 143 ns); output inverters on VDDL with 200 fF of local decoupling | VDDL |
| Ramp generator | ramp_generator | cascoded PMOS source with rppd degeneration and a 6-bit binary trim DAC, 10 pF cap_cmim integrator, reset and hold switches, PMOS source follower at 500 uA | VDDA, shared |
| Bias | bias | masters for VBP, VBPC, VCL and the ramp source from one reference current, a replica of the ramp master for the source's cascode gates, the ramp follower's master at 20 uA, the VREF follower, decoupling | VDDA, shared |
| Control shifters | level_up | 1.2 V to 3.3 V for AZ, ramp reset and hold, the six trim bits and the odd columns' two plate controls | VDDL and VDDA, shared |
| Logic | missca_logic | Gray counter, row sequencer, start-up calibration, one column's capture registers and readout subtraction | VDDL |

## Pins of a column

| Pin | Direction | Domain | Function |
|---|---|---|---|
| PIX | input | analog | column line from the pixel source follower |
| RAMP | input | analog | shared ramp line |
| VREF | input | analog | return of C_ref, from the bias block's follower |
| VBP, VBPC, VCL | input | bias | stage 1 tail and stage 2 load, load cascode, clamp gate |
| AZ | input | 3.3 V | auto-zero, high during auto-zero |
| CMP_L | output | 1.2 V | comparator edge to the capture registers, whose clock buffer loads it (Operating conditions) |
| VDDA, GNDA | supply | 3.3 V | analog supply and ground |
| VDDL, GNDL | supply | 1.2 V | level shifter |
| PLATE_SUPPLY_N | input | 3.3 V | gate of SW1, plate to VDDA, on when low; an even column ties it to VDDA |
| PLATE_REFERENCE_N | input | 3.3 V | gate of SW2, plate to VREF, on when low; an even column ties it to GNDA |

The ports of missca_logic are listed in the logic reference (Logic, Ports of missca_logic).

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| VDDA | 3.0 V | 3.3 V | 3.6 V |
| VDDL | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -25 C | 27 C | 90 C |
| Count clock | | 100 MHz | |
| Reference current into the bias block | | 2 uA | |
| Integrator level held during auto-zero (VRST) | | 0.40 V | |
| Ground rail from the farthest column to the pad | | 5.0 Ohm | 5.85 Ohm |
| Input range, pixel fall below its reset level | 0 | | 1 V (1023 counts) |
| Load on CMP_L, on the column's VDDL and GNDL | | one sg13g2_buf_1 driving 90 fF | |
| Wait from VDDA, VDDL and the reference current being up to calibrate_request and to the first row, which is the calibration's | 200 us | | |

After power-up the bias block's VREF settles with a time constant of about 43 to 63 us, and the ramp's bias lines within about 0.1 ms. A calibration requested before the wait keeps a wrong code, and the code is held until the next calibration (Calibration). The first row after power-up is the start-up calibration's, and conversion rows follow its end, by which VREF has settled (design failure note: calibration requested soon after power-up).

The pixel array's column current sinks must hold their bias during a row. The test array samples each sink's gate from the shared bias line while AZ is high and holds it on 1.35 pF to the pad ground (column bias sampling, after Hyeon et al., "A Low-Power CMOS Image Sensor With Multiple-Column-Parallel Readout Structure", Section III). With a shared, unsampled bias line, bright neighbours whose column lines fall after auto-zero moved a column's reset level by 0.16 mV at ff_hot (design note: Interference path in the reset window).

Corners are named as in the sign-off configuration: tt is typical process at 3.3 V, 1.2 V and 27 C; ss_cold is slow process with worst-case passives at 3.0 V, 1.08 V and -25 C; ff_hot is fast process with best-case passives at 3.6 V, 1.32 V and 90 C.

## Row timing

One row takes 1752 counts (17.52 us). The sequencer changes every control on the clock edge that begins a phase, except the two plate controls of the odd columns' timing shift, which change two and four clocks into the auto-zero and release phases (Logic, Row).

| Phase | Counts | AZ | Ramp | Count |
|---|---|---|---|---|
| Auto-zero | 100 | high | held at VRST | held at 0 |
| Release | 10 | low | held at VRST | held at 0 |
| Preset | 10 | low | held 64 LSB below VRST | held at 0 |
| Reset window | 224 | low | rises | runs |
| Transfer | 100 | low | held 64 LSB below VRST | held at 0 |
| Signal window | 1248 | low | rises through the 1 V range | runs |
| Readout | 60 | low | held | held at 0 |

The ramp rises 97.66 mV/us at full scale, one LSB (0.977 mV) a count. A dark pixel crosses 64 counts into each window in an even column and 46 to 113 counts later in an odd one, and the result is the signal capture less the reset capture. The result is signed, so a pixel that stands 1.5 LSB above its reset level reads -1 or -2. Each capture takes only an edge that comes while its window runs, and the flags tell the user why a code stands at either end of its range.

| Output | Condition | Meaning for the user |
|---|---|---|
| result from -32 to 1023, both flags low | both edges inside their windows | the pixel's code |
| 1023, over_range high | no edge in the signal window, an edge after the window has closed, no edge in the reset window, or a difference above 1023 counts | the pixel stands more than full scale below its reset level, or its reset level fell after auto-zero further than the reset window holds (about 130 LSB in an even column at tt, the timing shift less in an odd one); the true code is 1023 or more, or unknown |
| -32, under_range high | a comparator already high at the end of the first count of either window, or a difference below -32 counts | the pixel stands more than 32 LSB above its reset level, or its reset level rose after auto-zero; the true code is -32 or less |

A crossing in the signal window's last comparator delay (a pixel about 1.13 V below its reset level in an even column) gives an edge up to about 20 ns after the window has closed, while the ramp falls back. That edge is not taken, so the row reads 1023 with over_range set. Under-range reads -32 in odd and even columns alike. An even column could read down to about -55 before its comparator is already high as the signal window opens, and an odd one 46 to 113 counts further, so a floor common to both keeps the same pixel at the same code and flags in either parity. The two flags are never high together.

Each CDS pair is referred to the ramp line's level at the end of its own auto-zero, so what the previous row's ramp leaves behind enters the code. The ramp falls about 1.2 V at every readout, 1.6 us before the next auto-zero ends. The ramp follower's bias master runs at 20 uA, so that its gate line recovers from that fall within about 0.3 us, and the ramp source's cascode gates have a replica master of their own, so that the fall does not reach the gate line of the integrating source. A second row then reads within 0.010 LSB of the first row after idle or calibration, at 0, 512 and 1000 LSB:

| Figure | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|
| row_step: second row's code less the first's, worst of 0, 512 and 1000 LSB | 0.010 LSB | 0.007 LSB | 0.007 LSB | schematic ramp generator, bias and control shifters |
| the same before the ramp's bias lines were repaired | 1.12 to 1.29 LSB | | | schematic |
| half-scale conversion in the array behind a previous row, edge code less that of the same pair without one | -0.008 LSB | -0.003 LSB | -0.003 LSB | schematic, comparator extracted |

The figures come from `signoff sim signoff/missca.toml rows --corner CORNER --samples 0` and the same command for the conversion bench, 2026-12-23 between 09:00 and 09:33 UTC, after the run of record (Benches, Two-row bench).

## Calibration

A calibration row has the auto-zero, release and preset phases of a normal row and then one window of 1536 counts, 1716 counts in all. The two reference columns' edges pass two-stage synchronizers, and the calibration counts clocks between them. A missing top edge reads as the longest count, so the trial counts as too slow. Each trial sums four rows and compares the sum with 4 x 1023. The search sets the trim bits from the top down and keeps a bit while the sum is at or above the target, because a higher code gives a faster ramp. A seventh comparison between the final code and the next code up keeps the nearer. A calibration takes 24 or 28 rows, 0.41 to 0.48 ms.

The fullscale bench judges the calibration's result. It runs the calibration on the real-number model, whose ramp and comparator come from block runs of the transistor circuit at the same corner, and reruns the transistor ramp generator at the chosen code (Real-number model, Full scale bench). The table comes from the run of record (Results).

| Corner | Trim code | Full scale at code 32 | Full scale at the chosen code |
|---|---|---|---|
| tt | 35 | 1038.8 counts (+1.54%) | 1020.3 counts (-0.26%) |
| ss_cold | 50 | 1137.5 counts (+11.19%) | 1023.1 counts (+0.01%) |
| ff_hot | 19 | 940.4 counts (-8.07%) | 1024.2 counts (+0.12%) |

A calibration is requested no sooner than the least wait after power-up (Operating conditions). The fullscale bench's power-up case runs the start-up calibration from 0 V supplies with the request at that wait: missca_logic in Icarus drives the transistor ramp generator and bias through level_up, and the reference columns' input networks with ideal comparators give its edges. The code it keeps is judged by the full scale of the ramp generator rerun at that code from its operating point (row full_scale_power_up; Benches, Power-up case). The table comes from `signoff sim signoff/missca.toml powerup --corner tt,ss_cold,ff_hot` (2026-12-24 04:59 UTC, when the case was a bench of its own; ramp generator, bias, level_up and input networks schematic, comparators ideal). In its first trial, at code 32, the rows still read slower than the settled ramp in the table above, because VREF is still rising.

| Corner | Kept code | Full scale at the kept code | First trial's four rows |
|---|---|---|---|
| tt | 34 | 1026.3 counts | 1050.0, 1046.9, 1044.6, 1043.0 |
| ss_cold | 50 | 1023.1 counts | 1160.9, 1155.2, 1151.0, 1147.7 |
| ff_hot | 19 | 1024.2 counts | 944.8, 943.4, 942.4, 941.7 |

At tt the calibration keeps code 34, where the model's calibration on the settled ramp keeps 35; the two codes lie 3.3 and 2.7 counts from 1023, and both are within the row.

## Results

Figures from `signoff run signoff/missca.toml` inside `bash .ci/run` in a clean clone of commit 7a3a2df, started 2026-12-24 00:35 UTC (1734 s in all). Every CMP_L carries the capture registers' clock load, the kit's sg13g2_buf_1 driving 90 fF on the column's VDDL and GNDL (Benches, Test array). The comparator is simulated as Magic's extraction of its drawn layout (capacitance only) in every transistor run, and the input network, level shifter, ramp generator, bias and control shifters as schematics with estimated wire loads. The model's parameters come from block runs of the same sign-off run at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| function_typical: CDS code error | 2 LSB | 0.758 | | | schematic, comparator extracted |
| function: CDS code error, dark, half scale, and half scale behind a previous row | 2 LSB | 0.758 | 0.262 | 0.146 | schematic, comparator extracted |
| function_mismatch: five samples at tt | 2 LSB | 0.108 to 2.128 | | | schematic, comparator extracted |
| interference: worst over the reset window, the signal window, both, and the image case | 0.3 LSB | 0.070 | 0.074 | 0.081 | schematic, comparator extracted |
| stage2_step: supply and ground current step | 10% | 1.73 | 2.02 | 1.31 | schematic, comparator extracted |
| stage2_step_mismatch: ten samples at tt | 10% | 1.69 to 1.77 | | | schematic, comparator extracted |
| delay_difference: bottom against top of range | 5 ns | 0.43 | 0.05 | 0.34 | schematic, comparator extracted |
| noise: one CDS pair, estimate from .noise, spectra resampled | 400 uVrms | 301 | 262 | 352 | schematic, comparator extracted |
| power: column, ramp generator excluded | 20 uW | 17.46 | | | schematic, comparator extracted |
| dnl: peak after calibration | 0.5 LSB | 0.059 | 0.062 | 0.063 | model |
| inl: peak after calibration, endpoint line | 2 LSB | 0.171 | 0.106 | 0.173 | model |
| model_agreement: five inputs, odd and even columns | 1 LSB | 1 | 1 | 1 | model against schematic, comparator extracted |
| full_scale: after calibration | 1015 to 1031 counts | 1020.3 | 1023.1 | 1024.2 | model's calibration, schematic ramp generator rerun |
| full_scale_power_up: after a calibration requested the least wait after power-up (own) | 1015 to 1031 counts | 1026.3 | 1023.1 | 1024.2 | calibration on the schematic ramp generator, bias, level_up and input networks with ideal comparators, ramp generator rerun |
| offset after auto-zero and CDS, dark pixel, quiet neighbours (quoted) | | 0.0015 LSB | 0.0014 LSB | 0.0016 LSB | schematic, comparator extracted |
| gain before trim, code 32 (quoted) | | 1.54% | 11.19% | -8.07% | schematic ramp generator |
| gain after trim (quoted) | | -0.26% | 0.01% | 0.12% | model's calibration, schematic ramp generator rerun |
| logic_bench: failed checks | 0 | 0 | | | RTL and model in Icarus |
| logic_reset: unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| flow_setup: worst of slow and fast corners, 5% derate | at least 0 ns | 2.135 | | | routed logic, OpenROAD |
| flow_hold: worst of slow and fast corners, 5% derate | at least 0 ns | 0.107 | | | routed logic, OpenROAD |
| flow_violations: routing and antenna | 0 | 0 | | | routed logic, OpenROAD |
| odd_even: odd against even column, half scale (own) | 0.5 LSB | 0.099 | 0.055 | 0.181 | schematic, comparator extracted |
| shift_clear, shift_room (own) | at least 0 | 50.4, 52.3 counts | 14.8, 82.0 counts | 89.5, 22.9 counts | schematic, comparator extracted |
| ramp_inl: the ramp's own INL (own) | 2 LSB | 0.173 | 0.123 | 0.244 | model fit of schematic ramp runs |
| row_step: second row against the first (own) | 0.5 LSB | 0.010 | 0.007 | 0.007 | schematic ramp generator, bias and control shifters |
| interference_image: all 255 neighbours in the signal window, odd pixels one timing shift lower (own) | 0.3 LSB | 0.057 | 0.070 | 0.081 | schematic, comparator extracted |

Every row with a limit is met at every corner where it is judged, except function_mismatch, which reads 2.13 LSB in its second sample and stands on the pending list. The row full_scale_power_up is newer than the run of record; its figures come from the power-up case's run named under Calibration. The noise row comes from `signoff sim signoff/missca.toml noise --corner tt,ss_cold,ff_hot` (2026-12-24 08:31 UTC, schematic, comparator extracted) on the same design. The stretch rows interference_stretch (0.1 LSB) and row_step_stretch (0.1 LSB) are printed, gate nothing, and are met at every corner. The offset is that of a dark pixel with the neighbours quiet. model_agreement sits at its limit: the edge codes of the model and the transistors agree within 0.05 counts, and one count comes from where each edge falls against the clock. The same holds for the function rows: at tt the half-scale edge code reads 510.27 against 510.24 expected, and its quantised code reads 511, 0.76 LSB off. The noise figure is an estimate from .noise, weighted for CDS and for the comparator's integration time, because ngspice has no periodic noise analysis. The CDS weight repeats every 80 kHz, which the .noise run's 20 points a decade do not resolve above about 1 MHz, so the bench interpolates each spectrum onto 16 points of that period before it weights it; weighted on the run's own grid, the same spectra read 5 to 7% lower (285, 249 and 330 uVrms in the run of record). At the crossing ff_low_hot the estimate reads 378 uVrms, 5.5% inside the row, in `make crossings` (2026-12-24 08:37 UTC, schematic, comparator extracted; Crossings of the operating ranges). DNL and INL come from the model only. The function rows convert at dark, at half scale, and at half scale behind a previous row (Row timing), whose pair reads within 0.008 LSB of the first row's at every corner.

function_mismatch turns on the C_pix to C_ramp ratio, whose mismatch moves the half-scale edge code by about 1 LSB sigma, with up to one count of quantisation on top. Sample 2's edge code stands 1.62 LSB below its expected code, so where its two edges fall against the clock decides whether it reads 1.13 LSB (`signoff run signoff/missca.toml` on the first filter, 2026-12-23 from 23:11 UTC) or 2.13 LSB (the run of record). An input network eight times larger held thirty samples within 2 LSB at half scale and at 990 mV, but took the odd column's reset edge to the end of its window at ff_hot, where the model's INL read 5.45 LSB, so it is not in this design (failure note on function_mismatch). At 990 mV the five mismatch samples read -0.66 to +1.70 LSB in runs outside CI on the code before the shared trim shifters (Conversion sweep, With mismatch).

## Interference by window

The interference bench converts the CDS pair as a row does and searches the neighbours' lead in each window mode from minus the victim's delay to +48 counts; each window's worst is refined to 0.02 counts, and both windows together where they hold the largest magnitude on the grid (Benches, Interference bench). In the image case the odd neighbours' pixels stand one timing shift lower than the even ones', so that all 255 cross the signal window with the victim. From the run of record above (comparator extracted, other blocks schematic):

| Mode | tt | ss_cold | ff_hot |
|---|---|---|---|
| even neighbours crossing the reset window | 0.070 LSB at 0.25 counts | 0.074 LSB at 46.3 counts | 0.077 LSB at 0.11 counts |
| even neighbours crossing the signal window | 0.044 LSB at 28.2 counts | 0.051 LSB at 46.2 counts | 0.055 LSB at 2.85 counts |
| even neighbours crossing both windows | 0.029 LSB at -1 counts | 0.025 LSB at -31.8 counts | 0.018 LSB at 48 counts |
| image: all 255 neighbours crossing the signal window | 0.057 LSB at 0.19 counts | 0.070 LSB at 4.73 counts | 0.081 LSB at 3.29 counts |
| odd neighbours' shift in the image case, and their edge's distance from the even ones' | 77.2 mV, 0.001 counts | 45.0 mV, 0.004 counts | 110.2 mV, 0.003 counts |
| every plate held on VREF, at the worst lead of each mode but image (quoted) | 0.063 LSB | 0.035 LSB | 0.117 LSB |
| array runs of the search, with the quiet reference | 81 | 97 | 85 |

A lead is positive where the neighbours cross first. The interference figure carries a numerical scatter of about 0.02 LSB between leads a hundredth of a count apart (Benches, Interference bench).

The ramp's bow through a whole row, in the signal window after the reset window and the transfer at code 32, adds 0.011 LSB at tt and 0.017 LSB at ff_hot to the bow of one ramp after a preset (bow bench, row_inl_more_lsb, `signoff sim signoff/missca.toml parity bow --corner tt,ff_hot`, 20:47 UTC).

## Power

The column power row leaves the shared ramp generator out. The table gives the shared blocks beside the column at tt. The analog figures come from the power bench of the sign-off run above (schematic, comparator extracted), and the logic's from the flow bench's power report on the routed logic.

| Consumer | Power | Share of one column |
|---|---|---|
| column: comparator and level shifter, with 1/256 of the bias block | 17.46 uW | 17.46 uW |
| ramp generator, its source follower at 500 uA | 1631 uW | 6.4 uW |
| bias block, with the VREF follower at 150 uA and the ramp follower's master at 20 uA | 600 uW | 2.3 uW, inside the column figure |
| logic shared by the array: Gray count, sequencer, calibration, readout | 1810 uW | 7.1 uW |
| capture registers of one column, with their fan-in | 0.94 uW | 0.94 uW |

A column with its share of every shared block and of the logic draws about 31.9 uW. The logic's figure rose from 1381 uW with the capture windows, 288 uW of it in combinational cells whose activity the flow's power step propagates; it is an estimate that has not been traced further (Flow).

The bias block draws 19 uA more than before the row-history fix, for the ramp follower's master at 20 uA and the replica of the ramp master.

## Plots

The plots are drawn by `make plots` (missca/plots.py) from the typical corner of the sign-off run above.

![stage 2 supply current around a flip](stage2-current.png)

The stage 2 supply current (VDDA2) moves by less than 0.3% around the flip. The ground current's dip and spike are the output node's charge returning through GNDA2.

![ramp bow against its rise](ramp-bow.png)

The far end of the ramp line bows from a straight line by at most 0.6 LSB over the 1 V range, at every trim code. The model carries the bow as a cubic in the linear rise.

![comparator delay against the input's rate](comparator-delay.png)

The comparator delay falls with the rate of the input at its crossing, which is the overdrive the comparator sees after a given time. The model's power law fits the five block runs within 0.7 ns at tt.

![DNL and INL of the model](linearity.png)

The DNL steps by 1/16 LSB, the resolution of the code density sweep, because the model carries no noise. The INL follows the ramp's bow against the endpoint line.

![code error across the range](code-error.png)

The code error is the model's code less 1023 counts a volt. The quantised codes scatter over one LSB, and the edge times before quantisation show the bow and the offset that the calibration leaves.

## Layout

The comparator is drawn in Magic from a Tcl script, with its input pair in common centroid, and is about 63 um by 44 um (Comparator layout).

![drawn comparator](comparator-layout.png)

## Known limitations

| Item | Figure | Status |
|---|---|---|
| gain mismatch near full scale | -0.66 to +1.70 LSB at 990 mV over the five mismatch samples at tt | within 2 LSB, run outside CI (Conversion sweep, With mismatch) |
| column pitch | the comparator is about 63 um wide, against the plan's 5 um column pitch | on signoff/pending (layout_pitch) |

