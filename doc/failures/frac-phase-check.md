# Ring phase from the moduli disagrees with the integrated law

The first whole run of the fractional testbench at tt (run lead-frac-tt,
400 settling cycles and a 100-cycle window, with the phase-domain stand-in
for ring and divider) read a lock error of 2.311 ppm,
with the mean modulus 26.3500 against N = 26.3529 and every modulus the
modulator's. Its own cross-check then failed. The ring phase summed from the
moduli between the window's divided edges read 1.816 ppm away from the
stand-in's frequency integrated between the same edges, against a tolerance
of 1 ppm, so the testbench exited with an error and the row has no value.

The cause is not found yet. The stand-in alone at a held vctrl reads a known
offset within 0.03 ppm, so the disagreement appears only with vctrl moving
and the modulus changing. The tolerance stays at 1 ppm until the cause is
known.
