* operating conditions shared by the benches
.param lsb=0.9765625m count=10n
* bench reference current into the bias block
.param iref=2u
* integrator level held during auto-zero, and the pixel gate at reset
.param ramp_rest=0.4
.param fd_reset=2.6
