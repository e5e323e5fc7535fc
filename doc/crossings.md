# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges
allow, outside CI, on the schematic with nominal devices. The corners are in
`tb/crossings.toml`, which includes the sign-off configuration and adds the two corners that
cross the passives with the transistors. `make crossings` (`python3 tb/crossings.py`) runs
one `signoff sim` for each bench and corner, two at a time, and writes this page. Every
row of a bench is judged at each crossing, also those that the sign-off holds at fewer
corners. wake runs once a corner, from VGB at rest.

| corner | process, supply, temperature, passives |
|---|---|
| ss_cold | ss, 1.08 V, -40 C, passives wcs |
| ff_hot_low | ff, 1.08 V, 85 C, passives bcs |
| ss_rc_bcs | ss, 1.2 V, 27 C, passives bcs |
| ff_rc_wcs | ff, 1.2 V, 27 C, passives wcs |

## Rows

| bench | corner | row | limit | figure | unit | status |
|---|---|---|---|---|---|---|
| comp_offset | ss_cold | review_comp_offset | at most 0.3 | 0.010248 | LSB | met on the schematic |
| comp_offset | ff_hot_low | review_comp_offset | at most 0.3 | 0.0096648 | LSB | met on the schematic |
| comp_offset | ss_rc_bcs | review_comp_offset | at most 0.3 | 0.0064268 | LSB | met on the schematic |
| comp_offset | ff_rc_wcs | review_comp_offset | at most 0.3 | 0.011356 | LSB | met on the schematic |
| comp_delay | ss_cold | comp_delay | at most 15 | 2.9685 | ns | met on the schematic |
| comp_delay | ff_hot_low | comp_delay | at most 15 | 1.9942 | ns | met on the schematic |
| comp_delay | ss_rc_bcs | comp_delay | at most 15 | 2.0968 | ns | met on the schematic |
| comp_delay | ff_rc_wcs | comp_delay | at most 15 | 1.4167 | ns | met on the schematic |
| stg | ss_cold | review_stg_ron_flat | at most 110 | 95.287 | Ohm | met on the schematic |
| stg | ff_hot_low | review_stg_ron_flat | at most 110 | 19.732 | Ohm | met on the schematic |
| stg | ss_rc_bcs | review_stg_ron_flat | at most 110 | 77.407 | Ohm | met on the schematic |
| stg | ff_rc_wcs | review_stg_ron_flat | at most 110 | 24.377 | Ohm | met on the schematic |
| gboost | ss_cold | review_vgb_max | at most 1.57 | 1.559 | V | met on the schematic |
| gboost | ss_cold | review_vgb_min | at least 1.53 | 1.5486 | V | met on the schematic |
| gboost | ss_cold | review_vgb_droop | at most 15 | 6.068 | mV | met on the schematic |
| gboost | ss_cold | review_vgb_margin | at least 0 | 0.063621 | V | met on the schematic |
| gboost | ff_hot_low | review_vgb_max | at most 1.57 | 1.5568 | V | met on the schematic |
| gboost | ff_hot_low | review_vgb_min | at least 1.53 | 1.5398 | V | met on the schematic |
| gboost | ff_hot_low | review_vgb_droop | at most 15 | 13.8 | mV | met on the schematic |
| gboost | ff_hot_low | review_vgb_margin | at least 0 | 0.05484 | V | met on the schematic |
| gboost | ss_rc_bcs | review_vgb_max | at most 1.57 | 1.5575 | V | met on the schematic |
| gboost | ss_rc_bcs | review_vgb_min | at least 1.53 | 1.5463 | V | met on the schematic |
| gboost | ss_rc_bcs | review_vgb_droop | at most 15 | 7.753 | mV | met on the schematic |
| gboost | ss_rc_bcs | review_vgb_margin | at least 0 | 0.061339 | V | met on the schematic |
| gboost | ff_rc_wcs | review_vgb_max | at most 1.57 | 1.5586 | V | met on the schematic |
| gboost | ff_rc_wcs | review_vgb_min | at least 1.53 | 1.5461 | V | met on the schematic |
| gboost | ff_rc_wcs | review_vgb_droop | at most 15 | 9.159 | mV | met on the schematic |
| gboost | ff_rc_wcs | review_vgb_margin | at least 0 | 0.061148 | V | met on the schematic |
| wake | ss_cold | wake_codes | at most 3 | 0 | LSB | met on the schematic |
| wake | ss_cold | wake_start | at least 1, at most 1 | 1 | clock | met on the schematic |
| wake | ss_cold | review_wake_vgb_start | at most 3 | 0 | LSB | met on the schematic |
| wake | ss_cold | review_terminals_wake | at most 1.6 | 1.5592 | V | met on the schematic |
| wake | ff_hot_low | wake_codes | at most 3 | 0 | LSB | met on the schematic |
| wake | ff_hot_low | wake_start | at least 1, at most 1 | 1 | clock | met on the schematic |
| wake | ff_hot_low | review_wake_vgb_start | at most 3 | 0 | LSB | met on the schematic |
| wake | ff_hot_low | review_terminals_wake | at most 1.6 | 1.5569 | V | met on the schematic |
| wake | ss_rc_bcs | wake_codes | at most 3 | 0 | LSB | met on the schematic |
| wake | ss_rc_bcs | wake_start | at least 1, at most 1 | 1 | clock | met on the schematic |
| wake | ss_rc_bcs | review_wake_vgb_start | at most 3 | 0 | LSB | met on the schematic |
| wake | ss_rc_bcs | review_terminals_wake | at most 1.6 | 1.5577 | V | met on the schematic |
| wake | ff_rc_wcs | wake_codes | at most 3 | 0 | LSB | met on the schematic |
| wake | ff_rc_wcs | wake_start | at least 1, at most 1 | 1 | clock | met on the schematic |
| wake | ff_rc_wcs | review_wake_vgb_start | at most 3 | 0 | LSB | met on the schematic |
| wake | ff_rc_wcs | review_terminals_wake | at most 1.6 | 1.5591 | V | met on the schematic |

