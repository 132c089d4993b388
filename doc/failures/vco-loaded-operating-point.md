# Operating point of the loaded ring failed at tt

With the output buffer, the CML divider cell, its converter and the bias
block on the ring, the testbench first solved an operating point with the
three ring nodes held by .ic. It converged at ff, but at tt gmin and source
stepping failed with every node NaN, at both wire loads (ring testbench at
tt, an earlier run in ring-ring-tt). The same deck with a divider cell that
lacked the reset devices had converged at tt, so the failure is numerical.

The testbench now starts every run with uic from a set ring state, with the
bias and divider at zero. The bias reaches its final ncml within 0.2% after
2.9 ns at ff, 3.4 ns at tt and 4.4 ns at ss (scratch runs in ring-scratch),
so each sweep first runs the four slowest bands, 4 to 6 ns, and measures from
band 0 on.
