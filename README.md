# MISSCA

MISSCA is a 10-bit single-slope column ADC for the readout of a low-light image sensor, built from the
sg13_hv devices of IHP SG13G2 at 3.3 V with cap_cmim and rppd passives. Each column compares its pixel
against a ramp shared by 256 columns, captures a global 100 MHz Gray count at its comparator edge in the
1.2 V domain, and subtracts a reset and a signal conversion (digital CDS). The comparator's second stage
keeps a constant supply current (RUSH current compensation, after Kato et al., "Circuit Techniques to
Improve Low-Light Characteristics and High-Accuracy Evaluation System for CMOS Image Sensor", Section 2):
a PMOS clamp takes whatever current its common-source device does not, so 256 columns flipping together
do not step the shared analog ground. Odd columns convert a fixed 46 to 113 counts later than even ones
through a shift capacitor on their comparator input (timing shift, same paper and section), so that only
half the array commits at once.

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

The comparator is simulated as Magic's extraction of its drawn layout (capacitance only) in every transistor row. The input network, level shifter, ramp generator, bias and control shifters are schematics with estimated wire loads, so the sign-off tool calls a transistor row "met on the schematic". The model rows come from the real-number model, whose parameters the same run takes from block runs at the same corner. The noise figure is an estimate from .noise, weighted for CDS and for the comparator's integration time.

All figures below come from one clean-clone `bash .ci/run` of commit 3321474, started 2026-12-23 12:58 UTC, which ended SIGNOFF OPEN in 1561 s on 8 cores with no other work on the machine (the run of record): every row is met except function_mismatch, which stands on `signoff/pending`. Each window's worst and its lead are in the datasheet's Interference by window.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| function: CDS code error, dark, half scale, and half scale behind a previous row | 2 LSB | 0.242 | 0.262 | 0.146 | schematic, comparator extracted | met |
| function_mismatch: five samples at tt | 2 LSB | 1.108 to 2.128 | | | schematic, comparator extracted | missed in sample 2, on signoff/pending |
| interference: worst over the reset window, the signal window and both | 0.3 LSB | 0.099 | 0.065 | 0.141 | schematic, comparator extracted | met |
| interference_stretch | 0.1 LSB | 0.099 | 0.065 | 0.141 | schematic, comparator extracted | missed at ff_hot, gates nothing |
| interference_held: every plate on VREF (own, quoted) | | 0.089 | 0.054 | 0.207 | schematic, comparator extracted | |
| stage2_step: supply current step | 10% | 1.73 | 2.01 | 1.30 | schematic, comparator extracted | met |
| stage2_step_mismatch: ten samples at tt | 10% | 1.68 to 1.76 | | | schematic, comparator extracted | met |
| delay_difference | 5 ns | 0.43 | 0.15 | 0.28 | schematic, comparator extracted | met |
| noise: one CDS pair, estimate from .noise | 400 uVrms | 287 | 249 | 337 | schematic, comparator extracted | met |
| power: column, ramp generator excluded | 20 uW | 17.43 | | | schematic, comparator extracted | met |
| dnl, inl: after calibration | 0.5, 2 LSB | 0.060, 0.134 | 0.062, 0.104 | 0.063, 0.177 | model | met |
| model_agreement: five inputs, odd and even columns | 1 LSB | 1 | 1 | 1 | model against schematic, comparator extracted | met |
| full_scale: after calibration | 1015 to 1031 counts | 1026.3 | 1023.1 | 1024.2 | model's calibration, schematic ramp generator rerun | met |
| gain before and after trim (quoted) | | +1.54%, +0.32% | +11.19%, +0.01% | -8.07%, +0.12% | schematic ramp generator; model's calibration | |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL and model in Icarus | met |
| flow_setup, flow_hold, flow_violations | at least 0 ns, 0 | 2.135 ns, 0.107 ns, 0 | | | routed logic, OpenROAD | met |
| odd_even: odd against even column, half scale (own) | 0.5 LSB | 0.103 | 0.061 | 0.190 | schematic, comparator extracted | met |
| shift: odd behind even (own, quoted) | | 78.8 counts | 46.1 counts | 112.9 counts | schematic, comparator extracted | |
| shift_clear: odd crossing after the even edge (own) | at least 0 | 51.0 counts | 15.1 counts | 91.1 counts | schematic, comparator extracted | met |
| shift_room: window left after the odd edge (own) | at least 0 | 52.9 counts | 82.2 counts | 24.4 counts | schematic, comparator extracted | met |
| ramp_inl: the ramp's own INL from the model's fit (own) | 2 LSB | 0.173 | 0.123 | 0.244 | model fit of schematic ramp runs | met |
| row_step: second row's CDS code less the first's at 0, 512 and 1000 LSB (own) | 0.5 LSB | 0.010 | 0.007 | 0.007 | schematic ramp generator, bias and control shifters | met, and the 0.1 LSB stretch row |

The ramp's reset at each readout used to leave the next row's code 1.1 to 1.3 LSB high (`signoff sim signoff/missca.toml rows --corner tt --samples 0`, 2026-12-23 09:00 UTC, before the fix, schematic); the bias block now holds VBF and the ramp source's cascode gates against that kick (Benches, Two-row bench). The capture registers take an edge only inside their window, and the readout flags over-range and under-range (Logic). The new bias devices come before the columns in every deck and moved every mismatch sample's draw, so CI's own seed now reads 2.13 LSB in sample 2: the C_pix to C_ramp ratio's mismatch (about 1 LSB sigma at half scale) decides the row with the draw. A first attempt at the fix, an input network eight times larger, held thirty samples at tt within 2 LSB (`make mismatch` on its own branch, 2026-12-23 10:05 to 10:30 UTC, schematic, comparator extracted) but failed the model's INL at ff_hot (5.45 LSB, model) in a clean-clone `bash .ci/run` of that design (12:24 to 12:57 UTC), whose spec check alone took 1834 s, so it was not kept (the failure note on function_mismatch). The held figure at ff_hot (0.207 LSB) lies above the shifted one (0.141 LSB): the timing shift pays where the columns' edges are fastest. The design note Interference path in the reset window gives the path that moved the victim and its repair.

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

In a clean clone on 8 cores with an empty HOME and no other work on the machine, `bash .ci/run` on 3321474 (2026-12-23 12:58 UTC) took 1561 s and ended SIGNOFF PASS for the comparator and SIGNOFF OPEN for the column, whose only open row is function_mismatch. The same command on a311784, which adds documents and a refactor of the model's block-run decks with the same deck text, took 1800 s at 13:29 UTC with the same figures: the margin to 30 minutes is thin, and the machine's speed varies by about 30% between runs. The run before the two-row bench, the previous row and the comparator's reversal runs took 1101 s (3259545). Most of the time is the interference bench's search at the three corners, about 53 array runs each on a pool of six ngspice processes, and the model bench's array runs at each corner.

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
