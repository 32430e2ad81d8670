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

All figures below come from one clean-clone `bash .ci/run` of commit 3259545, started 2026-12-23 07:52 UTC, which passed in 1101 s on 8 cores with no other work on the machine (the run of record). Each window's worst and its lead are in the datasheet's Interference by window.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| function: CDS code error, dark and half scale | 2 LSB | 0.212 | 0.413 | 0.247 | schematic, comparator extracted | met |
| function_mismatch: five samples at tt | 2 LSB | 0.110 to 1.856 | | | schematic, comparator extracted | met |
| interference: worst over the reset window, the signal window and both | 0.3 LSB | 0.109 | 0.074 | 0.138 | schematic, comparator extracted | met |
| interference_stretch | 0.1 LSB | 0.109 | 0.074 | 0.138 | schematic, comparator extracted | missed at tt and ff_hot, gates nothing |
| interference_held: every plate on VREF (own, quoted) | | 0.094 | 0.066 | 0.209 | schematic, comparator extracted | |
| stage2_step: supply current step | 10% | 1.73 | 2.01 | 1.30 | schematic, comparator extracted | met |
| stage2_step_mismatch: ten samples at tt | 10% | 1.63 to 1.78 | | | schematic, comparator extracted | met |
| delay_difference | 5 ns | 0.72 | 0.55 | 0.47 | schematic, comparator extracted | met |
| noise: one CDS pair, estimate from .noise | 400 uVrms | 287 | 248 | 337 | schematic, comparator extracted | met |
| power: column, ramp generator excluded | 20 uW | 17.19 | | | schematic, comparator extracted | met |
| dnl, inl: after calibration | 0.5, 2 LSB | 0.064, 0.433 | 0.061, 0.389 | 0.058, 0.499 | model | met |
| model_agreement: five inputs, odd and even columns | 1 LSB | 1 | 1 | 1 | model against schematic, comparator extracted | met |
| full_scale: after calibration | 1015 to 1031 counts | 1022.9 | 1025.4 | 1019.8 | model's calibration, schematic ramp generator rerun | met |
| gain before and after trim (quoted) | | +1.79%, -0.01% | +11.41%, +0.23% | -7.79%, -0.31% | schematic ramp generator; model's calibration | |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL and model in Icarus | met |
| flow_setup, flow_hold, flow_violations | at least 0 ns, 0 | 1.954 ns, 0.107 ns, 0 | | | routed logic, OpenROAD | met |
| odd_even: odd against even column, half scale (own) | 0.5 LSB | 0.271 | 0.160 | 0.415 | schematic, comparator extracted | met |
| shift: odd behind even (own, quoted) | | 79.2 counts | 46.1 counts | 112.7 counts | schematic, comparator extracted | |
| shift_clear: odd crossing after the even edge (own) | at least 0 | 51.3 counts | 15.1 counts | 90.8 counts | schematic, comparator extracted | met |
| shift_room: window left after the odd edge (own) | at least 0 | 52.5 counts | 82.7 counts | 25.2 counts | schematic, comparator extracted | met |
| ramp_inl: the ramp's own INL from the model's fit (own) | 2 LSB | 0.567 | 0.491 | 0.632 | model fit of schematic ramp runs | met |

At tt and ss_cold the held figures (0.094 and 0.066 LSB) lie below the shifted ones (0.109 and 0.074 LSB): the timing shift pays at ff_hot, where the columns' edges are fastest and the held array reads 0.209 LSB. The shifted worst at tt and ss_cold stands about 0.02 LSB above the leads a hundredth of a count on either side, which is the scatter of the bench's transient (Benches, Interference bench). Before the column bias sampling and the timing shift, the same interference bench read 0.249 LSB at tt and 0.425 LSB at ff_hot (`signoff sim signoff/missca.toml interference`, 2026-12-22, 18:59 and 19:19 UTC, comparator extracted, other blocks schematic), with the neighbours crossing the reset window a fraction of a count ahead of the victim. The peak at ff_hot was confirmed outside CI on the code of the run of record (`python3 -m missca.interference --confirm 0.073 reset` in the header and netlists of `signoff sim signoff/missca.toml interference --corner ff_hot`, 2026-12-23, 07:41 to 07:49 UTC, comparator extracted, other blocks schematic). It read -0.1379 LSB at the bench's 2 ns step against -0.1242 LSB at 0.5 ns, so the bench's step reads that peak 0.014 LSB high (Benches, Interference bench). The path that moved the victim, and the repair, are in the design note Interference path in the reset window.

Two items stand on `signoff/pending` with their reasons: the column's width against a pitch that a sensor can use, and function_mismatch, which is met on CI's seed but reads 2.11 LSB in one of five samples of another draw (seed 2, outside CI). The datasheet (MISSCA datasheet) is the reference manual with pins, timing, calibration, power and plots. `doc/failures/` holds a note for each design failure met on the way, and the design review table the reviews' cases with their fixes.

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

In a clean clone on 8 cores with an empty HOME and no other work on the machine, `bash .ci/run` ended SIGNOFF PASS for the comparator and for the column in 1101 s (commit 3259545, 2026-12-23 07:52 UTC), and in 1088 s with the same figures on 7a383b8 (08:18 UTC), which changes the plot script and documents only. On the same machine and also alone, `signoff run signoff/missca.toml` on the code before the shared operating point (e517cb2) took 1502 s at 06:30 UTC, and earlier clean clones of that code took 1708 and 1972 s with other work sharing the machine. The shared operating point of the array decks (Benches, Conversion timing in the array benches) saves about an eighth of every array run, and the interference search at ss_cold needed 53 array runs in place of 65; the rest of the difference is the machine's own speed, which varies from run to run. Most of the time is the interference bench's search at the three corners, 53 to 55 array runs each on a pool of six ngspice processes, and the model bench's twelve array runs at each corner. Run alone at one corner, the interference bench took 270 s at tt and at ff_hot (394 s at ss_cold on the code before), and the model bench 260 s at tt.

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
