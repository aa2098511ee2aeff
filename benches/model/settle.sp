bitco_ota comparison: settling of the 0.4 V differential test step, amplifier from amp.spice
.include header.spice
.include cells.spice
.include kit.spice
.include bitco_amp.spice
.include common.spice
.include amp.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 {vdd}

* SEQUENCE
* As the settle bench: reset until 300 ns, test negative from 300 ns, the step at 500 ns.
vpd pd_s 0 0
vrst rst_s 0 pwl(0 {vddd} 300n {vddd} 300.1n 0)
vsel1 sel1_s 0 pwl(0 0 300n 0 300.1n {vddd})
vsel0 sel0_s 0 pwl(0 {vddd} 300n {vddd} 300.1n 0 500n 0 500.1n {vddd})
vclk clk_s 0 0
ven en_s 0 0
xbpd pd_s 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vddd vddd rst_cf sky130_fd_sc_hd__buf_2
xbsel1 sel1_s 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_2
xbsel0 sel0_s 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
vclock_sup clock_sup 0 {vddd}
xbclk clk_s 0 0 clock_sup clock_sup clk sky130_fd_sc_hd__clkbuf_4
xben en_s 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2

* SIGNAL INPUTS
vin_src vin_s 0 0.9
rinp vin_s vinp 100
rinn vin_s vinn 100

* DEVICE
* bitco's blocks around the amplifier, with their wire loads; amp.spice holds the amplifier.
xsc vdda 0 vcm vinp vinn vrefp vrefn ginp ginn outp outn rst_cf sel1 sel0 pd scnet
xlatch vddd 0 outp outn clk cmp_en cmp latch
cw_vcm vcm 0 20f
cw_cmp cmp 0 10f
cloadp outp 0 2p
cloadn outn 0 2p

.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sel0)
tran 20p 1000n 0 20p
wrdata settle.txt v(sel0) v(outp) v(outn)
.endc
.end
