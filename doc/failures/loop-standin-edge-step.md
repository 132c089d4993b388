# Stand-in edges read between time points

The first phase-domain stand-in (spice/behavioural/vco_mmd_behav.sp) made its
divided edge a smooth function of the integrated phase but set nothing on the
time step. At a held vctrl and a 10 ps step ceiling, a stand-in with its law
moved by 40 ppm read 38.3 ppm, because each edge was interpolated from two or
three points of a 20 ps edge (scratch run loop-proto, stand-in alone). A
stand-in at exactly 250 MHz read 0.00 ppm only because its edges fell on the
same step grid in every period.

A capacitor on a node driven by a narrow bump at each edge now holds the step
near a picosecond across the edge. The same run then read 40.02 ppm, with a
period spread of 0.006 ps.
