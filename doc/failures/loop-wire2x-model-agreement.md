# Model agreement missed with doubled wire loads

The loop testbench at tt with every local net at 0.30 fF in place of
0.15 fF read a model agreement of 23.64% against the limit of 20% (run
w8-loop-tt-wire2x, schematic). The nominal run read 15.91% (run k1-loop-tt).
After the 20 ps reference step the transistor loop corrected 8.54 ps over
ten cycles, and the model, fitted by the model testbench's block runs at the
same loads, corrected 10.85 ps. The largest difference, 2.02 ps at cycle 9,
is the figure.

The doubled loads moved the small logic far more than the ring. The
detector's reset pulse grew from 57 to 73 ps and the divider delay from 87
to 98 ps, while the ring's law moved by under 0.03%. Both enter the model
from its own runs, so the model takes them, but the transistor loop
corrects more slowly than the model in both runs, and the gap widens with
the longer pulse. Which part of the pump's charge the model misses with the
longer overlap of up and down has not been measured. A pump run that
integrates the charge against the phase offset with the 73 ps pulse would
show it.

The row is judged at 0.15 fF, where it is met, so nothing has been changed.
The area estimate puts about 0.6 fF on a local net of the detector and the
divider's TSPC cells, four times the schematic's load, so the gap is
expected to grow once the layout exists.
