# ==============================================================================
# bedsa_logic.sdc   Clock, port windows and exceptions of the logic
# ==============================================================================

set clk_period 1.0

# ------------------------------------------------------------------------------
# Clock and variation
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports {in[0]}]
set_clock_uncertainty 0.05 [get_clocks clk]

# The control window is counted on a virtual copy of CLK without uncertainty,
# because jitter on CLK moves every control with the edge and the window
# bounds their spread.
create_clock -name phase_drivers -period $clk_period

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# in = {q[15:1], gain[1:0], rst_n, clk} and out = {dvalid, dout[5:0], c[23:0]},
# with c[23] the comparator strobe. Every budget counts from CLK at in[0].

set reset_port  [get_ports {in[1]}]
set gain_ports  [get_ports {in[2] in[3]}]
set latch_ports [get_ports {in[4] in[5] in[6] in[7] in[8] in[9] in[10] in[11]
                            in[12] in[13] in[14] in[15] in[16] in[17] in[18]}]
set control_ports {}
for {set bit 0} {$bit < 24} {incr bit} {
    lappend control_ports [get_ports "out\[$bit\]"]
}
set output_ports [get_ports {out[24] out[25] out[26] out[27] out[28] out[29] out[30]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $reset_port $gain_ports $latch_ports]
set_load 0.010 [all_outputs]

# Control window
# The phase drivers add 200 ps of non-overlap between the switches of a pair,
# so the 23 controls and the strobe must leave the logic together. Each corner
# has its own window of 0.2 ns, as {earliest latest} clock-to-output in ns.
# The flow repairs against the span of both windows, and the report times each
# corner against its own with bedsa_port_windows.
set ::bedsa_window(slow) {0.735 0.935}
set ::bedsa_window(fast) {0.28 0.48}
set ::bedsa_window(all)  [list [lindex $::bedsa_window(fast) 0] [lindex $::bedsa_window(slow) 1]]

# Strobe to capture
# The driver (0.10 ns), latch decision (0.80), set-reset latch (0.10) and bridge
# (0.05) take 1.05 ns at the slow corner, so the bits reach the logic 1.05 ns
# after the latest strobe. They first move with the earliest strobe.
set ::bedsa_latch_path 1.05

proc bedsa_port_windows {corner} {
    global clk_period control_ports latch_ports
    lassign $::bedsa_window($corner) earliest latest
    set_output_delay -clock phase_drivers -max [expr {$clk_period - $latest}] $control_ports
    set_output_delay -clock phase_drivers -min [expr {-$earliest}] $control_ports
    set_input_delay  -clock clk -max [expr {$latest + $::bedsa_latch_path}] $latch_ports
    set_input_delay  -clock clk -min $earliest $latch_ports
}

bedsa_port_windows all

# Latch bits are captured at the second edge after the strobe. The capture
# registers are clocked at that edge alone, and the latches change again only
# after the next strobe, seven or more periods later, so hold is checked one
# edge before the strobe.
set_multicycle_path -setup 2 -from $latch_ports -to [get_cells {*coarse_bits* *fine_bits*}]
set_multicycle_path -hold  2 -from $latch_ports -to [get_cells {*coarse_bits* *fine_bits*}]

# The DAC registers count the coarse latches at the edge that starts slot 12,
# three periods after the coarse strobe. At their other edges the slot decode
# holds their inputs low whatever the latches show, so hold is checked one
# edge before the strobe here too.
set_multicycle_path -setup 3 -from $latch_ports -to [get_cells {sequencer.control*}]
set_multicycle_path -hold  3 -from $latch_ports -to [get_cells {sequencer.control*}]

# Host side
# The host takes DOUT at the rising edge that ends DVALID, and both come from
# registers on the output clock.
set_input_delay  -clock clk -max 0.5 [concat $reset_port $gain_ports]
set_input_delay  -clock clk -min 0.1 [concat $reset_port $gain_ports]
set_output_delay -clock clk -max 0.1 $output_ports
set_output_delay -clock clk -min 0.0 $output_ports

# RST_N is asynchronous and reaches only the two reset registers. A release
# at an edge moves the whole release by one edge, so removal is not checked.
set_false_path -hold -from $reset_port

# The output clock stays off until the blanking after reset is over, and the
# house clock next runs at slot 18, so the release reaches the output and
# blanking registers many periods before their next edge. Two are given.
set release_register [get_cells {sequencer.reset_sync[1]*}]
set slow_releases    [get_cells {*dout* *dvalid* *blank_count* *ready*}]
set_multicycle_path -setup 2 -from $release_register -to $slow_releases
set_multicycle_path -hold  1 -from $release_register -to $slow_releases

# Ready rises at the edge that starts slot 18, and the output gate first
# opens for the edge that starts slot 5, so the enable has two periods.
set_multicycle_path -setup 2 -from [get_cells {sequencer.ready*}] -to [get_cells {sequencer.output_gate*}]
set_multicycle_path -hold  1 -from [get_cells {sequencer.ready*}] -to [get_cells {sequencer.output_gate*}]

# GAIN is asynchronous to the conversion. The gain registers take it at the
# edge that starts slot 18, and a change at that edge gives either value to
# the next conversion, so hold is not checked.
set_false_path -hold -from $gain_ports

# ------------------------------------------------------------------------------
# Output code
# ------------------------------------------------------------------------------
# DOUT loads at slots 5 and 6 from bits captured at slot 2 (fine) and slot 11
# (coarse), so the ones counts and the add-one have three periods.

set code_sources [get_cells {*coarse_bits* *fine_bits*}]
set code_sinks   [get_cells {*dout*}]
set_multicycle_path -setup 3 -from $code_sources -to $code_sinks
set_multicycle_path -hold  2 -from $code_sources -to $code_sinks
