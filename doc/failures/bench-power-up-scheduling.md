# Power-up case: a bench of its own started last

The power-up case was first a bench of its own. The sign-off tool starts benches in the order of the rows that use them, and its own row came after every locked row, so in a clean-clone `bash .ci/run` of 131bf0a, since amended (2026-12-24 05:16 UTC), its runs had not started 28 minutes in, behind the interference and model runs; the run was stopped there, on course for about 45 minutes. The case now runs inside the fullscale bench, beside its calibration from the operating point. The ff_hot run of that bench still waits for a free slot, and the clean-clone run of 92e1557 took 2831 s.
