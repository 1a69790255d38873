# Crossed corners

These runs cross the specification's ranges beyond the three signed-off corners. Each block's
shortest bench ran once at each crossing, on the netlists that `signoff/pixel.toml` names, by
`make crossed` (`signoff sim benches/crossed_corners.toml detector_rf chain_ac chain_noise loop_dm loop_cm reset_release wakeup --corner CORNERS --samples 0`).
This file is written by `scripts/crossed_corners.py` from that run's log; do not edit it.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 70 C | wcs resistors, wcs capacitors |
| ff_hot_low | ff | 1.08 V | 70 C | bcs resistors, bcs capacitors |
| ff_cold | ff | 1.32 V | 0 C | bcs resistors, bcs capacitors |
| ff_wcs | ff | 1.32 V | 70 C | wcs resistors, wcs capacitors |
| ss_bcs | ss | 1.08 V | 0 C | bcs resistors, bcs capacitors |

## ss_hot

| Row | Verdict | Figure | Limit |
|---|---|---|---|
| bandwidth | met on the schematic | 129.483 kHz | at least 50 |
| bandwidth_stretch | met on the schematic | 129.483 kHz | at least 100 |

| Bench | Figures |
|---|---|
| detector_rf | rds_kohm = 214.04, vgb_v = 0.40787, zdet_kohm = 114.59, responsivity_vpw = 498.82, responsivity_coarse_vpw = 1101.8, responsivity_fine_vpw = 800.32, det_shift_uv = -199.53, settled_fraction = 0.97007, settle_tau_ns = 7.4493, ua_mv = 6.3648, follow_ratio = 0.72139, follow_phase_deg = -28.279 |
| chain_ac | vcm_v = 0.4467, ota_input_dc_v = 0.44853, ota_input_offset_mv = 1.8348, output_cm_v = 0.43132, output_cm_offset_mv = 15.377, vgb_v = 0.407, detector_rds_kohm = 218.69, gain16 = 29.729, peak = 29.762, f_upper = 1.2948e+05, f_lower = 591.93, gain_db = 29.729, gain_aim_margin_db = 0.02876, bandwidth_khz = 129.48, highpass_hz = 591.93 |
| chain_noise | noise_nv = 118.08, output_noise_uv = 3.6194, rppd_ohm = 56443, rppd_noise_ratio = 1 |
| loop_dm | crossover = 1.5442e+05..3.752e+06, phase_at = -101.55..-74.801, loop_gain_16k_db = 17.734, phase_margin_deg = 105.2, crossover_khz = 154.41, phase_margin_reset_deg = 78.449, crossover_reset_khz = 3752 |
| loop_cm | crossover = 1.1577e+06, phase_at = -116.18, phase_margin_deg = 63.82, crossover_khz = 1157.7 |
| reset_release | reset_ron_kohm = 1.7932, before = 3.8872e-10, after = 8.1616e-06, early = 8.0237e-06, late = 4.6649e-06, reset_step_mv = 0.0081612, reset_drift_mv = 0.0033588 |
| wakeup | pd_first_vdda_na = 0.62497, pd_first_vddd_na = 0.52824, pd_first_ibias_na = 0.013279, pd_first_na = 1.1665, wakeup_us = 7.787, ready_us = 17.003, power_uw = 11.698, pd_vdda_na = 0.96725, pd_vddd_na = 0.52661, pd_ibias_na = 0.013262, pd_current_na = 1.5071, pd_vddd_charge_pc = 0.07692, pd_vddd_sw_uv = 4.735 |

## ff_hot_low

| Row | Verdict | Figure | Limit |
|---|---|---|---|
| gain | met on the schematic | 29.5657 dB | at least 29, at most 31 |
| noise | met on the schematic | 122.906 nV/rtHz | at most 150 |
| phase_margin_dm | met on the schematic | 101.125 deg | at least 60 |
| ota_input_dc | met on the schematic | 7.33399 mV | at most 50 |

