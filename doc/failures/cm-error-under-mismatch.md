# Output common mode spreads under mismatch (closed)

The first cut's output common mode in unity feedback spread with sigma 56.2 mV over 30 fixed-seed
mismatch samples at tt (`signoff sim signoff/bitco.toml offset --corner tt --samples 30`, schematic,
figure `vocm_error_mv`), between -103.6 and +78.4 mV of 0.9 V. Its CM loop gain was 9.7 / 8.2 /
10.6 dB at zero differential output (tt / ss_cold / ff_hot) and 7.8 / 5.9 / 8.9 dB at the +-0.4 V
swing edges, crossover near 1.8 MHz. The wake-up took 257 ns at ss_cold, most of it on the slow tail
of that loop.

## Cause

- The CMFB pulled its pairs' current straight from sn and sp, about 34 uS per output against the
  11 uS restoring path that the tail's r_o gives through the gates. A few percent of error between
  the load's fixed share and the tail therefore moved the common mode by tens of mV.
- The 0.42/0.6 nfet_03v3_nvt sense devices have a sigma(V_GS) of about 26 mV each at 5 uA (the
  kit's native mismatch, checked on 40 copies at tt). The kit bins this device only up to L = 0.9 um,
  so it cannot be made both long and narrow enough for range and matching.
- The replica sink ML was three tail units, about 3% of current sigma, and led the rest of the
  error with the tail M9 and the replica M5D.

## Fix

- M5 and M6 are split into a fixed share on vbp_load (80/1 each, 74 uA at tt) and a steered share
  M5S and M6S on the new gate cg (10/0.5 each, 15 uA at tt).
- Each output is compared with vcm by a pair of nfet_05v0_nvt natives, 2.4/3.4 (8.2 um2, 2.1 mV
  sigma, g_m/I_D 5.6 to 7.6 at 5 uA, V_GS near 0.5 V). The output halves fold at cf and the vcm
  halves at cv, each under a pfet_01v8 source on vbp_load and an lvt cascode on vbp_cas. The vcm
  fold is mirrored into cf, so the current left for MND is the vcm halves' surplus over the output
  halves plus what MF draws above MV. The sense tails' error and the replica's error reach both
  folds and cancel. MNM takes that current three times into the pfet diode MPD, and cg drives the
  steered share with 1.5 times the diode's width.
- ML is six strings of two tail units (three units of current on four times their area); M5D stays
  one 31.92/1 device.
- The CMFB draws 39 uA at tt (MF 15.7, MV 12.0, MPD 11.1); the whole amplifier 277 uA.

## Figures now

All on the schematic, 2026-12-25.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| CM sigma, 30 samples | 9.24 mV | | | `offset --corner tt --samples 30` |
| CM loop gain at 0 / +-0.4 V | 27.2 / 26.3 dB | 26.1 / 24.5 dB | 27.8 / 27.1 dB | `cmloop` |
| CM crossover at 0 V | 13.7 MHz | 14.5 MHz | 13.3 MHz | `cmloop` |
| cm_phase_margin | 67.5 deg | 69.1 deg | 66.3 deg | `cmloop` |
| output CM at 0 V | 0.8994 V | 0.9012 V | 0.8978 V | `cmloop` |
| startup CM error | 0.34 mV | 1.43 mV | 2.14 mV | `startup` |
| wake-up | 89.7 ns | 66.1 ns | 100.2 ns | `wake` |

The input offset of the same 30 samples is 1.32 mV sigma. A working error budget (the DC sensitivity
of the output common mode to each device's gate, times the kit's sigma(V_T), not kept in the
project) gives 8.3 mV in all, led by ML (3.8 and 2.4 mV for its two levels), M9 (3.8 mV), M5D
(3.7 mV) and MPD (2.0 mV). The sense tails contribute nothing to first order. The row
`vocm_mismatch` holds the sigma to 15 mV; 10 mV stays the goal.

The wake-up gain comes from the fix in the note on the folds collapsing on wake.
