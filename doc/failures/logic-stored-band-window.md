# Stored band reused where the search would not choose it

A channel change took any valid table entry whose predicted lock voltage lay
within taps 0 to 8, and of those the one whose centre count was nearest. A
band so reused can lock at the window's ends, where the ring's local gain is
half its mid-window value and the trim, fixed per band, can't follow it. The
design review found the least bandwidth over the bands that the rule accepts
at 1.93, 1.56 and 1.55 MHz (ss, tt and ff), against the 3 MHz row, and the
logic testbench passed it because it never checked the band against the
search's.

The lookup now takes a stored entry only where the search would choose its
band. It needs the two valid centre counts that bracket the channel and
splits between them as the search does, and past band 0 or band 31 that band
and its one neighbour. Every count that the search takes is stored with a
valid bit of its own. The model's bandwidth and margin rows cover every
channel with every band that the search or the lookup can choose with its
counts one off either way, and the logic testbench checks the band, trim and
tap of every lock against the model's rules.
