bitco settling of the 0.4 V differential test step
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 {vdd}

* SEQUENCE
* Reset until 300 ns, test negative from 300 ns, test positive (the step) at 500 ns. Latch idle as load.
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
save v(outp) v(outn) v(sel0)
* Steps of up to 100 ps move the settling time by 2 ps at most from 20 ps steps.
tran 20p 1000n 0 100p
wrdata settle.txt v(sel0) v(outp) v(outn)
.endc
.end
