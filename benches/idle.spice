* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup_ref sup_ref 0 {vdd}

* CONTROLS
* Reset and vcm selected, the 100 MHz clock running into the disabled latch. The bench sets pd_s.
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
