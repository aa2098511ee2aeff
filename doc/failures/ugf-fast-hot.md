# Unity-gain frequency below 80 MHz fast and hot

The open-loop unity-gain frequency, with scnet and the latch on the outputs and 2 pF on each, was
80.8 MHz at tt and 91.2 MHz at ss_cold but 74.2 MHz at ff_hot with the pair at 4 x 30/0.75, against
80 MHz for the ugf stretch row (`signoff sim signoff/bitco.toml ac`, schematic, 2026-12-25, with the
folded CMFB). The first cut gave 81.5, 91.5 and 75.4 MHz.

## Cause

At 85 C the pair's g_m at 45 uA a unit falls to 1.32 mS a side (sizing/size_ota.py), and the
effective load is about 2.7 pF once Cf, the reset switch, the latch gates and the drains are added,
as review R8 expected. The pair sat at V_DSAT near 0.12 V, in moderate inversion, so the same
current could give more g_m from a wider device.

## Attempts

Each on a working copy, schematic, ff_hot unless named, 2026-12-25.

| attempt | change | ugf at ff_hot | cost | kept |
|---|---|---|---|---|
| 1 | tail M9 at 20 and 22 units, fixed load share raised to match | 78.5 and 81.8 MHz | dc_gain 60.7 to 59.0 and 57.3 dB, M1 margin 45 to 34 and 24 mV | no |
| 2 | reset switches of scnet at half width (12 um) | 75.1 MHz | none measured, too little gain | no |
| 3 | pair units 40/0.75 nf=4 | 82.6 MHz (tt 89.6, ss_cold 100.5) | none: dc_gain 60.9 dB, offset sigma 1.16 mV | no, see 4 |
| 4 | pair units 48/0.75 nf=4 | 87.2 MHz | none: dc_gain 60.7 dB, M1 margin 59 mV at ff, 85 C, 1.62 V, offset sigma 1.07 mV, CM sigma 9.36 mV, settling 33 ns, wake-up 99.7 ns | yes |

## Fix

The pair units are 48/0.75, 96/0.75 a side, g_m 1.50 mS a side at ff_hot. The
wider pair also lowers V_DSAT1 and so raises the pair's margin at the swing edge, and its larger
area lowers the offset. The extra gate capacitance lowers the feedback factor a little, which the
settling and phase-margin rows absorb (loop phase margin 86 deg at ff_hot, 71 deg in unity feedback
at ss_cold).

The layout draws each unit as six fingers of 8 um, so that the pair fits the row that held its
10 um fingers before. Six fingers give the schematic the same drain area as four (three drain
stripes of 8 um against two of 12 um). With the pair drawn and extracted (capacitance only) and the
other blocks from the schematic, ugf is 92.3 MHz at tt, 103.2 MHz at ss_cold and 85.2 MHz at ff_hot
(`signoff sim signoff/bitco.toml ac --corner CORNER`, 2026-12-25).
