# Band counter counted the start as an edge

After the change to uic, every band failed the settling check at tt and ss
(scratch runs sw_tt and sw_ss in ring-scratch). The ring started with out
high, while the counter's input bridge took its first state from zero volts,
so the counter saw a rising edge at the start. Each band change then came
one edge early, and the second measured period held the next band change.

The ring now starts with out low (ring1 and ring3 high, ring2 low), and the
periods next to each band change in a scratch run at tt fell where the
testbench expects them.
