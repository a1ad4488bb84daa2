###############################################################################
# Created by write_sdc
###############################################################################
current_design wake_sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 25.0000 [get_ports {CLK}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {ENABLE}]
set_input_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {ENABLE}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {RST_N}]
set_input_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {RST_N}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {EN_BIAS}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {EN_BIAS}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {EN_DISC}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {EN_DISC}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {EN_PA}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {EN_PA}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {HIT_EN}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFF_PN0_/CLK}] [get_ports {HIT_EN}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0300 [get_ports {EN_BIAS}]
set_load -pin_load 0.0300 [get_ports {EN_DISC}]
set_load -pin_load 0.0300 [get_ports {EN_PA}]
set_load -pin_load 0.0300 [get_ports {HIT_EN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {CLK}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {ENABLE}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {RST_N}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
