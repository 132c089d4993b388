# Stand-in modulus changed after its count edge

The stand-in takes a new modulus from its registers at each count edge, and
the phase runs at the old rate until the change arrives. In the first
version, only the edges of the divided output had a step limiter, so steps of
40 ps crossed the count edge and the new modulus arrived about 33 ps late. In
the stand-in test of the modulus pipeline the period before a change from 30
to 31 came out 0.3 ps short, and the one before a change to 33 came out
1.3 ps short (tests/test_standin.py).

The limiter now also holds the step near a picosecond across each count edge.
The new modulus then arrives about 3 ps after the edge, through the XSPICE
register and bridge delays, and the period before a change is within 0.25 ps.
