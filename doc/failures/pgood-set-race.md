# The vdda-good latch raced its own set input

Two races showed on the 1 ms vdda sweep of benches/pgood.sp (schematic, 2026-12-26):

- ff_hot, falling: good fell at 1.31 V instead of at B's 1.46 V. The hysteresis switch of A (MPH)
  ran on ok, so when B reset and A was switched back on, A started with its low threshold and
  only two pull-up units, and the alive signal ca rose before wa: A read above its trip and held ok.
- tt at 85 C, rising: good chattered three times within 2 us at 1.45 V. ok rose, hb fell, and A's
  supply was cut within nanoseconds; wa jumped back up through MA1/MPW's junctions to the nwell and
  withdrew the set input while the ok/hb latch was still halfway.

Fix: MPH runs on A's own reading a (MI5), so A always starts with all twelve units; MI2P, the
pull-up of A's switch gate, is one of B's mirror units, so A is cut a few microseconds after ok and B
agree (milliseconds slow and cold, where A then simply stays on). Both sweeps now cross once each
way at every corner and at tt and ss_cold at 85 C.
