# Ring phase from the moduli disagrees with the integrated law

The first whole run of the fractional testbench at tt (run lead-frac-tt,
400 settling cycles and a 100-cycle window, with the phase-domain stand-in
for ring and divider) read a lock error of 2.311 ppm,
with the mean modulus 26.3500 against N = 26.3529 and every modulus the
modulator's. Its own cross-check then failed. The ring phase summed from the
moduli between the window's divided edges read 1.816 ppm away from the
stand-in's frequency integrated between the same edges, against a tolerance
of 1 ppm, so the testbench exited with an error and the row has no value.

The stand-in alone at a held vctrl reads a known offset within 0.03 ppm, so
the disagreement appears only with vctrl moving and the modulus changing.
Two causes were found in the waveforms of the settling run.

The check integrated the law between output edges, which come a divider
delay after the count edges where the divided phase is whole. The pump's
ripple on vctrl gives the ring a different frequency at the two ends of the
window, and that difference times the delay adds ring cycles that no
modulus holds. The check now runs between the count edges that launched
the two output edges. Run lead-frac2-tt read 0.960 ppm with this change and
the same lock error of 2.311 ppm.

The rest came from the stand-in's modulus registers.
They were clocked by the count edge through an analog-to-digital bridge, a
flip-flop and a digital-to-analog bridge of 1 ps each, and the bridge fired
only at the first time point after the crossing. For a median 4.3 ps after
each count edge (12 ps at most) the phase was integrated at the old modulus.
The following table gives the mean of ring cycles less modulus over the
periods of each modulus step in run lead-frac2-tt.

| step | periods | ring cycles less modulus |
| --- | --- | --- |
| 26 to 27 | 115 | -1.10e-3 |
| 27 to 26 | 116 | +0.97e-3 |
| 25 to 27 | 39 | -2.39e-3 |
| 27 to 25 | 39 | +2.19e-3 |
| 25 to 28 | 15 | -3.69e-3 |
| 28 to 25 | 15 | +2.90e-3 |
| 26 to 26 | 113 | -0.01e-3 |

The losses on a rising step were larger than the gains on a falling one, so
the stand-in's divided output ran about 2 ppm fast of its ring law on
average, besides a bounded phase offset that moved with the modulus. Over
a 100-cycle window this read between 1 and 4 ppm, depending on the window.

Clocking the registers 2.5 ps ahead of the count edge cut the median lag to
1.95 ps (runs lead-frac4-tt and lead-frac5-tt, in a scratch copy), but the
check then read 4.06 ppm, so the change was not kept. The testbench with
the count edges read from the divided phase and 250 settling cycles read
3.673 ppm in run lead-frac7-tt, with a lock error of 3.362 ppm.

The stand-in now counts whole ring cycles. It integrates the ring phase in
ring cycles and sets each count edge where that phase reaches the sum of the
moduli, and each count edge adds the new modulus to the sum once the
registers hold it, so no register delay enters a period. Four faults were
met on the way, each in a scratch deck of one stand-in with 19 modulus
changes. A sum integrated from a pulse of the modulus came out 1 to 3 % short,
because the bridge's ramps set no breakpoints and the steps cut their
corners, so the sum is now pulled to the held sum plus the modulus instead.
The rounded sum moved the count, the output and the step limiter abruptly
while it stepped through the modulus, and the limiter's capacitor stopped
the run with a time step too small, so a gate now holds all three during the
step. The count's converter has an undefined band around half rail, where an
undefined count held the gate at half rail and the gate held the count
there, so the count is now read with no undefined band. A B-source in the
subcircuit that divided by a braced expression of a subcircuit parameter
gave a result 1e18 times too large in a deck of its own, where a product
with the braced reciprocal was right, so the stand-in divides by no braced
expression. The scratch deck then held every period to its modulus within
6e-11 ring cycles at step ceilings of 20 and 50 ps.

With this stand-in the fractional testbench read 1.715 ppm with its check at
-0.003 ppm (run exact-frac-tt), and the integer loop testbench passed at
every corner (runs exact-loop-tt, -ss and -ff). With the count edge terms
of the step limiter dropped in the fractional run too, it read 1.649 ppm
with its check at -0.014 ppm in 802 s of CPU against 875 s (run
exact-frac-c0-tt).
