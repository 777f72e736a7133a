Crossing corners
================

The crossing corners of tb/crossings.toml were simulated on 2026-12-25 by ``make crossings``, which calls ``signoff sim tb/crossings.toml BENCH --corner CORNER`` once for each bench and corner, with ``--at range_sel=0,1 --at sampling=0,1 --at frac=0,0.5,1`` for loop, ``--at range_sel=0,1 --at sampling=0,1`` for step and ``--samples 0`` for transfer. signoff sim reports bolmon_bias, bolmon_biasdist as simulated from their schematics, and every other cell from its extracted layout. A figure is judged against the specification's rows and the project's own, except for offset_sigma, gain_ratio_mismatch, supply_current, function_typ, dc_gain_stretch, offset_sigma_stretch, which hold at the typical corner only, need mismatch samples or are stretch rows.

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
     - iref_ua = 3.9673, out_dc = 0.79997, out_error_mv = -0.03245, crossings = 1, f_cross = 5.9844e+06 to 1.131e+07, pm_deg = 72.731, gain_margin_db = 12.33 to 16.745
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - loop
     - iref_ua = 3.9673, sense_mv = -0.032241 (range_sel=0 sampling=0 frac=0), -0.032453 (range_sel=1 sampling=0 frac=0.5), -0.032565 (range_sel=1 sampling=0 frac=1), dc_gain_db = 129.31 (range_sel=1 sampling=0 frac=0), 141.27 (range_sel=0 sampling=0 frac=0.5), 141.08 (range_sel=1 sampling=0 frac=1), crossings = 1, f_cross = 1.5096e+06 to 3.4944e+06, pm_deg = 67.318 (range_sel=0 sampling=1 frac=0), 66.362 (range_sel=0 sampling=1 frac=0.5), 64.296 (range_sel=1 sampling=1 frac=1), gain_margin_db = 21.017 (range_sel=1 sampling=0 frac=0), 21.432 (range_sel=1 sampling=0 frac=0.5), 21.956 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - step
     - iref_ua = 3.9673, settle_rise_us = 1.0598 to 1.6524, settle_fall_us = 1.0703 to 1.6482, settle_us = 1.6524 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - transfer
     - vos_mv = -0.035711, gain_ratio = 4, gain_error_pct = 10.197, step_ratio_min = 1, rt_high_kohm = 176.32, rt_low_kohm = 44.079, iref_ua = 3.9673
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - startup
     - idd_a = -0.00012133 to -0.00011711, out_v = 0.84217, iref_a = 3.9673e-06, idd_ua = 117.11 to 121.33, iref_ua = 3.9673
     - out_v 0.7 to 0.9 V
     - met
   * - ss_cold_hv (ss, 1.98 V, -40 C, high R and C)
     - headroom
     - tail_vds = 0.55251, iref_ua = 3.9673
     - tail_vds at least 0.15 V
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - ota
     - iref_ua = 6.3326, out_dc = 0.80003, out_error_mv = 0.026023, crossings = 1, f_cross = 8.2226e+06 to 1.611e+07, pm_deg = 68.577, gain_margin_db = 11.133 to 15.182
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - loop
     - iref_ua = 6.3326, sense_mv = 0.0269 (range_sel=1 sampling=0 frac=0), 0.026074 (range_sel=0 sampling=0 frac=0.5), 0.025532 (range_sel=0 sampling=0 frac=1), dc_gain_db = 111.53 (range_sel=1 sampling=0 frac=0), 118.78 (range_sel=0 sampling=0 frac=0.5), 120.11 (range_sel=0 sampling=0 frac=1), crossings = 1, f_cross = 1.9921e+06 to 4.4931e+06, pm_deg = 62.759 (range_sel=0 sampling=1 frac=0), 62.187 (range_sel=1 sampling=1 frac=0.5), 59.223 (range_sel=1 sampling=1 frac=1), gain_margin_db = 18.495 (range_sel=1 sampling=0 frac=0), 18.681 (range_sel=1 sampling=0 frac=0.5), 19.047 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - step
     - iref_ua = 6.3326, settle_rise_us = 0.63036 to 1.1537, settle_fall_us = 0.59951 to 1.1797, settle_us = 1.1797 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - transfer
     - vos_mv = 0.021014, gain_ratio = 4, gain_error_pct = 11.576, step_ratio_min = 1, rt_high_kohm = 141.48, rt_low_kohm = 35.37, iref_ua = 6.3326
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - startup
     - idd_a = -0.00019266 to -0.00019239, out_v = 0.75485, iref_a = 6.3326e-06, idd_ua = 192.39 to 192.66, iref_ua = 6.3326
     - out_v 0.7 to 0.9 V
     - met
   * - ff_hot_lv (ff, 1.62 V, 85 C, low R and C)
     - headroom
     - tail_vds = 0.47645, iref_ua = 6.3326
     - tail_vds at least 0.15 V
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - ota
     - iref_ua = 5.2459, out_dc = 0.79999, out_error_mv = -0.010608, crossings = 1, f_cross = 8.705e+06 to 1.6965e+07, pm_deg = 65.865, gain_margin_db = 10.616 to 14.671
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - loop
     - iref_ua = 5.2459, sense_mv = -0.010346 (range_sel=0 sampling=0 frac=0), -0.010598 (range_sel=1 sampling=0 frac=0.5), -0.010753 (range_sel=1 sampling=0 frac=1), dc_gain_db = 121.64 (range_sel=1 sampling=0 frac=0), 135.01 (range_sel=0 sampling=0 frac=0.5), 135.43 (range_sel=0 sampling=0 frac=1), crossings = 1, f_cross = 2.1096e+06 to 4.7775e+06, pm_deg = 63.076 (range_sel=0 sampling=1 frac=0), 62.315 (range_sel=0 sampling=1 frac=0.5), 60.696 (range_sel=1 sampling=1 frac=1), gain_margin_db = 18.015 (range_sel=1 sampling=0 frac=0), 18.319 (range_sel=1 sampling=0 frac=0.5), 18.696 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - step
     - iref_ua = 5.2459, settle_rise_us = 0.57378 to 1.1084, settle_fall_us = 0.54143 to 1.1267, settle_us = 1.1267 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - transfer
     - vos_mv = -0.016388, gain_ratio = 4, gain_error_pct = 17.464, step_ratio_min = 1, rt_high_kohm = 132.06, rt_low_kohm = 33.014, iref_ua = 5.2459
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - startup
     - idd_a = -0.00015113 to -0.00015101, out_v = 0.73119, iref_a = 5.2459e-06, idd_ua = 151.01 to 151.13, iref_ua = 5.2459
     - out_v 0.7 to 0.9 V
     - met
   * - ss_lowp_cold (ss, 1.62 V, -40 C, low R and C)
     - headroom
     - tail_vds = 0.18132, iref_ua = 5.2459
     - tail_vds at least 0.15 V
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - ota
     - iref_ua = 6.7781, out_dc = 0.80002, out_error_mv = 0.022003, crossings = 1, f_cross = 7.8511e+06 to 1.6024e+07, pm_deg = 67.936, gain_margin_db = 11.051 to 14.839
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - loop
     - iref_ua = 6.7781, sense_mv = 0.022742 (range_sel=1 sampling=0 frac=0), 0.022048 (range_sel=0 sampling=0 frac=0.5), 0.021715 (range_sel=0 sampling=0 frac=1), dc_gain_db = 112.99 (range_sel=1 sampling=0 frac=0), 120.48 (range_sel=0 sampling=0 frac=0.5), 129.93 (range_sel=0 sampling=0 frac=1), crossings = 1, f_cross = 2.057e+06 to 4.623e+06, pm_deg = 63.159 (range_sel=0 sampling=1 frac=0), 60.443 (range_sel=1 sampling=1 frac=0.5), 57.08 (range_sel=1 sampling=1 frac=1), gain_margin_db = 16.927 (range_sel=1 sampling=0 frac=0), 17.128 (range_sel=1 sampling=0 frac=0.5), 17.525 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - step
     - iref_ua = 6.7781, settle_rise_us = 0.64977 to 1.1287, settle_fall_us = 0.60301 to 1.1519, settle_us = 1.1519 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - transfer
     - vos_mv = 0.014602, gain_ratio = 4, gain_error_pct = 12.256, step_ratio_min = 1, rt_high_kohm = 140.39, rt_low_kohm = 35.098, iref_ua = 6.7781
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - startup
     - idd_a = -0.00019592 to -0.00019576, out_v = 0.75212, iref_a = 6.7781e-06, idd_ua = 195.76 to 195.92, iref_ua = 6.7781
     - out_v 0.7 to 0.9 V
     - met
   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)
     - headroom
     - tail_vds = 0.43858, iref_ua = 6.7781
     - tail_vds at least 0.15 V
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - ota
     - iref_ua = 3.6751, out_dc = 0.79998, out_error_mv = -0.022252, crossings = 1, f_cross = 6.3678e+06 to 1.1587e+07, pm_deg = 72.981, gain_margin_db = 12.238 to 16.537
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - loop
     - iref_ua = 3.6751, sense_mv = -0.021952 (range_sel=0 sampling=0 frac=0), -0.022256 (range_sel=1 sampling=1 frac=0.5), -0.022345 (range_sel=1 sampling=0 frac=1), dc_gain_db = 130.67 (range_sel=1 sampling=0 frac=0), 133.22 (range_sel=0 sampling=0 frac=0.5), 140.71 (range_sel=0 sampling=0 frac=1), crossings = 1, f_cross = 1.488e+06 to 3.5719e+06, pm_deg = 68.307 (range_sel=0 sampling=1 frac=0), 67.279 (range_sel=0 sampling=1 frac=0.5), 65.913 (range_sel=0 sampling=1 frac=1), gain_margin_db = 21.247 (range_sel=1 sampling=0 frac=0), 21.555 (range_sel=1 sampling=0 frac=0.5), 22.171 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - step
     - iref_ua = 3.6751, settle_rise_us = 1.0724 to 1.6678, settle_fall_us = 1.0652 to 1.6977, settle_us = 1.6977 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - transfer
     - vos_mv = -0.024658, gain_ratio = 4, gain_error_pct = 11.051, step_ratio_min = 1, rt_high_kohm = 177.68, rt_low_kohm = 44.42, iref_ua = 3.6751
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - startup
     - idd_a = -0.00012032 to -0.0001143, out_v = 0.8456, iref_a = 3.6751e-06, idd_ua = 114.3 to 120.32, iref_ua = 3.6751
     - out_v 0.7 to 0.9 V
     - met
   * - ff_highp_cold (ff, 1.98 V, -40 C, high R and C)
     - headroom
     - tail_vds = 0.58757, iref_ua = 3.6751
     - tail_vds at least 0.15 V
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - ota
     - iref_ua = 4.6896, out_dc = 0.79999, out_error_mv = -0.013035, crossings = 1, f_cross = 5.7804e+06 to 1.0786e+07, pm_deg = 74.219, gain_margin_db = 12.773 to 17.037
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - loop
     - iref_ua = 4.6896, sense_mv = -0.012558 (range_sel=0 sampling=0 frac=0), -0.013058 (range_sel=1 sampling=0 frac=0.5), -0.013317 (range_sel=1 sampling=0 frac=1), dc_gain_db = 125.76 (range_sel=1 sampling=0 frac=0), 129.67 (range_sel=0 sampling=0 frac=0.5), 129.37 (range_sel=0 sampling=0 frac=1), crossings = 1, f_cross = 1.4137e+06 to 3.3126e+06, pm_deg = 67.779 (range_sel=0 sampling=1 frac=0), 66.884 (range_sel=0 sampling=1 frac=0.5), 65.082 (range_sel=1 sampling=1 frac=1), gain_margin_db = 21.19 (range_sel=1 sampling=0 frac=0), 21.437 (range_sel=1 sampling=0 frac=0.5), 21.915 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - step
     - iref_ua = 4.6896, settle_rise_us = 1.1907 to 1.7041, settle_fall_us = 1.1692 to 1.7556, settle_us = 1.7556 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - transfer
     - vos_mv = -0.016478, gain_ratio = 4, gain_error_pct = 18.062, step_ratio_min = 1, rt_high_kohm = 188.9, rt_low_kohm = 47.225, iref_ua = 4.6896
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - startup
     - idd_a = -0.00014895 to -0.00014281, out_v = 0.87375, iref_a = 4.6896e-06, idd_ua = 142.81 to 148.95, iref_ua = 4.6896
     - out_v 0.7 to 0.9 V
     - met
   * - ff_highp_hot (ff, 1.98 V, 85 C, high R and C)
     - headroom
     - tail_vds = 0.85428, iref_ua = 4.6896
     - tail_vds at least 0.15 V
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - ota
     - iref_ua = 3.4605, out_dc = 0.79998, out_error_mv = -0.019667, crossings = 1, f_cross = 5.5412e+06 to 1.0241e+07, pm_deg = 74.414, gain_margin_db = 12.664 to 17.011
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - loop
     - iref_ua = 3.4605, sense_mv = -0.019299 (range_sel=0 sampling=0 frac=0), -0.019671 (range_sel=1 sampling=0 frac=0.5), -0.019795 (range_sel=1 sampling=0 frac=1), dc_gain_db = 126.18 (range_sel=1 sampling=0 frac=0), 130.24 (range_sel=0 sampling=0 frac=0.5), 138.26 (range_sel=1 sampling=0 frac=1), crossings = 1, f_cross = 1.3714e+06 to 3.1886e+06, pm_deg = 66.505 (range_sel=0 sampling=1 frac=0), 65.375 (range_sel=0 sampling=1 frac=0.5), 63.167 (range_sel=0 sampling=1 frac=1), gain_margin_db = 20.879 (range_sel=1 sampling=0 frac=0), 21.28 (range_sel=1 sampling=0 frac=0.5), 22.035 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - step
     - iref_ua = 3.4605, settle_rise_us = 1.0181 to 1.7887, settle_fall_us = 1.0084 to 1.815, settle_us = 1.815 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - transfer
     - vos_mv = -0.02357, gain_ratio = 4, gain_error_pct = 11.051, step_ratio_min = 1, rt_high_kohm = 177.68, rt_low_kohm = 44.42, iref_ua = 3.4605
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - startup
     - idd_a = -0.00010904 to -0.00010316, out_v = 0.84561, iref_a = 3.4605e-06, idd_ua = 103.16 to 109.04, iref_ua = 3.4605
     - out_v 0.7 to 0.9 V
     - met
   * - ff_highp_cold_lv (ff, 1.62 V, -40 C, high R and C)
     - headroom
     - tail_vds = 0.23155, iref_ua = 3.4605
     - tail_vds at least 0.15 V
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - ota
     - iref_ua = 4.0205, out_dc = 0.79999, out_error_mv = -0.0094363, crossings = 1, f_cross = 6.8245e+06 to 1.2908e+07, pm_deg = 70.509, gain_margin_db = 11.601 to 15.948
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - loop
     - iref_ua = 4.0205, sense_mv = -0.0090593 (range_sel=0 sampling=1 frac=0), -0.0094353 (range_sel=1 sampling=1 frac=0.5), -0.0095486 (range_sel=1 sampling=0 frac=1), dc_gain_db = 122.71 (range_sel=1 sampling=0 frac=0), 129.47 (range_sel=0 sampling=0 frac=0.5), 139.13 (range_sel=0 sampling=0 frac=1), crossings = 1, f_cross = 1.6688e+06 to 3.7963e+06, pm_deg = 64.404 (range_sel=0 sampling=1 frac=0), 63.639 (range_sel=0 sampling=1 frac=0.5), 61.995 (range_sel=0 sampling=1 frac=1), gain_margin_db = 20.002 (range_sel=1 sampling=0 frac=0), 20.339 (range_sel=1 sampling=0 frac=0.5), 20.877 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - step
     - iref_ua = 4.0205, settle_rise_us = 0.78356 to 1.4281, settle_fall_us = 0.74237 to 1.455, settle_us = 1.455 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - transfer
     - vos_mv = -0.01358, gain_ratio = 4, gain_error_pct = 2.8181, step_ratio_min = 1, rt_high_kohm = 155.49, rt_low_kohm = 38.873, iref_ua = 4.0205
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - startup
     - idd_a = -0.00012294 to -0.00012165, out_v = 0.78996, iref_a = 4.0205e-06, idd_ua = 121.65 to 122.94, iref_ua = 4.0205
     - out_v 0.7 to 0.9 V
     - met
   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)
     - headroom
     - tail_vds = 0.15749, iref_ua = 4.0205
     - tail_vds at least 0.15 V
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - ota
     - iref_ua = 5.2411, out_dc = 0.8, out_error_mv = 0.0047732, crossings = 1, f_cross = 6.1881e+06 to 1.2056e+07, pm_deg = 72.701, gain_margin_db = 12.361 to 16.449
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - loop
     - iref_ua = 5.2411, sense_mv = 0.0051536 (range_sel=1 sampling=0 frac=0), 0.0047666 (range_sel=0 sampling=0 frac=0.5), 0.0045135 (range_sel=0 sampling=0 frac=1), dc_gain_db = 119.43 (range_sel=1 sampling=0 frac=0), 126.98 (range_sel=0 sampling=0 frac=0.5), 127.94 (range_sel=0 sampling=0 frac=1), crossings = 1, f_cross = 1.6354e+06 to 3.6558e+06, pm_deg = 64.135 (range_sel=0 sampling=1 frac=0), 62.841 (range_sel=1 sampling=1 frac=0.5), 59.153 (range_sel=1 sampling=1 frac=1), gain_margin_db = 19.261 (range_sel=1 sampling=0 frac=0), 19.495 (range_sel=1 sampling=0 frac=0.5), 20.037 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - step
     - iref_ua = 5.2411, settle_rise_us = 0.89718 to 1.4555, settle_fall_us = 0.85377 to 1.4829, settle_us = 1.4829 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - transfer
     - vos_mv = -0.0011051, gain_ratio = 4, gain_error_pct = 3.3158, step_ratio_min = 1, rt_high_kohm = 165.31, rt_low_kohm = 41.326, iref_ua = 5.2411
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - startup
     - idd_a = -0.00015921 to -0.00015775, out_v = 0.81459, iref_a = 5.2411e-06, idd_ua = 157.75 to 159.21, iref_ua = 5.2411
     - out_v 0.7 to 0.9 V
     - met
   * - sf_hot (sf, 1.62 V, 85 C, typical R and C)
     - headroom
     - tail_vds = 0.4189, iref_ua = 5.2411
     - tail_vds at least 0.15 V
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - ota
     - iref_ua = 4.336, out_dc = 0.79997, out_error_mv = -0.025815, crossings = 1, f_cross = 6.8369e+06 to 1.3055e+07, pm_deg = 70.468, gain_margin_db = 11.793 to 16.065
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - loop
     - iref_ua = 4.336, sense_mv = -0.025528 (range_sel=0 sampling=0 frac=0), -0.025813 (range_sel=1 sampling=0 frac=0.5), -0.02596 (range_sel=1 sampling=0 frac=1), dc_gain_db = 124.85 (range_sel=1 sampling=0 frac=0), 137.4 (range_sel=0 sampling=0 frac=0.5), 136.74 (range_sel=1 sampling=0 frac=1), crossings = 1, f_cross = 1.6651e+06 to 3.7828e+06, pm_deg = 64.959 (range_sel=0 sampling=1 frac=0), 64.046 (range_sel=0 sampling=1 frac=0.5), 62.584 (range_sel=0 sampling=1 frac=1), gain_margin_db = 19.218 (range_sel=1 sampling=0 frac=0), 19.587 (range_sel=1 sampling=0 frac=0.5), 20.113 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - step
     - iref_ua = 4.336, settle_rise_us = 0.76036 to 1.4458, settle_fall_us = 0.74636 to 1.4577, settle_us = 1.4577 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - transfer
     - vos_mv = -0.031325, gain_ratio = 4, gain_error_pct = 2.8184, step_ratio_min = 1, rt_high_kohm = 155.49, rt_low_kohm = 38.873, iref_ua = 4.336
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - startup
     - idd_a = -0.00012826 to -0.00012701, out_v = 0.78994, iref_a = 4.336e-06, idd_ua = 127.01 to 128.26, iref_ua = 4.336
     - out_v 0.7 to 0.9 V
     - met
   * - fs_cold (fs, 1.62 V, -40 C, typical R and C)
     - headroom
     - tail_vds = 0.25716, iref_ua = 4.336
     - tail_vds at least 0.15 V
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - ota
     - iref_ua = 5.5586, out_dc = 0.8, out_error_mv = -0.0040268, crossings = 1, f_cross = 6.4604e+06 to 1.2566e+07, pm_deg = 70.27, gain_margin_db = 11.691 to 15.771
     - out_dc 0.78 to 0.82 V, out_error_mv -5 to 5 mV, pm_deg at least 60 deg
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - loop
     - iref_ua = 5.5586, sense_mv = -0.00196 (range_sel=0 sampling=0 frac=0), -0.0040346 (range_sel=1 sampling=0 frac=0.5), -0.0046192 (range_sel=1 sampling=0 frac=1), dc_gain_db = 110.57 (range_sel=1 sampling=0 frac=0), 115.57 (range_sel=0 sampling=0 frac=0.5), 122.68 (range_sel=0 sampling=0 frac=1), crossings = 1, f_cross = 1.6266e+06 to 3.6973e+06, pm_deg = 65.135 (range_sel=0 sampling=1 frac=0), 64.58 (range_sel=0 sampling=1 frac=0.5), 60.95 (range_sel=1 sampling=1 frac=1), gain_margin_db = 18.292 (range_sel=1 sampling=0 frac=0), 18.538 (range_sel=1 sampling=0 frac=0.5), 19.121 (range_sel=1 sampling=0 frac=1)
     - sense_mv -5 to 5 mV, dc_gain_db at least 95 dB, pm_deg at least 55 deg, gain_margin_db at least 6 dB
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - step
     - iref_ua = 5.5586, settle_rise_us = 0.88442 to 1.4786, settle_fall_us = 0.84923 to 1.4985, settle_us = 1.4985 (range_sel=0 sampling=0)
     - settle_us at most 2 us
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - transfer
     - vos_mv = -0.0097097, gain_ratio = 4, gain_error_pct = 3.3152, step_ratio_min = 1, rt_high_kohm = 165.3, rt_low_kohm = 41.326, iref_ua = 5.5586
     - vos_mv -0.5 to 0.5 mV, gain_ratio 3.98 to 4.02, step_ratio_min at least 0.5
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - startup
     - idd_a = -0.00016362 to -0.00016225, out_v = 0.81458, iref_a = 5.5586e-06, idd_ua = 162.25 to 163.62, iref_ua = 5.5586
     - out_v 0.7 to 0.9 V
     - met
   * - fs_hot (fs, 1.62 V, 85 C, typical R and C)
     - headroom
     - tail_vds = 0.51998, iref_ua = 5.5586
     - tail_vds at least 0.15 V
     - met

Misses
------

None.
