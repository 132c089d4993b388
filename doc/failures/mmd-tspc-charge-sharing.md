# Charge sharing in the TSPC first stage

The first TSPC flops placed the clock PMOS at the vdd side of stage 1, with the data PMOS between it and the stage 1 node. When the flop output fell, the data PMOS turned on while the clock PMOS was off and dumped the charge of the node between them into stage 1, which rose to 0.25 V. That level half opened the stage 2 evaluation device, which discharged the precharged node during the long clock-high phases, and the second cell divided by 1 with a 5 GHz input (schematic, tt, with wire loads).

The fix moves the clock PMOS next to the stage 1 node in all three flops, so the shared node is isolated from stage 1 while the clock is high.
