# Interference through the level shifter and the input pair's wells

After the five attempts recorded in Interference through VREF and the logic supply, the interference bench still read 0.225 LSB at tt, 0.222 at ss_cold and 0.543 at ff_hot. Two paths were left. When all neighbours cross with the victim, the thick-gate inverters of 256 level shifters conduct through the slow edge of the stage 2 output, up to 26 uA per column at ff_hot in the 150 ns before the edge, and bounce VDDL and GNDL at the far end. When the neighbours cross 48 counts ahead, their input pairs pull charge through C_ref out of VREF. The input devices had their wells on TAIL, which follows the lower input, so about 30 fF of gate to well capacitance carried the motion of each neighbour's TAIL onto its INN. The neighbours' INN nodes then drifted at 4 to 6 mV/us, at a rate that depends on how far they are from their own crossing, and the 255 of them held VREF 120 uV apart from the quiet case for the whole window (0.2 LSB).

| Attempt | Cause found | Change | Interference after the change |
|---|---|---|---|
| 6 | the neighbours' TAIL moves their INN through the gate to well capacitance of M3 | wells of M2 and M3 on VDDA | shift_48 -0.009 LSB at tt from the signal edges of the first cut's hand-run decks, from -0.225; with attempt 7's design VREF stays within 31 uV of the quiet case |
| 7 | the thick-gate inverter's crowbar on VDDL and GNDL | a first stage whose pull-up is a 100 nA current source, committed by a feedback path once Y rises, and a second stage whose current source draws the same current while IN is low, so that the supply current is the same in both states | 0.175 LSB at tt, 0.042 at ss_cold, 0.104 at ff_hot |
| 8 | Y rose from the 100 nA source for 15 to 20 ns after the commit, and that slow ramp was read at the next inverter's threshold, where 1 mV moved the edge by a nanosecond | both current sources at about 300 nA and the input device three times wider, so Y reaches the next threshold within 8 to 14 ns of the commit | 0.138 LSB at tt, 0.062 at ss_cold, 0.083 at ff_hot |
| 9 | the same slow part of Y, now 8 to 14 ns long, still held the edge where the bench's 2 ns time step could not follow it | Y pulled up by a thick PMOS gated by X, which conducts only once X has fallen well below VDDL, so CMP_L follows the commit within 5 to 7 ns | 0.054 LSB at tt, 0.054 at ss_cold, 0.083 at ff_hot |
| 10 | none new; the band limit became MOS gate capacitance for the delay and noise spread over corners (Comparator band limit: MIM corner and return path) | checked that the interference holds | 0.037 LSB at tt, 0.053 at ss_cold, 0.089 at ff_hot |

The figures of attempts 7 to 10 come from `signoff sim signoff/missca.toml interference --corner tt --samples 0` and `--corner ss_cold`, and at ff_hot from `signoff sim crossings/missca.toml interference --corner ff_hot --samples 0`, all on the schematic. Each cause was found from the bench's own decks, rerun by hand in a copy of the run folder with the victim's and the lines' voltages written out, quiet against active.

The bench's time step limits what it can resolve. Its decks run `.tran 2n`, and the victim's edge then moves by about a nanosecond with the integration history, which depends on what the neighbours did earlier. With the design of attempt 8, the same decks at tt read a shift_48 of -0.131 LSB at a 2 ns maximum step, -0.024 at 0.5 ns and -0.034 at 0.1 ns. With the design of attempt 9 the four cases at tt read 0.015, -0.046, -0.035 and -0.054 LSB at 2 ns, as the bench does, and 0.019, -0.013, -0.013 and -0.024 LSB at 0.5 ns. A shorter step in the bench's decks costs about three times its run time.

At ff_hot the case of all neighbours crossing with the victim is the largest (0.083 LSB after attempt 9, 0.089 after attempt 10). While X leaves VDDL, the first stage's current source comes out of triode before the second stage's lets go, so each column draws up to twice its static 0.5 uA for a few tens of nanoseconds before it commits, and 256 columns lift GNDL at the far end by a fraction of a millivolt.

The crossings read 0.050 LSB at ff_low_hot and 0.056 at ss_high_cold with the design of attempt 9, and 0.052 and 0.050 with that of attempt 10, from `signoff sim crossings/missca.toml interference --corner ff_low_hot --samples 0` and `--corner ss_high_cold`.

## On the extracted comparator

With the comparator drawn and extracted, and the bench's leads extended to a quarter, a half and one count, the same bench read 0.109 LSB at tt, 0.066 at ss_cold and 0.213 at ff_hot (`signoff run signoff/missca.toml`, 03:58 UTC), above the 0.2 LSB aim at ff_hot. The worst case there is the neighbours crossing within a count of the victim, while the victim's level shifter approaches its commit. A review of the shifter found that its output inverters draw a peak of 78 to 139 uA at the commit, about 20 fC an edge, which 255 neighbours draw along VDDL and GNDL at once.

| Attempt | Cause found | Change | Interference after the change |
|---|---|---|---|
| 11 | the commit's charge drawn along the logic rails while the victim's own threshold sits on them | a thin-gate NMOS of w 4u, l 4u (about 110 fF) from VDDL to GNDL in each level shifter, which supplies that charge locally | 0.119 LSB at tt, 0.067 at ss_cold, 0.183 at ff_hot |

These figures come from `signoff sim signoff/missca.toml interference --corner C --samples 0` on the extracted comparator. The change at tt is within the bench's time-step error described above.
