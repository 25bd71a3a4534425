# Crossings

Each block's shortest bench was run once, without mismatch, at every crossing of
process, supply and temperature that the specification allows, and with the passives
against the transistors (`make crossings`, configuration `benches/crossings.toml`, run
folders under `build/crossings`). Every figure is from the schematic unless the bench
simulates the extracted array (leak). A row judged here is the nominal value against the
limit; the margins' own rows take mean minus three sigma over 50 samples in CI. This file
is typed by `python3 tools/crossings.py` from the run folders.

Every crossing with the passives high or low gave the same figures as its process,
supply and temperature alone, since none of these benches holds a kit resistor or capacitor.

## trim

| crossing | result | figures |
|---|---|---|
| tt_1v62_0c | met | first_fail_code 5, chosen_code 9, dv_chosen_mv 827.6, dv_code0_mv 0.002995, dv_code15_mv 1367, t_wl_sae_min_ps 714.9, kick_max_mv 419.4, t_pre_ns 1.575, t_write_ns 0.6616, t_sae_code15_ns 4.235, t_pre_idle_extra_ps -0.7857, p_timer_uw 57.54, sae_early 0 |
| tt_1v62_70c | met | first_fail_code 8, chosen_code 12, dv_chosen_mv 738.3, dv_code0_mv 0.02918, dv_code15_mv 1060, t_wl_sae_min_ps 681.1, kick_max_mv 438, t_pre_ns 1.542, t_write_ns 0.6678, t_sae_code15_ns 4.153, t_pre_idle_extra_ps 0.2067, p_timer_uw 59.28, sae_early 0 |
| tt_1v98_0c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 1040, dv_code0_mv 0.08614, dv_code15_mv 1501, t_wl_sae_min_ps 468.1, kick_max_mv 541, t_pre_ns 1.084, t_write_ns 0.4598, t_sae_code15_ns 2.879, t_pre_idle_extra_ps 0.507, p_timer_uw 88.8, sae_early 0 |
| tt_1v98_70c | met | first_fail_code 9, chosen_code 13, dv_chosen_mv 989.9, dv_code0_mv 0.0785, dv_code15_mv 1128, t_wl_sae_min_ps 471.5, kick_max_mv 564.4, t_pre_ns 1.106, t_write_ns 0.4886, t_sae_code15_ns 2.957, t_pre_idle_extra_ps -3.545, p_timer_uw 91.48, sae_early 0 |
| ss_1v62_0c | met | first_fail_code 5, chosen_code 9, dv_chosen_mv 997.5, dv_code0_mv 0.01598, dv_code15_mv 1436, t_wl_sae_min_ps 934, kick_max_mv 401.3, t_pre_ns 2.056, t_write_ns 0.8612, t_sae_code15_ns 5.454, t_pre_idle_extra_ps 0.3756, p_timer_uw 56.79, sae_early 0 |
| ss_1v62_70c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 742.2, dv_code0_mv 0.04057, dv_code15_mv 1171, t_wl_sae_min_ps 894.4, kick_max_mv 422.7, t_pre_ns 2.006, t_write_ns 0.8552, t_sae_code15_ns 5.316, t_pre_idle_extra_ps 3.501, p_timer_uw 58.41, sae_early 0 |
| ss_1v98_0c | met | first_fail_code 6, chosen_code 10, dv_chosen_mv 1068, dv_code0_mv 0.08795, dv_code15_mv 1558, t_wl_sae_min_ps 581, kick_max_mv 528.6, t_pre_ns 1.334, t_write_ns 0.5694, t_sae_code15_ns 3.515, t_pre_idle_extra_ps 0.05544, p_timer_uw 87.58, sae_early 0 |
| ss_1v98_70c | met | first_fail_code 8, chosen_code 12, dv_chosen_mv 924.1, dv_code0_mv 0.08577, dv_code15_mv 1234, t_wl_sae_min_ps 589.2, kick_max_mv 547.8, t_pre_ns 1.387, t_write_ns 0.6149, t_sae_code15_ns 3.635, t_pre_idle_extra_ps 5.014, p_timer_uw 89.91, sae_early 0 |
| ff_1v62_0c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 935.5, dv_code0_mv 0.02575, dv_code15_mv 1288, t_wl_sae_min_ps 569, kick_max_mv 436.3, t_pre_ns 1.273, t_write_ns 0.5037, t_sae_code15_ns 3.437, t_pre_idle_extra_ps -0.09031, p_timer_uw 58.52, sae_early 0 |
| ff_1v62_70c | met | first_fail_code 9, chosen_code 13, dv_chosen_mv 757, dv_code0_mv 0.05299, dv_code15_mv 957.1, t_wl_sae_min_ps 566.9, kick_max_mv 449.4, t_pre_ns 1.273, t_write_ns 0.5159, t_sae_code15_ns 3.431, t_pre_idle_extra_ps -0.8042, p_timer_uw 60.34, sae_early 0 |
| ff_1v98_0c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 933.7, dv_code0_mv 0.1007, dv_code15_mv 1448, t_wl_sae_min_ps 404.5, kick_max_mv 547.5, t_pre_ns 0.9166, t_write_ns 0.3642, t_sae_code15_ns 2.465, t_pre_idle_extra_ps 1.601, p_timer_uw 90.23, sae_early 0 |
| ff_1v98_70c | met | first_fail_code 9, chosen_code 13, dv_chosen_mv 931.8, dv_code0_mv 0.1813, dv_code15_mv 1111, t_wl_sae_min_ps 419, kick_max_mv 561.4, t_pre_ns 0.9499, t_write_ns 0.3852, t_sae_code15_ns 2.559, t_pre_idle_extra_ps -3.234, p_timer_uw 93.48, sae_early 0 |
| ff_rc_high | met | first_fail_code 9, chosen_code 13, dv_chosen_mv 931.8, dv_code0_mv 0.1813, dv_code15_mv 1111, t_wl_sae_min_ps 419, kick_max_mv 561.4, t_pre_ns 0.9499, t_write_ns 0.3852, t_sae_code15_ns 2.559, t_pre_idle_extra_ps -3.234, p_timer_uw 93.48, sae_early 0 |
| ss_rc_low | met | first_fail_code 5, chosen_code 9, dv_chosen_mv 997.5, dv_code0_mv 0.01598, dv_code15_mv 1436, t_wl_sae_min_ps 934, kick_max_mv 401.3, t_pre_ns 2.056, t_write_ns 0.8612, t_sae_code15_ns 5.454, t_pre_idle_extra_ps 0.3756, p_timer_uw 56.79, sae_early 0 |

