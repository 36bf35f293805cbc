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
| ss_cold_rc_low | no row | gain_db_code31=-0.066037, phase_deg_code31=113.66, phase_sign0_deg_code31=113.64, phase_sign1_deg_code31=-66.334, sign_flip_deg_code31=-179.98, gain_db_code22=-2.9754, phase_deg_code22=113.8, phase_sign0_deg_code22=113.79, phase_sign1_deg_code22=-66.19, sign_flip_deg_code22=-179.98, gain_db_code3=-20.138, phase_deg_code3=114.23, phase_sign0_deg_code3=114.18, phase_sign1_deg_code3=-65.724, sign_flip_deg_code3=-179.91, gain_db_code1=-29.669, phase_deg_code1=114.32, phase_sign0_deg_code1=114.19, phase_sign1_deg_code1=-65.541, sign_flip_deg_code1=-179.73, gain_vs31_db_code22=-2.9093, phase_vs31_deg_code22=0.14534, gain_vs31_db_code3=-20.072, phase_vs31_deg_code3=0.5735, gain_vs31_db_code1=-29.604, phase_vs31_deg_code1=0.66798, gain31_db_qsign0=-0.067088, feedthrough_db_qsign0=-82.682, gain31_db_qsign1=-0.066161, feedthrough_db_qsign1=-87.436 and 4 more |
| ff_hot_low_supply | no row | gain_db_code31=1.0368, phase_deg_code31=111.25, phase_sign0_deg_code31=111.25, phase_sign1_deg_code31=-68.741, sign_flip_deg_code31=-179.99, gain_db_code22=-1.7888, phase_deg_code22=111.6, phase_sign0_deg_code22=111.59, phase_sign1_deg_code22=-68.387, sign_flip_deg_code22=-179.98, gain_db_code3=-18.86, phase_deg_code3=112.14, phase_sign0_deg_code3=112.09, phase_sign1_deg_code3=-67.803, sign_flip_deg_code3=-179.89, gain_db_code1=-28.386, phase_deg_code1=112.29, phase_sign0_deg_code1=112.13, phase_sign1_deg_code1=-67.55, sign_flip_deg_code1=-179.68, gain_vs31_db_code22=-2.8256, phase_vs31_deg_code22=0.34907, gain_vs31_db_code3=-19.897, phase_vs31_deg_code3=0.88821, gain_vs31_db_code1=-29.422, phase_vs31_deg_code1=1.0377, gain31_db_qsign0=1.038, feedthrough_db_qsign0=-77.121, gain31_db_qsign1=1.0347, feedthrough_db_qsign1=-79.541 and 4 more |
| ff_cold_rc_high | no row | gain_db_code31=1.5521, phase_deg_code31=109.16, phase_sign0_deg_code31=109.15, phase_sign1_deg_code31=-70.829, sign_flip_deg_code31=-179.98, gain_db_code22=-1.32, phase_deg_code22=109.32, phase_sign0_deg_code22=109.31, phase_sign1_deg_code22=-70.669, sign_flip_deg_code22=-179.98, gain_db_code3=-18.413, phase_deg_code3=109.81, phase_sign0_deg_code3=109.77, phase_sign1_deg_code3=-70.144, sign_flip_deg_code3=-179.91, gain_db_code1=-27.938, phase_deg_code1=109.93, phase_sign0_deg_code1=109.8, phase_sign1_deg_code1=-69.941, sign_flip_deg_code1=-179.74, gain_vs31_db_code22=-2.8721, phase_vs31_deg_code22=0.16193, gain_vs31_db_code3=-19.965, phase_vs31_deg_code3=0.65183, gain_vs31_db_code1=-29.49, phase_vs31_deg_code1=0.7697, gain31_db_qsign0=1.5511, feedthrough_db_qsign0=-81.275, gain31_db_qsign1=1.5524, feedthrough_db_qsign1=-83.121 and 4 more |

## tail_dac_step