| Bench | Figures |
|---|---|
| detector_rf | rds_kohm = 181.1, vgb_v = 0.28541, zdet_kohm = 96.765, responsivity_vpw = 441.46, responsivity_coarse_vpw = 904.17, responsivity_fine_vpw = 672.82, det_shift_uv = -176.59, settled_fraction = 0.98767, settle_tau_ns = 6.0512, ua_mv = 6.3539, follow_ratio = 0.75806, follow_phase_deg = -24.464 |
| chain_ac | vcm_v = 0.43646, ota_input_dc_v = 0.4438, ota_input_offset_mv = 7.334, output_cm_v = 0.41549, output_cm_offset_mv = 20.97, vgb_v = 0.28467, detector_rds_kohm = 184.05, gain16 = 29.566, peak = 29.582, f_upper = 1.3877e+05, f_lower = 860.58, gain_db = 29.566, gain_aim_margin_db = -0.13433, bandwidth_khz = 138.77, highpass_hz = 860.58 |
| chain_noise | noise_nv = 122.91, output_noise_uv = 3.6972, rppd_ohm = 46205, rppd_noise_ratio = 1 |
| loop_dm | crossover = 1.5014e+05..3.7426e+06, phase_at = -99.429..-78.875, loop_gain_16k_db = 17.652, phase_margin_deg = 101.12, crossover_khz = 150.14, phase_margin_reset_deg = 80.571, crossover_reset_khz = 3742.6 |
| loop_cm | crossover = 1.2235e+06, phase_at = -118.68, phase_margin_deg = 61.318, crossover_khz = 1223.5 |
| reset_release | reset_ron_kohm = 0.58508, before = 7.4784e-10, after = 1.8946e-05, early = 2.3281e-05, late = 3.5982e-05, reset_step_mv = 0.018946, reset_drift_mv = 0.012701 |
| wakeup | pd_first_vdda_na = 12.446, pd_first_vddd_na = 31.133, pd_first_ibias_na = 0.8872, pd_first_na = 44.466, wakeup_us = 5.8746, ready_us = 17.001, power_uw = 12.225, pd_vdda_na = 13.509, pd_vddd_na = 31.133, pd_ibias_na = 0.88721, pd_current_na = 45.529, pd_vddd_charge_pc = 0.69338, pd_vddd_sw_uv = 19.728 |

## ff_cold

| Row | Verdict | Figure | Limit |
|---|---|---|---|
| phase_margin_cm | met on the schematic | 60.753 deg | at least 45 |

| Bench | Figures |
|---|---|
| detector_rf | rds_kohm = 178.69, vgb_v = 0.34149, zdet_kohm = 95.494, responsivity_vpw = 532.7, responsivity_coarse_vpw = 1074.6, responsivity_fine_vpw = 803.65, det_shift_uv = -213.08, settled_fraction = 0.98659, settle_tau_ns = 6.0763, ua_mv = 6.3573, follow_ratio = 0.76068, follow_phase_deg = -24.267 |
| chain_ac | vcm_v = 0.52424, ota_input_dc_v = 0.53066, ota_input_offset_mv = 6.4207, output_cm_v = 0.51053, output_cm_offset_mv = 13.705, vgb_v = 0.3422, detector_rds_kohm = 175.42, gain16 = 29.722, peak = 29.723, f_upper = 1.7194e+05, f_lower = 1247.5, gain_db = 29.722, gain_aim_margin_db = 0.02162, bandwidth_khz = 171.94, highpass_hz = 1247.5 |
| chain_noise | noise_nv = 104.08, output_noise_uv = 3.1874, rppd_ohm = 45650, rppd_noise_ratio = 1 |
| loop_dm | crossover = 1.9753e+05..4.935e+06, phase_at = -102.4..-78.002, loop_gain_16k_db = 19.927, phase_margin_deg = 102, crossover_khz = 197.53, phase_margin_reset_deg = 77.603, crossover_reset_khz = 4935 |
| loop_cm | crossover = 1.5591e+06, phase_at = -119.25, phase_margin_deg = 60.753, crossover_khz = 1559.1 |
| reset_release | reset_ron_kohm = 0.33815, before = 2.9905e-10, after = 3.2026e-05, early = 3.2651e-05, late = 3.3261e-05, reset_step_mv = 0.032025, reset_drift_mv = 0.00061001 |
| wakeup | pd_first_vdda_na = 1.4096, pd_first_vddd_na = 5.4252, pd_first_ibias_na = 0.050057, pd_first_na = 6.8849, wakeup_us = 5.8952, ready_us = 17, power_uw = 15.36, pd_vdda_na = 1.5469, pd_vddd_na = 5.4095, pd_ibias_na = 0.050056, pd_current_na = 7.0065, pd_vddd_charge_pc = 0.19917, pd_vddd_sw_uv = 8.6426 |

## ff_wcs

| Row | Verdict | Figure | Limit |
|---|---|---|---|
| responsivity | met on the schematic | 440.103 V/W | at least 160 |
| output_cm | met on the schematic | 26.0019 mV | at most 50 |

