# CML latch with a loop gain near one

The first latch sizing used 12-fin track and hold pairs at 200 uA with 1.5 kOhm loads. At about 17 uA per fin the devices sit in strong inversion with gm/I near 8 per volt, so the hold loop gain gm times R was about 1. A latch held from a 50 mV imbalance decayed to zero instead of regenerating (schematic, tt), and the toggle flop settled at the balanced point with both outputs near 0.58 V.

The fix runs the pairs in moderate inversion: 24-fin track pairs and 36-fin hold pairs at 150 uA per latch with 2 kOhm loads. The same latch then regenerated from 50 mV to the full 0.28 V swing in about 30 ps.