Of the 44 rows that signoff judged, 44 were met.

## Runs

Each run's command is `signoff sim tb/crossings.toml BENCH --corner CORNER` with its own
`--out` folder under build/crossings and `-j 1`. The CPU time is that of signoff and its
ngspice run.

The runs date from 2026-12-24 15:41 UTC to 2026-12-24 15:52 UTC. wake adds
`--at vgb_start=1.0`, which holds the review row's sweep of the starting VGB at rest.

| bench | corner | date | exit | CPU s | figures |
|---|---|---|---|---|---|
| comparator | ss_cold | 2026-12-24 15:41 UTC | 0 | 6.9 | t_clk=2.05e-08, t_q=2.3499e-08, t_q_neg=2.3652e-08, t_dec_ns=2.9987, t_dec_neg_ns=3.1519, q_cmp=1.6836e-13, q_clock=3.9376e-14, e_dec_fj=181.83, e_clock_fj=42.526 |
| comparator | ff_hot_low | 2026-12-24 15:41 UTC | 0 | 6.6 | t_clk=2.05e-08, t_q=2.2456e-08, t_q_neg=2.255e-08, t_dec_ns=1.9558, t_dec_neg_ns=2.0492, q_cmp=1.8727e-13, q_clock=5.2138e-14, e_dec_fj=202.25, e_clock_fj=56.309 |
| comparator | ss_rc_bcs | 2026-12-24 15:41 UTC | 0 | 7.7 | t_clk=2.05e-08, t_q=2.2618e-08, t_q_neg=2.2731e-08, t_dec_ns=2.1176, t_dec_neg_ns=2.2309, q_cmp=1.7343e-13, q_clock=4.5087e-14, e_dec_fj=208.11, e_clock_fj=54.104 |
| comparator | ff_rc_wcs | 2026-12-24 15:41 UTC | 0 | 9.5 | t_clk=2.05e-08, t_q=2.1927e-08, t_q_neg=2.2001e-08, t_dec_ns=1.4261, t_dec_neg_ns=1.5007, q_cmp=1.9996e-13, q_clock=5.8004e-14, e_dec_fj=239.95, e_clock_fj=69.605 |
| comp_offset | ss_cold | 2026-12-24 15:41 UTC | 0 | 46.2 | offset_mv=0.0090797, offset_lsb=0.010248, step_mv=0.04016 |
| comp_offset | ff_hot_low | 2026-12-24 15:41 UTC | 0 | 46.3 | offset_mv=0.008563, offset_lsb=0.0096648, step_mv=0.040053 |
| comp_offset | ss_rc_bcs | 2026-12-24 15:42 UTC | 0 | 41.3 | offset_mv=0.0056941, offset_lsb=0.0064268, step_mv=0.040023 |
| comp_offset | ff_rc_wcs | 2026-12-24 15:42 UTC | 0 | 39.6 | offset_mv=0.010061, offset_lsb=0.011356, step_mv=0.040167 |
| comp_delay | ss_cold | 2026-12-24 15:43 UTC | 0 | 24.0 | offset=-9.7171e-06, od_neg1=-0.00051121, od_pos=0.00049212, od_neg=-0.00051112, vdd_level=1.08, t_pos=2.892e-09, t_neg=2.9685e-09, t_dec_ns=2.9685, t_pos_ns=2.892, t_neg_ns=2.9685, od_pos_mv=0.49212, od_neg_mv=-0.51112 |
| comp_delay | ff_hot_low | 2026-12-24 15:43 UTC | 0 | 25.1 | offset=-1.0736e-05, od_neg1=-0.00051049, od_pos=0.000489, od_neg=-0.00051079, vdd_level=1.08, t_pos=1.946e-09, t_neg=1.9942e-09, t_dec_ns=1.9942, t_pos_ns=1.946, t_neg_ns=1.9942, od_pos_mv=0.489, od_neg_mv=-0.51079 |
| comp_delay | ss_rc_bcs | 2026-12-24 15:43 UTC | 0 | 24.3 | offset=-1.3192e-05, od_neg1=-0.00051301, od_pos=0.00048692, od_neg=-0.00051297, vdd_level=1.2, t_pos=2.047e-09, t_neg=2.0968e-09, t_dec_ns=2.0968, t_pos_ns=2.047, t_neg_ns=2.0968, od_pos_mv=0.48692, od_neg_mv=-0.51297 |
| comp_delay | ff_rc_wcs | 2026-12-24 15:43 UTC | 0 | 24.7 | offset=-9.0516e-06, od_neg1=-0.00051049, od_pos=0.00049247, od_neg=-0.00051078, vdd_level=1.2, t_pos=1.3837e-09, t_neg=1.4167e-09, t_dec_ns=1.4167, t_pos_ns=1.3837, t_neg_ns=1.4167, od_pos_mv=0.49247, od_neg_mv=-0.51078 |
| stg | ss_cold | 2026-12-24 15:44 UTC | 0 | 4.4 | ron_max_ohm=127.66, ron_spread_ohm=95.287, t_in=2.0819e-07, v_peak=1, settle_ns=7.6866, v_u8=0.99994, v_u4=0.99994, v_u2=0.99994, v_u1=0.99994, v_u1s=0.99994, v_d8=0.99994, v_d4=0.99994, v_d2=0.99994, v_d1=0.99994, v_d1s=0.99994, track_err_lsb=0.066355 |
| stg | ff_hot_low | 2026-12-24 15:44 UTC | 0 | 4.3 | ron_max_ohm=61.212, ron_spread_ohm=19.732, t_in=2.0481e-07, v_peak=0.99997, settle_ns=4.3117, v_u8=0.99997, v_u4=0.99997, v_u2=0.99997, v_u1=0.99997, v_u1s=0.99997, v_d8=0.99997, v_d4=0.99997, v_d2=0.99997, v_d1=0.99997, v_d1s=0.99997, track_err_lsb=0.029286 |
| stg | ss_rc_bcs | 2026-12-24 15:44 UTC | 0 | 3.2 | ron_max_ohm=114.02, ron_spread_ohm=77.407, t_in=2.071e-07, v_peak=1, settle_ns=6.5957, v_u8=0.99997, v_u4=0.99997, v_u2=0.99997, v_u1=0.99997, v_u1s=0.99997, v_d8=0.99997, v_d4=0.99997, v_d2=0.99997, v_d1=0.99997, v_d1s=0.99997, track_err_lsb=0.028262 |
| stg | ff_rc_wcs | 2026-12-24 15:44 UTC | 0 | 4.2 | ron_max_ohm=60.996, ron_spread_ohm=24.377, t_in=2.0554e-07, v_peak=1, settle_ns=5.0421, v_u8=0.99995, v_u4=0.99995, v_u2=0.99995, v_u1=0.99995, v_u1s=0.99995, v_d8=0.99995, v_d4=0.99995, v_d2=0.99995, v_d1=0.99995, v_d1s=0.99995, track_err_lsb=0.047821 |
| gboost | ss_cold | 2026-12-24 15:44 UTC | 0 | 21.9 | vgb_rest=1, vgb_max_v=1.559, vgb_min0=1.55, vgb_kick0=1.5578, vgb_end0=1.5517, vgb_min1=1.5486, vgb_kick1=1.5564, vgb_end1=1.5503, vgb_kick2=1.5563, vgb_min_v=1.5486, droop_mv=6.068, margin_v=0.063621, vref_charge=-6.9623e-12, kick_energy_pj=6.9623, vref_pre=1, vref_hi=1.0026, vref_lo=0.9954, vref_jump_mv=4.5986 |
| gboost | ff_hot_low | 2026-12-24 15:44 UTC | 0 | 24.1 | vgb_rest=0.99999, vgb_max_v=1.5568, vgb_min0=1.5408, vgb_kick0=1.5564, vgb_end0=1.543, vgb_min1=1.5398, vgb_kick1=1.5558, vgb_end1=1.542, vgb_kick2=1.5558, vgb_min_v=1.5398, droop_mv=13.8, margin_v=0.05484, vref_charge=-6.0423e-12, kick_energy_pj=6.0423, vref_pre=0.99999, vref_hi=1.0026, vref_lo=0.99283, vref_jump_mv=7.1578 |
| gboost | ss_rc_bcs | 2026-12-24 15:44 UTC | 0 | 29.4 | vgb_rest=1, vgb_max_v=1.5575, vgb_min0=1.5473, vgb_kick0=1.5569, vgb_end0=1.5492, vgb_min1=1.5463, vgb_kick1=1.5559, vgb_end1=1.5482, vgb_kick2=1.5559, vgb_min_v=1.5463, droop_mv=7.753, margin_v=0.061339, vref_charge=-5.7953e-12, kick_energy_pj=5.7953, vref_pre=1, vref_hi=1.0011, vref_lo=0.99465, vref_jump_mv=5.3531 |
| gboost | ff_rc_wcs | 2026-12-24 15:44 UTC | 0 | 21.3 | vgb_rest=1, vgb_max_v=1.5586, vgb_min0=1.5471, vgb_kick0=1.5581, vgb_end0=1.5489, vgb_min1=1.5461, vgb_kick1=1.5571, vgb_end1=1.548, vgb_kick2=1.5571, vgb_min_v=1.5461, droop_mv=9.159, margin_v=0.061148, vref_charge=-7.1013e-12, kick_energy_pj=7.1013, vref_pre=1, vref_hi=1.0025, vref_lo=0.99437, vref_jump_mv=5.6238 |
| wake | ss_cold | 2026-12-24 15:45 UTC | 0 | 459.7 | t_en1=6.4425e-07, t_en2=2.0818e-06, t_hold1=6.7594e-07, t_hold2=2.1134e-06, vgb_hold1=0.99779, vgb_hold2=0.99779, code_a=3, code_b=1020, vdd_level=1.08, vgb_peak=1.5592, p_peak=1.4546, xb_low=-0.11827, xb_high=1.0016, code_err_lsb=0, start_clock=1, vgb_hold_v=0.99779, terminal_peak_v=1.5592 |
| wake | ff_hot_low | 2026-12-24 15:45 UTC | 0 | 433.9 | t_en1=6.4425e-07, t_en2=2.0818e-06, t_hold1=6.7577e-07, t_hold2=2.1133e-06, vgb_hold1=0.9971, vgb_hold2=0.99709, code_a=3, code_b=1020, vdd_level=1.08, vgb_peak=1.5569, p_peak=1.4646, xb_low=-0.11866, xb_high=1.0032, code_err_lsb=0, start_clock=1, vgb_hold_v=0.99709, terminal_peak_v=1.5569 |
| wake | ss_rc_bcs | 2026-12-24 15:52 UTC | 0 | 461.8 | t_en1=6.4425e-07, t_en2=2.0818e-06, t_hold1=6.7596e-07, t_hold2=2.1134e-06, vgb_hold1=0.9974, vgb_hold2=0.99741, code_a=3, code_b=1020, vdd_level=1.2, vgb_peak=1.5577, p_peak=1.4562, xb_low=-0.10593, xb_high=1.002, code_err_lsb=0, start_clock=1, vgb_hold_v=0.9974, terminal_peak_v=1.5577 |
| wake | ff_rc_wcs | 2026-12-24 15:52 UTC | 0 | 469.3 | t_en1=6.4425e-07, t_en2=2.0818e-06, t_hold1=6.7578e-07, t_hold2=2.1133e-06, vgb_hold1=0.99751, vgb_hold2=0.9975, code_a=3, code_b=1020, vdd_level=1.2, vgb_peak=1.5591, p_peak=1.4729, xb_low=-0.14677, xb_high=1.0027, code_err_lsb=0, start_clock=1, vgb_hold_v=0.9975, terminal_peak_v=1.5591 |
