# Lock run predicted the wrong sign at the fast corner

The lock run first predicted the phase error at its first comparison from the
release lag, the divider delay and the first-edge time that the divider run
measured. At ff the divider run, whose divider was held for only 1 ns, put
the first edge after release 3.28 ring periods early, so the prediction was
-176 ps and the testbench expected vctrl to fall. In the lock run the
divider, held for a whole reference period, gave its first edge after 30
ring periods, the phase error was +198 ps and vctrl rose by 18.6 mV, so the
testbench failed although the loop was right (run loop-ff, since repeated).

The prediction is now the release lag plus the divider delay, which the
divider's reset sets to within one ring period, and the testbench fails when
it lies within a ring period and 30 ps of zero. The divider run holds its
divider for a reference period too, as the lock run does.
