# Pump operating point lost at ff in the model testbench

After the pump's reference cascode grew from 256 to 272 fins, the model
testbench stopped at ff. Its pump deck solves one operating point for each
trim, state and control voltage, and the point with up held at trim 6 failed
with gmin stepping, source stepping and the transient start all exhausted
(run full1, a whole sign-off run of commit b63c0aa, schematic). Every model
row at ff then had no value. The same point alone failed the same way (deck
t6 in scratch folder pt). Sparse, the default solver, found no way there,
and the floating internal nodes of the pump's dummy devices were flagged
singular on the way.

The pump deck now uses KLU. It solved all 50 points at tt, ss and ff, and
every current equals Sparse's within 1e-5 where Sparse converged (decks
pump of run full1, rerun with KLU in scratch folder pt). A larger shunt
conductance also converged but moved the currents by 0.3%, so it was not
used. A larger gmin and more gmin and source steps did not converge.

Run v2-model-ff, the model testbench at ff with KLU, then met every model
row at ff. At tt the notes of KLU's gmin stepping split a printed current
in the next clean-clone CI (failure note "Printed value split by a note on
stderr").
