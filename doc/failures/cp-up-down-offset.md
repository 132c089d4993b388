# Up current sat about 1% above the down current

The feeder legs that set the PMOS reference drain at pgate (about 0.42 V at tt),
and the PMOS reference sits at its own gate voltage, while the pump outputs sit
at vctrl. The self-cascodes reduce but do not remove the effect of that
difference. A DC run of the schematic (scratch) found the up current 0.7% (tt),
1.0% (ss) and 0.7% (ff) above the down current at mid-window, which pushed the
mismatch at the bottom of the window to 2.2% at ss.

The base feeder leg is now one fin short (95 under 190 fins instead of 96 under
192). The pump bench then found the worst mismatch over the window at 1.1% (tt),
1.3% (ss) and 1.3% (ff) on the schematic.
