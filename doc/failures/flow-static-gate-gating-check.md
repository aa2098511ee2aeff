# Flow timed the static clock gate's enable as a synchronous gating check

The first flow run with the static gate (`bash flow/run.sh build/flow`) had no routing, DRC or
antenna violation and 0.34 ns of setup slack, but -3.96 ns of hold slack: OpenSTA inferred a
clock-gating check on the gate (sky130_fd_sc_hd__and2_1), which asks its enable to move only while
clk is low, and pd_req, launched 0.2 ns after the rising edge, moves it while clk is high (-2.24 ns
at the slow corner, -3.96 ns at the fast one). The repair step had already put a delay cell on pd_req
to chase it.

Cause: the gate is asynchronous by design. pd_req, st_start, rst_n and pgood open and close it at any
phase of clk, and a short first pulse or a clipped last one is expected. The controller sits in
reset while the enable is low and leaves it through the two-flop release synchroniser, whose
recovery and removal checks against the state flops stay timed.

Fix: flow/constraint.sdc disables the inferred gating check on that one cell
(set_disable_inferred_clock_gating). The RTL benches carry the check instead: tb/bitco_ctrl_tb.sv
moves pd_req and st_start through sixteen phases of clk and fails if a short pulse reaches a state
flop or a clipped one leaves the controller out of reset. The flow then reports 0.342 ns of setup
and 0.101 ns of hold, with no violation.
