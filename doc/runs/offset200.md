# Offset, 200 samples

Run on the schematic by `make offset200`, started 2026-12-25 18:19 UTC on commit e778e85, 1 min: `signoff sim signoff/bitco.toml offset --corner tt --schematic --samples 200 -j 3`. Fixed-seed mismatch, 200 samples at tt; the limits apply to sigma.

| figure | min (mV) | max (mV) | sigma (mV) | limit on sigma (mV) | status |
|---|---|---|---|---|---|
| input offset, row offset (vos_mv) | -3.259 | 2.449 | 1.030 | 3 | met |
| output common-mode error, project row vocm_mismatch (vocm_error_mv) | -27.021 | 22.007 | 8.560 | 15 | met |

Problems: none.