| Crossing | Rows | Figures |
|---|---|---|
| ss_cold_rc_low | dac_settling: met on the schematic: 2.340756 ns (at most 3) at ss_cold_rc_low<br>dac_unit_step: met on the schematic: 0.9917805 LSB (at least 0.5, at most 1.5) at ss_cold_rc_low | full=3.0005, zero=1.3195, i15=2.1283, i16=2.182, last_up=4.3408e-09, last_down=1.3476e-08, last_mid=3.4417e-08, unit_ua=53.78, unit_step_lsb=0.99178, settle_ns_0_31=2.3408, settle_ns_31_0=1.4765, settle_ns_15_16=2.4167 |
| ff_hot_low_supply | dac_settling: met on the schematic: 2.044735 ns (at most 3) at ff_hot_low_supply<br>dac_unit_step: met on the schematic: 1.004355 LSB (at least 0.5, at most 1.5) at ff_hot_low_supply | full=4.0453, zero=1.7761, i15=2.8705, i16=2.944, last_up=4.0447e-09, last_down=1.3305e-08, last_mid=3.4404e-08, unit_ua=73.518, unit_step_lsb=1.0044, settle_ns_0_31=2.0447, settle_ns_31_0=1.305, settle_ns_15_16=2.4036 |
| ff_cold_rc_high | dac_settling: met on the schematic: 2.101934 ns (at most 3) at ff_cold_rc_high<br>dac_unit_step: met on the schematic: 0.991162 LSB (at least 0.5, at most 1.5) at ff_cold_rc_high | full=2.7952, zero=1.2184, i15=1.9777, i16=2.0281, last_up=4.1019e-09, last_down=1.3273e-08, last_mid=3.4681e-08, unit_ua=50.416, unit_step_lsb=0.99116, settle_ns_0_31=2.1019, settle_ns_31_0=1.2731, settle_ns_15_16=2.6812 |

## vga_ac

| Crossing | Rows | Figures |
|---|---|---|
| ss_cold_rc_low | calibration_gain_forced: met on the schematic: -0.0002434772 dB (at least -0.1, at most 0.1) at ss_cold_rc_low | gain_max_db=6.4092, gain_mid_db=-4.21, gain_min_db=-4.2156, vga_range_db=10.625, vga_phase_drift_deg=-3.4943, vga_pin_drift_deg=0.42365, vm_node_drift_deg=-3.9179, buf_db=-9.7904, i_vga_ma=4.5054, i_buf_ma=8.9852, cal_gain_db=6.409, cal_gain_error_db=-0.00024348, i_ctrl_ua=-1.9161e-06 |
| ff_hot_low_supply | calibration_gain_forced: met on the schematic: -0.000236912 dB (at least -0.1, at most 0.1) at ff_hot_low_supply | gain_max_db=6.4045, gain_mid_db=-4.427, gain_min_db=-4.4299, vga_range_db=10.834, vga_phase_drift_deg=1.9635, vga_pin_drift_deg=5.8953, vm_node_drift_deg=-3.9318, buf_db=-9.8743, i_vga_ma=4.6232, i_buf_ma=10.433, cal_gain_db=6.4042, cal_gain_error_db=-0.00023691, i_ctrl_ua=-0.046338 |
| ff_cold_rc_high | calibration_gain_forced: met on the schematic: -9.606303e-05 dB (at least -0.1, at most 0.1) at ff_cold_rc_high | gain_max_db=8.6135, gain_mid_db=-4.3862, gain_min_db=-4.3781, vga_range_db=12.992, vga_phase_drift_deg=3.3359, vga_pin_drift_deg=8.4309, vm_node_drift_deg=-5.095, buf_db=-9.6037, i_vga_ma=3.3853, i_buf_ma=7.7128, cal_gain_db=8.6134, cal_gain_error_db=-9.6063e-05, i_ctrl_ua=-0.00011272 |

## det_cmp

