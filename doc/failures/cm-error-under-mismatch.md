# Output common mode spreads under mismatch (open)

With 30 fixed-seed mismatch samples at tt, the output common mode in unity feedback lies between
-103.6 and +78.4 mV of 0.9 V, sigma 56.2 mV (`signoff sim signoff/bitco.toml offset --corner tt
--samples 30`, schematic, figure `vocm_error_mv`). The input offset of the same run is 1.93 mV sigma,
within the 3 mV limit, and no row of the specification holds the common mode under mismatch. On a
part whose common mode is 100 mV high, one output swings to 1.2 V, beyond the 1.1 V that the PMOS
stack is sized for, so its gain at that swing edge is expected to fall.

The cmloop bench shows the weak loop directly (`signoff sim signoff/bitco.toml cmloop`, schematic,
runs of 2026-12-25). The common-mode loop gain at DC is 9.7 dB at tt, 8.2 dB at ss_cold and
10.6 dB at ff_hot. At the +-0.4 V swing edges it is 7.8, 5.9 and 8.9 dB, and at +-0.8 V, beyond the
swing, it falls below one (-9.0, -14.8 and -5.3 dB). The phase margin is above 107 degrees
everywhere, so the loop is stable but stiff only by a factor of three. Its output conductance is
set as much by the tail's own r_o, seen through gates that follow the outputs at half their swing,
as by the CMFB.

Cause: the load current (M5/M6 from the vbp_load replica) and the tail current (M9 from vbn_tail)
come from separate mirrors whose reference devices are small, a few percent of current error each,
and the CMFB corrects it with only about 73 uS of common-mode transconductance.

Fix, not yet made: larger mirror units (for example the 3.2/0.5 tail unit as 6.4/1 everywhere it is
used, same W/L), larger CMFB pair devices, and a larger CMFB-steered share. The startup and dcgain
benches should then also run with mismatch samples.
