# Crossings

Runs on the schematic by `make crossings`, started 2026-12-25 17:56 UTC on commit c60c083: `signoff sim sweeps/crossings.toml BENCH --corner CORNER --schematic` for each bench and corner below, 3 at once.

| bench | corner | figures | problems | time |
|---|---|---|---|---|
| margins | ss_cold | gain_db 66.15, m1_margin_plus_mv 80.36, m3_margin_plus_mv 212.8, m5_margin_plus_mv 53.21, m7_margin_plus_mv 617.9, m9_margin_plus_mv 164.6, vocm_plus_v 0.8993, m1_margin_minus_mv 82.73, m3_margin_minus_mv 612.1, m5_margin_minus_mv 48.09, m7_margin_minus_mv 218.8, m9_margin_minus_mv 164.6, vocm_minus_v 0.8993 | none | 207 s |
| margins | ff_hot_low_supply | gain_db 58.45, m1_margin_plus_mv 58.59, m3_margin_plus_mv 59.44, m5_margin_plus_mv 85.86, m7_margin_plus_mv 496.4, m9_margin_plus_mv 217.4, vocm_plus_v 0.893, m1_margin_minus_mv 62.54, m3_margin_minus_mv 458.6, m5_margin_minus_mv 78.5, m7_margin_minus_mv 97.41, m9_margin_minus_mv 217.4, vocm_minus_v 0.893 | none | 130 s |
| margins | ff_hot_passives_high | gain_db 60.76, m1_margin_plus_mv 61.39, m3_margin_plus_mv 57.91, m5_margin_plus_mv 90.74, m7_margin_plus_mv 851.8, m9_margin_plus_mv 218.3, vocm_plus_v 0.8957, m1_margin_minus_mv 65.31, m3_margin_minus_mv 457.1, m5_margin_minus_mv 86.14, m7_margin_minus_mv 452.5, m9_margin_minus_mv 218.3, vocm_minus_v 0.8957 | none | 177 s |
| margins | ss_cold_passives_low | gain_db 66.15, m1_margin_plus_mv 80.36, m3_margin_plus_mv 212.8, m5_margin_plus_mv 53.21, m7_margin_plus_mv 617.9, m9_margin_plus_mv 164.6, vocm_plus_v 0.8993, m1_margin_minus_mv 82.73, m3_margin_minus_mv 612.1, m5_margin_minus_mv 48.09, m7_margin_minus_mv 218.8, m9_margin_minus_mv 164.6, vocm_minus_v 0.8993 | none | 199 s |
| margins | sf_hot_low_supply | gain_db 57.27, m1_margin_plus_mv 60.28, m3_margin_plus_mv 47.45, m5_margin_plus_mv 59.77, m7_margin_plus_mv 539.4, m9_margin_plus_mv 222.2, vocm_plus_v 0.8916, m1_margin_minus_mv 64.6, m3_margin_minus_mv 446.6, m5_margin_minus_mv 53.49, m7_margin_minus_mv 140.6, m9_margin_minus_mv 222.2, vocm_minus_v 0.8916 | none | 124 s |
| margins | fs_cold_high_supply | gain_db 69.99, m1_margin_plus_mv 80.9, m3_margin_plus_mv 222.9, m5_margin_plus_mv 85.11, m7_margin_plus_mv 928.9, m9_margin_plus_mv 159.7, vocm_plus_v 0.9025, m1_margin_minus_mv 83.18, m3_margin_minus_mv 622.2, m5_margin_minus_mv 80.74, m7_margin_minus_mv 529.4, m9_margin_minus_mv 159.7, vocm_minus_v 0.9025 | none | 193 s |
| loop | ss_cold | pm_deg 92.71, fc_mhz 45.43, pm_unity_deg 70.65, fc_unity_mhz 66.47 | none | 5 s |
| loop | ff_hot_low_supply | pm_deg 86.56, fc_mhz 34.42, pm_unity_deg 79.33, fc_unity_mhz 64.63 | none | 4 s |
| loop | ff_hot_passives_high | pm_deg 86.14, fc_mhz 34.78, pm_unity_deg 82.83, fc_unity_mhz 61.72 | none | 5 s |
| loop | ss_cold_passives_low | pm_deg 90.6, fc_mhz 44.64, pm_unity_deg 68.36, fc_unity_mhz 71.69 | none | 5 s |
| loop | sf_hot_low_supply | pm_deg 87.4, fc_mhz 34.59, pm_unity_deg 80.36, fc_unity_mhz 60.73 | none | 4 s |
| loop | fs_cold_high_supply | pm_deg 85.6, fc_mhz 43.98, pm_unity_deg 79.99, fc_unity_mhz 83.16 | none | 5 s |
| cmloop | ss_cold | dc_gain_zero_db 27, vocm_zero_v 0.8991, pm_zero_deg 69.07, fc_zero_mhz 14.51, dc_gain_plus_db 25.31, vocm_plus_v 0.8993, pm_plus_deg 73.18, fc_plus_mhz 12.15, dc_gain_minus_db 25.31, vocm_minus_v 0.8993, pm_minus_deg 73.18, fc_minus_mhz 12.15, vod_plus08_v 0.7988, dc_gain_plus08_db -6.239, vocm_plus08_v 0.875, vod_minus08_v -0.7988, dc_gain_minus08_db -6.239, vocm_minus08_v 0.875, pm_deg 69.07, fc_mhz 14.51 | none | 13 s |
| cmloop | ff_hot_low_supply | dc_gain_zero_db 27.94, vocm_zero_v 0.8931, pm_zero_deg 67.71, fc_zero_mhz 12.58, dc_gain_plus_db 26.92, vocm_plus_v 0.893, pm_plus_deg 69.86, fc_plus_mhz 11.53, dc_gain_minus_db 26.92, vocm_minus_v 0.893, pm_minus_deg 69.86, fc_minus_mhz 11.53, vod_plus08_v 0.7295, dc_gain_plus08_db 17.93, vocm_plus08_v 0.884, vod_minus08_v -0.7295, dc_gain_minus08_db 17.93, vocm_minus08_v 0.884, pm_deg 67.71, fc_mhz 12.58 | none | 11 s |
| cmloop | ff_hot_passives_high | dc_gain_zero_db 28.51, vocm_zero_v 0.8955, pm_zero_deg 67.38, fc_zero_mhz 12.78, dc_gain_plus_db 27.79, vocm_plus_v 0.8957, pm_plus_deg 69.33, fc_plus_mhz 11.79, dc_gain_minus_db 27.79, vocm_minus_v 0.8957, pm_minus_deg 69.33, fc_minus_mhz 11.79, vod_plus08_v 0.7891, dc_gain_plus08_db 18.77, vocm_plus08_v 0.8899, vod_minus08_v -0.7891, dc_gain_minus08_db 18.77, vocm_minus08_v 0.8899, pm_deg 67.38, fc_mhz 12.78 | none | 12 s |
| cmloop | ss_cold_passives_low | dc_gain_zero_db 27.09, vocm_zero_v 0.8991, pm_zero_deg 67.89, fc_zero_mhz 15.13, dc_gain_plus_db 25.41, vocm_plus_v 0.8993, pm_plus_deg 72.24, fc_plus_mhz 12.67, dc_gain_minus_db 25.41, vocm_minus_v 0.8993, pm_minus_deg 72.24, fc_minus_mhz 12.67, vod_plus08_v 0.7988, dc_gain_plus08_db -6.16, vocm_plus08_v 0.875, vod_minus08_v -0.7988, dc_gain_minus08_db -6.16, vocm_minus08_v 0.875, pm_deg 67.89, fc_mhz 15.13 | none | 13 s |
| cmloop | sf_hot_low_supply | dc_gain_zero_db 27.42, vocm_zero_v 0.8917, pm_zero_deg 70.16, fc_zero_mhz 11.26, dc_gain_plus_db 26.5, vocm_plus_v 0.8916, pm_plus_deg 71.98, fc_plus_mhz 10.38, dc_gain_minus_db 26.5, vocm_minus_v 0.8916, pm_minus_deg 71.98, fc_minus_mhz 10.38, vod_plus08_v 0.7845, dc_gain_plus08_db 13.86, vocm_plus08_v 0.8798, vod_minus08_v -0.7845, dc_gain_minus08_db 13.86, vocm_minus08_v 0.8798, pm_deg 70.16, fc_mhz 11.26 | none | 11 s |
| cmloop | fs_cold_high_supply | dc_gain_zero_db 28.18, vocm_zero_v 0.9018, pm_zero_deg 63.98, fc_zero_mhz 17.42, dc_gain_plus_db 26.45, vocm_plus_v 0.9025, pm_plus_deg 69.33, fc_plus_mhz 14.41, dc_gain_minus_db 26.45, vocm_minus_v 0.9025, pm_minus_deg 69.33, fc_minus_mhz 14.41, vod_plus08_v 0.7994, dc_gain_plus08_db -4.866, vocm_plus08_v 0.9238, vod_minus08_v -0.7994, dc_gain_minus08_db -4.866, vocm_minus08_v 0.9238, pm_deg 63.98, fc_mhz 17.42 | none | 15 s |
| settle | ss_cold | t_settle_ns 28.82, step_v -0.3995 | none | 87 s |
| settle | ff_hot_low_supply | t_settle_ns 34.06, step_v -0.3992 | none | 91 s |
| settle | ff_hot_passives_high | t_settle_ns 34.26, step_v -0.3994 | none | 90 s |
| settle | ss_cold_passives_low | t_settle_ns 27.89, step_v -0.3994 | none | 84 s |
| settle | sf_hot_low_supply | t_settle_ns 35.29, step_v -0.3992 | none | 89 s |
| settle | fs_cold_high_supply | t_settle_ns 26.82, step_v -0.3996 | none | 90 s |
| wake | ss_cold | t_wake_ns 66.94, t_bias_xamp_vbn_tail_ns 43.93, t_bias_xamp_vbp_load_ns 43.32, t_bias_xamp_vbp_cas_ns 43, t_bias_xamp_xota_vcasn_ns 58.22, t_bias_xamp_xota_cg_ns 68.27 | none | 66 s |
| wake | ff_hot_low_supply | t_wake_ns 101.7, t_bias_xamp_vbn_tail_ns 38.19, t_bias_xamp_vbp_load_ns 35.19, t_bias_xamp_vbp_cas_ns 40.71, t_bias_xamp_xota_vcasn_ns 69.67, t_bias_xamp_xota_cg_ns 96.25 | none | 66 s |
| wake | ff_hot_passives_high | t_wake_ns 116.2, t_bias_xamp_vbn_tail_ns 34.74, t_bias_xamp_vbp_load_ns 47.79, t_bias_xamp_vbp_cas_ns 90.23, t_bias_xamp_xota_vcasn_ns 100.9, t_bias_xamp_xota_cg_ns 107.7 | none | 65 s |
| wake | ss_cold_passives_low | t_wake_ns 55.63, t_bias_xamp_vbn_tail_ns 35.11, t_bias_xamp_vbp_load_ns 34.57, t_bias_xamp_vbp_cas_ns 42.87, t_bias_xamp_xota_vcasn_ns 47.37, t_bias_xamp_xota_cg_ns 55.24 | none | 64 s |
| wake | sf_hot_low_supply | t_wake_ns 91.02, t_bias_xamp_vbn_tail_ns 54.61, t_bias_xamp_vbp_load_ns 58.18, t_bias_xamp_vbp_cas_ns 71.35, t_bias_xamp_xota_vcasn_ns 74.14, t_bias_xamp_xota_cg_ns 81.81 | none | 65 s |
| wake | fs_cold_high_supply | t_wake_ns 99.26, t_bias_xamp_vbn_tail_ns 25.71, t_bias_xamp_vbp_load_ns 34.08, t_bias_xamp_vbp_cas_ns 46.05, t_bias_xamp_xota_vcasn_ns 92.37, t_bias_xamp_xota_cg_ns 98.35 | none | 64 s |
| pd | ss_cold | i_vdda_ua 0.0001884, i_vddd_ua 0.002059, i_total_ua 0.002247 | none | 27 s |
| pd | ff_hot_low_supply | i_vdda_ua 0.08013, i_vddd_ua -0.002991, i_total_ua 0.07714 | none | 28 s |
| pd | ff_hot_passives_high | i_vdda_ua 0.159, i_vddd_ua 0.008311, i_total_ua 0.1673 | none | 27 s |
| pd | ss_cold_passives_low | i_vdda_ua 0.0001884, i_vddd_ua 0.002059, i_total_ua 0.002247 | none | 27 s |
| pd | sf_hot_low_supply | i_vdda_ua 0.004227, i_vddd_ua -0.001283, i_total_ua 0.002944 | none | 26 s |
| pd | fs_cold_high_supply | i_vdda_ua 0.0004013, i_vddd_ua -0.00472, i_total_ua -0.004319 | none | 24 s |
