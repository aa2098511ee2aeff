# DC gain under mismatch, sf and hot at low supply

`make dcgain30` on commit d331690 (record of 853d78c, 2026-12-26, extracted core, 30 fixed-seed
samples a corner) found a smallest gain of 55.99 dB at sf_hot_low_supply (sample 16), against the
56 dB of the row dc_gain. ff_hot_low_supply gave 57.60 dB and ff_hot 59.51 dB. Without mismatch
sf_hot_low_supply gave 57.10 dB.

## Cause

At the +0.4 V differential edge outn sits at its low edge, and the NMOS cascode M3 has the smallest
margin (V_DS - V_DSAT) of the stack. On 30 samples of the margins bench (`signoff sim
sweeps/crossings.toml margins --corner sf_hot_low_supply --schematic --samples 30`, 7d3f3f1,
2026-12-26) its margin at that edge ran from 29.2 to 66.7 mV, and from 29 to 44 mV in the three
samples under 56 dB, against 48.5 to 70.1 mV for the pair M1. The gain followed the sum of the M1
and M3 margins (0.075 dB per mV, r2 0.79 over the 30 samples), which is
outn - cs - V_DSAT1 - V_DSAT3. The adaptive bias sets how that sum splits between the two devices,
not its size, so only a smaller V_DSAT1 or V_DSAT3, or a higher output common mode, raises it. At
80/1 the cascode ran at a V_DSAT of 120 to 122 mV at sf and ff, 85 C (kit probe, 90 uA).

## Attempts

The kit probes are from `python3 sizing/size_ota.py` (76b38fe), with the old sizes put back in its
table for the figures before. The sizing script used to run ngspice in a temporary folder without
the kit's compatibility mode, so devices with fingers were binned on their total width. It now
writes the kit's initialisation there and refuses a run without it. With that and the pair at its
schematic's six fingers, the figures it printed before moved by at most 1 mV or 0.3%.

| attempt | commit | M3, M4 | M10 | kit probe at sf, 85 C | kept |
|---|---|---|---|---|---|
| 1 | 38886ba | 120/0.75, nf 12 (80/1, nf 8 before) | 1.4/1 (1.15/1 before) | V_DSAT3 95 mV (122 before) and g_m r_o 69 (65) at V_DS3 0.25 V | yes |

M10 follows M3 so that V_GS10 - V_GS3 - V_DSAT1 stays where it was: 84, 82, 82 and 84 mV at tt,
ss_cold, ff_hot and sf_hot_low_supply (87, 89, 80 and 83 mV before). The cascode's gate area grows
from 80 to 90 um2. A second attempt at 160/0.75 was not needed.

Each figure below is one bench at one corner, `signoff sim CONFIG BENCH --corner CORNER`, before on
7d3f3f1 and after on 38886ba (2026-12-26). The core is extracted (capacitance only) in every bench
but margins, which probes devices on the schematic (`--schematic`). tt, ss_cold and ff_hot are
corners of signoff/bitco.toml (otagain of signoff/ota.toml), and the crossings are those of
sweeps/crossings.toml.

| bench | figure | tt | ss_cold | ff_hot | sf_hot_low_supply | ff_hot_low_supply |
|---|---|---|---|---|---|---|
| dcgain | gain (dB) | 65.84 / 65.84 | 66.10 / 65.60 | 60.85 / 62.76 | 57.10 / 59.02 | 58.48 / 59.92 |
| otagain | gain (dB) | 65.84 / 65.84 | 66.10 / 65.59 | 60.49 / 62.53 | not run | not run |
| margins | M1 margin at +0.4 V (mV) | not run | 80.4 / 75.6 | not run | 60.3 / 63.5 | 58.6 / 62.7 |
| margins | M3 margin at +0.4 V (mV) | not run | 213.1 / 237.2 | not run | 48.4 / 72.8 | 60.0 / 83.3 |
| loop | phase margin (deg) | 86.1 / 86.3 | 92.3 / 92.5 | 85.8 / 86.0 | 87.2 / 87.5 | 86.4 / 86.6 |
| cmloop | phase margin (deg) | 71.2 / 71.3 | 73.3 / 73.4 | 69.5 / 69.6 | 73.9 / 74.0 | 71.3 / 71.4 |
| ac | ugf (MHz) | 92.3 / 91.5 | 103.2 / 102.0 | 85.2 / 84.8 | not run | not run |
| settle | 0.1% settling (ns) | 31.8 / 32.0 | 29.5 / 29.8 | 34.3 / 34.2 | 36.2 / 36.2 | 35.1 / 35.0 |
| wake | wake-up (ns) | 65.9 / 66.4 | 65.5 / 65.8 | 98.0 / 98.1 | 102.7 / 103.2 | 85.1 / 81.2 |

The margins bench after the change also gave an M1 margin of 65.1 mV at ff_hot_passives_high and
76.5 mV at fs_cold_high_supply (291c3fd, which has the sources of 38886ba). The offset row at tt (`--samples 30`) gave a sigma of 1.13 mV
(1.02 mV before) and vocm_mismatch 9.67 mV (9.64 mV). On the extracted core the two layouts get
different draws (each sample's output common mode moved), so these runs compare as two sets of 30
samples, not sample by sample.

The margins bench under mismatch at sf_hot_low_supply (the command above, 291c3fd) draws the same 30
samples as before, since each sample's output common mode is unchanged. Its M3 margin at the +0.4 V
edge now runs from 56.2 to 89.9 mV and the M1 margin from 53.1 to 72.2 mV. The smallest gain on the
schematic rose from 55.90 dB (sample 25) to 58.26 dB (sample 3, 55.98 dB before), and the gain
follows the sum of the two margins less steeply (0.033 dB per mV, r2 0.49). The load source M5 at
the -0.4 V edge (45.3 to 65.2 mV, unchanged) now has the smallest margin of the stack.

## Fix

M3 and M4 are 120/0.75 with 12 fingers, and M10 is 1.4/1. The layout draws the cascodes as four
ABBA units of six fingers at L 0.75, 27.3 um wide against 23.0 um before. The row now reaches past
the pair's ring on the left, the output clamps MCN1 and MCN2 stand at its left end, and the ring of
M10 reaches out to meet it. The core grows from 3254 to 3263 um2. DRC is clean and LVS matches
(`signoff run signoff/ota.toml --only drc,lvs`). The planted fault layout_cascode_source was remade
against the new script and still fails LVS.

`make dcgain30` on 76b38fe (2026-12-26, doc/runs/dcgain-mismatch.md) gives a smallest gain of
61.57 dB at ff_hot, 59.03 dB at ff_hot_low_supply and 58.27 dB at sf_hot_low_supply, so every sample
holds the row with at least 2.27 dB to spare.

## Open

The margins bench probes one side of the stack only (M1A, M3, M5, M7 and M9), so at the -0.4 V edge
the cascode that loses margin there (M4) is not printed. In one of the three low samples before the
fix the smallest slope sat at that edge (55.53 dB against 56.02 dB at +0.4 V).
