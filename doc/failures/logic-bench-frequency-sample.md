# Settled frequency biased by the control-line ripple

After the modulus queue was in place, the change to 20.5 still read -109 ppm,
steady over the last 500 cycles. The bench averaged the ring frequency sampled
at the end of each reference period. On a fractional channel the pump drives
vctrl at every reference edge and vctrl relaxes through R1 and C1 before the
end of the period, so the samples sit below the mean. The settled frequency is
now the ring cycles between two divider edges 256 cycles apart over the time
between them, which reads within 11 ppm in every case.
