# Divider runs stopped at steps above 2.7 ps

To cut CPU time the release runs were tried with step ceilings of 3.3, 4 and 6.7 ps in place of 50 steps an input period (2.67 ps at 7.5 GHz). At ff with a modulus of 32 the 3.3 and 4 ps runs stopped with "Timestep too small" at 6.37 ns, where the clocks of cells 4 and 5 rise together, and at tt the 6.7 ps run stopped 0.55 ns after a release (scratch runs of the schematic). The 2.67 ps run of the same case finished, and the results of the 2.67 and 4 ps runs agreed within 0.1 ps where both finished.

The bench keeps 50 steps an input period for pulse inputs and a 2 ps ceiling on the ring, as the ring bench does.
