# Stacked replica sink moves the output common mode over corners

With ML as nine strings of three tail units (27 units, 1% sigma), the output common mode after
start-up was +1.1 mV at tt, +8.8 mV at ss_cold and -4.7 mV at ff_hot (`signoff sim
signoff/bitco.toml startup`, schematic, 2026-12-25), against the 10 mV limit of the startup row.

Cause: a string of tail units in series carries a share of a single unit's current that depends on
the corner. On single devices at each corner's vbn_tail and tail V_DS, three in series carried 2.837
units' worth at ss_cold, 2.763 at tt and 2.715 at ff_hot (plus or minus 2.2%); two in series 2.866,
2.813 and 2.776 (1.6%). A long single device was far worse (plus or minus 12% at L = 1). M9 is
parallel units, so the fixed share of the load drifted against the tail by that much, and the
stacked M5D (two by two) added about 0.7% in the same direction.

Fix: ML is six strings of two units and M5D a single 31.92/1 device. The CM sigma budget rises from
7.1 to 8.3 mV, and the start-up error is now 0.34, 1.43 and 2.14 mV (tt, ss_cold, ff_hot).
