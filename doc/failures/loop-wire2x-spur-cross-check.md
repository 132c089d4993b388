# Spur cross-check missed with doubled wire loads

The loop testbench at tt with every local net at 0.30 fF read a reference
spur of -86.50 dBc from the ring's edges and -91.84 dBc from the vctrl
ripple and the local gain, 5.33 dB apart against the limit of 3 dB (run
w8-loop-tt-wire2x, schematic). The nominal run read -93.89 and -93.88 dBc,
0.01 dB apart (run k1-loop-tt).

The ripple on vctrl hardly moved, from 0.734 to 0.746 mV peak to peak, so
the ring's edges carry a second modulation that grows with the loads of the
small logic. The same second path stands open at ff with nominal loads
(3.11 dB, run k1-loop-ff). The detector's reset pulse, which grew from 57
to 73 ps with the doubled loads, is the first candidate, and it has not been
measured. Both readings stay more than 50 dB under the limit of -35 dBc.
