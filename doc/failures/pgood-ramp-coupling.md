# A wide sense stack let the ramp itself trip the detector

With the stack pfets of A at 160/0.25 (scratch deck, schematic, ss_cold, 1 ms ramp, 2026-12-26),
the detector read good at 0.98 V. The ramp couples through the stack's gate capacitance onto za:
0.29 pF at 1.62 V/ms is 0.47 nA against the natives' 0.9 nA, which lifted za by 25 to 60 mV and
turned the comparison pair on before the reference had pulled wa up.

Cause: the trip holds flat only at the native current density, which is low (picoamperes per
square slow and cold), so the stack's gate area grows with its current and the coupled current keeps
a fixed share of the bias, about L squared over the density.

Fix: the shortest pfet allowed (0.25, for leakage), twelve native pairs instead of six, the stack
at 150/0.25, and a delayed alive signal cd behind about 75 fF (CCA), so that the set input counts
only once the reference has pulled wa up. On 1 us and 100 us ramps good now first rises above 1.51 V
at every corner.
