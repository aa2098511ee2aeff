bitco_ota fit: slewing of the amplifier under a 0.5 V differential step at the gates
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
* Bench aid, as in the AC fit. Its time constant is seconds, so the step runs open loop.
rfb_p outp ginn 1g
rfb_n outn ginp 1g
rcm_p vcm ginp 1g
rcm_n vcm ginn 1g

* STEP
* Bench aid. +-0.25 V through 10 nF at 50 ns with 100 ps edges: the pair switches fully over.
vstep_p drive_p 0 pwl(0 0 50n 0 50.1n 0.25)
vstep_n drive_n 0 pwl(0 0 50n 0 50.1n -0.25)
ccouple_p drive_p ginp 10n
ccouple_n drive_n ginn 10n

.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(drive_p)
* The slope is read over the straight middle of the slew; steps of up to 100 ps give islew within
* 1e-5 of 20 ps ones.
tran 10p 200n 0 100p
wrdata slew.txt v(drive_p) v(outp) v(outn)
.endc
.end
