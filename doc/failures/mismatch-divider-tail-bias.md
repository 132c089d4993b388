# Divider stopped or miscounted under threshold offsets

With a threshold offset of 15 mV sigma on every transistor, the whole
divider at 7.5 GHz on the bias block (run mm-mismatch-tt, schematic)
divided wrongly at 7 of the 20 seeds at tt, and div_errors read 183 against
its limit of 0. Seeds 7, 8, 9, 12 and 14 gave no output edge after the
release. Seed 3 counted about half of every modulus (9 for 19, 16 for 32)
and then held 13. Seed 2 counted every odd modulus one short (18 for 19, 30
for 31), so its first cell never divided by three.

At ss (run mm-mismatch-ss) 9 seeds failed and div_errors read 172, with
no output at seeds 7, 9, 12 and 14.

At tt the five seeds without output had the five lowest voltages on ncml,
0.34 to 0.41 V against 0.46 V without offsets, and every seed at 0.45 V or
more gave edges. At ss the four had 0.38 to 0.47 V against 0.51 V, among
the five lowest. ncml sets the tails of the CML cell through mirrors of 12 fins
from a 2-fin diode, so a low ncml, or a diode whose threshold sits low,
starves every tail and shrinks the 0.3 V swing that the latches and the
single-ended references (vref and vmid) need. Seeds 2 and 3 had a high
ncml (0.57 and 0.60 V), but seed 19 at 0.59 V counted right, and which
stage failed at those two seeds has not been isolated.

A tail set by a replica of the CML load, with an amplifier that holds the
replica's swing at 0.3 V, would make the swing follow the load resistors
instead of the mirrors. It has not been designed or run, and the circuit
is unchanged.
