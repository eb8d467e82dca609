# Constraints between grid points, sg13g2_dfrbp_2 typ_1p20V_25C_aged10y

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dfrbp_2 -corner typ_1p20V_25C -condition aged10y -part K/2 for each K, then -assemble 1` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 63 | 9 | -5.56 | 15.57 | 0 |
| D CLK setup_rising | fall_constraint | 63 | 12 | 1.87 | 2.0 | 0 |
| RESET_B CLK removal_rising | rise_constraint | 63 | 9 | 5.4 | 22.97 | 0 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 7 | 7 | -10.29 | 38.69 | 0 |
| RESET_B CLK recovery_rising | rise_constraint | 63 | 9 | 0.5 | 2.0 | 0 |
| CLK CLK min_pulse_width | rise_constraint | 7 | 7 | -10.08 | 26.04 | 0 |
| CLK CLK min_pulse_width | fall_constraint | 7 | 7 | 5.98 | 6.93 | 0 |

273 cells and intervals checked, 60 of them searched in full, 0 beyond the bound, in 960 ngspice runs and 7.6 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 0.0186 | 0.0389 | 0.1105 | 0.1116 | +1.12 | 5.53 | full |
| D CLK setup_rising | rise_constraint | 0.0186 | 2.1962 | 0.0127 | 0.0132 | +0.50 | 2.00 | full |
| D CLK setup_rising | rise_constraint | 0.2000 | 0.0796 | 0.1660 | 0.1666 | +0.63 | 8.30 | full |
| D CLK setup_rising | rise_constraint | 0.3000 | 0.15 | 0.1839 | 0.1857 | +1.86 | 9.19 | full |
| D CLK setup_rising | rise_constraint | 0.4082 | 0.2 | 0.2053 | 0.2041 | -1.15 | 10.26 | full |
| D CLK setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2550 | 0.2527 | -2.22 | 12.75 | full |
| D CLK setup_rising | rise_constraint | 1.2630 | 0.703 | 0.3006 | 0.3017 | +1.13 | 15.03 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 0.0186 | 0.4843 | 0.4764 | -7.91 | 24.21 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 1.885 | 0.3114 | 0.3058 | -5.56 | 15.57 | full |
| D CLK setup_rising | fall_constraint | 0.0186 | 0.0389 | 0.1170 | 0.1167 | -0.29 | 5.85 | full |
| D CLK setup_rising | fall_constraint | 0.0186 | 0.703 | -0.0205 | -0.0186 | +1.87 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.0186 | 2.1962 | -0.1171 | -0.1161 | +1.02 | 5.86 | full |
| D CLK setup_rising | fall_constraint | 0.1500 | 0.1 | 0.1495 | 0.1492 | -0.37 | 7.48 | full |
| D CLK setup_rising | fall_constraint | 0.3000 | 0.15 | 0.1951 | 0.1965 | +1.35 | 9.76 | full |
| D CLK setup_rising | fall_constraint | 0.3000 | 1.574 | 0.0307 | 0.0326 | +1.87 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.4082 | 0.3 | 0.1996 | 0.1972 | -2.35 | 9.98 | full |
| D CLK setup_rising | fall_constraint | 0.3000 | 1.574 | 0.0307 | 0.0326 | +1.87 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.7030 | 0.5164 | 0.2539 | 0.2509 | -2.99 | 12.70 | full |
| D CLK setup_rising | fall_constraint | 1.2630 | 0.703 | 0.3619 | 0.3638 | +1.94 | 18.09 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.5985 | 0.5906 | -7.96 | 29.93 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 1.885 | 0.3926 | 0.3839 | -8.78 | 19.63 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.0186 | 0.0389 | -0.0972 | -0.0982 | -0.98 | 4.86 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.1000 | 2.1962 | -0.0456 | -0.0460 | -0.46 | 2.28 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.2000 | 0.0796 | -0.1505 | -0.1511 | -0.57 | 7.53 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.3000 | 0.15 | -0.1694 | -0.1700 | -0.64 | 8.47 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.4082 | 0.2 | -0.1910 | -0.1893 | +1.66 | 9.55 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.7030 | 0.3 | -0.2425 | -0.2404 | +2.11 | 12.12 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.2630 | 0.703 | -0.3083 | -0.3094 | -1.16 | 15.41 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 0.0593 | -0.4594 | -0.4540 | +5.40 | 22.97 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 2.5074 | -0.3577 | -0.3535 | +4.21 | 17.88 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1493 | 0.1498 | +0.56 | 7.46 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.2321 | 0.2294 | -2.73 | 11.60 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.3062 | 0.3045 | -1.72 | 15.31 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.3928 | 0.3888 | -4.02 | 19.64 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.7030 | - | 0.5085 | 0.5026 | -5.98 | 25.43 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.0763 | - | 0.6130 | 0.6105 | -2.49 | 30.65 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.7739 | 0.7636 | -10.29 | 38.69 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.0186 | 0.0389 | 0.1204 | 0.1208 | +0.45 | 6.02 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.0186 | 2.1962 | 0.0224 | 0.0229 | +0.50 | 2.00 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 0.0796 | 0.1367 | 0.1372 | +0.52 | 6.84 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.3000 | 0.15 | 0.1877 | 0.1890 | +1.30 | 9.39 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.4082 | 0.2 | 0.2101 | 0.2083 | -1.83 | 10.51 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.3 | 0.2635 | 0.2620 | -1.48 | 13.17 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.2630 | 0.703 | 0.3298 | 0.3311 | +1.24 | 16.49 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 0.0186 | 0.5268 | 0.5206 | -6.20 | 26.34 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 1.885 | 0.3757 | 0.3718 | -3.84 | 18.78 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.0593 | - | 0.1534 | 0.1549 | +1.55 | 7.67 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.1500 | - | 0.1778 | 0.1791 | +1.23 | 8.89 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.2500 | - | 0.2160 | 0.2154 | -0.54 | 10.80 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.4082 | - | 0.2691 | 0.2668 | -2.34 | 13.46 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.7030 | - | 0.3444 | 0.3408 | -3.52 | 17.22 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.0763 | - | 0.4153 | 0.4130 | -2.33 | 20.77 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.8852 | - | 0.5208 | 0.5107 | -10.08 | 26.04 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.0593 | - | 0.1386 | 0.1445 | +5.98 | 6.93 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.1500 | - | 0.1769 | 0.1759 | -0.99 | 8.84 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.2500 | - | 0.2190 | 0.2178 | -1.23 | 10.95 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.4082 | - | 0.2691 | 0.2668 | -2.34 | 13.46 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.7030 | - | 0.3390 | 0.3360 | -2.95 | 16.95 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.0763 | - | 0.4066 | 0.4055 | -1.02 | 20.33 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.8852 | - | 0.5188 | 0.5119 | -6.90 | 25.94 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): D CLK hold_rising.
