# Constraints between grid points, sg13g2_dllrq_1 typ_1p20V_25C, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dllrq_1 -corner typ_1p20V_25C -condition fresh -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D GATE_N setup_rising | rise_constraint | 63 | 13 | 2.5 | 2.0 | 1 |
| D GATE_N setup_rising | fall_constraint | 63 | 9 | -1.43 | 4.84 | 0 |
| RESET_B GATE_N recovery_rising | rise_constraint | 63 | 11 | 3.13 | 2.0 | 2 |
| RESET_B GATE_N removal_rising | rise_constraint | 63 | 13 | 3.13 | 2.0 | 4 |
| GATE_N GATE_N min_pulse_width | fall_constraint | 7 | 7 | 8.12 | 5.27 | 1 |

259 cells and intervals checked, 53 of them searched in full, 8 beyond the bound, in 956 ngspice runs and 5.0 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D GATE_N setup_rising | rise_constraint | 0.0593 | 0.0593 | 0.0844 | 0.0836 | -0.73 | 4.22 | full |
| D GATE_N setup_rising | rise_constraint | 0.0593 | 1.885 | -0.0914 | -0.0923 | -0.93 | 4.57 | full |
| D GATE_N setup_rising | rise_constraint | 0.1500 | 0.1 | 0.0971 | 0.0957 | -1.44 | 4.86 | full |
| D GATE_N setup_rising | rise_constraint | 0.1000 | 0.703 | -0.0175 | -0.0150 | +2.50 MISS | 2.00 | after a failed bracket |
| D GATE_N setup_rising | rise_constraint | 0.3000 | 0.15 | 0.1121 | 0.1140 | +1.86 | 5.61 | full |
| D GATE_N setup_rising | rise_constraint | 0.3000 | 0.703 | 0.0284 | 0.0303 | +1.87 | 2.00 | after a failed bracket |
| D GATE_N setup_rising | rise_constraint | 0.4082 | 0.2 | 0.1166 | 0.1156 | -1.01 | 5.83 | full |
| D GATE_N setup_rising | rise_constraint | 0.3000 | 0.703 | 0.0284 | 0.0303 | +1.87 | 2.00 | after a failed bracket |
| D GATE_N setup_rising | rise_constraint | 0.5164 | 1.574 | 0.0080 | 0.0099 | +1.88 | 2.00 | after a failed bracket |
| D GATE_N setup_rising | rise_constraint | 0.7030 | 0.5164 | 0.1021 | 0.1006 | -1.51 | 5.10 | full |
| D GATE_N setup_rising | rise_constraint | 0.8897 | 0.703 | 0.1017 | 0.1034 | +1.68 | 5.09 | full |
| D GATE_N setup_rising | rise_constraint | 1.8852 | 0.0186 | 0.3177 | 0.3140 | -3.74 | 15.89 | full |
| D GATE_N setup_rising | rise_constraint | 1.8852 | 2.5074 | 0.0877 | 0.0843 | -3.38 | 4.39 | full |
| D GATE_N setup_rising | fall_constraint | 0.0593 | 0.0593 | 0.0968 | 0.0954 | -1.43 | 4.84 | full |
| D GATE_N setup_rising | fall_constraint | 0.0593 | 2.1962 | 0.2572 | 0.2574 | +0.16 | 12.86 | full |
| D GATE_N setup_rising | fall_constraint | 0.1500 | 0.1 | 0.1220 | 0.1209 | -1.06 | 6.10 | full |
| D GATE_N setup_rising | fall_constraint | 0.2000 | 0.15 | 0.1321 | 0.1326 | +0.50 | 6.60 | full |
| D GATE_N setup_rising | fall_constraint | 0.4082 | 0.2 | 0.1639 | 0.1630 | -0.92 | 8.20 | full |
| D GATE_N setup_rising | fall_constraint | 0.7030 | 0.3 | 0.1944 | 0.1933 | -1.09 | 9.72 | full |
| D GATE_N setup_rising | fall_constraint | 0.8897 | 0.703 | 0.2176 | 0.2184 | +0.82 | 10.88 | full |
| D GATE_N setup_rising | fall_constraint | 1.8852 | 0.0186 | 0.2907 | 0.2864 | -4.31 | 14.54 | full |
| D GATE_N setup_rising | fall_constraint | 1.8852 | 1.885 | 0.3053 | 0.3036 | -1.71 | 15.26 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.0593 | 0.0389 | -0.0093 | -0.0062 | +3.13 MISS | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.0186 | 2.1962 | -0.2311 | -0.2306 | +0.58 | 11.56 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.1000 | 0.0796 | -0.0183 | -0.0173 | +1.00 | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.2000 | 0.15 | -0.0244 | -0.0234 | +1.00 | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.3000 | 0.25 | -0.0356 | -0.0356 | +0.00 | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.8897 | 0.4082 | -0.0177 | -0.0167 | +1.00 | 2.00 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 1.2630 | 0.4082 | 0.0035 | 0.0054 | +1.88 | 2.00 | after a failed bracket |
| RESET_B GATE_N recovery_rising | rise_constraint | 0.8897 | 0.703 | -0.0527 | -0.0507 | +2.03 | 2.63 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 1.8852 | 0.0186 | 0.1304 | 0.1285 | -1.93 | 6.52 | full |
| RESET_B GATE_N recovery_rising | rise_constraint | 1.8852 | 0.5164 | 0.0227 | 0.0202 | -2.50 MISS | 2.00 | after a failed bracket |
| RESET_B GATE_N recovery_rising | rise_constraint | 1.8852 | 1.885 | -0.0751 | -0.0778 | -2.73 | 3.75 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.0593 | 0.0186 | 0.0243 | 0.0262 | +1.87 | 2.00 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.0186 | 2.1962 | 0.2624 | 0.2618 | -0.66 | 13.12 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.1500 | 0.1 | 0.0387 | 0.0397 | +0.98 | 2.00 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.2000 | 0.15 | 0.0456 | 0.0444 | -1.22 | 2.28 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.4082 | 0.3 | 0.0543 | 0.0548 | +0.55 | 2.71 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.5164 | 0.4082 | 0.0611 | 0.0602 | -0.91 | 3.06 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 0.8897 | 0.703 | 0.0688 | 0.0669 | -1.85 | 3.44 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 0.0593 | -0.0997 | -0.0970 | +2.68 | 4.99 | full |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 0.2 | -0.0587 | -0.0556 | +3.12 MISS | 2.94 | after a failed bracket |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 0.5164 | -0.0085 | -0.0054 | +3.13 MISS | 2.00 | after a failed bracket |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 0.8897 | 0.0304 | 0.0329 | +2.50 MISS | 2.00 | after a failed bracket |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 0.8897 | 0.0304 | 0.0329 | +2.50 MISS | 2.00 | after a failed bracket |
| RESET_B GATE_N removal_rising | rise_constraint | 1.8852 | 1.885 | 0.0908 | 0.0929 | +2.09 | 4.54 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 0.0593 | - | 0.1054 | 0.1135 | +8.12 MISS | 5.27 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 0.1500 | - | 0.1406 | 0.1394 | -1.22 | 7.03 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 0.2500 | - | 0.1726 | 0.1722 | -0.43 | 8.63 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 0.4082 | - | 0.2143 | 0.2124 | -1.86 | 10.72 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 0.7030 | - | 0.2734 | 0.2710 | -2.38 | 13.67 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 1.0763 | - | 0.3304 | 0.3296 | -0.83 | 16.52 | full |
| GATE_N GATE_N min_pulse_width | fall_constraint | 1.8852 | - | 0.4249 | 0.4192 | -5.65 | 21.24 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
