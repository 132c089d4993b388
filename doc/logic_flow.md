# Layout flow of the control logic

## 1 Flow

The control logic (pll_ctrl with the modulator mash11) is placed and routed
by the stock OpenROAD flow scripts on the asap7 platform with the
low-threshold cells, to match the transistor models of the analog blocks.
`make flow` runs the testbench `benches/flow.py`, which calls
`flow/run.sh` with its work folder, so that every output lies under
`build/` and nothing is written into `$FLOW_HOME`. The settings are in
`flow/config.mk` and the constraints in `flow/constraint.sdc`.

Synthesis reads the SystemVerilog through the flow's own slang front end
(SYNTH_HDL_FRONTEND = slang, with the read_slang command built into Yosys)
and maps at the slow Liberty (CORNER = WC). Placement, clock tree and
routing repair both Liberty corners (CORNERS = slow fast) with a hold margin
of 20 ps and a setup margin of 10 ps, and the constraints carry a 5% derate
on cells and nets, early and late. No LVS is run, because the kit's
`make lvs` fails as installed.

The testbench then times the routed layout in OpenSTA with one corner
loaded at a time (`flow/timing.tcl`), on the parasitics that the flow
extracts. The Liberty corners are listed in the following table.

| corner | Liberty | supply | temperature | ring clocks from |
| --- | --- | --- | --- | --- |
| slow | asap7sc7p5t LVT SS | 0.63 V | 100 C | ss, 9.0 GHz top |
| fast | asap7sc7p5t LVT FF | 0.77 V | 25 C | ff, 14.36 GHz top |

## 2 Clocks

The ring and the logic share the die, so each corner's divider and cnt8
clocks come from the ring's top at that corner (band 0 and tap 8,
schematic). The flow repairs at the slow ring's clocks, and each corner is
timed at its own. The clocks are listed in the following table.

| clock | slow (ps) | fast (ps) | basis |
| --- | --- | --- | --- |
| ref_clk | 3600 | 3600 | 250 MHz with 10% margin for the reference buffer's duty-cycle error and jitter |
| div_clk | 2111 | 1323 | ring's top over modulus 19, the least that the modulator gives |
| cnt8 | 888 | 557 | ring's top over 8, reached by the table fill at band 0 and tap 8 |

Count mode (modulus 32) and lock (at most 7.5 GHz over modulus 28) give
slower divider clocks than the bound. The uncertainty is 50 ps for setup
and 20 ps for hold on ref_clk, and 30 ps and 20 ps on the ring's clocks.

## 3 Ports and crossings

The bus and the control outputs are timed against ref_clk with 1200 ps
outside the block on either side, and the bus inputs hold for 20 ps. The
modulus outputs p and ext are timed against div_clk with 150 ps for the
divider's register, which the divider output clocks. rst_n clears only the
two reset synchronisers and is a false path.

Each crossing is bounded by set_max_delay without clock latency, and its
hold check is removed. The crossings are listed in the following table.

| from | to | bound | reason |
| --- | --- | --- | --- |
| counter_window (ref_clk) | window_rise[0], window_fall[0] (cnt8) | cnt8 period | two-flop synchronisers on each edge |
| counter_clear (ref_clk) | every cnt8 flop, asynchronous clear | cnt8 period | falls as the window rises, two cnt8 edges ahead of the counts |
| count_rise, count_fall (cnt8) | count (ref_clk) | ref_clk period | counters stand still for several reference cycles at capture |
| div_clk | gray_meta (ref_clk) | div_clk period | Gray count, two-flop synchroniser |
| p, ext of the modulator (div_clk) | modulus_p_meta, modulus_ext_meta (ref_clk) | div_clk period | two-flop synchroniser, read while the divider is held |
| modulator_run (ref_clk) | modulator reset synchroniser (div_clk) | div_clk period | two-flop reset synchroniser |
| modulator_word (ref_clk) | div_clk | ref_clk period | written while the modulator is held, two reference cycles before its release |

The Gray bound starts from the clock rather than from the div_gray
registers, because synthesis merges the top Gray bit with the top count bit.

## 4 Results

The first run of the testbench (run f1) stopped at its 30-minute limit in
detailed routing, and the figures below are the flow's own after global
routing, with both Liberty corners loaded at the slow ring's clocks and
the parasitics that global routing estimates. The routed figures, timed one
corner at a time, are not yet recorded. The figures are listed in the
following table.

| figure | value |
| --- | --- |
| cells at synthesis | 29,451, 2171 of them registers |
| instances after global routing | 35,206, with 2935 hold buffers from the clock-tree step |
| cell area after global routing | 3841 um², 50% of the core |
| worst setup slack | 136 ps |
| worst hold slack | 20.3 ps, against a margin of 20 ps |
| antenna violations after global routing | 0 |
| power, slow corner | 24.5 mW |
| power, fast corner | 39.3 mW |

The power is OpenSTA's with its default activity, 0.1 toggles a clock
period on every input, propagated through the logic. Most registers of the
logic hold their value between commands, so this overstates the power in
operation.
