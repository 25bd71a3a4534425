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
| tt_1v62_0c | met | first_fail_code 4, chosen_code 8, dv_chosen_mv 302.5, dv_code0_mv 0.05511, dv_code15_mv 779.8, t_wl_sae_min_ps 520.8, kick_max_mv 415.8, t_pre_ns 1.432, t_write_ns 0.6054, t_sae_code15_ns 4.32, t_pre_idle_extra_ps 0.793, p_timer_uw 49.71, sae_early 0 |
| tt_1v62_70c | met | first_fail_code 6, chosen_code 10, dv_chosen_mv 323.2, dv_code0_mv 0.04907, dv_code15_mv 686.5, t_wl_sae_min_ps 497.1, kick_max_mv 439.3, t_pre_ns 1.397, t_write_ns 0.6085, t_sae_code15_ns 4.256, t_pre_idle_extra_ps -0.5837, p_timer_uw 51.34, sae_early 0 |
| tt_1v98_0c | met | first_fail_code 6, chosen_code 10, dv_chosen_mv 447.6, dv_code0_mv 0.104, dv_code15_mv 791.9, t_wl_sae_min_ps 352.2, kick_max_mv 540.9, t_pre_ns 0.9825, t_write_ns 0.4294, t_sae_code15_ns 2.973, t_pre_idle_extra_ps -0.04857, p_timer_uw 77.02, sae_early 0 |
| tt_1v98_70c | met | first_fail_code 8, chosen_code 12, dv_chosen_mv 485.2, dv_code0_mv 0.1261, dv_code15_mv 690.1, t_wl_sae_min_ps 352.2, kick_max_mv 561.1, t_pre_ns 1.011, t_write_ns 0.4578, t_sae_code15_ns 3.063, t_pre_idle_extra_ps 0.7953, p_timer_uw 79.75, sae_early 0 |
| ss_1v62_0c | met | first_fail_code 1, chosen_code 5, dv_chosen_mv 185.5, dv_code0_mv -0.01323, dv_code15_mv 877.4, t_wl_sae_min_ps 676.2, kick_max_mv 400.7, t_pre_ns 1.85, t_write_ns 0.7763, t_sae_code15_ns 5.48, t_pre_idle_extra_ps 0.8345, p_timer_uw 48.89, sae_early 0 |
| ss_1v62_70c | met | first_fail_code 4, chosen_code 8, dv_chosen_mv 373.1, dv_code0_mv 0.03612, dv_code15_mv 701.6, t_wl_sae_min_ps 644.7, kick_max_mv 418.8, t_pre_ns 1.812, t_write_ns 0.8018, t_sae_code15_ns 5.391, t_pre_idle_extra_ps -0.3414, p_timer_uw 50.08, sae_early 0 |
| ss_1v98_0c | met | first_fail_code 5, chosen_code 9, dv_chosen_mv 539.6, dv_code0_mv 0.09147, dv_code15_mv 903.8, t_wl_sae_min_ps 426.4, kick_max_mv 527.3, t_pre_ns 1.214, t_write_ns 0.5361, t_sae_code15_ns 3.604, t_pre_idle_extra_ps -2.071, p_timer_uw 75.52, sae_early 0 |
| ss_1v98_70c | met | first_fail_code 7, chosen_code 11, dv_chosen_mv 533.8, dv_code0_mv 0.1066, dv_code15_mv 753.8, t_wl_sae_min_ps 432.8, kick_max_mv 546.3, t_pre_ns 1.259, t_write_ns 0.572, t_sae_code15_ns 3.741, t_pre_idle_extra_ps -0.4741, p_timer_uw 77.8, sae_early 0 |
| ff_1v62_0c | met | first_fail_code 6, chosen_code 10, dv_chosen_mv 391.6, dv_code0_mv 0.03566, dv_code15_mv 633.1, t_wl_sae_min_ps 427.7, kick_max_mv 433.8, t_pre_ns 1.148, t_write_ns 0.4781, t_sae_code15_ns 3.525, t_pre_idle_extra_ps -2.327, p_timer_uw 50.83, sae_early 0 |
| ff_1v62_70c | met | first_fail_code 8, chosen_code 12, dv_chosen_mv 323.3, dv_code0_mv 0.07945, dv_code15_mv 607.7, t_wl_sae_min_ps 426.8, kick_max_mv 452.7, t_pre_ns 1.159, t_write_ns 0.4801, t_sae_code15_ns 3.557, t_pre_idle_extra_ps 0.7633, p_timer_uw 52.66, sae_early 0 |
| ff_1v98_0c | met | first_fail_code 9, chosen_code 13, dv_chosen_mv 542.6, dv_code0_mv 0.1552, dv_code15_mv 669.2, t_wl_sae_min_ps 312.9, kick_max_mv 547.3, t_pre_ns 0.8344, t_write_ns 0.3446, t_sae_code15_ns 2.544, t_pre_idle_extra_ps 0.001877, p_timer_uw 78.71, sae_early 0 |
| ff_1v98_70c | met | first_fail_code 9, chosen_code 13, dv_chosen_mv 438.3, dv_code0_mv 0.1597, dv_code15_mv 603.1, t_wl_sae_min_ps 325.3, kick_max_mv 561.5, t_pre_ns 0.8669, t_write_ns 0.3581, t_sae_code15_ns 2.653, t_pre_idle_extra_ps -0.01456, p_timer_uw 81.58, sae_early 0 |
| ff_rc_high | met | first_fail_code 9, chosen_code 13, dv_chosen_mv 438.3, dv_code0_mv 0.1597, dv_code15_mv 603.1, t_wl_sae_min_ps 325.3, kick_max_mv 561.5, t_pre_ns 0.8669, t_write_ns 0.3581, t_sae_code15_ns 2.653, t_pre_idle_extra_ps -0.01456, p_timer_uw 81.58, sae_early 0 |
| ss_rc_low | met | first_fail_code 1, chosen_code 5, dv_chosen_mv 185.5, dv_code0_mv -0.01323, dv_code15_mv 877.4, t_wl_sae_min_ps 676.2, kick_max_mv 400.7, t_pre_ns 1.85, t_write_ns 0.7763, t_sae_code15_ns 5.48, t_pre_idle_extra_ps 0.8345, p_timer_uw 48.89, sae_early 0 |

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
