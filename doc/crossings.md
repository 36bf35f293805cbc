# Crossings

These runs hold each block's shortest bench at the crossings of the specification's ranges of
process, supply, temperature and passives, which CI does not run. They are made by `make crossings`
(bench/crossings.py, with the corners of bench/crossings.toml) on the schematic, with the drawn
vm_core extracted wherever a bench holds it (vm_codes, tail_dac_step and the level run of det_cmp),
and this file is written by that script. A row that is missed here is listed in `signoff/pending`.

| Crossing | Conditions |
|---|---|
| ss_cold_rc_low | ss transistors, 1.62 V, -40 C, res and cap low |
| ff_hot_low_supply | ff transistors, 1.62 V, 85 C, res and cap nominal |
| ff_cold_rc_high | ff transistors, 1.98 V, -40 C, res and cap high |

## startup

| Crossing | Rows | Figures |
|---|---|---|
| ss_cold_rc_low | bias_startup: met on the schematic: 0.989747 us (at most 5) at ss_cold_rc_low | ib_final=4.0463e-05, settle_time=9.8975e-07, ib_peak=4.0463e-05, settle_us=0.98975, ib_final_ua=40.463, overshoot_pct=4.9428e-05 |
| ff_hot_low_supply | bias_startup: met on the schematic: 0.9830295 us (at most 5) at ff_hot_low_supply | ib_final=5.0516e-05, settle_time=9.8303e-07, ib_peak=5.0516e-05, settle_us=0.98303, ib_final_ua=50.516, overshoot_pct=1.9796e-05 |
| ff_cold_rc_high | bias_startup: met on the schematic: 0.8891221 us (at most 5) at ff_cold_rc_high | ib_final=3.3357e-05, settle_time=8.8912e-07, ib_peak=3.3548e-05, settle_us=0.88912, ib_final_ua=33.357, overshoot_pct=0.57127 |

## balun_op

| Crossing | Rows | Figures |
|---|---|---|
| ss_cold_rc_low | balun_current_balance: met on the schematic: 1.02602 (at least 0.9, at most 1.1) at ss_cold_rc_low | i_cs_i=0.001465, i_cg_i=0.0014278, i_cs_q=0.001465, i_cg_q=0.0014278, ratio_i=1.026, ratio_q=1.026, i_term=0, i_rfin=0, i_supply=0.0062041, v_ibias_i=0.83053, v_source_i=0.21257 |
| ff_hot_low_supply | balun_current_balance: met on the schematic: 0.957422 (at least 0.9, at most 1.1) at ff_hot_low_supply | i_cs_i=0.0017798, i_cg_i=0.0018589, i_cs_q=0.0017798, i_cg_q=0.0018589, ratio_i=0.95742, ratio_q=0.95742, i_term=0, i_rfin=0, i_supply=0.0077193, v_ibias_i=0.76493, v_source_i=0.35539 |
| ff_cold_rc_high | balun_current_balance: met on the schematic: 1.07132 (at least 0.9, at most 1.1) at ff_cold_rc_high | i_cs_i=0.0012438, i_cg_i=0.0011609, i_cs_q=0.0012438, i_cg_q=0.0011609, ratio_i=1.0713, ratio_q=1.0713, i_term=0, i_rfin=0, i_supply=0.0052836, v_ibias_i=0.77721, v_source_i=0.29086 |

## frontend_ac

