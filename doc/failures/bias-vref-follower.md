# Bias: VREF too slow for the auto-zero kick

The first conversion at tt read a dark code of 13 LSB. When auto-zero opens, the switches of 256 columns inject charge that reaches VREF through C_ref, and VREF, fed from a string of about 600 kOhm with 30 pF, fell by 27 mV and took tens of microseconds to recover. INN follows VREF, so the trip point drifted between the reset and signal conversions. VREF now comes from a PMOS source follower with its well on its source at 50 uA, the string keeps its 30 pF to filter its own noise, and the dark code reads 0.
