# Tap inverters stopped the transient at large time steps

With a step ceiling of a fiftieth of the period, ring runs of the slower bands
(about 4 ps and more) stopped with "Timestep too small" at a ring node, at a
time that moved with the step. A small inverter on a node driven by a wide one
reproduced it: the tap inverter's output, with almost no capacitance on it,
swings rail to rail inside one step, and Newton iteration on the kit's models
(which have no voltage limiting) then fails at every smaller step too. Removing
the tap inverters, or putting 2 fF on their outputs, made the same runs finish.
Simulator options (gmin, rshunt, pivrel, itl4, gear) did not help reliably.

The taps stay as designed. The ring bench caps the time step at 2 ps, below
the tap's own edge, and every run at every corner then finished.
