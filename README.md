# MISSCA

MISSCA is a 10-bit single-slope column ADC for the readout of a low-light image sensor, built from the
sg13_hv devices of IHP SG13G2 at 3.3 V with cap_cmim and rppd passives. Each column compares its pixel
against a ramp shared by 256 columns, captures a global 100 MHz Gray count at its comparator edge in the
1.2 V domain, and subtracts a reset and a signal conversion (digital CDS). The comparator's second stage
keeps a constant supply current (RUSH current compensation, after Kato et al., "Circuit Techniques to
Improve Low-Light Characteristics and High-Accuracy Evaluation System for CMOS Image Sensor", Section 2):
a PMOS clamp takes whatever current its common-source device does not, so 256 columns flipping together
do not step the shared analog ground. Odd columns convert a fixed 46 to 113 counts later than even ones (the shift
row below) through a shift capacitor on their comparator input (timing shift, same paper and section), so
that only half the array commits at once.

```
 pixel SF ──column line───► C_pix ──┐
 VDDA / VREF ──SW1/SW2─────► C_shift┤
                                    ├── INP ──┐            ┌──────────┐    ┌─────────┐ CMP_L  ┌──────────┐
 ramp generator ──ramp line► C_ramp ┘         ├─ stage 1 ──► stage 2  ├───►│ level   ├───────►│ capture  │◄── Gray count
                                              │  (AZ)      │ + clamp  │    │ shifter │ 1.2 V  │ 2 x 11 b │
                 VREF ─────► C_ref ──── INN ──┘            └──────────┘    └─────────┘        └──────────┘
 bias: VBP, VBPC, VCL, VREF and the ramp bias from one reference current; level_up for the 1.2 V controls
```

## Results

The comparator is simulated as Magic's extraction of its drawn layout (capacitance only) in every transistor row. The input network, level shifter, ramp generator, bias and control shifters are schematics with estimated wire loads, so the sign-off tool calls a transistor row "met on the schematic". The model rows come from the real-number model, whose parameters the same run takes from block runs at the same corner. The noise figure is an estimate from .noise, weighted for CDS and for the comparator's integration time after its spectra are interpolated finer than the CDS weight's 80 kHz period.

All figures below come from one clean-clone `bash .ci/run` of commit 7a3a2df, started 2026-12-24 00:35 UTC, which took 1734 s on 8 cores with no other work on the machine (the run of record). Every row is met except function_mismatch, which that commit did not yet carry on `signoff/pending`, so that run ended SIGNOFF FAIL; the row stands there now. Every CMP_L carries the capture registers' clock load, the kit's sg13g2_buf_1 driving 90 fF on the column's own VDDL and GNDL. Each window's worst and its lead are in the datasheet's Interference by window.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| function: CDS code error, dark, half scale, and half scale behind a previous row | 2 LSB | 0.758 | 0.262 | 0.146 | schematic, comparator extracted | met |
| function_mismatch: five samples at tt | 2 LSB | 0.108 to 2.128 | | | schematic, comparator extracted | missed in sample 2, on signoff/pending |
| interference: worst over the reset window, the signal window, both, and the image case | 0.3 LSB | 0.070 | 0.074 | 0.081 | schematic, comparator extracted | met |
| interference_stretch | 0.1 LSB | 0.070 | 0.074 | 0.081 | schematic, comparator extracted | met, gates nothing |
| interference_image: all 255 neighbours in the signal window, odd pixels one timing shift lower (own) | 0.3 LSB | 0.057 | 0.070 | 0.081 | schematic, comparator extracted | met |
| interference_held: every plate on VREF (own, quoted) | | 0.063 | 0.035 | 0.117 | schematic, comparator extracted | |
| stage2_step: supply current step | 10% | 1.73 | 2.02 | 1.31 | schematic, comparator extracted | met |
| stage2_step_mismatch: ten samples at tt | 10% | 1.69 to 1.77 | | | schematic, comparator extracted | met |
| delay_difference | 5 ns | 0.43 | 0.05 | 0.34 | schematic, comparator extracted | met |
| noise: one CDS pair, estimate from .noise | 400 uVrms | 301 | 262 | 352 | schematic, comparator extracted | met, from the noise bench's run (below) |
| power: column, ramp generator excluded | 20 uW | 17.46 | | | schematic, comparator extracted | met |
| dnl, inl: after calibration | 0.5, 2 LSB | 0.059, 0.171 | 0.062, 0.106 | 0.063, 0.173 | model | met |
| model_agreement: five inputs, odd and even columns | 1 LSB | 1 | 1 | 1 | model against schematic, comparator extracted | met |
| full_scale: after calibration | 1015 to 1031 counts | 1020.3 | 1023.1 | 1024.2 | model's calibration, schematic ramp generator rerun | met |
| full_scale_power_up: after a calibration requested the least wait after power-up (own) | 1015 to 1031 counts | 1026.3 | 1023.1 | 1024.2 | calibration on the schematic ramp generator and bias, ramp generator rerun | met, from the power-up case's run (below) |
| offset after auto-zero and CDS, dark pixel, quiet neighbours (quoted) | | 0.0015 LSB | 0.0014 LSB | 0.0016 LSB | schematic, comparator extracted | |
| gain before and after trim (quoted) | | +1.54%, -0.26% | +11.19%, +0.01% | -8.07%, +0.12% | schematic ramp generator; model's calibration | |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL and model in Icarus | met |
| flow_setup, flow_hold, flow_violations | at least 0 ns, 0 | 2.135 ns, 0.107 ns, 0 | | | routed logic, OpenROAD | met |
| odd_even: odd against even column, half scale (own) | 0.5 LSB | 0.099 | 0.055 | 0.181 | schematic, comparator extracted | met |
| shift: odd behind even (own, quoted) | | 78.8 counts | 46.1 counts | 112.9 counts | schematic, comparator extracted | |
| shift_clear: odd crossing after the even edge (own) | at least 0 | 50.4 counts | 14.8 counts | 89.5 counts | schematic, comparator extracted | met |
| shift_room: window left after the odd edge (own) | at least 0 | 52.3 counts | 82.0 counts | 22.9 counts | schematic, comparator extracted | met |
| ramp_inl: the ramp's own INL from the model's fit (own) | 2 LSB | 0.173 | 0.123 | 0.244 | model fit of schematic ramp runs | met |
| row_step: second row's CDS code less the first's at 0, 512 and 1000 LSB (own) | 0.5 LSB | 0.010 | 0.007 | 0.007 | schematic ramp generator, bias and control shifters | met, and the 0.1 LSB stretch row |

The level shifter's threshold stages run from VDDL and GNDL through a filter of about 143 ns (39.2 kOhm and 1.8 pF from an operating point and a 1 MHz AC run of the devices alone at tt, 2026-12-24 00:05 UTC, schematic), so that the charge that every column's capture registers draw on its edge does not move the threshold of a column still deciding (design failure note: interference through the capture registers' clock load). The image case has all 255 neighbours cross the victim's signal window, as an image whose odd pixels stand one timing shift from the even ones has them. function_mismatch turns on the C_pix to C_ramp ratio's mismatch, about 1 LSB sigma at half scale by the kit's mismatch law (design review case L17). In the run of record sample 2's edge code stands 1.62 LSB below its expected code and reads 2.13 LSB; where its edges fall against the clock decides between that and 1.13 LSB, which `signoff run signoff/missca.toml` on the first filter read (2026-12-23 from 23:11 UTC, schematic, comparator extracted). An input network eight times larger held thirty samples within 2 LSB (`make mismatch` on its own branch, 2026-12-23 10:05 to 10:30 UTC, schematic, comparator extracted) but failed the model's INL at ff_hot (5.45 LSB, model) in a clean-clone `bash .ci/run` of that design (12:24 to 12:57 UTC), so it is not in this design (the failure note on function_mismatch). The function row at tt reads 0.76 LSB in the run of record for the same reason: its edge code is 0.02 LSB from the expected code, and it quantises to the count above. The design note Interference path in the reset window gives the path that moved the victim before the column bias sampling.

The start-up calibration needs the least wait after power-up that the datasheet's operating conditions give, because the bias block's VREF and the ramp's bias lines are still settling before it. The noise row comes from `signoff sim signoff/missca.toml noise --corner tt,ss_cold,ff_hot` (2026-12-24 08:31 UTC, schematic, comparator extracted), on the design of the run of record, whose estimate weighted the .noise run's 20 points a decade directly and read 285, 249 and 330 uVrms; the crossing ff_low_hot reads 378 uVrms in `make crossings` (2026-12-24 08:37 UTC, schematic, comparator extracted; Crossings of the operating ranges). The row full_scale_power_up, newer than the run of record, comes from `signoff sim signoff/missca.toml powerup --corner tt,ss_cold,ff_hot` (2026-12-24 04:59 UTC, schematic, comparators ideal), when the case was a bench of its own; it now runs within the fullscale bench (design failure note: calibration requested soon after power-up).

Two items stand on `signoff/pending` with their reasons: the column's width against a pitch that a sensor can use, and function_mismatch. The datasheet (MISSCA datasheet) is the reference manual with pins, timing, calibration, power and plots. `doc/failures/` holds a note for each design failure met on the way, and the design review table the reviews' cases with their fixes.

## Use

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with its d_cosim Icarus support, xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line reading `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. Both commands below install the Python packages that the measurement scripts import before they use them.

| Command | What it does |
|---|---|
| `make conversion` | the main job: netlists the cells, builds the logic and the comparator's layout, and runs one typical-corner conversion of the victim column in the array; prints the code, the expected code and the error |
| `make test` | the measurement and logic tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make flow` | the logic through the stock OpenROAD flow, with its slack, violations and power, in build/flow |
| `make crossings`, `make sweep` | outside CI: the shortest benches at the crossings of the ranges, and conversions across the range at tt |
| `make plots`, `make picture` | redraw the datasheet's plots from the typical corner of the last `make test`, and doc/comparator-layout.png from the built GDS |
| `bash .ci/run` | what CI runs: installs what the flow needs, then `make test`, then prints `signoff/pending` |

In a clean clone on 8 cores with an empty HOME and no other work on the machine, `bash .ci/run` on 7a3a2df (2026-12-24 00:35 UTC) took 1734 s; the comparator ended SIGNOFF PASS. Since the power-up case runs within the fullscale bench it takes about 48 minutes (2831 s for 92e1557 from 06:27 UTC), well over the 30-minute aim, and the machine's speed varies by about 30% between runs. Most of the time is the interference bench's search at the three corners, 81 to 97 array runs each on a pool of six ngspice processes, the model bench's array runs at each corner, and the power-up case, which cannot start at ff_hot until one of those ends (design failure note: bench time-outs under CI's load).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols: input_network, comparator, level_shifter, ramp_generator, bias, level_up |
| `layout/` | the Magic Tcl script that draws the comparator, and the script that renders it |
| `spice/` | the column as a SPICE subcircuit over the leaves |
| `rtl/` | Gray counter, capture registers, readout subtraction, row sequencer, start-up trim calibration, the logic's top (missca_logic), the d_cosim harnesses and the capture logic's testbench |
| `model/` | the real-number SystemVerilog model of a column and its ramp, the model's testbench and the calibration testbench |
| `flow/` | the script and settings that take the logic through the stock OpenROAD flow and report its slack and power |
| `benches/` | plain ngspice decks (stage2, delay, noise, power), the test array (rails, lines, pixel model), shared conditions and the logic's self-checking testbench around the model |
| `missca/` | measurement scripts, the command benches (conversion, interference, parity, model, fullscale, bow, rows, logic, flow) with the neighbour copies, and the datasheet's plots |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the column, and the drawn comparator alone), the locked limits and the pending list |
| `crossings/` | the crossing corners of the operating ranges, run outside CI |
| `doc/` | the datasheet and its plots, the design review table, the model, logic and flow references, the layout, crossings and sweep records, the bench descriptions and one note for each design failure met |
