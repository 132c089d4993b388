# Relock and cold lock timed without the logic's own cycles

The model counted relock from the final preset and cold lock from the bias
wait, with some of the logic's steps summed by hand. The logic released a
stored change 52 to 53 cycles after the register write, about 36 more than
the model counted, and a cold lock 37 cycles later than the model. The
model also relocked only from the old channel's lock voltage, and left the
ring's phase at the release to rounding, which moved a result by 16 ns.

The logic package now holds every count from the write to the release, and
the model sums them. The logic testbench checks each sum against the logic's
own release in every case that locks, and the lock flag against the release
plus the detector's latency and four windows. The model starts each relock
from both ends of the window, with the release just after and just before a
ring edge, and prints the lock flag's time from the write. The lookup itself
went from 33 cycles to 2, since the table's centre counts are compared at
once.
