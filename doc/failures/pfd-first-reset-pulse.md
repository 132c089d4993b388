# First comparison after the release had longer reset pulses

With rst held over the first reference period, the first comparison after the
release gave up to 2.4 aC more negative charge than the next one at tt (pfd
bench at tt, -2 ps offset), close to the bench's 3 aC limit on the change
between periods. The delay from up_n to the reset gate output was 11.6 ps in
the first comparison against 9.1 ps later (scratch transient of the bench deck
at tt). The node between the series PMOS of the reset gate starts discharged
after power-up, and this comparison is the first to charge it. The third and
fourth periods agreed within 0.01 aC.

The bench now runs four reference periods. The settling check compares the
third and fourth, the figures come from the fourth, and the first comparison
is checked on its own for sign and size.
