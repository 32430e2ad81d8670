# Conversion bench: reset window stray with larger input capacitors

A trial with the input network's cap_cmim units at 11.44 um square instead of 5.72 um (four times the area, 200 fF units) stopped the interference bench at tt in its first window check, with the reset window 0.33 counts off the full-length ramp at its crossing, and the same check stopped a converted sample at 500 mV. The ramp line then carries four times the series load of 256 input networks. At the reset window's release, then 100 ns after its preset, the array's line stood 2.2 mV below its ramp-only run, and through the window it ran a constant 0.32 mV above it, so the preset count no longer held. The real columns load the line during that step differently from the ramp-only run's capacitors alone, and the difference had not settled when the count started.

The check did its job, and the units stay at 5.72 um, because function_mismatch is met with them. The reset window has since moved to 200 ns after its preset, which cut the same residue from 0.034 to 0.022 counts with the present units. Whether 200 ns is enough with the larger units was not run. In the same trial the noise bench read 279.6 uVrms at tt against 299.6 with the present units, from the better attenuation at the summing node. The trial, on the schematic at tt, ran `signoff sim signoff/missca.toml interference --corner tt --samples 0` and the sweep's own code on the first mismatch sample's header.
