# Pump runs stopped at ff with a 20 ps step ceiling

The pump testbench was tried with step ceilings of 15 to 50 ps in place of
2 ps. At tt a 20 ps ceiling gave the row figures of the 2 ps run to the last
printed digit, 1.32538% of up against down current and 0.675978% of change
over the window, in 45.4 s of CPU time against 415.0 s (runs c2-pump-20ps-tt
and c2-pump-2ps-tt, schematic). At ff the same ceiling stopped the three runs
at 0.64 of vdd and the run with the pump off 132 ps into the supply ramp,
with "Timestep too small" at the clock inverter's node clk_n, so the
testbench gave no figures (run c2-pump-ff). A 15 ps ceiling stopped the same
runs at ff (run c2-pump-15ps-ff), and 40 and 50 ps stopped every run at tt
(runs c2-pump-40ps-tt and c2-pump-50ps-tt).

At these ceilings the clock inverters ring from step to step under the
trapezoidal rule after the supply ramp. Whether a run stops depends on the
runs before it, because the same run at ff went through when it was run
alone and failed when it followed two other runs (scratch decks of the
testbench at ff, 20 ps). A ceiling that runs once is therefore no proof.

The testbench now uses a 10 ps ceiling. It runs at tt, ss and ff and at the
crossings ff_hot_low and ff_rc_high (runs c2-pump-10ps-tt, -ss, -ff,
-ff-hot-low and -ff-rc-high). At tt the change over the window reads
0.676066% against 0.675978% at 2 ps, because the up current at trim 0 and
half of vdd reads 11.25334 uA against 11.25333 uA, one count in the seventh
digit of the measurement. Every other row figure is unchanged. The
testbench then takes 100.3 s of CPU time at tt on a host loaded with other
runs.
