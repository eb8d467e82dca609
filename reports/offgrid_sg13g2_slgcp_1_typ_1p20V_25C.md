# Constraints between grid points, sg13g2_slgcp_1 typ_1p20V_25C

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_slgcp_1 -corner typ_1p20V_25C -condition fresh -part K/2 for each K, then -assemble 1` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| SCE CLK hold_rising | rise_constraint | 63 | 9 | 5.85 | 16.39 | 0 |
| SCE CLK hold_rising | fall_constraint | 63 | 10 | 1.87 | 2.0 | 0 |
| CLK CLK min_pulse_width | rise_constraint | 7 | 7 | -2.92 | 7.0 | 0 |

133 cells and intervals checked, 26 of them searched in full, 0 beyond the bound, in 415 ngspice runs and 2.1 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| SCE CLK hold_rising | rise_constraint | 0.0593 | 0.0186 | -0.0732 | -0.0730 | +0.18 | 3.66 | full |
| SCE CLK hold_rising | rise_constraint | 0.0186 | 2.1962 | -0.0090 | -0.0090 | +0.00 | 2.00 | full |
| SCE CLK hold_rising | rise_constraint | 0.1500 | 0.1 | -0.0980 | -0.0971 | +0.85 | 4.90 | full |
| SCE CLK hold_rising | rise_constraint | 0.2500 | 0.1 | -0.1310 | -0.1307 | +0.33 | 6.55 | full |
| SCE CLK hold_rising | rise_constraint | 0.4082 | 0.3 | -0.1563 | -0.1550 | +1.36 | 7.82 | full |
| SCE CLK hold_rising | rise_constraint | 0.7030 | 0.3 | -0.2137 | -0.2112 | +2.51 | 10.68 | full |
| SCE CLK hold_rising | rise_constraint | 1.0763 | 0.5164 | -0.2589 | -0.2574 | +1.45 | 12.94 | full |
| SCE CLK hold_rising | rise_constraint | 1.8852 | 0.0593 | -0.3846 | -0.3783 | +6.28 | 19.23 | full |
| SCE CLK hold_rising | rise_constraint | 1.8852 | 1.885 | -0.3278 | -0.3220 | +5.85 | 16.39 | full |
| SCE CLK hold_rising | fall_constraint | 0.0593 | 0.0186 | -0.0981 | -0.0966 | +1.45 | 4.90 | full |
| SCE CLK hold_rising | fall_constraint | 0.0186 | 2.1962 | 0.1037 | 0.1028 | -0.90 | 5.19 | full |
| SCE CLK hold_rising | fall_constraint | 0.1500 | 0.0593 | -0.1153 | -0.1150 | +0.29 | 5.77 | full |
| SCE CLK hold_rising | fall_constraint | 0.2500 | 0.1 | -0.1333 | -0.1338 | -0.50 | 6.66 | full |
| SCE CLK hold_rising | fall_constraint | 0.4082 | 0.3 | -0.1382 | -0.1362 | +2.05 | 6.91 | full |
| SCE CLK hold_rising | fall_constraint | 0.4082 | 2.5074 | 0.0032 | 0.0051 | +1.87 | 2.00 | after a failed bracket |
| SCE CLK hold_rising | fall_constraint | 0.7030 | 0.3 | -0.1892 | -0.1870 | +2.23 | 9.46 | full |
| SCE CLK hold_rising | fall_constraint | 1.0763 | 0.5164 | -0.2138 | -0.2126 | +1.20 | 10.69 | full |
| SCE CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.3276 | -0.3227 | +4.85 | 16.38 | full |
| SCE CLK hold_rising | fall_constraint | 1.8852 | 1.885 | -0.2089 | -0.2026 | +6.22 | 10.44 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.0593 | - | 0.0920 | 0.0912 | -0.80 | 4.60 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.1500 | - | 0.1400 | 0.1371 | -2.92 | 7.00 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.2500 | - | 0.1772 | 0.1757 | -1.54 | 8.86 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.4082 | - | 0.2193 | 0.2168 | -2.58 | 10.97 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.7030 | - | 0.2739 | 0.2723 | -1.54 | 13.69 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.0763 | - | 0.3293 | 0.3285 | -0.82 | 16.47 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.8852 | - | 0.4243 | 0.4187 | -5.64 | 21.22 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): GATE CLK hold_rising, GATE CLK setup_rising, SCE CLK setup_rising.
