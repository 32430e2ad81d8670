# Comparator band limit: MIM corner and return path

With the band limit as a cap_cmim of 7.3 um x 7.3 um (about 80 fF) from OUT to GNDA2, the passive corner alone moved the comparator delay by 32 ns between ss_cold and ss_cold_bcs in the stage2 bench, and the specification's crossings put it against the level shifter's threshold: ss_high_cold has wcs capacitors and the highest threshold, ff_low_hot has bcs capacitors and the lowest. The delay bench read 412 ns at ss_high_cold and the noise bench 377 uVrms at ff_low_hot, both at the edge of their aims.

A thick PMOS with its gate on OUT and its source, drain and well on VDDA2, always in inversion, gave a nearly linear 80 fF that follows the MOS process instead. It returned the output's displacement current to VDDA2, though, so while OUT rose to the clamp level both the supply and the ground current of stage 2 fell by C dV/dt, about 150 nA, and the stage 2 step read 9.5% to 16% over the corners. It was not kept.

The band limit is now a thick PMOS, w 8u, l 4u, with its gate on OUT and its source, drain and well on GNDA2. It holds 65 to 90 fF as OUT rises from 0.2 to 0.8 V, much the same at tt, ss and ff, and it returns to GNDA2 as the MIM capacitor did, so the load current still reaches ground unchanged.

| Figure | MIM band limit | MOS band limit |
|---|---|---|
| delay bench, ss_high_cold | 412 ns | 381 ns |
| delay bench, ff_low_hot | 256 ns | 263 ns |
| stage2 bench delay, over all corners and crossings | 258 to 389 ns | 266 to 361 ns |
| noise, ff_low_hot | 377 uVrms | 375 uVrms |
| stage2 step, over all corners and crossings | 0.47% to 0.80% | 0.37% to 0.61% |

Figures are from `signoff sim crossings/missca.toml` with the stage2, delay and noise benches and `--samples 0`, on the schematic.

With the gate-capacitance band limit the planted clamp fault (the clamp's gate on OUT) went unseen: the stage 2 bench read 0.68%, 0.89% and 0.56% at tt, ss_cold and ff_hot. The capacitance grows as OUT rises past 0.8 V, so without a clamp OUT took about 70 counts after the edge to run the load out of headroom, after the bench's last window at 56 to 64 counts. The bench now runs its ramp to +160 counts and adds a window 96 to 104 counts after the edge, once OUT has settled at the clamp; the working comparator still reads 0.37% to 0.61% over all corners and crossings, and the planted fault reads 32% at tt, 44% at ss_cold and 1.5% at ff_hot.
