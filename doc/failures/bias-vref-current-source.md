# Bias: VREF follower kicked through VBF

With the VREF follower in place, the half-scale conversion at tt still read 7 LSB low. Its current source shared VBF with the ramp generator's 500 uA follower, whose drain swings with the ramp and kicks VBF, so VREF moved by 3.3 mV between the reset and signal crossings. The VREF follower's source now has a master of its own (vbv) with 11 pF of decoupling.
