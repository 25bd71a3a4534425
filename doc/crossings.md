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
| tt_1v62_0c | met | first_fail_code 6, chosen_code 10, dv_chosen_mv 565.9, dv_code0_mv 0.04363, dv_code15_mv 1045, t_wl_sae_min_ps 513.1, kick_max_mv 416, t_pre_ns 1.432, t_write_ns 0.5985, t_sae_code15_ns 3.564, t_pre_idle_extra_ps -0.4022, p_timer_uw 49.83, sae_early 0 |
| tt_1v62_70c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 455.1, dv_code0_mv 0.03249, dv_code15_mv 797.2, t_wl_sae_min_ps 491.5, kick_max_mv 437.4, t_pre_ns 1.397, t_write_ns 0.6071, t_sae_code15_ns 3.501, t_pre_idle_extra_ps 0.1183, p_timer_uw 51.51, sae_early 0 |
| tt_1v98_0c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 746.2, dv_code0_mv 0.1162, dv_code15_mv 1199, t_wl_sae_min_ps 341.6, kick_max_mv 542.7, t_pre_ns 0.9825, t_write_ns 0.431, t_sae_code15_ns 2.448, t_pre_idle_extra_ps -1.214, p_timer_uw 77.23, sae_early 0 |
| tt_1v98_70c | met | first_fail_code 8, chosen_code 12, dv_chosen_mv 728.8, dv_code0_mv 0.1097, dv_code15_mv 981.3, t_wl_sae_min_ps 342, kick_max_mv 559, t_pre_ns 1.011, t_write_ns 0.4566, t_sae_code15_ns 2.52, t_pre_idle_extra_ps 1.147, p_timer_uw 79.96, sae_early 0 |
| ss_1v62_0c | met | first_fail_code 4, chosen_code 8, dv_chosen_mv 560.8, dv_code0_mv 0.03478, dv_code15_mv 1092, t_wl_sae_min_ps 669.5, kick_max_mv 404.5, t_pre_ns 1.85, t_write_ns 0.7778, t_sae_code15_ns 4.537, t_pre_idle_extra_ps 0.5258, p_timer_uw 48.75, sae_early 0 |
| ss_1v62_70c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 576.6, dv_code0_mv 0.05582, dv_code15_mv 853.4, t_wl_sae_min_ps 636.3, kick_max_mv 421.7, t_pre_ns 1.811, t_write_ns 0.7999, t_sae_code15_ns 4.461, t_pre_idle_extra_ps 0.4458, p_timer_uw 50.23, sae_early 0 |
| ss_1v98_0c | met | first_fail_code 5, chosen_code 9, dv_chosen_mv 628.5, dv_code0_mv 0.08842, dv_code15_mv 1261, t_wl_sae_min_ps 417.6, kick_max_mv 526.9, t_pre_ns 1.214, t_write_ns 0.5314, t_sae_code15_ns 2.97, t_pre_idle_extra_ps -0.3945, p_timer_uw 75.8, sae_early 0 |
| ss_1v98_70c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 659.7, dv_code0_mv 0.09991, dv_code15_mv 994.2, t_wl_sae_min_ps 421.1, kick_max_mv 546.1, t_pre_ns 1.259, t_write_ns 0.5733, t_sae_code15_ns 3.073, t_pre_idle_extra_ps -2.913, p_timer_uw 77.86, sae_early 0 |
| ff_1v62_0c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 570.5, dv_code0_mv 0.04812, dv_code15_mv 997.3, t_wl_sae_min_ps 420.6, kick_max_mv 430.9, t_pre_ns 1.148, t_write_ns 0.4685, t_sae_code15_ns 2.925, t_pre_idle_extra_ps 0.1437, p_timer_uw 50.84, sae_early 0 |
| ff_1v62_70c | met | first_fail_code 8, chosen_code 12, dv_chosen_mv 551.4, dv_code0_mv 0.07883, dv_code15_mv 775.6, t_wl_sae_min_ps 419.5, kick_max_mv 453.5, t_pre_ns 1.159, t_write_ns 0.4803, t_sae_code15_ns 2.933, t_pre_idle_extra_ps 0.9308, p_timer_uw 52.85, sae_early 0 |
| ff_1v98_0c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 705.1, dv_code0_mv 0.135, dv_code15_mv 1153, t_wl_sae_min_ps 300.9, kick_max_mv 545.4, t_pre_ns 0.8344, t_write_ns 0.3416, t_sae_code15_ns 2.114, t_pre_idle_extra_ps 1.067, p_timer_uw 78.99, sae_early 0 |
| ff_1v98_70c | met | first_fail_code 8, chosen_code 12, dv_chosen_mv 663.1, dv_code0_mv 0.1802, dv_code15_mv 975, t_wl_sae_min_ps 311.6, kick_max_mv 563.6, t_pre_ns 0.8668, t_write_ns 0.3579, t_sae_code15_ns 2.205, t_pre_idle_extra_ps -0.5534, p_timer_uw 82.01, sae_early 0 |
| ff_rc_high | met | first_fail_code 8, chosen_code 12, dv_chosen_mv 663.1, dv_code0_mv 0.1802, dv_code15_mv 975, t_wl_sae_min_ps 311.6, kick_max_mv 563.6, t_pre_ns 0.8668, t_write_ns 0.3579, t_sae_code15_ns 2.205, t_pre_idle_extra_ps -0.5534, p_timer_uw 82.01, sae_early 0 |
| ss_rc_low | met | first_fail_code 4, chosen_code 8, dv_chosen_mv 560.8, dv_code0_mv 0.03478, dv_code15_mv 1092, t_wl_sae_min_ps 669.5, kick_max_mv 404.5, t_pre_ns 1.85, t_write_ns 0.7778, t_sae_code15_ns 4.537, t_pre_idle_extra_ps 0.5258, p_timer_uw 48.75, sae_early 0 |

