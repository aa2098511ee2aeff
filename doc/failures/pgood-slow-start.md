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

Fix, open: the deciding nodes need tens of times the current per gate area slow and cold. In DC
scratch runs (schematic, stack current equal to one 0.42/0.9 native's at zero gate drive, 1.0 nA
ss_cold, 850 nA ff_hot), a pfet_g5v0d10v5 diode (1/0.5) over a nfet_01v8 diode (1/1) trips at 1.30,
1.38 and 1.39 V at ss_cold, tt and ff_hot and at most 1.45 V at any process from -40 to 85 C (ff,
-40 C), with nodes of a few femtofarads. It is not built into pgood yet (doc/runs/pgood-trip.md).
