bitco whole circuit with its controller: two self-tests, then a mission wake-up and sample
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include benches/controller.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 {vdd}

* CLOCK
* The clock driver is the bench's, on a supply of its own, so that vddd holds only the IP's current.
vclk clk_s 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
vclock_sup clock_sup 0 {vddd}
xbclk clk_s 0 0 clock_sup clock_sup clk sky130_fd_sc_hd__clkbuf_4

* REQUESTS
* Self-tests are asked for at 52 ns and 1002 ns from mission power-down. Each request starts the stopped
* clock and is accepted at the third gated edge, at 75 ns and 1025 ns. At 2000 ns the mission wakes with
* the signal selected, keeps rst_req until 290 ns after the wake, and moves sel to vcm at 300 ns.
vrstn rst_n 0 pwl(0 0 20n 0 20.1n {vddd})
vpdreq pd_req 0 pwl(0 {vddd} 2000n {vddd} 2000.1n 0)
vrstreq rst_req 0 pwl(0 {vddd} 2290n {vddd} 2290.1n 0)
vselreq1 sel_req1 0 0
vselreq0 sel_req0 0 pwl(0 {vddd} 1990n {vddd} 1990.1n 0 2300n 0 2300.1n {vddd})
vstart st_start 0 pwl(0 0 52n 0 52.1n {vddd} 58n {vddd} 58.1n 0 1002n 0 1002.1n {vddd} 1008n {vddd} 1008.1n 0)

* SIGNAL INPUTS
* 0.2 V differential, sampled by the mission wake-up.
vinp_src vinp_s 0 1.0
rinp vinp_s vinp 100
vinn_src vinn_s 0 0.8
rinn vinn_s vinn 100

* The operating point converges only through ngspice's transient fallback, which leaves the
* detector's and the latch's nodes a little different each time, so the alternation between analog
* and event-driven solutions never settles. noopalter takes one analog solution.
.option noopalter
.option reltol=1e-4
* KLU, faster than ngspice's default Sparse 1.3 here, at the same tolerances
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(sel1) v(sel0) v(outp) v(outn) v(st_frame) v(st_sdo) v(pd)
* Steps of up to 200 ps, since the clock's edges set breakpoints every 5 ns anyway. Against 50 ps
* steps the figures move by under 1%, about as much as a change of solver moves them.
tran 20p 2700n 0 200p
wrdata system.txt v(clk) v(sel1) v(sel0) v(outp) v(outn) v(st_frame) v(st_sdo) v(pd)
.endc
.end