## column

| crossing | result | figures |
|---|---|---|
| tt_1v62_0c | met | errors 0, dv_sae_mv 840.5, t_pre_ns 0.4275, t_write_ns 0.1376, t_flip_ns 0.1847, t_sae_q_ns 0.5152, half_bl_min_v 0.2191 |
| tt_1v62_70c | met | errors 0, dv_sae_mv 785.2, t_pre_ns 0.4164, t_write_ns 0.1669, t_flip_ns 0.1998, t_sae_q_ns 0.5306, half_bl_min_v 0.3027 |
| tt_1v98_0c | met | errors 0, dv_sae_mv 1617, t_pre_ns 0.297, t_write_ns 0.1084, t_flip_ns 0.1249, t_sae_q_ns 0.3583, half_bl_min_v 0.02079 |
| tt_1v98_70c | met | errors 0, dv_sae_mv 1454, t_pre_ns 0.2921, t_write_ns 0.1367, t_flip_ns 0.1403, t_sae_q_ns 0.3849, half_bl_min_v 0.08323 |
| ss_1v62_0c | met | errors 0, dv_sae_mv 538.5, t_pre_ns 0.539, t_write_ns 0.1603, t_flip_ns 0.2235, t_sae_q_ns 0.6397, half_bl_min_v 0.5641 |
| ss_1v62_70c | met | errors 0, dv_sae_mv 530.3, t_pre_ns 0.5012, t_write_ns 0.1935, t_flip_ns 0.2405, t_sae_q_ns 0.6591, half_bl_min_v 0.6374 |
| ss_1v98_0c | met | errors 0, dv_sae_mv 1312, t_pre_ns 0.3987, t_write_ns 0.1242, t_flip_ns 0.1488, t_sae_q_ns 0.426, half_bl_min_v 0.1218 |
| ss_1v98_70c | met | errors 0, dv_sae_mv 1144, t_pre_ns 0.3992, t_write_ns 0.1559, t_flip_ns 0.1681, t_sae_q_ns 0.4588, half_bl_min_v 0.2466 |
| ff_1v62_0c | met | errors 0, dv_sae_mv 1161, t_pre_ns 0.3223, t_write_ns 0.1165, t_flip_ns 0.1503, t_sae_q_ns 0.4257, half_bl_min_v 0.05669 |
| ff_1v62_70c | met | errors 0, dv_sae_mv 1046, t_pre_ns 0.3058, t_write_ns 0.1408, t_flip_ns 0.1619, t_sae_q_ns 0.443, half_bl_min_v 0.1175 |
| ff_1v98_0c | met | errors 0, dv_sae_mv 1815, t_pre_ns 0.2474, t_write_ns 0.09263, t_flip_ns 0.1038, t_sae_q_ns 0.3048, half_bl_min_v -0.02477 |
| ff_1v98_70c | met | errors 0, dv_sae_mv 1685, t_pre_ns 0.2421, t_write_ns 0.116, t_flip_ns 0.1149, t_sae_q_ns 0.3268, half_bl_min_v 0.006809 |
| ff_rc_high | met | errors 0, dv_sae_mv 1685, t_pre_ns 0.2421, t_write_ns 0.116, t_flip_ns 0.1149, t_sae_q_ns 0.3268, half_bl_min_v 0.006809 |
| ss_rc_low | met | errors 0, dv_sae_mv 538.5, t_pre_ns 0.539, t_write_ns 0.1603, t_flip_ns 0.2235, t_sae_q_ns 0.6397, half_bl_min_v 0.5641 |

## sa_offset

| crossing | result | figures |
|---|---|---|
| tt_1v62_0c | met | offset_mv 0.239, skew_mv 64.32 |
| tt_1v62_70c | met | offset_mv 0.011, skew_mv 66.97 |
| tt_1v98_0c | met | offset_mv 0.037, skew_mv 83.17 |
| tt_1v98_70c | met | offset_mv 0.041, skew_mv 85.17 |
| ss_1v62_0c | met | offset_mv 0.691, skew_mv 65.64 |
| ss_1v62_70c | met | offset_mv 0.244, skew_mv 68.53 |
| ss_1v98_0c | met | offset_mv 0.012, skew_mv 83.68 |
| ss_1v98_70c | met | offset_mv 0.022, skew_mv 87.55 |
| ff_1v62_0c | met | offset_mv 0.03, skew_mv 65.42 |
| ff_1v62_70c | met | offset_mv 0.037, skew_mv 66.28 |
| ff_1v98_0c | met | offset_mv 0.045, skew_mv 85.93 |
| ff_1v98_70c | met | offset_mv 0.265, skew_mv 86.21 |
| ff_rc_high | met | offset_mv 0.265, skew_mv 86.21 |
| ss_rc_low | met | offset_mv 0.691, skew_mv 65.64 |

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
