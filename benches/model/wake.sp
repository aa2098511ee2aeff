bitco_ota fit: supply current of the amplifier as it wakes into unity feedback
.include header.spice
.include cells.spice
.include kit.spice
.include bitco_amp.spice
.include common.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 {vdd}

* CONTROLS
* Power-down until 200 ns, through a kit buffer as in the IP.
vpd pd_s 0 pwl(0 {vddd} 200n {vddd} 200.1n 0)
xbpd pd_s 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

* DEVICE
* Each output drives the opposite gate: unity feedback, as in the self-test's wake phase.
xamp vdda 0 iref vcm outn outp outp outn outp outn pd bitco_amp
cloadp outp 0 2p
cloadn outn 0 2p

.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) i(vdda)
* The trapezoidal rule rings on i(vdda) from one step to the next. Above 50 ps the ringing moves
* tau_wake, or keeps the current outside its 1% band at the end of the run.
tran 20p 1200n 0 50p
wrdata wake.txt v(pd) i(vdda)
.endc
.end
