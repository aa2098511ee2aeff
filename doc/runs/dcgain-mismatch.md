# DC gain under mismatch

Run on the schematic by `make dcgain30`, started 2026-12-25 20:52 UTC on commit c427b45, 28 min: `signoff sim signoff/bitco.toml dcgain --corner ff_hot --schematic --samples 30 -j 3`. Fixed-seed mismatch, 30 samples at ff_hot; each sample's figures are read from its post.log under build/signoff/bitco.sim.dcgain/spec/dcgain.

Smallest gain 59.05 dB in sample 3 (row dc_gain, at least 56 dB); its output common mode 0.8751 V at +0.4 V and 0.8730 V at -0.4 V differential output. Gain over the samples 59.05 to 62.50 dB, sigma 0.80 dB.

| sample | gain_db | vocm_plus_v (V) | vocm_minus_v (V) |
|---|---|---|---|
| 1 | 60.705 | 0.8922 | 0.8938 |
| 2 | 59.973 | 0.8851 | 0.8878 |
| 3 | 59.048 | 0.8751 | 0.8730 |
| 4 | 61.174 | 0.8987 | 0.9011 |
| 5 | 60.928 | 0.8945 | 0.8932 |
| 6 | 60.326 | 0.8913 | 0.8974 |
| 7 | 60.460 | 0.9005 | 0.8975 |
| 8 | 61.216 | 0.9100 | 0.9035 |
| 9 | 61.194 | 0.9053 | 0.9005 |
| 10 | 61.734 | 0.9134 | 0.9107 |
| 11 | 61.083 | 0.9012 | 0.8982 |
| 12 | 61.660 | 0.9202 | 0.9124 |
| 13 | 61.075 | 0.9004 | 0.9050 |
| 14 | 60.756 | 0.8932 | 0.8953 |
| 15 | 60.143 | 0.8825 | 0.8847 |
| 16 | 61.388 | 0.9042 | 0.9068 |
| 17 | 59.175 | 0.8787 | 0.8774 |
| 18 | 59.591 | 0.8818 | 0.8746 |
| 19 | 61.059 | 0.8978 | 0.8986 |
| 20 | 61.137 | 0.8968 | 0.8940 |
| 21 | 61.047 | 0.8975 | 0.9027 |
| 22 | 61.658 | 0.9040 | 0.9052 |
| 23 | 60.077 | 0.8895 | 0.8923 |
| 24 | 60.801 | 0.8962 | 0.8951 |
| 25 | 59.284 | 0.8855 | 0.8812 |
| 26 | 61.468 | 0.9089 | 0.9057 |
| 27 | 60.874 | 0.8967 | 0.8974 |
| 28 | 61.047 | 0.9033 | 0.9010 |
| 29 | 60.950 | 0.9008 | 0.8961 |
| 30 | 62.499 | 0.9233 | 0.9197 |

Problems: none.
