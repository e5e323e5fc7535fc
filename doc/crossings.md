# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges
allow, outside CI, with nominal devices and the core extracted. The corners are in
`tb/crossings.toml`, which includes the sign-off configuration and adds the two corners that
cross the passives with the transistors. `make crossings` (`python3 tb/crossings.py`) runs
one `signoff sim` for each bench and corner, two at a time, and writes this page. Every
row of a bench is judged at each crossing, also those that the sign-off holds at fewer
corners.

These runs were made on 2026-12-24 with the previous comparator (the StrongARM latch without its
preamplifier), before the precharge gates were slowed and before the review of the landed design
(`doc/design_review.rst`, fourth section) changed the comp_offset, comp_delay, gboost and wake
benches, and have not been repeated with the present design. `make crossings` does not write
this paragraph and drops it when it rewrites the page.

| corner | process, supply, temperature, passives |
|---|---|
| ss_cold | ss, 1.08 V, -40 C, passives wcs |
| ff_hot_low | ff, 1.08 V, 85 C, passives bcs |
| ss_rc_bcs | ss, 1.2 V, 27 C, passives bcs |
| ff_rc_wcs | ff, 1.2 V, 27 C, passives wcs |

## Rows

| bench | corner | row | limit | figure | unit | status |
|---|---|---|---|---|---|---|
| comp_offset | ss_cold | review_comp_offset | at most 0.3 | 0.13716 | LSB | met on the schematic |
| comp_offset | ff_hot_low | review_comp_offset | at most 0.3 | 0.12081 | LSB | met on the schematic |
| comp_offset | ss_rc_bcs | review_comp_offset | at most 0.3 | 0.17258 | LSB | met on the schematic |
| comp_offset | ff_rc_wcs | review_comp_offset | at most 0.3 | 0.11758 | LSB | met on the schematic |
| comp_delay | ss_cold | comp_delay | at most 15 | 4.6545 | ns | met on the schematic |
| comp_delay | ff_hot_low | comp_delay | at most 15 | 4.1426 | ns | met on the schematic |
| comp_delay | ss_rc_bcs | comp_delay | at most 15 | 4.2008 | ns | met on the schematic |
| comp_delay | ff_rc_wcs | comp_delay | at most 15 | 3.1293 | ns | met on the schematic |
| stg | ss_cold | review_stg_ron_flat | at most 110 | 95.287 | Ohm | met on the schematic |
| stg | ff_hot_low | review_stg_ron_flat | at most 110 | 19.732 | Ohm | met on the schematic |
| stg | ss_rc_bcs | review_stg_ron_flat | at most 110 | 77.407 | Ohm | met on the schematic |
| stg | ff_rc_wcs | review_stg_ron_flat | at most 110 | 24.377 | Ohm | met on the schematic |
| gboost | ss_cold | review_vgb_max | at most 1.57 | 1.5605 | V | met on the schematic |
| gboost | ss_cold | review_vgb_min | at least 1.53 | 1.5495 | V | met on the schematic |
| gboost | ss_cold | review_vgb_droop | at most 15 | -3.332 | mV | met on the schematic |
| gboost | ss_cold | review_vgb_margin | at least 0 | 0.064513 | V | met on the schematic |
| gboost | ff_hot_low | review_vgb_max | at most 1.57 | 1.5589 | V | met on the schematic |
| gboost | ff_hot_low | review_vgb_min | at least 1.53 | 1.5407 | V | met on the schematic |
| gboost | ff_hot_low | review_vgb_droop | at most 15 | 13.477 | mV | met on the schematic |
| gboost | ff_hot_low | review_vgb_margin | at least 0 | 0.055682 | V | met on the schematic |
| gboost | ss_rc_bcs | review_vgb_max | at most 1.57 | 1.5594 | V | met on the schematic |
| gboost | ss_rc_bcs | review_vgb_min | at least 1.53 | 1.5482 | V | met on the schematic |
| gboost | ss_rc_bcs | review_vgb_droop | at most 15 | 3.818 | mV | met on the schematic |
| gboost | ss_rc_bcs | review_vgb_margin | at least 0 | 0.063252 | V | met on the schematic |
| gboost | ff_rc_wcs | review_vgb_max | at most 1.57 | 1.5602 | V | met on the schematic |
| gboost | ff_rc_wcs | review_vgb_min | at least 1.53 | 1.5483 | V | met on the schematic |
| gboost | ff_rc_wcs | review_vgb_droop | at most 15 | 6.596 | mV | met on the schematic |
| gboost | ff_rc_wcs | review_vgb_margin | at least 0 | 0.06327 | V | met on the schematic |
| wake | ss_cold | wake_codes | at most 3 | 0 | LSB | met on the schematic |
| wake | ss_cold | wake_start | at least 1, at most 1 | 1 | clock | met on the schematic |
| wake | ss_cold | review_vgb_step | at most 0.1 | 0.12884 | LSB | missed on the schematic |
| wake | ss_cold | review_terminals_wake | at most 1.6 | 1.5597 | V | met on the schematic |
| wake | ff_hot_low | wake_codes | at most 3 | 1 | LSB | met on the schematic |
| wake | ff_hot_low | wake_start | at least 1, at most 1 | 1 | clock | met on the schematic |
| wake | ff_hot_low | review_vgb_step | at most 0.1 | 0.19646 | LSB | missed on the schematic |
| wake | ff_hot_low | review_terminals_wake | at most 1.6 | 1.5579 | V | met on the schematic |
| wake | ss_rc_bcs | wake_codes | at most 3 | 1 | LSB | met on the schematic |
| wake | ss_rc_bcs | wake_start | at least 1, at most 1 | 1 | clock | met on the schematic |
| wake | ss_rc_bcs | review_vgb_step | at most 0.1 | 0.16168 | LSB | missed on the schematic |
| wake | ss_rc_bcs | review_terminals_wake | at most 1.6 | 1.5583 | V | met on the schematic |
| wake | ff_rc_wcs | wake_codes | at most 3 | 1 | LSB | met on the schematic |
| wake | ff_rc_wcs | wake_start | at least 1, at most 1 | 1 | clock | met on the schematic |
| wake | ff_rc_wcs | review_vgb_step | at most 0.1 | 1.7703 | LSB | missed on the schematic |
| wake | ff_rc_wcs | review_terminals_wake | at most 1.6 | 1.5597 | V | met on the schematic |

