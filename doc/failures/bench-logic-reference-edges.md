# Logic bench: reference sweep read edges from the row before

The first exhaustive search at the slow ramp read -1.00 counts at every code. Where the top reference did not cross in a row, its comparator model was still armed, and the bench lowered the preset as the ramp was reset. The top reference's input difference then returned to exactly zero, which the model takes for a crossing, and it delivered an edge 500 ns later, in the next row's auto-zero. That edge ended the next window at once. The reference rows now lower the preset one count into auto-zero, where the model holds its comparator low, and take only edges that arrive while the ramp runs. The sequencer lowers the preset at the end of a row, so the same edge can reach the logic between rows; the calibration counts only edges inside its window, and the capture registers are cleared at the next row's auto-zero.
