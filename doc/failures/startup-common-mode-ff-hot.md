# Start-up common mode missed 10 mV fast and hot

The first cut ended its start-up with the output common mode 11.6 mV (1 us ramp) and 10.5 mV (100 us
ramp) above 0.9 V at ff_hot, against the 10 mV limit of the startup row
(`signoff sim signoff/bitco.toml startup --corner ff_hot`, schematic). At tt it was 8.5 mV.

Cause: the load's fixed share comes from the replica M5D in `bias`, and the CMFB corrects what is
left with about 57 uS per output node, so 1% of load current error moves the common mode by about
17 mV. With M5D at 31.8 um the load delivered slightly too much current at every corner. The
unity-feedback operating point of the `offset` bench (`--samples 0`) gave +5.5 mV at tt, -1.0 mV at
ss_cold and +9.0 mV at ff_hot.

Fix: M5D widened to 31.92 um, which centres the error between the slow and fast corners. The same
operating point now gives -1.2 mV at tt, -6.6 mV at ss_cold and +1.7 mV at ff_hot. The weak CMFB
gain behind this sensitivity was raised later with the folded CMFB (see the note on the common mode
under mismatch); the start-up error is now 0.34, 1.43 and 2.14 mV at tt, ss_cold and ff_hot.
