# Constraints between grid points, sg13g2_sdfbbp_1 typ_1p20V_25C, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_sdfbbp_1 -corner typ_1p20V_25C -condition fresh -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 63 | 9 | -6.09 | 17.07 | 0 |
| D CLK setup_rising | fall_constraint | 63 | 13 | 2.5 | 2.0 | 1 |
| SCD CLK setup_rising | rise_constraint | 63 | 9 | -6.53 | 20.0 | 0 |
| SCD CLK setup_rising | fall_constraint | 63 | 12 | 1.88 | 2.0 | 0 |
| SCE CLK setup_rising | rise_constraint | 63 | 10 | 7.5 | 2.62 | 1 |
| SCE CLK setup_rising | fall_constraint | 63 | 9 | 7.84 | 10.79 | 0 |
| SCE CLK hold_rising | rise_constraint | 63 | 10 | 3.13 | 2.73 | 1 |
| SCE CLK hold_rising | fall_constraint | 63 | 11 | 16.87 | 12.26 | 2 |
| RESET_B CLK recovery_rising | rise_constraint | 63 | 12 | 2.5 | 2.0 | 1 |
| RESET_B CLK removal_rising | rise_constraint | 63 | 13 | 2.5 | 2.0 | 3 |
| SET_B CLK recovery_rising | rise_constraint | 63 | 20 | 21.25 | 9.46 | 6 |
| SET_B CLK removal_rising | rise_constraint | 63 | 13 | 2.5 | 2.0 | 3 |
| CLK CLK min_pulse_width | rise_constraint | 7 | 7 | 8.75 | 5.17 | 1 |
| CLK CLK min_pulse_width | fall_constraint | 7 | 7 | 6.25 | 6.32 | 0 |