| Crossing | Rows | Figures |
|---|---|---|
| ss_cold_rc_low | skew_balance_margin: met on the schematic: 1.74657 codes (at least 1) at ss_cold_rc_low | s11_db=-13.75, s11_2g3_db=-13.75, s11_2g5_db=-22.836, quad_deg_code0=77.921, quad_deg_code1=80.252, quad_deg_code2=82.578, quad_deg_code3=84.884, quad_deg_code4=87.183, quad_deg_code5=89.437, quad_deg_code6=91.659, quad_deg_code7=93.834, skew_step_deg=2.2733, skew_balance_code=5.2534, skew_balance_margin_codes=1.7466, iq_amp_db=0.013445, gain_i_db=3.3222, gain_q_db=3.3087, balun_i_amp_db=0.047544, balun_q_amp_db=0.047541, balun_i_phase_err_deg=4.4518, balun_q_phase_err_deg=4.4518 |
| ff_hot_low_supply | skew_balance_margin: met on the schematic: 3.32946 codes (at least 1) at ff_hot_low_supply | s11_db=-17.442, s11_2g3_db=-17.442, s11_2g5_db=-19.128, quad_deg_code0=81.475, quad_deg_code1=84.071, quad_deg_code2=86.643, quad_deg_code3=89.174, quad_deg_code4=91.68, quad_deg_code5=94.112, quad_deg_code6=96.487, quad_deg_code7=98.791, skew_step_deg=2.4738, skew_balance_code=3.3295, skew_balance_margin_codes=3.3295, iq_amp_db=-0.13075, gain_i_db=4.1315, gain_q_db=4.2623, balun_i_amp_db=-0.11192, balun_q_amp_db=-0.11192, balun_i_phase_err_deg=0.080086, balun_q_phase_err_deg=0.080072 |
| ff_cold_rc_high | skew_balance_margin: met on the schematic: 1.66648 codes (at least 1) at ff_cold_rc_high | s11_db=-13.024, s11_2g3_db=-22.78, s11_2g5_db=-13.024, quad_deg_code0=85.113, quad_deg_code1=88.052, quad_deg_code2=90.975, quad_deg_code3=93.862, quad_deg_code4=96.712, quad_deg_code5=99.492, quad_deg_code6=102.2, quad_deg_code7=104.83, skew_step_deg=2.8174, skew_balance_code=1.6665, skew_balance_margin_codes=1.6665, iq_amp_db=-0.16718, gain_i_db=4.5392, gain_q_db=4.7064, balun_i_amp_db=-0.81884, balun_q_amp_db=-0.81885, balun_i_phase_err_deg=-5.0411, balun_q_phase_err_deg=-5.0412 |

## vm_codes

| Crossing | Rows | Figures |
|---|---|---|
| ss_cold_rc_low | no row | gain_db_code31=-0.042825, phase_deg_code31=113.8, phase_sign0_deg_code31=113.79, phase_sign1_deg_code31=-66.188, sign_flip_deg_code31=-179.98, gain_db_code22=-2.9507, phase_deg_code22=113.94, phase_sign0_deg_code22=113.93, phase_sign1_deg_code22=-66.052, sign_flip_deg_code22=-179.98, gain_db_code3=-20.113, phase_deg_code3=114.37, phase_sign0_deg_code3=114.32, phase_sign1_deg_code3=-65.585, sign_flip_deg_code3=-179.91, gain_db_code1=-29.645, phase_deg_code1=114.46, phase_sign0_deg_code1=114.33, phase_sign1_deg_code1=-65.405, sign_flip_deg_code1=-179.74, gain_vs31_db_code22=-2.9078, phase_vs31_deg_code22=0.13661, gain_vs31_db_code3=-20.07, phase_vs31_deg_code3=0.56864, gain_vs31_db_code1=-29.602, phase_vs31_deg_code1=0.6638, gain31_db_qsign0=-0.043845, feedthrough_db_qsign0=-82.951, gain31_db_qsign1=-0.04291, feedthrough_db_qsign1=-86.615 and 4 more |
| ff_hot_low_supply | no row | gain_db_code31=1.0645, phase_deg_code31=111.4, phase_sign0_deg_code31=111.39, phase_sign1_deg_code31=-68.594, sign_flip_deg_code31=-179.99, gain_db_code22=-1.7601, phase_deg_code22=111.74, phase_sign0_deg_code22=111.73, phase_sign1_deg_code22=-68.248, sign_flip_deg_code22=-179.98, gain_db_code3=-18.831, phase_deg_code3=112.29, phase_sign0_deg_code3=112.23, phase_sign1_deg_code3=-67.661, sign_flip_deg_code3=-179.89, gain_db_code1=-28.356, phase_deg_code1=112.44, phase_sign0_deg_code1=112.28, phase_sign1_deg_code1=-67.411, sign_flip_deg_code1=-179.69, gain_vs31_db_code22=-2.8246, phase_vs31_deg_code22=0.34094, gain_vs31_db_code3=-19.895, phase_vs31_deg_code3=0.88541, gain_vs31_db_code1=-29.421, phase_vs31_deg_code1=1.0354, gain31_db_qsign0=1.0657, feedthrough_db_qsign0=-77.266, gain31_db_qsign1=1.062, feedthrough_db_qsign1=-79.181 and 4 more |
| ff_cold_rc_high | no row | gain_db_code31=1.5815, phase_deg_code31=109.31, phase_sign0_deg_code31=109.3, phase_sign1_deg_code31=-70.683, sign_flip_deg_code31=-179.98, gain_db_code22=-1.2885, phase_deg_code22=109.47, phase_sign0_deg_code22=109.45, phase_sign1_deg_code22=-70.525, sign_flip_deg_code22=-179.98, gain_db_code3=-18.38, phase_deg_code3=109.96, phase_sign0_deg_code3=109.92, phase_sign1_deg_code3=-69.997, sign_flip_deg_code3=-179.91, gain_db_code1=-27.906, phase_deg_code1=110.08, phase_sign0_deg_code1=109.96, phase_sign1_deg_code1=-69.798, sign_flip_deg_code1=-179.75, gain_vs31_db_code22=-2.87, phase_vs31_deg_code22=0.15916, gain_vs31_db_code3=-19.962, phase_vs31_deg_code3=0.65435, gain_vs31_db_code1=-29.487, phase_vs31_deg_code1=0.77307, gain31_db_qsign0=1.5805, feedthrough_db_qsign0=-81.273, gain31_db_qsign1=1.5818, feedthrough_db_qsign1=-82.583 and 4 more |

