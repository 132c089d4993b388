# Divider check ran past the end of its run

The first check that the divider cell divides the ring by 2 timed four
rising edges of the converter output in the 0.8 ns run that finds the
fastest period. At ss eight ring periods take 0.9 ns, so the fourth edge was
missing and the testbench stopped with a divider failure although the cell
was dividing (ring testbench at ss, an earlier run in ring-ring-ss).

The check now times two converter periods from the start of band 0's
measured window in each sweep, where the transient runs on for the other
bands.
