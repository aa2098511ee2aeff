# Crossings

Runs by `make crossings`, started 2026-12-25 19:04 UTC on commit 1917a08: `signoff sim sweeps/crossings.toml BENCH --corner CORNER` for each bench and corner below, 3 at once. The core is simulated as Magic extracts it, with capacitance only, and the other blocks as schematics; margins probes devices and runs on the schematic (`--schematic`).

| bench | corner | figures | problems | time |
|---|---|---|---|---|
| margins | ss_cold | gain_db 66.15, m1_margin_plus_mv 80.36, m3_margin_plus_mv 212.8, m5_margin_plus_mv 53.21, m7_margin_plus_mv 617.9, m9_margin_plus_mv 164.6, vocm_plus_v 0.8993, m1_margin_minus_mv 82.73, m3_margin_minus_mv 612.1, m5_margin_minus_mv 48.09, m7_margin_minus_mv 218.8, m9_margin_minus_mv 164.6, vocm_minus_v 0.8993 | none | 170 s |
| margins | ff_hot_low_supply | gain_db 58.45, m1_margin_plus_mv 58.59, m3_margin_plus_mv 59.44, m5_margin_plus_mv 85.86, m7_margin_plus_mv 496.4, m9_margin_plus_mv 217.4, vocm_plus_v 0.893, m1_margin_minus_mv 62.54, m3_margin_minus_mv 458.6, m5_margin_minus_mv 78.5, m7_margin_minus_mv 97.41, m9_margin_minus_mv 217.4, vocm_minus_v 0.893 | none | 111 s |
| margins | ff_hot_passives_high | gain_db 60.76, m1_margin_plus_mv 61.39, m3_margin_plus_mv 57.91, m5_margin_plus_mv 90.74, m7_margin_plus_mv 851.8, m9_margin_plus_mv 218.3, vocm_plus_v 0.8957, m1_margin_minus_mv 65.31, m3_margin_minus_mv 457.1, m5_margin_minus_mv 86.14, m7_margin_minus_mv 452.5, m9_margin_minus_mv 218.3, vocm_minus_v 0.8957 | none | 152 s |
| margins | ss_cold_passives_low | gain_db 66.15, m1_margin_plus_mv 80.36, m3_margin_plus_mv 212.8, m5_margin_plus_mv 53.21, m7_margin_plus_mv 617.9, m9_margin_plus_mv 164.6, vocm_plus_v 0.8993, m1_margin_minus_mv 82.73, m3_margin_minus_mv 612.1, m5_margin_minus_mv 48.09, m7_margin_minus_mv 218.8, m9_margin_minus_mv 164.6, vocm_minus_v 0.8993 | none | 173 s |
| margins | sf_hot_low_supply | gain_db 57.27, m1_margin_plus_mv 60.28, m3_margin_plus_mv 47.45, m5_margin_plus_mv 59.77, m7_margin_plus_mv 539.4, m9_margin_plus_mv 222.2, vocm_plus_v 0.8916, m1_margin_minus_mv 64.6, m3_margin_minus_mv 446.6, m5_margin_minus_mv 53.49, m7_margin_minus_mv 140.6, m9_margin_minus_mv 222.2, vocm_minus_v 0.8916 | none | 110 s |
| margins | fs_cold_high_supply | gain_db 69.99, m1_margin_plus_mv 80.9, m3_margin_plus_mv 222.9, m5_margin_plus_mv 85.11, m7_margin_plus_mv 928.9, m9_margin_plus_mv 159.7, vocm_plus_v 0.9025, m1_margin_minus_mv 83.18, m3_margin_minus_mv 622.2, m5_margin_minus_mv 80.74, m7_margin_minus_mv 529.4, m9_margin_minus_mv 159.7, vocm_minus_v 0.9025 | none | 183 s |
| loop | ss_cold | pm_deg 92.3, fc_mhz 43.79, pm_unity_deg 70.17, fc_unity_mhz 65.02 | none | 7 s |
| loop | ff_hot_low_supply | pm_deg 86.44, fc_mhz 33.2, pm_unity_deg 78.97, fc_unity_mhz 63.12 | none | 6 s |
| loop | ff_hot_passives_high | pm_deg 86.03, fc_mhz 33.66, pm_unity_deg 82.47, fc_unity_mhz 60.37 | none | 7 s |
| loop | ss_cold_passives_low | pm_deg 90.28, fc_mhz 42.94, pm_unity_deg 67.93, fc_unity_mhz 70.03 | none | 7 s |
| loop | sf_hot_low_supply | pm_deg 87.23, fc_mhz 33.46, pm_unity_deg 80.04, fc_unity_mhz 59.41 | none | 6 s |
| loop | fs_cold_high_supply | pm_deg 85.52, fc_mhz 42.4, pm_unity_deg 79.69, fc_unity_mhz 81.22 | none | 8 s |
| cmloop | ss_cold | dc_gain_zero_db 26.8, vocm_zero_v 0.8985, pm_zero_deg 66.26, fc_zero_mhz 13.92, dc_gain_plus_db 25.12, vocm_plus_v 0.8986, pm_plus_deg 70.8, fc_plus_mhz 11.7, dc_gain_minus_db 25.12, vocm_minus_v 0.8986, pm_minus_deg 70.79, fc_minus_mhz 11.7, vod_plus08_v 0.7988, dc_gain_plus08_db -4.787, vocm_plus08_v 0.8677, vod_minus08_v -0.7988, dc_gain_minus08_db -4.789, vocm_minus08_v 0.8677, pm_deg 66.26, fc_mhz 13.92 | none | 20 s |
| cmloop | ff_hot_low_supply | dc_gain_zero_db 27.93, vocm_zero_v 0.8944, pm_zero_deg 63.98, fc_zero_mhz 12.21, dc_gain_plus_db 26.91, vocm_plus_v 0.8944, pm_plus_deg 66.43, fc_plus_mhz 11.21, dc_gain_minus_db 26.91, vocm_minus_v 0.8944, pm_minus_deg 66.42, fc_minus_mhz 11.2, vod_plus08_v 0.7273, dc_gain_plus08_db 18.07, vocm_plus08_v 0.8865, vod_minus08_v -0.7273, dc_gain_minus08_db 18.07, vocm_minus08_v 0.8865, pm_deg 63.98, fc_mhz 12.21 | none | 14 s |
| cmloop | ff_hot_passives_high | dc_gain_zero_db 28.49, vocm_zero_v 0.8966, pm_zero_deg 63.41, fc_zero_mhz 12.4, dc_gain_plus_db 27.78, vocm_plus_v 0.8968, pm_plus_deg 65.63, fc_plus_mhz 11.46, dc_gain_minus_db 27.78, vocm_minus_v 0.8968, pm_minus_deg 65.62, fc_minus_mhz 11.46, vod_plus08_v 0.7893, dc_gain_plus08_db 18.98, vocm_plus08_v 0.8924, vod_minus08_v -0.7893, dc_gain_minus08_db 18.98, vocm_minus08_v 0.8924, pm_deg 63.41, fc_mhz 12.4 | none | 20 s |
| cmloop | ss_cold_passives_low | dc_gain_zero_db 26.9, vocm_zero_v 0.8985, pm_zero_deg 65.01, fc_zero_mhz 14.5, dc_gain_plus_db 25.23, vocm_plus_v 0.8986, pm_plus_deg 69.78, fc_plus_mhz 12.19, dc_gain_minus_db 25.23, vocm_minus_v 0.8986, pm_minus_deg 69.78, fc_minus_mhz 12.19, vod_plus08_v 0.7988, dc_gain_plus08_db -4.704, vocm_plus08_v 0.8677, vod_minus08_v -0.7988, dc_gain_minus08_db -4.707, vocm_minus08_v 0.8677, pm_deg 65.01, fc_mhz 14.5 | none | 20 s |
| cmloop | sf_hot_low_supply | dc_gain_zero_db 27.18, vocm_zero_v 0.8882, pm_zero_deg 67.72, fc_zero_mhz 10.74, dc_gain_plus_db 26.27, vocm_plus_v 0.8878, pm_plus_deg 69.72, fc_plus_mhz 9.916, dc_gain_minus_db 26.27, vocm_minus_v 0.8878, pm_minus_deg 69.72, fc_minus_mhz 9.915, vod_plus08_v 0.7834, dc_gain_plus08_db 13.67, vocm_plus08_v 0.8726, vod_minus08_v -0.7834, dc_gain_minus08_db 13.67, vocm_minus08_v 0.8726, pm_deg 67.72, fc_mhz 10.74 | none | 15 s |
| cmloop | fs_cold_high_supply | dc_gain_zero_db 28.23, vocm_zero_v 0.9051, pm_zero_deg 58.56, fc_zero_mhz 16.93, dc_gain_plus_db 26.53, vocm_plus_v 0.9065, pm_plus_deg 64.74, fc_plus_mhz 14.1, dc_gain_minus_db 26.53, vocm_minus_v 0.9065, pm_minus_deg 64.73, fc_minus_mhz 14.09, vod_plus08_v 0.7994, dc_gain_plus08_db 5.876, vocm_plus08_v 0.9675, vod_minus08_v -0.7994, dc_gain_minus08_db 5.883, vocm_minus08_v 0.9675, pm_deg 58.56, fc_mhz 16.93 | none | 19 s |
| settle | ss_cold | t_settle_ns 29.56, step_v -0.3995 | none | 118 s |
| settle | ff_hot_low_supply | t_settle_ns 35.08, step_v -0.3992 | none | 123 s |
| settle | ff_hot_passives_high | t_settle_ns 35.16, step_v -0.3993 | none | 129 s |
| settle | ss_cold_passives_low | t_settle_ns 28.71, step_v -0.3994 | none | 119 s |
| settle | sf_hot_low_supply | t_settle_ns 36.21, step_v -0.3992 | none | 121 s |
| settle | fs_cold_high_supply | t_settle_ns 27.62, step_v -0.3996 | none | 125 s |
| wake | ss_cold | t_wake_ns 64.06, t_bias_xamp_vbn_tail_ns 44.02, t_bias_xamp_vbp_load_ns 43.43, t_bias_xamp_vbp_cas_ns 46.57, t_bias_xamp_xota_vcasn_ns 48.82, t_bias_xamp_xota_cg_ns 66.83 | none | 87 s |
| wake | ff_hot_low_supply | t_wake_ns 108.3, t_bias_xamp_vbn_tail_ns 38.15, t_bias_xamp_vbp_load_ns 45.97, t_bias_xamp_vbp_cas_ns 53.41, t_bias_xamp_xota_vcasn_ns 94.54, t_bias_xamp_xota_cg_ns 107.1 | none | 89 s |
| wake | ff_hot_passives_high | t_wake_ns 121.4, t_bias_xamp_vbn_tail_ns 34.96, t_bias_xamp_vbp_load_ns 48.98, t_bias_xamp_vbp_cas_ns 98.02, t_bias_xamp_xota_vcasn_ns 112.3, t_bias_xamp_xota_cg_ns 118.3 | none | 94 s |
| wake | ss_cold_passives_low | t_wake_ns 62.65, t_bias_xamp_vbn_tail_ns 35.19, t_bias_xamp_vbp_load_ns 34.72, t_bias_xamp_vbp_cas_ns 49.33, t_bias_xamp_xota_vcasn_ns 56.27, t_bias_xamp_xota_cg_ns 64.57 | none | 90 s |
| wake | sf_hot_low_supply | t_wake_ns 115, t_bias_xamp_vbn_tail_ns 55.37, t_bias_xamp_vbp_load_ns 61.03, t_bias_xamp_vbp_cas_ns 79.06, t_bias_xamp_xota_vcasn_ns 84.05, t_bias_xamp_xota_cg_ns 90.01 | none | 89 s |
| wake | fs_cold_high_supply | t_wake_ns 122.7, t_bias_xamp_vbn_tail_ns 26.18, t_bias_xamp_vbp_load_ns 35.13, t_bias_xamp_vbp_cas_ns 47.95, t_bias_xamp_xota_vcasn_ns 103.1, t_bias_xamp_xota_cg_ns 108.8 | none | 88 s |
| pd | ss_cold | i_vdda_ua 0.0002358, i_vddd_ua 0.002059, i_total_ua 0.002295 | none | 36 s |
| pd | ff_hot_low_supply | i_vdda_ua 0.08015, i_vddd_ua -0.002991, i_total_ua 0.07716 | none | 36 s |
| pd | ff_hot_passives_high | i_vdda_ua 0.159, i_vddd_ua 0.008242, i_total_ua 0.1673 | none | 39 s |
| pd | ss_cold_passives_low | i_vdda_ua 0.0002358, i_vddd_ua 0.002059, i_total_ua 0.002295 | none | 37 s |
| pd | sf_hot_low_supply | i_vdda_ua 0.004239, i_vddd_ua -0.001283, i_total_ua 0.002956 | none | 39 s |
| pd | fs_cold_high_supply | i_vdda_ua 0.00047, i_vddd_ua -0.00472, i_total_ua -0.00425 | none | 40 s |
