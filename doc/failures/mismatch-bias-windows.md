# Bias windows missed under threshold offsets

The mismatch testbench judges each seed's bias on four windows: its start
from zero, the loop gain that the pump reference and the counted spans
set, each tap against the line through the counted taps, and the pump's
compliance over the shifted window. With a threshold offset of 15 mV sigma
on every transistor, 18 of the 20 seeds failed at tt, 16 at ss and 18 at
ff (runs c4-mm-tt, -ss and -ff, schematic).

The loop gain decides almost all of them. The pump reference ranged from
0.39 to 2.75 times its value without offsets at tt, and the half spans
between the counted taps from -57% to +61%, so the bandwidth after trim
left 3 to 5 MHz at 17 seeds at tt and 16 at ss. The causes are those of the
note "Pump reference and vset spread under threshold offsets": the
reference's two 36-fin sources in weak inversion and the vset buffer's two
input pairs, whose offsets do not cancel between the upper and lower
taps. The buffer also oscillated at seeds 5, 12, 14, 15 and 17 at tt, by
54 to 175 mV about the trend of vset, as that note recorded, and seed 8
swung by 28.5 mV. At ff it swung at seeds 5, 8, 12, 14, 15 and 17, by 128
to 268 mV. Seed 8 set tap 1 83 mV off the line through taps 0 and 4 at tt
and 17.5 mV off at ss, seed 17 set tap 3 21.3 mV off at tt, and seeds 16
and 17 at ss moved the pump current by 2.18% and 2.01% over their window.
At seed 12 the start-up device stayed on at tt and at ff, as the note
"Start-up device left on at one seed" gives.

The pump's own mirrors add to the loop gain's spread, which the windows
leave to the pump. At the trim that each seed's counted span gives, up
and down differed by -96% to +83% of their mean at tt, and the detector's
static offset from its pulses and these currents reached 101 ps.

The circuit is unchanged, so both mismatch rows stay pending. The
attempts on a trial copy that the note on the reference spread gives
(unit-array mirrors and a single-loop buffer) have not been run through
this testbench.
