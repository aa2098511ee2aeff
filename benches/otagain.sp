bitco core open-loop DC transfer, core and bias generator alone
.include build/netlist/bias.spice
.include benches/common.spice

* SUPPLIES
vdda vdda 0 {vdd}
vsup_ref sup_ref 0 {vdd}
vpd pd 0 0

* SIGNAL INPUTS
* The ramped source sets vinp - 0.9 V; the bench-aid VCVS mirrors it about 0.9 V onto vinn,
* so the input common mode stays put.
vcen_src vcen 0 0.9
vinp_src vinp_s vcen pwl(0 -0.25 1 0.25)
einn vinn_s vcen vcen vinp_s 1
rinp vinp_s vinp 100
rinn vinn_s vinn 100

* DEVICE
* The core senses its own outputs for the CMFB, as in the analog top.
xbias vdda 0 iref pd vbn_tail vbp_load vbp_cas bias
xota vdda 0 vcm ginp ginn outp outn outp outn pd vbn_tail vbp_load vbp_cas ota
cloadp outp 0 2p
cloadn outn 0 2p

* DC FEEDBACK
* Bench aid. 1 GOhm from each output to the opposite gate and from each input to the same gate
* closes the loop at DC with a gain of one: outp - outn = vinp - vinn. The gain is read from the
* gates, which the core holds at the output over its own gain.
rdc_feedback_p outp ginn 1g
rdc_feedback_n outn ginp 1g
rdc_input_p vinp ginp 1g
rdc_input_n vinn ginn 1g

* SWEEP GRID
* Bench aid. A breakpoint on every 2.5 mV of the ramp, so that each written point is a solved one
* and not a line that interp draws between two solver steps.
vgrid grid 0 pwl(0 0 5m 0) r=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ginp) v(ginn) v(outp) v(outn)

* SWEEP
* A ramp over 1 s in place of a dc sweep, as in the dcgain bench, because in the kit's compatibility
* mode the dc sweep steps gmin from scratch at every point. The ramp is quasi-static, and interp
* writes the 2.5 mV grid of the sweep it replaces.
* The gates move by the output over the gain, about 3 uV per point, so the solve is held
* far tighter than that.
option reltol=1e-6 vntol=1e-9 interp
tran 5m 1 0 5m
wrdata otagain.txt v(ginp) v(ginn) v(outp) v(outn)
.endc
.end
