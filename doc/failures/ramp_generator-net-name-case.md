# Ramp generator: trim branch net shorted to its trim input

The first ramp run at the typical corner rose at 3.5 V/us at codes 32 and 63, and the trim input drew about 97 uA. The branch node of trim bit 5 was named trim5, and SPICE folds case, so it was the same net as the input TRIM5 and the input drove the branch directly. The internal nodes were renamed branch0 to branch5, after which code 32 gave 97.6 mV/us. The ramp check deck at tt showed the fault.
