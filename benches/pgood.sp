bitco core path against a slow vdda sweep: the lowest vdda at which it works
* The vdda-good detector's instance joins this deck once its trip criterion is settled; for now the
* deck holds the core path it is to be judged against.
.include spice/bitco_amp.spice
.include benches/common.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* vdda and the reference's supply rise from 0 V to {vdd} over t_ramp, stay a fifth of it and fall
* over t_ramp: 1.8 mV/us at 1 ms, against a core that settles in under 1 us. At tt a 2 ms ramp
* (--at t_ramp=2m) gives the same figures within 0.001 mV and the sweep's 1.8 mV step of vdda.
.param t_ramp = 1m
vdda vdda 0 pwl(0 0 {t_ramp} {vdd} {1.2 * t_ramp} {vdd} {2.2 * t_ramp} 0)
vsup_ref sup_ref 0 pwl(0 0 {t_ramp} {vdd} {1.2 * t_ramp} {vdd} {2.2 * t_ramp} 0)

* CORE PATH
* bitco_amp and scnet in unity feedback: power-down released, Cf shorted and Cin on vcm, each
* control tied to a vdda-domain level.
xamp vdda 0 iref vcm ginp ginn outp outn outp outn 0 bitco_amp
xsc vdda 0 vcm vcm vcm vrefp vrefn ginp ginn outp outn vdda 0 vdda 0 scnet
cloadp outp 0 2p
cloadn outn 0 2p

.csparam stop = {2.2 * t_ramp}
.csparam step = {t_ramp / 1000}

* KLU, faster than ngspice's default Sparse 1.3 here, at the same tolerances
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(vcm) v(outp) v(outn)
tran 100n $&stop 0 $&step
wrdata pgood.txt v(vdda) v(vcm) v(outp) v(outn)
.endc
.end
