# Offset, 200 samples

Run on the schematic by `make offset200`, started 2026-12-26 05:25 UTC on commit c47db5a, 2 min: `signoff sim signoff/bitco.toml offset --corner tt --schematic --samples 200 -j 2`. Fixed-seed mismatch, 200 samples at tt; the limits apply to sigma. Each sample's figures, as its ngspice log under build/signoff/bitco.sim.offset/spec/offset prints them, are in offset200.csv.

| figure | min (mV) | max (mV) | sigma (mV) | limit on sigma (mV) | status |
|---|---|---|---|---|---|
| input offset, row offset (vos_mv) | -3.258 | 2.445 | 1.030 | 3 | met |
| output common-mode error, row vocm_mismatch (vocm_error_mv) | -24.989 | 22.856 | 8.860 | 15 | met |

Problems: none.