## column

| crossing | result | figures |
|---|---|---|
| tt_1v62_0c | met | errors 0, dv_sae_mv 821, t_pre_ns 0.4316, t_write_ns 0.1399, t_flip_ns 0.1884, t_sae_q_ns 0.5202, half_bl_min_v 0.2022 |
| tt_1v62_70c | met | errors 0, dv_sae_mv 768.4, t_pre_ns 0.4193, t_write_ns 0.1685, t_flip_ns 0.2027, t_sae_q_ns 0.5357, half_bl_min_v 0.2935 |
| tt_1v98_0c | met | errors 0, dv_sae_mv 1606, t_pre_ns 0.2989, t_write_ns 0.1091, t_flip_ns 0.1273, t_sae_q_ns 0.3613, half_bl_min_v 0.01731 |
| tt_1v98_70c | met | errors 0, dv_sae_mv 1441, t_pre_ns 0.2938, t_write_ns 0.137, t_flip_ns 0.1425, t_sae_q_ns 0.3881, half_bl_min_v 0.07912 |
| ss_1v62_0c | met | errors 0, dv_sae_mv 505.5, t_pre_ns 0.5453, t_write_ns 0.1639, t_flip_ns 0.228, t_sae_q_ns 0.6468, half_bl_min_v 0.555 |
| ss_1v62_70c | met | errors 0, dv_sae_mv 503, t_pre_ns 0.5058, t_write_ns 0.1965, t_flip_ns 0.2451, t_sae_q_ns 0.6664, half_bl_min_v 0.6487 |
| ss_1v98_0c | met | errors 0, dv_sae_mv 1294, t_pre_ns 0.4012, t_write_ns 0.1254, t_flip_ns 0.152, t_sae_q_ns 0.4297, half_bl_min_v 0.1108 |
| ss_1v98_70c | met | errors 0, dv_sae_mv 1125, t_pre_ns 0.4012, t_write_ns 0.1564, t_flip_ns 0.1709, t_sae_q_ns 0.4626, half_bl_min_v 0.2402 |
| ff_1v62_0c | met | errors 0, dv_sae_mv 1146, t_pre_ns 0.3257, t_write_ns 0.1182, t_flip_ns 0.1537, t_sae_q_ns 0.4296, half_bl_min_v 0.04984 |
| ff_1v62_70c | met | errors 0, dv_sae_mv 1032, t_pre_ns 0.3082, t_write_ns 0.1419, t_flip_ns 0.1651, t_sae_q_ns 0.447, half_bl_min_v 0.111 |
| ff_1v98_0c | met | errors 0, dv_sae_mv 1809, t_pre_ns 0.2488, t_write_ns 0.09285, t_flip_ns 0.1058, t_sae_q_ns 0.3073, half_bl_min_v -0.02481 |
| ff_1v98_70c | met | errors 0, dv_sae_mv 1678, t_pre_ns 0.2434, t_write_ns 0.1158, t_flip_ns 0.117, t_sae_q_ns 0.3295, half_bl_min_v 0.005958 |
| ff_rc_high | met | errors 0, dv_sae_mv 1678, t_pre_ns 0.2434, t_write_ns 0.1158, t_flip_ns 0.117, t_sae_q_ns 0.3295, half_bl_min_v 0.005958 |
| ss_rc_low | met | errors 0, dv_sae_mv 505.5, t_pre_ns 0.5453, t_write_ns 0.1639, t_flip_ns 0.228, t_sae_q_ns 0.6468, half_bl_min_v 0.555 |

