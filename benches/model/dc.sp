bitco_ota fit: DC transfer of the amplifier over and past its output swing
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
vpd pd_s 0 0
xbpd pd_s 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

* DEVICE
xamp vdda 0 iref vcm ginp ginn outp outn outp outn pd bitco_amp
cloadp outp 0 2p
cloadn outn 0 2p

* DC FEEDBACK
* Bench aid. 1 GOhm from each input and each output to the opposite gate: outp - outn follows
* vinn - vinp, and the gain is read from the gates.
vcen_src vcen 0 0.9
vinp_src vinp vcen pwl(0 -0.75 150 0.75)
einn vinn vcen vcen vinp 1
rfb_p outp ginn 1g
rfb_n outn ginp 1g
rin_p vinp ginn 1g
rin_n vinn ginp 1g

* SWEEP GRID
* Bench aid. A breakpoint every 250 ms, one per 2.5 mV of the ramp, so that each written point is
* a solved one; otherwise interp draws straight lines between solved points off the grid, and the
* gain at a grid point moves by about 1e-4 of a0.
vgrid grid 0 pwl(0 0 250m 0) r=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ginp) v(ginn)

* SWEEP
* A ramp of vinp_src over 150 s in place of a dc sweep from -0.75 V to 0.75 V in 2.5 mV steps. In
* the kit's compatibility mode the dc sweep does not converge from the previous point here and
* steps gmin from scratch at every point (6 min at tt); each time step starts from the last one
* instead. The outputs follow the gates within microseconds and the gates follow the inputs within
* a millisecond, so at 10 mV/s the ramp is quasi-static: one ten times slower moves swing and soft
* by under 0.1 uV and vos by under 10 pV.
option reltol=1e-6 vntol=1e-9 interp
tran 250m 150 0 250m
wrdata dc.txt v(ginp) v(ginn) v(outp) v(outn)
.endc
.end
