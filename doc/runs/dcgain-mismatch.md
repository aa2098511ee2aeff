# DC gain under mismatch

Run by `make dcgain30`, started 2026-12-26 03:07 UTC on commit d331690, 2 min 32 s in all. Fixed-seed mismatch, 30 samples at each of ff_hot, ff_hot_low_supply, sf_hot_low_supply, one corner after another with 2 samples at once. The ota is simulated as Magic extracts it, with capacitance only, as the row dc_gain judges it, and the other blocks as schematics. ff_hot is a corner of signoff/bitco.toml, the others are crossings of sweeps/crossings.toml; both give the dcgain bench the same deck. Every sample must hold the row dc_gain (at least 56 dB).

| corner | configuration | ota netlist | smallest gain (dB) | largest gain (dB) | spread (dB) | time | row |
|---|---|---|---|---|---|---|---|
| ff_hot | signoff/bitco.toml | extracted | 59.51 (sample 3) | 62.20 | 2.69 | 53 s | met |
| ff_hot_low_supply | sweeps/crossings.toml | extracted | 57.60 (sample 7) | 59.12 | 1.51 | 49 s | met |
| sf_hot_low_supply | sweeps/crossings.toml | extracted | 55.99 (sample 16) | 58.11 | 2.12 | 50 s | missed |

## ff_hot

`signoff sim signoff/bitco.toml dcgain --corner ff_hot --samples 30 -j 2 --out build/dcgain30/ff_hot`, 53 s. Each sample's figures are read from its post.log and its netlist from its cells.spice, under build/dcgain30/ff_hot/spec/dcgain.

Smallest gain 59.51 dB in sample 3 (row dc_gain, at least 56 dB); its output common mode 0.8806 V at +0.4 V and 0.8884 V at -0.4 V differential output. Gain over the samples 59.51 to 62.20 dB, sigma 0.70 dB.

| sample | gain_db | vocm_plus_v (V) | vocm_minus_v (V) |
|---|---|---|---|
| 1 | 61.173 | 0.9045 | 0.9039 |
| 2 | 60.638 | 0.8956 | 0.8966 |
| 3 | 59.509 | 0.8806 | 0.8884 |
| 4 | 61.107 | 0.9012 | 0.8989 |
| 5 | 61.027 | 0.8994 | 0.8960 |
| 6 | 60.193 | 0.8904 | 0.8896 |
| 7 | 60.252 | 0.8932 | 0.8945 |
| 8 | 61.246 | 0.9091 | 0.9152 |
| 9 | 60.465 | 0.8923 | 0.8974 |
| 10 | 61.319 | 0.8966 | 0.9010 |
| 11 | 60.997 | 0.8995 | 0.9048 |
| 12 | 61.316 | 0.9072 | 0.9044 |
| 13 | 60.405 | 0.8955 | 0.8902 |
| 14 | 60.734 | 0.8982 | 0.8945 |
| 15 | 60.843 | 0.8942 | 0.8993 |
| 16 | 59.590 | 0.8827 | 0.8839 |
| 17 | 60.795 | 0.8964 | 0.9003 |
| 18 | 59.903 | 0.8808 | 0.8783 |
| 19 | 60.086 | 0.8817 | 0.8828 |
| 20 | 60.819 | 0.8885 | 0.8989 |
| 21 | 61.494 | 0.9052 | 0.9069 |
| 22 | 61.851 | 0.9122 | 0.9107 |
| 23 | 60.354 | 0.8938 | 0.8997 |
| 24 | 62.204 | 0.9208 | 0.9201 |
| 25 | 60.148 | 0.8934 | 0.8940 |
| 26 | 61.312 | 0.9078 | 0.9095 |
| 27 | 62.180 | 0.9182 | 0.9166 |
| 28 | 61.217 | 0.9030 | 0.9047 |
| 29 | 60.357 | 0.8930 | 0.8902 |
| 30 | 59.702 | 0.8771 | 0.8759 |

Problems at ff_hot: none.

## ff_hot_low_supply

`signoff sim sweeps/crossings.toml dcgain --corner ff_hot_low_supply --samples 30 -j 2 --out build/dcgain30/ff_hot_low_supply`, 49 s. Each sample's figures are read from its post.log and its netlist from its cells.spice, under build/dcgain30/ff_hot_low_supply/spec/dcgain.

Smallest gain 57.60 dB in sample 7 (row dc_gain, at least 56 dB); its output common mode 0.8903 V at +0.4 V and 0.8916 V at -0.4 V differential output. Gain over the samples 57.60 to 59.12 dB, sigma 0.38 dB.

