# Ramp generator: every row carried the previous row's ramp reset

At the readout the ramp falls about 1.2 V, most of it within 10 ns. The follower's current source MB (2500 um wide) coupled that fall through its gate-drain capacitance into its gate line VBF, about 12 mV down, and VBF came back only through its 2 uA diode master, with a time constant of about 3.7 us. The ramp source's cascodes coupled the same fall of their drains into VBRC, and the ramp master restored VBRC through its 250 kOhm resistor from VBR, so the gate line of the integrating current source moved as well, with a time constant of several microseconds. A row that followed another therefore started with VBF 4.9 mV low and the far end of the ramp line 2.3 mV high at the end of its auto-zero, fading through the row. Every bench started from the operating point, so none saw a second row.

The two-row bench (Benches, Two-row bench) runs the ramp generator, bias and control shifters over two whole rows on the sequencer's timing and reads the CDS code that a column auto-zeroed on each row would give. Before the fix, at tt (`signoff sim signoff/missca.toml rows --corner tt --samples 0`, 2026-12-23 09:00 UTC, schematic, trim code 35), the second row read 1.12, 1.29 and 1.18 LSB above the first at 0, 512 and 1000 LSB.

Four changes were tried at tt in hand-edited copies of that bench's deck at trim code 35 (schematic, run with `ngspice -b`, not kept):

| Change | VBF at the end of auto-zero, second row less first | Step at 0, 512, 1000 LSB |
|---|---|---|
| none | -4.91 mV | +1.12, +1.29, +1.18 LSB |
| follower master at 50 uA | 0.00 mV | -0.01, -0.42, -0.63 LSB |
| cascode on the follower's source, its gate 0.25 V under VBF through a resistor | -2.80 mV | +0.63, +0.91, +0.90 LSB |
| follower master at 50 uA, replica master for VBRC | 0.00 mV | -0.007, -0.009, -0.010 LSB |
| follower master at 20 uA, replica master for VBRC | -0.03 mV | -0.008, -0.009, -0.010 LSB |

The stiffer VBF alone left a faster ramp in the second row, because VBR stood 0.2 to 0.3 mV low through VBRC. The cascode moved the kick onto its own gate, which the resistor tied back to VBF.

The bias block now carries the last of these. The follower master runs at 20 uA (10 units, a 25th of MB) with its sink at 20 uA, so that VBF recovers from the fall within about 0.3 us, long before the auto-zero ends 1.6 us after it. A replica of the ramp master, with its own degeneration, 0.25 V resistor and 1 uA sink, drives VBRC alone. The master keeps its own cascode gate node, so the charge that the fall puts on VBRC returns through the replica and never reaches VBR. VBRC still moves by about 1 mV, which the ramp source's cascodes take without a change in current. The bias block draws 19 uA more, 0.24 uW of the column power row (17.43 uW at tt, `signoff sim signoff/missca.toml power --corner tt --samples 0`, 09:22 UTC, schematic).

After the fix the step reads 0.010 LSB at tt (09:11 UTC), 0.007 LSB at ss_cold (09:12 UTC) and 0.007 LSB at ff_hot (09:13 UTC), from the same command at each corner on the schematic. The ramp also lost most of its own bow, because VBF no longer builds up while the ramp rises: ramp_inl reads 0.173, 0.123 and 0.244 LSB at tt, ss_cold and ff_hot (`signoff sim signoff/missca.toml bow --corner CORNER --samples 0`, 09:20 to 09:27 UTC, schematic) against 0.567, 0.491 and 0.632 LSB in the run of record. Full scale after calibration reads 1026.3, 1023.1 and 1024.2 counts (fullscale bench, 09:20 to 09:29 UTC), and the planted fault on the follower's well still reads 6.2 LSB of ramp INL at tt, in a hand run of the bow bench on a patched copy of the netlist. No device was added in the ramp's own path, so its headroom is as before: the follower's current source keeps at least 0.685 V from source to drain at the top of the ramp at ss_cold with VDDA at 3.0 V.

The other rows that the bias block and the ramp reach were rerun after the change, each bench alone with `signoff sim signoff/missca.toml BENCH --corner CORNER` (with `--samples 0` except function_mismatch), 2026-12-23 09:15 to 10:26 UTC, comparator extracted, other blocks schematic:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| function (with the pair behind a previous row) | 0.242 LSB | 0.262 LSB | 0.146 LSB |
| function_mismatch | 1.11 to 2.13 LSB, missed in sample 2 | | |
| interference | 0.099 LSB | 0.065 LSB | 0.141 LSB |
| odd_even | 0.103 LSB | 0.061 LSB | 0.190 LSB |
| noise, estimate from .noise | 287 uVrms | 249 uVrms | 337 uVrms |
| dnl, inl | 0.060, 0.134 LSB | 0.062, 0.104 LSB | 0.063, 0.177 LSB |
| model_agreement | 1 LSB | 1 LSB | 1 LSB |
| power | 17.43 uW | | |
| delay_difference, stage2_step | 0.43 ns, 1.73% | | |

function_mismatch misses because the added devices move every mismatch sample's draw (design failure note: function_mismatch, one sample of another draw over the limit).
