# Ring top falls under 7.5 GHz at a fifth of the estimated layout load

The area and wire-load estimate puts 280 fF on each ring node, of which
25 fF is routed wire and 255 fF the gate's fringe to the contacts, which the
transistor models leave out and the kit's extracted cells hold. Each node
touches 7927 gate fins, 5999 of them in its bank and 1920 in the next
stage, and 1920 drain fins. With the estimate added to the three ring nodes,
and to the ring output and the first divider cell's outputs at the same
multiple, the ring testbench at ss read the top frequencies in the
following table (schematic).

| multiple of the estimate | ring node load (fF) | fmax (GHz) | run |
| --- | --- | --- | --- |
| 0 | 0 | 8.490 | j1-ring-ss |
| 0.1 | 28.0 | 7.962 | wire-ring-ss-0.1 |
| 0.2 | 56.1 | 7.497 | wire-ring-ss-0.2 |
| 0.5 | 140.2 | 6.379 | wire-ring-ss-0.5 |
| 1 | 280.4 | 5.108 | wire-ring-ss-1 |

The period grows in proportion to the load, by 0.078 ns for each tenth of
the estimate, so range_high runs out at 0.199 of the estimate, about 56 fF
on each node. The routed wire alone, 0.09 of the estimate, leaves the top
near 8.0 GHz. The fringe of the gates is what the ring cannot carry.

The ring is unchanged. The fringe scales with the number of fins and the
channel capacitance with fins times length, so a bank of fewer and longer
devices would give the same band step with less fringe, and the fixed
capacitors could shrink by what the fringe adds. Neither has been run. The
estimate's fringe per fin comes from a 20 nm inverter, so a layout
extraction of one stage and its bank should set the figure first.
