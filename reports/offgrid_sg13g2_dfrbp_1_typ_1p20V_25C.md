# Constraints between grid points, sg13g2_dfrbp_1 typ_1p20V_25C

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dfrbp_1 -corner typ_1p20V_25C -condition fresh -part K/2 for each K, then -assemble 1` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| RESET_B CLK recovery_rising | rise_constraint | 63 | 9 | -3.99 | 16.95 | 0 |
| CLK CLK min_pulse_width | rise_constraint | 7 | 7 | 5.15 | 5.97 | 0 |
| CLK CLK min_pulse_width | fall_constraint | 7 | 7 | 4.89 | 6.72 | 0 |
| RESET_B CLK removal_rising | rise_constraint | 63 | 9 | -1.55 | 4.67 | 0 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 7 | 7 | -10.25 | 38.57 | 0 |

147 cells and intervals checked, 39 of them searched in full, 0 beyond the bound, in 555 ngspice runs and 4.1 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| RESET_B CLK recovery_rising | rise_constraint | 0.0186 | 0.0389 | 0.1195 | 0.1207 | +1.21 | 5.97 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.0186 | 2.1962 | -0.0184 | -0.0184 | +0.00 | 2.00 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.1000 | 0.0796 | 0.1357 | 0.1362 | +0.51 | 6.78 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.3000 | 0.15 | 0.1863 | 0.1876 | +1.29 | 9.32 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.4082 | 0.2 | 0.2075 | 0.2063 | -1.16 | 10.37 | full |
| RESET_B CLK recovery_rising | rise_constraint | 0.7030 | 0.5164 | 0.2380 | 0.2359 | -2.07 | 11.90 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.2630 | 0.703 | 0.3177 | 0.3189 | +1.20 | 15.89 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 0.0186 | 0.5249 | 0.5187 | -6.18 | 26.24 | full |
| RESET_B CLK recovery_rising | rise_constraint | 1.8852 | 1.885 | 0.3390 | 0.3351 | -3.99 | 16.95 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.0593 | - | 0.1194 | 0.1246 | +5.15 | 5.97 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.1500 | - | 0.1637 | 0.1628 | -0.92 | 8.18 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.2500 | - | 0.2094 | 0.2082 | -1.17 | 10.47 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.4082 | - | 0.2664 | 0.2641 | -2.32 | 13.32 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.7030 | - | 0.3469 | 0.3439 | -3.02 | 17.35 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.0763 | - | 0.4240 | 0.4222 | -1.72 | 21.20 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.8852 | - | 0.5454 | 0.5365 | -8.91 | 27.27 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.0593 | - | 0.1344 | 0.1393 | +4.89 | 6.72 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.1500 | - | 0.1651 | 0.1642 | -0.93 | 8.26 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.2500 | - | 0.1992 | 0.1981 | -1.12 | 9.96 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.4082 | - | 0.2383 | 0.2362 | -2.07 | 11.91 | full |
| CLK CLK min_pulse_width | fall_constraint | 0.7030 | - | 0.2896 | 0.2871 | -2.52 | 14.48 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.0763 | - | 0.3362 | 0.3349 | -1.36 | 16.81 | full |
| CLK CLK min_pulse_width | fall_constraint | 1.8852 | - | 0.4051 | 0.3991 | -6.00 | 20.26 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.0186 | 0.0389 | -0.0934 | -0.0949 | -1.55 | 4.67 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.1000 | 2.1962 | -0.0056 | -0.0056 | +0.00 | 2.00 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.1500 | 0.1 | -0.1268 | -0.1265 | +0.32 | 6.34 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.3000 | 0.15 | -0.1654 | -0.1661 | -0.62 | 8.27 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.4082 | 0.3 | -0.1752 | -0.1737 | +1.52 | 8.76 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.7030 | 0.3 | -0.2361 | -0.2340 | +2.05 | 11.81 | full |
| RESET_B CLK removal_rising | rise_constraint | 0.8897 | 0.703 | -0.2386 | -0.2395 | -0.90 | 11.93 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 0.0186 | -0.4675 | -0.4613 | +6.21 | 23.37 | full |
| RESET_B CLK removal_rising | rise_constraint | 1.8852 | 2.5074 | -0.3090 | -0.3053 | +3.63 | 15.45 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1486 | 0.1491 | +0.56 | 7.43 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.2319 | 0.2291 | -2.73 | 11.59 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.3073 | 0.3046 | -2.67 | 15.36 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.3933 | 0.3887 | -4.63 | 19.67 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.7030 | - | 0.5079 | 0.5019 | -5.98 | 25.39 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.0763 | - | 0.6121 | 0.6087 | -3.43 | 30.61 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.7715 | 0.7612 | -10.25 | 38.57 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): D CLK hold_rising, D CLK setup_rising.
