# Settling run stops at a modulator edge

The first settling run with the modulator (`frac-dev2-tt`, step ceiling
20 ps) stopped with a time step too small at 49.62 ns. The stand-in had
raised div at the start of the hold, and 0.9 ns later the modulator's output
bridge began a 25 ps edge into its inverter drivers. The steps grew from
0.3 ps to 4.8 ps along the edge and the next one failed, as in the
co-simulation testbench at steps above 2.5 ps. A ceiling of 10 ps stopped in
the same way at 41.46 ns in a probe deck, and a ceiling of 2.5 ps would make
the run about five times as long.

The testbench adds a capacitor on a node driven by a bump around mid-rail of
each bridge output and each driver output, as the stand-in does at its own
edges. Its truncation error holds the step to a few picoseconds across every
modulator edge. The same deck then ran to 60 ns at a 20 ps ceiling.
