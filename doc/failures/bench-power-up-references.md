# Power-up case: references that compared the ramp alone

The first version of the power-up case took its reference edges from the far end of the ramp line against the line's own level at the end of auto-zero, so VREF did not enter them. With it, a request 20 us after the supplies were up kept code 19 at ff_hot, the settled code (run by hand of the case, 2026-12-24 03:12 UTC, schematic), while the case with the references' input networks keeps code 33 there. In a column VREF reaches INN through C_ref and moves an edge by about twice its change on the ramp, and VREF is what settles slowest after power-up. The references are now input networks at the far end with ideal comparators that auto-zero both inputs and trip where INP passes INN.