## tail_dac_step

| Crossing | Rows | Figures |
|---|---|---|
| ss_cold_rc_low | dac_settling: missed on the schematic: 3.576322 ns (at most 3) at ss_cold_rc_low | full=2.9853, zero=1.3294, i15=2.1307, i16=2.1893, last_up=5.5763e-09, last_down=1.4915e-08, last_mid=3.8637e-08, unit_ua=58.58, settle_ns_0_31=3.5763, settle_ns_31_0=2.9152, settle_ns_15_16=6.6368 |
| ff_hot_low_supply | dac_settling: missed on the schematic: 5.558819 ns (at most 3) at ff_hot_low_supply | full=4.0017, zero=1.7952, i15=2.871, i16=2.9537, last_up=7.5588e-09, last_down=1.4795e-08, last_mid=3.6396e-08, unit_ua=82.661, settle_ns_0_31=5.5588, settle_ns_31_0=2.7953, settle_ns_15_16=4.3957 |
| ff_cold_rc_high | dac_settling: missed on the schematic: 5.725431 ns (at most 3) at ff_cold_rc_high | full=2.7628, zero=1.2308, i15=1.9772, i16=2.0339, last_up=7.7254e-09, last_down=1.4446e-08, last_mid=3.5988e-08, unit_ua=56.664, settle_ns_0_31=5.7254, settle_ns_31_0=2.4463, settle_ns_15_16=3.9876 |

## vga_ac

| Crossing | Rows | Figures |
|---|---|---|
| ss_cold_rc_low | calibration_gain_forced: met on the schematic: -0.0002434772 dB (at least -0.1, at most 0.1) at ss_cold_rc_low | gain_max_db=6.4092, gain_mid_db=-4.21, gain_min_db=-4.2156, vga_range_db=10.625, vga_phase_drift_deg=-3.4943, vga_pin_drift_deg=0.42365, vm_node_drift_deg=-3.9179, buf_db=-9.7904, i_vga_ma=4.5054, i_buf_ma=8.9852, cal_gain_db=6.409, cal_gain_error_db=-0.00024348, i_ctrl_ua=-1.9161e-06 |
| ff_hot_low_supply | calibration_gain_forced: met on the schematic: -0.000236912 dB (at least -0.1, at most 0.1) at ff_hot_low_supply | gain_max_db=6.4045, gain_mid_db=-4.427, gain_min_db=-4.4299, vga_range_db=10.834, vga_phase_drift_deg=1.9635, vga_pin_drift_deg=5.8953, vm_node_drift_deg=-3.9318, buf_db=-9.8743, i_vga_ma=4.6232, i_buf_ma=10.433, cal_gain_db=6.4042, cal_gain_error_db=-0.00023691, i_ctrl_ua=-0.046338 |
| ff_cold_rc_high | calibration_gain_forced: met on the schematic: -9.606303e-05 dB (at least -0.1, at most 0.1) at ff_cold_rc_high | gain_max_db=8.6135, gain_mid_db=-4.3862, gain_min_db=-4.3781, vga_range_db=12.992, vga_phase_drift_deg=3.3359, vga_pin_drift_deg=8.4309, vm_node_drift_deg=-5.095, buf_db=-9.6037, i_vga_ma=3.3853, i_buf_ma=7.7128, cal_gain_db=8.6134, cal_gain_error_db=-9.6063e-05, i_ctrl_ua=-0.00011272 |

