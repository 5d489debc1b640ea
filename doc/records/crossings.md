# crossings

Written by scripts/record.sh, one entry a run, newest last.

## 2026-12-21T01:32Z, commit b209c82 with local changes (the crossings script fix and, from 01:42 on, the shared ngspice runner of commit 709bea5)

Command: `scripts/crossings.sh`, exit status 1.

```
ring_cal ss_cold_high_supply: f0_mhz=6.6735, f1_mhz=6.7643, f2_mhz=6.8518, f4_mhz=7.02, f8_mhz=7.3736, f16_mhz=8.0552, f32_mhz=9.379, f63_mhz=11.786, code_floor=40, code_plus_one=39, code=39, f_mhz=9.9393, error_pct=0.607, k=0.9158, max_step_pct=0.907, table_cpu_s=35.9, search_cpu_s=48.5, cpu_s=84.4
ring_cal ff_hot_low_supply: f0_mhz=8.5567, f1_mhz=8.6631, f2_mhz=8.7812, f4_mhz=8.9982, f8_mhz=9.4278, f16_mhz=10.329, f32_mhz=11.982, f63_mhz=15.071, code_floor=13, code_plus_one=13, code=13, f_mhz=9.9803, error_pct=0.197, k=1.1722, max_step_pct=1.402, table_cpu_s=24.5, search_cpu_s=33, cpu_s=57.5
ring_cal tt_hot_low_supply: f0_mhz=7.6939, f1_mhz=7.7902, f2_mhz=7.8957, f4_mhz=8.0893, f8_mhz=8.4947, f16_mhz=9.2733, f32_mhz=10.772, f63_mhz=13.501, code_floor=24, code_plus_one=23, code=23, f_mhz=9.9343, error_pct=0.657, k=1.0529, max_step_pct=1.076, table_cpu_s=30.4, search_cpu_s=45, cpu_s=75.4
ring_cal ss_passives_low: f0_mhz=8.1939, f1_mhz=8.2971, f2_mhz=8.4064, f4_mhz=8.611, f8_mhz=9.0297, f16_mhz=9.8343, f32_mhz=11.386, f63_mhz=14.132, code_floor=18, code_plus_one=17, code=17, f_mhz=9.9318, error_pct=0.682, k=1.1141, max_step_pct=1.092, table_cpu_s=25.4, search_cpu_s=34.8, cpu_s=60.1
ring_cal ff_passives_high: f0_mhz=6.786, f1_mhz=6.8782, f2_mhz=6.9742, f4_mhz=7.1596, f8_mhz=7.5179, f16_mhz=8.2448, f32_mhz=9.6205, f63_mhz=12.2, code_floor=37, code_plus_one=36, code=36, f_mhz=9.9681, error_pct=0.319, k=0.9383, max_step_pct=0.96, table_cpu_s=36.8, search_cpu_s=34.1, cpu_s=70.9
bias ss_cold_high_supply: code=39, start_us=1.304, ramp_final_ma=2.3488, itail_mean_ma=0.21311, settle_ns=0, first_ratio=1.0105, third_ratio=1.0011, cpu_s=154.5
bias ff_hot_low_supply: code=13, start_us=1.4254, ramp_final_ma=1.3587, itail_mean_ma=0.12802, settle_ns=316.4, first_ratio=0.68101, third_ratio=1.0708, cpu_s=103.2
bias tt_hot_low_supply: code=23, start_us=1.3464, ramp_final_ma=1.9879, itail_mean_ma=0.19151, settle_ns=190.8, first_ratio=1.0648, third_ratio=0.99966, cpu_s=141.8
bias ss_passives_low: code=17, start_us=1.2612, ramp_final_ma=2.0017, itail_mean_ma=0.19143, settle_ns=0, first_ratio=0.96, third_ratio=1.0041, cpu_s=131.4
bias ff_passives_high: code=36, itail_mean_ma=0.13278, settle_ns=359.4, first_ratio=-7.8909e-06, third_ratio=0.65464, cpu_s=108.2
lna ss_cold_high_supply: mu_min=1.0028, s11_db=-15.47, iso_db=74.49, s21_db=0.79878, idd_ma=2.4407, cpu_s=0.4
lna ff_hot_low_supply: mu_min=1.0048, s11_db=-15.009, iso_db=67.268, s21_db=0.43993, idd_ma=2.368, cpu_s=0.7
lna tt_hot_low_supply: mu_min=1.0037, s11_db=-22.79, iso_db=70.096, s21_db=0.72942, idd_ma=2.3908, cpu_s=0.6
lna ss_passives_low: mu_min=1.0049, s11_db=-15.205, iso_db=69.891, s21_db=1.0861, idd_ma=2.4337, cpu_s=0.5
lna ff_passives_high: mu_min=1.0028, s11_db=-15.115, iso_db=70.731, s21_db=0.73104, idd_ma=2.3599, cpu_s=0.6
sro_growth ss_cold_high_supply: code=39, sigma_per_ns=0.86881, decay_per_ns=0.75605, x_peak=2.1491, gain_db=71.336, f_ghz=2.2969, istart_ma=0.47963, quench_edge_ns=0.48, ton_ns=9.64, crossing_ns=0.8, peak_ns=10.6, itail_peak_ma=2.6652, isro_avg_ma=0.21138, iqbuf_avg_ma=0.39068, ioff_na=1803.2, off_ratio=0.0037595, amp_hi=0.90971, amp_lo=-0.91023, amp_v=0.90997, cpu_s=179.9
sro_growth ff_hot_low_supply: code=13, sigma_per_ns=0.60894, decay_per_ns=0.75314, x_peak=1.8085, gain_db=49.67, f_ghz=2.5681, istart_ma=0.72725, quench_edge_ns=0.32, ton_ns=9.6, crossing_ns=1.6, peak_ns=11.1, itail_peak_ma=1.5534, isro_avg_ma=0.12809, iqbuf_avg_ma=0.19527, ioff_na=2802.8, off_ratio=0.0038539, amp_hi=0.62859, amp_lo=-0.63059, amp_v=0.62959, cpu_s=154.9
sro_growth tt_hot_low_supply: code=23, sigma_per_ns=0.62582, decay_per_ns=0.75418, x_peak=1.8298, gain_db=53.581, f_ghz=2.4287, istart_ma=0.68151, quench_edge_ns=0.17, ton_ns=10.06, crossing_ns=1.05, peak_ns=11.1, itail_peak_ma=2.2568, isro_avg_ma=0.19342, iqbuf_avg_ma=0.30455, ioff_na=3188.8, off_ratio=0.004679, amp_hi=0.85544, amp_lo=-0.85841, amp_v=0.85693, cpu_s=168.6
sro_growth ss_passives_low: code=17, sigma_per_ns=0.74019, decay_per_ns=0.75152, x_peak=1.9849, gain_db=62.764, f_ghz=2.5634, istart_ma=0.98179, quench_edge_ns=0.24, ton_ns=9.92, crossing_ns=1.15, peak_ns=11.1, itail_peak_ma=2.334, isro_avg_ma=0.19097, iqbuf_avg_ma=0.33099, ioff_na=3248.1, off_ratio=0.0033084, amp_hi=0.96769, amp_lo=-0.96854, amp_v=0.96811, cpu_s=159.8
sro_growth ff_passives_high: code=36, sigma_per_ns=0.66965, decay_per_ns=0.75681, x_peak=1.8848, gain_db=53.318, f_ghz=2.3028, istart_ma=0.44645, quench_edge_ns=0.18, ton_ns=9.37, crossing_ns=1.45, peak_ns=10.8, itail_peak_ma=1.6356, isro_avg_ma=0.13313, iqbuf_avg_ma=0.20269, ioff_na=1640.6, off_ratio=0.0036748, amp_hi=0.55792, amp_lo=-0.5559, amp_v=0.55691, cpu_s=245.6
det ss_cold_high_supply: baseline_mv=-46.87, out_rest_v=0.43277, idd_ua=7.8783, b1=-0.04687, e1=-0.046839, b2=-0.04688, e2=-0.042955, b3=-0.04688, e3=-0.031095, b4=-0.046881, e4=0.01134, b5=-0.046884, e5=0.12782, r5=-0.046905, b6=-0.046893, e6=0.10537, r6=-0.046897, level_5_mv=0.030718, level_50_mv=3.9244, level_100_mv=15.784, level_200_mv=58.221, level_400_mv=174.7, level_grow_mv=152.26, residual_mv=-0.021011, residual_grow_mv=-0.004366, q1=1.4377e-08, q2=1.4377e-08, q3=1.4377e-08, q4=1.98, q5=1.98 and 8 more
det ff_hot_low_supply: baseline_mv=-46.356, out_rest_v=0.5201, idd_ua=11.097, b1=-0.046357, e1=-0.046364, b2=-0.046363, e2=-0.044355, b3=-0.046363, e3=-0.03804, b4=-0.046363, e4=-0.012029, b5=-0.046363, e5=0.079047, r5=-0.046362, b6=-0.046364, e6=0.083837, r6=-0.046362, level_5_mv=-0.0075947, level_50_mv=2.0079, level_100_mv=8.3228, level_200_mv=34.334, level_400_mv=125.41, level_grow_mv=130.2, residual_mv=0.0013893, residual_grow_mv=0.0018171, q1=9.7636e-05, q2=9.7636e-05, q3=9.7636e-05, q4=9.7636e-05, q5=1.62 and 8 more
det tt_hot_low_supply: baseline_mv=-46.321, out_rest_v=0.51436, idd_ua=9.6851, b1=-0.046321, e1=-0.046304, b2=-0.046327, e2=-0.043547, b3=-0.046327, e3=-0.035145, b4=-0.046327, e4=-0.0029487, b5=-0.046328, e5=0.098489, r5=-0.046332, b6=-0.04633, e6=0.084816, r6=-0.04633, level_5_mv=0.016467, level_50_mv=2.7793, level_100_mv=11.182, level_200_mv=43.378, level_400_mv=144.82, level_grow_mv=131.15, residual_mv=-0.0044176, residual_grow_mv=-8.9877e-05, q1=2.0268e-05, q2=2.0268e-05, q3=2.0268e-05, q4=2.0268e-05, q5=1.62 and 8 more
det ss_passives_low: baseline_mv=-46.049, out_rest_v=0.49416, idd_ua=11.299, b1=-0.046049, e1=-0.046033, b2=-0.04606, e2=-0.04403, b3=-0.04606, e3=-0.037731, b4=-0.04606, e4=-0.011841, b5=-0.04606, e5=0.078571, r5=-0.046058, b6=-0.04606, e6=0.083406, r6=-0.046058, level_5_mv=0.015255, level_50_mv=2.0301, level_100_mv=8.329, level_200_mv=34.219, level_400_mv=124.63, level_grow_mv=129.47, residual_mv=0.0013543, residual_grow_mv=0.0015828, q1=4.2989e-06, q2=4.2989e-06, q3=4.2989e-06, q4=4.2988e-06, q5=1.62 and 8 more
det ff_passives_high: baseline_mv=-47.195, out_rest_v=0.45729, idd_ua=7.7637, b1=-0.047195, e1=-0.047192, b2=-0.047205, e2=-0.043369, b3=-0.047206, e3=-0.031404, b4=-0.047207, e4=0.01149, b5=-0.047212, e5=0.12915, r5=-0.04724, b6=-0.047225, e6=0.10673, r6=-0.047229, level_5_mv=0.0030631, level_50_mv=3.8361, level_100_mv=15.802, level_200_mv=58.697, level_400_mv=176.36, level_grow_mv=153.96, residual_mv=-0.028196, residual_grow_mv=-0.0047342, q1=6.5758e-07, q2=6.3692e-07, q3=6.3691e-07, q4=1.98, q5=1.98 and 8 more
row ring_cal_error, met: 0.682 % (at most 2) at ss_passives_low; 5 values from 0.197 to 0.682
row bias_startup, not measured: 1 of 5 runs gave no value: at ff_passives_high, no line 'start_us = number' was printed (only: code, itail_mean_ma, settle_ns, first_ratio, third_ratio, cpu_s); see build/crossings/out/spec/bias/ff_passives_high/command.log
row lna_s11, met on the schematic: -15.0088 dB (at most -10) at ff_hot_low_supply; 5 values from -22.79 to -15.009
row bias_settle, missed on the schematic: 359.4 ns (at most 200) at ff_passives_high; 5 values from 0 to 359.4, 2 outside
row sro_gain_low, met on the schematic: 49.6703 dB (at least 35) at ff_hot_low_supply; 5 values from 49.67 to 71.336
row sro_gain_high, missed on the schematic: 71.3358 dB (at most 60) at ss_cold_high_supply; 5 values from 49.67 to 71.336, 2 outside
row qbuf_off_ratio, met on the schematic: 0.00467896 ratio (at most 0.1) at tt_hot_low_supply; 5 values from 0.0033084 to 0.004679
row det_grow_level, met on the schematic: 129.466 mV (at least 92) at ss_passives_low; 5 values from 129.47 to 153.96
row ring_cal_low_supply_step, met: 0.858 % (at most 2) at ss_passives_low vdd=1.94; 5 values from 0.043 to 0.858
```

