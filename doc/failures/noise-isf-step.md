# ISF run too coarse at the loop bench's step

The ISF run first used the loop bench's 2 ps step ceiling with kicks three
periods apart. At tt the ring period read 133.334 ps against 133.246 ps at a
0.5 ps ceiling, and the phase shift per kick scattered by about 5 fs against
a largest shift of about 70 fs, so the ISF carried about 7% of numerical
noise. The 0.5 ps ceiling cost 81 s of CPU for 30 kicks, over the bench's
budget.

The run now takes a 1 ps ceiling, 24 kicks two periods apart and two windows
without a kick. A window without a kick moves the edges by at most 1.9 fs
against 47 to 122 fs for the largest kick at the three corners, and the run
takes 26 to 27 s of CPU (schematic). The bench fails when a window without a
kick moves by more than a tenth of the largest kick.
