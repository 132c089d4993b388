# Loop gain four times too wide in the linear model

The first linear loop multiplied the loop gain Icp Z(s) Kv / (s N) by a
further 2 pi. On the plan's typical loop (23 uA, 3.4 GHz/V, N = 30, 6.4 kohm,
40 pF, 2.7 pF) it gave a closed-loop -3 dB point of 21.0 MHz, a crossover of
12.7 MHz and a margin of 26 degrees, against the 3.9 MHz, 2.5 MHz and 60
degrees of the hand calculation. The 2 pi of the PFD gain Icp / 2 pi cancels
the 2 pi of the ring's 2 pi Kv / s, so neither belongs in the product. Without
it the model gives 3.97 MHz, 2.49 MHz and 60.0 degrees. The model tests hold
the -3 dB point and the margin of a hand-computed loop, which catches the
factor.
