# The vdda-good detector answered in hundreds of microseconds slow and cold

`signoff sim signoff/bitco.toml pgood --corner ss_cold` (schematic of pgood, commit b26d9fb) gave good
333 us after the start of a 1 us vdda ramp and 351 us after the start of a 100 us one, long after vdda
had passed the 1.541 V trip. The start-up bench runs the whole IP with its 100 MHz clock through that
wait, at 15 to 25 s of ngspice time a microsecond, so the case can't run in CI at ss_cold.

Cause: A, the half that sets good, charges large nodes from the natives' current at zero gate drive,
1.5 nA in its stack and 0.12 nA a unit in its reference slow and cold. The stack's two 150/0.25 pfets
hold about 0.3 pF each, and the delayed alive signal cd sits behind 72 fF (CCA, 6 x 6 um) on four
reference units. A scratch copy of the detector with CCA at 2 x 2 um (schematic, ss_cold) still rose
230 us after the 1 us ramp: the stack's own charge is the rest. The stack is wide because a flat trip
near 1.53 V needed its pfets at the natives' current density; the speed goes with that density.

Fix: A was rebuilt on small devices at a high current density (doc/runs/pgood-trip.md): a
pfet_g5v0d10v5 diode over a nfet_01v8 diode, 0.42 wide, on four 1/0.9 natives (38 nA each slow and
cold, where a 0.42/0.9 native carries 1 nA), compared by a mirror against native pairs. wa is low
whenever A is off, so the alive signals and CCA are gone. The vddd sense then held good back: its
pull-down MN1 (0.5/4, gate at vddd less a thick V_GS, 0.75 V slow and cold) took 4.6 us to pull s
down, and is now 2/1. `signoff sim signoff/bitco.toml pgood --corner ss_cold` (run f_pg_ss) gives good
1.15 us after the 1 us ramp passes the 1.508 V trip, and 0.15 us before on the 100 us ramp.
