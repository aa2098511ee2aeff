# Crossings

Runs on the schematic by `make crossings`, started 2026-12-25 17:35 UTC on commit 08f6a37: `signoff sim sweeps/crossings.toml BENCH --corner CORNER --schematic` for each bench and corner below, 3 at once.

| bench | corner | figures | problems | time |
|---|---|---|---|---|
| margins | ss_cold | gain_db 65.04, m1_margin_plus_mv 69.41, m3_margin_plus_mv 233.3, m5_margin_plus_mv 53.53, m7_margin_plus_mv 615.5, m9_margin_plus_mv 146.4, vocm_plus_v 0.9017, m1_margin_minus_mv 71.75, m3_margin_minus_mv 632.7, m5_margin_minus_mv 48.38, m7_margin_minus_mv 216.3, m9_margin_minus_mv 146.4, vocm_minus_v 0.9017 | none | 216 s |
| margins | ff_hot_low_supply | gain_db 57.99, m1_margin_plus_mv 42.43, m3_margin_plus_mv 86.27, m5_margin_plus_mv 86.28, m7_margin_plus_mv 493.8, m9_margin_plus_mv 193.2, vocm_plus_v 0.8956, m1_margin_minus_mv 45.92, m3_margin_minus_mv 485.5, m5_margin_minus_mv 78.85, m7_margin_minus_mv 94.77, m9_margin_minus_mv 193.2, vocm_minus_v 0.8956 | none | 139 s |
| margins | ff_hot_passives_high | gain_db 60.67, m1_margin_plus_mv 45.1, m3_margin_plus_mv 84.8, m5_margin_plus_mv 91.17, m7_margin_plus_mv 849.3, m9_margin_plus_mv 194, vocm_plus_v 0.8981, m1_margin_minus_mv 48.53, m3_margin_minus_mv 484.1, m5_margin_minus_mv 86.56, m7_margin_minus_mv 450, m9_margin_minus_mv 194, vocm_minus_v 0.8981 | none | 191 s |
| margins | ss_cold_passives_low | gain_db 65.04, m1_margin_plus_mv 69.41, m3_margin_plus_mv 233.3, m5_margin_plus_mv 53.53, m7_margin_plus_mv 615.5, m9_margin_plus_mv 146.4, vocm_plus_v 0.9017, m1_margin_minus_mv 71.75, m3_margin_minus_mv 632.7, m5_margin_minus_mv 48.38, m7_margin_minus_mv 216.3, m9_margin_minus_mv 146.4, vocm_minus_v 0.9017 | none | 208 s |
| margins | sf_hot_low_supply | gain_db 57.2, m1_margin_plus_mv 44.09, m3_margin_plus_mv 74.35, m5_margin_plus_mv 60.15, m7_margin_plus_mv 536.7, m9_margin_plus_mv 197.9, vocm_plus_v 0.8943, m1_margin_minus_mv 47.81, m3_margin_minus_mv 473.6, m5_margin_minus_mv 53.82, m7_margin_minus_mv 137.8, m9_margin_minus_mv 197.9, vocm_minus_v 0.8943 | none | 130 s |
| margins | fs_cold_high_supply | gain_db 68.82, m1_margin_plus_mv 70.01, m3_margin_plus_mv 243.3, m5_margin_plus_mv 85.48, m7_margin_plus_mv 926.6, m9_margin_plus_mv 141.4, vocm_plus_v 0.9048, m1_margin_minus_mv 72.25, m3_margin_minus_mv 642.6, m5_margin_minus_mv 81.11, m7_margin_minus_mv 527.1, m9_margin_minus_mv 141.4, vocm_minus_v 0.9048 | none | 195 s |
| loop | ss_cold | pm_deg 93.63, fc_mhz 42.64, pm_unity_deg 72.97, fc_unity_mhz 62.37 | none | 6 s |
| loop | ff_hot_low_supply | pm_deg 87.32, fc_mhz 32.15, pm_unity_deg 81.44, fc_unity_mhz 58.4 | none | 5 s |
| loop | ff_hot_passives_high | pm_deg 86.93, fc_mhz 32.13, pm_unity_deg 84.47, fc_unity_mhz 55.58 | none | 5 s |
| loop | ss_cold_passives_low | pm_deg 91.53, fc_mhz 42.49, pm_unity_deg 71.09, fc_unity_mhz 67.5 | none | 6 s |
| loop | sf_hot_low_supply | pm_deg 88.17, fc_mhz 31.89, pm_unity_deg 82.36, fc_unity_mhz 54.73 | none | 5 s |
| loop | fs_cold_high_supply | pm_deg 86.33, fc_mhz 41.93, pm_unity_deg 81.79, fc_unity_mhz 76.56 | none | 7 s |
| cmloop | ss_cold | dc_gain_zero_db 26.13, vocm_zero_v 0.9012, pm_zero_deg 69.1, fc_zero_mhz 14.53, dc_gain_plus_db 24.47, vocm_plus_v 0.9017, pm_plus_deg 73.29, fc_plus_mhz 12.17, dc_gain_minus_db 24.47, vocm_minus_v 0.9017, pm_minus_deg 73.29, fc_minus_mhz 12.17, vod_plus08_v 0.7987, dc_gain_plus08_db -9.967, vocm_plus08_v 0.9026, vod_minus08_v -0.7987, dc_gain_minus08_db -9.967, vocm_minus08_v 0.9026, pm_deg 69.1, fc_mhz 14.53 | none | 13 s |
| cmloop | ff_hot_low_supply | dc_gain_zero_db 27.21, vocm_zero_v 0.8955, pm_zero_deg 67.79, fc_zero_mhz 12.57, dc_gain_plus_db 26.22, vocm_plus_v 0.8956, pm_plus_deg 70.01, fc_plus_mhz 11.53, dc_gain_minus_db 26.22, vocm_minus_v 0.8956, pm_minus_deg 70.01, fc_minus_mhz 11.53, vod_plus08_v 0.726, dc_gain_plus08_db 17.99, vocm_plus08_v 0.8882, vod_minus08_v -0.726, dc_gain_minus08_db 17.99, vocm_minus08_v 0.8882, pm_deg 67.79, fc_mhz 12.57 | none | 11 s |
| cmloop | ff_hot_passives_high | dc_gain_zero_db 27.77, vocm_zero_v 0.8978, pm_zero_deg 67.43, fc_zero_mhz 12.77, dc_gain_plus_db 27.06, vocm_plus_v 0.8981, pm_plus_deg 69.45, fc_plus_mhz 11.79, dc_gain_minus_db 27.06, vocm_minus_v 0.8981, pm_minus_deg 69.45, fc_minus_mhz 11.79, vod_plus08_v 0.7907, dc_gain_plus08_db 18.66, vocm_plus08_v 0.8952, vod_minus08_v -0.7907, dc_gain_minus08_db 18.66, vocm_minus08_v 0.8952, pm_deg 67.43, fc_mhz 12.77 | none | 14 s |
| cmloop | ss_cold_passives_low | dc_gain_zero_db 26.21, vocm_zero_v 0.9012, pm_zero_deg 67.91, fc_zero_mhz 15.15, dc_gain_plus_db 24.55, vocm_plus_v 0.9017, pm_plus_deg 72.36, fc_plus_mhz 12.69, dc_gain_minus_db 24.55, vocm_minus_v 0.9017, pm_minus_deg 72.36, fc_minus_mhz 12.69, vod_plus08_v 0.7987, dc_gain_plus08_db -9.903, vocm_plus08_v 0.9026, vod_minus08_v -0.7987, dc_gain_minus08_db -9.903, vocm_minus08_v 0.9026, pm_deg 67.91, fc_mhz 15.15 | none | 14 s |
| cmloop | sf_hot_low_supply | dc_gain_zero_db 26.74, vocm_zero_v 0.8942, pm_zero_deg 70.24, fc_zero_mhz 11.27, dc_gain_plus_db 25.84, vocm_plus_v 0.8943, pm_plus_deg 72.12, fc_plus_mhz 10.41, dc_gain_minus_db 25.84, vocm_minus_v 0.8943, pm_minus_deg 72.12, fc_minus_mhz 10.41, vod_plus08_v 0.7864, dc_gain_plus08_db 13.73, vocm_plus08_v 0.8848, vod_minus08_v -0.7864, dc_gain_minus08_db 13.73, vocm_minus08_v 0.8848, pm_deg 70.24, fc_mhz 11.27 | none | 10 s |
| cmloop | fs_cold_high_supply | dc_gain_zero_db 27.21, vocm_zero_v 0.9037, pm_zero_deg 63.93, fc_zero_mhz 17.39, dc_gain_plus_db 25.5, vocm_plus_v 0.9048, pm_plus_deg 69.41, fc_plus_mhz 14.39, dc_gain_minus_db 25.5, vocm_minus_v 0.9048, pm_minus_deg 69.41, fc_minus_mhz 14.39, vod_plus08_v 0.7994, dc_gain_plus08_db 0.2985, vocm_plus08_v 0.9493, vod_minus08_v -0.7994, dc_gain_minus08_db 0.2985, vocm_minus08_v 0.9493, pm_deg 63.93, fc_mhz 17.39 | none | 14 s |
| settle | ss_cold | t_settle_ns 30.61, step_v -0.3995 | none | 94 s |
| settle | ff_hot_low_supply | t_settle_ns 36.63, step_v -0.3992 | none | 93 s |
| settle | ff_hot_passives_high | t_settle_ns 37.16, step_v -0.3993 | none | 99 s |
| settle | ss_cold_passives_low | t_settle_ns 29.37, step_v -0.3995 | none | 90 s |
| settle | sf_hot_low_supply | t_settle_ns 38.27, step_v -0.3992 | none | 94 s |
| settle | fs_cold_high_supply | t_settle_ns 28.26, step_v -0.3996 | none | 94 s |
| wake | ss_cold | t_wake_ns 66.1, t_bias_xamp_vbn_tail_ns 43.93, t_bias_xamp_vbp_load_ns 43.32, t_bias_xamp_vbp_cas_ns 42.99, t_bias_xamp_xota_vcasn_ns 58.3, t_bias_xamp_xota_cg_ns 68.01 | none | 66 s |
| wake | ff_hot_low_supply | t_wake_ns 99.94, t_bias_xamp_vbn_tail_ns 38.21, t_bias_xamp_vbp_load_ns 35.19, t_bias_xamp_vbp_cas_ns 40.73, t_bias_xamp_xota_vcasn_ns 69.04, t_bias_xamp_xota_cg_ns 94.92 | none | 67 s |
| wake | ff_hot_passives_high | t_wake_ns 116.9, t_bias_xamp_vbn_tail_ns 34.74, t_bias_xamp_vbp_load_ns 47.79, t_bias_xamp_vbp_cas_ns 91.23, t_bias_xamp_xota_vcasn_ns 102.4, t_bias_xamp_xota_cg_ns 109 | none | 70 s |
| wake | ss_cold_passives_low | t_wake_ns 54.38, t_bias_xamp_vbn_tail_ns 35.11, t_bias_xamp_vbp_load_ns 34.57, t_bias_xamp_vbp_cas_ns 42.85, t_bias_xamp_xota_vcasn_ns 47.65, t_bias_xamp_xota_cg_ns 54.79 | none | 65 s |
| wake | sf_hot_low_supply | t_wake_ns 91.17, t_bias_xamp_vbn_tail_ns 54.62, t_bias_xamp_vbp_load_ns 58.2, t_bias_xamp_vbp_cas_ns 71.13, t_bias_xamp_xota_vcasn_ns 74.24, t_bias_xamp_xota_cg_ns 81.76 | none | 65 s |
| wake | fs_cold_high_supply | t_wake_ns 100.2, t_bias_xamp_vbn_tail_ns 25.73, t_bias_xamp_vbp_load_ns 34.1, t_bias_xamp_vbp_cas_ns 46.06, t_bias_xamp_xota_vcasn_ns 93.77, t_bias_xamp_xota_cg_ns 99.63 | none | 68 s |
| pd | ss_cold | i_vdda_ua 0.0001884, i_vddd_ua 0.002059, i_total_ua 0.002247 | none | 28 s |
| pd | ff_hot_low_supply | i_vdda_ua 0.08009, i_vddd_ua -0.002991, i_total_ua 0.0771 | none | 27 s |
| pd | ff_hot_passives_high | i_vdda_ua 0.159, i_vddd_ua 0.008242, i_total_ua 0.1672 | none | 27 s |
| pd | ss_cold_passives_low | i_vdda_ua 0.0001884, i_vddd_ua 0.002059, i_total_ua 0.002247 | none | 27 s |
| pd | sf_hot_low_supply | i_vdda_ua 0.00419, i_vddd_ua -0.001283, i_total_ua 0.002906 | none | 27 s |
| pd | fs_cold_high_supply | i_vdda_ua 0.0004013, i_vddd_ua -0.00472, i_total_ua -0.004319 | none | 27 s |
