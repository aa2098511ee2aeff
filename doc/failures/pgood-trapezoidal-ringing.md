# The pgood bench read a false edge of good from trapezoidal ringing

`signoff sim signoff/bitco.toml pgood --corner tt` (schematic of pgood, 2026-12-26) gave trip_v
1.556 V where good had risen at 1.528 V: good fell and rose again at 1.553 V. A copy of the run's deck
with more nodes saved showed hb and s alternating in sign from one time point to the next near 0 V,
and at the moment A's supply switch MSA opened a single point with ok at 0.69 V and u at 1.41 V,
which vddd at a steady 1.8 V cannot give. The same deck in a scratch folder with a 0.5 us largest step
showed one clean edge.

Cause: the trapezoidal rule, ngspice's default, rings on nodes with femtofarads of capacitance and
stiff conductances. The deck's largest step is 1 us (t_ramp / 1000) and the event of cutting A's
microamperes lands inside one.

Fix: both pgood decks run with `.option method=gear`; the same copy of the deck then shows one edge at
1.528 V, and the core's figures of the same run are unchanged.
