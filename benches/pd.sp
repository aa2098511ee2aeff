bitco supply current in power-down, with the synthesised controller on vddd
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include build/synth/bitco_ctrl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 {vdd}

* REQUESTS
* rst_n rises at 20 ns, as a chip's reset would release the controller; power-down requested, vcm
* selected, no self-test. The controller then stops its clock and sits in reset. With vddd at 0 V the
* controller and the bench's clock are off, and pgood holds the analog in power-down.
vrstn rst_n 0 pwl(0 0 20n 0 20.1n {vddd})
vpdreq pd_req 0 {vddd}
vrstreq rst_req 0 0
vselreq1 sel_req1 0 0
vselreq0 sel_req0 0 {vddd}
vstart st_start 0 0

* CLOCK
* The clock driver is the bench's, on a supply of its own, so that vddd holds only the IP's current.
vclk clk_s 0 pulse(0 {vddd} 1n 100p 100p 4.9n 10n)
vclock_sup clock_sup 0 {vddd}
xbclk clk_s 0 0 clock_sup clock_sup clk sky130_fd_sc_hd__clkbuf_4

* CONTROLLER
xctrl clk rst_n pgood pd_req rst_req sel_req1 sel_req0 st_start cmp pd rst_cf sel1 sel0 cmp_en st_sdo st_frame
+ vddd 0 bitco_ctrl

* SIGNAL INPUTS
vin_src vin_s 0 0.9
rinp vin_s vinp 100
rinn vin_s vinn 100

* DEVICE
xdut vdda vddd 0 iref vcm vinp vinn vrefp vrefn outp outn pd rst_cf sel1 sel0 clk cmp_en cmp pgood bitco
cloadp outp 0 2p
cloadn outn 0 2p

* KLU, faster than ngspice's default Sparse 1.3 here, at the same tolerances
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vcm_src, in common.spice, feeds the vcm pin through 100 Ohm; its current is the pin's.
save i(vdda) i(vddd) i(vcm_src) v(clk) v(xctrl.gclk) v(pd) v(rst_cf) v(cmp_en) v(vdda) v(vddd)
+ v(xdut.pd_a) v(xdut.rst_cf_a)
* Steps of 50 ps keep the clock edges' charge on vddd within 0.5% of a 20 ps run; 200 ps steps read 5% high.
tran 20p 200n 0 50p
wrdata current.txt i(vdda) i(vddd) i(vcm_src)
wrdata controller.txt v(clk) v(xctrl.gclk) v(pd) v(rst_cf) v(cmp_en)
wrdata analog.txt v(vdda) v(vddd) v(xdut.pd_a) v(xdut.rst_cf_a)
.endc
.end
