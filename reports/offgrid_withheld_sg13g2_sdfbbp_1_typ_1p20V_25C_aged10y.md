# Constraints between grid points, sg13g2_sdfbbp_1 typ_1p20V_25C_aged10y, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_sdfbbp_1 -corner typ_1p20V_25C -condition aged10y -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 63 | 9 | -6.26 | 17.53 | 0 |
| D CLK setup_rising | fall_constraint | 63 | 12 | 2.5 | 2.0 | 3 |
| SCD CLK setup_rising | rise_constraint | 63 | 9 | -8.9 | 27.26 | 0 |
| SCD CLK setup_rising | fall_constraint | 63 | 11 | 2.5 | 2.0 | 2 |
| SCE CLK setup_rising | rise_constraint | 63 | 10 | 7.5 | 4.79 | 1 |
| SCE CLK setup_rising | fall_constraint | 63 | 9 | -8.58 | 32.29 | 0 |
| SCE CLK hold_rising | rise_constraint | 63 | 11 | 4.37 | 3.5 | 2 |
| SCE CLK hold_rising | fall_constraint | 63 | 11 | 20.63 | 19.65 | 1 |
| RESET_B CLK recovery_rising | rise_constraint | 63 | 12 | 1.88 | 2.0 | 0 |
| RESET_B CLK removal_rising | rise_constraint | 63 | 13 | 2.5 | 2.0 | 1 |
| SET_B CLK recovery_rising | rise_constraint | 63 | 18 | 23.12 | 11.43 | 7 |
| SET_B CLK removal_rising | rise_constraint | 63 | 12 | -2.0 | 2.0 | 0 |
| CLK CLK min_pulse_width | rise_constraint | 7 | 7 | 8.75 | 5.35 | 1 |
| CLK CLK min_pulse_width | fall_constraint | 7 | 7 | 6.25 | 6.78 | 0 |