| Bench | Figures |
|---|---|
| detector_rf | rds_kohm = 181.1, vgb_v = 0.28541, zdet_kohm = 98.116, responsivity_vpw = 440.1, responsivity_coarse_vpw = 897.68, responsivity_fine_vpw = 668.89, det_shift_uv = -176.04, settled_fraction = 0.97869, settle_tau_ns = 6.9376, ua_mv = 6.3639, follow_ratio = 0.7361, follow_phase_deg = -27.369 |
| chain_ac | vcm_v = 0.53447, ota_input_dc_v = 0.53643, ota_input_offset_mv = 1.9665, output_cm_v = 0.50846, output_cm_offset_mv = 26.002, vgb_v = 0.28538, detector_rds_kohm = 181.2, gain16 = 29.796, peak = 29.823, f_upper = 1.3724e+05, f_lower = 627.05, gain_db = 29.796, gain_aim_margin_db = 0.0964, bandwidth_khz = 137.24, highpass_hz = 627.05 |
| chain_noise | noise_nv = 115.56, output_noise_uv = 3.5698, rppd_ohm = 56443, rppd_noise_ratio = 1 |
| loop_dm | crossover = 1.5817e+05..3.8315e+06, phase_at = -99.301..-76.948, loop_gain_16k_db = 18.301, phase_margin_deg = 103.05, crossover_khz = 158.17, phase_margin_reset_deg = 80.699, crossover_reset_khz = 3831.5 |
| loop_cm | crossover = 1.2143e+06, phase_at = -118.29, phase_margin_deg = 61.706, crossover_khz = 1214.3 |
| reset_release | reset_ron_kohm = 0.40029, before = 3.0038e-10, after = 3.7702e-05, early = 3.895e-05, late = 4.8768e-05, reset_step_mv = 0.037702, reset_drift_mv = 0.0098185 |
| wakeup | pd_first_vdda_na = 14.464, pd_first_vddd_na = 40.043, pd_first_ibias_na = 1.0205, pd_first_na = 55.528, wakeup_us = 6.064, ready_us = 17, power_uw = 15.283, pd_vdda_na = 15.293, pd_vddd_na = 40.044, pd_ibias_na = 1.0205, pd_current_na = 56.358, pd_vddd_charge_pc = 0.89536, pd_vddd_sw_uv = 27.687 |

## ss_bcs

| Row | Verdict | Figure | Limit |
|---|---|---|---|
| phase_margin_dm_reset | met on the schematic | 75.4355 deg | at least 60 |
| power | not measured | ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more |  |
| pd_current | not measured | ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more |  |
| wakeup | not measured | ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more |  |

| Bench | Figures |
|---|---|
| detector_rf | rds_kohm = 203.49, vgb_v = 0.46124, zdet_kohm = 107.9, responsivity_vpw = 615.59, responsivity_coarse_vpw = 1328.2, responsivity_fine_vpw = 971.92, det_shift_uv = -246.24, settled_fraction = 0.98193, settle_tau_ns = 6.4113, ua_mv = 6.3564, follow_ratio = 0.7479, follow_phase_deg = -25.054 |
| chain_ac | vcm_v = 0.43576, ota_input_dc_v = 0.4366, ota_input_offset_mv = 0.83959, output_cm_v = 0.43058, output_cm_offset_mv = 5.1791, vgb_v = 0.46071, detector_rds_kohm = 206.76, gain16 = 29.681, peak = 29.682, f_upper = 1.6098e+05, f_lower = 1348.7, gain_db = 29.681, gain_aim_margin_db = -0.01909, bandwidth_khz = 160.98, highpass_hz = 1348.8 |
| chain_noise | noise_nv = 104.44, output_noise_uv = 3.1835, rppd_ohm = 45650, rppd_noise_ratio = 1 |
| loop_dm | crossover = 1.899e+05..4.7377e+06, phase_at = -104.56..-76.41, loop_gain_16k_db = 19.293, phase_margin_deg = 103.59, crossover_khz = 189.9, phase_margin_reset_deg = 75.436, crossover_reset_khz = 4737.7 |
| loop_cm | crossover = 1.4383e+06, phase_at = -116.62, phase_margin_deg = 63.378, crossover_khz = 1438.3 |
| reset_release | reset_ron_kohm = 1.9171, before = -6.1604e-11, after = 2.4417e-06, early = 1.8631e-06, late = 5.0839e-06, reset_step_mv = 0.0024418, reset_drift_mv = 0.0032207 |
| wakeup | none: the run failed (see the rows above) |

Runs that gave no figures: wakeup at ss_bcs.
