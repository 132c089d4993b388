# Release one period early at ss and −40 C on the bias block's tail

With the CML tail from the bias block, the release run at ss, 0.665 V and
−40 C with doubled wire loads, a crossing outside the rows' three corners,
put the first edge after the release at modulus 32 1.63 input periods
early. release_err_periods read 1.632 and the spread 1.917, against a limit
of 1, while every period divided right (run divbias-div-ss-cold2,
schematic). The same release read +0.37 with the fixed 25 uA tail (run
divbias-div-before-ss-cold) and −0.64 on the bias block with 0.15 fF wire
loads (run divbias-div-ss-cold2).

The beta multiplier's current falls when its devices are cold. At that
crossing a copy of one 12-fin tail with its drain at 0.2 V carries 88 uA on
the bias block against 129 uA on the fixed source, so the CML swing falls
from 0.31 to 0.21 V, and the divider delay at the release grows from 103 to
114 ps. The first period then counts one input edge more. How the weaker
tail moves the edge that the first count takes is not established.

The following table compares the tail copy at DC (scratch operating points
of the bias cell into the loop testbench's loads, schematic) for the
present bias, the fixed source, and a tail mirrored from the pump
reference, whose current is half of VDD over a resistor of the load's type.

| condition | fixed 25 uA (uA, V) | beta multiplier (uA, V) | pump reference, 60 fins (uA, V) |
| --- | --- | --- | --- |
| tt, 25 C | 129.5, 0.259 | 128.9, 0.258 | 124.8, 0.250 |
| ss, 125 C | 120.4, 0.289 | 118.5, 0.284 | 94.4, 0.227 |
| ff, −40 C | 135.1, 0.216 | 136.0, 0.218 | 167.6, 0.268 |
| ss, −40 C | 129.1, 0.310 | 88.4, 0.212 | 100.6, 0.241 |
| ff, 125 C | 129.1, 0.207 | 194.0, 0.310 | 156.8, 0.251 |

The swing is the tail current times the 2 kohm load at the corner's
rfactor. The pump reference holds the swing within 0.23 to 0.27 V over the
five conditions, where the beta multiplier spans 0.21 to 0.31 V, and with
72 fins in place of 60 it would give about 0.27 to 0.32 V. The circuit is
unchanged, because the rows at tt, ss and ff pass on the bias block. The
pump reference tail is the candidate fix, to be judged by the divider,
loop and pump runs at the corners and the crossings.