| Crossing | Rows | Figures |
|---|---|---|
| ss_cold_rc_low | step_resolved: met on the schematic: 1 (at least 1) at ss_cold_rc_low<br>order_balance: met on the schematic: 0.0002 (at most 0.1) at ss_cold_rc_low<br>held_step: missed on the schematic: 5.454 mV (at least 6) at ss_cold_rc_low | chain_level_mv=38.599, low_resolved=1, low_vin_peak_mv=27.27, low_held_up_mv=5.454, low_held_down_mv=-5.989, low_first_order1_mv=4.563, low_first_order2_mv=4.562, low_second_order1_mv=-5.084, low_second_order2_mv=-5.084, low_order_ratio_up=0.9998, low_order_ratio_down=0.9999, low_vdet_v=1.4767, low_gain_vds_v=0.9694, low_preamp_tail_vds_v=0.6265, low_preamp_gain=5.74, mid_resolved=1, mid_vin_peak_mv=38.52, mid_held_up_mv=11.21, mid_held_down_mv=-11.128, mid_first_order1_mv=9.414, mid_first_order2_mv=9.413, mid_second_order1_mv=-9.416, mid_second_order2_mv=-9.415, mid_order_ratio_up=0.9999, mid_order_ratio_down=0.9999, mid_vdet_v=1.4825, mid_gain_vds_v=0.9751, mid_preamp_tail_vds_v=0.6291, mid_preamp_gain=5.743, high_resolved=1 and 23 more |
| ff_hot_low_supply | step_resolved: met on the schematic: 1 (at least 1) at ff_hot_low_supply<br>order_balance: met on the schematic: 0.0006 (at most 0.1) at ff_hot_low_supply<br>held_step: met on the schematic: 14.796 mV (at least 6) at ff_hot_low_supply | chain_level_mv=46.119, low_resolved=1, low_vin_peak_mv=32.58, low_held_up_mv=14.837, low_held_down_mv=-14.796, low_first_order1_mv=12.695, low_first_order2_mv=12.689, low_second_order1_mv=-12.663, low_second_order2_mv=-12.656, low_order_ratio_up=0.9995, low_order_ratio_down=0.9995, low_vdet_v=1.3681, low_gain_vds_v=1.0177, low_preamp_tail_vds_v=0.6134, low_preamp_gain=6.673, mid_resolved=1, mid_vin_peak_mv=46.01, mid_held_up_mv=29.866, mid_held_down_mv=-29.851, mid_first_order1_mv=25.527, mid_first_order2_mv=25.515, mid_second_order1_mv=-25.517, mid_second_order2_mv=-25.506, mid_order_ratio_up=0.9995, mid_order_ratio_down=0.9995, mid_vdet_v=1.3827, mid_gain_vds_v=1.0317, mid_preamp_tail_vds_v=0.6196, mid_preamp_gain=6.643, high_resolved=1 and 23 more |
| ff_cold_rc_high | step_resolved: met on the schematic: 1 (at least 1) at ff_cold_rc_high<br>order_balance: met on the schematic: 0.0009 (at most 0.1) at ff_cold_rc_high<br>held_step: met on the schematic: 48.607 mV (at least 6) at ff_cold_rc_high | chain_level_mv=48.257, low_resolved=1, low_vin_peak_mv=34.07, low_held_up_mv=48.607, low_held_down_mv=-48.772, low_first_order1_mv=42.072, low_first_order2_mv=42.049, low_second_order1_mv=-42.214, low_second_order2_mv=-42.191, low_order_ratio_up=0.9994, low_order_ratio_down=0.9995, low_vdet_v=1.8004, low_gain_vds_v=1.0412, low_preamp_tail_vds_v=0.9228, low_preamp_gain=8.678, mid_resolved=1, mid_vin_peak_mv=48.12, mid_held_up_mv=98.407, mid_held_down_mv=-98.926, mid_first_order1_mv=84.352, mid_first_order2_mv=84.285, mid_second_order1_mv=-84.766, mid_second_order2_mv=-84.72, mid_order_ratio_up=0.9992, mid_order_ratio_down=0.9995, mid_vdet_v=1.8492, mid_gain_vds_v=1.0859, mid_preamp_tail_vds_v=0.9481, mid_preamp_gain=7.633, high_resolved=1 and 23 more |
