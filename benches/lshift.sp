bitco level shifters: edge delay into their loads in the IP
.include spice/bitco_amp.spice
.include benches/common.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 {vdd}

* INPUTS
* vddd logic from kit buffers, as the controller's outputs leave it; good from a kit buffer on vdda.
* Each input rises at 5 ns and falls at 20 ns.
vlogic logic_d 0 pwl(0 0 5n 0 5.1n {vddd} 20n {vddd} 20.1n 0)
vgood good_s 0 pwl(0 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0)
xbpd logic_d 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
xbrst logic_d 0 0 vddd vddd rst_cf sky130_fd_sc_hd__buf_2
xbsel1 logic_d 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_2
xbsel0 logic_d 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
xbgood good_s 0 0 vdda vdda good sky130_fd_sc_hd__buf_2

* SHIFTERS
* As in the IP: four from vddd into vdda, hold low as pgood holds it once good, and one from vdda
* back into vddd with hold tied low.
xls_pd vddd vdda 0 pd 0 pd_a lshift
xls_rst vddd vdda 0 rst_cf 0 rst_cf_a lshift
xls_sel1 vddd vdda 0 sel1 0 sel1_a lshift
xls_sel0 vddd vdda 0 sel0 0 sel0_a lshift
xls_good vdda vddd 0 good 0 good_d lshift

* LOADS
* The analog blocks take the shifted signals, as in the top; the core path sits in unity feedback.
xamp vdda 0 iref vcm ginp ginn outp outn outp outn pd_a bitco_amp
xsc vdda 0 vcm vcm vcm vrefp vrefn ginp ginn outp outn rst_cf_a sel1_a sel0_a pd_a scnet
cloadp outp 0 2p
cloadn outn 0 2p
* The controller's pgood input: a kit flop's reset pin, taken as one buf_1 input
xgood_in good_d 0 0 vddd vddd good_in sky130_fd_sc_hd__buf_1

* ESTIMATED WIRE LOADS
* pd runs to bias, ota and scnet; the others to one block each. Inputs come from the pins nearby.
cw_pd_a pd_a 0 30f
cw_rst_cf_a rst_cf_a 0 10f
cw_sel1_a sel1_a 0 10f
cw_sel0_a sel0_a 0 10f
cw_good_d good_d 0 10f
cw_pd pd 0 5f
cw_rst_cf rst_cf 0 5f
cw_sel1 sel1 0 5f
cw_sel0 sel0 0 5f
cw_good good 0 5f

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(vddd) v(pd) v(pd_a) v(rst_cf) v(rst_cf_a) v(sel1) v(sel1_a) v(sel0) v(sel0_a) v(good) v(good_d)
* Steps of up to 10 ps, about a fortieth of the edges measured
tran 1p 35n 0 10p
wrdata lshift.txt v(vdda) v(vddd) v(pd) v(pd_a) v(rst_cf) v(rst_cf_a) v(sel1) v(sel1_a) v(sel0) v(sel0_a) v(good) v(good_d)
.endc
.end
