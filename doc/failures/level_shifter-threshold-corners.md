# Level shifter threshold over corners and crossings

The level shifter's first stage commits when its thick-gate NMOS M2 sinks the current of M1, a thick PMOS with its gate on GNDL. That threshold follows the NMOS over process and temperature and follows VDDL through M1's current, so it is highest at slow, cold and 1.32 V and lowest at fast, hot and 1.08 V. The stage 2 output reaches a given level at nearly the same time at every corner (0.7 V after 291 to 336 ns with the MIM band limit), so the threshold alone sets the spread of the comparator delay and, through the noise bench's integration time, the spread of the noise.

| Corner | Commit level | Delay, stage2 bench | Delay, delay bench | Noise integration |
|---|---|---|---|---|
| tt | 0.745 V | 331 ns | 336 ns | 337 ns |
| ss_cold | 0.79 V | 338 ns | 354 ns | 343 ns |
| ff_hot | 0.69 V | 310 ns | 307 ns | 319 ns |
| ss_high_cold | 0.84 V | 361 ns | 381 ns | 369 ns |
| ff_low_hot | 0.63 V | 266 ns | 263 ns | 271 ns |

The crossings are the hard cases, because there the supply moves against the process: at ss_high_cold M1 carries 2.8 times its ss_cold current, and at ff_low_hot half its ff_hot current. Thin-gate current sources (lv PMOS, w 0.15u, l 20u) vary less with VDDL but lose the rise of M1's current at fast process, and gave 399 ns at ss_high_cold and 264 ns at ff_low_hot in the stage2 bench, so they were not kept. A threshold free of both the supply and the process needs a reference voltage, which the shifter's four ports do not bring. The band limit now follows the MOS process instead of the MIM corner, which takes part of the spread out (Comparator band limit: MIM corner and return path). The threshold was placed so that ff_low_hot integrates for about 270 ns, which keeps its noise at 375 uVrms, and ss_high_cold then reads 38 counts in the delay bench.

Figures are from `signoff sim crossings/missca.toml stage2`, `delay` and `noise` with `--samples 0` at each corner, on the schematic; the commit levels are from the stage2 deck rerun by hand with the shifter's inner nodes written out.
