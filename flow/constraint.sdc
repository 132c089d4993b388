# ============================================================================
# constraint.sdc            clocks, ports and crossings of the control logic
# ============================================================================
# Units are the kit's: ps and fF.

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# The ring and the logic share the die, so each corner's divider and cnt8
# clocks come from the ring's top at that corner: 9.0 GHz at ss and
# 14.36 GHz at ff (band 0, tap 8, schematic). The flow itself repairs both
# corners at the slow ring's periods, and the timing bench loads one corner
# at a time with FLOW_RING_CORNER set to it.
#
# div_clk is bounded by the ring's top over modulus 19, the least that the
# modulator gives (N_int 20 less one). Count mode (modulus 32) and lock
# (at most 7.5 GHz over 28) are slower. cnt8 is the ring over 8, which the
# fill reaches at band 0 and tap 8.
#
# ref_clk is constrained 10% above 250 MHz, which covers the reference
# buffer's duty-cycle error and jitter and leaves repair some room.

if {[info exists ::env(FLOW_RING_CORNER)] && $::env(FLOW_RING_CORNER) eq "fast"} {
    set ring_top_ghz 14.36
} else {
    set ring_top_ghz 9.0
}

set ref_period 3600
set div_period [expr {floor(1000.0 * 19 / $ring_top_ghz)}]
set cnt_period [expr {floor(1000.0 * 8 / $ring_top_ghz)}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
create_clock -name cnt8    -period $cnt_period [get_ports cnt8]

# Reference jitter, and the ring's cycle jitter on its divided clocks
set_clock_uncertainty -setup 50 [get_clocks ref_clk]
set_clock_uncertainty -hold  20 [get_clocks ref_clk]
set_clock_uncertainty -setup 30 [get_clocks {div_clk cnt8}]
set_clock_uncertainty -hold  20 [get_clocks {div_clk cnt8}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# The bus master and the latches of the analog blocks are clocked by ref_clk
# elsewhere in the tile, and the outside takes a third of the constrained
# reference period on either side (1200 ps). Bus inputs hold for at least a
# flop's clock-to-output after the edge (20 ps). The modulus outputs feed the
# divider's own register, which its output (div_clk) clocks, and 150 ps
# covers that register's setup and the wire to it.

set bus_inputs  [get_ports {bus_addr* bus_wdata* bus_we}]
set ref_outputs [get_ports {bus_rdata* band* trim* tap* preset pump_en pfd_rst div_rst
                            count_mode bias_en locked irq}]
set div_outputs [get_ports {p[*] ext}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 5 [all_outputs]

set_input_delay  -clock ref_clk -max 1200 $bus_inputs
set_input_delay  -clock ref_clk -min 20   $bus_inputs
set_output_delay -clock ref_clk -max 1200 $ref_outputs
set_output_delay -clock ref_clk -min 0    $ref_outputs
set_output_delay -clock div_clk -max 150  $div_outputs
set_output_delay -clock div_clk -min 0    $div_outputs

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------
# rst_n clears only the two-flop reset synchronisers of the ref_clk and
# div_clk domains, which release it on their own clock.

set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Each crossing is bounded from launch to capture without clock latency, and
# its hold check is removed. The bound is one period of the faster clock of
# the pair, except for words that stand still for a reference cycle or more.

proc bound_crossing {from to limit} {
    set_max_delay $limit -ignore_clock_latency -from $from -to $to
    set_false_path -hold -from $from -to $to
}

# Window into the two cnt8 counters, two-flop synchronisers on each edge
bound_crossing [get_cells sequencer.counter_window*] \
               [get_cells {counter.window_rise[0]* counter.window_fall[0]*}] $cnt_period

# Counter clear, asynchronous on every cnt8 flop. It falls as the window
# rises, and the window needs two cnt8 edges to reach the counts.
bound_crossing [get_cells sequencer.counter_clear*] [get_clocks cnt8] $cnt_period

# Count sum into the reference domain, captured once both counters have
# stood still for several reference cycles
bound_crossing [get_cells {counter.count_rise* counter.count_fall*}] \
               [get_cells {counter.count[*}] $ref_period

# Divider edge count in Gray code, two-flop synchroniser
# (synthesis merges the top Gray bit with the top count bit)
bound_crossing [get_clocks div_clk] [get_cells detector.gray_meta*] $div_period

# Modulus back to the reference domain, two-flop synchroniser read only
# while the divider is held
bound_crossing [get_cells {modulator.p[* modulator.ext*}] \
               [get_cells {modulus_p_meta* modulus_ext_meta*}] $div_period

# Modulator release into its own two-flop reset synchroniser
bound_crossing [get_cells sequencer.modulator_run*] [get_cells modulator.reset_sync*] $div_period

# Channel word into the modulator. It is written one reference cycle after
# the modulator is held and two before the release.
bound_crossing [get_cells sequencer.modulator_word*] [get_clocks div_clk] $ref_period
