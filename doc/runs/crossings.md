# Crossings

Runs by `make crossings`, started 2026-12-26 05:25 UTC on commit c47db5a: `signoff sim sweeps/crossings.toml BENCH --corner CORNER` for each bench and corner below, 3 at once. The core is simulated as Magic extracts it, with capacitance only, and the other blocks as schematics; margins probes devices and runs on the schematic (`--schematic`).

Added by hand after the run, not by `make crossings`: these runs predate the supply detector (`pgood`) and the level shifters. The settle, wake and pd benches run the whole IP; with the detector in it, the IP stays in power-down at sf_hot_low_supply, so it neither wakes nor settles there and draws more than 1 uA. The margins, loop and cmloop benches run the amplifier without the detector.

| bench | corner | figures | problems | time |
|---|---|---|---|---|
| margins | ss_cold | gain_db 65.64, m1_margin_plus_mv 75.55, m3_margin_plus_mv 237.2, m5_margin_plus_mv 53.21, m7_margin_plus_mv 617.4, m9_margin_plus_mv 164.7, vocm_plus_v 0.8998, m1_margin_minus_mv 78.19, m3_margin_minus_mv 636, m5_margin_minus_mv 48.08, m7_margin_minus_mv 218.3, m9_margin_minus_mv 164.7, vocm_minus_v 0.8998 | none | 4 s |
| margins | ff_hot_low_supply | gain_db 59.91, m1_margin_plus_mv 62.74, m3_margin_plus_mv 83.34, m5_margin_plus_mv 85.84, m7_margin_plus_mv 495.4, m9_margin_plus_mv 218, vocm_plus_v 0.894, m1_margin_minus_mv 66.68, m3_margin_minus_mv 481.8, m5_margin_minus_mv 78.46, m7_margin_minus_mv 96.38, m9_margin_minus_mv 218, vocm_minus_v 0.894 | none | 4 s |
| margins | ff_hot_passives_high | gain_db 62.73, m1_margin_plus_mv 65.13, m3_margin_plus_mv 82.35, m5_margin_plus_mv 90.72, m7_margin_plus_mv 850.7, m9_margin_plus_mv 218.9, vocm_plus_v 0.8968, m1_margin_minus_mv 69.03, m3_margin_minus_mv 480.8, m5_margin_minus_mv 86.11, m7_margin_minus_mv 451.4, m9_margin_minus_mv 218.9, vocm_minus_v 0.8968 | none | 4 s |
| margins | ss_cold_passives_low | gain_db 65.64, m1_margin_plus_mv 75.55, m3_margin_plus_mv 237.2, m5_margin_plus_mv 53.21, m7_margin_plus_mv 617.4, m9_margin_plus_mv 164.7, vocm_plus_v 0.8998, m1_margin_minus_mv 78.19, m3_margin_minus_mv 636, m5_margin_minus_mv 48.08, m7_margin_minus_mv 218.3, m9_margin_minus_mv 164.7, vocm_minus_v 0.8998 | none | 4 s |
| margins | sf_hot_low_supply | gain_db 59.12, m1_margin_plus_mv 63.53, m3_margin_plus_mv 72.84, m5_margin_plus_mv 59.74, m7_margin_plus_mv 537.7, m9_margin_plus_mv 223, vocm_plus_v 0.8933, m1_margin_minus_mv 67.67, m3_margin_minus_mv 471.2, m5_margin_minus_mv 53.43, m7_margin_minus_mv 138.9, m9_margin_minus_mv 223, vocm_minus_v 0.8933 | none | 4 s |
| margins | fs_cold_high_supply | gain_db 69.21, m1_margin_plus_mv 76.47, m3_margin_plus_mv 246.6, m5_margin_plus_mv 85.11, m7_margin_plus_mv 928.8, m9_margin_plus_mv 159.7, vocm_plus_v 0.9026, m1_margin_minus_mv 79.03, m3_margin_minus_mv 645.4, m5_margin_minus_mv 80.74, m7_margin_minus_mv 529.3, m9_margin_minus_mv 159.7, vocm_minus_v 0.9026 | none | 4 s |
| loop | ss_cold | pm_deg 92.46, fc_mhz 43.47, pm_unity_deg 70.42, fc_unity_mhz 64.71 | none | 9 s |
| loop | ff_hot_low_supply | pm_deg 86.65, fc_mhz 33.4, pm_unity_deg 79.34, fc_unity_mhz 63.46 | none | 7 s |
| loop | ff_hot_passives_high | pm_deg 86.24, fc_mhz 33.81, pm_unity_deg 82.84, fc_unity_mhz 60.66 | none | 10 s |
| loop | ss_cold_passives_low | pm_deg 90.45, fc_mhz 42.62, pm_unity_deg 68.22, fc_unity_mhz 69.69 | none | 8 s |
| loop | sf_hot_low_supply | pm_deg 87.46, fc_mhz 33.6, pm_unity_deg 80.37, fc_unity_mhz 59.66 | none | 9 s |
| loop | fs_cold_high_supply | pm_deg 85.72, fc_mhz 42.09, pm_unity_deg 80.04, fc_unity_mhz 80.78 | none | 9 s |
| cmloop | ss_cold | dc_gain_zero_db 27.29, vocm_zero_v 0.8987, pm_zero_deg 73.37, fc_zero_mhz 14.86, dc_gain_plus_db 25.63, vocm_plus_v 0.8988, pm_plus_deg 76.78, fc_plus_mhz 12.44, dc_gain_minus_db 25.63, vocm_minus_v 0.8988, pm_minus_deg 76.78, fc_minus_mhz 12.43, vod_plus08_v 0.7989, dc_gain_plus08_db -4.374, vocm_plus08_v 0.8683, vod_minus08_v -0.7989, dc_gain_minus08_db -4.375, vocm_minus08_v 0.8683, pm_deg 73.37, fc_mhz 14.86 | none | 21 s |
| cmloop | ff_hot_low_supply | dc_gain_zero_db 28.31, vocm_zero_v 0.8949, pm_zero_deg 71.42, fc_zero_mhz 12.85, dc_gain_plus_db 27.28, vocm_plus_v 0.8951, pm_plus_deg 73.35, fc_plus_mhz 11.77, dc_gain_minus_db 27.28, vocm_minus_v 0.8951, pm_minus_deg 73.34, fc_minus_mhz 11.76, vod_plus08_v 0.7268, dc_gain_plus08_db 18.64, vocm_plus08_v 0.8881, vod_minus08_v -0.7268, dc_gain_minus08_db 18.64, vocm_minus08_v 0.8881, pm_deg 71.42, fc_mhz 12.85 | none | 15 s |
| cmloop | ff_hot_passives_high | dc_gain_zero_db 28.98, vocm_zero_v 0.8971, pm_zero_deg 70.54, fc_zero_mhz 13.23, dc_gain_plus_db 28.27, vocm_plus_v 0.8974, pm_plus_deg 72.27, fc_plus_mhz 12.21, dc_gain_minus_db 28.27, vocm_minus_v 0.8974, pm_minus_deg 72.27, fc_minus_mhz 12.21, vod_plus08_v 0.792, dc_gain_plus08_db 19.66, vocm_plus08_v 0.8934, vod_minus08_v -0.792, dc_gain_minus08_db 19.65, vocm_minus08_v 0.8934, pm_deg 70.54, fc_mhz 13.23 | none | 26 s |
| cmloop | ss_cold_passives_low | dc_gain_zero_db 27.39, vocm_zero_v 0.8987, pm_zero_deg 72.39, fc_zero_mhz 15.48, dc_gain_plus_db 25.73, vocm_plus_v 0.8988, pm_plus_deg 76.02, fc_plus_mhz 12.96, dc_gain_minus_db 25.73, vocm_minus_v 0.8988, pm_minus_deg 76.02, fc_minus_mhz 12.96, vod_plus08_v 0.7989, dc_gain_plus08_db -4.285, vocm_plus08_v 0.8683, vod_minus08_v -0.7989, dc_gain_minus08_db -4.288, vocm_minus08_v 0.8683, pm_deg 72.39, fc_mhz 15.48 | none | 23 s |
| cmloop | sf_hot_low_supply | dc_gain_zero_db 27.82, vocm_zero_v 0.8897, pm_zero_deg 73.97, fc_zero_mhz 11.62, dc_gain_plus_db 26.91, vocm_plus_v 0.8895, pm_plus_deg 75.54, fc_plus_mhz 10.71, dc_gain_minus_db 26.91, vocm_minus_v 0.8895, pm_minus_deg 75.54, fc_minus_mhz 10.71, vod_plus08_v 0.7873, dc_gain_plus08_db 14.32, vocm_plus08_v 0.8758, vod_minus08_v -0.7873, dc_gain_minus08_db 14.31, vocm_minus08_v 0.8758, pm_deg 73.97, fc_mhz 11.62 | none | 18 s |
| cmloop | fs_cold_high_supply | dc_gain_zero_db 28.59, vocm_zero_v 0.9046, pm_zero_deg 67.38, fc_zero_mhz 17.9, dc_gain_plus_db 26.89, vocm_plus_v 0.9059, pm_plus_deg 72.16, fc_plus_mhz 14.81, dc_gain_minus_db 26.89, vocm_minus_v 0.9059, pm_minus_deg 72.15, fc_minus_mhz 14.81, vod_plus08_v 0.7994, dc_gain_plus08_db 5.123, vocm_plus08_v 0.9629, vod_minus08_v -0.7994, dc_gain_minus08_db 5.129, vocm_minus08_v 0.9629, pm_deg 67.38, fc_mhz 17.9 | none | 25 s |
| settle | ss_cold | t_settle_ns 29.79, step_v -0.3994 | none | 32 s |
| settle | ff_hot_low_supply | t_settle_ns 34.97, step_v -0.3992 | none | 35 s |
| settle | ff_hot_passives_high | t_settle_ns 35.1, step_v -0.3993 | none | 35 s |
| settle | ss_cold_passives_low | t_settle_ns 28.97, step_v -0.3993 | none | 32 s |
| settle | sf_hot_low_supply | t_settle_ns 36.15, step_v -0.3992 | none | 36 s |
| settle | fs_cold_high_supply | t_settle_ns 27.87, step_v -0.3995 | none | 37 s |
| wake | ss_cold | t_wake_ns 65.76, t_bias_xamp_vbn_tail_ns 44.02, t_bias_xamp_vbp_load_ns 43.43, t_bias_xamp_vbp_cas_ns 43.16, t_bias_xamp_xota_vcasn_ns 46.67, t_bias_xamp_xota_cg_ns 65.71 | none | 59 s |
| wake | ff_hot_low_supply | t_wake_ns 81.14, t_bias_xamp_vbn_tail_ns 39.01, t_bias_xamp_vbp_load_ns 43.76, t_bias_xamp_vbp_cas_ns 41.28, t_bias_xamp_xota_vcasn_ns 68.7, t_bias_xamp_xota_cg_ns 70.95 | none | 56 s |
| wake | ff_hot_passives_high | t_wake_ns 118.5, t_bias_xamp_vbn_tail_ns 34.81, t_bias_xamp_vbp_load_ns 48.59, t_bias_xamp_vbp_cas_ns 89.78, t_bias_xamp_xota_vcasn_ns 101, t_bias_xamp_xota_cg_ns 106.7 | none | 66 s |
| wake | ss_cold_passives_low | t_wake_ns 65.3, t_bias_xamp_vbn_tail_ns 35.22, t_bias_xamp_vbp_load_ns 34.66, t_bias_xamp_vbp_cas_ns 45.31, t_bias_xamp_xota_vcasn_ns 49.82, t_bias_xamp_xota_cg_ns 60.67 | none | 70 s |
| wake | sf_hot_low_supply | t_wake_ns 103.2, t_bias_xamp_vbn_tail_ns 55.04, t_bias_xamp_vbp_load_ns 60.86, t_bias_xamp_vbp_cas_ns 74.37, t_bias_xamp_xota_vcasn_ns 79.87, t_bias_xamp_xota_cg_ns 91.22 | none | 61 s |
| wake | fs_cold_high_supply | t_wake_ns 106.7, t_bias_xamp_vbn_tail_ns 26.07, t_bias_xamp_vbp_load_ns 34.79, t_bias_xamp_vbp_cas_ns 47.32, t_bias_xamp_xota_vcasn_ns 97.41, t_bias_xamp_xota_cg_ns 103 | none | 63 s |
| pd | ss_cold | i_vdda_ua 0.000236, i_vddd_ua 0.601, i_total_ua 0.6012 | none | 151 s |
| pd | ff_hot_low_supply | i_vdda_ua 0.08017, i_vddd_ua 0.7343, i_total_ua 0.8145 | none | 153 s |
| pd | ff_hot_passives_high | i_vdda_ua 0.159, i_vddd_ua 0.8211, i_total_ua 0.9802 | none | 134 s |
| pd | ss_cold_passives_low | i_vdda_ua 0.000236, i_vddd_ua 0.601, i_total_ua 0.6012 | none | 144 s |
| pd | sf_hot_low_supply | i_vdda_ua 0.004257, i_vddd_ua 0.5847, i_total_ua 0.5889 | none | 141 s |
| pd | fs_cold_high_supply | i_vdda_ua 0.0004697, i_vddd_ua 0.8193, i_total_ua 0.8197 | none | 144 s |
