# ------------------------------------------------------------------------------
# nanbgr_testctl.sdc: tester clock and ports of the controller
# ------------------------------------------------------------------------------

current_design nanbgr_testctl

# Tester clock, 10 MHz at most
create_clock -name tck -period 100 [get_ports tck]
set_clock_uncertainty -setup 0.5 [get_clocks tck]
set_clock_uncertainty -hold  0.2 [get_clocks tck]

# The tester changes tdi and ten on the falling edge of tck, within 10 ns.
set_input_delay -clock tck -max 60 [get_ports {tdi ten}]
set_input_delay -clock tck -min 40 [get_ports {tdi ten}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {tck tdi ten rst_n}]

# rst_n comes from the power-on reset and falls and rises while tck is stopped.
set_input_delay -clock tck 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# tsel drives the level shifters of the test mux
set_output_delay -clock tck 20 [get_ports {tsel[*]}]
set_load 0.02 [get_ports {tsel[*]}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
