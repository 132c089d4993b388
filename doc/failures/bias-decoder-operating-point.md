# Operating point with en low failed at the fast corner

The first tap decoder used a NAND4 and an inverter for each tap and a
transmission gate on each ladder node. At ff, 0.735 V and -40 C, the
operating point with en low failed in gmin and source stepping with every
node NaN. Removing any one of a dozen unrelated devices let it converge, so
the failure is numerical, and the stacked NAND nodes, which float whenever
their top device is off, were the likely cause.

The decoder was replaced by a binary tree of transmission gates driven by
the tap bits and their complements. Every node of the tree is driven
through one conducting path for any code, and the tree needs 40 devices
instead of 110. The operating point then converged at ff.
