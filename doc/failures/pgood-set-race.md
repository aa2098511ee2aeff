# The vdda-good latch raced its own set input

Three races showed on the 1 ms vdda sweep of benches/pgood.sp and scratch copies of it (schematic,
2026-12-26):

- ff_hot, falling: good fell at 1.31 V instead of at B's 1.46 V. The hysteresis switch of A (MPH)
  ran on ok, so when B reset and A was switched back on, A started with its low threshold and
  only two pull-up units, and the alive signal ca rose before wa: A read above its trip and held ok.
- tt at 85 C, rising: good chattered three times within 2 us at 1.45 V. ok rose, hb fell, and A's
  supply was cut within nanoseconds; wa jumped back up through MA1/MPW's junctions to the nwell and
  withdrew the set input while the ok/hb latch was still halfway.
- tt, falling: good pulsed a dozen times between 0.85 and 0.82 V. The alive signal sat behind its
  delay capacitor, so it stayed high after A's reference had stopped and its mirror had let wa fall.

Fix: MPH runs on A's own reading a (MI5), so A always starts with all twelve units; MI2P, the
pull-up of A's switch gate, is one of B's mirror units, so A is cut a few microseconds after ok and B
agree (milliseconds slow and cold, where A then simply stays on); the alive signal is two, ca without
delay and its copy cd behind CCA, and A's reading needs both.
