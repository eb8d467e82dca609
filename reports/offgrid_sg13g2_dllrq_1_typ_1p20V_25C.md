# Constraints between grid points, sg13g2_dllrq_1 typ_1p20V_25C

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dllrq_1 -corner typ_1p20V_25C -condition fresh -part K/2 for each K, then -assemble 1` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D GATE_N hold_rising | rise_constraint | 63 | 9 | 3.38 | 5.16 | 0 |
| D GATE_N hold_rising | fall_constraint | 63 | 9 | 1.76 | 4.21 | 0 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 7 | 7 | -6.44 | 21.75 | 0 |

133 cells and intervals checked, 25 of them searched in full, 0 beyond the bound, in 420 ngspice runs and 2.1 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D GATE_N hold_rising | rise_constraint | 0.0593 | 0.0186 | -0.0924 | -0.0911 | +1.37 | 4.62 | full |
| D GATE_N hold_rising | rise_constraint | 0.0593 | 2.5074 | 0.1177 | 0.1189 | +1.19 | 5.88 | full |
| D GATE_N hold_rising | rise_constraint | 0.1500 | 0.1 | -0.0875 | -0.0857 | +1.83 | 4.38 | full |
| D GATE_N hold_rising | rise_constraint | 0.2000 | 0.15 | -0.0838 | -0.0851 | -1.39 | 4.19 | full |
| D GATE_N hold_rising | rise_constraint | 0.4082 | 0.2 | -0.1094 | -0.1078 | +1.62 | 5.47 | full |
| D GATE_N hold_rising | rise_constraint | 0.7030 | 0.3 | -0.1274 | -0.1263 | +1.11 | 6.37 | full |
| D GATE_N hold_rising | rise_constraint | 0.8897 | 0.703 | -0.0966 | -0.0982 | -1.60 | 4.83 | full |
| D GATE_N hold_rising | rise_constraint | 1.8852 | 0.0593 | -0.2920 | -0.2885 | +3.43 | 14.60 | full |
| D GATE_N hold_rising | rise_constraint | 1.8852 | 1.885 | -0.1032 | -0.0998 | +3.38 | 5.16 | full |
| D GATE_N hold_rising | fall_constraint | 0.0593 | 0.0593 | -0.0904 | -0.0891 | +1.34 | 4.52 | full |
| D GATE_N hold_rising | fall_constraint | 0.0593 | 2.5074 | -0.0843 | -0.0825 | +1.76 | 4.21 | full |
| D GATE_N hold_rising | fall_constraint | 0.1500 | 0.1 | -0.1150 | -0.1140 | +1.00 | 5.75 | full |
| D GATE_N hold_rising | fall_constraint | 0.2500 | 0.1 | -0.1363 | -0.1360 | +0.34 | 6.82 | full |
| D GATE_N hold_rising | fall_constraint | 0.4082 | 0.2 | -0.1553 | -0.1540 | +1.35 | 7.77 | full |
| D GATE_N hold_rising | fall_constraint | 0.7030 | 0.3 | -0.1836 | -0.1820 | +1.60 | 9.18 | full |
| D GATE_N hold_rising | fall_constraint | 1.0763 | 0.5164 | -0.2084 | -0.2073 | +1.17 | 10.42 | full |
| D GATE_N hold_rising | fall_constraint | 1.8852 | 0.0186 | -0.2849 | -0.2815 | +3.35 | 14.24 | full |
| D GATE_N hold_rising | fall_constraint | 1.8852 | 2.5074 | -0.2558 | -0.2520 | +3.79 | 12.79 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1025 | 0.1035 | +1.04 | 5.12 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.1569 | 0.1545 | -2.32 | 7.84 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.1966 | 0.1955 | -1.10 | 9.83 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.2423 | 0.2395 | -2.85 | 12.12 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.7030 | - | 0.3002 | 0.2976 | -2.61 | 15.01 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.0763 | - | 0.3523 | 0.3514 | -0.88 | 17.61 | full |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.4349 | 0.4285 | -6.44 | 21.75 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): D GATE_N setup_rising, GATE_N GATE_N min_pulse_width, RESET_B GATE_N recovery_rising, RESET_B GATE_N removal_rising.
