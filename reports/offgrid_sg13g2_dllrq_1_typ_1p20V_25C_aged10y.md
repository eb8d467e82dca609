# Constraints between grid points, sg13g2_dllrq_1 typ_1p20V_25C_aged10y

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dllrq_1 -corner typ_1p20V_25C -condition aged10y -part K/2 for each K, then -assemble 1` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D GATE_N hold_rising | rise_constraint | 63 | 10 | 1.88 | 2.0 | 0 |
| D GATE_N hold_rising | fall_constraint | 63 | 9 | 1.4 | 4.72 | 0 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 7 | 7 | -2.33 | 7.85 | 0 |

133 cells and intervals checked, 26 of them searched in full, 0 beyond the bound, in 438 ngspice runs and 2.2 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D GATE_N hold_rising | rise_constraint | 0.0593 | 0.0186 | -0.0958 | -0.0944 | +1.42 | 4.79 | full |
| D GATE_N hold_rising | rise_constraint | 0.0593 | 2.5074 | 0.0841 | 0.0855 | +1.39 | 4.21 | full |
| D GATE_N hold_rising | rise_constraint | 0.1500 | 0.1 | -0.0909 | -0.0890 | +1.90 | 4.54 | full |
| D GATE_N hold_rising | rise_constraint | 0.2000 | 0.15 | -0.0870 | -0.0884 | -1.44 | 4.35 | full |
| D GATE_N hold_rising | rise_constraint | 0.4082 | 0.3 | -0.0916 | -0.0902 | +1.36 | 4.58 | full |
| D GATE_N hold_rising | rise_constraint | 0.7030 | 0.5164 | -0.0970 | -0.0956 | +1.44 | 4.85 | full |
| D GATE_N hold_rising | rise_constraint | 0.7030 | 2.5074 | -0.0231 | -0.0212 | +1.88 | 2.00 | after a failed bracket |
| D GATE_N hold_rising | rise_constraint | 1.2630 | 0.703 | -0.1241 | -0.1262 | -2.06 | 6.20 | full |
| D GATE_N hold_rising | rise_constraint | 1.8852 | 0.0593 | -0.2735 | -0.2694 | +4.05 | 13.67 | full |
| D GATE_N hold_rising | rise_constraint | 1.8852 | 2.5074 | -0.0951 | -0.0909 | +4.21 | 4.76 | full |
| D GATE_N hold_rising | fall_constraint | 0.0593 | 0.0593 | -0.0943 | -0.0929 | +1.40 | 4.72 | full |
| D GATE_N hold_rising | fall_constraint | 0.0593 | 2.5074 | -0.1281 | -0.1270 | +1.11 | 6.41 | full |
| D GATE_N hold_rising | fall_constraint | 0.1500 | 0.0593 | -0.1264 | -0.1253 | +1.10 | 6.32 | full |
| D GATE_N hold_rising | fall_constraint | 0.2500 | 0.1 | -0.1478 | -0.1475 | +0.37 | 7.39 | full |
| D GATE_N hold_rising | fall_constraint | 0.4082 | 0.3 | -0.1720 | -0.1705 | +1.50 | 8.60 | full |
| D GATE_N hold_rising | fall_constraint | 0.7030 | 0.5164 | -0.2128 | -0.2109 | +1.85 | 10.64 | full |
| D GATE_N hold_rising | fall_constraint | 1.0763 | 0.8897 | -0.2554 | -0.2547 | +0.64 | 12.77 | full |
| D GATE_N hold_rising | fall_constraint | 1.8852 | 0.0186 | -0.3461 | -0.3415 | +4.60 | 17.31 | full |
| D GATE_N hold_rising | fall_constraint | 1.8852 | 2.5074 | -0.3570 | -0.3528 | +4.20 | 17.85 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1023 | 0.1033 | +1.04 | 5.12 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.1570 | 0.1547 | -2.33 | 7.85 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.1969 | 0.1958 | -1.10 | 9.85 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.2419 | 0.2398 | -2.10 | 12.09 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.7030 | - | 0.3011 | 0.2976 | -3.54 | 15.06 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.0763 | - | 0.3528 | 0.3514 | -1.43 | 17.64 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.4296 | 0.4239 | -5.71 | 21.48 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): D GATE_N setup_rising, GATE_N GATE_N min_pulse_width, RESET_B GATE_N recovery_rising, RESET_B GATE_N removal_rising.
