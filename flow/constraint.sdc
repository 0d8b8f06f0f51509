# weapex_logic constraints, 100 kHz CLK from the bench

current_design weapex_logic

set period 10000.0
set async_bound 10.0

# clock
create_clock -name CLK -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.1 [get_clocks CLK]

# Reading this file again after the tree is built would leave CLK ideal,
# so the flow's repair after CTS sets clock_tree_built first.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CLK]
}

# drivers and loads
set inputs [get_ports {rst_n test clr adapt}]
set decision [get_ports above]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat [get_ports clk] $inputs $decision]
set_load 0.01 $outputs

# outputs
# The analog switches behind the outputs have no clock, so each output gets
# a 2 ns budget after CLK to keep the switches close to the edge.
set_output_delay -clock CLK -max 2.0 $outputs
set_output_delay -clock CLK -min 0.0 $outputs

# comparator decision
# The comparator decides on the rising edge of CLK and its latch turns over
# some tens of ns later, so ABOVE is sampled a whole period after it is launched.
set_input_delay -clock CLK -max 100.0 $decision
set_input_delay -clock CLK -min 5.0 $decision

# gated comparator clock
# It clocks the analog latch directly, which times itself against CLK.
set_false_path -to [get_ports comparator_clock]

# asynchronous inputs
# A zero delay against CLK only makes them startpoints for the bounds below.
set_input_delay -clock CLK -max 0.0 $inputs
set_input_delay -clock CLK -min 0.0 $inputs

# TEST and ADAPT end at synchronisers, RST_N releases through a synchroniser
# in each part and asserts ARST and CLRD directly, and CLR reaches CLRD through
# gates only. None is launched by CLK, so each path is held to a 10 ns bound
# on its own delay instead.
set_max_delay $async_bound -ignore_clock_latency -from $inputs

# The same inputs have no hold or removal check, since no edge launches them.
set_false_path -hold -from $inputs
