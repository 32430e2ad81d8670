# Model: comparator delay as a lag plus charge over rate

The first comparator model took its delay as a fixed lag plus an overdrive charge divided by the input's rate, fitted to five rates from 0.6 to 1.6 times the nominal ramp. At tt it missed the measured delays by up to 6.6 ns, more than the few nanoseconds within which the model has to meet the delay bench. A power law in the input's rate fits the same five points within 0.6 ns (exponent 0.372 at tt), so the model now uses that.
