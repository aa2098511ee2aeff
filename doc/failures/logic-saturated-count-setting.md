# No model setting reached the saturated self-test count

The controller bench was to run a model setting whose output never crosses zero, so that the
controller reports its saturated count of 255. The first such setting, the typical one with
tau_wake = 1000 s, reported count 1 and pass 1 like the typical one (`python3 -m measure.logic`
cases run by hand at tt, amplifier model).

Cause: the bench's operating point is taken with pd low, since the controller's bridges sit at zero
before the co-simulation starts, so the model's wake state starts at one and a long tau_wake only
keeps it there. More generally the model was symmetric in its differential mode and had no offset,
and its output starts each self-test at zero. An output that the preset has moved above zero
(100 ns) falls back through zero after the +0.4 V step in less than about twice that time, well
inside the 40-clock window. An output that stays above zero after the step was below zero before it,
and the latch's decision at the step edge then gives count 0.

Fix: the model has an input-referred offset `vos`, fitted at each corner from the DC transfer (the
gate voltage at zero output; the corner runs carry no mismatch, so it comes out near zero). The
network keeps the offset on the output through reset, so the setting `stuck`, the typical amplifier
with 0.5 V of offset, stays above zero through the step and never crosses: count 255, pass 0. The
setting with no useful transconductance stays in as `dead` (low before the step, count 0, pass 0).
The bench also checks that every setting gives the kind of report it is kept for.