| sample | gain_db | vocm_plus_v (V) | vocm_minus_v (V) |
|---|---|---|---|
| 1 | 58.464 | 0.9034 | 0.9028 |
| 2 | 58.258 | 0.8925 | 0.8936 |
| 3 | 57.819 | 0.8783 | 0.8861 |
| 4 | 58.643 | 0.8989 | 0.8966 |
| 5 | 58.791 | 0.8969 | 0.8935 |
| 6 | 58.261 | 0.8881 | 0.8873 |
| 7 | 57.605 | 0.8903 | 0.8916 |
| 8 | 58.240 | 0.9070 | 0.9131 |
| 9 | 58.401 | 0.8898 | 0.8949 |
| 10 | 58.786 | 0.8948 | 0.8991 |
| 11 | 58.502 | 0.8981 | 0.9034 |
| 12 | 58.858 | 0.9054 | 0.9026 |
| 13 | 58.216 | 0.8916 | 0.8862 |
| 14 | 58.540 | 0.8952 | 0.8915 |
| 15 | 58.761 | 0.8922 | 0.8972 |
| 16 | 57.805 | 0.8797 | 0.8809 |
| 17 | 58.303 | 0.8940 | 0.8979 |
| 18 | 58.345 | 0.8780 | 0.8755 |
| 19 | 58.200 | 0.8778 | 0.8789 |
| 20 | 58.798 | 0.8867 | 0.8971 |
| 21 | 59.118 | 0.9037 | 0.9054 |
| 22 | 58.777 | 0.9108 | 0.9093 |
| 23 | 58.068 | 0.8919 | 0.8977 |
| 24 | 58.803 | 0.9198 | 0.9191 |
| 25 | 57.662 | 0.8914 | 0.8921 |
| 26 | 58.620 | 0.9059 | 0.9076 |
| 27 | 58.853 | 0.9172 | 0.9156 |
| 28 | 58.571 | 0.9006 | 0.9022 |
| 29 | 58.197 | 0.8902 | 0.8874 |
| 30 | 58.180 | 0.8744 | 0.8732 |

Problems at ff_hot_low_supply: none.

## sf_hot_low_supply

`signoff sim sweeps/crossings.toml dcgain --corner sf_hot_low_supply --samples 30 -j 2 --out build/dcgain30/sf_hot_low_supply`, 50 s. Each sample's figures are read from its post.log and its netlist from its cells.spice, under build/dcgain30/sf_hot_low_supply/spec/dcgain.

Smallest gain 55.99 dB in sample 16 (row dc_gain, at least 56 dB); its output common mode 0.8741 V at +0.4 V and 0.8752 V at -0.4 V differential output. Gain over the samples 55.99 to 58.11 dB, sigma 0.56 dB.

| sample | gain_db | vocm_plus_v (V) | vocm_minus_v (V) |
|---|---|---|---|
| 1 | 57.189 | 0.8979 | 0.8974 |
| 2 | 56.825 | 0.8865 | 0.8875 |
| 3 | 56.101 | 0.8728 | 0.8804 |
| 4 | 57.441 | 0.8928 | 0.8906 |
| 5 | 57.379 | 0.8909 | 0.8876 |
| 6 | 56.525 | 0.8826 | 0.8817 |
| 7 | 56.405 | 0.8842 | 0.8855 |
| 8 | 57.215 | 0.9016 | 0.9074 |
| 9 | 56.738 | 0.8843 | 0.8892 |
| 10 | 57.511 | 0.8896 | 0.8938 |
| 11 | 57.260 | 0.8931 | 0.8982 |
| 12 | 57.519 | 0.9000 | 0.8972 |
| 13 | 56.777 | 0.8844 | 0.8792 |
| 14 | 57.072 | 0.8891 | 0.8855 |
| 15 | 57.488 | 0.8869 | 0.8918 |
| 16 | 55.989 | 0.8741 | 0.8752 |
| 17 | 57.025 | 0.8886 | 0.8924 |
| 18 | 56.535 | 0.8721 | 0.8697 |
| 19 | 56.456 | 0.8711 | 0.8722 |
| 20 | 57.111 | 0.8814 | 0.8915 |
| 21 | 57.668 | 0.8989 | 0.9006 |
| 22 | 58.080 | 0.9052 | 0.9036 |
| 23 | 56.839 | 0.8869 | 0.8926 |
| 24 | 57.838 | 0.9149 | 0.9142 |
| 25 | 56.312 | 0.8861 | 0.8867 |
| 26 | 57.283 | 0.9002 | 0.9019 |
| 27 | 58.109 | 0.9126 | 0.9110 |
| 28 | 57.363 | 0.8948 | 0.8963 |
| 29 | 56.688 | 0.8840 | 0.8813 |
| 30 | 56.312 | 0.8682 | 0.8671 |

Problems at sf_hot_low_supply: none.
