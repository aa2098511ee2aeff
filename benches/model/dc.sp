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
vinp_src vinp vcen 0
einn vinn vcen vcen vinp 1
rfb_p outp ginn 1g
rfb_n outn ginp 1g
rin_p vinp ginn 1g
rin_n vinn ginp 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ginp) v(ginn)
option reltol=1e-6 vntol=1e-9
dc vinp_src -0.75 0.75 2.5m
wrdata dc.txt v(ginp) v(ginn) v(outp) v(outn)
.endc
.end