## 2026-12-21T08:35Z, commit a5e5b24

Command: `scripts/crossings.sh`, exit status 1.

```
ring_cal ss_cold_high_supply: f0_mhz=6.6735, f1_mhz=6.7643, f2_mhz=6.8518, f4_mhz=7.02, f8_mhz=7.3736, f16_mhz=8.0552, f32_mhz=9.379, f63_mhz=11.786, code_floor=40, code_plus_one=39, code=39, f_mhz=9.9393, error_pct=0.607, k=0.9158, max_step_pct=0.907, table_cpu_s=24.8, search_cpu_s=42.9, cpu_s=67.7
ring_cal ff_hot_low_supply: f0_mhz=8.5567, f1_mhz=8.6631, f2_mhz=8.7812, f4_mhz=8.9982, f8_mhz=9.4278, f16_mhz=10.329, f32_mhz=11.982, f63_mhz=15.071, code_floor=13, code_plus_one=13, code=13, f_mhz=9.9803, error_pct=0.197, k=1.1722, max_step_pct=1.402, table_cpu_s=20.2, search_cpu_s=25.5, cpu_s=45.7
ring_cal tt_hot_low_supply: f0_mhz=7.6939, f1_mhz=7.7902, f2_mhz=7.8957, f4_mhz=8.0893, f8_mhz=8.4947, f16_mhz=9.2733, f32_mhz=10.772, f63_mhz=13.501, code_floor=24, code_plus_one=23, code=23, f_mhz=9.9343, error_pct=0.657, k=1.0529, max_step_pct=1.076, table_cpu_s=19.6, search_cpu_s=37.9, cpu_s=57.5
ring_cal ss_passives_low: f0_mhz=8.1939, f1_mhz=8.2971, f2_mhz=8.4064, f4_mhz=8.611, f8_mhz=9.0297, f16_mhz=9.8343, f32_mhz=11.386, f63_mhz=14.132, code_floor=18, code_plus_one=17, code=17, f_mhz=9.9318, error_pct=0.682, k=1.1141, max_step_pct=1.092, table_cpu_s=19, search_cpu_s=32.5, cpu_s=51.5
ring_cal ff_passives_high: f0_mhz=6.786, f1_mhz=6.8782, f2_mhz=6.9742, f4_mhz=7.1596, f8_mhz=7.5179, f16_mhz=8.2448, f32_mhz=9.6205, f63_mhz=12.2, code_floor=37, code_plus_one=36, code=36, f_mhz=9.9681, error_pct=0.319, k=0.9383, max_step_pct=0.96, table_cpu_s=29.4, search_cpu_s=25.6, cpu_s=55
bias ss_cold_high_supply: code=39, start_us=1.304, ramp_final_ma=3.0853, itail_mean_ma=0.21953, settle_ns=0, first_ratio=1.0191, third_ratio=0.98364, cpu_s=131.5
bias ff_hot_low_supply: code=13, start_us=1.4254, ramp_final_ma=1.8725, itail_mean_ma=0.14378, settle_ns=159, first_ratio=-2.8982e-06, third_ratio=1.0278, cpu_s=93.4
bias tt_hot_low_supply: code=23, start_us=1.3464, ramp_final_ma=2.6814, itail_mean_ma=0.21027, settle_ns=363.6, first_ratio=7.2625e-08, third_ratio=0.98131, cpu_s=98.6
bias ss_passives_low: code=17, start_us=1.2612, ramp_final_ma=2.7226, itail_mean_ma=0.22198, settle_ns=0, first_ratio=1.0191, third_ratio=0.98673, cpu_s=115.3
bias ff_passives_high: code=36, start_us=1.068, ramp_final_ma=1.9535, itail_mean_ma=0.12945, settle_ns=414.4, first_ratio=0.24315, third_ratio=0.69504, cpu_s=115
lna ss_cold_high_supply: mu_min=1.0028, s11_db=-15.47, iso_db=74.49, s21_db=0.79878, idd_ma=2.4407, cpu_s=0.7
lna ff_hot_low_supply: mu_min=1.0048, s11_db=-15.009, iso_db=67.268, s21_db=0.43993, idd_ma=2.368, cpu_s=0.7
lna tt_hot_low_supply: mu_min=1.0037, s11_db=-22.79, iso_db=70.096, s21_db=0.72942, idd_ma=2.3908, cpu_s=0.7
lna ss_passives_low: mu_min=1.0049, s11_db=-15.205, iso_db=69.891, s21_db=1.0861, idd_ma=2.4337, cpu_s=0.8
lna ff_passives_high: mu_min=1.0028, s11_db=-15.115, iso_db=70.731, s21_db=0.73104, idd_ma=2.3599, cpu_s=0.6
sro_growth ss_cold_high_supply: code=39, sigma_per_ns=1.0341, decay_per_ns=0.75078, x_peak=2.3773, gain_db=67.128, f_ghz=2.2916, istart_ma=0.4941, quench_edge_ns=0.56, ton_ns=6.72, crossing_ns=2.4, peak_ns=10.9, itail_peak_ma=3.929, isro_avg_ma=0.21501, iqbuf_avg_ma=0.38973, ioff_na=560.89, off_ratio=0.0011352, amp_hi=1.2857, amp_lo=-1.2917, amp_v=1.2887, cpu_s=130.4
sro_growth ff_hot_low_supply: code=13, sigma_per_ns=0.79078, decay_per_ns=0.74757, x_peak=2.0578, gain_db=53.086, f_ghz=2.5628, istart_ma=0.48367, quench_edge_ns=0.78, ton_ns=7.45, crossing_ns=2.7, peak_ns=11.25, itail_peak_ma=2.3243, isro_avg_ma=0.1439, iqbuf_avg_ma=0.19523, ioff_na=705.22, off_ratio=0.0014581, amp_hi=0.92314, amp_lo=-0.91432, amp_v=0.91873, cpu_s=151.2
sro_growth tt_hot_low_supply: code=23, sigma_per_ns=0.77409, decay_per_ns=0.75013, x_peak=2.0319, gain_db=54.304, f_ghz=2.4243, istart_ma=0.60006, quench_edge_ns=0.71, ton_ns=7.68, crossing_ns=2.45, peak_ns=11.5, itail_peak_ma=3.2513, isro_avg_ma=0.21099, iqbuf_avg_ma=0.30537, ioff_na=722.52, off_ratio=0.0012041, amp_hi=1.199, amp_lo=-1.2005, amp_v=1.1998, cpu_s=205
sro_growth ss_passives_low: code=17, sigma_per_ns=0.92402, decay_per_ns=0.74762, x_peak=2.2359, gain_db=67.695, f_ghz=2.5578, istart_ma=0.51825, quench_edge_ns=0.49, ton_ns=8.05, crossing_ns=2.05, peak_ns=11.4, itail_peak_ma=3.323, isro_avg_ma=0.22526, iqbuf_avg_ma=0.3319, ioff_na=923.71, off_ratio=0.0017824, amp_hi=1.3484, amp_lo=-1.3525, amp_v=1.3504, cpu_s=160.1
sro_growth ff_passives_high: code=36, sigma_per_ns=0.83965, decay_per_ns=0.75077, x_peak=2.1184, gain_db=49.571, f_ghz=2.298, istart_ma=0.44723, quench_edge_ns=0.86, ton_ns=6.37, crossing_ns=3.2, peak_ns=11, itail_peak_ma=2.4284, isro_avg_ma=0.1299, iqbuf_avg_ma=0.20266, ioff_na=639.8, off_ratio=0.0014306, amp_hi=0.74745, amp_lo=-0.76319, amp_v=0.75532, cpu_s=222.8
det ss_cold_high_supply: baseline_mv=-46.87, out_rest_v=0.43277, idd_ua=7.8783, b1=-0.04687, e1=-0.046839, b2=-0.04688, e2=-0.042955, b3=-0.04688, e3=-0.031095, b4=-0.046881, e4=0.01134, b5=-0.046884, e5=0.12782, r5=-0.046905, b6=-0.046893, e6=0.10537, r6=-0.046897, level_5_mv=0.030718, level_50_mv=3.9244, level_100_mv=15.784, level_200_mv=58.221, level_400_mv=174.7, level_grow_mv=152.26, residual_mv=-0.021011, residual_grow_mv=-0.004366, q1=1.4377e-08, q2=1.4377e-08, q3=1.4377e-08, q4=1.98, q5=1.98 and 8 more
det ff_hot_low_supply: baseline_mv=-46.356, out_rest_v=0.5201, idd_ua=11.097, b1=-0.046357, e1=-0.046364, b2=-0.046363, e2=-0.044355, b3=-0.046363, e3=-0.03804, b4=-0.046363, e4=-0.012029, b5=-0.046363, e5=0.079047, r5=-0.046362, b6=-0.046364, e6=0.083837, r6=-0.046362, level_5_mv=-0.0075947, level_50_mv=2.0079, level_100_mv=8.3228, level_200_mv=34.334, level_400_mv=125.41, level_grow_mv=130.2, residual_mv=0.0013893, residual_grow_mv=0.0018171, q1=9.7636e-05, q2=9.7636e-05, q3=9.7636e-05, q4=9.7636e-05, q5=1.62 and 8 more
det tt_hot_low_supply: baseline_mv=-46.321, out_rest_v=0.51436, idd_ua=9.6851, b1=-0.046321, e1=-0.046304, b2=-0.046327, e2=-0.043547, b3=-0.046327, e3=-0.035145, b4=-0.046327, e4=-0.0029487, b5=-0.046328, e5=0.098489, r5=-0.046332, b6=-0.04633, e6=0.084816, r6=-0.04633, level_5_mv=0.016467, level_50_mv=2.7793, level_100_mv=11.182, level_200_mv=43.378, level_400_mv=144.82, level_grow_mv=131.15, residual_mv=-0.0044176, residual_grow_mv=-8.9877e-05, q1=2.0268e-05, q2=2.0268e-05, q3=2.0268e-05, q4=2.0268e-05, q5=1.62 and 8 more
det ss_passives_low: baseline_mv=-46.049, out_rest_v=0.49416, idd_ua=11.299, b1=-0.046049, e1=-0.046033, b2=-0.04606, e2=-0.04403, b3=-0.04606, e3=-0.037731, b4=-0.04606, e4=-0.011841, b5=-0.04606, e5=0.078571, r5=-0.046058, b6=-0.04606, e6=0.083406, r6=-0.046058, level_5_mv=0.015255, level_50_mv=2.0301, level_100_mv=8.329, level_200_mv=34.219, level_400_mv=124.63, level_grow_mv=129.47, residual_mv=0.0013543, residual_grow_mv=0.0015828, q1=4.2989e-06, q2=4.2989e-06, q3=4.2989e-06, q4=4.2988e-06, q5=1.62 and 8 more
det ff_passives_high: baseline_mv=-47.195, out_rest_v=0.45729, idd_ua=7.7637, b1=-0.047195, e1=-0.047192, b2=-0.047205, e2=-0.043369, b3=-0.047206, e3=-0.031404, b4=-0.047207, e4=0.01149, b5=-0.047212, e5=0.12915, r5=-0.04724, b6=-0.047225, e6=0.10673, r6=-0.047229, level_5_mv=0.0030631, level_50_mv=3.8361, level_100_mv=15.802, level_200_mv=58.697, level_400_mv=176.36, level_grow_mv=153.96, residual_mv=-0.028196, residual_grow_mv=-0.0047342, q1=6.5758e-07, q2=6.3692e-07, q3=6.3691e-07, q4=1.98, q5=1.98 and 8 more
row ring_cal_error, met: 0.682 % (at most 2) at ss_passives_low; 5 values from 0.197 to 0.682
row bias_startup, met on the schematic: 1.4254 us (at most 10) at ff_hot_low_supply; 5 values from 1.068 to 1.4254
row lna_s11, met on the schematic: -15.0088 dB (at most -10) at ff_hot_low_supply; 5 values from -22.79 to -15.009
row bias_settle, missed on the schematic: 414.4 ns (at most 200) at ff_passives_high; 5 values from 0 to 414.4, 2 outside
row sro_gain_low, met on the schematic: 49.5707 dB (at least 35) at ff_passives_high; 5 values from 49.571 to 67.695
row sro_gain_high, missed on the schematic: 67.6954 dB (at most 60) at ss_passives_low; 5 values from 49.571 to 67.695, 2 outside
row qbuf_off_ratio, met on the schematic: 0.00178236 ratio (at most 0.1) at ss_passives_low; 5 values from 0.0011352 to 0.0017824
row det_grow_level, met on the schematic: 129.466 mV (at least 92) at ss_passives_low; 5 values from 129.47 to 153.96
row ring_cal_low_supply_step, met: 0.858 % (at most 2) at ss_passives_low vdd=1.94; 5 values from 0.043 to 0.858
```
