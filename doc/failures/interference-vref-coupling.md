# Interference through VREF and the logic supply

The first interference runs read 0.35 to 0.45 LSB over the corners against the 0.3 LSB limit. In the first three attempts the victim's INN moved with VREF by 0.15 to 0.4 mV while its neighbours flipped, and the victim's INP did not, so the shift was a differential input of a few tenths of a millivolt. In the fourth and fifth, with VREF quiet, the case of all neighbours flipping with the victim at ff_hot remained. Note that the test array gives VDDL and GNDL rails of the same resistance as GNDA, which the plan does not ask for; the figure is kept on that harder array.

| Attempt | Cause found | Change | Interference after the change |
|---|---|---|---|
| 1 | VREF came from a 50 uA follower of about 1 kOhm; the neighbours' input pairs moved their INN nodes and pushed that charge into VREF through C_ref | follower at 150 uA (about 300 Ohm) with 33 pF | 0.427 LSB at tt, from 0.385 |
| 2 | VCL was the midpoint of the VREF string, and the neighbours' clamps kicked VCL by 10 mV, which the string carried into VREF | VCL from a branch of its own | 0.403 LSB at tt |
| 3 | the VREF string took its current from VBP, which the neighbours' tails and loads kick by 0.15 mV for microseconds | string current from the VREF follower's own master (vbv) | 0.231 LSB at tt, 0.248 at ss_cold |
| 4 | at ff_hot, 0.538 LSB with all neighbours crossing with the victim: the thick-gate inverters of 256 level shifters conduct through their slow input edge together and bounce the 5.85 Ohm VDDL and GNDL rails by 2 mV each, which moves the victim's own shifter threshold; with those two rails ideal the same case reads -0.11 LSB | a first stage four times longer cut the crowbar but raised the threshold so far that the delay grew by 146 ns at ff_hot, close to the clamp level, so it was not kept | 0.538 LSB at ff_hot |
| 5 | the same case; taking the neighbours' 1.3 pF of capture load off CMP_L left it at 0.54 LSB, so the bounce comes from the shifters' own switching current | first stage and keeper both four times longer, which keeps the threshold; the slower shifter stays near its threshold longer | 0.668 LSB at ff_hot, not kept |

Each figure comes from the interference bench on the schematic, at tt from `signoff sim signoff/missca.toml interference --corner tt` and at the other corners from `signoff run signoff/missca.toml`, and each cause from the same deck with the victim's and the lines' voltages written out, quiet against active.
