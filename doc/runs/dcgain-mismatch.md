# DC gain under mismatch

Run by `make dcgain30`, started 2026-12-26 05:44 UTC on commit 5c1650d, 3 min 44 s in all. Fixed-seed mismatch, 30 samples at each of ff_hot, ff_hot_low_supply, sf_hot_low_supply, one corner after another with 2 samples at once. The ota is simulated as Magic extracts it, with capacitance only, as the row dc_gain judges it, and the other blocks as schematics. ff_hot is a corner of signoff/bitco.toml, the others are crossings of sweeps/crossings.toml; both give the dcgain bench the same deck. Every sample must hold the row dc_gain (at least 56 dB).

| corner | configuration | ota netlist | smallest gain (dB) | largest gain (dB) | spread (dB) | time | row |
|---|---|---|---|---|---|---|---|
| ff_hot | signoff/bitco.toml | core extracted | 61.57 (sample 5) | 63.78 | 2.20 | 74 s | met |
| ff_hot_low_supply | sweeps/crossings.toml | core extracted | 59.04 (sample 25) | 60.35 | 1.31 | 72 s | met |
| sf_hot_low_supply | sweeps/crossings.toml | core extracted | 58.28 (sample 5) | 59.55 | 1.27 | 78 s | met |

## ff_hot

`signoff sim signoff/bitco.toml dcgain --corner ff_hot --samples 30 -j 2 --out build/dcgain30/ff_hot`, 74 s. Each sample's figures are read from its post.log and its netlist from its cells.spice, under build/dcgain30/ff_hot/spec/dcgain.

Smallest gain 61.57 dB in sample 5 (row dc_gain, at least 56 dB); its output common mode 0.8820 V at +0.4 V and 0.8768 V at -0.4 V differential output. Gain over the samples 61.57 to 63.78 dB, sigma 0.53 dB.

| sample | gain_db | vocm_plus_v (V) | vocm_minus_v (V) |
|---|---|---|---|
| 1 | 62.207 | 0.8878 | 0.8864 |
| 2 | 62.217 | 0.8868 | 0.8898 |
| 3 | 62.619 | 0.8951 | 0.8933 |
| 4 | 62.717 | 0.8962 | 0.9042 |
| 5 | 61.575 | 0.8820 | 0.8768 |
| 6 | 62.969 | 0.9032 | 0.8989 |
| 7 | 62.279 | 0.8854 | 0.8930 |
| 8 | 63.033 | 0.9055 | 0.9101 |
| 9 | 62.514 | 0.8902 | 0.8880 |
| 10 | 61.961 | 0.8843 | 0.8803 |
| 11 | 62.626 | 0.8924 | 0.8957 |
| 12 | 62.784 | 0.9006 | 0.9023 |
| 13 | 63.353 | 0.9068 | 0.9105 |
| 14 | 63.061 | 0.9008 | 0.8993 |
| 15 | 62.740 | 0.8954 | 0.8974 |
| 16 | 62.208 | 0.8951 | 0.8864 |
| 17 | 62.516 | 0.8862 | 0.8905 |
| 18 | 62.601 | 0.8926 | 0.8966 |
| 19 | 61.910 | 0.8800 | 0.8807 |
| 20 | 63.110 | 0.9022 | 0.8987 |
| 21 | 62.914 | 0.8993 | 0.9009 |
| 22 | 62.889 | 0.8912 | 0.8933 |
| 23 | 62.210 | 0.8862 | 0.8862 |
| 24 | 63.778 | 0.9208 | 0.9202 |
| 25 | 62.745 | 0.9111 | 0.9062 |
| 26 | 63.320 | 0.9147 | 0.9154 |
| 27 | 63.352 | 0.9059 | 0.9049 |
| 28 | 63.488 | 0.9140 | 0.9122 |
| 29 | 61.836 | 0.8807 | 0.8851 |
| 30 | 62.707 | 0.9024 | 0.9049 |

Problems at ff_hot: none.

## ff_hot_low_supply

`signoff sim sweeps/crossings.toml dcgain --corner ff_hot_low_supply --samples 30 -j 2 --out build/dcgain30/ff_hot_low_supply`, 72 s. Each sample's figures are read from its post.log and its netlist from its cells.spice, under build/dcgain30/ff_hot_low_supply/spec/dcgain.

Smallest gain 59.04 dB in sample 25 (row dc_gain, at least 56 dB); its output common mode 0.9093 V at +0.4 V and 0.9044 V at -0.4 V differential output. Gain over the samples 59.04 to 60.35 dB, sigma 0.28 dB.

