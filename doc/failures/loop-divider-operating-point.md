# No operating point with the transistor divider

When the transistor divider (spice/mmd.sp) first joined the ring scan, ngspice
found no operating point for the scan deck. Dynamic and true gmin stepping and
source stepping all failed, and the transient fallback stopped with a time
step too small. The divider's own testbench starts with uic for the same
reason. The ring scan and the divider run now start with uic when the divider
is transistors, from the set ring nodes and every other node at zero. The loop
decks still start from an operating point, which is not yet fixed for the
whole transistor loop of the lock run.
