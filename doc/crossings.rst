Crossing corners
================

The crossing corners of tb/crossings.toml were simulated on 2026-12-24 by ``make crossings``, which calls ``signoff sim tb/crossings.toml BENCH --corner CORNER`` once for each bench and corner, with ``--at range_sel=0,1 --at sampling=0,1`` for loop and step and ``--samples 0`` for transfer. Every figure comes from the schematic netlists. A figure is judged against the specification's rows and the project's own, except for offset_sigma, gain_ratio_mismatch, supply_current, function_typ, dc_gain_stretch, offset_sigma_stretch, which hold at the typical corner only, need mismatch samples or are stretch rows.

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
     - iref_ua = 3.9673, out_dc = 0.79962, crossings = 1, f_cross = 6.4485e+06 to 1.2307e+07, pm_deg = 73.989, gain_margin_db = 14.158 to 18.18
     - pm_deg at least 60 deg
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - loop
     - iref_ua = 3.9673, dc_gain_db = 108.89 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.7358e+06 to 3.9429e+06, pm_deg = 66.992 (range_sel=1 sampling=1), gain_margin_db = 19.264 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - step
     - iref_ua = 3.9673, settle_rise_us = 1.0597 to 1.189, settle_fall_us = 1.0527 to 1.2067, settle_us = 1.2067 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - transfer
     - vos_mv = -0.38246, gain_ratio = 4, gain_error_pct = 10.197, step_ratio_min = 1, rt_high_kohm = 176.31, rt_low_kohm = 44.078, iref_ua = 3.9673
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - startup
     - idd_a = -0.00011861 to -0.00011479, out_v = 0.84182, iref_a = 3.9673e-06, idd_ua = 114.79 to 118.61, iref_ua = 3.9673
     - out_v 0.7 to 0.9 V
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - headroom
     - tail_vds = 0.5637, iref_ua = 3.9673
     - tail_vds at least 0.15 V
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - ota
     - iref_ua = 6.3326, out_dc = 0.80041, crossings = 1, f_cross = 8.3778e+06 to 1.6931e+07, pm_deg = 71.853, gain_margin_db = 12.287 to 15.429
     - pm_deg at least 60 deg
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - loop
     - iref_ua = 6.3326, dc_gain_db = 97.493 (range_sel=0 sampling=0), crossings = 1, f_cross = 2.216e+06 to 4.7961e+06, pm_deg = 60.109 (range_sel=1 sampling=1), gain_margin_db = 16.246 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - step
     - iref_ua = 6.3326, settle_rise_us = 0.59469 to 1.077, settle_fall_us = 0.57896 to 1.1031, settle_us = 1.1031 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - transfer
     - vos_mv = 0.41495, gain_ratio = 4, gain_error_pct = 11.579, step_ratio_min = 0.99997, rt_high_kohm = 141.48, rt_low_kohm = 35.368, iref_ua = 6.3326
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - startup
     - idd_a = -0.00018418 to -0.00018395, out_v = 0.75524, iref_a = 6.3326e-06, idd_ua = 183.95 to 184.18, iref_ua = 6.3326
     - out_v 0.7 to 0.9 V
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - headroom
     - tail_vds = 0.48703, iref_ua = 6.3326
     - tail_vds at least 0.15 V
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - ota
     - iref_ua = 5.2459, out_dc = 0.79992, crossings = 1, f_cross = 1.3873e+07 to 2.2199e+07, pm_deg = 63.03, gain_margin_db = 10.616 to 14
     - pm_deg at least 60 deg
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - loop
     - iref_ua = 5.2459, dc_gain_db = 103.43 (range_sel=0 sampling=0), crossings = 1, f_cross = 2.4352e+06 to 5.4533e+06, pm_deg = 63.316 (range_sel=1 sampling=1), gain_margin_db = 15.5 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - step
     - iref_ua = 5.2459, settle_rise_us = 0.5553 to 0.98698, settle_fall_us = 0.53662 to 1.0093, settle_us = 1.0093 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - transfer
     - vos_mv = -0.084755, gain_ratio = 4, gain_error_pct = 17.465, step_ratio_min = 0.99999, rt_high_kohm = 132.06, rt_low_kohm = 33.014, iref_ua = 5.2459
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - startup
     - idd_a = -0.00014771 to -0.0001476, out_v = 0.73112, iref_a = 5.2459e-06, idd_ua = 147.6 to 147.71, iref_ua = 5.2459
     - out_v 0.7 to 0.9 V
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - headroom
     - tail_vds = 0.19189, iref_ua = 5.2459
     - tail_vds at least 0.15 V
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - ota
     - iref_ua = 6.7781, out_dc = 0.80043, crossings = 1, f_cross = 1.0536e+07 to 1.8969e+07, pm_deg = 69.875, gain_margin_db = 11.381 to 14.686
     - pm_deg at least 60 deg
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - loop
     - iref_ua = 6.7781, dc_gain_db = 97.695 (range_sel=0 sampling=0), crossings = 1, f_cross = 2.3365e+06 to 5.0636e+06, pm_deg = 59.29 (range_sel=1 sampling=1), gain_margin_db = 13.744 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - step
     - iref_ua = 6.7781, settle_rise_us = 0.60791 to 1.0374, settle_fall_us = 0.59093 to 1.0656, settle_us = 1.0656 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - transfer
     - vos_mv = 0.4271, gain_ratio = 4, gain_error_pct = 12.259, step_ratio_min = 0.99996, rt_high_kohm = 140.39, rt_low_kohm = 35.096, iref_ua = 6.7781
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - startup
     - idd_a = -0.00019044 to -0.0001903, out_v = 0.75253, iref_a = 6.7781e-06, idd_ua = 190.3 to 190.44, iref_ua = 6.7781
     - out_v 0.7 to 0.9 V
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - headroom
     - tail_vds = 0.44651, iref_ua = 6.7781
     - tail_vds at least 0.15 V
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - ota
     - iref_ua = 3.6751, out_dc = 0.79957, crossings = 1, f_cross = 6.3333e+06 to 1.1823e+07, pm_deg = 73.945, gain_margin_db = 14.167 to 18.575
     - pm_deg at least 60 deg
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - loop
     - iref_ua = 3.6751, dc_gain_db = 106.45 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.6359e+06 to 3.7681e+06, pm_deg = 67.419 (range_sel=0 sampling=1), gain_margin_db = 20.878 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - step
     - iref_ua = 3.6751, settle_rise_us = 1.0441 to 1.5129, settle_fall_us = 1.0358 to 1.555, settle_us = 1.555 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - transfer
     - vos_mv = -0.43487, gain_ratio = 4, gain_error_pct = 11.05, step_ratio_min = 1, rt_high_kohm = 177.68, rt_low_kohm = 44.42, iref_ua = 3.6751
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - startup
     - idd_a = -0.00011474 to -0.00010939, out_v = 0.84519, iref_a = 3.6751e-06, idd_ua = 109.39 to 114.74, iref_ua = 3.6751
     - out_v 0.7 to 0.9 V
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - headroom
     - tail_vds = 0.60115, iref_ua = 3.6751
     - tail_vds at least 0.15 V
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - ota
     - iref_ua = 4.6896, out_dc = 0.79982, crossings = 1, f_cross = 5.6551e+06 to 1.0915e+07, pm_deg = 75.046, gain_margin_db = 14.857 to 19.113
     - pm_deg at least 60 deg
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - loop
     - iref_ua = 4.6896, dc_gain_db = 104.1 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.5624e+06 to 3.4863e+06, pm_deg = 65.812 (range_sel=1 sampling=1), gain_margin_db = 18.979 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - step
     - iref_ua = 4.6896, settle_rise_us = 1.1401 to 1.5348, settle_fall_us = 1.1309 to 1.6122, settle_us = 1.6122 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - transfer
     - vos_mv = -0.18641, gain_ratio = 4, gain_error_pct = 18.061, step_ratio_min = 1, rt_high_kohm = 188.9, rt_low_kohm = 47.224, iref_ua = 4.6896
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - startup
     - idd_a = -0.00014244 to -0.00013692, out_v = 0.87357, iref_a = 4.6896e-06, idd_ua = 136.92 to 142.44, iref_ua = 4.6896
     - out_v 0.7 to 0.9 V
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - headroom
     - tail_vds = 0.8657, iref_ua = 4.6896
     - tail_vds at least 0.15 V
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - ota
     - iref_ua = 3.4605, out_dc = 0.79966, crossings = 1, f_cross = 6.1742e+06 to 1.1039e+07, pm_deg = 78.962, gain_margin_db = 3.2432 to 16.667
     - pm_deg at least 60 deg
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - loop
     - iref_ua = 3.4605, dc_gain_db = 104.3 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.5172e+06 to 3.3961e+06, pm_deg = 65.631 (range_sel=0 sampling=1), gain_margin_db = 17.848 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - step
     - iref_ua = 3.4605, settle_rise_us = 1.0071 to 1.6502, settle_fall_us = 0.99479 to 1.6813, settle_us = 1.6813 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - transfer
     - vos_mv = -0.34497, gain_ratio = 4, gain_error_pct = 11.05, step_ratio_min = 0.99999, rt_high_kohm = 177.68, rt_low_kohm = 44.419, iref_ua = 3.4605
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - startup
     - idd_a = -0.00010402 to -9.8765e-05, out_v = 0.84528, iref_a = 3.4605e-06, idd_ua = 98.765 to 104.02, iref_ua = 3.4605
     - out_v 0.7 to 0.9 V
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - headroom
     - tail_vds = 0.24526, iref_ua = 3.4605
     - tail_vds at least 0.15 V
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - ota
     - iref_ua = 4.0205, out_dc = 0.79982, crossings = 1, f_cross = 8.8072e+06 to 1.5427e+07, pm_deg = 73.552, gain_margin_db = 11.911 to 15.178
     - pm_deg at least 60 deg
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - loop
     - iref_ua = 4.0205, dc_gain_db = 98.495 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.9087e+06 to 4.3421e+06, pm_deg = 65.564 (range_sel=0 sampling=1), gain_margin_db = 17.241 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - step
     - iref_ua = 4.0205, settle_rise_us = 0.77114 to 1.2883, settle_fall_us = 0.74871 to 1.3273, settle_us = 1.3273 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - transfer
     - vos_mv = -0.17255, gain_ratio = 4, gain_error_pct = 2.8208, step_ratio_min = 0.99993, rt_high_kohm = 155.49, rt_low_kohm = 38.872, iref_ua = 4.0205
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - startup
     - idd_a = -0.00012554 to -0.00012436, out_v = 0.78979, iref_a = 4.0205e-06, idd_ua = 124.36 to 125.54, iref_ua = 4.0205
     - out_v 0.7 to 0.9 V
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - headroom
     - tail_vds = 0.1679, iref_ua = 4.0205
     - tail_vds at least 0.15 V
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - ota
     - iref_ua = 5.2411, out_dc = 0.80016, crossings = 1, f_cross = 6.7562e+06 to 1.3399e+07, pm_deg = 74.582, gain_margin_db = 13.068 to 16.257
     - pm_deg at least 60 deg
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - loop
     - iref_ua = 5.2411, dc_gain_db = 96.6 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.8528e+06 to 4.0468e+06, pm_deg = 62.417 (range_sel=1 sampling=1), gain_margin_db = 15.565 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - step
     - iref_ua = 5.2411, settle_rise_us = 0.84961 to 1.3345, settle_fall_us = 0.83512 to 1.3694, settle_us = 1.3694 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - transfer
     - vos_mv = 0.16201, gain_ratio = 4, gain_error_pct = 3.3133, step_ratio_min = 0.99993, rt_high_kohm = 165.3, rt_low_kohm = 41.325, iref_ua = 5.2411
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - startup
     - idd_a = -0.00015954 to -0.00015821, out_v = 0.81474, iref_a = 5.2411e-06, idd_ua = 158.21 to 159.54, iref_ua = 5.2411
     - out_v 0.7 to 0.9 V
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - headroom
     - tail_vds = 0.42784, iref_ua = 5.2411
     - tail_vds at least 0.15 V
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - ota
     - iref_ua = 4.336, out_dc = 0.79974, crossings = 1, f_cross = 9.5702e+06 to 1.5669e+07, pm_deg = 70.302, gain_margin_db = 12.269 to 15.697
     - pm_deg at least 60 deg
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - loop
     - iref_ua = 4.336, dc_gain_db = 106.55 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.8504e+06 to 4.0898e+06, pm_deg = 64.313 (range_sel=1 sampling=1), gain_margin_db = 15.795 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - step
     - iref_ua = 4.336, settle_rise_us = 0.75767 to 1.3178, settle_fall_us = 0.7405 to 1.3434, settle_us = 1.3434 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - transfer
     - vos_mv = -0.26321, gain_ratio = 4, gain_error_pct = 2.8201, step_ratio_min = 1, rt_high_kohm = 155.49, rt_low_kohm = 38.872, iref_ua = 4.336
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - startup
     - idd_a = -0.0001174 to -0.00011635, out_v = 0.78971, iref_a = 4.336e-06, idd_ua = 116.35 to 117.4, iref_ua = 4.336
     - out_v 0.7 to 0.9 V
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - headroom
     - tail_vds = 0.27097, iref_ua = 4.336
     - tail_vds at least 0.15 V
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - ota
     - iref_ua = 5.5586, out_dc = 0.80009, crossings = 1, f_cross = 6.8314e+06 to 1.3209e+07, pm_deg = 76.514, gain_margin_db = 13.039 to 16.343
     - pm_deg at least 60 deg
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - loop
     - iref_ua = 5.5586, dc_gain_db = 101.77 (range_sel=0 sampling=0), crossings = 1, f_cross = 1.7954e+06 to 3.8824e+06, pm_deg = 61.784 (range_sel=1 sampling=1), gain_margin_db = 14.142 (range_sel=0 sampling=1)
     - dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - step
     - iref_ua = 5.5586, settle_rise_us = 0.83841 to 1.3751, settle_fall_us = 0.82342 to 1.4017, settle_us = 1.4017 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - transfer
     - vos_mv = 0.086156, gain_ratio = 4, gain_error_pct = 3.314, step_ratio_min = 0.99999, rt_high_kohm = 165.3, rt_low_kohm = 41.325, iref_ua = 5.5586
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - startup
     - idd_a = -0.00015193 to -0.00015076, out_v = 0.81467, iref_a = 5.5586e-06, idd_ua = 150.76 to 151.93, iref_ua = 5.5586
     - out_v 0.7 to 0.9 V
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - headroom
     - tail_vds = 0.53056, iref_ua = 5.5586
     - tail_vds at least 0.15 V
     - met

Misses
------

None.
