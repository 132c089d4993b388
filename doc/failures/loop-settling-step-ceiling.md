# Settling run stopped at the first reference edge

With the phase-domain stand-in in place of the ring and divider, the settling
run was first given a 10 ps step ceiling, since no node runs at 7.5 GHz. It
stopped with a time step too small at the first reference edge after the
start (run loop-settle90-tt, and scratch decks of 3 ns in loop-dbg), and
again 4 ns later when the reference came earlier. The same deck ran at 5 ps
and 7 ps ceilings but cost 2.5 and 1.7 s of CPU per reference cycle. With the
default charge tolerance of 1e-14 C, the truncation error of the detector's
small nodes never limits the step, so steps of 10 ps cross its edges and
Newton iteration on the kit's models fails there, as with the ring's tap
inverters.

The settling run and the stand-in check now set the charge tolerance to
1e-16 C, and the stand-in's step limiter adds a wide bump around each edge of
the divided output, so that the step shrinks before an edge arrives. With a
40 ps ceiling the runs at tt and ss then finished, but the run at ff stopped
13 ns after the start, near a divider edge (run loop-dev2-ff). With a 20 ps
ceiling the same deck finished, and the testbench uses 20 ps at every corner.
