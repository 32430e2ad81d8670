# Crossings of the operating ranges

The three sign-off corners put the supplies with the process: slow and cold at the low supplies, fast and hot at the high supplies, with the passives at the same end. The specification's ranges allow harder combinations, so each block's shortest bench also runs once, outside CI, at four corners of the project's own, kept in crossings/missca.toml and run by `make crossings`.

| Corner | Process | VDDA | VDDL | Temperature | Passives | Rail |
|---|---|---|---|---|---|---|
| ss_high_cold | ss | 3.6 V | 1.32 V | -25 C | wcs | 5.85 Ohm |
| ff_low_hot | ff | 3.0 V | 1.08 V | 90 C | bcs | 5.85 Ohm |
| ss_cold_bcs | ss | 3.0 V | 1.08 V | -25 C | bcs | 5.85 Ohm |
| ff_hot_wcs | ff | 3.6 V | 1.32 V | 90 C | wcs | 5.85 Ohm |

## Results

Run with `make crossings` on 2026-12-24 from 08:37 to 08:43 UTC, on the design of the README's run of record. The comparator is its extracted layout and the other blocks are schematics with estimated wire loads. The noise figures are estimates from .noise, whose spectra the bench interpolates onto 16 points of the CDS weight's 80 kHz period before it weights them, because the run's 20 points a decade do not resolve that weight above about 1 MHz.

| Bench and figure | Limit | ss_high_cold | ff_low_hot | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| conversion, error_lsb | 2 LSB | 0.49 | 0.57 | 0.40 | 0.77 |
| conversion, offset of a dark pixel | | 0.0012 LSB | 0.0018 LSB | 0.0017 LSB | 0.0013 LSB |
| conversion, trim code of 63 | | 50 | 19 | 19 | 50 |
| conversion, worst window against the full ramp | 0.1 counts | 0.037 | 0.045 | 0.041 | 0.045 |
| stage2, step_pct | 10% | 2.07 | 1.31 | 1.96 | 1.48 |
| stage2, comparator delay | | 331 ns | 233 ns | 317 ns | 278 ns |
| delay, difference_ns | 5 ns | 0.16 | 0.40 | 0.21 | 0.21 |
| delay, bottom crossing | | 445 ns | 313 ns | 389 ns | 391 ns |
| noise, cds_uvrms | 400 uVrms | 255 | 378 | 274 | 337 |

Every block works and every row is met at every crossing, so no crossing is kept as a corner of the sign-off configuration. The hardest cases are noise at ff_low_hot, where the level shifter's threshold is lowest and the comparator integrates for the shortest time (324 ns), with 5.5% left to the row, and the delay at ss_high_cold, where the threshold is highest: the edge comes 44.5 counts after the crossing, 105 counts into the 128-count reset window after the bench's 60.0-count run-in.

## The first cut at the same corners

Before the repairs of the level shifter, the comparator and the conversion bench, the same run on the schematic (2026-12-22, 02:06 to 02:15 UTC) read noise 397 uVrms at ff_low_hot, a conversion error of 1.74 LSB at ss_high_cold, and stopped the conversion at ff_hot_wcs, whose window strayed 0.26 counts from the full-length ramp. The design notes on the comparator's noise at the fast, hot, low-supply crossing and on the conversion bench's window method give the causes and fixes.
