# Constraints between grid points, sg13g2_sdfbbp_1 typ_1p20V_25C_aged10y

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_sdfbbp_1 -corner typ_1p20V_25C -condition aged10y -part K/4 for each K, then -assemble 1` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D CLK hold_rising | rise_constraint | 63 | 9 | 6.49 | 16.77 | 0 |
| D CLK hold_rising | fall_constraint | 63 | 10 | 1.88 | 2.0 | 0 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 7 | 7 | 4.34 | 7.31 | 0 |
| SCD CLK hold_rising | rise_constraint | 63 | 9 | 7.45 | 20.86 | 0 |
| SCD CLK hold_rising | fall_constraint | 63 | 10 | 1.88 | 2.0 | 0 |
| SET_B SET_B min_pulse_width | fall_constraint | 7 | 7 | 3.62 | 6.1 | 0 |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 63 | 9 | -2.79 | 6.68 | 0 |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 63 | 9 | 2.55 | 3.31 | 0 |

392 cells and intervals checked, 70 of them searched in full, 0 beyond the bound, in 1364 ngspice runs and 23.4 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D CLK hold_rising | rise_constraint | 0.0186 | 0.0389 | -0.0792 | -0.0800 | -0.80 | 3.96 | full |
| D CLK hold_rising | rise_constraint | 0.0186 | 2.1962 | -0.0093 | -0.0093 | +0.00 | 2.00 | full |
| D CLK hold_rising | rise_constraint | 0.1500 | 0.0593 | -0.1282 | -0.1279 | +0.32 | 6.41 | full |
| D CLK hold_rising | rise_constraint | 0.3000 | 0.15 | -0.1639 | -0.1650 | -1.14 | 8.19 | full |
| D CLK hold_rising | rise_constraint | 0.4082 | 0.2 | -0.1861 | -0.1845 | +1.62 | 9.31 | full |
| D CLK hold_rising | rise_constraint | 0.7030 | 0.3 | -0.2365 | -0.2337 | +2.78 | 11.82 | full |
| D CLK hold_rising | rise_constraint | 1.0763 | 0.5164 | -0.2790 | -0.2775 | +1.56 | 13.95 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 0.0186 | -0.4200 | -0.4125 | +7.50 | 21.00 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 1.885 | -0.3353 | -0.3288 | +6.49 | 16.77 | full |
| D CLK hold_rising | fall_constraint | 0.0593 | 0.0389 | -0.1176 | -0.1181 | -0.44 | 5.88 | full |
| D CLK hold_rising | fall_constraint | 0.0593 | 2.1962 | 0.1033 | 0.1024 | -0.90 | 5.16 | full |
| D CLK hold_rising | fall_constraint | 0.1500 | 0.0796 | -0.1347 | -0.1352 | -0.51 | 6.73 | full |
| D CLK hold_rising | fall_constraint | 0.3000 | 0.15 | -0.1689 | -0.1695 | -0.64 | 8.44 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 0.2 | -0.1905 | -0.1877 | +2.82 | 9.53 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 2.5074 | -0.0059 | -0.0040 | +1.88 | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.7030 | 0.5164 | -0.2107 | -0.2076 | +3.12 | 10.53 | full |
| D CLK hold_rising | fall_constraint | 1.2630 | 0.703 | -0.2929 | -0.2949 | -2.03 | 14.64 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.4886 | -0.4813 | +7.24 | 24.43 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 1.885 | -0.3015 | -0.2943 | +7.19 | 15.07 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1462 | 0.1505 | +4.34 | 7.31 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.1913 | 0.1902 | -1.07 | 9.57 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.2419 | 0.2405 | -1.36 | 12.09 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.3043 | 0.3007 | -3.58 | 15.22 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.7030 | - | 0.3877 | 0.3838 | -3.97 | 19.39 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.0763 | - | 0.4650 | 0.4624 | -2.61 | 23.25 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.5782 | 0.5679 | -10.32 | 28.91 | full |
| SCD CLK hold_rising | rise_constraint | 0.0593 | 0.0186 | -0.1247 | -0.1236 | +1.08 | 6.23 | full |
| SCD CLK hold_rising | rise_constraint | 0.1000 | 2.1962 | -0.0661 | -0.0668 | -0.67 | 3.31 | full |
| SCD CLK hold_rising | rise_constraint | 0.1500 | 0.0593 | -0.1499 | -0.1495 | +0.37 | 7.49 | full |
| SCD CLK hold_rising | rise_constraint | 0.2000 | 0.15 | -0.1549 | -0.1554 | -0.58 | 7.74 | full |
| SCD CLK hold_rising | rise_constraint | 0.4082 | 0.3 | -0.2077 | -0.2059 | +1.81 | 10.39 | full |
| SCD CLK hold_rising | rise_constraint | 0.7030 | 0.3 | -0.2783 | -0.2751 | +3.27 | 13.92 | full |
| SCD CLK hold_rising | rise_constraint | 1.0763 | 0.8897 | -0.3218 | -0.3205 | +1.31 | 16.09 | full |
| SCD CLK hold_rising | rise_constraint | 1.8852 | 0.0186 | -0.4979 | -0.4897 | +8.13 | 24.89 | full |
| SCD CLK hold_rising | rise_constraint | 1.8852 | 1.885 | -0.4172 | -0.4098 | +7.45 | 20.86 | full |
| SCD CLK hold_rising | fall_constraint | 0.1000 | 0.0389 | -0.1604 | -0.1605 | -0.10 | 8.02 | full |
| SCD CLK hold_rising | fall_constraint | 0.1000 | 2.1962 | 0.0545 | 0.0537 | -0.81 | 2.72 | full |
| SCD CLK hold_rising | fall_constraint | 0.1500 | 0.1 | -0.1552 | -0.1548 | +0.39 | 7.76 | full |
| SCD CLK hold_rising | fall_constraint | 0.3000 | 0.15 | -0.1913 | -0.1920 | -0.72 | 9.57 | full |
| SCD CLK hold_rising | fall_constraint | 0.4082 | 0.3 | -0.1917 | -0.1901 | +1.67 | 9.59 | full |
| SCD CLK hold_rising | fall_constraint | 0.4082 | 2.5074 | -0.0362 | -0.0343 | +1.88 | 2.00 | after a failed bracket |
| SCD CLK hold_rising | fall_constraint | 0.7030 | 0.3 | -0.2677 | -0.2646 | +3.15 | 13.39 | full |
| SCD CLK hold_rising | fall_constraint | 1.2630 | 0.703 | -0.3244 | -0.3256 | -1.22 | 16.22 | full |
| SCD CLK hold_rising | fall_constraint | 1.8852 | 0.0186 | -0.5381 | -0.5309 | +7.15 | 26.90 | full |
| SCD CLK hold_rising | fall_constraint | 1.8852 | 1.885 | -0.3439 | -0.3357 | +8.20 | 17.19 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1221 | 0.1257 | +3.62 | 6.10 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.2024 | 0.1981 | -4.22 | 10.12 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.2622 | 0.2599 | -2.28 | 13.11 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.3254 | 0.3221 | -3.33 | 16.27 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 0.7030 | - | 0.4077 | 0.4036 | -4.17 | 20.39 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 1.0763 | - | 0.4823 | 0.4803 | -1.96 | 24.11 | full |
| SET_B SET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.5951 | 0.5863 | -8.82 | 29.76 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.0186 | 0.0389 | 0.1015 | 0.1026 | +1.03 | 5.08 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.0593 | 2.1962 | 0.1337 | 0.1309 | -2.79 | 6.68 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.1000 | 0.0796 | 0.1214 | 0.1226 | +1.23 | 6.07 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.3000 | 0.15 | 0.1740 | 0.1752 | +1.21 | 8.70 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.4082 | 0.2 | 0.1954 | 0.1943 | -1.10 | 9.77 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2437 | 0.2416 | -2.12 | 12.19 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 1.2630 | 0.703 | 0.2990 | 0.3001 | +1.13 | 14.95 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 1.8852 | 0.0186 | 0.4624 | 0.4562 | -6.15 | 23.12 | full |
| SET_B RESET_B non_seq_setup_rising | rise_constraint | 1.8852 | 1.885 | 0.3330 | 0.3306 | -2.38 | 16.65 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.1000 | 0.0389 | -0.0762 | -0.0770 | -0.77 | 3.81 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.0593 | 1.885 | -0.0661 | -0.0636 | +2.55 | 3.31 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.1500 | 0.0593 | -0.0885 | -0.0877 | +0.77 | 4.42 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.3000 | 0.15 | -0.1137 | -0.1142 | -0.43 | 5.69 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.4082 | 0.2 | -0.1281 | -0.1270 | +1.11 | 6.40 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 0.7030 | 0.3 | -0.1603 | -0.1589 | +1.39 | 8.02 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 1.2630 | 0.703 | -0.1933 | -0.1941 | -0.73 | 9.67 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 1.8852 | 0.0593 | -0.3044 | -0.2999 | +4.51 | 15.22 | full |
| SET_B RESET_B non_seq_hold_rising | rise_constraint | 1.8852 | 2.1962 | -0.2051 | -0.2046 | +0.51 | 10.25 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): CLK CLK min_pulse_width, D CLK setup_rising, RESET_B CLK recovery_rising, RESET_B CLK removal_rising, SCD CLK setup_rising, SCE CLK hold_rising, SCE CLK setup_rising, SET_B CLK recovery_rising, SET_B CLK removal_rising.
