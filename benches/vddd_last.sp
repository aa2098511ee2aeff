bitco start-up with vddd last: vdda up, vddd ramps from zero with rst_n high and power-down released
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include benches/controller.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* vdda, the reference and vcm are up from the start. vddd ramps from zero over {ramp} from 100 ns,
* and rst_n follows it, tied high.
vdda vdda 0 {vdd}
vddd vddd 0 pwl(0 0 100n 0 {100n + ramp} {vddd})
vsup_ref sup_ref 0 {vdd}
vrstn rst_n 0 pwl(0 0 100n 0 {100n + ramp} {vddd})

* CLOCK
* The bench's clock runs from 5 ns on the bench's own supply, before vddd is up.
vclk clk_s 0 sin({vddd / 2} {vddd / 2} 100meg 5n 0 -90)
vclock_sup clock_sup 0 {vddd}
xbclk clk_s 0 0 clock_sup clock_sup clk sky130_fd_sc_hd__clkbuf_4

* REQUESTS
vpdreq pd_req 0 0
vrstreq rst_req 0 0
vselreq1 sel_req1 0 0
vselreq0 sel_req0 0 0
vstart st_start 0 0

* SIGNAL INPUTS
vin_src vin_s 0 0.9
rinp vin_s vinp 100
rinn vin_s vinn 100

* The detector answers within 2 us of vddd's trip, then the controller holds 25 clocks and the loop
* settles.
.csparam stop = {ramp + 3.1u}
.csparam step = {ramp / 1000}

* KLU, faster than ngspice's default Sparse 1.3 here, at the same tolerances, and device bypass,
* as in the startup bench
.option klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(pgood) v(pd) v(rst_cf) v(outp) v(outn)
tran 100p $&stop 0 $&step
wrdata startup.txt v(vddd) v(pgood) v(pd) v(rst_cf) v(outp) v(outn)
.endc
.end
