# Unity-gain frequency below 80 MHz fast and hot

The open-loop unity-gain frequency, with scnet and the latch on the outputs and 2 pF on each, is
80.8 MHz at tt and 91.2 MHz at ss_cold but 74.2 MHz at ff_hot, against 80 MHz for the ugf row
(`signoff sim signoff/bitco.toml ac`, schematic, 2026-12-25, with the folded CMFB). The first cut
gave 81.5, 91.5 and 75.4 MHz. The row is a stretch row, so it gates nothing, and it is listed in
signoff/pending.

Cause: at 85 C the pair's g_m at 90 uA a side falls, and the effective load is about 2.7 pF once
Cf, the reset switch, the latch gates and the drains are added, as review R8 expected. The gain-
bandwidth is short by g_m alone.

Tried: more tail current on a working copy of the netlist (not kept). With M9 at 20 and 22 units
and the fixed load share raised to match, ff_hot gave 78.5 and 81.8 MHz, but the dc_gain fell from
60.7 to 59.0 and 57.3 dB and the pair's saturation margin at the swing edge from 45 to 34 and 24 mV.
That spends binding margin, so the tail stays at 18 units. Reaching 80 MHz without it needs more
g_m per current from the pair, or less load on the outputs from the switch and the latch.
