# No model setting reaches the saturated self-test count

The controller bench was to run a third model setting whose output never crosses zero, so that the
controller reports its saturated count of 255. The first such setting, the typical one with
tau_wake = 1000 s, reported count 1 and pass 1 like the typical one (`python3 -m measure.logic`
cases run by hand at tt, amplifier model).

Cause: the bench's operating point is taken with pd low, since the controller's bridges sit at zero
before the co-simulation starts, so the model's wake state starts at one and a long tau_wake only
keeps it there. More generally the model is symmetric in its differential mode and its output starts
each self-test at zero. An output that the preset has moved above zero (100 ns) falls back through
zero after the +0.4 V step in less than about twice that time, well inside the 40-clock window. An
output that stays above zero after the step was below zero before it, and the latch's decision at
the step edge then gives count 0.

Fix: the third setting (`dead`) is an amplifier with no useful transconductance, whose outputs
follow only the capacitors' feedthrough. It exercises a low read before the step and count 0, with
pass 0. The saturated count stays covered by the behavioural Icarus bench of `make logic`, which
drives cmp directly; the model bench does not reach it.
