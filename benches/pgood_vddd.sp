bitco vdda-good detector: its vddd sense, and its vdda current with vddd anywhere in range

* SUPPLIES
* Each detector's vdda rises to {vdd} over 10 us and stays there.
vpv vdda_v 0 pwl(0 0 10u {vdd})
vps vdda_s 0 pwl(0 0 10u {vdd})

* VDDD TRIP
* vddd rises from 0 V to 1.98 V over 1 ms from 0.1 ms and falls again from 1.2 ms.
vddv vddd_v 0 pwl(0 0 0.1m 0 1.1m 1.98 1.2m 1.98 2.2m 0)
xpv vdda_v vddd_v 0 good_v hold_v pgood
cgood_v good_v 0 10f
chold_v hold_v 0 15f

* CURRENT OVER VDDD
* After 2 ms, by which B has taken over from A at every corner, vddd steps through its range and
* back, 0.1 ms at each level: 0, 0.4, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.6, 1.8, 1.98, then down by
* the same levels to 0 V.
vdds vddd_s 0 pwl(0 0 2.1m 0 2.101m 0.4 2.2m 0.4 2.201m 0.8 2.3m 0.8 2.301m 0.9 2.4m 0.9 2.401m 1.0
+ 2.5m 1.0 2.501m 1.1 2.6m 1.1 2.601m 1.2 2.7m 1.2 2.701m 1.3 2.8m 1.3 2.801m 1.4 2.9m 1.4 2.901m
+ 1.6 3.0m 1.6 3.001m 1.8 3.1m 1.8 3.101m 1.98 3.2m 1.98 3.201m 1.8 3.3m 1.8 3.301m 1.6 3.4m 1.6
+ 3.401m 1.4 3.5m 1.4 3.501m 1.3 3.6m 1.3 3.601m 1.2 3.7m 1.2 3.701m 1.1 3.8m 1.1 3.801m 1.0 3.9m
+ 1.0 3.901m 0.9 4.0m 0.9 4.001m 0.8 4.1m 0.8 4.101m 0.4 4.2m 0.4 4.201m 0 4.3m 0)
xps vdda_s vddd_s 0 good_s hold_s pgood
cgood_s good_s 0 10f
chold_s hold_s 0 15f

* Gear integration: the trapezoidal rule rang on the detector's nodes when its A half is cut and read
* a false edge of good.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda_v) v(vddd_v) v(good_v) v(vdda_s) v(vddd_s) v(good_s) i(vps)
tran 100n 4.3m 0 1u
wrdata pgood_vddd.txt v(vdda_v) v(vddd_v) v(good_v) v(vdda_s) v(vddd_s) v(good_s) i(vps)
.endc
.end
