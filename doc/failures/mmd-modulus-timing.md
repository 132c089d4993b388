# Modulus change landing inside the swallow cascade

The bits p and ext change 1.0 ns after each rising edge of out, but the cells read them at different moments. A cell reads its bit when the mod signal of the next cell reaches it, so the reads of one division are spread over about 14 input periods with ext low and 30 with ext high. At 7.5 GHz this cascade overlaps the change, and at 15 GHz a modulus of 19 leaves only 0.27 ns between the change and the next edge. An event-level model of the chain (cell delays 15 to 30 ps) with one register stage in front of every bit gave mixed moduli, such as 23 for a request of 22.

The cause was twofold. The swallows of cells 2 to 5 lengthen the period after the one in which they are read, while ext adds its extra cycle of cell 4 to the current period. The fix registers p4 to p0 once on the rising edge of out and ext twice, so the word presented after edge k sets the period from edge k+2 to edge k+3 at every frequency, and the bench checks each period against that rule.
