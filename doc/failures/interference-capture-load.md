# Interference through the capture registers' clock load

The test array loaded every CMP_L with 5 fF, and the capture logic ran through d_cosim, which draws no supply current. With the capture registers' clock load on every CMP_L instead, the kit's sg13g2_buf_1 driving 90 fF on the column's own VDDL and GNDL, the interference bench at ff_hot read 0.300 LSB in the reset window with the neighbours 0.19 counts ahead, 0.293 LSB in the signal window, and 0.454 LSB with every plate held so that all 255 neighbours cross together (`signoff sim signoff/missca.toml interference --corner ff_hot`, 2026-12-23 22:50 UTC, comparator extracted, other blocks schematic). With 5 fF the same design had read 0.141 and 0.207 LSB.

## Cause

When the 127 even neighbours commit, their buffers draw about 15 pC along the 5.85 Ohm rails within a nanosecond, and VDDL less GNDL at the far end dips by about 160 mV. The level shifter's threshold stages sat on those rails. M2's source was GNDL, while its gate, IN, comes from stage 2 on GNDA, and M1's current followed VDDL less GNDL. IN rises at only 2 to 3 mV/ns at the threshold, so a dip of that size moved the victim's commit by nanoseconds. More decoupling on VDDL was not tried: the integral of the rails' IR drop over the event is the rail's resistance times the charge, whatever the decoupling, and the earlier note on the shifter threshold found four times the local decoupling worth little.

## Fix

The threshold stages, M1 to M7 with their wire loads, run from QUIET_VDDL and QUIET_GNDL. Each is fed from VDDL or GNDL through an rppd resistor, with a thin-gate MOS capacitor across the pair. The stages draw a steady 300 nA, so the filter costs a fixed drop of a few millivolts a side. The output inverters stay on VDDL and GNDL with their own decoupling. The resistances and capacitances below come from an operating point and a 1 MHz AC run of the devices alone at tt (2026-12-24 00:05 UTC). Each attempt ran `signoff sim signoff/missca.toml interference` on the corners named (comparator extracted, other blocks schematic). The image mode is the bench's own case with all 255 neighbours in the signal window, the odd ones' pixels one timing shift lower.

| Attempt | R1, R2 | M13 | Filter | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| before | none | none | none | | | 0.300 (held 0.454) |
| 1 | 19.7 kOhm | 8u by 8u, 0.8 pF | about 32 ns | 0.133, image | 0.141, image | 0.189, image (held 0.203) |
| 2 | 19.7 kOhm | 12u by 12u, 1.8 pF | about 72 ns | 0.103, image | | 0.091, image (held 0.125) |
| 3 | 39.2 kOhm | 12u by 12u, 1.8 pF | about 143 ns | 0.070, reset | 0.074, reset | 0.081, image (held 0.117) |

The figures are LSB. Attempt 1 came from `signoff run signoff/missca.toml` from 23:11 UTC, in which the image mode still set the odd neighbours' shift from their input step alone, so their edge came 0.5 to 1 count before the even ones'. Attempts 2 and 3 align the odd neighbours' edges within 0.03 counts (`--corner tt,ff_hot` from 23:46 UTC and `--corner tt,ss_cold` from 2026-12-24 00:01 UTC; attempt 3 at ff_hot from the clean-clone `bash .ci/run` of 7a3a2df, 00:35 UTC). Attempt 1 already met the 0.3 LSB row. Attempt 3 also meets the 0.1 LSB stretch row at every corner, which the earlier design missed at ff_hot even with 5 fF on CMP_L, and it is the design. Its figures at every corner are in the datasheet.

## Noise

The filter slows the victim's edge by about a count, and the longer integration lowers the noise estimate slightly. On the design of attempt 3, the noise bench at ff_low_hot (ff, 3.0 V, 1.08 V, 90 C) integrates for 323.8 ns and gives 353.6 uVrms as the project's estimate, which weights a .noise run of 20 points a decade by the CDS difference (`signoff sim crossings/missca.toml noise --corner ff_low_hot`, 2026-12-24 00:25 UTC, comparator extracted). The same spectra, resampled by log interpolation on a 500 Hz grid up to 200 MHz before the weight was applied, give 376.0 uVrms, within the 400 uVrms row. That resampling was computed by hand outside CI; the bench has resampled its spectra itself since, on a grid of 16 points to the CDS weight's period.
