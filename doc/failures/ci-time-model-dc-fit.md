# CI over its 30 minutes: the kit's mode and dc sweeps

With the kit's compatibility mode set for the model bench's own decks, `.ci/run` on a clean clone of
2467a06 took 40 min 44 s, against 23 min 38 s on db6deab and a 30-minute aim. The model bench took 11
to 12 minutes a corner, and the planted fault bias_reference_width reran it at three corners.

## Cause

The kit's ngspice initialisation sets `ngbehavior=hsa`. In that mode ngspice's dc sweep does not
converge from the previous point for this amplifier, and every point falls back to a cold operating
point with dynamic gmin stepping, about 0.4 s a point at this size. The model fit's 601 points took
about 6 minutes a corner and the dcgain bench's 201 points about 4 minutes.

It is not the size of the step or the tolerance. These runs of the dcgain deck at tt (ngspice-45,
drawn core, bias and scnet as schematics, the deck of 871b486 run outside sign-off) showed it:

| run | result |
|---|---|
| 11 points, 50 mV apart | gmin stepping at all 11 |
| 5 points, 1 nV apart | at all 5 |
| the same, `itl2=2000` | at all 5, after 2000 Newton iterations each (20 s a point) |
| 11 points without the tight `reltol` and `vntol` | at all 11 |
| 5 points 1 nV apart, `ngbehavior=a` with `wnflag=1` (same device geometry) | at the first point only |
| one nfet_01v8_lvt swept over 100 points 0.1 pV apart | 510 Newton iterations in the kit's mode, 207 without |

A transient time step, in the same mode, starts from the last one and converges in a few iterations.
The benches that took a dc transfer were dcgain, otagain, margins and the model fit.

## Fix

Each dc transfer is now a quasi-static ramp of the swept source in a transient, with `interp` writing
the sweep's own grid and a breakpoint source on every grid point, so that no point is interpolated
between two solver steps. The tolerances are the same. The amplifier settles in microseconds and the
ramps last 1 s (dcgain, otagain, margins) and 150 s (model fit), so every point is a DC point:

- dcgain at tt gives 65.8430 dB from the ramp on its grid, the same as the dc sweep. A 10 s ramp at
  ff_hot gives the same gain to five digits.
- The model fit reads the same 601 points. A ramp ten times slower moves swing and soft by under
  30 nV. The gates lag the sweep through the 1 GOhm bench resistors (0.4 ms), but the fit reads the
  gates themselves and the outputs follow them within microseconds.

The other long runs were cut where their figure allows, by the step ceiling and by ending each
transient once its figure is taken. Every row measures the same case as before.

## Times

Each run below is `signoff sim CONFIG BENCH --corner C -j 1 --out FOLDER` on 2026-12-26, before on
commit 354c831 (the sources of 871b486 with the dcgain ramp) and after on the commits named, with
the core extracted. Three runs shared the machine at a time, with a load of 5 to 8 on 8 cores, so a
time is good to about 20%.

The model bench, `signoff/bitco.toml model`, after on 69eb78a (seconds, from the file times of each
deck and its log):

| part | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC fit | 378.8 to 4.3 | 343.7 to 4.6 | 368.0 to 4.1 |
| slew fit | 13.8 to 3.3 | 12.4 to 3.4 | 14.0 to 3.2 |
| wake fit | 25.0 to 25.3 | 24.7 to 24.8 | 25.3 to 25.8 |
| settle bench, transistors | 135.6 to 18.1 | 127.1 to 17.1 | 138.9 to 19.0 |
| settle bench, model | 64.7 to 7.8 | 59.4 to 7.5 | 63.8 to 7.5 |
| 1000 wake-ups and their count | 45.6 to 19.9 | 51.5 to 20.7 | 48.6 to 19.4 |
| whole bench | 668 to 83 | 624 to 83 | 663 to 83 |

Every fitted parameter agrees to the six digits written, except islew (within 1e-5) and vos (0 to
about 5 pV). settle_error_pct moved by at most 0.03 points and missed_wakeups stayed 0. The two
settle runs now take the settle bench's deck as it is, at its own step ceiling of 100 ps; that adds
about 20 s a corner to the times above, which were taken at 200 ps.

The other benches, after on ae547fa (seconds):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup, 1 us and 100 us ramps | 352 to 79 | 355 to 81 | 350 to 63 |
| system | 308 to 145 | 285 to 136 | 338 to 134 |
| pd | 192 to 126 | 245 to 125 | 237 to 132 |
| settle | 156 to 35 | 139 to 41 | 142 to 29 |
| wake | 121 to 52 | 126 to 62 | 106 to 51 |
| supply | 41 to 37 | 50 to 35 | 40 to 32 |
| dcgain | 248 to 5.6 (tt on 871b486 to 354c831) | 5.9 to 6.7 | 5.4 to 5.3 |
| loop | 7.6 to 8.0 | 10.2 to 11.5 | 9.9 to 9.7 |
| cmloop | 26 to 20 | 24 to 22 | 21 to 20 |
| ac | 4.8 to 5.5 | 4.8 to 4.7 | 7.3 to 5.1 |
| otagain (signoff/ota.toml) | 128 to 4.3 | 129 to 5.0 | 127 to 5.0 |
| offset, 30 samples at tt | 57 to 57 | | |
| logic, no corners | 305 to 138 | | |
| flow, no corners | 92 to 104 | | |

The step ceilings of system and logic went from 50 to 200 ps (the clock's edges already hold the
step near 90 ps), settle from 20 to 100 ps, wake from 50 to 100 ps, and the start-up step is a
thousandth of its ramp (1 ns on the 1 us ramp as before, 100 ns on the 100 us ramp). The long decks
use KLU. No transient ends earlier, since each already ends where its figure's window or its case
ends. Every figure agrees with its value before to the digits printed in the README, and the largest
move is mission_error_pct at ff_hot, 0.1673 to 0.1661 % against 1 %, which the solver alone moves as
much.

pd and system are now the longest runs, at about 130 to 145 s a corner. pd runs the synthesised
controller as kit transistors, and its step stays at 50 ps, since pd_total reads 0.98 uA of 1 at
ff_hot.

## Result

`.ci/run` on a clean clone of 0fcc15e, with HOME empty and nothing else running, exited 0 in
10 min 11 s on 8 cores (2026-12-26), with the widened cascodes of the gain-under-mismatch fix. In
`signoff run signoff/bitco.toml` the spec group took 341 s and the faults group 217 s, and both
configurations ended SIGNOFF PASS. The specification's aim is 30 minutes, and the plan's 12 minutes
for a full configuration and 15 for CI as a whole.
