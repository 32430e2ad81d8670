# Logic bench: the result read before a late edge

The logic bench first read each row's result one nanosecond after result_valid rose, on the edge that closes the signal window. An edge that comes after the window, up to the comparator's reversal time later, lands inside the readout, so with the planted fault signal_capture_without_window the row read 1023 with over_range set, and only the check that the result holds while it is valid failed. The bench now reads the result at the readout's last clock, where the fault's late edge reads -32 with under_range set.
