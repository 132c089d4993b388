# Ring law measured 330 ppm fast behind the vset buffer's resistance

The first all-transistor run started in lock drifted 3.7 ps in its ten
cycles, and the model, started from the same state, disagreed with the ten
cycles after the reference step by 261% of their correction (run
a1-loop-tt). Cycle by cycle the transistor ring ran 330 ppm slower than the
law run's ring at the same mean vctrl, from the second cycle to the last.

The law, scan and divider runs drove vctrl through 100 ohm alone. The ring's
footer gates then leave 5.4 mV of ripple at the ring's own frequency on
vctrl, which runs the ring faster than on the filter's C2 in the loop, where
the ripple is 0.25 mV. Two rings side by side at 0.3412 V and tt, one with
C2 on vctrl, ran at 7.50003 and 7.49754 GHz (scratch run exp3).

The loop testbench's ring runs now carry the filter's C2, read from the leaf
netlist, on vctrl. The model testbench's ring sweeps and the ring testbench
still drive vctrl through 100 ohm alone, because the model's tap sweep steps
vctrl every few ring periods, so their ring reads about 330 ppm fast at a
given vctrl at tt, about 0.5 mV of lock voltage.
