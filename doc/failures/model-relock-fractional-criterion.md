# Relock never settled on fractional channels

The first relock criterion took the ring's average frequency over each
reference period and asked for 100 ppm from then on. On a fractional channel
the modulator alone moves that average by 261 ppm at N = 20.5 and 414 ppm at
N = 27.371 in lock, at the typical corner of a provisional parameter set, so
the criterion was never met and relock read as infinite. The criterion now
takes the ring's cycles in each reference period less those of a locked run
on the same channel with the same modulus sequence, so the modulator's own
wander cancels and only the settling remains. On integer channels the
locked run is exactly N cycles a period, so the figure is unchanged there.
