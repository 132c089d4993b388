# Divider runs stopped at 4 ps steps with the expression source

To cut CPU time the release run was tried at ff with 33 steps an input period (4.04 ps at 7.5 GHz), after the pulse source had been replaced by an expression source without breakpoints. The run stopped with "Timestep too small" at 0.28 ns, on the rising input edge of the third period (scratch runs of the schematic, short release sequence). The same run stopped at the same time with itl4 raised to 40 and with gear integration. With the pulse source and the same ceiling the run went on to 18.27 ns and stopped at the release of modulus 32, the case that stopped the earlier trials. At 50 steps an input period the expression source ran through at tt, ss and ff.

A pulse source cuts the step to a tenth at the start of each input edge, so the ceiling is reached only after the edge has begun. The expression source sets no breakpoints, and the first step of an edge spans a fifth of it. The kit's models have no voltage limiting, and ngspice's OSDI load starts each retry from the last Newton iterate, so one failed step ends the run however small the retries become.

The bench keeps 50 steps an input period for the pulse runs and 2 ps on the ring. The CPU time was cut instead by building only the input in use, by the expression source, and by the ring runs' trtol.
