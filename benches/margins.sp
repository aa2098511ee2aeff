bitco stack saturation margins over the output swing, schematic only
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
* The ramped source sets vinp - 0.9 V; the bench-aid VCVS mirrors it about 0.9 V onto vinn,
* so the input common mode stays put.
vcen_src vcen 0 0.9
vinp_src vinp_s vcen pwl(0 -0.25 1 0.25)
einn vinn_s vcen vcen vinp_s 1
rinp vinp_s vinp 100
rinn vinn_s vinn 100

* DEVICE
* The analog top rebuilt from its blocks, so that the DC feedback below reaches the gates.
xamp vdda 0 iref vcm ginp ginn outp outn outp outn pd bitco_amp
xsc vdda 0 vcm vinp vinn vrefp vrefn ginp ginn outp outn rst_cf sel1 sel0 pd scnet
xlatch vddd 0 outp outn clk cmp_en cmp latch
cw_vcm vcm 0 20f
cw_cmp cmp 0 10f
cloadp outp 0 2p
cloadn outn 0 2p

* DC FEEDBACK
* Bench aid. With Cf reset open the gates have no DC path, so 1 GOhm across each Cf and each
* Cin closes the loop at DC at the capacitor ratio: outp - outn = vinn - vinp. The loop makes
* every point of the sweep a well-posed solve; the gain is read from the gates, which the
* amplifier holds at the output over its own gain.
rdc_feedback_p outp ginn 1g
rdc_feedback_n outn ginp 1g
rdc_input_p vinp ginn 1g
rdc_input_n vinn ginp 1g

* SWEEP GRID
* Bench aid. A breakpoint on every 2.5 mV of the ramp, so that each written point is a solved one
* and not a line that interp draws between two solver steps.
vgrid grid 0 pwl(0 0 5m 0) r=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ginp) v(ginn) v(outp) v(outn)
+ @m.xamp.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xamp.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xamp.xota.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xamp.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xamp.xota.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xamp.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xamp.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xamp.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xamp.xota.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xamp.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]

* SWEEP
* A ramp over 1 s in place of a dc sweep, as in the dcgain bench, because in the kit's compatibility
* mode the dc sweep steps gmin from scratch at every point. The ramp is quasi-static, and interp
* writes the 2.5 mV grid of the sweep it replaces.
* The gates move by the output over the gain, about 3 uV per point, so the solve is held
* far tighter than that.
option reltol=1e-6 vntol=1e-9 interp
tran 5m 1 0 5m
wrdata margins.txt v(ginp) v(ginn) v(outp) v(outn)
+ @m.xamp.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xamp.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xamp.xota.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xamp.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xamp.xota.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xamp.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xamp.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xamp.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xamp.xota.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xamp.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
