# CMFB folded from the output halves alone

The first fold of the new CMFB took only the output halves of the two sense pairs into cf, under one
pfet_01v8 source on vbp_load, and sent the vcm halves to vdda. On a working copy of the netlist
(2026-12-25, schematic, not kept) it gave a CM sigma of 14.5 mV over 30 samples at tt, an output
common mode 58 mV below 0.9 V, and 19.4 dB of CM loop gain with a 6.4 MHz crossover.

Cause: with a tail under each pair, an output half moves by only half the pair's g_m, so the fold
saw one device's g_m (about 30 uS for both pairs) instead of two. Every current error at cf was
referred through that small g_m: the sense tails' own error (a tail unit is about 5% at 10 uA) and
the error of the fold source against the replica, which the steered share also multiplied into the
load. The fold source and the fixed share were both set from vbp_load, so the replica error added in
both places.

Fix: the vcm halves fold at cv under their own source and are mirrored into cf (MVD, MVM). The
signal at cf doubles, the tail errors reach both halves and cancel, and the replica error cancels
between MF and MV except on the 3.7 uA by which they differ. The same working copy then gave 6.8 mV
with a current gain of three, at 56 deg of CM phase margin, which the L = 0.5 steered share and
smaller fold cascodes raised to 66-69 deg.

A trial that removed the sense tails' self cascodes (MTCA, MTCB) cost 3-4 deg of CM phase margin
(63.7 deg at ff_hot) for no gain in the CM sigma, so they stay.
