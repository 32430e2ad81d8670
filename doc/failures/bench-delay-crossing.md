# Delay bench: input network read as comparator delay

The first delay bench took the crossing from the ramp and pixel levels with a ratio of exactly one, and read 9.4 ns of delay difference at every corner. That difference is the input network's gain error at 1 V (about 0.1%, from the capacitors' parasitics and voltage coefficient), not comparator delay. The bench now takes the crossing where the comparator's own input difference returns to the value that auto-zero stored, and reads 0.9 ns at tt. The gain error stays in the conversion error and, later, in the model's INL.
