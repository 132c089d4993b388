# Up current fell at the top of the window at the slow corner

With a PMOS self-cascode of 64 fins under 128 and 8-fin steering switches, the
up current at trim 15 dropped 3.3% between mid-window and 0.64 of VDD at ss
(0.665 V, 125 C) in a DC sweep of the schematic (scratch run). The switch alone
dropped 60 mV there, and the cascode left the saturation region.

The PMOS reference and source are now 128 fins under 256 at a lower current
density, and the up switches have 24 fins. The same sweep then showed 0.9% at
0.64 of VDD and 1.5% at 0.45 V, and the pump bench found 0.9% compliance at ss.
