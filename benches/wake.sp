bitco wake-up from power-down into unity feedback
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 {vdd}

* SEQUENCE
* Power-down until 200 ns, then release with Cf shorted and vcm selected, as the controller's wake phase.
* The latch is attached and clocked but disabled.
vpd pd_s 0 pwl(0 {vddd} 200n {vddd} 200.1n 0)
vrst rst_s 0 {vddd}
vsel1 sel1_s 0 0
vsel0 sel0_s 0 {vddd}
vclk clk_s 0 pulse(0 {vddd} 1n 100p 100p 4.9n 10n)
ven en_s 0 0
xbpd pd_s 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vddd vddd rst_cf sky130_fd_sc_hd__buf_2
xbsel1 sel1_s 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_2
xbsel0 sel0_s 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
* The clock driver is the bench's, on a supply of its own, so that vddd holds only the IP's current.
vclock_sup clock_sup 0 {vddd}
xbclk clk_s 0 0 clock_sup clock_sup clk sky130_fd_sc_hd__clkbuf_4
xben en_s 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2

* SIGNAL INPUTS
vin_src vin_s 0 0.9
rinp vin_s vinp 100
rinn vin_s vinn 100

* DEVICE
xdut vdda vddd 0 iref vcm vinp vinn vrefp vrefn outp outn pd rst_cf sel1 sel0 clk cmp_en cmp pgood bitco
cloadp outp 0 2p
cloadn outn 0 2p

.option reltol=1e-4
* KLU, faster than ngspice's default Sparse 1.3 here, at the same tolerances
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(outp) v(outn) v(xdut.xamp.vbn_tail) v(xdut.xamp.vbp_load) v(xdut.xamp.vbp_cas) v(xdut.xamp.xota.vcasn) v(xdut.xamp.xota.cg)
* Steps of up to 100 ps move the wake-up time by under 0.1 ns from 50 ps steps.
tran 20p 1200n 0 100p
wrdata wake.txt v(pd) v(outp) v(outn) v(xdut.xamp.vbn_tail) v(xdut.xamp.vbp_load) v(xdut.xamp.vbp_cas) v(xdut.xamp.xota.vcasn) v(xdut.xamp.xota.cg)
.endc
.end
