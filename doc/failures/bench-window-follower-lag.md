# Conversion bench: windows preset from the integrator, not from the line the columns see

The conversion bench preset each window's count from the integrator, but the columns see the far end of the ramp line after the source follower. At half scale at tt, the signal window's line stood 1.25 counts behind the full-length ramp at its start and 0.81 counts behind at its end, while the integrator was within 0.3 counts, so the code read 513 against 511.93 expected. The follower's current source couples each preset step into its bias line VBF through its gate-drain capacitance. The 0.5 V step raised VBF by 4.9 mV, and VBF recovers with a time constant of about 2.6 us, far longer than the 200 ns between preset and release, so it was still 2.2 mV above the full ramp's VBF at the same level when the count started. The reset window carried a second, smaller error of 0.13 counts, because its reset level was set to the integrator's level before release (0.1 mV above the full ramp's own reset level).

Waiting for VBF to settle would need about 8 us before each window, so the bench does not wait. It runs the ramp generator with the input networks under the array's own control plan (auto-zero, reset window, transfer and signal preset), with the pixel sides of the input networks stepping as the column lines do, and takes each window's count from the time at which the line's far end reaches the victim's crossing level there. That ramp-only run is repeated at the planned releases until both windows read the full ramp's count within 0.01 counts at their crossing levels. The reset window now starts from the full ramp's own reset level, and 200 ns after its preset instead of 100 ns. With 100 ns the line in the array was still 0.28 mV below its ramp-only run at the release, and the window then ran 0.034 mV above it. After each array run, the bench finds where the victim crosses (the line risen as far as the pixel has fallen since auto-zero) and stops if the count there strays more than 0.1 counts from the full-length ramp's.

The first runs were at tt on the schematic, with `signoff sim signoff/missca.toml conversion --corner tt --samples 0`. Before the change, the code was 513 against 511.93 expected (error 1.07 LSB). After it, the code was 512 (error 0.07 LSB), the worst window stood 0.034 counts from the full ramp, and the dark offset was -0.16 LSB. With the 200 ns settle the worst window stood 0.022 counts off, the code error was 0.11 LSB and the offset -0.12 LSB.

The preset is exact only at the crossing. Within the signal window the line still rises faster than the full ramp at the same level while VBF recovers, by 1.0% at 990 mV in the typical sweep, which shortens the comparator's delay by about 1.4 ns (0.14 counts) against the reset window's. A cascode on the follower's current source would keep the ramp's steps off VBF, remove this residue, and also remove most of the full ramp's own 0.4% slope change over its range as VBF builds up while it runs.
