# Sense pair at twice the W/L loses the CM loop at the swing edge

To buy sense g_m without current, a trial (working copy of the netlist, 2026-12-25, schematic, not
kept) widened the nfet_05v0_nvt sense devices from 2.4/3.4 to 3.4/2.4, the same area. The CM sigma at
tt fell from about 7.4 to 4.9 mV at a current gain of three, but the CM phase margin at zero output
fell to 52-53 deg, and at ss_cold the CM loop gain dropped from 27.1 dB at zero to 13.2 dB at the
+-0.4 V swing edge (gain of two).

Cause: at 5 uA the wider device runs at g_m/I_D near 13 slow and cold, so each pair switches over
well under the 0.2 V that an output swings from vcm at the edge, the range problem of review R4.

Fix: the sense devices stay at W/L 0.7 (2.4/3.4, g_m/I_D 5.6-7.6), which loses under 2 dB of CM loop
gain at the swing edges at every corner; the CM gain comes from the current gain after the fold.
