# Two constraint errors of the first SDC

Timing the synthesised netlist one clock pair at a time, before the first
layout, showed two paths that the constraints did not mean (run flow-trial,
1_synth.odb, slow Liberty, ideal clocks).

The port list of the modulus outputs was written as p* and also caught
pfd_rst, preset and pump_en, which were then timed against div_clk with its
150 ps output delay and missed by 189 ps. The list is now p[*] and ext.

The bound of the Gray synchroniser in lock_detect named its source as the
div_gray registers. Synthesis merges the top Gray bit with the top bit of
the divider count, since both hold the same value, so that bit crossed to
gray_meta[3] as a one-cycle path between unrelated clocks and missed by
63 ps. The bound now starts from the div_clk clock and ends on the
gray_meta registers.
