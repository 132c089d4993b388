# Divider delay run cost 83 s of CPU

The model testbench first timed the whole divider at N = 30 from a 7.5 GHz
clock source for three output edges, with a 2 ps step. At tt that run cost
83 s, over half the testbench's budget. It now runs at N = 19, the least
modulus, with a 4 ps step, and an edge counter halts it at the third output
edge, since the free-running divider may rise once as it starts. In scratch
runs at tt, N = 19 read 74.7 ps at 2 ps and 75.6 ps at 4 ps, against 72.7 ps
at N = 30, and the 4 ps run cost 20 s.
