# First divider cell stops latching at slow and hot with resistors 20% low

At ss, 0.665 V and 125 C with every resistor and capacitor 20% low, a
corner crossing outside the rows' three corners, the divider gave no output
edge after any of its 14 releases at 7.5 GHz (run cross-div-ss-rc-low,
schematic). On the ring at 8.49 GHz it counted every odd modulus one input
period short, 8 wrong periods of 15. The testbench counted 72 wrong periods
and then stopped on its release check, so the rows divider, divider_wire2x
and divider_release read not measured. The ring testbench met its rows
there, because it checks the first cell dividing by 2 with swallow held
low (run cross-ring-ss-rc-low).

A scratch copy of the release run with two releases and written waveforms
showed the cause in the first cell (runs probe2-div, ss and ss_rc_low,
schematic). The clock stage still switched at every input edge at the
crossing. The master latch's outputs moved by only −0.16 to +0.04 V against
each other, where they swing ±0.25 V at ss, and f1 followed the clock at
the input rate in place of half of it. The swallow latch held x at 0.42 V
and xb at 0.66 V through the whole run. The latches no longer regenerate,
since the hold pairs' gain falls with the load resistors and with the
devices' slow, hot transconductance, and it falls below one at this
crossing.

The tail current is not the cause. With Ncml_src at 10, 14 and 20 fins
(ncml at 0.47, 0.52 and 0.56 V) the same scratch run gave no output edge
at the crossing (run probe-div-ss_rc_low). The pump reference tail studied
for fast and cold with resistors 20% high holds the swing but not the gain,
so it does not cover this crossing (run mend-div-ss_rc_low).

No mend was found. A latch with more hold gain, from larger hold pairs or
larger loads with the tail scaled to keep the swing, is the candidate, and
it has to keep the first cell's speed at ff with resistors 20% high, where
the ring reaches 13.8 GHz. The crossing stays listed.
