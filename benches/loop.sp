bitco differential loop gain at feedback factor 0.5 and 1
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 {vdd}

* CONTROLS
* Active and latch disabled. The control section sets Cf reset and the input select.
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
vin_src vin_s 0 0.9
rinp vin_s vinp 100
rinn vin_s vinn 100

* DEVICE
* The analog top rebuilt from its blocks, so that the loop can be opened at the gates.
* ginp and ginn are the network side, gate_p and gate_n the amplifier side.
xamp vdda 0 iref vcm gate_p gate_n outp outn outp outn pd bitco_amp
xsc vdda 0 vcm vinp vinn vrefp vrefn ginp ginn outp outn rst_cf sel1 sel0 pd scnet
xlatch vddd 0 outp outn clk cmp_en cmp latch
cw_vcm vcm 0 20f
cw_cmp cmp 0 10f
cloadp outp 0 2p
cloadn outn 0 2p

* PROBES
* Bench aid. Zero-valued sources for the voltage and the current injection of Tian's method;
* the n side is driven in antiphase.
vprobe_p gate_p ginp dc 0 ac 0
vprobe_n gate_n ginn dc 0 ac 0 180
iprobe_p 0 ginp dc 0 ac 0
iprobe_n 0 ginn dc 0 ac 0 180

* DC FEEDBACK
* Bench aid. With Cf reset open the gates have no DC path, so 1 GOhm across each Cf and each
* Cin sets the operating point at the capacitor ratio. Their corner lies near 160 Hz, far below
* the sweep.
rdc_feedback_p outp ginn 1g
rdc_feedback_n outn ginp 1g
rdc_input_p vinp ginn 1g
rdc_input_n vinn ginp 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(ginp) v(ginn) v(gate_p) v(gate_n) i(vprobe_p) i(vprobe_n)
op
let high = v(vddd)
set high = $&high

* BETA 0.5 THEN 1
* Feedback factor 0.5 with the signal inputs selected; 1 with Cf shorted and vcm selected.
foreach unity 0 1
  if $unity = 0
    set prefix = half
    alter vrst dc = 0
    alter vsel0 dc = 0
  else
    set prefix = unity
    alter vrst dc = $high
    alter vsel0 dc = $high
  end

  alter vprobe_p acmag = 1
  alter vprobe_n acmag = 1
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 0
  ac dec 40 1k 10g
  let vap_re = real(v(ginp))
  let vap_im = imag(v(ginp))
  let van_re = real(v(ginn))
  let van_im = imag(v(ginn))
  let vbp_re = real(v(gate_p))
  let vbp_im = imag(v(gate_p))
  let vbn_re = real(v(gate_n))
  let vbn_im = imag(v(gate_n))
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
  let vap_re = real(v(ginp))
  let vap_im = imag(v(ginp))
  let van_re = real(v(ginn))
  let van_im = imag(v(ginn))
  let vbp_re = real(v(gate_p))
  let vbp_im = imag(v(gate_p))
  let vbn_re = real(v(gate_n))
  let vbn_im = imag(v(gate_n))
  let ibp_re = -real(i(vprobe_p))
  let ibp_im = -imag(i(vprobe_p))
  let ibn_re = -real(i(vprobe_n))
  let ibn_im = -imag(i(vprobe_n))
  let inp_re = 1 - ibp_re
  let inp_im = -ibp_im
  let inn_re = -1 - ibn_re
  let inn_im = -ibn_im
  wrdata {$prefix}_i.txt vap_re vap_im van_re van_im vbp_re vbp_im vbn_re vbn_im
+ inp_re inp_im inn_re inn_im ibp_re ibp_im ibn_re ibn_im
end
.endc
.end
