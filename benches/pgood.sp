bitco vdda-good detector against the core path on a slow vdda sweep, and its start on two ramps
.include spice/bitco_amp.spice
.include benches/common.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* vdda and the reference's supply rise from 0 V to {vdd} over t_ramp, stay a fifth of it and fall
* over t_ramp: 1.8 mV/us at 1 ms, against a core that settles in under 1 us. At tt a 2 ms ramp
* (--at t_ramp=2m) gives the same core figures within 0.001 mV and the sweep's 1.8 mV step of vdda.
.param t_ramp = 1m
vdda vdda 0 pwl(0 0 {t_ramp} {vdd} {1.2 * t_ramp} {vdd} {2.2 * t_ramp} 0)
vsup_ref sup_ref 0 pwl(0 0 {t_ramp} {vdd} {1.2 * t_ramp} {vdd} {2.2 * t_ramp} 0)

* CORE PATH
* bitco_amp and scnet in unity feedback: power-down released, Cf shorted and Cin on vcm, each
* control tied to a vdda-domain level. The outputs never come within 1 mV of vcm itself (1.3 to
* 3.0 mV off at the top of the sweep), so the core's lowest working vdda is read against the value
* the core holds at the corner's supply: the lowest vdda on the way up from which both outputs stay
* within 1 mV of their values at the top.
xamp vdda 0 iref vcm ginp ginn outp outn outp outn 0 bitco_amp
xsc vdda 0 vcm vcm vcm vrefp vrefn ginp ginn outp outn vdda 0 vdda 0 scnet
cloadp outp 0 2p
cloadn outn 0 2p

* DETECTOR ON THE SWEEP
* On its own source with the same waveform, so that its current reads apart; vddd is present.
vpg vdda_pg 0 pwl(0 0 {t_ramp} {vdd} {1.2 * t_ramp} {vdd} {2.2 * t_ramp} 0)
vddd vddd 0 {vddd}
xpg vdda_pg vddd 0 good hold pgood
* Loads from the level shifters' gates (cells/lshift.sch) and a short wire: good drives one
* shifter's input (MPI 1.5/0.25, MNI 0.42/0.15), hold the hold inputs of two (MPH, MNH, MNF).
cgood good 0 10f
chold hold 0 15f

* START-UP
* Two more detectors with vddd present, their vdda rising to {vdd} over 1 us and over 100 us.
vp1 vdda_r1 0 pwl(0 0 1u {vdd})
xp1 vdda_r1 vddd 0 good_r1 hold_r1 pgood
cgood_r1 good_r1 0 10f
chold_r1 hold_r1 0 15f
vp2 vdda_r2 0 pwl(0 0 100u {vdd})
xp2 vdda_r2 vddd 0 good_r2 hold_r2 pgood
cgood_r2 good_r2 0 10f
chold_r2 hold_r2 0 15f

.csparam stop = {2.2 * t_ramp}
.csparam step = {t_ramp / 1000}

* KLU, faster than ngspice's default Sparse 1.3 here, at the same tolerances. Gear integration: the
* trapezoidal rule rang on the detector's nodes when its A half is cut and read a false edge of good.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(vcm) v(outp) v(outn) v(vdda_pg) v(good) i(vpg) v(vdda_r1) v(good_r1) v(vdda_r2) v(good_r2)
tran 100n $&stop 0 $&step
wrdata pgood.txt v(vdda) v(vcm) v(outp) v(outn) v(vdda_pg) v(good) i(vpg) v(vdda_r1) v(good_r1) v(vdda_r2) v(good_r2)
.endc
.end