## sa_offset

| crossing | result | figures |
|---|---|---|
| tt_1v62_0c | met | offset_mv 0.242, skew_mv 65.72 |
| tt_1v62_70c | met | offset_mv 0.011, skew_mv 67.42 |
| tt_1v98_0c | met | offset_mv 0.042, skew_mv 82.19 |
| tt_1v98_70c | met | offset_mv 0.046, skew_mv 84.19 |
| ss_1v62_0c | met | offset_mv 0.703, skew_mv 64.45 |
| ss_1v62_70c | met | offset_mv 0.271, skew_mv 67.87 |
| ss_1v98_0c | met | offset_mv 0.013, skew_mv 81.24 |
| ss_1v98_70c | met | offset_mv 0.025, skew_mv 86.58 |
| ff_1v62_0c | met | offset_mv 0.035, skew_mv 64.45 |
| ff_1v62_70c | met | offset_mv 0.041, skew_mv 64.94 |
| ff_1v98_0c | met | offset_mv 0.052, skew_mv 82.1 |
| ff_1v98_70c | met | offset_mv 0.057, skew_mv 84.12 |
| ff_rc_high | met | offset_mv 0.057, skew_mv 84.12 |
| ss_rc_low | met | offset_mv 0.703, skew_mv 64.45 |

## wtp

| crossing | result | figures |
|---|---|---|
| tt_1v62_0c | met | wtp_mv 551.8, wtp_cl0_mv 510.4, gain_mv 41.41 |
| tt_1v62_70c | met | wtp_mv 533.9, wtp_cl0_mv 489.4, gain_mv 44.44 |
| tt_1v98_0c | met | wtp_mv 776.3, wtp_cl0_mv 706.4, gain_mv 69.88 |
| tt_1v98_70c | met | wtp_mv 746.7, wtp_cl0_mv 675.3, gain_mv 71.41 |
| ss_1v62_0c | met | wtp_mv 534.7, wtp_cl0_mv 491.7, gain_mv 43.02 |
| ss_1v62_70c | met | wtp_mv 521.5, wtp_cl0_mv 475.5, gain_mv 46 |
| ss_1v98_0c | met | wtp_mv 753.6, wtp_cl0_mv 684.2, gain_mv 69.42 |
| ss_1v98_70c | met | wtp_mv 731.7, wtp_cl0_mv 658.5, gain_mv 73.25 |
| ff_1v62_0c | met | wtp_mv 579.2, wtp_cl0_mv 537.2, gain_mv 42.01 |
| ff_1v62_70c | met | wtp_mv 555.9, wtp_cl0_mv 513.6, gain_mv 42.23 |
| ff_1v98_0c | met | wtp_mv 809, wtp_cl0_mv 738.7, gain_mv 70.29 |
| ff_1v98_70c | met | wtp_mv 776.4, wtp_cl0_mv 702, gain_mv 74.43 |
| ff_rc_high | met | wtp_mv 776.4, wtp_cl0_mv 702, gain_mv 74.43 |
| ss_rc_low | met | wtp_mv 534.7, wtp_cl0_mv 491.7, gain_mv 43.02 |

