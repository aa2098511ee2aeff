# DC gain under mismatch

Run on the schematic by `make dcgain30`, started 2026-12-25 17:00 UTC on commit 08f6a37, 32 min: `signoff sim signoff/bitco.toml dcgain --corner ff_hot --schematic --samples 30 -j 3`. Fixed-seed mismatch, 30 samples at ff_hot; each sample's figures are read from its post.log under build/signoff/bitco.sim.dcgain/spec/dcgain.

Smallest gain 58.84 dB in sample 3 (row dc_gain, at least 56 dB); its output common mode 0.8777 V at +0.4 V and 0.8755 V at -0.4 V differential output. Gain over the samples 58.84 to 61.88 dB, sigma 0.69 dB.

| sample | gain_db | vocm_plus_v (V) | vocm_minus_v (V) |
|---|---|---|---|
| 1 | 60.768 | 0.8946 | 0.8962 |
| 2 | 60.510 | 0.8883 | 0.8910 |
| 3 | 58.838 | 0.8777 | 0.8755 |
| 4 | 61.401 | 0.9006 | 0.9030 |
| 5 | 60.678 | 0.8956 | 0.8943 |
| 6 | 59.486 | 0.8908 | 0.8968 |
| 7 | 60.820 | 0.9034 | 0.9004 |
| 8 | 61.237 | 0.9109 | 0.9044 |
| 9 | 60.759 | 0.9033 | 0.8985 |
| 10 | 60.636 | 0.9119 | 0.9092 |
| 11 | 60.992 | 0.9021 | 0.8991 |
| 12 | 61.775 | 0.9222 | 0.9144 |
| 13 | 60.575 | 0.8989 | 0.9035 |
| 14 | 60.578 | 0.8935 | 0.8956 |
| 15 | 60.148 | 0.8851 | 0.8872 |
| 16 | 60.756 | 0.9012 | 0.9038 |
| 17 | 59.471 | 0.8803 | 0.8791 |
| 18 | 59.389 | 0.8827 | 0.8756 |
| 19 | 60.868 | 0.8988 | 0.8997 |
| 20 | 60.993 | 0.8994 | 0.8966 |
| 21 | 60.768 | 0.9009 | 0.9061 |
| 22 | 61.265 | 0.9054 | 0.9065 |
| 23 | 60.070 | 0.8890 | 0.8918 |
| 24 | 60.333 | 0.8974 | 0.8964 |
| 25 | 60.113 | 0.8894 | 0.8851 |
| 26 | 61.367 | 0.9091 | 0.9060 |
| 27 | 60.663 | 0.8977 | 0.8984 |
| 28 | 61.156 | 0.9032 | 0.9009 |
| 29 | 60.652 | 0.9008 | 0.8961 |
| 30 | 61.879 | 0.9231 | 0.9195 |

Problems: none.
