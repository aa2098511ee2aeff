bitco supply current, amplifier active
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include benches/idle.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vpd pd_s 0 0

* KLU, faster than ngspice's default Sparse 1.3 here, at the same tolerances
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddd)
tran 20p 500n 0 50p
wrdata current.txt i(vdda) i(vddd)
.endc
.end
