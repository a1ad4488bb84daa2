# Wake-up sequencer constraints

# The port budgets below count from the mean clock arrival at the
# registers once the tree is built, and from the CLK port before it.
source /opt/signoff/sdc.tcl

# clock from the bench, 40 MHz
set period 25.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# derate by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [get_ports {ENABLE RST_N}]
set outputs [get_ports {EN_BIAS EN_PA EN_DISC HIT_EN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports CLK]
set_load 0.03 $outputs

# ENABLE and RST_N are timed as if their driver launched them on CLK.
# Both pass a two-flop synchroniser here, so the budget only bounds the wire.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# The enables drive switch gates across the channel. The analog blocks
# settle for hundreds of nanoseconds after each one, so the wire and the
# gates get a fifth of the period.
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
