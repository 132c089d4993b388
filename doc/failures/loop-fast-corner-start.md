# Lock run could not start at the fast corner

With the divider's reset in place, the lock run first started from an
operating point with rst high, the ring nodes set apart and the modulus
register holding the word. That worked at tt and ss, but at ff no operating
point was found (gmin and source stepping failed, run loop-ffop), also with
the ring and register settings removed. The divider run with the whole
divider failed in the same way (run loop-ff).

Starting from initial conditions instead, with every other node at zero and
rst held from the start, the divider never reached its held state. Its first
edge came one ring period after release and the next period counted 26
(runs loop-lock3-ff and loop-ffop). A divider held from the first instant
starts from nodes that no running state has.

Both runs now start from initial conditions and let the divider run before
the hold. With a whole reference period of running in the lock run, the run
at ff counted 30 in each of its ten periods (run loop-lock4-ff). At tt and
ff, however, a stray divider edge 1.3 ns after the power-on release held DN
on until the next reference edge, and vctrl fell 16 mV at tt and 23 mV at ff
before the release (runs loop-tt and loop-ff, since repeated). The lock run
now starts with div high and lets the divider run for only half a reference
period between reference edges. vctrl then lay 2.7 mV below v0 at the
release at tt and 3.9 mV below at ff, and each run counted 30 in every
period (runs loop-lock5-tt and loop-lock5-ff).

The divider run at ff also stopped with a time step too small at a 2.5 ps
step ceiling (run loop-law3-ff) and finished at 2 ps and 1.5 ps, so every
transistor ring run now uses 2 ps.