## det_cmp

| Crossing | Rows | Figures |
|---|---|---|
| ss_cold_rc_low | step_resolved: met on the schematic: 1 (at least 1) at ss_cold_rc_low<br>order_balance: met on the schematic: 0.0045 (at most 0.1) at ss_cold_rc_low<br>held_step: missed on the schematic: 5.124 mV (at least 6) at ss_cold_rc_low | chain_level_mv=38.706, low_resolved=1, low_vin_peak_mv=27.35, low_held_up_mv=5.124, low_held_down_mv=-8.743, low_first_order1_mv=3.785, low_first_order2_mv=3.786, low_second_order1_mv=-6.409, low_second_order2_mv=-6.391, low_order_ratio_up=1.0003, low_order_ratio_down=0.9971, low_vdet_v=1.3535, low_gain_vds_v=0.9137, low_preamp_tail_vds_v=0.5648, low_preamp_gain=7.891, mid_resolved=1, mid_vin_peak_mv=38.63, mid_held_up_mv=9.359, mid_held_down_mv=-16.56, mid_first_order1_mv=6.918, mid_first_order2_mv=6.921, mid_second_order1_mv=-12.116, mid_second_order2_mv=-12.076, mid_order_ratio_up=1.0003, mid_order_ratio_down=0.9966, mid_vdet_v=1.3543, mid_gain_vds_v=0.9145, mid_preamp_tail_vds_v=0.5642, mid_preamp_gain=7.878, high_resolved=1 and 23 more |
| ff_hot_low_supply | step_resolved: met on the schematic: 1 (at least 1) at ff_hot_low_supply<br>order_balance: met on the schematic: 0.0016 (at most 0.1) at ff_hot_low_supply<br>held_step: met on the schematic: 12.166 mV (at least 6) at ff_hot_low_supply | chain_level_mv=46.261, low_resolved=1, low_vin_peak_mv=32.68, low_held_up_mv=12.166, low_held_down_mv=-14.882, low_first_order1_mv=9.197, low_first_order2_mv=9.194, low_second_order1_mv=-11.246, low_second_order2_mv=-11.243, low_order_ratio_up=0.9996, low_order_ratio_down=0.9997, low_vdet_v=1.3772, low_gain_vds_v=1.0988, low_preamp_tail_vds_v=0.655, low_preamp_gain=8.949, mid_resolved=1, mid_vin_peak_mv=46.16, mid_held_up_mv=25.221, mid_held_down_mv=-29.801, mid_first_order1_mv=18.998, mid_first_order2_mv=18.988, mid_second_order1_mv=-22.425, mid_second_order2_mv=-22.42, mid_order_ratio_up=0.9995, mid_order_ratio_down=0.9998, mid_vdet_v=1.3922, mid_gain_vds_v=1.1133, mid_preamp_tail_vds_v=0.6617, mid_preamp_gain=8.911, high_resolved=1 and 23 more |
| ff_cold_rc_high | step_resolved: missed on the schematic: 0 (at least 1) at ff_cold_rc_high<br>order_balance: met on the schematic: 0.0209 (at most 0.1) at ff_cold_rc_high<br>held_step: missed on the schematic: 5.964 mV (at least 6) at ff_cold_rc_high | chain_level_mv=48.407, low_resolved=1, low_vin_peak_mv=34.18, low_held_up_mv=11.673, low_held_down_mv=-26.441, low_first_order1_mv=9.105, low_first_order2_mv=9.103, low_second_order1_mv=-20.042, low_second_order2_mv=-19.751, low_order_ratio_up=0.9997, low_order_ratio_down=0.9855, low_vdet_v=1.5857, low_gain_vds_v=0.8815, low_preamp_tail_vds_v=0.7974, low_preamp_gain=10.19, mid_resolved=1, mid_vin_peak_mv=48.27, mid_held_up_mv=16.522, mid_held_down_mv=-27.058, mid_first_order1_mv=12.889, mid_first_order2_mv=12.884, mid_second_order1_mv=-20.372, mid_second_order2_mv=-19.947, mid_order_ratio_up=0.9996, mid_order_ratio_down=0.9791, mid_vdet_v=1.5854, mid_gain_vds_v=0.8804, mid_preamp_tail_vds_v=0.7959, mid_preamp_gain=10.142, high_resolved=0 and 23 more |
