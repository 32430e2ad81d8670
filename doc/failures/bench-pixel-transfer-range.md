# Conversion sweep: pixel transfer short of the quiet neighbours' step

The 990 mV conversion of the fifth mismatch sample stopped before its first run, because the pixel model could not step the column line 1.185 V. The quiet neighbours convert 200 LSB beyond the victim so that they never cross in its window, and the bench sets every pixel step on a DC transfer of the pixel model swept over 1.4 V of gate. With that sample's draw the swept line fell less than 1.185 V. The transfer is now swept over 1.6 V on the same 10 mV grid, so the steps inside the old range are set as before, and the sample converts.
