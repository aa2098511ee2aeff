# CMFB folds and the pair's drains collapse on wake

With the new CMFB and its larger replica units, the bias nodes took 112-142 ns to settle at tt and
the outputs dipped to 0.75 V after release (`signoff sim signoff/bitco.toml wake --corner tt`,
schematic, 2026-12-25, before the kick). With a first kick that drew the vbp_load and vbp_cas
kick currents from tail units, the wake-up was 143 ns at ss_cold and the CMFB gate cg stayed at
vdda until 90 ns after release.

Cause:
- vbn_tail came up first, so the sense tails pulled cf and cv to about 0 V before the fold sources on
  vbp_load could supply them. With cf low, MFC was off, MND had no current and the steered share stayed
  off until vbp_load had settled.
- The same ordering turned on M9 before M11 fed the level shifter, so M10 pulled vcasn down to the
  common source, the pair's drains fell into triode and the common source went to 0 V.
- Kick currents drawn from tail units started only once vbn_tail was up, and the vbp_load kick's
  extra diode (L = 0.5) landed 40-60 mV above the settled level, where MF and MV gave too little
  current for the sense tails.

Fix:
- A one-shot in `bias` (hold, kick) raises every bias node for 26-42 ns after release with raw
  long-channel currents that start at once, each beside extra diode units switched in for the kick,
  and draws nothing once hold is low. The extra diode of vbp_load is sized so that it lands within
  10 mV of the settled level at tt.
- vcasn is clamped to vdda in power-down instead of vcm, so M10 brings it down to its level in a few
  ns and the pair stays saturated while the tail starts.

The wake-up is now 89.7 / 66.1 / 100.2 ns (tt / ss_cold / ff_hot) and the bias nodes settle to 1% in
29-57 ns; vcasn and cg follow the output common mode and settle with it (58-94 ns).
