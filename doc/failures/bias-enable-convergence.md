# Transient stopped when en switched

With trapezoidal integration and a 0.1 ns step ceiling, the bias bench at ff
stopped with "Timestep too small" 40 ps after en fell, and runs with a 10 ns
supply ramp stopped during start-up at four of five corners. When en
switches, vn, kick and the ladder top (each a fraction of a fF) move by 0.15
to 0.45 V within a few tens of ps. The node voltages at the last accepted
step were normal, and each device evaluated alone at them gave no NaN, so
Newton iteration on the kit's models (which have no voltage limiting)
diverges from a sound state. Switching the kit's GIDL model off made one of
these runs finish, but not the others. The options gmin, rshunt, abstol and
itl4, backward Euler with a 25 ps ceiling, and a 50 ps ceiling each cured
some cases and failed in another.

The circuit stays as designed. The bias and preset benches hold the step to
10 ps and drive their inputs through 1 kohm instead of an inverter. The
bias bench then finished at the three corners and at the six crossings that
were run (ss and ff with the other end's passives, ss at -40 C, ff at 125 C
and 0.665 V, and tt at -40 C and 125 C).
