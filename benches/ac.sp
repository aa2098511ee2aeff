bitco open-loop gain with the feedback network and the latch as load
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
vinp_src vinp_s 0 0.9 ac 0.5
vinn_src vinn_s 0 0.9 ac 0.5 180
rinp vinp_s vinp 100
rinn vinn_s vinn 100

* DEVICE
* The analog top rebuilt from its blocks, so that the DC feedback below reaches the gates.
* The open-loop gain is taken as the output over the gate voltage in the closed loop, with
* every load in place.
xamp vdda 0 iref vcm ginp ginn outp outn outp outn pd bitco_amp
xsc vdda 0 vcm vinp vinn vrefp vrefn ginp ginn outp outn rst_cf sel1 sel0 pd scnet
xlatch vddd 0 outp outn clk cmp_en cmp latch
cw_vcm vcm 0 20f
cw_cmp cmp 0 10f
cloadp outp 0 2p
cloadn outn 0 2p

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
save v(outp) v(outn) v(ginp) v(ginn)
ac dec 40 1k 10g
let output = v(outp) - v(outn)
let gate = v(ginp) - v(ginn)
let vod_re = real(output)
let vod_im = imag(output)
let vgd_re = real(gate)
let vgd_im = imag(gate)
wrdata ac.txt vod_re vod_im vgd_re vgd_im
.endc
.end
