# Logic bench loses divider edges at the end of a period

The first cold lock at 6.25 GHz ran the search and the Kv count, released the
loop and settled to 6.24999 GHz, yet lock_detect never declared lock and the
sequence stopped on lock_timeout. Once locked, the divider's edges fall within
a few picoseconds of the reference edge. The bench placed the rise of an edge
in the last nanosecond of a period and its fall at the same picosecond, so the
simulator saw no rising edge on div_clk. A fall that does not fit in the
period is now carried into the next one.
