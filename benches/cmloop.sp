bitco common-mode loop gain at zero, +-0.4 V and +-0.8 V differential output
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 {vdd}

* CONTROLS
* Active, Cf reset open, signal selected, latch disabled.
vpd pd_s 0 0
vrst rst_s 0 0
vsel1 sel1_s 0 0
vsel0 sel0_s 0 0
vclk clk_s 0 0
ven en_s 0 0
xbpd pd_s 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vddd vddd rst_cf sky130_fd_sc_hd__buf_2
xbsel1 sel1_s 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_2
xbsel0 sel0_s 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
xbclk clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
xben en_s 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2

* SIGNAL INPUTS
* The control section sets their DC levels, which place the differential output.
vinp_src vinp_s 0 0.9
vinn_src vinn_s 0 0.9
rinp vinp_s vinp 100
rinn vinn_s vinn 100

* DEVICE
* The amplifier with its CMFB sense pins apart from its outputs: outp and outn are the loop's
* network side, sense_p and sense_n the amplifier side.
xamp vdda 0 iref vcm ginp ginn outp outn sense_p sense_n pd bitco_amp
xsc vdda 0 vcm vinp vinn vrefp vrefn ginp ginn outp outn rst_cf sel1 sel0 pd scnet
xlatch vddd 0 outp outn clk cmp_en cmp latch
cw_vcm vcm 0 20f
cw_cmp cmp 0 10f
cloadp outp 0 2p
cloadn outn 0 2p

* PROBES
* Bench aid. Zero-valued sources for the voltage and the current injection of Tian's method,
* both sides in phase, so that only the common mode is driven.
vprobe_p sense_p outp dc 0 ac 0
vprobe_n sense_n outn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* DC FEEDBACK
* Bench aid. With Cf reset open the gates have no DC path, so 1 GOhm across each Cf and each
* Cin sets the operating point at the capacitor ratio: outp - outn = vinn - vinp. Their corner
* lies near 160 Hz, far below the sweep.
rdc_feedback_p outp ginn 1g
rdc_feedback_n outn ginp 1g
rdc_input_p vinp ginn 1g
rdc_input_n vinn ginp 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sense_p) v(sense_n) i(vprobe_p) i(vprobe_n)

* OPERATING POINTS
* Differential output 0 (prefix cm0), the swing edges of the dc_gain row at +-0.4 V (outputs
* at 0.7 and 1.1 V; cm_p04, cm_m04) and +-0.8 V (cm_p08, cm_m08), where the sense pairs run
* out of range.
foreach point 0 1 2 3 4
  if $point = 0
    set prefix = cm0
    let vod_target = 0
  end
  if $point = 1
    set prefix = cm_p04
    let vod_target = 0.4
  end
  if $point = 2
    set prefix = cm_m04
    let vod_target = -0.4
  end
  if $point = 3
    set prefix = cm_p08
    let vod_target = 0.8
  end
  if $point = 4
    set prefix = cm_m08
    let vod_target = -0.8
  end
  let vinp_dc = 0.9 - vod_target / 2
  let vinn_dc = 0.9 + vod_target / 2
  alter vinp_src dc = $&vinp_dc
  alter vinn_src dc = $&vinn_dc

  op
  let vod = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn)) / 2
  wrdata {$prefix}_op.txt vod vocm

  alter vprobe_p acmag = 1
  alter vprobe_n acmag = 1
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 0
  ac dec 40 1k 10g
  let vap_re = real(v(outp))
  let vap_im = imag(v(outp))
  let van_re = real(v(outn))
  let van_im = imag(v(outn))
  let vbp_re = real(v(sense_p))
  let vbp_im = imag(v(sense_p))
  let vbn_re = real(v(sense_n))
  let vbn_im = imag(v(sense_n))
  let ibp_re = -real(i(vprobe_p))
  let ibp_im = -imag(i(vprobe_p))
  let ibn_re = -real(i(vprobe_n))
  let ibn_im = -imag(i(vprobe_n))
  let inp_re = -ibp_re
  let inp_im = -ibp_im
  let inn_re = -ibn_re
  let inn_im = -ibn_im
  wrdata {$prefix}_v.txt vap_re vap_im van_re van_im vbp_re vbp_im vbn_re vbn_im
+ inp_re inp_im inn_re inn_im ibp_re ibp_im ibn_re ibn_im

  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0
  alter iprobe_p acmag = 1
  alter iprobe_n acmag = 1
  ac dec 40 1k 10g
  let vap_re = real(v(outp))
  let vap_im = imag(v(outp))
  let van_re = real(v(outn))
  let van_im = imag(v(outn))
  let vbp_re = real(v(sense_p))
  let vbp_im = imag(v(sense_p))
  let vbn_re = real(v(sense_n))
  let vbn_im = imag(v(sense_n))
  let ibp_re = -real(i(vprobe_p))
  let ibp_im = -imag(i(vprobe_p))
  let ibn_re = -real(i(vprobe_n))
  let ibn_im = -imag(i(vprobe_n))
  let inp_re = 1 - ibp_re
  let inp_im = -ibp_im
  let inn_re = 1 - ibn_re
  let inn_im = -ibn_im
  wrdata {$prefix}_i.txt vap_re vap_im van_re van_im vbp_re vbp_im vbn_re vbn_im
+ inp_re inp_im inn_re inn_im ibp_re ibp_im ibn_re ibn_im
end
.endc
.end