Of the 44 rows that signoff judged, 40 were met.
Each missed row is open in signoff/pending, with its reason.

## Runs

Each run's command is `signoff sim tb/crossings.toml BENCH --corner CORNER` with its own
`--out` folder under build/crossings and `-j 1`. The CPU time is that of signoff and its
ngspice run.

The runs date from 2026-12-24 17:56 UTC to 2026-12-24 18:16 UTC.

| bench | corner | date | exit | CPU s | figures |
|---|---|---|---|---|---|
| comparator | ss_cold | 2026-12-24 17:56 UTC | 0 | 7.6 | t_clk=2.05e-08, t_q=2.4193e-08, t_q_neg=2.4346e-08, t_dec_ns=3.6923, t_dec_neg_ns=3.8455, q_cmp=3.3799e-13, q_clock=3.9379e-14, e_dec_fj=365.03, e_clock_fj=42.53 |
| comparator | ff_hot_low | 2026-12-24 17:56 UTC | 0 | 7.0 | t_clk=2.05e-08, t_q=2.3567e-08, t_q_neg=2.366e-08, t_dec_ns=3.0667, t_dec_neg_ns=3.16, q_cmp=3.4517e-13, q_clock=5.2127e-14, e_dec_fj=372.79, e_clock_fj=56.298 |
| comparator | ss_rc_bcs | 2026-12-24 17:56 UTC | 0 | 7.3 | t_clk=2.05e-08, t_q=2.3609e-08, t_q_neg=2.3722e-08, t_dec_ns=3.1083, t_dec_neg_ns=3.2216, q_cmp=3.3839e-13, q_clock=4.5089e-14, e_dec_fj=406.07, e_clock_fj=54.107 |
| comparator | ff_rc_wcs | 2026-12-24 17:56 UTC | 0 | 7.2 | t_clk=2.05e-08, t_q=2.2899e-08, t_q_neg=2.2974e-08, t_dec_ns=2.3988, t_dec_neg_ns=2.4733, q_cmp=4.0022e-13, q_clock=5.7993e-14, e_dec_fj=480.26, e_clock_fj=69.592 |
| comp_offset | ss_cold | 2026-12-24 17:56 UTC | 0 | 97.3 | offset_mv=0.12152, offset_lsb=0.13716, step_mv=0.03887 |
| comp_offset | ff_hot_low | 2026-12-24 17:56 UTC | 0 | 103.3 | offset_mv=0.10704, offset_lsb=0.12081, step_mv=0.038459 |
| comp_offset | ss_rc_bcs | 2026-12-24 17:58 UTC | 0 | 97.8 | offset_mv=0.15291, offset_lsb=0.17258, step_mv=0.038473 |
| comp_offset | ff_rc_wcs | 2026-12-24 17:58 UTC | 0 | 97.7 | offset_mv=0.10418, offset_lsb=0.11758, step_mv=0.038863 |
| comp_delay | ss_cold | 2026-12-24 18:00 UTC | 0 | 70.4 | offset=-1.3085e-05, od_neg1=-0.0004985, od_pos=0.00047264, od_neg=-0.00049876, vdd_level=1.08, t_pos=4.6545e-09, t_neg=4.5403e-09, t_dec_ns=4.6545, t_pos_ns=4.6545, t_neg_ns=4.5403, od_pos_mv=0.47264, od_neg_mv=-0.49876 |
| comp_delay | ff_hot_low | 2026-12-24 18:00 UTC | 0 | 74.7 | offset=1.244e-05, od_neg1=-0.00046816, od_pos=0.00049313, od_neg=-0.00046864, vdd_level=1.08, t_pos=4.1426e-09, t_neg=4.0774e-09, t_dec_ns=4.1426, t_pos_ns=4.1426, t_neg_ns=4.0774, od_pos_mv=0.49313, od_neg_mv=-0.46864 |
| comp_delay | ss_rc_bcs | 2026-12-24 18:01 UTC | 0 | 63.6 | offset=-1.8666e-05, od_neg1=-0.00049926, od_pos=0.00046208, od_neg=-0.00049959, vdd_level=1.2, t_pos=4.2008e-09, t_neg=4.0626e-09, t_dec_ns=4.2008, t_pos_ns=4.2008, t_neg_ns=4.0626, od_pos_mv=0.46208, od_neg_mv=-0.49959 |
| comp_delay | ff_rc_wcs | 2026-12-24 18:01 UTC | 0 | 53.8 | offset=8.3541e-06, od_neg1=-0.00047704, od_pos=0.00049403, od_neg=-0.00047746, vdd_level=1.2, t_pos=3.1293e-09, t_neg=3.0778e-09, t_dec_ns=3.1293, t_pos_ns=3.1293, t_neg_ns=3.0778, od_pos_mv=0.49403, od_neg_mv=-0.47746 |
| stg | ss_cold | 2026-12-24 18:02 UTC | 0 | 5.2 | ron_max_ohm=127.66, ron_spread_ohm=95.287, t_in=2.0819e-07, v_peak=1, settle_ns=7.6866, v_u8=0.99994, v_u4=0.99994, v_u2=0.99994, v_u1=0.99994, v_u1s=0.99994, v_d8=0.99994, v_d4=0.99994, v_d2=0.99994, v_d1=0.99994, v_d1s=0.99994, track_err_lsb=0.066355 |
| stg | ff_hot_low | 2026-12-24 18:02 UTC | 0 | 5.1 | ron_max_ohm=61.212, ron_spread_ohm=19.732, t_in=2.0481e-07, v_peak=0.99997, settle_ns=4.3117, v_u8=0.99997, v_u4=0.99997, v_u2=0.99997, v_u1=0.99997, v_u1s=0.99997, v_d8=0.99997, v_d4=0.99997, v_d2=0.99997, v_d1=0.99997, v_d1s=0.99997, track_err_lsb=0.029286 |
| stg | ss_rc_bcs | 2026-12-24 18:02 UTC | 0 | 4.4 | ron_max_ohm=114.02, ron_spread_ohm=77.407, t_in=2.071e-07, v_peak=1, settle_ns=6.5957, v_u8=0.99997, v_u4=0.99997, v_u2=0.99997, v_u1=0.99997, v_u1s=0.99997, v_d8=0.99997, v_d4=0.99997, v_d2=0.99997, v_d1=0.99997, v_d1s=0.99997, track_err_lsb=0.028262 |
| stg | ff_rc_wcs | 2026-12-24 18:02 UTC | 0 | 3.4 | ron_max_ohm=60.996, ron_spread_ohm=24.377, t_in=2.0554e-07, v_peak=1, settle_ns=5.0421, v_u8=0.99995, v_u4=0.99995, v_u2=0.99995, v_u1=0.99995, v_u1s=0.99995, v_d8=0.99995, v_d4=0.99995, v_d2=0.99995, v_d1=0.99995, v_d1s=0.99995, track_err_lsb=0.047821 |
| gboost | ss_cold | 2026-12-24 18:02 UTC | 0 | 30.1 | vgb_rest=1, vgb_max_v=1.5605, vgb_min0=1.5507, vgb_kick0=1.5505, vgb_end0=1.5538, vgb_min1=1.5495, vgb_kick1=1.5493, vgb_end1=1.5527, vgb_kick2=1.5493, vgb_min_v=1.5495, droop_mv=-3.332, margin_v=0.064513, vref_charge=-9.5783e-12, kick_energy_pj=9.5783, vref_pre=1, vref_hi=1, vref_lo=0.99315, vref_jump_mv=6.85 |
| gboost | ff_hot_low | 2026-12-24 18:02 UTC | 0 | 26.0 | vgb_rest=0.99999, vgb_max_v=1.5589, vgb_min0=1.5437, vgb_kick0=1.5574, vgb_end0=1.5462, vgb_min1=1.5407, vgb_kick1=1.5566, vgb_end1=1.5432, vgb_kick2=1.5565, vgb_min_v=1.5407, droop_mv=13.477, margin_v=0.055682, vref_charge=-8.3877e-12, kick_energy_pj=8.3877, vref_pre=0.99999, vref_hi=1.0003, vref_lo=0.98817, vref_jump_mv=11.815 |
| gboost | ss_rc_bcs | 2026-12-24 18:02 UTC | 0 | 28.0 | vgb_rest=1, vgb_max_v=1.5594, vgb_min0=1.5491, vgb_kick0=1.5552, vgb_end0=1.5514, vgb_min1=1.5483, vgb_kick1=1.5543, vgb_end1=1.5505, vgb_kick2=1.5543, vgb_min_v=1.5482, droop_mv=3.818, margin_v=0.063252, vref_charge=-7.9657e-12, kick_energy_pj=7.9657, vref_pre=1, vref_hi=1, vref_lo=0.98987, vref_jump_mv=10.126 |
| gboost | ff_rc_wcs | 2026-12-24 18:03 UTC | 0 | 25.4 | vgb_rest=1, vgb_max_v=1.5602, vgb_min0=1.5495, vgb_kick0=1.5578, vgb_end0=1.5516, vgb_min1=1.5483, vgb_kick1=1.5569, vgb_end1=1.5503, vgb_kick2=1.5569, vgb_min_v=1.5483, droop_mv=6.596, margin_v=0.06327, vref_charge=-9.7661e-12, kick_energy_pj=9.7661, vref_pre=1, vref_hi=1, vref_lo=0.99003, vref_jump_mv=9.9703 |
| wake | ss_cold | 2026-12-24 18:10 UTC | 1 | 342.9 | t_en1=6.4425e-07, t_en2=2.623e-06, t_hold1=6.7639e-07, t_hold2=2.6764e-06, vgb_hold1=0.99829, vgb_hold2=0.99828, code_a=3, code_again=3, code_b=1020, pn_first=-0.00061651, pn_again=-0.00050235, vref_level=1, vgb_peak=1.5597, p_peak=1.4414, top_high=1.441, top_low=0.49833, xb_low=-0.20218, xb_high=1.0587, code_err_lsb=0, start_clock=1, vgb_hold_v=0.99828, vgb_step_lsb=0.12884, terminal_peak_v=1.5597 |
| wake | ff_hot_low | 2026-12-24 18:10 UTC | 1 | 356.7 | t_en1=6.4425e-07, t_en2=2.623e-06, t_hold1=6.7613e-07, t_hold2=2.6761e-06, vgb_hold1=0.99763, vgb_hold2=0.9976, code_a=4, code_again=4, code_b=1020, pn_first=0.00069192, pn_again=0.00086598, vref_level=1, vgb_peak=1.5579, p_peak=1.4378, top_high=1.4372, top_low=0.53875, xb_low=-0.22146, xb_high=1.0721, code_err_lsb=1, start_clock=1, vgb_hold_v=0.9976, vgb_step_lsb=0.19646, terminal_peak_v=1.5579 |
| wake | ss_rc_bcs | 2026-12-24 18:16 UTC | 1 | 397.5 | t_en1=6.4425e-07, t_en2=2.623e-06, t_hold1=6.7652e-07, t_hold2=2.6765e-06, vgb_hold1=0.99805, vgb_hold2=0.99804, code_a=3, code_again=3, code_b=1021, pn_first=-0.00065637, pn_again=-0.00051312, vref_level=1, vgb_peak=1.5583, p_peak=1.438, top_high=1.4375, top_low=0.4152, xb_low=-0.20331, xb_high=1.0623, code_err_lsb=1, start_clock=1, vgb_hold_v=0.99804, vgb_step_lsb=0.16168, terminal_peak_v=1.5583 |
| wake | ff_rc_wcs | 2026-12-24 18:16 UTC | 1 | 379.4 | t_en1=6.4425e-07, t_en2=2.623e-06, t_hold1=6.7618e-07, t_hold2=2.6762e-06, vgb_hold1=0.99806, vgb_hold2=0.99803, code_a=4, code_again=3, code_b=1020, pn_first=0.00089145, pn_again=-0.00067699, vref_level=1, vgb_peak=1.5597, p_peak=1.4418, top_high=1.4413, top_low=0.46802, xb_low=-0.23251, xb_high=1.0683, code_err_lsb=1, start_clock=1, vgb_hold_v=0.99803, vgb_step_lsb=1.7703, terminal_peak_v=1.5597 |
