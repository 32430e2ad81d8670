# Crossings of the operating ranges

The three sign-off corners put the supplies with the process: slow and cold at the low supplies, fast and hot at the high supplies, with the passives at the same end. The specification's ranges allow harder combinations, so each block's shortest bench also runs once, outside CI, at four corners of the project's own, kept in crossings/missca.toml and run by `make crossings`.

| Corner | Process | VDDA | VDDL | Temperature | Passives | Rail |
|---|---|---|---|---|---|---|
| ss_high_cold | ss | 3.6 V | 1.32 V | -25 C | wcs | 5.85 Ohm |
| ff_low_hot | ff | 3.0 V | 1.08 V | 90 C | bcs | 5.85 Ohm |
| ss_cold_bcs | ss | 3.0 V | 1.08 V | -25 C | bcs | 5.85 Ohm |
| ff_hot_wcs | ff | 3.6 V | 1.32 V | 90 C | wcs | 5.85 Ohm |

## Results

Run with `make crossings` on 2026-12-22 from 04:04 to 04:21 UTC. The comparator is its extracted layout and the other blocks are schematics with estimated wire loads. The noise figures are estimates from .noise.

| Bench and figure | Limit | ss_high_cold | ff_low_hot | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| conversion, error_lsb | 2 LSB | 0.22 | 0.83 | 0.08 | 0.24 |
| conversion, offset_lsb | | -0.08 | 0.83 | -0.08 | -0.15 |
| conversion, trim code of 63 | | 51 | 20 | 19 | 51 |
| conversion, worst window against the full ramp | 0.1 counts | 0.035 | 0.042 | 0.038 | 0.040 |
| stage2, step_pct | 10% | 2.10 | 1.32 | 1.99 | 1.48 |
| stage2, comparator delay | | 331 ns | 234 ns | 322 ns | 270 ns |
| delay, difference_ns | 5 ns | 0.65 | 0.29 | 0.58 | 0.54 |
| delay, bottom crossing | | 435 ns | 304 ns | 384 ns | 370 ns |
| noise, cds_uvrms | 400 uVrms | 246 | 350 | 258 | 316 |

Every block works and every row is met at every crossing, so no crossing is kept as a corner of the sign-off configuration. The hardest cases are noise at ff_low_hot, where the level shifter's threshold is lowest and the comparator integrates for the shortest time (314 ns), and the delay at ss_high_cold, where the threshold is highest: the edge comes 43.5 counts after the crossing, 105 counts into the 128-count reset window after the bench's 61.6-count run-in.

## The first cut at the same corners

Before the repairs of the level shifter, the comparator and the conversion bench, the same run on the schematic (2026-12-22, 02:06 to 02:15 UTC) read noise 397 uVrms at ff_low_hot, a conversion error of 1.74 LSB at ss_high_cold, and stopped the conversion at ff_hot_wcs, whose window strayed 0.26 counts from the full-length ramp. The design notes on the comparator's noise at the fast, hot, low-supply crossing and on the conversion bench's window method give the causes and fixes.
