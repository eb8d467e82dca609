# Constraints between grid points, sg13g2_sdfbbp_1 typ_1p20V_25C

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_sdfbbp_1 -corner typ_1p20V_25C -condition fresh -part K/4 for each K, then -assemble 1` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D CLK hold_rising | rise_constraint | 63 | 9 | 5.44 | 15.23 | 0 |
| D CLK hold_rising | fall_constraint | 63 | 12 | 2.5 | 2.52 | 0 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 7 | 7 | 4.37 | 7.37 | 0 |
| SCD CLK hold_rising | rise_constraint | 63 | 9 | 7.13 | 19.98 | 0 |
| SCD CLK hold_rising | fall_constraint | 63 | 9 | 7.45 | 12.51 | 0 |
| SET_B SET_B min_pulse_width | fall_constraint | 7 | 7 | 3.62 | 6.11 | 0 |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 63 | 9 | -2.79 | 6.69 | 0 |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 63 | 9 | 2.59 | 3.36 | 0 |

392 cells and intervals checked, 71 of them searched in full, 0 beyond the bound, in 1367 ngspice runs and 23.6 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D CLK hold_rising | rise_constraint | 0.0186 | 0.0389 | -0.0794 | -0.0803 | -0.80 | 3.97 | full |
| D CLK hold_rising | rise_constraint | 0.1000 | 2.1962 | -0.0021 | -0.0021 | +0.00 | 2.00 | full |
| D CLK hold_rising | rise_constraint | 0.1500 | 0.0593 | -0.1275 | -0.1272 | +0.32 | 6.38 | full |
| D CLK hold_rising | rise_constraint | 0.2000 | 0.15 | -0.1312 | -0.1317 | -0.50 | 6.56 | full |
| D CLK hold_rising | rise_constraint | 0.4082 | 0.2 | -0.1850 | -0.1829 | +2.18 | 9.25 | full |
| D CLK hold_rising | rise_constraint | 0.7030 | 0.3 | -0.2363 | -0.2335 | +2.78 | 11.81 | full |
| D CLK hold_rising | rise_constraint | 1.0763 | 0.5164 | -0.2793 | -0.2786 | +0.70 | 13.96 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 0.0186 | -0.4347 | -0.4276 | +7.10 | 21.73 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 2.5074 | -0.3046 | -0.2992 | +5.44 | 15.23 | full |
| D CLK hold_rising | fall_constraint | 0.0593 | 0.0389 | -0.1051 | -0.1055 | -0.40 | 5.26 | full |
| D CLK hold_rising | fall_constraint | 0.0186 | 2.1962 | 0.1553 | 0.1549 | -0.39 | 7.76 | full |
| D CLK hold_rising | fall_constraint | 0.2000 | 0.0796 | -0.1400 | -0.1396 | +0.35 | 7.00 | full |
| D CLK hold_rising | fall_constraint | 0.3000 | 0.15 | -0.1509 | -0.1514 | -0.57 | 7.54 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 0.3 | -0.1460 | -0.1439 | +2.16 | 7.30 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 1.263 | -0.0325 | -0.0306 | +1.88 | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.4082 | 1.885 | 0.0121 | 0.0139 | +1.88 | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.7030 | 0.5164 | -0.1743 | -0.1712 | +3.11 | 8.72 | full |
| D CLK hold_rising | fall_constraint | 0.7030 | 1.885 | -0.0505 | -0.0480 | +2.50 | 2.52 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.8897 | 0.703 | -0.1822 | -0.1840 | -1.84 | 9.11 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 0.0186 | -0.4323 | -0.4253 | +7.06 | 21.62 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 2.5074 | -0.1719 | -0.1648 | +7.13 | 8.60 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1474 | 0.1518 | +4.37 | 7.37 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.1914 | 0.1915 | +0.12 | 9.57 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.2431 | 0.2418 | -1.36 | 12.16 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.3059 | 0.3023 | -3.60 | 15.30 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.7030 | - | 0.3901 | 0.3861 | -3.99 | 19.50 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.0763 | - | 0.4678 | 0.4651 | -2.62 | 23.39 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.5813 | 0.5709 | -10.37 | 29.06 | full |
| SCD CLK hold_rising | rise_constraint | 0.0593 | 0.0593 | -0.1124 | -0.1115 | +0.98 | 5.62 | full |
| SCD CLK hold_rising | rise_constraint | 0.0186 | 2.1962 | 0.0021 | 0.0021 | +0.00 | 2.00 | full |
| SCD CLK hold_rising | rise_constraint | 0.1500 | 0.1 | -0.1419 | -0.1415 | +0.35 | 7.09 | full |
| SCD CLK hold_rising | rise_constraint | 0.3000 | 0.15 | -0.1884 | -0.1891 | -0.71 | 9.42 | full |
| SCD CLK hold_rising | rise_constraint | 0.4082 | 0.2 | -0.2146 | -0.2128 | +1.87 | 10.73 | full |
| SCD CLK hold_rising | rise_constraint | 0.7030 | 0.3 | -0.2764 | -0.2740 | +2.40 | 13.82 | full |
| SCD CLK hold_rising | rise_constraint | 1.0763 | 0.5164 | -0.3332 | -0.3318 | +1.35 | 16.66 | full |
| SCD CLK hold_rising | rise_constraint | 1.8852 | 0.0186 | -0.5087 | -0.5011 | +7.54 | 25.43 | full |
| SCD CLK hold_rising | rise_constraint | 1.8852 | 1.885 | -0.3996 | -0.3924 | +7.13 | 19.98 | full |
| SCD CLK hold_rising | fall_constraint | 0.0593 | 0.0593 | -0.1320 | -0.1308 | +1.15 | 6.60 | full |
| SCD CLK hold_rising | fall_constraint | 0.1000 | 2.1962 | 0.0873 | 0.0871 | -0.22 | 4.36 | full |
| SCD CLK hold_rising | fall_constraint | 0.1500 | 0.1 | -0.1466 | -0.1462 | +0.37 | 7.33 | full |
| SCD CLK hold_rising | fall_constraint | 0.3000 | 0.15 | -0.1769 | -0.1776 | -0.67 | 8.85 | full |
| SCD CLK hold_rising | fall_constraint | 0.4082 | 0.3 | -0.1730 | -0.1709 | +2.04 | 8.65 | full |
| SCD CLK hold_rising | fall_constraint | 0.7030 | 0.5164 | -0.2018 | -0.1994 | +2.37 | 10.09 | full |
| SCD CLK hold_rising | fall_constraint | 0.8897 | 0.703 | -0.2123 | -0.2137 | -1.47 | 10.61 | full |
| SCD CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.4508 | -0.4441 | +6.68 | 22.54 | full |
| SCD CLK hold_rising | fall_constraint | 1.8852 | 1.885 | -0.2501 | -0.2427 | +7.45 | 12.51 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1221 | 0.1258 | +3.62 | 6.11 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.2019 | 0.1977 | -4.21 | 10.10 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.2615 | 0.2592 | -2.27 | 13.07 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.3245 | 0.3216 | -2.82 | 16.22 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 0.7030 | - | 0.4079 | 0.4037 | -4.17 | 20.40 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 1.0763 | - | 0.4830 | 0.4810 | -1.96 | 24.15 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.5971 | 0.5882 | -8.85 | 29.85 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.0186 | 0.0389 | 0.1003 | 0.1013 | +1.02 | 5.01 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.0593 | 2.1962 | 0.1339 | 0.1311 | -2.79 | 6.69 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.1000 | 0.0796 | 0.1212 | 0.1216 | +0.46 | 6.06 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.3000 | 0.15 | 0.1730 | 0.1742 | +1.20 | 8.65 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.4082 | 0.2 | 0.1943 | 0.1932 | -1.09 | 9.72 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2424 | 0.2403 | -2.11 | 12.12 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 1.2630 | 0.703 | 0.2979 | 0.2990 | +1.12 | 14.89 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 1.8852 | 0.0186 | 0.4593 | 0.4532 | -6.11 | 22.97 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 1.8852 | 1.885 | 0.3320 | 0.3296 | -2.37 | 16.60 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.1000 | 0.0389 | -0.0751 | -0.0759 | -0.76 | 3.76 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.0593 | 1.885 | -0.0673 | -0.0647 | +2.59 | 3.36 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.1500 | 0.1 | -0.0841 | -0.0839 | +0.21 | 4.20 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.3000 | 0.15 | -0.1124 | -0.1128 | -0.42 | 5.62 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.4082 | 0.2 | -0.1266 | -0.1255 | +1.10 | 6.33 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.7030 | 0.3 | -0.1584 | -0.1570 | +1.38 | 7.92 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.8897 | 0.703 | -0.1585 | -0.1596 | -1.10 | 7.93 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 1.8852 | 0.0186 | -0.3129 | -0.3092 | +3.68 | 15.65 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 1.8852 | 2.1962 | -0.2051 | -0.2046 | +0.51 | 10.26 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): CLK CLK min_pulse_width, D CLK setup_rising, RESET_B CLK recovery_rising, RESET_B CLK removal_rising, SCD CLK setup_rising, SCE CLK hold_rising, SCE CLK setup_rising, SET_B CLK recovery_rising, SET_B CLK removal_rising.
