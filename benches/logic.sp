bitco on the amplifier model with its controller: two self-tests, then a mission wake-up and sample
* measure/logic.py fills header.spice (corner), cells.spice (scnet and latch) and amp.spice (the
* model in bitco_amp's place) for each model setting, and copies ctrl.vvp and bitco_ota.osdi.
.include header.spice
.include cells.spice
.include amp.spice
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
* As in the transistor bench of the whole circuit: self-tests at 55 ns and 1005 ns from mission
* power-down, then a mission wake-up at 2000 ns with rst_req until 2290 ns and sel on vcm from 2300 ns.
vrstn rst_n 0 pwl(0 0 20n 0 20.1n {vddd})
vpdreq pd_req 0 pwl(0 {vddd} 2000n {vddd} 2000.1n 0)
vrstreq rst_req 0 pwl(0 {vddd} 2290n {vddd} 2290.1n 0)
vselreq1 sel_req1 0 0
vselreq0 sel_req0 0 pwl(0 {vddd} 1990n {vddd} 1990.1n 0 2300n 0 2300.1n {vddd})
vstart st_start 0 pwl(0 0 52n 0 52.1n {vddd} 58n {vddd} 58.1n 0 1002n 0 1002.1n {vddd} 1008n {vddd} 1008.1n 0)

* SIGNAL INPUTS
vinp_src vinp_s 0 1.0
rinp vinp_s vinp 100
vinn_src vinn_s 0 0.8
rinn vinn_s vinn 100

.option reltol=1e-4
* KLU, faster than ngspice's default Sparse 1.3 here, at the same tolerances
.option klu

.control
pre_osdi bitco_ota.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(sel1) v(sel0) v(outp) v(outn) v(st_frame) v(st_sdo)
* Steps of up to 200 ps, as in the transistor bench of the whole circuit
tran 20p 2700n 0 200p
wrdata logic.txt v(clk) v(sel1) v(sel0) v(outp) v(outn) v(st_frame) v(st_sdo)
.endc
.end
