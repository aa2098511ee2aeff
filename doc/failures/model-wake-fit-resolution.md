# Resolution of the model's wake and swing fits

Two limits of the model fit were seen while the model bench was shortened (`signoff sim
signoff/bitco.toml model` at tt, ss_cold and ff_hot, 2026-12-26, on the drawn core before the
cascodes were widened). Neither moves a row today, and neither is fixed.

- tau_wake is taken from the supply current after release. With ngspice's default trapezoidal
  integration that current alternates by about 1.2% peak to peak from one step to the next while it
  crosses its 1% band, so the time at which it stays inside the band is late. With `method=gear` at
  tt the fit gives 19.09 ns against 19.79 ns. With a 200 ps step ceiling the fit fails, and at
  500 ps and 1 ns tau_wake moves by 2 to 3%, so the wake deck keeps its 50 ps step.
- swing and soft are the first points of the 2.5 mV grid past a half and a quarter of a0, with no
  interpolation, so soft moves in steps of about 2.3 mV. At tt the quarter point sits at a step's
  edge: a change of 1e-4 of a0 in the gain there moved soft from 38.6 to 36.3 mV. The DC ramp now
  solves every grid point, which keeps it on the same side.

Fix, when the model next changes: integrate the wake run with gear, and interpolate the gain's
crossing of a half and a quarter of a0 between grid points. Both change the fitted parameters at
every corner, so the model rows are rerun with them.