## rsnm

| crossing | result | figures |
|---|---|---|
| tt_1v62_0c | met | rsnm_mv 407.4 |
| tt_1v62_70c | met | rsnm_mv 401.5 |
| tt_1v98_0c | met | rsnm_mv 466.1 |
| tt_1v98_70c | met | rsnm_mv 448.1 |
| ss_1v62_0c | met | rsnm_mv 412.5 |
| ss_1v62_70c | met | rsnm_mv 410.2 |
| ss_1v98_0c | met | rsnm_mv 484.8 |
| ss_1v98_70c | met | rsnm_mv 466.5 |
| ff_1v62_0c | met | rsnm_mv 387.3 |
| ff_1v62_70c | met | rsnm_mv 377.3 |
| ff_1v98_0c | met | rsnm_mv 431.9 |
| ff_1v98_70c | met | rsnm_mv 412.7 |
| ff_rc_high | met | rsnm_mv 412.7 |
| ss_rc_low | met | rsnm_mv 412.5 |

## leak

| crossing | result | figures |
|---|---|---|
| tt_1v62_0c | met | i_checker_na 1.473, i_zero_na 1.473, i_array_na 1.473, q_minus_qb_v 1.62 |
| tt_1v62_70c | met | i_checker_na 11.38, i_zero_na 11.37, i_array_na 11.38, q_minus_qb_v 1.62 |
| tt_1v98_0c | met | i_checker_na 3.739, i_zero_na 3.739, i_array_na 3.739, q_minus_qb_v 1.98 |
| tt_1v98_70c | met | i_checker_na 16.98, i_zero_na 16.97, i_array_na 16.98, q_minus_qb_v 1.98 |
| ss_1v62_0c | met | i_checker_na 1.513, i_zero_na 1.512, i_array_na 1.513, q_minus_qb_v 1.62 |
| ss_1v62_70c | met | i_checker_na 3.141, i_zero_na 3.139, i_array_na 3.141, q_minus_qb_v 1.62 |
| ss_1v98_0c | met | i_checker_na 4.447, i_zero_na 4.447, i_array_na 4.447, q_minus_qb_v 1.98 |
| ss_1v98_70c | met | i_checker_na 6.477, i_zero_na 6.475, i_array_na 6.477, q_minus_qb_v 1.98 |
| ff_1v62_0c | met | i_checker_na 1.732, i_zero_na 1.731, i_array_na 1.732, q_minus_qb_v 1.62 |
| ff_1v62_70c | met | i_checker_na 56.02, i_zero_na 55.97, i_array_na 56.02, q_minus_qb_v 1.62 |
| ff_1v98_0c | met | i_checker_na 3.649, i_zero_na 3.649, i_array_na 3.649, q_minus_qb_v 1.98 |
| ff_1v98_70c | met | i_checker_na 79.34, i_zero_na 79.28, i_array_na 79.34, q_minus_qb_v 1.98 |
| ff_rc_high | met | i_checker_na 79.34, i_zero_na 79.28, i_array_na 79.34, q_minus_qb_v 1.98 |
| ss_rc_low | met | i_checker_na 1.513, i_zero_na 1.512, i_array_na 1.513, q_minus_qb_v 1.62 |

0 of 84 bench runs missed a row or did not run.
