current_design bitco_ctrl

# CLOCK
# 100 MHz from the chip; 150 ps of setup uncertainty for its jitter, 50 ps for hold
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.15 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# CLOCK ENTRY
# The static gate opens and closes at any phase of clk by design: pd_req, st_start, rst_n and pgood
# move its enable while clk is high, which shortens the first pulse or clips the last. The controller
# sits in reset whenever the enable is low and leaves it through its release synchroniser, so no such
# pulse reaches a state flop, and the check that the enable move only while clk is low does not apply.
set_disable_inferred_clock_gating [get_cells clock_gate]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORT ELECTRICS
# Inputs come through the chip's buffers, pgood through the IP's own; outputs drive a route and the
# IP's kit buffers.
set register_inputs [get_ports {rst_n pd_req rst_req sel_req[*] st_start}]
set async_inputs [get_ports pgood]
set latch_input [get_ports cmp]
set analog_outputs [get_ports {pd rst_cf sel[*] cmp_en}]
set register_outputs [get_ports {st_sdo st_frame}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_load 0.02 [all_outputs]

# PORT BUDGETS
# Counted from the mean clock arrival at the registers, so that they follow the built tree.
# rst_n and the requests leave the chip's control registers on this clock: 0.5 ns of clock-to-output
# at the slow corner and up to 2.5 ns of route and buffers to the IP. The fastest is a near register
# at the fast corner, 0.2 ns.
# cmp comes from the IP's latch, clocked by the same edge: up to 2 ns of decision at the slow corner
# and 1 ns back, and never sooner than 0.3 ns, the latch's clock gate and regeneration at the fast corner.
# pd, rst_cf and sel set the IP's switches and bias, and cmp_en opens its latch's clock gate: each
# must settle within half a period, through the route and the IP's kit buffers. The IP holds none
# of them in a register, so there is no hold limit.
# st_sdo and st_frame go to the chip's test-port registers: the requests' route budget, their setup
# and 0.1 ns of hold.
# pgood comes from the IP's supply detector at any time: it resets the controller without a clock,
# and the release synchroniser takes its rise, so no path from it has a budget.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 3.0 $register_inputs
set_input_delay {*}$outside -min 0.2 $register_inputs
set_input_delay {*}$outside -max 3.0 $latch_input
set_input_delay {*}$outside -min 0.3 $latch_input
set_input_delay {*}$outside 0.0 $async_inputs
set_false_path -from $async_inputs
set_output_delay {*}$outside -max 5.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
set_output_delay {*}$outside -max 4.0 $register_outputs
set_output_delay {*}$outside -min -0.1 $register_outputs
