# Floating storage node in the held fifth cell

Runs at ff aborted with a time step too small after a few nanoseconds. Two causes were found. Bench nets driven by inverters but carrying only device capacitance stalled the solver. In cell 5, held at its ready state by a low enable, the stage 3 storage node floated through the long clock-low phases and was pushed up to 0.62 V by coupling, so the cell output and its mod output toggled although the cell was held (schematic, ff).

The fix adds weak keepers (one fin at 60 nm) to the three stage 3 storage nodes of every TSPC cell, so a stored level can no longer drift in a long phase or at a hot corner. The bench puts a wire load on every net it drives and feeds the input inverter through 100 Ohm. All corner runs then completed with trap at 50 steps per input period.
