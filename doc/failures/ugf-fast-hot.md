# Unity-gain frequency below 80 MHz fast and hot

The open-loop unity-gain frequency, with scnet and the latch on the outputs and 2 pF on each, is
81.5 MHz at tt and 91.5 MHz at ss_cold but 75.4 MHz at ff_hot, against 80 MHz for the ugf row
(`signoff sim signoff/bitco.toml ac`, schematic, runs of 2026-12-25). The row is a stretch row, so
it gates nothing, and it is listed in signoff/pending.

Cause: at 85 C the pair's g_m at 90 uA a side falls, and the effective load is about 2.7 pF once
Cf, the reset switch, the latch gates and the drains are added, as review R8 expected. The gain at
DC is 64.8 dB there, so the gain-bandwidth is short by g_m alone.

Fix, not yet made: more g_m from the same current (a wider pair nearer weak inversion, which also
lowers its offset), or a smaller share of the output load in the switch and latch. The phase margin
at beta 0.5 is 87 degrees at ff_hot, so there is room for the higher crossover.
