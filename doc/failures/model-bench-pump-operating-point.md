# Model testbench pump runs failed at ff with the 15 uA reference

With the pump reference at 15 uA (20 uA at ff), the model testbench's DC sweep
of vctrl with down held gave no values at ff (run fin-model-ff). With one
operating point at each control voltage, several trim points then failed to
converge as well (run fin2-model-ff). Both came from the operating point
search starting far from the pump reference's own voltage.

Each control voltage now has its own operating point, and the deck sets a
nodeset on icp_ref from a DC run of the bias block at the corner, as the
loop decks do. The run at ff then converged at every point (run
fin3-model-ff).
