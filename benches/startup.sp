bitco start-up: vdda ramps from zero with vddd up, the controller running and power-down released
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include benches/controller.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* vddd is up and rst_n high from the start. vdda and the reference's own supply ramp from zero over
* {ramp}; vcm and the test levels are there from zero.
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 pwl(0 0 {ramp} {vdd})
vrstn rst_n 0 {vddd}

* CLOCK
* On the 1 us ramp the clock runs from 5 ns. On slower ramps it starts where vdda passes clock_v,
* 50 mV below the lowest falling pgood trip of the three corners (1.351 V, tt), where pgood holds the
* controller in reset, to keep the run short. The sine into the kit buffer gives the buffer's own
* edges without a breakpoint at each of them, which halves the run time against a pulse source.
.param clock_v = 1.3
.param clock_start = {ramp > 10u ? ramp * clock_v / vdd : 5n}
vclk clk_s 0 sin({vddd / 2} {vddd / 2} 100meg {clock_start} 0 -90)
vclock_sup clock_sup 0 {vddd}
xbclk clk_s 0 0 clock_sup clock_sup clk sky130_fd_sc_hd__clkbuf_4

* REQUESTS
* Mission mode with the signal selected: no power-down, no reset, no self-test.
vpdreq pd_req 0 0
vrstreq rst_req 0 0
vselreq1 sel_req1 0 0
vselreq0 sel_req0 0 0
vstart st_start 0 0

* SIGNAL INPUTS
vin_src vin_s 0 0.9
rinp vin_s vinp 100
rinn vin_s vinn 100

* The detector answers within 2 us of its trip, then the controller holds 25 clocks and the loop
* settles. On the slow ramp all of that is over well before the ramp ends.
.csparam stop = {ramp > 10u ? ramp + 1u : ramp + 3u}
* Steps of up to a thousandth of the ramp, so that each step moves vdda by 2 mV at most (1 ns on the
* 1 us ramp, 100 ns on the 100 us one). Once the clock runs its edges set the step.
.csparam step = {ramp / 1000}

* KLU, faster than ngspice's default Sparse 1.3 here, at the same tolerances. Device bypass nearly
* halves the clocked run: at ff_hot on the 1 us ramp the common-mode error reads 2.828 mV with it and
* 2.819 mV without (75 s against 134 s).
.option klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(pgood) v(pd) v(rst_cf) v(outp) v(outn)
tran 100p $&stop 0 $&step
wrdata startup.txt v(vdda) v(pgood) v(pd) v(rst_cf) v(outp) v(outn)
.endc
.end
