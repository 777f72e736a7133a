Crossing corners
================

The crossing corners of tb/crossings.toml were simulated on 2026-12-25 by ``make crossings``, which calls ``signoff sim tb/crossings.toml BENCH --corner CORNER`` once for each bench and corner, with ``--at range_sel=0,1 --at sampling=0,1`` for loop and step and ``--samples 0`` for transfer. signoff sim reports bolmon_bias, bolmon_biasdist as simulated from their schematics, and every other cell from its extracted layout. A figure is judged against the specification's rows and the project's own, except for offset_sigma, gain_ratio_mismatch, supply_current, function_typ, dc_gain_stretch, offset_sigma_stretch, which hold at the typical corner only, need mismatch samples or are stretch rows.

.. list-table::
   :header-rows: 1
   :widths: 18 8 40 16 18

   * - Corner
     - Bench
     - Figures
     - Limits
     - Status
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - ota
     - iref_ua = 3.9673, out_dc = 0.79963, crossings = 1, f_cross = 6.1449e+06 to 1.144e+07, pm_deg = 72.132, gain_margin_db = 13.755 to 18.157
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - loop
     - iref_ua = 3.9673, sense_mv = -0.3702 (range_sel=1 sampling=0), dc_gain_db = 108.89 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.6831e+06 to 3.7679e+06, pm_deg = 64.439 (range_sel=1 sampling=1), gain_margin_db = 23.129 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - step
     - iref_ua = 3.9673, settle_rise_us = 1.1213 to 1.2379, settle_fall_us = 1.1158 to 1.2561, settle_us = 1.2561 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - transfer
     - vos_mv = -0.36817, gain_ratio = 4, gain_error_pct = 10.197, step_ratio_min = 1, rt_high_kohm = 176.31, rt_low_kohm = 44.078, iref_ua = 3.9673
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - startup
     - idd_a = -0.00011745 to -0.00011357, out_v = 0.84183, iref_a = 3.9673e-06, idd_ua = 113.57 to 117.45, iref_ua = 3.9673
     - out_v 0.7 to 0.9 V
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - headroom
     - tail_vds = 0.56366, iref_ua = 3.9673
     - tail_vds at least 0.15 V
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - ota
     - iref_ua = 6.3326, out_dc = 0.8004, crossings = 1, f_cross = 7.8732e+06 to 1.5583e+07, pm_deg = 67.871, gain_margin_db = 12.7 to 16.965
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - loop
     - iref_ua = 6.3326, sense_mv = 0.39965 (range_sel=0 sampling=0), dc_gain_db = 97.099 (range_sel=0 sampling=0), crossings = 1, f_cross = 2.1739e+06 to 4.6643e+06, pm_deg = 57.949 (range_sel=1 sampling=1), gain_margin_db = 20.79 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - step
     - iref_ua = 6.3326, settle_rise_us = 0.65079 to 1.0923, settle_fall_us = 0.63755 to 1.122, settle_us = 1.122 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - transfer
     - vos_mv = 0.4037, gain_ratio = 4, gain_error_pct = 11.579, step_ratio_min = 0.99996, rt_high_kohm = 141.48, rt_low_kohm = 35.368, iref_ua = 6.3326
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - startup
     - idd_a = -0.00018628 to -0.00018604, out_v = 0.75523, iref_a = 6.3326e-06, idd_ua = 186.04 to 186.28, iref_ua = 6.3326
     - out_v 0.7 to 0.9 V
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - headroom
     - tail_vds = 0.48686, iref_ua = 6.3326
     - tail_vds at least 0.15 V
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - ota
     - iref_ua = 5.2459, out_dc = 0.79992, crossings = 1, f_cross = 8.9019e+06 to 1.7142e+07, pm_deg = 65.799, gain_margin_db = 12.062 to 16.141
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - loop
     - iref_ua = 5.2459, sense_mv = -0.074191 (range_sel=1 sampling=0), dc_gain_db = 103.51 (range_sel=0 sampling=0), crossings = 1, f_cross = 2.3637e+06 to 5.2245e+06, pm_deg = 60.085 (range_sel=1 sampling=1), gain_margin_db = 19.817 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - step
     - iref_ua = 5.2459, settle_rise_us = 0.60384 to 1.0031, settle_fall_us = 0.58826 to 1.0285, settle_us = 1.0285 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - transfer
     - vos_mv = -0.072185, gain_ratio = 4, gain_error_pct = 17.465, step_ratio_min = 0.99999, rt_high_kohm = 132.06, rt_low_kohm = 33.014, iref_ua = 5.2459
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - startup
     - idd_a = -0.00014647 to -0.00014635, out_v = 0.73113, iref_a = 5.2459e-06, idd_ua = 146.35 to 146.47, iref_ua = 5.2459
     - out_v 0.7 to 0.9 V
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - headroom
     - tail_vds = 0.1918, iref_ua = 5.2459
     - tail_vds at least 0.15 V
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - ota
     - iref_ua = 6.7781, out_dc = 0.80044, crossings = 1, f_cross = 7.6515e+06 to 1.5624e+07, pm_deg = 67.377, gain_margin_db = 12.575 to 16.529
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - loop
     - iref_ua = 6.7781, sense_mv = 0.44163 (range_sel=0 sampling=0), dc_gain_db = 97.811 (range_sel=0 sampling=0), crossings = 1, f_cross = 2.2767e+06 to 4.8645e+06, pm_deg = 56.006 (range_sel=1 sampling=1), gain_margin_db = 19.071 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - step
     - iref_ua = 6.7781, settle_rise_us = 0.65988 to 1.0488, settle_fall_us = 0.64521 to 1.0814, settle_us = 1.0814 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - transfer
     - vos_mv = 0.44283, gain_ratio = 4, gain_error_pct = 12.259, step_ratio_min = 0.99996, rt_high_kohm = 140.39, rt_low_kohm = 35.096, iref_ua = 6.7781
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - startup
     - idd_a = -0.0001893 to -0.00018916, out_v = 0.75254, iref_a = 6.7781e-06, idd_ua = 189.16 to 189.3, iref_ua = 6.7781
     - out_v 0.7 to 0.9 V
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - headroom
     - tail_vds = 0.44638, iref_ua = 6.7781
     - tail_vds at least 0.15 V
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - ota
     - iref_ua = 3.6751, out_dc = 0.79955, crossings = 1, f_cross = 6.258e+06 to 1.1405e+07, pm_deg = 71.836, gain_margin_db = 13.589 to 18.005
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - loop
     - iref_ua = 3.6751, sense_mv = -0.45417 (range_sel=1 sampling=0), dc_gain_db = 106.33 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.6117e+06 to 3.6964e+06, pm_deg = 66.104 (range_sel=0 sampling=1), gain_margin_db = 23.459 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - step
     - iref_ua = 3.6751, settle_rise_us = 1.1137 to 1.2609, settle_fall_us = 1.1064 to 1.2854, settle_us = 1.2854 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - transfer
     - vos_mv = -0.44982, gain_ratio = 4, gain_error_pct = 11.051, step_ratio_min = 1, rt_high_kohm = 177.68, rt_low_kohm = 44.42, iref_ua = 3.6751
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - startup
     - idd_a = -0.00011655 to -0.00011098, out_v = 0.84517, iref_a = 3.6751e-06, idd_ua = 110.98 to 116.56, iref_ua = 3.6751
     - out_v 0.7 to 0.9 V
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - headroom
     - tail_vds = 0.60097, iref_ua = 3.6751
     - tail_vds at least 0.15 V
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - ota
     - iref_ua = 4.6896, out_dc = 0.79979, crossings = 1, f_cross = 5.5771e+06 to 1.0469e+07, pm_deg = 72.967, gain_margin_db = 14.295 to 18.721
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - loop
     - iref_ua = 4.6896, sense_mv = -0.20867 (range_sel=1 sampling=0), dc_gain_db = 103.96 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.5355e+06 to 3.4064e+06, pm_deg = 64.192 (range_sel=1 sampling=1), gain_margin_db = 23.61 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - step
     - iref_ua = 4.6896, settle_rise_us = 1.2116 to 1.3359, settle_fall_us = 1.2034 to 1.3621, settle_us = 1.3621 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - transfer
     - vos_mv = -0.20294, gain_ratio = 4, gain_error_pct = 18.061, step_ratio_min = 1, rt_high_kohm = 188.9, rt_low_kohm = 47.224, iref_ua = 4.6896
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - startup
     - idd_a = -0.00014414 to -0.00013845, out_v = 0.87355, iref_a = 4.6896e-06, idd_ua = 138.45 to 144.13, iref_ua = 4.6896
     - out_v 0.7 to 0.9 V
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - headroom
     - tail_vds = 0.86553, iref_ua = 4.6896
     - tail_vds at least 0.15 V
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - ota
     - iref_ua = 3.4605, out_dc = 0.79964, crossings = 1, f_cross = 5.5398e+06 to 1.0097e+07, pm_deg = 73.312, gain_margin_db = 14.069 to 18.462
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - loop
     - iref_ua = 3.4605, sense_mv = -0.36384 (range_sel=1 sampling=0), dc_gain_db = 104.09 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.4956e+06 to 3.3335e+06, pm_deg = 64.369 (range_sel=0 sampling=1), gain_margin_db = 23.147 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - step
     - iref_ua = 3.4605, settle_rise_us = 1.0811 to 1.6488, settle_fall_us = 1.071 to 1.6813, settle_us = 1.6813 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - transfer
     - vos_mv = -0.35876, gain_ratio = 4, gain_error_pct = 11.05, step_ratio_min = 0.99999, rt_high_kohm = 177.68, rt_low_kohm = 44.42, iref_ua = 3.4605
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - startup
     - idd_a = -0.00010567 to -0.00010021, out_v = 0.84526, iref_a = 3.4605e-06, idd_ua = 100.2 to 105.67, iref_ua = 3.4605
     - out_v 0.7 to 0.9 V
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - headroom
     - tail_vds = 0.24508, iref_ua = 3.4605
     - tail_vds at least 0.15 V
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - ota
     - iref_ua = 4.0205, out_dc = 0.79982, crossings = 1, f_cross = 6.7985e+06 to 1.2648e+07, pm_deg = 69.928, gain_margin_db = 13.171 to 17.571
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - loop
     - iref_ua = 4.0205, sense_mv = -0.18503 (range_sel=1 sampling=0), dc_gain_db = 102.4 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.8207e+06 to 4.0176e+06, pm_deg = 62.301 (range_sel=1 sampling=1), gain_margin_db = 22.332 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - step
     - iref_ua = 4.0205, settle_rise_us = 0.82111 to 1.3223, settle_fall_us = 0.80544 to 1.3563, settle_us = 1.3563 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - transfer
     - vos_mv = -0.17859, gain_ratio = 4, gain_error_pct = 2.8201, step_ratio_min = 0.99998, rt_high_kohm = 155.49, rt_low_kohm = 38.872, iref_ua = 4.0205
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - startup
     - idd_a = -0.00011927 to -0.0001181, out_v = 0.78979, iref_a = 4.0205e-06, idd_ua = 118.1 to 119.28, iref_ua = 4.0205
     - out_v 0.7 to 0.9 V
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - headroom
     - tail_vds = 0.16806, iref_ua = 4.0205
     - tail_vds at least 0.15 V
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - ota
     - iref_ua = 5.2411, out_dc = 0.80014, crossings = 1, f_cross = 6.0389e+06 to 1.1738e+07, pm_deg = 69.938, gain_margin_db = 13.766 to 18.081
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - loop
     - iref_ua = 5.2411, sense_mv = 0.14314 (range_sel=0 sampling=0), dc_gain_db = 99.547 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.7865e+06 to 3.8118e+06, pm_deg = 58.51 (range_sel=1 sampling=1), gain_margin_db = 21.62 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - step
     - iref_ua = 5.2411, settle_rise_us = 0.90765 to 1.3501, settle_fall_us = 0.89624 to 1.3832, settle_us = 1.3832 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - transfer
     - vos_mv = 0.14596, gain_ratio = 4, gain_error_pct = 3.3141, step_ratio_min = 0.99997, rt_high_kohm = 165.3, rt_low_kohm = 41.325, iref_ua = 5.2411
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - startup
     - idd_a = -0.00015386 to -0.00015254, out_v = 0.81473, iref_a = 5.2411e-06, idd_ua = 152.54 to 153.86, iref_ua = 5.2411
     - out_v 0.7 to 0.9 V
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - headroom
     - tail_vds = 0.42791, iref_ua = 5.2411
     - tail_vds at least 0.15 V
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - ota
     - iref_ua = 4.336, out_dc = 0.79974, crossings = 1, f_cross = 7.0327e+06 to 1.3217e+07, pm_deg = 70.085, gain_margin_db = 13.166 to 17.426
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - loop
     - iref_ua = 4.336, sense_mv = -0.26189 (range_sel=1 sampling=0), dc_gain_db = 105.37 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.8564e+06 to 4.1447e+06, pm_deg = 63.795 (range_sel=1 sampling=1), gain_margin_db = 21.028 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - step
     - iref_ua = 4.336, settle_rise_us = 0.83024 to 1.3068, settle_fall_us = 0.81383 to 1.3391, settle_us = 1.3391 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - transfer
     - vos_mv = -0.26055, gain_ratio = 4, gain_error_pct = 2.82, step_ratio_min = 0.99999, rt_high_kohm = 155.49, rt_low_kohm = 38.872, iref_ua = 4.336
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - startup
     - idd_a = -0.00012426 to -0.00012312, out_v = 0.78971, iref_a = 4.336e-06, idd_ua = 123.12 to 124.26, iref_ua = 4.336
     - out_v 0.7 to 0.9 V
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - headroom
     - tail_vds = 0.27057, iref_ua = 4.336
     - tail_vds at least 0.15 V
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - ota
     - iref_ua = 5.5586, out_dc = 0.80011, crossings = 1, f_cross = 6.2497e+06 to 1.2199e+07, pm_deg = 71.092, gain_margin_db = 13.724 to 17.876
     - out_dc 0.78 to 0.82 V, pm_deg at least 60 deg
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - loop
     - iref_ua = 5.5586, sense_mv = 0.10588 (range_sel=0 sampling=0), dc_gain_db = 100.46 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.7828e+06 to 3.8624e+06, pm_deg = 60.928 (range_sel=1 sampling=1), gain_margin_db = 20.427 (range_sel=1 sampling=0)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - step
     - iref_ua = 5.5586, settle_rise_us = 0.90515 to 1.3695, settle_fall_us = 0.89188 to 1.4018, settle_us = 1.4018 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - transfer
     - vos_mv = 0.1051, gain_ratio = 4, gain_error_pct = 3.314, step_ratio_min = 0.99999, rt_high_kohm = 165.3, rt_low_kohm = 41.325, iref_ua = 5.5586
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - startup
     - idd_a = -0.00015826 to -0.00015701, out_v = 0.81469, iref_a = 5.5586e-06, idd_ua = 157.01 to 158.26, iref_ua = 5.5586
     - out_v 0.7 to 0.9 V
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - headroom
     - tail_vds = 0.5302, iref_ua = 5.5586
     - tail_vds at least 0.15 V
     - met

Misses
------

None.
