# Constraints between grid points, sg13g2_slgcp_1 typ_1p20V_25C_aged10y, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_slgcp_1 -corner typ_1p20V_25C -condition aged10y -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| GATE CLK setup_rising | rise_constraint | 63 | 9 | -4.16 | 6.35 | 0 |
| GATE CLK setup_rising | fall_constraint | 63 | 13 | 7.5 | 2.0 | 5 |
| GATE CLK hold_rising | rise_constraint | 63 | 9 | 6.46 | 16.69 | 0 |
| GATE CLK hold_rising | fall_constraint | 63 | 11 | 2.5 | 2.73 | 0 |
| SCE CLK setup_rising | rise_constraint | 63 | 9 | -4.38 | 6.69 | 0 |
| SCE CLK setup_rising | fall_constraint | 63 | 13 | 6.25 | 2.0 | 5 |

378 cells and intervals checked, 64 of them searched in full, 10 beyond the bound, in 1145 ngspice runs and 5.8 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| GATE CLK setup_rising | rise_constraint | 0.1000 | 0.0389 | 0.1219 | 0.1231 | +1.23 | 6.09 | full |
| GATE CLK setup_rising | rise_constraint | 0.0593 | 2.1962 | 0.1435 | 0.1449 | +1.45 | 7.17 | full |
| GATE CLK setup_rising | rise_constraint | 0.1500 | 0.1 | 0.1270 | 0.1229 | -4.16 | 6.35 | full |
| GATE CLK setup_rising | rise_constraint | 0.3000 | 0.15 | 0.1621 | 0.1643 | +2.16 | 8.11 | full |
| GATE CLK setup_rising | rise_constraint | 0.4082 | 0.2 | 0.1844 | 0.1823 | -2.17 | 9.22 | full |
| GATE CLK setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2333 | 0.2305 | -2.74 | 11.66 | full |
| GATE CLK setup_rising | rise_constraint | 1.0763 | 0.5164 | 0.2831 | 0.2816 | -1.59 | 14.16 | full |
| GATE CLK setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.3999 | 0.3921 | -7.74 | 19.99 | full |
| GATE CLK setup_rising | rise_constraint | 1.8852 | 1.885 | 0.4058 | 0.3980 | -7.85 | 20.29 | full |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 0.0389 | 0.1104 | 0.1115 | +1.12 | 5.52 | full |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 0.4082 | 0.0480 | 0.0505 | +2.50 MISS | 2.40 | after a failed bracket |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 0.703 | 0.0234 | 0.0271 | +3.75 MISS | 2.00 | after a failed bracket |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 1.0763 | 0.0000 | 0.0057 | +5.62 MISS | 2.00 | after a failed bracket |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 1.574 | -0.0211 | -0.0142 | +6.88 MISS | 2.00 | after a failed bracket |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 2.1962 | -0.0396 | -0.0321 | +7.50 MISS | 2.00 | full |
| GATE CLK setup_rising | fall_constraint | 0.1000 | 0.0796 | 0.1132 | 0.1136 | +0.43 | 5.66 | full |
| GATE CLK setup_rising | fall_constraint | 0.3000 | 0.15 | 0.1711 | 0.1718 | +0.65 | 8.56 | full |
| GATE CLK setup_rising | fall_constraint | 0.4082 | 0.2 | 0.1939 | 0.1922 | -1.69 | 9.69 | full |
| GATE CLK setup_rising | fall_constraint | 0.7030 | 0.3 | 0.2489 | 0.2460 | -2.93 | 12.45 | full |
| GATE CLK setup_rising | fall_constraint | 1.0763 | 0.5164 | 0.2954 | 0.2938 | -1.66 | 14.77 | full |
| GATE CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.4710 | 0.4640 | -6.98 | 23.55 | full |
| GATE CLK setup_rising | fall_constraint | 1.8852 | 2.5074 | 0.3286 | 0.3227 | -5.86 | 16.43 | full |
| GATE CLK hold_rising | rise_constraint | 0.0593 | 0.0593 | -0.0618 | -0.0609 | +0.92 | 3.09 | full |
| GATE CLK hold_rising | rise_constraint | 0.0186 | 2.1962 | -0.0421 | -0.0425 | -0.43 | 2.10 | full |
| GATE CLK hold_rising | rise_constraint | 0.1500 | 0.0593 | -0.0974 | -0.0959 | +1.44 | 4.87 | full |
| GATE CLK hold_rising | rise_constraint | 0.3000 | 0.15 | -0.1305 | -0.1309 | -0.49 | 6.52 | full |
| GATE CLK hold_rising | rise_constraint | 0.4082 | 0.2 | -0.1501 | -0.1488 | +1.31 | 7.51 | full |
| GATE CLK hold_rising | rise_constraint | 0.7030 | 0.3 | -0.1947 | -0.1918 | +2.88 | 9.73 | full |
| GATE CLK hold_rising | rise_constraint | 1.0763 | 0.5164 | -0.2332 | -0.2319 | +1.31 | 11.66 | full |
| GATE CLK hold_rising | rise_constraint | 1.8852 | 0.0593 | -0.3338 | -0.3273 | +6.46 | 16.69 | full |
| GATE CLK hold_rising | rise_constraint | 1.8852 | 1.885 | -0.3064 | -0.3009 | +5.47 | 15.32 | full |
| GATE CLK hold_rising | fall_constraint | 0.0593 | 0.0389 | -0.0907 | -0.0922 | -1.50 | 4.54 | full |
| GATE CLK hold_rising | fall_constraint | 0.0593 | 0.4082 | -0.0288 | -0.0300 | -1.25 | 2.00 | after a failed bracket |
| GATE CLK hold_rising | fall_constraint | 0.0186 | 2.1962 | 0.0768 | 0.0757 | -1.14 | 3.84 | full |
| GATE CLK hold_rising | fall_constraint | 0.1500 | 0.0593 | -0.1194 | -0.1206 | -1.21 | 5.97 | full |
| GATE CLK hold_rising | fall_constraint | 0.2500 | 0.1 | -0.1483 | -0.1479 | +0.37 | 7.42 | full |
| GATE CLK hold_rising | fall_constraint | 0.4082 | 0.3 | -0.1669 | -0.1635 | +3.48 | 8.35 | full |
| GATE CLK hold_rising | fall_constraint | 0.4082 | 2.5074 | -0.0546 | -0.0521 | +2.50 | 2.73 | after a failed bracket |
| GATE CLK hold_rising | fall_constraint | 0.7030 | 0.3 | -0.2332 | -0.2305 | +2.74 | 11.66 | full |
| GATE CLK hold_rising | fall_constraint | 1.0763 | 0.5164 | -0.2791 | -0.2775 | +1.56 | 13.95 | full |
| GATE CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.4047 | -0.4012 | +3.52 | 20.24 | full |
| GATE CLK hold_rising | fall_constraint | 1.8852 | 2.5074 | -0.3110 | -0.3036 | +7.42 | 15.55 | full |
| SCE CLK setup_rising | rise_constraint | 0.0186 | 0.0389 | 0.0915 | 0.0924 | +0.93 | 4.57 | full |
| SCE CLK setup_rising | rise_constraint | 0.0593 | 2.1962 | 0.1487 | 0.1502 | +1.51 | 7.43 | full |
| SCE CLK setup_rising | rise_constraint | 0.1500 | 0.1 | 0.1338 | 0.1294 | -4.38 | 6.69 | full |
| SCE CLK setup_rising | rise_constraint | 0.3000 | 0.15 | 0.1725 | 0.1742 | +1.75 | 8.62 | full |
| SCE CLK setup_rising | rise_constraint | 0.4082 | 0.2 | 0.1959 | 0.1942 | -1.70 | 9.80 | full |
| SCE CLK setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2495 | 0.2466 | -2.94 | 12.48 | full |
| SCE CLK setup_rising | rise_constraint | 1.0763 | 0.5164 | 0.3013 | 0.2996 | -1.69 | 15.07 | full |
| SCE CLK setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.4179 | 0.4073 | -10.59 | 20.89 | full |
| SCE CLK setup_rising | rise_constraint | 1.8852 | 2.1962 | 0.4341 | 0.4257 | -8.40 | 21.70 | full |
| SCE CLK setup_rising | fall_constraint | 0.0186 | 0.0389 | 0.1056 | 0.1066 | +1.07 | 5.28 | full |
| SCE CLK setup_rising | fall_constraint | 0.0593 | 1.0763 | 0.0148 | 0.0186 | +3.75 MISS | 2.00 | after a failed bracket |
| SCE CLK setup_rising | fall_constraint | 0.0593 | 1.574 | -0.0062 | -0.0012 | +5.00 MISS | 2.00 | after a failed bracket |
| SCE CLK setup_rising | fall_constraint | 0.0593 | 2.1962 | -0.0256 | -0.0193 | +6.25 MISS | 2.00 | full |
| SCE CLK setup_rising | fall_constraint | 0.1500 | 0.1 | 0.1422 | 0.1427 | +0.54 | 7.11 | full |
| SCE CLK setup_rising | fall_constraint | 0.3000 | 0.15 | 0.1880 | 0.1887 | +0.71 | 9.40 | full |
| SCE CLK setup_rising | fall_constraint | 0.4082 | 0.3 | 0.2012 | 0.1995 | -1.75 | 10.06 | full |
| SCE CLK setup_rising | fall_constraint | 0.4082 | 1.885 | 0.1173 | 0.1110 | -6.25 MISS | 5.86 | after a failed bracket |
| SCE CLK setup_rising | fall_constraint | 0.4082 | 1.885 | 0.1173 | 0.1110 | -6.25 MISS | 5.86 | after a failed bracket |
| SCE CLK setup_rising | fall_constraint | 0.7030 | 0.3 | 0.2799 | 0.2775 | -2.43 | 14.00 | full |
| SCE CLK setup_rising | fall_constraint | 1.0763 | 0.8897 | 0.3146 | 0.3138 | -0.79 | 15.73 | full |
| SCE CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.5421 | 0.5349 | -7.21 | 27.10 | full |
| SCE CLK setup_rising | fall_constraint | 1.8852 | 1.885 | 0.4168 | 0.4100 | -6.81 | 20.84 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
