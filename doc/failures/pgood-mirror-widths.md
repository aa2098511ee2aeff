# Mirror ratios set by width were wrong in weak inversion

While the vdda-good detector was sized (scratch decks on the kit's models, schematic, 2026-12-26),
its comparison mirror was a 16/1 pfet against a 1/1 diode at 0.15 nA, slow and cold. It delivered
1.8 times the diode's current, not 16 times, so the comparison node never rose during the slow
cold ramp and the detector read good from 0.85 V up. A 16/1 device drawn as 16 fingers gave 9.6
times without ngspice's HSPICE mode and 17.0 times with it (the mode signoff's decks run in).

Cause: in weak inversion the current goes as exp(-V_T/nU_T), and the kit bins its pfet models by
width, so a wide device has another threshold than the 1 um unit it is meant to copy; the finger
count enters the model too. The same held for the native devices: twelve 0.42/0.9 natives carry
several times the current of one 5.04/0.9 native.

Fix: every ratio in pgood is a count of identical units (the kit symbol's mult, which xschem writes as
m and ngspice honours on the kit's devices): 12 units against 2 on wa, 4 on ca, twelve native pairs
in the stack. A scratch check with 16 units gives 16.0 times in both modes.
