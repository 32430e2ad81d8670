# function_mismatch: one sample of another draw over the limit

CI's draw of five mismatch samples at tt reads 0.11 to 1.86 LSB. Another draw, `signoff sim signoff/missca.toml conversion --corner tt --samples 5 --seed 2` (2026-12-23, 07:40 UTC, comparator extracted, other blocks schematic), read 0.13 to 2.11 LSB, over the 2 LSB limit in one sample. The cause is the gain of the C_pix to C_ramp ratio: its mismatch moves the half-scale edge code by about 1 LSB sigma, and the quantised code adds up to one count (design review case L17). The fix is larger units for both capacitors, with the ramp line's load and settling written down, and a run of at least 30 samples at half scale and at 990 mV. It is not made yet.

The bias block later gained devices for the ramp's row history (design failure note: every row carried the previous row's ramp reset). They come before the columns in every deck, so every sample of CI's own seed now draws other values. The same command without `--seed` (09:33 UTC) read 1.11 to 2.13 LSB, with sample 2 at 2.13 LSB: its edge code stands 1.62 LSB below the expected code, against 1.60 LSB above it for the sample 2 of the earlier draw, and the typical error moved only from 0.21 to 0.24 LSB. The row therefore stands on signoff/pending as missed on CI's seed.

A first attempt at the fix scaled every capacitor of the input network by eight from the same 5.72 um unit: C_pix and C_ramp of sixteen units each (800 fF, 524 um2), C_ref of thirty-two and C_shift of eight 2 um units, so that every ratio stayed. By the kit's law of 1% over the square root of the area in um2 the ratio's sigma falls from 0.175% to 0.062%, 0.32 LSB at half scale. Thirty mismatch samples at tt on that network, on the bias block before the row-history fix (2026-12-23, 10:05 to 10:30 UTC, comparator extracted, other blocks schematic), read every code within 2 LSB, worst 1.20 LSB at half scale (edge error sigma 0.35 LSB) and 1.95 LSB at 990 mV (sigma 0.70 LSB). The column lines then took about 400 ns to return from the signal preset's step, so the benches needed the preset 400 ns before the release, in place of 200 ns.

With the row-history fix and the capture windows, a clean-clone `bash .ci/run` of that design (2026-12-23, 12:24 to 12:57 UTC) failed. The model's INL at ff_hot read 5.45 LSB against 2 LSB at code 44, with the odd column's reset edge 215.9 counts into the 224-count window. Interference at ff_hot rose to 0.292 LSB against 0.141 on the same logic with the two-unit network. The spec check alone took 1834 s, past the 30 minutes that CI has. The comparator's delay had grown by about 10 counts with the larger input (335 ns against 233 ns in the comparator bench at tt), which takes the odd column's edge to the end of its reset window at ff_hot, and a ramp line of 108 pF against 15 pF while the ramp runs. The network was not kept. The next attempt must size the delay and the reset window together with the capacitors.

The level shifter's supply filter and the capture registers' clock load on every CMP_L (design failure note: interference through the capture registers' clock load) left the draws as they were. Sample 2's edge code stands 1.62 LSB below its expected code, and the quantised code reads 1.13 or 2.13 LSB off with where the two edges fall against the clock: `signoff run signoff/missca.toml` with the first filter (2026-12-23 from 23:11 UTC) read 1.13 LSB, and the clean-clone `bash .ci/run` of the design (7a3a2df, 2026-12-24 00:35 UTC) read 2.13 LSB, both on the comparator extracted and the other blocks on the schematic. The row stays on signoff/pending.