| sample | gain_db | vocm_plus_v (V) | vocm_minus_v (V) |
|---|---|---|---|
| 1 | 59.643 | 0.8845 | 0.8831 |
| 2 | 59.654 | 0.8834 | 0.8865 |
| 3 | 59.788 | 0.8931 | 0.8913 |
| 4 | 59.885 | 0.8945 | 0.9025 |
| 5 | 59.618 | 0.8792 | 0.8741 |
| 6 | 60.046 | 0.9012 | 0.8969 |
| 7 | 59.484 | 0.8821 | 0.8897 |
| 8 | 59.701 | 0.9040 | 0.9085 |
| 9 | 60.049 | 0.8880 | 0.8859 |
| 10 | 59.754 | 0.8813 | 0.8773 |
| 11 | 59.708 | 0.8902 | 0.8935 |
| 12 | 59.928 | 0.8989 | 0.9006 |
| 13 | 59.867 | 0.9054 | 0.9091 |
| 14 | 60.134 | 0.8985 | 0.8970 |
| 15 | 60.169 | 0.8930 | 0.8950 |
| 16 | 59.680 | 0.8926 | 0.8840 |
| 17 | 59.726 | 0.8844 | 0.8886 |
| 18 | 60.225 | 0.8908 | 0.8948 |
| 19 | 59.766 | 0.8771 | 0.8777 |
| 20 | 60.342 | 0.9003 | 0.8969 |
| 21 | 60.218 | 0.8969 | 0.8986 |
| 22 | 60.346 | 0.8895 | 0.8916 |
| 23 | 59.651 | 0.8838 | 0.8837 |
| 24 | 59.807 | 0.9197 | 0.9191 |
| 25 | 59.036 | 0.9093 | 0.9044 |
| 26 | 59.853 | 0.9133 | 0.9140 |
| 27 | 60.059 | 0.9051 | 0.9041 |
| 28 | 59.819 | 0.9127 | 0.9108 |
| 29 | 59.563 | 0.8770 | 0.8814 |
| 30 | 59.985 | 0.9003 | 0.9027 |

Problems at ff_hot_low_supply: none.

## sf_hot_low_supply

`signoff sim sweeps/crossings.toml dcgain --corner sf_hot_low_supply --samples 30 -j 2 --out build/dcgain30/sf_hot_low_supply`, 78 s. Each sample's figures are read from its post.log and its netlist from its cells.spice, under build/dcgain30/sf_hot_low_supply/spec/dcgain.

Smallest gain 58.28 dB in sample 5 (row dc_gain, at least 56 dB); its output common mode 0.8735 V at +0.4 V and 0.8685 V at -0.4 V differential output. Gain over the samples 58.28 to 59.55 dB, sigma 0.35 dB.

| sample | gain_db | vocm_plus_v (V) | vocm_minus_v (V) |
|---|---|---|---|
| 1 | 58.492 | 0.8778 | 0.8765 |
| 2 | 58.719 | 0.8772 | 0.8802 |
| 3 | 58.889 | 0.8876 | 0.8859 |
| 4 | 59.044 | 0.8891 | 0.8969 |
| 5 | 58.280 | 0.8735 | 0.8685 |
| 6 | 59.184 | 0.8956 | 0.8915 |
| 7 | 58.566 | 0.8757 | 0.8832 |
| 8 | 59.033 | 0.8991 | 0.9036 |
| 9 | 58.950 | 0.8827 | 0.8806 |
| 10 | 58.887 | 0.8754 | 0.8716 |
| 11 | 58.923 | 0.8847 | 0.8880 |
| 12 | 59.066 | 0.8937 | 0.8954 |
| 13 | 59.332 | 0.9005 | 0.9041 |
| 14 | 59.422 | 0.8927 | 0.8912 |
| 15 | 59.344 | 0.8877 | 0.8896 |
| 16 | 58.774 | 0.8870 | 0.8787 |
| 17 | 58.662 | 0.8796 | 0.8837 |
| 18 | 59.133 | 0.8853 | 0.8892 |
| 19 | 58.481 | 0.8712 | 0.8719 |
| 20 | 59.279 | 0.8950 | 0.8917 |
| 21 | 59.166 | 0.8919 | 0.8935 |
| 22 | 59.548 | 0.8849 | 0.8869 |
| 23 | 58.495 | 0.8783 | 0.8783 |
| 24 | 59.372 | 0.9146 | 0.9140 |
| 25 | 58.569 | 0.9040 | 0.8992 |
| 26 | 59.064 | 0.9080 | 0.9086 |
| 27 | 59.494 | 0.9009 | 0.8999 |
| 28 | 59.232 | 0.9072 | 0.9054 |
| 29 | 58.391 | 0.8703 | 0.8746 |
| 30 | 59.069 | 0.8947 | 0.8970 |

Problems at sf_hot_low_supply: none.
