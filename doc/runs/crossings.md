# Crossings

Runs by `make crossings`, started 2026-12-25 19:37 UTC on commit d74de39: `signoff sim sweeps/crossings.toml BENCH --corner CORNER` for each bench and corner below, 3 at once. The core is simulated as Magic extracts it, with capacitance only, and the other blocks as schematics; margins probes devices and runs on the schematic (`--schematic`).

| bench | corner | figures | problems | time |
|---|---|---|---|---|
| margins | ss_cold | gain_db 66.15, m1_margin_plus_mv 80.36, m3_margin_plus_mv 213.1, m5_margin_plus_mv 53.2, m7_margin_plus_mv 617.5, m9_margin_plus_mv 164.8, vocm_plus_v 0.8998, m1_margin_minus_mv 82.73, m3_margin_minus_mv 612.4, m5_margin_minus_mv 48.07, m7_margin_minus_mv 218.3, m9_margin_minus_mv 164.8, vocm_minus_v 0.8998 | none | 212 s |
| margins | ff_hot_low_supply | gain_db 58.48, m1_margin_plus_mv 58.59, m3_margin_plus_mv 60, m5_margin_plus_mv 85.84, m7_margin_plus_mv 495.4, m9_margin_plus_mv 217.8, vocm_plus_v 0.894, m1_margin_minus_mv 62.53, m3_margin_minus_mv 459.2, m5_margin_minus_mv 78.45, m7_margin_minus_mv 96.42, m9_margin_minus_mv 217.8, vocm_minus_v 0.894 | none | 132 s |
| margins | ff_hot_passives_high | gain_db 60.83, m1_margin_plus_mv 61.39, m3_margin_plus_mv 58.52, m5_margin_plus_mv 90.72, m7_margin_plus_mv 850.7, m9_margin_plus_mv 218.8, vocm_plus_v 0.8968, m1_margin_minus_mv 65.3, m3_margin_minus_mv 457.7, m5_margin_minus_mv 86.11, m7_margin_minus_mv 451.4, m9_margin_minus_mv 218.8, vocm_minus_v 0.8968 | none | 169 s |
| margins | ss_cold_passives_low | gain_db 66.15, m1_margin_plus_mv 80.36, m3_margin_plus_mv 213.1, m5_margin_plus_mv 53.2, m7_margin_plus_mv 617.5, m9_margin_plus_mv 164.8, vocm_plus_v 0.8998, m1_margin_minus_mv 82.73, m3_margin_minus_mv 612.4, m5_margin_minus_mv 48.07, m7_margin_minus_mv 218.3, m9_margin_minus_mv 164.8, vocm_minus_v 0.8998 | none | 205 s |
| margins | sf_hot_low_supply | gain_db 57.34, m1_margin_plus_mv 60.29, m3_margin_plus_mv 48.4, m5_margin_plus_mv 59.74, m7_margin_plus_mv 537.7, m9_margin_plus_mv 222.9, vocm_plus_v 0.8933, m1_margin_minus_mv 64.58, m3_margin_minus_mv 447.5, m5_margin_minus_mv 53.43, m7_margin_minus_mv 138.9, m9_margin_minus_mv 222.9, vocm_minus_v 0.8933 | none | 127 s |
| margins | fs_cold_high_supply | gain_db 69.99, m1_margin_plus_mv 80.9, m3_margin_plus_mv 222.9, m5_margin_plus_mv 85.11, m7_margin_plus_mv 928.8, m9_margin_plus_mv 159.8, vocm_plus_v 0.9026, m1_margin_minus_mv 83.18, m3_margin_minus_mv 622.2, m5_margin_minus_mv 80.73, m7_margin_minus_mv 529.3, m9_margin_minus_mv 159.8, vocm_minus_v 0.9026 | none | 170 s |
| loop | ss_cold | pm_deg 92.3, fc_mhz 43.79, pm_unity_deg 70.17, fc_unity_mhz 65.02 | none | 11 s |
| loop | ff_hot_low_supply | pm_deg 86.44, fc_mhz 33.2, pm_unity_deg 78.96, fc_unity_mhz 63.12 | none | 9 s |
| loop | ff_hot_passives_high | pm_deg 86.03, fc_mhz 33.66, pm_unity_deg 82.47, fc_unity_mhz 60.37 | none | 12 s |
| loop | ss_cold_passives_low | pm_deg 90.28, fc_mhz 42.94, pm_unity_deg 67.93, fc_unity_mhz 70.03 | none | 12 s |
| loop | sf_hot_low_supply | pm_deg 87.23, fc_mhz 33.46, pm_unity_deg 80.01, fc_unity_mhz 59.41 | none | 9 s |
| loop | fs_cold_high_supply | pm_deg 85.52, fc_mhz 42.4, pm_unity_deg 79.69, fc_unity_mhz 81.21 | none | 10 s |
| cmloop | ss_cold | dc_gain_zero_db 27.29, vocm_zero_v 0.8986, pm_zero_deg 73.25, fc_zero_mhz 14.98, dc_gain_plus_db 25.62, vocm_plus_v 0.8987, pm_plus_deg 76.67, fc_plus_mhz 12.54, dc_gain_minus_db 25.62, vocm_minus_v 0.8987, pm_minus_deg 76.67, fc_minus_mhz 12.53, vod_plus08_v 0.7988, dc_gain_plus08_db -4.298, vocm_plus08_v 0.8678, vod_minus08_v -0.7988, dc_gain_minus08_db -4.3, vocm_minus08_v 0.8678, pm_deg 73.25, fc_mhz 14.98 | none | 24 s |
| cmloop | ff_hot_low_supply | dc_gain_zero_db 28.29, vocm_zero_v 0.8949, pm_zero_deg 71.33, fc_zero_mhz 12.94, dc_gain_plus_db 27.26, vocm_plus_v 0.8951, pm_plus_deg 73.23, fc_plus_mhz 11.83, dc_gain_minus_db 27.26, vocm_minus_v 0.8951, pm_minus_deg 73.22, fc_minus_mhz 11.83, vod_plus08_v 0.7257, dc_gain_plus08_db 18.47, vocm_plus08_v 0.8882, vod_minus08_v -0.7257, dc_gain_minus08_db 18.47, vocm_minus08_v 0.8882, pm_deg 71.33, fc_mhz 12.94 | none | 17 s |
| cmloop | ff_hot_passives_high | dc_gain_zero_db 28.98, vocm_zero_v 0.8971, pm_zero_deg 70.45, fc_zero_mhz 13.32, dc_gain_plus_db 28.27, vocm_plus_v 0.8974, pm_plus_deg 72.14, fc_plus_mhz 12.28, dc_gain_minus_db 28.27, vocm_minus_v 0.8974, pm_minus_deg 72.14, fc_minus_mhz 12.28, vod_plus08_v 0.7894, dc_gain_plus08_db 19.56, vocm_plus08_v 0.8936, vod_minus08_v -0.7894, dc_gain_minus08_db 19.55, vocm_minus08_v 0.8936, pm_deg 70.45, fc_mhz 13.32 | none | 25 s |
| cmloop | ss_cold_passives_low | dc_gain_zero_db 27.39, vocm_zero_v 0.8986, pm_zero_deg 72.25, fc_zero_mhz 15.61, dc_gain_plus_db 25.73, vocm_plus_v 0.8987, pm_plus_deg 75.9, fc_plus_mhz 13.07, dc_gain_minus_db 25.73, vocm_minus_v 0.8987, pm_minus_deg 75.89, fc_minus_mhz 13.07, vod_plus08_v 0.7988, dc_gain_plus08_db -4.215, vocm_plus08_v 0.8678, vod_minus08_v -0.7988, dc_gain_minus08_db -4.217, vocm_minus08_v 0.8678, pm_deg 72.25, fc_mhz 15.61 | none | 24 s |
| cmloop | sf_hot_low_supply | dc_gain_zero_db 27.8, vocm_zero_v 0.8896, pm_zero_deg 73.9, fc_zero_mhz 11.69, dc_gain_plus_db 26.88, vocm_plus_v 0.8894, pm_plus_deg 75.43, fc_plus_mhz 10.77, dc_gain_minus_db 26.88, vocm_minus_v 0.8894, pm_minus_deg 75.43, fc_minus_mhz 10.77, vod_plus08_v 0.7839, dc_gain_plus08_db 14.22, vocm_plus08_v 0.8763, vod_minus08_v -0.7839, dc_gain_minus08_db 14.22, vocm_minus08_v 0.8763, pm_deg 73.9, fc_mhz 11.69 | none | 17 s |
| cmloop | fs_cold_high_supply | dc_gain_zero_db 28.59, vocm_zero_v 0.9046, pm_zero_deg 67.2, fc_zero_mhz 18.05, dc_gain_plus_db 26.89, vocm_plus_v 0.9059, pm_plus_deg 72.01, fc_plus_mhz 14.94, dc_gain_minus_db 26.89, vocm_minus_v 0.9059, pm_minus_deg 72, fc_minus_mhz 14.94, vod_plus08_v 0.7994, dc_gain_plus08_db 5.062, vocm_plus08_v 0.9627, vod_minus08_v -0.7994, dc_gain_minus08_db 5.068, vocm_minus08_v 0.9627, pm_deg 67.2, fc_mhz 18.05 | none | 23 s |
| settle | ss_cold | t_settle_ns 29.55, step_v -0.3995 | none | 156 s |
| settle | ff_hot_low_supply | t_settle_ns 35.07, step_v -0.3992 | none | 159 s |
| settle | ff_hot_passives_high | t_settle_ns 35.15, step_v -0.3993 | none | 163 s |
| settle | ss_cold_passives_low | t_settle_ns 28.71, step_v -0.3994 | none | 167 s |
| settle | sf_hot_low_supply | t_settle_ns 36.2, step_v -0.3992 | none | 144 s |
| settle | fs_cold_high_supply | t_settle_ns 27.62, step_v -0.3996 | none | 141 s |
| wake | ss_cold | t_wake_ns 65.45, t_bias_xamp_vbn_tail_ns 44.01, t_bias_xamp_vbp_load_ns 43.42, t_bias_xamp_vbp_cas_ns 43.13, t_bias_xamp_xota_vcasn_ns 47.32, t_bias_xamp_xota_cg_ns 65.55 | none | 117 s |
| wake | ff_hot_low_supply | t_wake_ns 85.06, t_bias_xamp_vbn_tail_ns 39.01, t_bias_xamp_vbp_load_ns 43.63, t_bias_xamp_vbp_cas_ns 41.24, t_bias_xamp_xota_vcasn_ns 68.71, t_bias_xamp_xota_cg_ns 70.97 | none | 122 s |
| wake | ff_hot_passives_high | t_wake_ns 118.3, t_bias_xamp_vbn_tail_ns 34.8, t_bias_xamp_vbp_load_ns 48.6, t_bias_xamp_vbp_cas_ns 89.85, t_bias_xamp_xota_vcasn_ns 101, t_bias_xamp_xota_cg_ns 106.8 | none | 122 s |
| wake | ss_cold_passives_low | t_wake_ns 64.57, t_bias_xamp_vbn_tail_ns 35.22, t_bias_xamp_vbp_load_ns 34.66, t_bias_xamp_vbp_cas_ns 44.93, t_bias_xamp_xota_vcasn_ns 49.89, t_bias_xamp_xota_cg_ns 60.18 | none | 113 s |
| wake | sf_hot_low_supply | t_wake_ns 102.7, t_bias_xamp_vbn_tail_ns 55.02, t_bias_xamp_vbp_load_ns 60.92, t_bias_xamp_vbp_cas_ns 74.16, t_bias_xamp_xota_vcasn_ns 79.68, t_bias_xamp_xota_cg_ns 90.92 | none | 113 s |
| wake | fs_cold_high_supply | t_wake_ns 106.1, t_bias_xamp_vbn_tail_ns 26.09, t_bias_xamp_vbp_load_ns 34.81, t_bias_xamp_vbp_cas_ns 47.35, t_bias_xamp_xota_vcasn_ns 97.05, t_bias_xamp_xota_cg_ns 102.6 | none | 108 s |
| pd | ss_cold | i_vdda_ua 0.0002358, i_vddd_ua 0.002059, i_total_ua 0.002295 | none | 39 s |
| pd | ff_hot_low_supply | i_vdda_ua 0.08016, i_vddd_ua -0.002991, i_total_ua 0.07717 | none | 43 s |
| pd | ff_hot_passives_high | i_vdda_ua 0.159, i_vddd_ua 0.008242, i_total_ua 0.1673 | none | 46 s |
| pd | ss_cold_passives_low | i_vdda_ua 0.0002358, i_vddd_ua 0.002059, i_total_ua 0.002295 | none | 47 s |
| pd | sf_hot_low_supply | i_vdda_ua 0.004257, i_vddd_ua -0.001283, i_total_ua 0.002973 | none | 40 s |
| pd | fs_cold_high_supply | i_vdda_ua 0.00047, i_vddd_ua -0.00472, i_total_ua -0.00425 | none | 43 s |
