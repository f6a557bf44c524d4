# ----------------------------------------------------------------------------
# constraint.sdc    window counter on the 50 MHz bench clock
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set clock_port   [get_ports clk]
set sync_inputs  [get_ports {run win[*]}]
set async_inputs [get_ports {rst_n en sens}]
set outputs      [get_ports {code[*] valid}]
set first_stages [get_pins {reset_sync[*]*/RESET_B en_sync[0]*/D sens_sync[0]*/D}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period 20.0 $clock_port
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# The delays count from the mean clock arrival at the registers once the
# tree is built, and from the ideal clock before it.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 8.0 $sync_inputs
set_input_delay  {*}$outside -min 0.5 $sync_inputs
set_output_delay {*}$outside -max 8.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# rst_n, en and sens switch at any time against clk. Each one lands on a
# two-flop synchroniser (rst_n on the clear pins of the release pair), which
# resolves it, so the path from the port into that first stage is cut.
# An empty -to would cut every path from these ports, so a renamed
# synchroniser stops the read instead.
if {[llength $first_stages] != 4} {
    error "constraint.sdc: [llength $first_stages] first synchroniser pins found, expected 4"
}
set_input_delay  {*}$outside 0.0 $async_inputs
set_false_path -from $async_inputs -to $first_stages
