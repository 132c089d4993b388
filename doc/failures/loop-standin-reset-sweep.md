# Settling run stopped when rst was asserted

In the settling run, rst rises again for the last four preset cycles, and the
first stand-in then pulled its phase to zero within about 50 ps. On the way
the phase swept through the edges of out and of the count some 80 times
faster than in normal running, so the detector saw edges of a fraction of a
picosecond. At tt the run stopped with a time step too small 140 ps after rst
rose (an earlier run in the folder loop-tt, since repeated), while the runs
before it, with the reference 0.5 ns later, had passed the same point.

The stand-in now holds out and the count high while rst is high, blends
them back as rst falls, and turns its step limiter off while held, so the
phase sweeps to zero behind a steady output. The hold follows rst through a
smooth step that is exactly zero below 30% of the supply, so that it adds no
pull on the phase while running. The same deck then passed the assertion and
the release (scratch run loop-assert).
