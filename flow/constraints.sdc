# CLOCK
create_clock -name clk -period 8.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LOADS
# Every input comes through one of the macro's input buffers (an x1 inverter last), and every output drives
# one output buffer of the periphery, whose first stage is at most an x4 inverter.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
# Inputs may change right after the rising edge, outputs leave the rest of the cycle to the periphery. The
# budgets count from the mean clock arrival at the registers once the tree is built, so the chip must take
# the clock's latency from the macro's CLK pin, with the drive above, as clock latency and as the inputs' hold.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set data_inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 2.0 $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# STROBES
# sclk, wclk, tstrobe and chg are CLK gated by an enable, and their edges are CLK's own, which the periphery
# takes as its clock. Only the enable paths through the gates keep a hold check; the setup budget above also
# stands in for the gating check, which OpenSTA infers only at gates that drive register clock pins.
set_false_path -hold -from [get_ports clk] -to [get_ports {sclk wclk tstrobe chg}]

# ASYNCHRONOUS RESET
# RST_N enters a two-stage synchronizer and may be released at any time, so it is bounded to one period and
# has no removal check.
set_max_delay 8.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
