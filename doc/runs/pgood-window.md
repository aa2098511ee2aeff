# The core's lowest working vdda, for the vdda-good detector's trip

Runs: `signoff sim signoff/bitco.toml pgood --corner CORNER` on commit 0eb3dde, one per corner. The
core is simulated as Magic extracts it, with capacitance only, and bias and scnet as schematics. The
deck holds bitco_amp and scnet in unity feedback (power-down released, Cf shorted, Cin on vcm, vcm
0.9 V through 100 Ohm, 2 pF a side) and sweeps vdda and the reference's supply from 0 V to the
corner's vdd over 1 ms. At tt a 2 ms sweep (`--at t_ramp=2m`) gives the same figures within
0.001 mV and the sweep's 1.8 mV step of vdda.

| corner | vocm_top_mv | core_settled_v |
|---|---|---|
| tt (1.8 V) | -2.20 | 1.647 |
| ss_cold (1.62 V) | -1.29 | 1.513 |
| ff_hot (1.98 V) | -3.02 | 1.782 |

vocm_top_mv is the output common mode against vcm at the top of the sweep; core_settled_v is the
lowest vdda on the way up from which both outputs stay within 1 mV of their values at the top. The
outputs never come within 1 mV of vcm itself at any corner.

Output common mode against vcm, in mV, on the way up (read from each run's pgood.txt; outp and outn
differ by at most 0.12 mV throughout):

| vdda (V) | 1.2 | 1.3 | 1.4 | 1.45 | 1.5 | 1.55 | 1.6 | 1.62 | 1.7 | 1.8 | 1.9 | 1.98 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.46 | -2.05 | -10.03 | -7.68 | -5.45 | -4.24 | -3.61 | -3.43 | -2.81 | -2.20 | | |
| ss_cold | 2.20 | 4.38 | 3.85 | 2.47 | 0.32 | -2.00 | -1.54 | -1.29 | | | | |
| ff_hot | -21.73 | -22.34 | -10.58 | -8.04 | -6.60 | -5.81 | -5.30 | -5.12 | -4.53 | -3.91 | -3.39 | -3.02 |

Within the specified supply range the common mode moves by more than 1 mV: 2.1 mV from 1.62 to
1.98 V at ff_hot, 1.2 mV from 1.62 to 1.8 V at tt. A 1 mV criterion therefore reads supply
sensitivity, not whether the core is biased, and it puts the lowest working vdda above 1.55 V at tt
and ff_hot. Wider bands relative to the top of the sweep give, from the same runs:

| band | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 mV | 1.647 | 1.513 | 1.782 |
| 2 mV | 1.553 | 1.492 | 1.634 |
| 3 mV | 1.508 | 1.470 | 1.535 |
| 5 mV | 1.460 | 1.408 | 1.451 |
