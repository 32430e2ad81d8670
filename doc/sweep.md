# Conversion sweep

The conversion sweep converts one CDS pair of the victim column at each of ten pixel steps across the 1 V range, from 5 mV to 990 mV, at the typical corner. Each conversion is the conversion bench's own: the victim at the far end of the rails with 255 quiet neighbours, the ramp generator at the trim code that its search finds, the capture logic in Icarus, and each window preset and checked on the far end of the ramp line as Benches, Conversion timing in the array benches, describes. A window whose count at the crossing strays more than 0.1 counts from the full-length ramp stops the sweep. The sweep runs outside CI with `make sweep` and writes its table to build/sweep/sweep.md.

## Figures

| Column | Meaning |
|---|---|
| Input | pixel step below its reset level, set on the pixel model's DC transfer |
| Expected | counts of the full-length transistor ramp between the reset and signal crossing levels |
| Code | CDS code read from the capture logic |
| Error | code less expected |
| Edge code | the code from the victim's edge times, before the count quantises it |
| Window | the worse of the two windows' count error at the victim's crossing, against the full-length ramp |

## Results

Run with `make sweep` on 2026-12-22 from 04:22 to 04:38 UTC, at tt (3.3 V, 1.2 V, 27 C, 5.0 Ohm rail). The sweep runs outside the sign-off tool, so every block, the comparator too, is its schematic; the comparator's schematic no longer carries wire loads, because its drawn layout replaces it in the sign-off runs. The trim search chose code 35 (97.52 mV/us).

| Input (mV) | Expected | Code | Error (LSB) | Edge code | Window (counts) | Within 2 LSB |
|---|---|---|---|---|---|---|
| 5 | 5.26 | 5 | -0.26 | 5.23 | 0.036 | met |
| 110 | 112.93 | 113 | +0.07 | 112.89 | 0.036 | met |
| 220 | 225.57 | 226 | +0.43 | 225.51 | 0.037 | met |
| 330 | 338.10 | 338 | -0.10 | 338.03 | 0.037 | met |
| 440 | 450.57 | 451 | +0.43 | 450.47 | 0.036 | met |
| 550 | 562.99 | 563 | +0.01 | 562.88 | 0.036 | met |
| 660 | 675.39 | 675 | -0.39 | 675.26 | 0.040 | met |
| 770 | 787.77 | 788 | +0.23 | 787.61 | 0.038 | met |
| 880 | 900.14 | 900 | -0.14 | 899.97 | 0.037 | met |
| 990 | 1012.49 | 1012 | -0.49 | 1012.32 | 0.042 | met |

Every input lies within 2 LSB, and the largest error, -0.49 LSB at 990 mV, is within the quantisation of two captures. The first cut of the bench read about 2.5 LSB high near the top of the range at tt, from windows preset on the integrator rather than on the line.

The edge code falls behind the expected code by up to 0.17 counts toward the top of the range. Most of that is the window method itself. The follower's bias has not recovered from the signal window's preset step when the victim crosses, so the line there rises faster than the full-length ramp at the same level. In an earlier sweep on the first cut's comparator (02:21 to 02:37 UTC) the line rose 1.0% faster at 990 mV (98.86 against 97.85 mV/us, read from that run's waveforms), and the comparator's delay was 1.75 ns shorter than in the reset window, against 0.40 ns at 5 mV. A full-length conversion would not see that difference.

## With mismatch

The function_mismatch row converts at dark and half scale only, so the five samples of that row (seeds 1 to 5 at tt) were also converted at 990 mV. Each ran through the sweep's own code with its sample's header and netlists from `signoff sim signoff/missca.toml conversion --corner tt --samples 5` (14:51 to 14:58 UTC), which are the extracted comparator and the schematics of the other blocks, for example

    SIGNOFF_HEADER=SAMPLE/header.spice SIGNOFF_NETLIST=SAMPLE/cells.spice SIGNOFF_CORNER=tt SIGNOFF_VDD=3.3 \
    SIGNOFF_TEMP=27 SIGNOFF_SEED=1 SIGNOFF_VDDL=1.2 SIGNOFF_RAIL_OHM=5.0 \
    python3 -m missca.conversion --sweep --steps 0.5 0.99 --folder build/sweep_sample1

on 2026-12-22 from 14:43 to 15:06 UTC. The 500 mV conversion of sample 1 reads the same code as its sign-off run.

| Sample | Trim code | Input (mV) | Expected | Code | Error (LSB) | Edge code | Window (counts) | Within 2 LSB |
|---|---|---|---|---|---|---|---|---|
| 1 | 34 | 500 | 511.83 | 513 | +1.17 | 512.79 | 0.039 | met |
| 1 | 34 | 990 | 1012.30 | 1014 | +1.70 | 1014.17 | 0.034 | met |
| 2 | 33 | 990 | 1009.66 | 1009 | -0.66 | 1008.96 | 0.053 | met |
| 3 | 34 | 990 | 1012.26 | 1012 | -0.26 | 1012.32 | 0.057 | met |
| 4 | 35 | 990 | 1009.40 | 1011 | +1.60 | 1011.19 | 0.037 | met |
| 5 | 37 | 990 | 1009.72 | 1010 | +0.28 | 1009.77 | 0.035 | met |

Every sample lies within 2 LSB at 990 mV. The margin is small in samples 1 and 4, whose edge codes stand 1.87 and 1.79 counts above the expected code. In sample 1 that is twice its 0.96 counts at half scale, the gain error of the C_pix to C_ramp ratio. Each capacitor is two 50 fF cap_cmim units, and the kit's mismatch of 1% over the square root of a unit's area in square micrometres gives the ratio 0.18% sigma, 1.8 LSB at full scale.

An earlier run of sample 1 at 990 mV (02:53 to 02:58 UTC, the first cut's comparator and level shifter, before the last two refinements of the window plan) read 2.65 LSB. Sample 5's first run stopped because the bench's pixel transfer, swept over 1.4 V of gate, could not step the quiet neighbours 200 LSB beyond 990 mV with that sample's draw, so the sweep now spans 1.6 V.
