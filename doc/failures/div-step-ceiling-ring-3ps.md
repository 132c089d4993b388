# Ring frequency moved with a 3 ps step ceiling

The ring runs were tried with a step ceiling of 3 ps in place of 2 ps, with the pulse runs left at 50 steps an input period. At tt the switching run gave errors 0 and took 32% less CPU time, but ftop_ghz fell from 11.6134 to 11.5881, by 0.22% (scratch runs /tmp/divstep/T-tt-r3 and T-tt-r2 of the expanded tt deck, run side by side). The 2 ps run reproduced the figure of the sign-off run exactly.

The ring run takes almost every step at the ceiling, so the integration error of the ring period follows the ceiling. The bench keeps 2 ps on the ring.
