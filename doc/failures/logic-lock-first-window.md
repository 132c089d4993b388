# Lock detector spoiled its first window

The lock detector's windows opened with its enable at the release. The
divider was held four cycles before it, and its edge count crossed a
two-flop synchroniser, so the detector saw no edge for three enabled cycles
and marked the first window as slipped. Every cold lock flagged at exactly
1368 cycles and every stored change at 371, whatever the loop did, and the
register map's four clean windows were five.

The first window now opens at the first divider edge that the detector sees
after the release. The logic testbench checks the flag 260 cycles after the
release (the package's latency of 4 cycles and four windows of 64), within
one cycle for an edge that meets the reference, and checks that a 12% step
of the ring's frequency after lock still sets lock_lost.
