# Divider stand-in moved its edges by up to a time step

The first `mmd_behav` took its output edge from the XSPICE counter through a
DAC bridge. The ADC bridge on its input registers a crossing at the first time
point after it, so each divider edge landed up to one time step (2.5 ps) late,
at random. Over the 160 ns window of the lock error one such edge reads as up
to 15 ppm. In the two runs at the typical corner, with the schematic ring
(leaf cells vco_stage, vco_bank and vco_drive) and stand-ins for every other
block, the settling run gave 11.6 ppm before the fix and 8.3 ppm after it.

The rising edge of out is now copied from the input waveform itself, gated by
a count bit clocked on the falling input edge, and delayed by a matched
lossless line, so it carries the solver's own interpolation. The divider
periods at a held vctrl now vary by less than 0.1 ps, against 0.3 ps before.
