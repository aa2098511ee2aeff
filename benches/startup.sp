bitco start-up: supplies ramp from zero with power-down released, rst_req low
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include benches/controller.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* Both supplies and the reference's own supply ramp over {ramp}; vcm and the test levels are there from
* zero. A power-on reset holds rst_n low until the ramp has ended.
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vsup_ref sup_ref 0 pwl(0 0 {ramp} {vdd})
vrstn rst_n 0 pwl(0 0 {ramp + 20n} 0 {ramp + 20.1n} {vddd})

* CLOCK START
* The controller sits in reset through the ramp, so the clock starts at its end. A clock during
* the ramp would only cost run time.
.param clock_start = {ramp + 5n}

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

.csparam stop = {ramp + 1.5u}
* Steps of up to a thousandth of the ramp, so that each step moves the supplies by 2 mV at most (1 ns
* on the 1 us ramp, 100 ns on the 100 us one). Past the ramp the clock's edges set the step.
.csparam step = {ramp / 1000}

* KLU, faster than ngspice's default Sparse 1.3 here, at the same tolerances
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 100p $&stop 0 $&step
wrdata startup.txt v(outp) v(outn)
.endc
.end