770 cells and intervals checked, 155 of them searched in full, 19 beyond the bound, in 3121 ngspice runs and 45.9 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 0.0186 | 0.0389 | 0.1188 | 0.1193 | +0.45 | 5.94 | full |
| D CLK setup_rising | rise_constraint | 0.0186 | 2.1962 | -0.0138 | -0.0138 | +0.00 | 2.00 | full |
| D CLK setup_rising | rise_constraint | 0.2000 | 0.0796 | 0.1720 | 0.1727 | +0.65 | 8.60 | full |
| D CLK setup_rising | rise_constraint | 0.3000 | 0.15 | 0.1887 | 0.1900 | +1.31 | 9.44 | full |
| D CLK setup_rising | rise_constraint | 0.4082 | 0.2 | 0.2103 | 0.2084 | -1.83 | 10.51 | full |
| D CLK setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2616 | 0.2594 | -2.28 | 13.08 | full |
| D CLK setup_rising | rise_constraint | 1.2630 | 0.703 | 0.3175 | 0.3192 | +1.70 | 15.88 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.4835 | 0.4764 | -7.16 | 24.18 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 1.885 | 0.3415 | 0.3354 | -6.09 | 17.07 | full |
| D CLK setup_rising | fall_constraint | 0.0593 | 0.0389 | 0.1786 | 0.1793 | +0.67 | 8.93 | full |
| D CLK setup_rising | fall_constraint | 0.0593 | 0.703 | 0.0277 | 0.0302 | +2.50 MISS | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.1000 | 2.1962 | -0.0743 | -0.0732 | +1.10 | 3.72 | full |
| D CLK setup_rising | fall_constraint | 0.2000 | 0.0796 | 0.2111 | 0.2112 | +0.13 | 10.55 | full |
| D CLK setup_rising | fall_constraint | 0.1000 | 1.574 | -0.0386 | -0.0367 | +1.88 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.2000 | 0.15 | 0.1840 | 0.1859 | +1.86 | 9.20 | full |
| D CLK setup_rising | fall_constraint | 0.2000 | 1.574 | -0.0027 | -0.0008 | +1.88 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.4082 | 0.2 | 0.2331 | 0.2310 | -2.03 | 11.65 | full |
| D CLK setup_rising | fall_constraint | 0.3000 | 1.574 | 0.0297 | 0.0315 | +1.88 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.7030 | 0.3 | 0.2748 | 0.2716 | -3.23 | 13.74 | full |
| D CLK setup_rising | fall_constraint | 0.8897 | 0.703 | 0.2415 | 0.2439 | +2.45 | 12.07 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.5083 | 0.5008 | -7.53 | 25.42 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 1.885 | 0.2674 | 0.2602 | -7.17 | 13.37 | full |
| SCD CLK setup_rising | rise_constraint | 0.1000 | 0.0389 | 0.1778 | 0.1785 | +0.67 | 8.89 | full |
| SCD CLK setup_rising | rise_constraint | 0.1000 | 2.1962 | 0.0447 | 0.0452 | +0.45 | 2.24 | full |
| SCD CLK setup_rising | rise_constraint | 0.1000 | 0.0796 | 0.1620 | 0.1632 | +1.12 | 8.10 | full |
| SCD CLK setup_rising | rise_constraint | 0.2000 | 0.15 | 0.1818 | 0.1831 | +1.26 | 9.09 | full |
| SCD CLK setup_rising | rise_constraint | 0.4082 | 0.2 | 0.2406 | 0.2393 | -1.35 | 12.03 | full |
| SCD CLK setup_rising | rise_constraint | 0.7030 | 0.3 | 0.3021 | 0.2994 | -2.63 | 15.10 | full |
| SCD CLK setup_rising | rise_constraint | 1.0763 | 0.5164 | 0.3571 | 0.3556 | -1.45 | 17.85 | full |
| SCD CLK setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.5505 | 0.5423 | -8.16 | 27.52 | full |
| SCD CLK setup_rising | rise_constraint | 1.8852 | 2.5074 | 0.4000 | 0.3934 | -6.53 | 20.00 | full |
| SCD CLK setup_rising | fall_constraint | 0.0593 | 0.0593 | 0.2073 | 0.2062 | -1.16 | 10.37 | full |
| SCD CLK setup_rising | fall_constraint | 0.0186 | 1.574 | -0.0297 | -0.0279 | +1.88 | 2.00 | after a failed bracket |
| SCD CLK setup_rising | fall_constraint | 0.1000 | 2.1962 | -0.0367 | -0.0357 | +1.00 | 2.00 | full |
| SCD CLK setup_rising | fall_constraint | 0.1500 | 0.0593 | 0.2364 | 0.2366 | +0.15 | 11.82 | full |
| SCD CLK setup_rising | fall_constraint | 0.2000 | 1.574 | 0.0310 | 0.0329 | +1.88 | 2.00 | after a failed bracket |
| SCD CLK setup_rising | fall_constraint | 0.3000 | 0.15 | 0.2455 | 0.2472 | +1.70 | 12.27 | full |
| SCD CLK setup_rising | fall_constraint | 0.2000 | 1.574 | 0.0310 | 0.0329 | +1.88 | 2.00 | after a failed bracket |
| SCD CLK setup_rising | fall_constraint | 0.4082 | 0.3 | 0.2357 | 0.2344 | -1.32 | 11.79 | full |
| SCD CLK setup_rising | fall_constraint | 0.7030 | 0.5164 | 0.2621 | 0.2591 | -3.08 | 13.11 | full |
| SCD CLK setup_rising | fall_constraint | 0.8897 | 0.703 | 0.2695 | 0.2714 | +1.87 | 13.48 | full |
| SCD CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.5433 | 0.5361 | -7.22 | 27.16 | full |
| SCD CLK setup_rising | fall_constraint | 1.8852 | 1.885 | 0.3029 | 0.2956 | -7.22 | 15.14 | full |
| SCE CLK setup_rising | rise_constraint | 0.0593 | 0.0593 | 0.2117 | 0.2099 | -1.84 | 10.59 | full |
| SCE CLK setup_rising | rise_constraint | 0.0186 | 0.703 | 0.0523 | 0.0598 | +7.50 MISS | 2.62 | after a failed bracket |
| SCE CLK setup_rising | rise_constraint | 0.0186 | 2.1962 | -0.0039 | -0.0039 | +0.00 | 2.00 | full |
| SCE CLK setup_rising | rise_constraint | 0.1500 | 0.1 | 0.2217 | 0.2212 | -0.55 | 11.09 | full |
| SCE CLK setup_rising | rise_constraint | 0.3000 | 0.15 | 0.2335 | 0.2352 | +1.62 | 11.68 | full |
| SCE CLK setup_rising | rise_constraint | 0.4082 | 0.25 | 0.2226 | 0.2277 | +5.14 | 11.13 | full |
| SCE CLK setup_rising | rise_constraint | 0.7030 | 0.5164 | 0.2658 | 0.2627 | -3.13 | 13.29 | full |
| SCE CLK setup_rising | rise_constraint | 1.0763 | 0.5164 | 0.3347 | 0.3333 | -1.36 | 16.73 | full |
| SCE CLK setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.5248 | 0.5170 | -7.77 | 26.24 | full |
| SCE CLK setup_rising | rise_constraint | 1.8852 | 2.5074 | 0.3654 | 0.3595 | -5.97 | 18.27 | full |
| SCE CLK setup_rising | fall_constraint | 0.0593 | 0.0186 | 0.1925 | 0.1915 | -1.08 | 9.63 | full |
| SCE CLK setup_rising | fall_constraint | 0.0593 | 1.885 | 0.0447 | 0.0435 | -1.20 | 2.23 | full |
| SCE CLK setup_rising | fall_constraint | 0.1500 | 0.0593 | 0.2019 | 0.2021 | +0.13 | 10.10 | full |
| SCE CLK setup_rising | fall_constraint | 0.2000 | 0.15 | 0.1812 | 0.1842 | +3.00 | 9.06 | full |
| SCE CLK setup_rising | fall_constraint | 0.3000 | 0.25 | 0.1812 | 0.1854 | +4.18 | 9.06 | full |
| SCE CLK setup_rising | fall_constraint | 0.5164 | 0.4082 | 0.1977 | 0.2042 | +6.53 | 9.88 | full |
| SCE CLK setup_rising | fall_constraint | 0.8897 | 0.703 | 0.2157 | 0.2235 | +7.84 | 10.79 | full |
| SCE CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.4689 | 0.4627 | -6.23 | 23.45 | full |
| SCE CLK setup_rising | fall_constraint | 1.8852 | 2.5074 | 0.2124 | 0.2118 | -0.53 | 10.62 | full |
| SCE CLK hold_rising | rise_constraint | 0.1000 | 0.0389 | -0.1149 | -0.1160 | -1.16 | 5.74 | full |
| SCE CLK hold_rising | rise_constraint | 0.0593 | 0.4082 | -0.0547 | -0.0516 | +3.13 MISS | 2.73 | after a failed bracket |
| SCE CLK hold_rising | rise_constraint | 0.0593 | 2.5074 | 0.1148 | 0.1159 | +1.16 | 5.74 | full |
| SCE CLK hold_rising | rise_constraint | 0.1500 | 0.1 | -0.1216 | -0.1213 | +0.30 | 6.08 | full |
| SCE CLK hold_rising | rise_constraint | 0.2500 | 0.2 | -0.1439 | -0.1401 | +3.86 | 7.20 | full |
| SCE CLK hold_rising | rise_constraint | 0.4082 | 0.2 | -0.1697 | -0.1682 | +1.48 | 8.49 | full |
| SCE CLK hold_rising | rise_constraint | 0.8897 | 0.4082 | -0.1844 | -0.1857 | -1.28 | 9.22 | full |
| SCE CLK hold_rising | rise_constraint | 1.2630 | 0.703 | -0.1783 | -0.1801 | -1.81 | 8.92 | full |
| SCE CLK hold_rising | rise_constraint | 1.8852 | 0.0186 | -0.3653 | -0.3621 | +3.18 | 18.26 | full |
| SCE CLK hold_rising | rise_constraint | 1.8852 | 1.885 | -0.1299 | -0.1264 | +3.48 | 6.49 | full |
| SCE CLK hold_rising | fall_constraint | 0.0593 | 0.0186 | -0.1181 | -0.1171 | +1.03 | 5.90 | full |
| SCE CLK hold_rising | fall_constraint | 0.0186 | 2.1962 | 0.1528 | 0.1515 | -1.33 | 7.64 | full |
| SCE CLK hold_rising | fall_constraint | 0.1500 | 0.0593 | -0.1291 | -0.1288 | +0.32 | 6.46 | full |
| SCE CLK hold_rising | fall_constraint | 0.3000 | 0.15 | -0.1419 | -0.1433 | -1.44 | 7.09 | full |
| SCE CLK hold_rising | fall_constraint | 0.4082 | 0.2 | -0.1545 | -0.1532 | +1.34 | 7.73 | full |
| SCE CLK hold_rising | fall_constraint | 0.7030 | 0.3 | -0.1884 | -0.1856 | +2.79 | 9.42 | full |
| SCE CLK hold_rising | fall_constraint | 0.7030 | 1.885 | -0.0308 | -0.0283 | +2.50 MISS | 2.00 | after a failed bracket |
| SCE CLK hold_rising | fall_constraint | 1.0763 | 0.5164 | -0.2055 | -0.2044 | +1.15 | 10.28 | full |
| SCE CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.3083 | -0.3046 | +3.63 | 15.41 | full |
| SCE CLK hold_rising | fall_constraint | 1.8852 | 0.8897 | -0.2451 | -0.2283 | +16.87 MISS | 12.26 | after a failed bracket |
| SCE CLK hold_rising | fall_constraint | 1.8852 | 2.5074 | -0.1341 | -0.1278 | +6.25 | 6.70 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.0593 | 0.0593 | 0.0723 | 0.0722 | -0.18 | 3.62 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 0.4082 | 0.0062 | 0.0081 | +1.88 | 2.00 | after a failed bracket |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 2.1962 | -0.1402 | -0.1399 | +0.35 | 7.01 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1500 | 0.1 | 0.0932 | 0.0924 | -0.81 | 4.66 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 0.703 | -0.0315 | -0.0290 | +2.50 MISS | 2.00 | after a failed bracket |
| RESET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.15 | 0.0947 | 0.0963 | +1.57 | 4.73 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.3000 | 0.703 | 0.0325 | 0.0344 | +1.88 | 2.00 | after a failed bracket |
| RESET_B CLK recovery_rising | rise_constraint | 0.4082 | 0.3 | 0.1145 | 0.1128 | -1.70 | 5.73 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.3 | 0.1688 | 0.1668 | -1.99 | 8.44 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.8897 | 0.703 | 0.1376 | 0.1399 | +2.28 | 6.88 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 0.0186 | 0.3982 | 0.3929 | -5.29 | 19.91 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 2.5074 | 0.1119 | 0.1069 | -4.96 | 5.59 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.0593 | 0.0593 | -0.0434 | -0.0427 | +0.64 | 2.17 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.0186 | 2.1962 | 0.1954 | 0.1949 | -0.49 | 9.77 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.1500 | 0.0593 | -0.0800 | -0.0789 | +1.19 | 4.00 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.3000 | 0.15 | -0.0963 | -0.0973 | -0.98 | 4.82 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.4082 | 0.2 | -0.1087 | -0.1071 | +1.61 | 5.44 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.4082 | 1.263 | 0.0140 | 0.0158 | +1.87 | 2.00 | after a failed bracket |
| RESET_B CLK removal_rising | rise_constraint | 0.7030 | 0.5164 | -0.1080 | -0.1057 | +2.25 | 5.40 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.7030 | 1.263 | -0.0372 | -0.0347 | +2.50 MISS | 2.00 | after a failed bracket |
| RESET_B CLK removal_rising | rise_constraint | 0.7030 | 1.885 | 0.0041 | 0.0066 | +2.50 MISS | 2.00 | after a failed bracket |
| RESET_B CLK removal_rising | rise_constraint | 0.7030 | 2.5074 | 0.0383 | 0.0402 | +1.87 | 2.00 | after a failed bracket |
| RESET_B CLK removal_rising | rise_constraint | 0.8897 | 0.703 | -0.1121 | -0.1139 | -1.86 | 5.60 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 0.0593 | -0.3332 | -0.3273 | +5.95 | 16.66 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 2.5074 | -0.0866 | -0.0816 | +5.00 MISS | 4.33 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.0593 | 0.0186 | 0.0481 | 0.0474 | -0.71 | 2.40 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.0186 | 2.1962 | -0.2817 | -0.2810 | +0.70 | 14.09 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.1500 | 0.0593 | 0.0582 | 0.0573 | -0.86 | 2.91 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.15 | 0.0348 | 0.0366 | +1.87 | 2.00 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.4082 | -0.0315 | -0.0296 | +1.87 | 2.00 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.15 | 0.0348 | 0.0366 | +1.87 | 2.00 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.4082 | -0.0315 | -0.0296 | +1.87 | 2.00 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.3000 | 0.703 | -0.0567 | -0.0542 | +2.50 | 2.83 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.4082 | 0.25 | 0.0565 | 0.0578 | +1.30 | 2.83 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.4082 | 0.4082 | 0.0205 | 0.0223 | +1.87 | 2.00 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.3000 | 0.703 | -0.0567 | -0.0542 | +2.50 | 2.83 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.15 | 0.1643 | 0.1724 | +8.12 | 8.21 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.4082 | 0.0942 | 0.0983 | +4.06 | 4.71 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.703 | 0.0429 | 0.0454 | +2.50 MISS | 2.14 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 1.0763 | 0.703 | 0.1421 | 0.1509 | +8.75 MISS | 7.11 | full |
| SET_B CLK recovery_rising | rise_constraint | 1.0763 | 1.0763 | 0.0856 | 0.0906 | +5.00 MISS | 4.28 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 1.0763 | 1.574 | 0.0323 | 0.0355 | +3.13 MISS | 2.00 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 1.8852 | 0.0389 | 0.7703 | 0.7672 | -3.12 | 38.51 | full |
| SET_B CLK recovery_rising | rise_constraint | 1.8852 | 1.574 | 0.2732 | 0.2882 | +15.00 MISS | 13.66 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 1.8852 | 2.1962 | 0.1891 | 0.2104 | +21.25 MISS | 9.46 | full |
| SET_B CLK removal_rising | rise_constraint | 0.0593 | 0.0186 | 0.0130 | 0.0145 | +1.50 | 2.00 | full |
| SET_B CLK removal_rising | rise_constraint | 0.1000 | 2.1962 | 0.2823 | 0.2816 | -0.71 | 14.11 | full |
| SET_B CLK removal_rising | rise_constraint | 0.1500 | 0.1 | 0.0248 | 0.0258 | +1.00 | 2.00 | full |
| SET_B CLK removal_rising | rise_constraint | 0.3000 | 0.15 | 0.0152 | 0.0142 | -1.00 | 2.00 | full |
| SET_B CLK removal_rising | rise_constraint | 0.4082 | 0.3 | 0.0388 | 0.0398 | +0.98 | 2.00 | full |
| SET_B CLK removal_rising | rise_constraint | 0.8897 | 0.4082 | 0.0154 | 0.0134 | -2.00 MISS | 2.00 | full |
| SET_B CLK removal_rising | rise_constraint | 0.8897 | 0.703 | 0.0579 | 0.0556 | -2.23 | 2.89 | full |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 0.0593 | -0.1431 | -0.1409 | +2.12 | 7.15 | full |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 0.5164 | -0.0336 | -0.0317 | +1.87 | 2.00 | after a failed bracket |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 0.5164 | -0.0336 | -0.0317 | +1.87 | 2.00 | after a failed bracket |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 0.8897 | 0.0124 | 0.0149 | +2.50 MISS | 2.00 | after a failed bracket |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 1.263 | 0.0475 | 0.0500 | +2.50 MISS | 2.37 | after a failed bracket |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 2.5074 | 0.1312 | 0.1334 | +2.17 | 6.56 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.0593 | - | 0.1033 | 0.1121 | +8.75 MISS | 5.17 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.1500 | - | 0.1389 | 0.1377 | -1.21 | 6.95 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.2500 | - | 0.1723 | 0.1714 | -0.97 | 8.62 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.4082 | - | 0.2129 | 0.2111 | -1.85 | 10.65 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.7030 | - | 0.2715 | 0.2683 | -3.19 | 13.57 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.0763 | - | 0.3271 | 0.3257 | -1.33 | 16.35 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.8852 | - | 0.4180 | 0.4118 | -6.19 | 20.90 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.0593 | - | 0.1263 | 0.1326 | +6.25 | 6.32 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.1500 | - | 0.1596 | 0.1582 | -1.39 | 7.98 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.2500 | - | 0.1940 | 0.1929 | -1.09 | 9.70 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.4082 | - | 0.2339 | 0.2318 | -2.03 | 11.69 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.7030 | - | 0.2866 | 0.2841 | -2.49 | 14.33 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.0763 | - | 0.3342 | 0.3328 | -1.36 | 16.71 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.8852 | - | 0.4037 | 0.3971 | -6.59 | 20.18 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
