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

Figures from `signoff run signoff/missca.toml`, run on 2026-12-22 at 00:25 UTC, all on the schematic with estimated wire loads;
no block is drawn yet. The noise figure is an estimate from .noise, weighted for CDS and for the
comparator's integration time.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical: CDS code error | 2 LSB | 1.07 | | | met |
| function: CDS code error | 2 LSB | 1.07 | 1.50 | 1.58 | met |
| function_mismatch: five samples at tt | 2 LSB | 1.16 to 2.13 | | | open |
| interference: victim shift, neighbours 0, 4, 16, 48 counts ahead | 0.3 LSB | 0.225 | 0.222 | 0.543 | open |
| stage2_step: supply and ground current step | 10% | 0.51 | 0.67 | 0.41 | met |
| stage2_step_mismatch: ten samples at tt | 10% | 0.50 to 0.54 | | | met |
| delay_difference: bottom against top of range | 5 ns | 0.53 | 0.74 | 0.56 | met |
| noise: one CDS pair, estimate from .noise | 400 uVrms | 300 | 253 | 373 | met |
| power: column, ramp generator excluded | 20 uW | 13.6 | | | met |
| offset after auto-zero and CDS (quoted) | | -0.16 | 0.88 | 0.80 | |
| dnl, inl, model_agreement, full_scale, gains, logic and flow rows | | | | | not built |

The interference stretch row (0.1 LSB) is printed and missed at every corner. The column power of 13.6 uW
is 11.4 uW of VDDA (stage 1 at 2 uA, stage 2 at 1.5 uA), 0.03 uW of VDDL for the level shifter and 2.1 uW,
1/256 of the bias block's 163 uA, most of which feeds the VREF follower. The capture registers and the
column's share of the global count are not in it. Every open row and every
part not built yet stands on `signoff/pending` with its reason, and `doc/failures/` holds a note for each
design failure met on the way.

## Use

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with its d_cosim Icarus
support, xschem, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line reading
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

On a fresh machine, install the Python packages first with `python3 -m pip install -r requirements.txt`.

| Command | What it does |
|---|---|
| `make conversion` | netlists the cells, builds the logic and runs one typical-corner conversion of the victim column in the array; prints the code, the expected code and the error |
| `make test` | the measurement and logic tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `bash .ci/run` | what CI runs: installs what the flow needs, then `make test`, then prints `signoff/pending` |

In a clean clone on 8 cores, `bash .ci/run` took 329 s on 2026-12-22, 325 s of it from the build to the sign-off verdict. The longest bench is the conversion at ss_cold, 204 s for its trim search, full-length ramp and two CDS pairs in the array.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols: input_network, comparator, level_shifter, ramp_generator, bias, level_up |
| `spice/` | the column as a SPICE subcircuit over the leaves |
| `rtl/` | Gray counter, capture registers, readout subtraction, the d_cosim top and the logic's self-checking testbench |
| `benches/` | plain ngspice decks (stage2, delay, noise, power), the test array (rails, lines, pixel model) and shared conditions |
| `missca/` | measurement scripts and the command benches (conversion, interference) with the neighbour copy |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and one note for each design failure met |
