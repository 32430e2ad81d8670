# Bias: comparator currents a third low

The first stage 2 bench run at tt read 0.95 uA of stage 2 current instead of 1.5 uA. The comparator's tail and load used w 2u, l 12u units while the VBP master in the bias block used w 2u, l 4u, so the mirror ratio was a third of the one intended. The VBP master and the VREF string source are now w 2u, l 12u with four units at 2 uA, and the stage 2 bench reads 1.48 uA at tt.
