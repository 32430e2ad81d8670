# MISSCA

MISSCA is a 10-bit single-slope column ADC for the readout of a low-light image sensor, built from the
sg13_hv devices of IHP SG13G2 at 3.3 V with cap_cmim and rppd passives. Each column compares its pixel
against a ramp shared by 256 columns, captures a global 100 MHz Gray count at its comparator edge in the
1.2 V domain, and subtracts a reset and a signal conversion (digital CDS). The comparator's second stage
keeps a constant supply current (RUSH current compensation, after Kato et al., "Circuit Techniques to
Improve Low-Light Characteristics and High-Accuracy Evaluation System for CMOS Image Sensor", Section 2):
a PMOS clamp takes whatever current its common-source device does not, so 256 columns flipping together
do not step the shared analog ground.

```
 pixel SF ──column line───► C_pix ──┐
                                    ├── INP ──┐            ┌──────────┐    ┌─────────┐ CMP_L  ┌──────────┐
 ramp generator ──ramp line► C_ramp ┘         ├─ stage 1 ──► stage 2  ├───►│ level   ├───────►│ capture  │◄── Gray count
                                              │  (AZ)      │ + clamp  │    │ shifter │ 1.2 V  │ 2 x 11 b │
                 VREF ─────► C_ref ──── INN ──┘            └──────────┘    └─────────┘        └──────────┘
 bias: VBP, VBPC, VCL, VREF and the ramp bias from one reference current; level_up for the 1.2 V controls
```

## Results

Figures from `signoff run signoff/missca.toml` inside `bash .ci/run` in a clean clone, run on 2026-12-22 from 05:17 to 05:26 UTC. The comparator is simulated as Magic's extraction of its drawn layout (capacitance only) in every row; the input network, level shifter, ramp generator, bias and control shifters are schematics with estimated wire loads. The sign-off tool calls such a run "met on the schematic" because not every block is drawn. The noise figure is an estimate from .noise, weighted for CDS and for the comparator's integration time.

| Row | Limit | tt | ss_cold | ff_hot | Margin at the worst | Status |
|---|---|---|---|---|---|---|
| function_typical: CDS code error | 2 LSB | 0.88 | | | 56% | met |
| function: CDS code error | 2 LSB | 0.88 | 0.49 | 0.37 | 56% (tt) | met |
| function_mismatch: five samples at tt | 2 LSB | 0.20 to 1.65 | | | 17% (sample 4) | met |
| interference: victim shift, neighbours 0 to 48 counts ahead | 0.3 LSB | 0.119 | 0.067 | 0.183 | 39% (ff_hot) | met |
| interference_stretch | 0.1 LSB | 0.119 | 0.067 | 0.183 | | missed at tt and ff_hot, gates nothing |
| stage2_step: supply and ground current step | 10% | 1.76 | 2.05 | 1.32 | 79% (ss_cold) | met |
| stage2_step_mismatch: ten samples at tt | 10% | 1.72 to 1.82 | | | 82% | met |
| delay_difference: bottom against top of range | 5 ns | 0.74 | 0.60 | 1.15 | 77% (ff_hot) | met |
| noise: one CDS pair, estimate from .noise | 400 uVrms | 286 | 247 | 333 | 17% (ff_hot) | met |
| power: column, ramp generator excluded | 20 uW | 17.2 | | | 14% | met |
| offset after auto-zero and CDS (quoted) | | 0.88 | -0.08 | -0.15 | | |
| dnl, inl, model_agreement, full_scale, gains, logic and flow rows | | | | | | not built |

The comparator alone, in its own configuration `signoff/comparator.toml` (the same CI run), has zero DRC errors in the kit's deck, matches its schematic in LVS (13 devices, 11 ports, 2800 um2), and reads a stage 2 step of 1.71%, 2.01% and 1.29% at tt, ss_cold and ff_hot on its extraction; its verdict is SIGNOFF PASS. The step on the extraction is larger than the schematic's 0.4% to 0.6% because the output node's charge to the substrate returns through GNDA, which the bench does not count; the supply current alone moves by at most 0.25%.

Each block's shortest bench was also run at four crossings of the specification's ranges outside CI (doc/crossings.md), where every row is met; the hardest figures there are noise of 350 uVrms at ff, 3.0 V, 1.08 V and 90 C, and a comparator delay of 435 ns at ss, 3.6 V, 1.32 V and -25 C, which puts the edge 105 counts into the 128-count reset window. A sweep of ten inputs across the range at tt is recorded in doc/sweep.md.

The column power of 17.2 uW is stage 1 at 3 uA and stage 2 at 1.5 uA from VDDA, the level shifter's 0.32 uA from VDDL (0.15 to 0.61 uA over corners), and 1/256 of the bias block. The specification gives the first stage's pair "with diode loads at about 1 uA"; here each diode load carries 1.5 uA, because at 1 uA a side the noise at the fast, hot, low-supply crossing stood at 387 to 397 uVrms against 400 with the delay held under 40 counts (design note: Comparator noise at the fast, hot, low-supply crossing). Stage 2 runs at the specification's 1.5 uA. The capture registers and the column's share of the global count are not in the power figure.

Every open row and every part not built yet stands on `signoff/pending` with its reason, among them the full-scale conversion of the first mismatch sample (2.65 LSB at 990 mV) and the comparator's width against the plan's 5 um column pitch. `doc/failures/` holds a note for each design failure met on the way, and doc/design_review.rst the reviews' cases with their fixes.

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

In a clean clone on 8 cores, with an empty HOME, `bash .ci/run` took 541 s on 2026-12-22 (05:17 to 05:26 UTC), 539 s of it from the build to the last verdict, and ended SIGNOFF PASS for the comparator and SIGNOFF OPEN for the column. The longest benches are the interference bench, up to 280 s at a corner for its quiet case and seven active cases, and the conversion at ss_cold, about 270 s for its neighbour copy check, trim search, full-length ramp, ramp-only runs and two CDS pairs in the array.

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
| `missca/` | measurement scripts, the command benches (conversion, interference, model, fullscale, logic, flow) with the neighbour copy, and the datasheet's plots |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the column, and the drawn comparator alone), the locked limits and the pending list |
| `crossings/` | the crossing corners of the operating ranges, run outside CI |
| `doc/` | the datasheet and its plots, the design review table, the model, logic and flow references, the layout, crossings and sweep records, the bench descriptions and one note for each design failure met |
