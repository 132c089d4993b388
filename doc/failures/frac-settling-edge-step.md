# The fractional settling run stopped at an edge of div

With junction areas on every device the fractional testbench's settling run
at tt stopped at 722.45 ns with a time step too small (run j6-frac-tt). The
same deck with the stand-in as it was before J2 stopped at the same time
(scratch run), so the stand-in's change was not the cause.

Before every earlier falling edge of div the step had fallen to 5 to 10 ps.
Before this one it stayed at 50 ps, because the stand-in's own limiter
rises within less than one such step, and the step ended inside the edge.
From there no step, however small, converged, which is the failure of the
kit's models that a long step across an input edge gives.

A wider limiter term on the stand-in's phase, which shortens the steps
about 100 ps ahead of every edge of div, passed that edge, but the run then
stopped at 1.517 us in the modulator's output driver of p2 (run
j8-frac-tt). Scratch runs of the same deck to 1.56 us passed with the
driver's junction areas taken out at a 50 ps step (721 s of CPU), and with
them kept at a 20 ps step (792 s).

The settling run now keeps the junction areas, the wider limiter term and
a largest step of 20 ps (run j9-frac-tt).
