# Comparator noise at the fast, hot, low-supply crossing

The noise bench read 397 uVrms at the crossing ff_low_hot (ff, 3.0 V and 1.08 V, 90 C, bcs passives) against the 400 uVrms limit, with 368 uVrms from the comparator and an integration time of 281 ns. At that corner the level shifter's threshold is lowest, so the output reaches it soonest and the comparator averages its noise over the shortest time.

The weighted output noise at that corner splits roughly as follows: the stage 2 load M9 and the common-source device M8 about a third together, the D1 diode load a sixth, the input pair a quarter and the tail a tenth. The noise of M8 and M9 is referred to the input through gm8 times the stage 1 gain, which is I_L / (n U_T) with the pair in weak inversion, so it does not fall with more stage 1 current. The pair's and the diode's share does.

| Change | Noise at ff_low_hot | Integration |
|---|---|---|
| input pair wells on VDDA instead of TAIL, made for interference; the noise fell with it | 387 uVrms | 272 ns |
| stage 1 at 3 uA: tail six units, diode loads three units each, M8 unchanged at three units, so each diode carries 1.5 uA and M8 still 1.5 uA at balance | 363 uVrms | 276 ns |
| diode loads and M8 at l 16u, not kept | 413 uVrms | 226 ns |
| input pair at w 24u, not kept | 371 uVrms | 268 ns |
| stage 1 tail, stage 2 load and their VBP masters at l 24u for less load noise, not kept: every delay grew by about 13 ns, and with the shifter's threshold lowered until ff_low_hot read 368 uVrms, ss_high_cold read 420 ns in the delay bench | 353 uVrms | 278 ns |
| new level shifter, whose threshold at this corner is 0.63 V | 377 uVrms | 263 ns |
| band limit as MOS gate capacitance instead of MIM | 375 uVrms | 271 ns |

Each figure is from `signoff sim crossings/missca.toml noise --corner ff_low_hot --samples 0`, an estimate from .noise on the schematic. Stage 1 at 3 uA adds 3.3 uW of column power.
