bitco_ota fit: open-loop AC of the amplifier with 2 pF and 4 pF on each output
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
* Bench aid. 1 GOhm from each output to the opposite gate and from each gate to vcm holds the
* operating point; the gain is read from the gates, so what leaks back through them does not count.
rfb_p outp ginn 1g
rfb_n outn ginp 1g
rcm_p vcm ginp 1g
rcm_n vcm ginn 1g

* DRIVE
* Bench aid. Antiphase sources through 10 nF; their current gives the gates' capacitance.
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
ccouple_p drive_p ginp 10n
ccouple_n drive_n ginn 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ginp) v(ginn) i(vdrive_p)
foreach load 2p 4p
  alter cloadp = $load
  alter cloadn = $load
  ac dec 40 10 10g
  let vod_re = real(v(outp) - v(outn))
  let vod_im = imag(v(outp) - v(outn))
  let vid_re = real(v(ginp) - v(ginn))
  let vid_im = imag(v(ginp) - v(ginn))
  let vgp_re = real(v(ginp))
  let vgp_im = imag(v(ginp))
  let igp_re = -real(i(vdrive_p))
  let igp_im = -imag(i(vdrive_p))
  wrdata ac_{$load}.txt vod_re vod_im vid_re vid_im vgp_re vgp_im igp_re igp_im
end
.endc
.end
