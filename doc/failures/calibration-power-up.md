# Calibration requested soon after power-up

Every calibration, full-scale and conversion bench started from the operating point, so none saw the bias block and the ramp generator come up from 0 V. The power-up case, first a bench of its own and now run within the fullscale bench (Benches, Power-up case), raises the supplies from 0 V in 0.5 us with the reference current following VDDA, lets the logic leave reset at 1.9 us, and raises calibrate_request a wait after the supplies are up. With a wait of 1.5 us it kept code 33 at ff_hot (934.9 counts) and code 56 at ss_cold (989.7 counts), against 1015 to 1031 counts; at tt it kept code 35 (1020.3 counts), the settled ramp's code (`signoff sim signoff/missca.toml powerup --corner tt,ss_cold,ff_hot` on commit 00b247c, 2026-12-24 03:53 UTC, ramp generator, bias, level_up and input networks schematic, comparators ideal).

## Cause

VREF follows the bias block's divider node, which carries 587 kOhm of rppd to ground and about 90 pF of cap_cmim, charged by the divider's current source: a time constant of about 53 us at tt from the device sizes, and about 43, 53 and 63 us at ff_hot, tt and ss_cold from the run below. In a run of the bench's circuit from 0 V without a calibration request (a hand-edited copy of the bench's deck, 2026-12-24 03:32 UTC, schematic), VREF came within 0.1 mV of its final level 411, 505 and 610 us after the supplies began to rise at ff_hot, tt and ss_cold, and VBR, the gate line of the ramp's current source, within 0.1 mV after 70, 85 and 101 us.

A column's INN follows VREF through C_ref, while the ramp reaches INP through C_ramp, about half of INP's capacitance, so a rise of VREF delays a reference edge by about twice that rise on the ramp. While VREF rises, every top edge comes late, and in the first rows it misses its window and reads 2047. The first trial, at code 32, then sums above 4092 and keeps bit 5, so the search cannot reach ff_hot's settled code 19. At ss_cold, whose settled code 50 lies above 32, the first two decisions were right, but the third trial still read slow and kept code 56. At tt the settled code 35 also lies above 32, and the later trials came late enough to keep it.

## Fix

The circuit and the logic are unchanged. The datasheet's operating conditions give a least wait of 200 us from VDDA, VDDL and the reference current being up to calibrate_request, and make the calibration the first row after power-up, and the bench's case uses that wait. The table gives the code kept, and the full scale of the ramp rerun at that code where the run reached it:

| Wait | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| 1.5 us | 35, 1020.3 | 56, 989.7 | 33, 934.9 | the bench on 00b247c (above) |
| 20 us | 35 | 50 | 33 | by hand, 5 ns step |
| 50 us | 35 | 50 | 32, 940.4 | by hand, 5 ns step |
| 60, 75 and 90 us | | | 19 | by hand, void |
| 100 us | 35 | 50 | 19 | by hand, 5 ns step |
| 200 us | 34, 1026.3 | 50, 1023.1 | 19, 1024.2 | the bench, `signoff sim signoff/missca.toml powerup --corner tt,ss_cold,ff_hot`, 04:59 UTC |

The runs by hand called the bench's own case at each corner (2026-12-24 03:14 to 03:52 UTC, schematic), some with a 5 ns print step in place of 2 ns. The three runs at 60, 75 and 90 us were voided by the rule of the benches, because the Icarus shim reported a time reversal of 1 ns as calibrated rose; their codes are read from their waveforms and only bound the least wait. The calibration therefore keeps a code within the row from a wait between 50 and 60 us at ff_hot. The stated wait is more than three times that, and more than two of VREF's slowest time constant, about 63 us at ss_cold, beyond it. At 200 us the first trial's rows at code 32 read 1043.0 to 1050.0 counts at tt, 1147.7 to 1160.9 at ss_cold and 941.7 to 944.8 at ff_hot, against 1038.8, 1137.5 and 940.4 counts for the settled ramp (fullscale bench, run of record), so its sum stands 92, 523 and 320 counts clear of 4092, on the side that the settled ramp gives.

A conversion row at 200 us would still see VREF rising by about 1 mV/us at ss_cold, tens of LSB over the time between its two crossings. The calibration that the request starts takes at least 0.41 ms, and by its end, 0.61 ms after the supplies are up at the earliest, VREF is within 0.1 mV of its final level at every corner in the settling run above, so conversion rows follow it.