770 cells and intervals checked, 151 of them searched in full, 18 beyond the bound, in 3128 ngspice runs and 47.1 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 0.1000 | 0.0389 | 0.1558 | 0.1564 | +0.59 | 7.79 | full |
| D CLK setup_rising | rise_constraint | 0.1000 | 2.1962 | 0.0563 | 0.0569 | +0.57 | 2.81 | full |
| D CLK setup_rising | rise_constraint | 0.1000 | 0.0796 | 0.1397 | 0.1402 | +0.53 | 6.99 | full |
| D CLK setup_rising | rise_constraint | 0.2000 | 0.15 | 0.1599 | 0.1615 | +1.62 | 7.99 | full |
| D CLK setup_rising | rise_constraint | 0.4082 | 0.2 | 0.2144 | 0.2125 | -1.86 | 10.72 | full |
| D CLK setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2653 | 0.2622 | -3.12 | 13.27 | full |
| D CLK setup_rising | rise_constraint | 1.2630 | 0.703 | 0.3203 | 0.3221 | +1.72 | 16.02 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 0.0186 | 0.4928 | 0.4847 | -8.05 | 24.64 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 2.5074 | 0.3506 | 0.3444 | -6.26 | 17.53 | full |
| D CLK setup_rising | fall_constraint | 0.0593 | 0.0389 | 0.1951 | 0.1959 | +0.74 | 9.76 | full |
| D CLK setup_rising | fall_constraint | 0.0593 | 0.703 | 0.0499 | 0.0524 | +2.50 MISS | 2.49 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.0593 | 1.574 | -0.0149 | -0.0124 | +2.50 MISS | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.0593 | 2.1962 | -0.0366 | -0.0351 | +1.50 | 2.00 | full |
| D CLK setup_rising | fall_constraint | 0.1500 | 0.0796 | 0.2107 | 0.2109 | +0.13 | 10.54 | full |
| D CLK setup_rising | fall_constraint | 0.2000 | 1.574 | 0.0379 | 0.0404 | +2.50 MISS | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.3000 | 0.15 | 0.2393 | 0.2409 | +1.66 | 11.96 | full |
| D CLK setup_rising | fall_constraint | 0.4082 | 0.3 | 0.2364 | 0.2343 | -2.06 | 11.82 | full |
| D CLK setup_rising | fall_constraint | 0.7030 | 0.3 | 0.3137 | 0.3109 | -2.73 | 15.68 | full |
| D CLK setup_rising | fall_constraint | 0.8897 | 0.703 | 0.2925 | 0.2945 | +2.03 | 14.62 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.5862 | 0.5784 | -7.79 | 29.31 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 1.885 | 0.3735 | 0.3658 | -7.79 | 18.68 | full |
| SCD CLK setup_rising | rise_constraint | 0.0186 | 0.0389 | 0.1517 | 0.1523 | +0.57 | 7.59 | full |
| SCD CLK setup_rising | rise_constraint | 0.0186 | 2.1962 | 0.0527 | 0.0532 | +0.53 | 2.63 | full |
| SCD CLK setup_rising | rise_constraint | 0.2000 | 0.0796 | 0.2037 | 0.2045 | +0.77 | 10.19 | full |
| SCD CLK setup_rising | rise_constraint | 0.3000 | 0.15 | 0.2202 | 0.2218 | +1.53 | 11.01 | full |
| SCD CLK setup_rising | rise_constraint | 0.4082 | 0.3 | 0.2340 | 0.2320 | -2.04 | 11.70 | full |
| SCD CLK setup_rising | rise_constraint | 0.7030 | 0.5164 | 0.2902 | 0.2877 | -2.52 | 14.51 | full |
| SCD CLK setup_rising | rise_constraint | 1.0763 | 0.8897 | 0.3449 | 0.3435 | -1.40 | 17.25 | full |
| SCD CLK setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.5452 | 0.5363 | -8.90 | 27.26 | full |
| SCD CLK setup_rising | rise_constraint | 1.8852 | 1.885 | 0.4382 | 0.4310 | -7.16 | 21.91 | full |
| SCD CLK setup_rising | fall_constraint | 0.0593 | 0.0593 | 0.2163 | 0.2151 | -1.21 | 10.81 | full |
| SCD CLK setup_rising | fall_constraint | 0.0186 | 1.574 | -0.0008 | 0.0017 | +2.50 MISS | 2.00 | after a failed bracket |
| SCD CLK setup_rising | fall_constraint | 0.1000 | 2.1962 | 0.0103 | 0.0118 | +1.50 | 2.00 | full |
| SCD CLK setup_rising | fall_constraint | 0.1500 | 0.0593 | 0.2487 | 0.2488 | +0.16 | 12.43 | full |
| SCD CLK setup_rising | fall_constraint | 0.1000 | 1.574 | 0.0317 | 0.0342 | +2.50 MISS | 2.00 | after a failed bracket |
| SCD CLK setup_rising | fall_constraint | 0.2000 | 0.15 | 0.2301 | 0.2317 | +1.60 | 11.51 | full |
| SCD CLK setup_rising | fall_constraint | 0.4082 | 0.2 | 0.2829 | 0.2813 | -1.59 | 14.14 | full |
| SCD CLK setup_rising | fall_constraint | 0.7030 | 0.3 | 0.3370 | 0.3340 | -2.93 | 16.85 | full |
| SCD CLK setup_rising | fall_constraint | 1.2630 | 0.703 | 0.3887 | 0.3907 | +2.08 | 19.43 | full |
| SCD CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.6201 | 0.6118 | -8.24 | 31.00 | full |
| SCD CLK setup_rising | fall_constraint | 1.8852 | 1.885 | 0.4074 | 0.3995 | -7.89 | 20.37 | full |
| SCE CLK setup_rising | rise_constraint | 0.0593 | 0.0186 | 0.2372 | 0.2358 | -1.33 | 11.86 | full |
| SCE CLK setup_rising | rise_constraint | 0.1000 | 0.703 | 0.0957 | 0.1032 | +7.50 MISS | 4.79 | after a failed bracket |
| SCE CLK setup_rising | rise_constraint | 0.0186 | 2.1962 | 0.0358 | 0.0358 | +0.00 | 2.00 | full |
| SCE CLK setup_rising | rise_constraint | 0.1500 | 0.1 | 0.2272 | 0.2260 | -1.27 | 11.36 | full |
| SCE CLK setup_rising | rise_constraint | 0.3000 | 0.15 | 0.2366 | 0.2383 | +1.64 | 11.83 | full |
| SCE CLK setup_rising | rise_constraint | 0.4082 | 0.25 | 0.2232 | 0.2305 | +7.37 | 11.16 | full |
| SCE CLK setup_rising | rise_constraint | 0.7030 | 0.5164 | 0.2678 | 0.2646 | -3.15 | 13.39 | full |
| SCE CLK setup_rising | rise_constraint | 1.0763 | 0.5164 | 0.3293 | 0.3280 | -1.34 | 16.47 | full |
| SCE CLK setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.4965 | 0.4876 | -8.86 | 24.83 | full |
| SCE CLK setup_rising | rise_constraint | 1.8852 | 1.885 | 0.3802 | 0.3723 | -7.93 | 19.01 | full |
| SCE CLK setup_rising | fall_constraint | 0.0593 | 0.0186 | 0.2128 | 0.2123 | -0.53 | 10.64 | full |
| SCE CLK setup_rising | fall_constraint | 0.0593 | 1.885 | 0.0857 | 0.0850 | -0.75 | 4.29 | full |
| SCE CLK setup_rising | fall_constraint | 0.1500 | 0.1 | 0.2113 | 0.2115 | +0.13 | 10.57 | full |
| SCE CLK setup_rising | fall_constraint | 0.2000 | 0.15 | 0.2125 | 0.2140 | +1.47 | 10.62 | full |
| SCE CLK setup_rising | fall_constraint | 0.3000 | 0.25 | 0.2224 | 0.2233 | +0.84 | 11.12 | full |
| SCE CLK setup_rising | fall_constraint | 0.5164 | 0.4082 | 0.2615 | 0.2641 | +2.65 | 13.07 | full |
| SCE CLK setup_rising | fall_constraint | 0.8897 | 0.703 | 0.3180 | 0.3208 | +2.71 | 15.90 | full |
| SCE CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.6458 | 0.6372 | -8.58 | 32.29 | full |
| SCE CLK setup_rising | fall_constraint | 1.8852 | 2.1962 | 0.4207 | 0.4237 | +2.92 | 21.04 | full |
| SCE CLK hold_rising | rise_constraint | 0.0186 | 0.0389 | -0.0807 | -0.0816 | -0.82 | 4.04 | full |
| SCE CLK hold_rising | rise_constraint | 0.0593 | 0.4082 | -0.0588 | -0.0556 | +3.13 MISS | 2.94 | after a failed bracket |
| SCE CLK hold_rising | rise_constraint | 0.0593 | 2.5074 | 0.0805 | 0.0818 | +1.33 | 4.02 | full |
| SCE CLK hold_rising | rise_constraint | 0.1500 | 0.1 | -0.1221 | -0.1218 | +0.31 | 6.11 | full |
| SCE CLK hold_rising | rise_constraint | 0.2500 | 0.2 | -0.1452 | -0.1405 | +4.75 | 7.26 | full |
| SCE CLK hold_rising | rise_constraint | 0.4082 | 0.2 | -0.1667 | -0.1652 | +1.45 | 8.33 | full |
| SCE CLK hold_rising | rise_constraint | 0.7030 | 0.5164 | -0.1395 | -0.1383 | +1.21 | 6.97 | full |
| SCE CLK hold_rising | rise_constraint | 0.7030 | 2.5074 | -0.0165 | -0.0146 | +1.88 | 2.00 | after a failed bracket |
| SCE CLK hold_rising | rise_constraint | 1.2630 | 0.703 | -0.1505 | -0.1520 | -1.52 | 7.53 | full |
| SCE CLK hold_rising | rise_constraint | 1.8852 | 0.0186 | -0.3072 | -0.3036 | +3.61 | 15.36 | full |
| SCE CLK hold_rising | rise_constraint | 1.8852 | 2.5074 | -0.0699 | -0.0655 | +4.37 MISS | 3.50 | full |
| SCE CLK hold_rising | fall_constraint | 0.0593 | 0.0593 | -0.1166 | -0.1156 | +1.01 | 5.83 | full |
| SCE CLK hold_rising | fall_constraint | 0.0186 | 2.1962 | 0.1140 | 0.1130 | -0.99 | 5.70 | full |
| SCE CLK hold_rising | fall_constraint | 0.2000 | 0.0796 | -0.1638 | -0.1634 | +0.41 | 8.19 | full |
| SCE CLK hold_rising | fall_constraint | 0.3000 | 0.15 | -0.1783 | -0.1795 | -1.24 | 8.91 | full |
| SCE CLK hold_rising | fall_constraint | 0.4082 | 0.2 | -0.2028 | -0.2004 | +2.39 | 10.14 | full |
| SCE CLK hold_rising | fall_constraint | 0.4082 | 2.5074 | -0.0201 | -0.0182 | +1.88 | 2.00 | after a failed bracket |
| SCE CLK hold_rising | fall_constraint | 0.7030 | 0.3 | -0.2650 | -0.2563 | +8.67 | 13.25 | full |
| SCE CLK hold_rising | fall_constraint | 1.0763 | 0.703 | -0.2954 | -0.2919 | +3.48 | 14.77 | full |
| SCE CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.4523 | -0.4477 | +4.63 | 22.61 | full |
| SCE CLK hold_rising | fall_constraint | 1.8852 | 1.263 | -0.3930 | -0.3724 | +20.63 MISS | 19.65 | after a failed bracket |
| SCE CLK hold_rising | fall_constraint | 1.8852 | 1.885 | -0.3633 | -0.3503 | +12.95 | 18.16 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.0593 | 0.0593 | 0.0815 | 0.0813 | -0.20 | 4.07 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 0.4082 | 0.0169 | 0.0187 | +1.87 | 2.00 | after a failed bracket |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 2.1962 | -0.1007 | -0.0998 | +0.88 | 5.03 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1500 | 0.1 | 0.1031 | 0.1022 | -0.90 | 5.16 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.703 | 0.0202 | 0.0221 | +1.87 | 2.00 | after a failed bracket |
| RESET_B CLK recovery_rising | rise_constraint | 0.3000 | 0.15 | 0.1352 | 0.1365 | +1.37 | 6.76 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.3000 | 1.574 | -0.0094 | -0.0076 | +1.88 | 2.00 | after a failed bracket |
| RESET_B CLK recovery_rising | rise_constraint | 0.4082 | 0.2 | 0.1482 | 0.1469 | -1.29 | 7.41 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.5164 | 0.1523 | 0.1501 | -2.26 | 7.62 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.8897 | 0.703 | 0.1604 | 0.1626 | +2.14 | 8.02 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 0.0186 | 0.4221 | 0.4159 | -6.25 | 21.11 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 2.5074 | 0.1737 | 0.1685 | -5.17 | 8.69 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.0593 | 0.0593 | -0.0497 | -0.0496 | +0.12 | 2.49 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.1000 | 2.1962 | 0.1219 | 0.1209 | -1.06 | 6.10 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.1500 | 0.1 | -0.0735 | -0.0724 | +1.09 | 3.67 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.2000 | 0.15 | -0.0763 | -0.0780 | -1.76 | 3.81 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.4082 | 0.3 | -0.1009 | -0.0988 | +2.10 | 5.04 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.4082 | 1.263 | -0.0114 | -0.0095 | +1.88 | 2.00 | after a failed bracket |
| RESET_B CLK removal_rising | rise_constraint | 0.4082 | 1.885 | 0.0188 | 0.0207 | +1.88 | 2.00 | after a failed bracket |
| RESET_B CLK removal_rising | rise_constraint | 0.4082 | 1.885 | 0.0188 | 0.0207 | +1.88 | 2.00 | after a failed bracket |
| RESET_B CLK removal_rising | rise_constraint | 0.7030 | 0.5164 | -0.1253 | -0.1227 | +2.61 | 6.26 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.7030 | 2.5074 | -0.0127 | -0.0102 | +2.50 MISS | 2.00 | after a failed bracket |
| RESET_B CLK removal_rising | rise_constraint | 1.2630 | 0.703 | -0.1804 | -0.1822 | -1.83 | 9.02 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 0.0593 | -0.3567 | -0.3509 | +5.83 | 17.83 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 1.885 | -0.1708 | -0.1652 | +5.59 | 8.54 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.0593 | 0.0593 | 0.0306 | 0.0296 | -1.00 | 2.00 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.0186 | 2.1962 | -0.2512 | -0.2506 | +0.63 | 12.56 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.1500 | 0.1 | 0.0420 | 0.0413 | -0.61 | 2.10 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.15 | 0.0370 | 0.0389 | +1.87 | 2.00 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.4082 | -0.0275 | -0.0256 | +1.88 | 2.00 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.15 | 0.0370 | 0.0389 | +1.87 | 2.00 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.4082 | -0.0275 | -0.0256 | +1.88 | 2.00 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.4082 | 0.25 | 0.0593 | 0.0606 | +1.37 | 2.96 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.3000 | 0.4082 | -0.0020 | -0.0001 | +1.88 | 2.00 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.3000 | 0.703 | -0.0499 | -0.0467 | +3.12 MISS | 2.49 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.4082 | 0.0975 | 0.1010 | +3.54 | 4.87 | full |
| SET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.703 | 0.0493 | 0.0525 | +3.12 MISS | 2.47 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 1.0763 | 0.703 | 0.1468 | 0.1562 | +9.37 MISS | 7.34 | full |
| SET_B CLK recovery_rising | rise_constraint | 1.0763 | 1.0763 | 0.0981 | 0.1031 | +5.00 MISS | 4.91 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 1.0763 | 1.574 | 0.0542 | 0.0580 | +3.75 MISS | 2.71 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 1.8852 | 0.0389 | 0.7605 | 0.7586 | -1.90 | 38.03 | full |
| SET_B CLK recovery_rising | rise_constraint | 1.8852 | 1.574 | 0.2984 | 0.3146 | +16.25 MISS | 14.92 | after a failed bracket |
| SET_B CLK recovery_rising | rise_constraint | 1.8852 | 2.1962 | 0.2287 | 0.2518 | +23.12 MISS | 11.43 | full |
| SET_B CLK removal_rising | rise_constraint | 0.0593 | 0.0186 | 0.0149 | 0.0164 | +1.50 | 2.00 | full |
| SET_B CLK removal_rising | rise_constraint | 0.0186 | 2.1962 | 0.2886 | 0.2879 | -0.72 | 14.43 | full |
| SET_B CLK removal_rising | rise_constraint | 0.1500 | 0.1 | 0.0265 | 0.0275 | +1.00 | 2.00 | full |
| SET_B CLK removal_rising | rise_constraint | 0.3000 | 0.15 | 0.0169 | 0.0159 | -1.00 | 2.00 | full |
| SET_B CLK removal_rising | rise_constraint | 0.4082 | 0.3 | 0.0402 | 0.0412 | +0.96 | 2.01 | full |
| SET_B CLK removal_rising | rise_constraint | 0.5164 | 0.4082 | 0.0485 | 0.0467 | -1.87 | 2.43 | full |
| SET_B CLK removal_rising | rise_constraint | 1.2630 | 0.703 | 0.0298 | 0.0278 | -2.00 | 2.00 | full |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 0.0186 | -0.1605 | -0.1581 | +2.38 | 8.02 | full |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 0.8897 | 0.0096 | 0.0114 | +1.88 | 2.00 | after a failed bracket |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 1.263 | 0.0398 | 0.0417 | +1.87 | 2.00 | after a failed bracket |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 1.263 | 0.0398 | 0.0417 | +1.87 | 2.00 | after a failed bracket |
| SET_B CLK removal_rising | rise_constraint | 1.8852 | 1.885 | 0.0772 | 0.0790 | +1.78 | 3.86 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.0593 | - | 0.1069 | 0.1157 | +8.75 MISS | 5.35 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.1500 | - | 0.1403 | 0.1391 | -1.22 | 7.02 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.2500 | - | 0.1722 | 0.1712 | -0.97 | 8.61 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.4082 | - | 0.2100 | 0.2081 | -1.83 | 10.50 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.7030 | - | 0.2616 | 0.2585 | -3.08 | 13.08 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.0763 | - | 0.3073 | 0.3056 | -1.72 | 15.37 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.8852 | - | 0.3719 | 0.3653 | -6.64 | 18.60 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.0593 | - | 0.1357 | 0.1419 | +6.25 | 6.78 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.1500 | - | 0.1721 | 0.1711 | -0.96 | 8.60 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.2500 | - | 0.2140 | 0.2128 | -1.20 | 10.70 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.4082 | - | 0.2645 | 0.2622 | -2.30 | 13.23 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.7030 | - | 0.3348 | 0.3319 | -2.91 | 16.74 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.0763 | - | 0.4033 | 0.4017 | -1.64 | 20.17 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.8852 | - | 0.5158 | 0.5090 | -6.86 | 25.79 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
