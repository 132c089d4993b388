# Parabola of three Kv counts missed the bandwidth aim

The first per-channel trim took the ring's gain at the predicted tap as the
slope of the parabola through the Kv counts at taps 0, 4 and 8, with the
nearest-centre band. On the parameter sets of runs j4-model-tt, j9-model-ss
and j9-model-ff (model, scratch study) it gave 3.20 to 4.64 MHz at its best
trim target. The ring's gain has a hump near tap 5 and falls to a third at
tap 0, which a parabola's straight slope can't follow, and at ss the channels
between bands 1 and 2 locked at tap 1, where even trim 15 left 3.20 MHz. A
band split that favours the slower band as well took the low end to 2.93 MHz,
since the parabola then read the gain high at taps 6 and 7.

The trim now takes the span at each tap as its own weighted sum of the two
halves of the Kv counts, with the weights fitted to the ring's law at the
three corners (model/gain_shape.py), and the band split keeps the faster band
only within 3/8 of the spacing from its centre. On the same sets the model
gives 3.47 to 4.18 MHz over every channel and every band that the logic can
choose.
