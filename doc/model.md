# Real-number model

The model is one column of MISSCA in SystemVerilog with real-valued signals, run in Icarus. It carries what sets the code: the ramp's slope against the trim code and its bow against its rise, the comparator's delay against the rate at its input, the step that the release of auto-zero leaves on that input, the timing shift of odd columns, and the ground step from neighbours that have flipped. It reuses the capture and readout logic of the column unchanged. Every figure of the model comes from block runs of the transistor circuit that the model bench makes at the same corner, with the netlists that the sign-off tool supplies, and reaches the model as a generated package, `model_parameters`, in the file model_parameters.svh of the run folder. Benches that need fixed figures include a file of their own that defines the same package, such as the typical one in tests/cases. The timing shift, SHIFT_COUNTS, is the later crossing of an odd victim in the array against an even one at half scale, read from their inputs once the plates have switched.

## Modules

| Module | Inputs | Output | Behaviour |
|---|---|---|---|
| ramp_model | clock, ramp_reset, trim[5:0], vrst (V) | level (V), the far end of the ramp line | Held at FOLLOWER_SHIFT + FOLLOWER_GAIN vrst while ramp_reset is high. From its fall the level rises by u + b2 u^2 + b3 u^3, with u = s (t - lag) and t in ns, evaluated on each rising clock edge. The slope s is the binary DAC, SLOPE_CODE0 plus SLOPE_BIT0 to SLOPE_BIT5 for the bits set, times FIT_SCALE; FIT_SCALE, b2, b3 and lag are interpolated in the trim code between the four fitted codes. |
| summing_node | ramp, pixel, plate, ground (V), az | difference (V), the comparator's input | Stores ramp, pixel and plate while az is high. Otherwise difference = ATTENUATION (ramp rise + pixel change + plate change + ground) + RELEASE_STEP, so the comparator trips where the ramp has risen as far as the pixel has fallen, less RELEASE_STEP / ATTENUATION, plus what the plate has fallen. |
| comparator_model | difference, az | cmp | At the first rise of difference through zero, interpolated between its last two samples, cmp rises DELAY_NOMINAL (rate / RATE_NOMINAL)^-DELAY_EXPONENT ns later, rate being the slope of difference there in V/ns. It falls while az is high or difference is negative. An edge due within REVERSAL_TIME ns of difference falling back below zero still comes, and then falls FALL_DELAY ns after difference fell; one due later never comes. |
| ground_model | flipped[8:0] | step (V) | step = GROUND_STEP_ALL flipped / 255, input-referred at the column line, positive toward an earlier crossing. |
| column_model | pixel, ramp (V), az, odd, plate_supply_n, plate_reference_n, flipped[8:0] | cmp | The three above in one column, with its shift plate. The plate's pull, in ramp volts, is C_shift (VDDA - VREF) / C_ramp = SHIFT_COUNTS / 1024 V while SW1 alone is on, 0 while SW2 alone is on, and held while both are off. An even column (odd low) holds SW1 off and SW2 on. Both switches on is a fatal error. |

The ramp and the summing node change only on the count clock, so a code sweep of 16 640 conversions in 64 columns takes about a minute in Icarus.

## Testbench

model_bench runs 64 columns on one ramp_model with the global Gray counter and each column's capture and readout. It drives the row of the conversion timing itself: auto-zero 100 counts, release 10, preset 10 (VRST 64 LSB down), reset window 224, transfer 100, signal window 1248 and readout 60, with the plate controls of the sequencer (SW2 off with AZ, SW1 on two counts later; SW1 off two counts after AZ falls, SW2 on two counts after that). The count is loaded to zero on the clock edge that releases the ramp. Its columns are each other's neighbours: the flip count is the number of its columns whose comparator is high, scaled to 255, or zero with +quiet.

| Argument | Meaning |
|---|---|
| +trim=N | trim code, required |
| +inputs=FILE | column line steps below the reset level in volts, one a line (default inputs.txt) |
| +quiet | neighbours never flip |
| +odd | every column is odd |

