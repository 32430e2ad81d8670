# Ramp generator: kick recovery too slow

A follower of 400 um width at 200 uA had about 215 Ohm of output resistance, and with the 100 Ohm of the line the kick at the far end of a 28 pF line decayed to 1/e in 11 ns. The follower was widened to 2000 um (weak inversion) and its current raised to 500 uA, giving about 125 Ohm and a 1/e recovery of 8.2 to 9.3 ns over the three corners. The ramp check deck and the output impedance deck at tt, ss_cold and ff_hot showed both states.
