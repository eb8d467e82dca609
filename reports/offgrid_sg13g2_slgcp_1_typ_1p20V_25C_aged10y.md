# Constraints between grid points, sg13g2_slgcp_1 typ_1p20V_25C_aged10y

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_slgcp_1 -corner typ_1p20V_25C -condition aged10y -part K/2 for each K, then -assemble 1` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| SCE CLK hold_rising | rise_constraint | 63 | 9 | 6.99 | 16.75 | 0 |
| SCE CLK hold_rising | fall_constraint | 63 | 9 | 7.71 | 19.92 | 0 |
| CLK CLK min_pulse_width | rise_constraint | 7 | 7 | -5.48 | 18.49 | 0 |

133 cells and intervals checked, 25 of them searched in full, 0 beyond the bound, in 412 ngspice runs and 2.0 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| SCE CLK hold_rising | rise_constraint | 0.0593 | 0.0186 | -0.0744 | -0.0743 | +0.19 | 3.72 | full |
| SCE CLK hold_rising | rise_constraint | 0.1000 | 2.1962 | -0.0796 | -0.0799 | -0.30 | 3.98 | full |
| SCE CLK hold_rising | rise_constraint | 0.1500 | 0.1 | -0.0991 | -0.0976 | +1.47 | 4.96 | full |
| SCE CLK hold_rising | rise_constraint | 0.3000 | 0.15 | -0.1410 | -0.1415 | -0.53 | 7.05 | full |
| SCE CLK hold_rising | rise_constraint | 0.4082 | 0.2 | -0.1634 | -0.1614 | +1.92 | 8.17 | full |
| SCE CLK hold_rising | rise_constraint | 0.7030 | 0.3 | -0.2111 | -0.2087 | +2.48 | 10.56 | full |
| SCE CLK hold_rising | rise_constraint | 1.0763 | 0.5164 | -0.2521 | -0.2507 | +1.41 | 12.60 | full |
| SCE CLK hold_rising | rise_constraint | 1.8852 | 0.0186 | -0.3636 | -0.3560 | +7.58 | 18.18 | full |
| SCE CLK hold_rising | rise_constraint | 1.8852 | 2.5074 | -0.3349 | -0.3280 | +6.99 | 16.75 | full |
| SCE CLK hold_rising | fall_constraint | 0.0593 | 0.0186 | -0.1112 | -0.1102 | +0.97 | 5.56 | full |
| SCE CLK hold_rising | fall_constraint | 0.0186 | 2.1962 | 0.0659 | 0.0649 | -0.98 | 3.29 | full |
| SCE CLK hold_rising | fall_constraint | 0.1500 | 0.0593 | -0.1354 | -0.1359 | -0.51 | 6.77 | full |
| SCE CLK hold_rising | fall_constraint | 0.2500 | 0.2 | -0.1477 | -0.1483 | -0.56 | 7.39 | full |
| SCE CLK hold_rising | fall_constraint | 0.4082 | 0.2 | -0.1997 | -0.1985 | +1.12 | 9.98 | full |
| SCE CLK hold_rising | fall_constraint | 0.7030 | 0.3 | -0.2651 | -0.2628 | +2.31 | 13.26 | full |
| SCE CLK hold_rising | fall_constraint | 1.0763 | 0.5164 | -0.3238 | -0.3220 | +1.82 | 16.19 | full |
| SCE CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.4885 | -0.4820 | +6.49 | 24.43 | full |
| SCE CLK hold_rising | fall_constraint | 1.8852 | 1.885 | -0.3983 | -0.3906 | +7.71 | 19.92 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.0593 | - | 0.0919 | 0.0923 | +0.35 | 4.60 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.1500 | - | 0.1406 | 0.1385 | -2.08 | 7.03 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.2500 | - | 0.1781 | 0.1765 | -1.55 | 8.90 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.4082 | - | 0.2179 | 0.2154 | -2.56 | 10.90 | full |
| CLK CLK min_pulse_width | rise_constraint | 0.7030 | - | 0.2661 | 0.2637 | -2.31 | 13.30 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.0763 | - | 0.3081 | 0.3064 | -1.73 | 15.40 | full |
| CLK CLK min_pulse_width | rise_constraint | 1.8852 | - | 0.3698 | 0.3643 | -5.48 | 18.49 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): GATE CLK hold_rising, GATE CLK setup_rising, SCE CLK setup_rising.
