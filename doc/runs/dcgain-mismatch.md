# DC gain under mismatch

Run on the schematic by `make dcgain30`, started 2026-12-25 17:56 UTC on commit c60c083, 30 min: `signoff sim signoff/bitco.toml dcgain --corner ff_hot --schematic --samples 30 -j 3`. Fixed-seed mismatch, 30 samples at ff_hot; each sample's figures are read from its post.log under build/signoff/bitco.sim.dcgain/spec/dcgain.

Smallest gain 59.05 dB in sample 3 (row dc_gain, at least 56 dB); its output common mode 0.8751 V at +0.4 V and 0.8730 V at -0.4 V differential output. Gain over the samples 59.05 to 62.37 dB, sigma 0.77 dB.

| sample | gain_db | vocm_plus_v (V) | vocm_minus_v (V) |
|---|---|---|---|
| 1 | 60.699 | 0.8921 | 0.8937 |
| 2 | 60.020 | 0.8857 | 0.8884 |
| 3 | 59.048 | 0.8751 | 0.8730 |
| 4 | 61.145 | 0.8983 | 0.9007 |
| 5 | 60.857 | 0.8933 | 0.8920 |
| 6 | 60.169 | 0.8885 | 0.8946 |
| 7 | 60.482 | 0.9008 | 0.8978 |
| 8 | 61.109 | 0.9083 | 0.9018 |
| 9 | 60.923 | 0.9009 | 0.8961 |
| 10 | 61.539 | 0.9097 | 0.9070 |
| 11 | 60.985 | 0.8996 | 0.8966 |
| 12 | 61.645 | 0.9200 | 0.9122 |
| 13 | 60.845 | 0.8965 | 0.9011 |
| 14 | 60.617 | 0.8911 | 0.8931 |
| 15 | 60.143 | 0.8825 | 0.8847 |
| 16 | 61.084 | 0.8988 | 0.9014 |
| 17 | 59.088 | 0.8776 | 0.8763 |
| 18 | 59.482 | 0.8802 | 0.8730 |
| 19 | 60.971 | 0.8964 | 0.8972 |
| 20 | 61.163 | 0.8972 | 0.8944 |
| 21 | 61.108 | 0.8986 | 0.9038 |
| 22 | 61.602 | 0.9030 | 0.9042 |
| 23 | 59.852 | 0.8862 | 0.8891 |
| 24 | 60.748 | 0.8952 | 0.8942 |
| 25 | 59.387 | 0.8868 | 0.8825 |
| 26 | 61.353 | 0.9070 | 0.9038 |
| 27 | 60.782 | 0.8953 | 0.8960 |
| 28 | 60.867 | 0.9008 | 0.8984 |
| 29 | 60.803 | 0.8985 | 0.8937 |
| 30 | 62.375 | 0.9209 | 0.9173 |

Problems: none.