It writes codes.txt with the input, the signed code, the over-range flag, the edge code (the code from the edge times, before the count quantises it) and the reset edge (counts from the ramp's release to the edge in the reset window) for each input. The trim code is an argument, so that the agreement run can use the code of the transistor search.

calibration_bench runs the start-up calibration of missca_logic on the model. Its two reference columns are even column_model instances on one ramp_model whose trim is the logic's trim output; references of one parity count nearly the same, since the calibration times one against the other. The bottom reference's pixel stands at its reset level, and the top reference's pixel falls 1 V on the preset, so their crossings lie 0 and 1 V up the ramp. The bench prints the trim code that the calibration chose, the number of calibration rows and model_counts, the mean time between the two reference edges at that code in counts, before the count quantises it.

## Block runs and parameters

| Parameters | Block run | Fit |
|---|---|---|
| SLOPE_CODE0, SLOPE_BIT0 to 5 | ramp generator with the array's ramp load, 2.2 us trials at code 0 and each bit alone | mean slope of the far end from 0.3 us after the release |
| FIT_CODE, FIT_SCALE, FIT_BOW2, FIT_BOW3, FIT_LAG | full-length ramps at codes 0, 32, 63 and the searched code, 1200 to 2000 counts | cubic in time over 200 ns to a 1.15 V rise, re-expanded about its own start |
| FOLLOWER_SHIFT, FOLLOWER_GAIN | the searched code's full-length ramp | far end at the rest and preset levels |
| ATTENUATION, DELAY_NOMINAL, DELAY_EXPONENT | five columns at the far end of the array's lines, each on a bench ramp at 0.6 to 1.6 times 97.66 mV/us through 300 Ohm, beside the neighbours' copy | input rate over ramp rate; power law of the delay from the input's return to its auto-zero value to the CMP_L edge |
| RELEASE_STEP | one more column on the shared ramp line, held by the ramp generator at the searched code | input less the ramp's share, from 200 ns after the preset to 6 us |
| GROUND_STEP_ALL | the array at half scale with the 255 neighbours crossing 16 counts ahead of the victim, against the quiet conversion | victim's edge code shift times the ramp's volts per count |
| SHIFT_COUNTS | an odd victim in the array at half scale, beside the even victim's first run | the difference of their inputs once the plates have switched, over the odd input's gain from the ramp line, in counts of 0.977 mV |
| REVERSAL_TIME, FALL_DELAY | even columns at the far end of the array's lines, each on a bench ramp at 97.66 mV/us through 300 Ohm; a first run with one column gives the CMP_L edge's due time, and a second has 30 more whose ramps fall back to the preset level within 10 ns, starting 0 to 80 ns ahead of that time | REVERSAL_TIME midway between the longest lead still delivered and the shortest lost, both counted from the start of the ramp's fall because the model's ramp falls back at once; FALL_DELAY the longest time from that start to the delivered edge's fall |

The model bench prints reversal_time_ns and fall_delay_ns. It then runs calibration_bench and prints dnl_lsb and inl_lsb from a code density sweep of the model at the trim code that the calibration chose: 16 evenly spread inputs a code from -8 to 1040 LSB, with the neighbours converting across the range. INL is taken at each code's lower transition against the endpoint line through the first and last transitions, and the end codes are left out of both. agreement_lsb is the largest code difference between the model with quiet neighbours and five array conversions at 5, 250, 500, 750 and 990 mV, each converted exactly as the conversion bench converts. The model bench then converts the same five inputs on odd columns and prints their codes and edge codes, odd_even_lsb (the largest difference from the even model codes), and the latest reset edge of the even and the odd columns in counts from the ramp's release.

## Full scale bench

The fullscale bench makes the ramp and comparator block runs of the model bench (full-length ramps at codes 0, 32 and 63, the DAC trials, the comparator run at code 32, and the reversal runs), writes the model's parameters with no ground step, since the calibration rows convert the two references alone, and runs calibration_bench. It then reruns the transistor ramp generator at the chosen code for a full-length ramp and prints its full scale.

| Figure | Meaning |
|---|---|
| trim_code, calibration_rows | the calibration's result on the model and its rows |
| model_counts | the model's full scale at that code, mean over its calibration rows |
| counts | the rerun transistor ramp's counts between the levels where the two references cross, 0 and 1 V above its auto-zero level less the release step over the attenuation; judged as full_scale |
| untrimmed_counts | the same at code 32, from its own full-length ramp |
| gain_untrimmed_pct, gain_trimmed_pct | untrimmed_counts and counts against 1023, in percent |

## Results

Model bench at each corner with `signoff sim signoff/missca.toml model --corner X --samples 0`, on 2026-12-22 before the calibration was placed in it. The trim, DNL, INL and agreement rows are from the model bench inside `signoff run signoff/missca.toml` in `bash .ci/run` (clean clone, 15:08 to 15:33 UTC), with the calibration in place; its other figures equal the earlier runs'. The block runs use the extracted comparator and the schematics of the other blocks; DNL and INL are the model's.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| trim code of the transistor search | 35 | 51 | 20 | |
| trim code of the calibration on the model | 35 | 50 | 20 | |
| dnl_lsb, peak magnitude | 0.064 | 0.061 | 0.058 | 0.5 |
| inl_lsb, peak magnitude, endpoint line | 0.458 | 0.407 | 0.528 | 2 |
| agreement_lsb | 1 | 0 | 1 | 1 |
| ramp bow b2 at the searched code (1/V) | 0.0053 | 0.0051 | 0.0055 | |
| attenuation, ramp to comparator input | 0.398 | 0.404 | 0.390 | |
| release step at the comparator input (mV) | 3.26 | 2.66 | 4.29 | |
| comparator delay at the conversion's rate (ns) | 379.9 | 388.0 | 356.6 | |
| edge after the ideal crossing, model against array (ns) | 295.9 against 297.8 | 320.6 against 322.8 | 244.0 against 245.4 | |
| ground step with 255 neighbours flipped (uV at the column line) | -28 | -52 | -67 | |
| wall time, CPU time (s) | 332, 701 | 367, 782 | 325, 683 | |

At tt the model's delay at the delay bench's own ramp (code 32, 95.73 mV/us) is 382.4 ns against the delay bench's 384.9 ns at the bottom of the range. The five transistor codes and the model's agree exactly at ss_cold. At tt and ff_hot one input differs by one code, at 250 mV in both. The edge codes there are 256.07 (model) and 256.25 (array) at tt and 255.36 and 255.56 at ff_hot, and the two converters' reset edges sit at different phases of the count, so each quantises to a different code. Over the five inputs and three corners the model's edge codes lie within 0.25 LSB of the array's. The DNL figure is the resolution of the sweep, one input in sixteen, because the model carries no noise.

### Odd and even columns

The model bench converts the five agreement inputs on an odd victim in the array as well, in windows of 224 counts preset where the odd victim crosses. That crossing lies later on the ramp by the difference between the odd and an even victim's inputs once the plates have switched, over the odd input's gain from the ramp line, which a first run of the odd victim at half scale gives. The same figure, in counts, is the model's SHIFT_COUNTS (timing_shift_counts). The model converts, on each parity, the column line's own fall between the two crossings of the matching transistor run, so that the pixel model's transfer and its sampled sink's release step stay out of the comparison, and agreement_lsb is the worse of agreement_even_lsb and agreement_odd_lsb. Earlier, with the nominal pixel steps as the model's inputs and the sink's hold capacitor at 150 fF, the array's codes fell about 1.1 LSB below the model's at 990 mV and the odd column's differed by 2 codes at tt (`signoff sim signoff/missca.toml model --corner tt`, 20:52 to 21:10 UTC). With the column line's own step and 1.35 pF, the same command (22:05 to 22:24 UTC) read agreement_even_lsb 1, agreement_odd_lsb 1, a timing shift of 79.7 counts, DNL 0.064 LSB and INL 0.445 LSB.

### Reversal time

A crossing made late enough gives an edge after the ramp has started to fall back at the end of its window, because the comparator is still slewing toward its trip point. In the reversal runs at tt (`signoff sim signoff/missca.toml model --corner tt --samples 0`, 2026-12-23, 09:27 to 09:34 UTC, extracted comparator, other blocks schematic), edges due up to 18.5 ns after the ramp starts to fall still came and those due 20.5 ns after it were lost, so reversal_time_ns reads 19.51. An edge that comes late arrives up to 4.5 ns after its due time and falls at most 73.06 ns after the ramp started to fall (fall_delay_ns). The comparator's delay in the second run is 383.7 ns against the comparator run's 383.5 ns. The same run held dnl_lsb at 0.0635, inl_lsb at 0.433 and agreement_lsb at 1, as before the model delivered late edges, since no conversion of the model bench crosses within a delay of a window's end. On the schematic comparator, the reversal runs alone (model.reversal by hand on the netlists of `make all`, 09:26 UTC) read 16.6 ns and 61.0 ns. The logic bench's parameter files carry the tt figures, typed in. Only tt was run; ss_cold and ff_hot are not yet recorded.

## Planted fault

The planted fault ramp_follower_well_on_supply ties the ramp follower's well to VDDA instead of its source. At tt the far end of the ramp line then rises at 67.9 mV/us at code 32 against 95.7 mV/us, the trim search ends at code 63 (81.0 mV/us), and the ramp bows the other way (b2 of -0.0126 per volt). The model bench reads an INL of 9.0 LSB and a DNL of 0.60 LSB, while the model still agrees with the array within 1 LSB, the top input saturating in both. The fault entry now expects the row ramp_inl of the bow bench to fail, because the model bench at every corner was the longest part of the planted faults. The bow bench fits the model's cubic to the transistor ramp's block runs at codes 0, 32 and 63 alone, about 40 s at tt. With the fault it read 6.18 LSB at tt against 0.57 LSB without (`signoff sim signoff/missca.toml bow --corner tt`, 2026-12-22 at 18:47 UTC, in a patched copy and in the project).

## Limits of the model

The model carries no noise and no mismatch, so its DNL holds quantisation and the ramp's own shape only. The ground step is linear in the number of neighbours and static once they flip, taken at one lead of 16 counts; the interference bench measures the lead where it peaks. The delay does not depend on the crossing level, which the delay bench holds within 1.2 ns across the range. The reversal time is taken at the nominal ramp rate only, and a late edge falls a fixed time after the ramp falls back. The timing shift is taken at half scale, and it is one step per row, the same in both windows; the charge that the plate switches inject is not carried.
