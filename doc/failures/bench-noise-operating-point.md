# Noise bench: operating point lost through 1e15 Ohm

The first noise bench held the auto-zero balance and the integrator through 1e15 Ohm resistors. The operating point then failed to converge, and gmin stepping settled on a state with VCL at 4 mV, so the transient part never tripped. The resistors are now 1e10 Ohm, with noise turned off, which puts their corner below 100 Hz where the CDS weighting leaves nothing.
