# Constraints between grid points, sg13g2_dllrq_1 typ_1p20V_25C_aged10y, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dllrq_1 -corner typ_1p20V_25C -condition aged10y -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D GATE_N setup_rising | rise_constraint | 63 | 15 | 2.5 | 2.0 | 3 |
| D GATE_N setup_rising | fall_constraint | 63 | 9 | -1.64 | 5.54 | 0 |
| RESET_B GATE_N recovery_rising | rise_constraint | 63 | 9 | 3.75 | 2.0 | 1 |
| RESET_B GATE_N removal_rising | rise_constraint | 63 | 15 | 2.5 | 2.0 | 1 |
| GATE_N GATE_N min_pulse_width | fall_constraint | 7 | 7 | 9.37 | 5.57 | 1 |

259 cells and intervals checked, 55 of them searched in full, 6 beyond the bound, in 983 ngspice runs and 5.2 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D GATE_N setup_rising | rise_constraint | 0.0593 | 0.0593 | 0.0888 | 0.0880 | -0.77 | 4.44 | full |
| D GATE_N setup_rising | rise_constraint | 0.0186 | 0.4082 | -0.0109 | -0.0091 | +1.88 | 2.00 | after a failed bracket |
| D GATE_N setup_rising | rise_constraint | 0.1000 | 0.703 | -0.0099 | -0.0074 | +2.50 MISS | 2.00 | after a failed bracket |
| D GATE_N setup_rising | rise_constraint | 0.0593 | 2.5074 | -0.0725 | -0.0742 | -1.67 | 3.63 | full |
| D GATE_N setup_rising | rise_constraint | 0.1500 | 0.0593 | 0.1173 | 0.1163 | -1.02 | 5.87 | full |
| D GATE_N setup_rising | rise_constraint | 0.2000 | 0.4082 | 0.0469 | 0.0488 | +1.88 | 2.35 | after a failed bracket |
| D GATE_N setup_rising | rise_constraint | 0.1000 | 0.703 | -0.0099 | -0.0074 | +2.50 MISS | 2.00 | after a failed bracket |
| D GATE_N setup_rising | rise_constraint | 0.2000 | 1.574 | -0.0219 | -0.0201 | +1.88 | 2.00 | after a failed bracket |
| D GATE_N setup_rising | rise_constraint | 0.2000 | 0.15 | 0.0963 | 0.0979 | +1.59 | 4.81 | full |
| D GATE_N setup_rising | rise_constraint | 0.2000 | 0.703 | 0.0164 | 0.0189 | +2.50 MISS | 2.00 | after a failed bracket |
| D GATE_N setup_rising | rise_constraint | 0.4082 | 0.3 | 0.0995 | 0.0981 | -1.47 | 4.98 | full |
| D GATE_N setup_rising | rise_constraint | 0.7030 | 0.3 | 0.1341 | 0.1321 | -1.99 | 6.71 | full |
| D GATE_N setup_rising | rise_constraint | 0.8897 | 0.703 | 0.1025 | 0.1048 | +2.36 | 5.12 | full |
| D GATE_N setup_rising | rise_constraint | 1.8852 | 0.0186 | 0.3007 | 0.2963 | -4.46 | 15.04 | full |
| D GATE_N setup_rising | rise_constraint | 1.8852 | 2.5074 | 0.1004 | 0.0966 | -3.87 | 5.02 | full |
| D GATE_N setup_rising | fall_constraint | 0.0593 | 0.0186 | 0.1108 | 0.1092 | -1.64 | 5.54 | full |
| D GATE_N setup_rising | fall_constraint | 0.0593 | 2.1962 | 0.2936 | 0.2938 | +0.18 | 14.68 | full |
| D GATE_N setup_rising | fall_constraint | 0.1500 | 0.0593 | 0.1324 | 0.1313 | -1.15 | 6.62 | full |
| D GATE_N setup_rising | fall_constraint | 0.3000 | 0.15 | 0.1638 | 0.1644 | +0.62 | 8.19 | full |
| D GATE_N setup_rising | fall_constraint | 0.4082 | 0.3 | 0.1845 | 0.1835 | -1.03 | 9.23 | full |
| D GATE_N setup_rising | fall_constraint | 0.7030 | 0.3 | 0.2233 | 0.2221 | -1.25 | 11.17 | full |
| D GATE_N setup_rising | fall_constraint | 1.2630 | 0.703 | 0.2887 | 0.2898 | +1.09 | 14.43 | full |
| D GATE_N setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.3391 | 0.3351 | -3.99 | 16.95 | full |
| D GATE_N setup_rising | fall_constraint | 1.8852 | 1.885 | 0.3880 | 0.3859 | -2.18 | 19.40 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.0593 | 0.0389 | -0.0097 | -0.0059 | +3.75 MISS | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.1000 | 2.1962 | -0.1872 | -0.1867 | +0.47 | 9.36 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.1000 | 0.0796 | -0.0192 | -0.0182 | +1.00 | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.2000 | 0.15 | -0.0260 | -0.0245 | +1.50 | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.5164 | 0.25 | -0.0189 | -0.0179 | +1.00 | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.8897 | 0.4082 | -0.0179 | -0.0169 | +1.00 | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 1.2630 | 0.703 | -0.0282 | -0.0263 | +1.88 | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 1.8852 | 0.0186 | 0.1293 | 0.1274 | -1.92 | 6.47 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 1.8852 | 1.885 | -0.0583 | -0.0604 | -2.12 | 2.91 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.0593 | 0.0186 | 0.0260 | 0.0285 | +2.50 MISS | 2.00 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.1000 | 2.1962 | 0.2162 | 0.2157 | -0.54 | 10.81 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.1500 | 0.0593 | 0.0256 | 0.0266 | +1.00 | 2.00 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.2000 | 0.15 | 0.0479 | 0.0466 | -1.28 | 2.39 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.5164 | 0.25 | 0.0378 | 0.0368 | -1.00 | 2.00 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.8897 | 0.4082 | 0.0354 | 0.0339 | -1.50 | 2.00 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.8897 | 0.703 | 0.0674 | 0.0656 | -1.81 | 3.37 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 0.0593 | -0.0971 | -0.0945 | +2.61 | 4.86 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 0.2 | -0.0566 | -0.0541 | +2.50 | 2.83 | after a failed bracket |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 0.2 | -0.0566 | -0.0541 | +2.50 | 2.83 | after a failed bracket |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 0.3 | -0.0366 | -0.0347 | +1.88 | 2.00 | after a failed bracket |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 0.5164 | -0.0068 | -0.0049 | +1.88 | 2.00 | after a failed bracket |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 1.263 | 0.0500 | 0.0525 | +2.50 | 2.50 | after a failed bracket |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 1.263 | 0.0500 | 0.0525 | +2.50 | 2.50 | after a failed bracket |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 1.885 | 0.0742 | 0.0769 | +2.70 | 3.71 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 0.0593 | - | 0.1113 | 0.1207 | +9.37 MISS | 5.57 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 0.1500 | - | 0.1527 | 0.1514 | -1.33 | 7.64 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 0.2500 | - | 0.1913 | 0.1908 | -0.48 | 9.56 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 0.4082 | - | 0.2426 | 0.2405 | -2.11 | 12.13 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 0.7030 | - | 0.3176 | 0.3148 | -2.76 | 15.88 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 1.0763 | - | 0.3927 | 0.3918 | -0.98 | 19.64 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 1.8852 | - | 0.5247 | 0.5185 | -6.17 | 26.23 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
