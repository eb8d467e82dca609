# Constraints between grid points, sg13g2_dfrbp_2 typ_1p20V_25C

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dfrbp_2 -corner typ_1p20V_25C -condition fresh -part K/2 for each K, then -assemble 1` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 63 | 9 | -6.13 | 14.69 | 0 |
| D CLK setup_rising | fall_constraint | 63 | 14 | 1.88 | 2.0 | 0 |
| RESET_B CLK removal_rising | rise_constraint | 63 | 9 | 4.38 | 16.49 | 0 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 7 | 7 | -3.44 | 11.62 | 0 |
| RESET_B CLK recovery_rising | rise_constraint | 63 | 9 | -4.52 | 17.0 | 0 |
| CLK CLK min_pulse_width | rise_constraint | 7 | 7 | -9.21 | 28.21 | 0 |
| CLK CLK min_pulse_width | fall_constraint | 7 | 7 | 5.68 | 6.59 | 0 |

273 cells and intervals checked, 62 of them searched in full, 0 beyond the bound, in 966 ngspice runs and 7.8 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 0.1000 | 0.0389 | 0.1394 | 0.1399 | +0.53 | 6.97 | full |
| D CLK setup_rising | rise_constraint | 0.1000 | 2.1962 | 0.0028 | 0.0028 | +0.00 | 2.00 | full |
| D CLK setup_rising | rise_constraint | 0.1000 | 0.0796 | 0.1260 | 0.1265 | +0.48 | 6.30 | full |
| D CLK setup_rising | rise_constraint | 0.2000 | 0.15 | 0.1484 | 0.1499 | +1.50 | 7.42 | full |
| D CLK setup_rising | rise_constraint | 0.4082 | 0.2 | 0.2021 | 0.2009 | -1.13 | 10.10 | full |
| D CLK setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2518 | 0.2496 | -2.19 | 12.59 | full |
| D CLK setup_rising | rise_constraint | 1.2630 | 0.703 | 0.2954 | 0.2974 | +2.05 | 14.77 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.4749 | 0.4672 | -7.76 | 23.75 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 1.885 | 0.2938 | 0.2877 | -6.13 | 14.69 | full |
| D CLK setup_rising | fall_constraint | 0.1000 | 0.0389 | 0.1452 | 0.1448 | -0.36 | 7.26 | full |
| D CLK setup_rising | fall_constraint | 0.0186 | 0.4082 | 0.0093 | 0.0111 | +1.88 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.0186 | 0.703 | -0.0319 | -0.0300 | +1.87 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.1000 | 2.1962 | -0.1157 | -0.1147 | +1.01 | 5.79 | full |
| D CLK setup_rising | fall_constraint | 0.1500 | 0.1 | 0.1391 | 0.1387 | -0.35 | 6.95 | full |
| D CLK setup_rising | fall_constraint | 0.1000 | 0.703 | 0.0033 | 0.0052 | +1.88 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.2000 | 1.574 | -0.0367 | -0.0348 | +1.87 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.3000 | 0.15 | 0.1800 | 0.1813 | +1.25 | 9.00 | full |
| D CLK setup_rising | fall_constraint | 0.2000 | 0.703 | 0.0440 | 0.0458 | +1.87 | 2.20 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.4082 | 0.2 | 0.2020 | 0.1997 | -2.38 | 10.10 | full |
| D CLK setup_rising | fall_constraint | 0.7030 | 0.3 | 0.2573 | 0.2543 | -3.03 | 12.87 | full |
| D CLK setup_rising | fall_constraint | 1.2630 | 0.703 | 0.3060 | 0.3071 | +1.15 | 15.30 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.5273 | 0.5195 | -7.81 | 26.36 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 1.885 | 0.2982 | 0.2902 | -8.00 | 14.91 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.0186 | 0.0389 | -0.0948 | -0.0957 | -0.96 | 4.74 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.0186 | 2.1962 | 0.0221 | 0.0221 | -0.00 | 2.00 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.1500 | 0.1 | -0.1282 | -0.1279 | +0.32 | 6.41 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.3000 | 0.15 | -0.1667 | -0.1674 | -0.63 | 8.34 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.4082 | 0.2 | -0.1872 | -0.1861 | +1.05 | 9.36 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.7030 | 0.3 | -0.2378 | -0.2358 | +2.07 | 11.89 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.2630 | 0.703 | -0.2975 | -0.2986 | -1.12 | 14.88 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 0.0593 | -0.4554 | -0.4493 | +6.05 | 22.77 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 1.885 | -0.3297 | -0.3253 | +4.38 | 16.49 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1490 | 0.1496 | +0.56 | 7.45 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.2324 | 0.2289 | -3.44 | 11.62 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.3069 | 0.3042 | -2.67 | 15.34 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.3927 | 0.3887 | -4.02 | 19.63 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.7030 | - | 0.5089 | 0.5029 | -5.99 | 25.44 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.0763 | - | 0.6131 | 0.6106 | -2.49 | 30.65 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.7746 | 0.7643 | -10.30 | 38.73 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 0.0389 | 0.1469 | 0.1475 | +0.55 | 7.35 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 2.1962 | 0.0117 | 0.0117 | +0.00 | 2.00 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 0.0796 | 0.1335 | 0.1340 | +0.50 | 6.68 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.3000 | 0.15 | 0.1841 | 0.1859 | +1.86 | 9.20 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.4082 | 0.3 | 0.1939 | 0.1922 | -1.69 | 9.70 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.3 | 0.2586 | 0.2563 | -2.25 | 12.93 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.2630 | 0.703 | 0.3170 | 0.3182 | +1.20 | 15.85 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 0.0593 | 0.5029 | 0.4970 | -5.92 | 25.15 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 1.885 | 0.3400 | 0.3354 | -4.52 | 17.00 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.0593 | - | 0.1498 | 0.1513 | +1.52 | 7.49 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.1500 | - | 0.1774 | 0.1786 | +1.23 | 8.87 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.2500 | - | 0.2177 | 0.2171 | -0.54 | 10.88 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.4082 | - | 0.2734 | 0.2711 | -2.38 | 13.67 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.7030 | - | 0.3547 | 0.3516 | -3.08 | 17.74 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.0763 | - | 0.4351 | 0.4333 | -1.76 | 21.76 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.8852 | - | 0.5642 | 0.5550 | -9.21 | 28.21 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.0593 | - | 0.1317 | 0.1374 | +5.68 | 6.59 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.1500 | - | 0.1648 | 0.1639 | -0.92 | 8.24 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.2500 | - | 0.1991 | 0.1980 | -1.12 | 9.96 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.4082 | - | 0.2384 | 0.2363 | -2.07 | 11.92 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.7030 | - | 0.2903 | 0.2878 | -2.52 | 14.51 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.0763 | - | 0.3370 | 0.3361 | -0.84 | 16.85 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.8852 | - | 0.4062 | 0.4001 | -6.02 | 20.31 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): D CLK hold_rising.
