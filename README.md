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

Figures from `signoff run signoff/missca.toml` inside `bash .ci/run` in a clean clone, run on 2026-12-22 from 15:08 UTC. The comparator is simulated as Magic's extraction of its drawn layout (capacitance only) in every transistor row; the input network, level shifter, ramp generator, bias and control shifters are schematics with estimated wire loads. The sign-off tool calls such a run "met on the schematic" because not every block is drawn. The model rows come from the real-number model, whose parameters the same run takes from block runs at the same corner. The noise figure is an estimate from .noise, weighted for CDS and for the comparator's integration time.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| function_typical: CDS code error | 2 LSB | 0.88 | | | transistors | met |
| function: CDS code error | 2 LSB | 0.88 | 0.49 | 0.37 | transistors | met |
| function_mismatch: five samples at tt | 2 LSB | 0.20 to 1.65 | | | transistors | met |
| interference: victim shift, neighbours 0 to 48 counts ahead | 0.3 LSB | 0.119 | 0.067 | 0.183 | transistors | met |
| interference_stretch | 0.1 LSB | 0.119 | 0.067 | 0.183 | transistors | missed at tt and ff_hot, gates nothing |
| stage2_step: supply and ground current step | 10% | 1.76 | 2.05 | 1.32 | transistors | met |
| stage2_step_mismatch: ten samples at tt | 10% | 1.72 to 1.82 | | | transistors | met |
| delay_difference: bottom against top of range | 5 ns | 0.74 | 0.60 | 1.15 | transistors | met |
| noise: one CDS pair, estimate from .noise | 400 uVrms | 286 | 247 | 333 | transistors | met |
| power: column, ramp generator excluded | 20 uW | 17.2 | | | transistors | met |
| dnl: peak after calibration | 0.5 LSB | 0.064 | 0.061 | 0.058 | model | met |
| inl: peak after calibration | 2 LSB | 0.458 | 0.407 | 0.528 | model | met |
| model_agreement: five inputs | 1 LSB | 1 | 0 | 1 | model and transistors | met |
| full_scale: after calibration | 1015 to 1031 counts | 1022.8 | 1025.3 | 1019.7 | model, ramp generator rerun on transistors | met |
| offset after auto-zero and CDS (quoted) | | 0.88 LSB | -0.08 LSB | -0.15 LSB | transistors | |
| gain before and after trim (quoted) | | +1.78%, -0.02% | +11.41%, +0.22% | -7.80%, -0.32% | model, ramp generator on transistors | |
| logic_bench: failed checks of 44 | 0 | 0 | | | RTL with the model | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | | RTL | met |
| flow_setup, flow_hold: worst slack, slow and fast corners, 5% derate | at least 0 | 2.292 ns, 0.115 ns | | | routed logic | met |
| flow_violations: routing and antenna | 0 | 0 | | | routed logic | met |

The comparator alone, in its own configuration `signoff/comparator.toml` (the same CI run), has zero DRC errors in the kit's deck, matches its schematic in LVS (13 devices, 11 ports, 2800 um2), and reads a stage 2 step of 1.71%, 2.01% and 1.29% at tt, ss_cold and ff_hot on its extraction; its verdict is SIGNOFF PASS. The step on the extraction is larger than the schematic's 0.4% to 0.6% because the output node's charge to the substrate returns through GNDA, which the bench does not count; the supply current alone moves by at most 0.25%. All four planted faults (the clamp's gate on its output, the clamp's well on the supply in the layout, the seventh comparison keeping the farther code, the ramp follower's well on the supply) were caught in the same run.

Each block's shortest bench was also run at four crossings of the specification's ranges outside CI (Crossings of the operating ranges), where every row is met; the hardest figures there are noise of 350 uVrms at ff, 3.0 V, 1.08 V and 90 C, and a comparator delay of 435 ns at ss, 3.6 V, 1.32 V and -25 C, which puts the edge 105 counts into the 128-count reset window. Conversions across the range at tt, and of the five mismatch samples at 990 mV (-0.66 to +1.70 LSB), are recorded in Conversion sweep.

The column power of 17.2 uW is stage 1 at 3 uA and stage 2 at 1.5 uA from VDDA, the level shifter's 0.32 uA from VDDL (0.15 to 0.61 uA over corners), and 1/256 of the bias block. The specification gives the first stage's pair "with diode loads at about 1 uA"; here each diode load carries 1.5 uA, because at 1 uA a side the noise at the fast, hot, low-supply crossing stood at 387 to 397 uVrms against 400 with the delay held under 40 counts (design note: Comparator noise at the fast, hot, low-supply crossing). Stage 2 runs at the specification's 1.5 uA. The shared ramp generator draws 1631 uW (6.4 uW a column), and the logic 1381 uW for the array plus 0.72 uW in each column's capture registers; the datasheet (Power) sets them beside the column.

Two items stand on `signoff/pending` with their reasons: the timing-shift offset between odd and even columns, which the specification names as later work, and the comparator's width (about 63 um) against the plan's 5 um column pitch. The datasheet (MISSCA datasheet) is the reference manual with pins, timing, calibration, power and plots. `doc/failures/` holds a note for each design failure met on the way, and the design review table the reviews' cases with their fixes.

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

In a clean clone on 8 cores, with an empty HOME, `bash .ci/run` took 1496 s on 2026-12-22 (15:08 to 15:33 UTC) and ended SIGNOFF PASS for the comparator and for the column; the two items on `signoff/pending` are the project's own and fail no check. A second clean-clone run after the plots' last change, from 15:42 to 16:09 UTC, took 1587 s, passed alike and gave the same figures. In the first run the column's specification rows took 814 s and its three planted faults 656 s, most of it the ramp follower fault, which reruns the model bench at every corner. The longest benches are the model bench, 5 minutes at tt on its own (14:08 to 14:13 UTC) for its block runs, five array conversions, the calibration and the code density sweep, and the interference bench, up to 280 s at a corner.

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
| `missca/` | measurement scripts, the command benches (conversion, interference, parity, model, fullscale, bow, logic, flow) with the neighbour copies, and the datasheet's plots |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the column, and the drawn comparator alone), the locked limits and the pending list |
| `crossings/` | the crossing corners of the operating ranges, run outside CI |
| `doc/` | the datasheet and its plots, the design review table, the model, logic and flow references, the layout, crossings and sweep records, the bench descriptions and one note for each design failure met |
