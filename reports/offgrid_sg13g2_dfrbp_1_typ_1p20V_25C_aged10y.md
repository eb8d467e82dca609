# Constraints between grid points, sg13g2_dfrbp_1 typ_1p20V_25C_aged10y

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dfrbp_1 -corner typ_1p20V_25C -condition aged10y -part K/2 for each K, then -assemble 1` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| RESET_B CLK recovery_rising | rise_constraint | 63 | 9 | -6.24 | 26.54 | 0 |
| CLK CLK min_pulse_width | rise_constraint | 7 | 7 | 5.25 | 6.08 | 0 |
| CLK CLK min_pulse_width | fall_constraint | 7 | 7 | 6.08 | 7.05 | 0 |
| RESET_B CLK removal_rising | rise_constraint | 63 | 9 | -1.0 | 2.0 | 0 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 7 | 7 | -10.24 | 38.53 | 0 |

147 cells and intervals checked, 39 of them searched in full, 0 beyond the bound, in 558 ngspice runs and 4.3 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| RESET_B CLK recovery_rising | rise_constraint | 0.0186 | 0.0389 | 0.1232 | 0.1244 | +1.25 | 6.16 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 2.1962 | 0.0505 | 0.0510 | +0.51 | 2.52 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 0.0796 | 0.1393 | 0.1399 | +0.53 | 6.97 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.2000 | 0.15 | 0.1584 | 0.1600 | +1.60 | 7.92 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.4082 | 0.2 | 0.2117 | 0.2105 | -1.19 | 10.58 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.3 | 0.2650 | 0.2636 | -1.49 | 13.25 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.2630 | 0.703 | 0.3305 | 0.3317 | +1.25 | 16.52 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 0.0186 | 0.5308 | 0.5246 | -6.24 | 26.54 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 1.885 | 0.3752 | 0.3714 | -3.84 | 18.76 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.0593 | - | 0.1217 | 0.1269 | +5.25 | 6.08 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.1500 | - | 0.1636 | 0.1627 | -0.92 | 8.18 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.2500 | - | 0.2078 | 0.2066 | -1.17 | 10.39 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.4082 | - | 0.2630 | 0.2599 | -3.09 | 13.15 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.7030 | - | 0.3374 | 0.3335 | -3.97 | 16.87 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.0763 | - | 0.4051 | 0.4029 | -2.27 | 20.26 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.8852 | - | 0.5025 | 0.4928 | -9.73 | 25.13 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.0593 | - | 0.1410 | 0.1471 | +6.08 | 7.05 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.1500 | - | 0.1778 | 0.1768 | -1.00 | 8.89 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.2500 | - | 0.2187 | 0.2182 | -0.55 | 10.94 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.4082 | - | 0.2696 | 0.2673 | -2.34 | 13.48 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.7030 | - | 0.3384 | 0.3359 | -2.42 | 16.92 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.0763 | - | 0.4062 | 0.4045 | -1.65 | 20.31 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.8852 | - | 0.5178 | 0.5109 | -6.88 | 25.89 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.0186 | 0.0389 | -0.0958 | -0.0968 | -0.97 | 4.79 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.0186 | 2.1962 | -0.0148 | -0.0158 | -1.00 | 2.00 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.1500 | 0.1 | -0.1292 | -0.1289 | +0.32 | 6.46 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.2000 | 0.15 | -0.1386 | -0.1391 | -0.52 | 6.93 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.4082 | 0.2 | -0.1894 | -0.1877 | +1.65 | 9.47 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.7030 | 0.3 | -0.2406 | -0.2385 | +2.09 | 12.03 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.2630 | 0.703 | -0.3065 | -0.3076 | -1.16 | 15.32 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 0.0186 | -0.4715 | -0.4660 | +5.55 | 23.58 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 2.5074 | -0.3555 | -0.3508 | +4.73 | 17.78 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1487 | 0.1493 | +0.56 | 7.44 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.2317 | 0.2290 | -2.73 | 11.58 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.3064 | 0.3047 | -1.72 | 15.32 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.3928 | 0.3888 | -4.02 | 19.64 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.7030 | - | 0.5081 | 0.5021 | -5.98 | 25.40 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.0763 | - | 0.6113 | 0.6088 | -2.48 | 30.57 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.7706 | 0.7603 | -10.24 | 38.53 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): D CLK hold_rising, D CLK setup_rising.
