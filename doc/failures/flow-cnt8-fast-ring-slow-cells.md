# cnt8 counter timed against the fast ring with slow cells

The first constraints took cnt8 and div_clk from the ring's top at ff
(14.36 GHz at band 0 and tap 8, schematic), 550 ps and 1300 ps, at both
Liberty corners of the flow. Timed with ideal clocks on the synthesised
netlist at the slow Liberty (0.63 V, 100 C), the carry chain of the 12-bit
rising-edge counter in freq_counter missed 550 ps by 54 ps, while the
modulator's two 16-bit accumulators met 1300 ps by 80 ps (run flow-trial,
1_synth.odb). Slow cells never see the fast ring, because the ring and the
logic share the die, so the check was wrong rather than the logic.

The constraints now take each corner's divider and cnt8 clocks from the
ring's top at that corner: 9.0 GHz at ss (div_clk 2111 ps, cnt8 888 ps) and
14.36 GHz at ff (1323 ps and 557 ps). The timing bench loads one corner at a
time with its own clocks, and the flow repairs both corners at the slow
ring's clocks. The slow Liberty lies below the specification's slow corner
(0.665 V, 125 C), so pairing it with the ss ring is pessimistic.
