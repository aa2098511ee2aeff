# Offset, 200 samples

Run on the schematic by `make offset200`, started 2026-12-25 16:58 UTC on commit 08f6a37, 2 min: `signoff sim signoff/bitco.toml offset --corner tt --schematic --samples 200 -j 3`. Fixed-seed mismatch, 200 samples at tt; the limits apply to sigma.

| figure | min (mV) | max (mV) | sigma (mV) | limit on sigma (mV) | status |
|---|---|---|---|---|---|
| input offset, row offset (vos_mv) | -4.070 | 2.925 | 1.270 | 3 | met |
| output common-mode error, project row vocm_mismatch (vocm_error_mv) | -24.741 | 23.667 | 8.460 | 15 | met |

Problems: none.
