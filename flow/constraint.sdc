# gabramp sequencer, 125 MHz column clock
current_design seq

set period 8.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# pad or upstream buffer edge rate, before the tree is built and at its root after
set_clock_transition 0.15 [get_clocks clk]
set_input_transition 0.15 [get_ports clk]

# drivers and loads
set inputs [get_ports rst_n]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs

# The reset is asserted at any time, but the chip's controller releases it in step with clk, so its
# release is timed (recovery and removal) against this budget.
set_input_delay -clock clk -max [expr {0.25 * $period}] $inputs
set_input_delay -clock clk -min 0.2 $inputs

# the switch drivers of the analog blocks sit beside the sequencer
set_output_delay -clock clk -max [expr {0.25 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]
