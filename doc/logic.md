# Logic

The logic runs in the 1.2 V domain on the bench's 100 MHz count clock, with an asynchronous active-low reset. One global Gray counter serves every column. The row sequencer makes the phases of each row, each column captures the count at its comparator edge in two 11-bit registers, and the readout subtracts the reset capture from the signal capture. At start-up the calibration binary-searches the ramp generator's six trim bits so that the count between two reference columns at the bottom and top of the 1 V range is 1023. The module missca_logic holds the counter, the sequencer, the calibration and one column's capture and readout. It is what the flow builds and what the logic bench tests. Every register has an asynchronous reset, released through a two-stage synchronizer, and every output to the analog side comes straight from a register.

Odd columns convert a fixed number of counts later than even ones, so that neighbouring columns do not flip together (timing shift, after Kato et al., "Circuit Techniques to Improve Low-Light Characteristics and High-Accuracy Evaluation System for CMOS Image Sensor", Section 2). Every column has a shift capacitor C_shift from its comparator input to a plate, and two PMOS switches: SW1 joins the plate to VDDA and SW2 joins it to VREF. In an odd column the plate charges to VDDA while AZ is high and returns to VREF once AZ is open, which steps the input down by C_shift (VDDA - VREF) / C_total; the ramp must then rise C_shift (VDDA - VREF) / C_ramp further, 46 to 113 counts over the corners (VREF follows the bias block's corner; Benches, Shift between odd and even columns), in the reset and the signal window alike, and the CDS subtraction removes it. An even column holds SW1 off and SW2 on. The logic drives both switch gates of the odd columns through their own control shifters, and the switches never conduct together.

## Ports of missca_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| clock | input | 1 | 100 MHz count clock |
| reset_n | input | 1 | reset, active low; takes hold at once and ends on the second clock edge after it rises |
| start_row | input | 1 | synchronous; begins a row when the sequencer is idle; held high, rows run back to back every 1752 counts |
| calibrate_request | input | 1 | synchronous; a rising edge begins a calibration once the row in progress has ended |
| cmp | input | 1 | the column's comparator edge (CMP_L), asynchronous |
| cmp_bottom, cmp_top | input | 1 | comparator edges of the two reference columns, asynchronous |
| az | output | 1 | auto-zero, to level_up |
| plate_supply_n | output | 1 | gate of SW1 (plate to VDDA), on when low, to level_up; 1 after reset |
| plate_reference_n | output | 1 | gate of SW2 (plate to VREF), on when low, to level_up; 0 after reset |
| ramp_reset | output | 1 | holds the integrator at VRST; drives the ramp generator's reset and hold through level_up |
| preset | output | 1 | high from the preset phase to the end of the row; the VRST source steps 64 LSB down on it |
| trim | output | 6 | ramp trim code; 32 after reset, the trial code during calibration |
| calibrated | output | 1 | high once a calibration has ended |
| result | output | 12 | signed code, signal capture less reset capture |
| over_range | output | 1 | no edge inside a window, or a difference above 1023; result then reads 1023 |
| under_range | output | 1 | the comparator high at the end of either window's first count, or a difference below -32; result then reads -32 |
| result_valid | output | 1 | high through the readout of a normal row |

## Row

The sequencer counts each phase in clocks. Every control is registered from the next phase, so it changes on the clock edge that begins a phase. The capture registers stay cleared until the count starts, because the comparator may flip when auto-zero releases and a capture then would hide the crossing. Outside a window the counter is loaded with 0, so the count is 0 on the edge that releases the ramp and 1 a clock later.

| Phase | Counts | az | plate_supply_n | plate_reference_n | ramp_reset | preset | clear_n | count | phase |
|---|---|---|---|---|---|---|---|---|---|
| idle | | 0 | 1 | 0 | 1 | 0 | 1 | held at 0 | 0 |
| auto-zero | 100 | 1 | 1 for 2 clocks, then 0 | 1 | 1 | 0 | 0 | held at 0 | 0 |
| release | 10 | 0 | 0 for 2 clocks, then 1 | 1 for 4 clocks, then 0 | 1 | 0 | 0 | held at 0 | 0 |
| preset | 10 | 0 | 1 | 0 | 1 | 1 | 0 | held at 0 | 0 |
| reset window | 224 | 0 | 1 | 0 | 0 | 1 | 1 | runs | 0 |
| transfer | 100 | 0 | 1 | 0 | 1 | 1 | 1 | held at 0 | 0 for 50 clocks, then 1 |
| signal window | 1248 | 0 | 1 | 0 | 0 | 1 | 1 | runs | 1 |
| readout | 60 | 0 | 1 | 0 | 1 | 1 | 1 | held at 0 | 1 |

The plate controls change inside two phases, counted from the phase's first edge by the same phase counter, so they too come straight from registers. SW2 opens on the edge that raises AZ and SW1 closes two clocks later. SW1 opens two clocks after AZ falls and SW2 closes two clocks after that, 60 ns before the preset. Both switches are off for two clocks at each change, so VDDA never meets VREF.

Each window is long enough for an odd column's edge. The reset window holds the 64 LSB of the preset, a shift of up to 97 counts and a comparator delay of up to 44 counts at the slowest crossing, with about 20 counts to spare, and the signal window is 1024 counts longer. A normal row takes 1752 counts (17.52 us). A calibration row has auto-zero, release and preset as above, then one window of 1536 counts with phase at 0, then the readout, 1716 counts in all. The sequencer's window output is high in every window, opening through the first count of each window, and readout in the readout phase. row_done pulses for one clock after the readout's last count.

## Capture

Each column holds two 11-bit capture registers, clocked by its comparator edge, and one flag, opened_high, clocked by the fall of the sequencer's opening output. The registers sample the registered Gray count at any moment of a count, and a sample taken while the count changes resolves to one of the two neighbouring counts. The reset capture takes edges while phase is low and the signal capture while it is high. Each takes the first edge of its phase that comes inside a window: its valid bit loads the sequencer's window output at every edge until it is set, and its count bits follow those edges, so an edge on a window's boundary leaves a whole count, taken or not. The sequencer raises phase half way through the transfer, so that no edge meets a change of phase and of the window together. The opening output is high through the first count of each window, so the flag is set when the comparator is high at the end of that count. It samples the comparator without a synchronizer, because it is read only at the readout, at least 12 us later. It is clocked twice a row rather than by the count clock, on which it drew 4.3 uW at typical in the flow's power step, four times the rest of the column's capture logic.

| Edge | Capture | Readout |
|---|---|---|
| inside the window | the count at the edge | the difference |
| inside the window's first count, or before it with the comparator still high | count 0 or none, and opened_high | under-range |
| on the window's opening clock edge | count 0 or none; opened_high, as the comparator is high at the end of that count | under-range |
| on the window's closing clock edge | the last count, or none | over-range after the signal window; after the reset window the last count or over-range |
| after the window has closed, as a crossing in the window's last comparator delay gives | none | over-range |
| none in the window | none | over-range |

The readout subtracts the reset count from the signal count in 12 bits and sets at most one flag.

| Condition | result | over_range | under_range |
|---|---|---|---|
| opened_high | -32 | 0 | 1 |
| a capture not valid | 1023 | 1 | 0 |
| difference above 1023 | 1023 | 1 | 0 |
| difference below -32 | -32 | 0 | 1 |
| otherwise | difference | 0 | 0 |

Under-range reads -32 so that the same pixel reads the same code and flags in odd and even columns. An even column's comparator, preset 64 LSB below its auto-zero level and tripping about 8 LSB early through the release step, reads a pixel up to about 55 LSB above its reset level before its comparator is already high as the signal window opens, and an odd column reads 46 to 113 counts further, since the timing shift steps its input down in both windows. Every column reads down to -32 and clips there, which also keeps the code monotonic in the pixel. A comparator already high as the reset window opens leaves no reset level to subtract, and it reads under-range as well.

An edge can come after its window has closed. The comparator finishes a crossing made in the window's last delay while the ramp falls back, for up to its reversal time (19.5 ns at tt on the extracted comparator, Real-number model). Such an edge found the count at its last value or back at 0, and with the captures qualified by phase alone it read minus the reset count (about -90 in an even column) with over_range low. It is now not taken, and the row reads 1023 with over_range set.

In the array benches the capture logic runs in ngspice through d_cosim as capture_cosim, which takes the window as its count enable without its load, derives opening from it on the count clock, and returns under_range beside over_range and both valid bits. A transistor conversion whose flags are not both valid with under_range low fails, and one with over_range set fails unless the bench expects the saturation code.

## Calibration

Each trial sets the trim code and converts four calibration rows. In each row the two reference edges pass two synchronizer flip-flops each, and the window count at each rising edge is stored. The row's count is the top time less the bottom time. A missing edge, or a top edge before the bottom one, reads 2047, so the trial counts as too slow. The four counts are summed and compared with 4 x 1023 = 4092.

The search tries codes from the most significant bit down and keeps a bit while the sum is at or above 4092, because a higher code gives a faster ramp. After six trials the final code and the next code up are compared, and the one whose sum lies nearer 4092 is kept (a tie keeps the final code). The search has already converted the next code up when it cleared bit 0, and the final code when it kept any bit, so at most one of the two is unknown and a seventh trial converts it. A calibration therefore takes 24 or 28 rows, 0.41 to 0.48 ms. While it runs, the calibration starts the rows itself and start_row is ignored. A request during a row waits until that row has been read out. After power-up the request comes no sooner than the least wait of the datasheet's operating conditions (MISSCA datasheet, Operating conditions): an earlier calibration reads the ramp while VREF and the ramp's bias lines still settle, and keeps a wrong code.

| Register | Width | Function |
|---|---|---|
| code | 6 | bits kept so far, then the result |
| trial | 6 | code under trial |
| sum | 13 | four counts of the trial |
| slow_sum, fast_sum | 13 | sums of the final code and of the next code up, with a known flag each |
| bottom_time, top_time | 11 | window counts at the reference edges |

## Verification

The logic bench (`python3 -m missca.logic`, run by `signoff sim signoff/missca.toml logic --corner tt --samples 0`) compiles missca_logic with the real-number model (ramp_model and four column_models: an even and an odd column on one pixel, and both references, which are even) in Icarus with `-g2012 -Wall`, three times. The typical ramp takes the model's typical parameter file. The slow ramp takes a file of typed-in figures whose mid code runs at 0.70 of the nominal slope, with a trim span wide enough to reach full scale, so that the first trial misses the top edge. The fast ramp takes the typical figures on a code 0 that already runs at 1.004 of the nominal slope, so that the search keeps no bit. None of the three files comes from a block run. Each file carries the comparator's reversal time and fall delay that the model bench measured at tt (19.5 and 73.1 ns), typed in. The typical and fast files carry a shift of 78 and 97 counts; the slow file carries the largest, 97 counts, beside its delay of about 44 counts at the calibrated code, so that an odd column's edges come as late in their windows as the design allows. The top reference's pixel steps 1 V down on the preset line, and the column's pixel steps to its signal level in the transfer. The logic captures the even or the odd column, as the case chooses, and each row's result and flags are read at the readout's last clock, after any late edge. Two cases place an edge 15 ns after a window's end, within the model's reversal time: a bisection over the pixel, one row a step, finds the signal level whose edge comes that long after the signal window, and the drop of the pixel after auto-zero whose reset edge comes that long after the reset window, in the transfer. Three cases put a pixel 20, 48 and 100 LSB above its reset level, each in an even and an odd column. A second ramp and reference pair, run by the bench's own timing, gives the full scale of each of the 64 codes from the references' edge times, against which the calibration is checked. In every case the bench times the plate controls against AZ in each row, normal and calibration rows alike, and samples them between clock edges: both switches on, SW1 on outside auto-zero and its two clocks after, SW2 on while AZ is high, or the plate off VREF from the preset to the end of the readout or between rows, each counts against its check. Each failed check prints its name. The bench prints failures and unknown_outputs, and it fails on a missing tool, a compiler diagnostic, an unparsed line or a crash. An odd column's model also prints a fatal line, which fails the bench, whenever both its plate switches are on.

Results of `signoff sim signoff/missca.toml logic --corner tt --samples 0` on 2026-12-23 at 09:55 UTC (95 checks, no failure, no unknown output), from the model with typed-in parameters:

| Case | Result | Check |
|---|---|---|
| reset test | no output unknown while reset is held or after it is released; plate_supply_n 1 and plate_reference_n 0 throughout | unknown_outputs = 0 |
| phase order | AZ falls 100 ns before the preset, the ramp is released 100 ns after it with the count at 0; phases of 100, 224, 100 and 1248 counts, rows 1752 counts apart | exact times |
| plate controls | in each of 152, 28 and 28 rows (typical, slow and fast cases): SW2 off on the edge that raises AZ, SW1 on 20 ns later, SW1 off 20 ns after AZ falls, SW2 on 20 ns after that; never both on; the plate on VREF from the preset to the end of the readout and between rows | exact times, every clock |
| calibration, typical | trim 35, 1022.73 counts; the exhaustive search's nearest code is 35 | within 8 counts of 1023 and within 1 count of the nearest code |
| dark pixel, -1.5 LSB | -1 | -1 or -2, no flag |
| -2 LSB | -2 | within 1 of -2.0, negative, no flag |
| 0 | 0 | exactly 0 |
| 0.5 V | 512 | within 1 of 511.37 |
| 1 V | 1023 | within 1 of 1022.73 |
| 1.2 V | 1023, over_range | saturation with over_range |
| 20 LSB above the reset level, even and odd | -20 in both; comparator low as the signal window opens | within 1 of -19.98, no flag, alike in both |
| 48 LSB above, even and odd | -32, under_range in both (the difference is below the floor); comparator low as the window opens | -32 with under_range only |
| 100 LSB above, even and odd | -32, under_range in both; the even comparator is already high as the signal window opens, the odd one crosses inside it | -32 with under_range only |
| signal edge after the window, 1.129932 V | edge 14.80 ns after the signal window's end; 1023, over_range | within 0.5 ns of 15 ns; 1023 with over_range only |
| reset edge in the transfer, pixel 0.128430 V below its auto-zero level, 0.5 V signal | edge 14.93 ns after the reset window's end; comparator low again as the signal window opens; 1023, over_range | within 0.5 ns of 15 ns; 1023 with over_range only |
| odd column at 0, 0.5 and 1 V | 0, 512 and 1023, as the even column; reset edges 93.88 counts (even) and 171.96 counts (odd) after the release, 78.08 apart | within 1 of the even code; edges within 1.5 counts of the shift, 77.90 counts at this ramp |
| result and flags while result_valid is high | unchanged on every clock, rows back to back included | |
| calibration requested during a row | the row reads 512, then trim 35 after its calibration rows | |
| seventh comparison, next code nearer | final code 34 at 1027.78 counts, next 1021.81: trim 35 | trim is the next code |
| seventh comparison, final code nearer | final code 34 at 1024.19 counts, next 1018.24: trim 34 | trim is the final code |
| calibration, slow | 4 of 24 rows without a top edge; trim 59, 1019.08 counts, the nearest code | as typical, and at least one missing edge |
| odd column, slow, at 0 and 1 V | 0 and 1019, as the even column; reset edges 99.65 and 196.18 counts after the release, 96.53 apart | as typical; the shift is 96.53 counts at this ramp |
| calibration, fast | no bit kept, code 0 converted in a seventh trial; trim 0, 1019.99 counts, the nearest code | as typical, and code 0 after 28 rows |

Every calibration row's window lasted 1536 counts. In the slow case the odd column's reset edge comes 196 counts into the 224-count window, and its edge at 1 V about 1215 counts into the 1248-count one. A copy of the sequencer with the former windows of 128 and 1152 counts fails nine checks in the typical case, since the odd column's reset edge then comes after its window. The planted fault seventh_comparison_farther turns the seventh comparison round; the bench on a patched copy (2026-12-22, 18:50 UTC) then reads trim 36 at 1016.25 counts for the typical ramp, trim 58 at 1030.66 counts for the slow one and trim 1 at 1013.58 counts for the fast one, and fails seven checks. The planted fault signal_capture_without_window lets the signal capture's valid bit take any edge of its phase. The bench on a patched copy of commit f694756 (2026-12-23, 09:49 UTC) reads -32 with under_range for the late signal edge, where the edge found the held count 0 and the difference was minus the reset count, and the result changes six times while result_valid is high; it fails those two checks. Before the bench read the result at the readout's last clock, the same fault failed only the second (Logic bench: the result read before a late edge).

The power bench takes its auto-zero, ramp reset and hold, and the VRST step from the sequencer in Icarus through d_cosim, with the count clock as a digital oscillator, over one row of 1752 counts, and reads 17.2123 uW at tt on the schematic with the comparator extracted (`signoff sim signoff/missca.toml power --corner tt --samples 0`, 2026-12-22 at 19:08 UTC). The column in that bench is an even one, its plate held on VREF, and the cosimulation keeps the plate controls inside: as outputs of their own they stopped ngspice with a time reversal in the Icarus shim at the first plate edge after the release.
