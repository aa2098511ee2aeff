bitco supply current in power-down
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include benches/idle.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vpd pd_s 0 {vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddd)
tran 20p 500n 0 50p
wrdata current.txt i(vdda) i(vddd)
.endc
.end
