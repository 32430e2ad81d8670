# function_mismatch: one sample of another draw over the limit

CI's draw of five mismatch samples at tt reads 0.11 to 1.86 LSB. Another draw, `signoff sim signoff/missca.toml conversion --corner tt --samples 5 --seed 2` (2026-12-23, 07:40 UTC, comparator extracted, other blocks schematic), read 0.13 to 2.11 LSB, over the 2 LSB limit in one sample. The cause is the gain of the C_pix to C_ramp ratio: its mismatch moves the half-scale edge code by about 1 LSB sigma, and the quantised code adds up to one count (design review case L17). The fix is larger units for both capacitors, with the ramp line's load and settling written down, and a run of at least 30 samples at half scale and at 990 mV. It is not made yet.

The bias block later gained devices for the ramp's row history (design failure note: every row carried the previous row's ramp reset). They come before the columns in every deck, so every sample of CI's own seed now draws other values. The same command without `--seed` (09:33 UTC) read 1.11 to 2.13 LSB, with sample 2 at 2.13 LSB: its edge code stands 1.62 LSB below the expected code, against 1.60 LSB above it for the sample 2 of the earlier draw, and the typical error moved only from 0.21 to 0.24 LSB. The row therefore stands on signoff/pending as missed on CI's seed.
