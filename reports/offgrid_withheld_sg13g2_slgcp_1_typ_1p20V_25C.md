# Constraints between grid points, sg13g2_slgcp_1 typ_1p20V_25C, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_slgcp_1 -corner typ_1p20V_25C -condition fresh -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| GATE CLK setup_rising | rise_constraint | 63 | 9 | -4.05 | 6.19 | 0 |
| GATE CLK setup_rising | fall_constraint | 63 | 13 | 6.25 | 2.57 | 5 |
| GATE CLK hold_rising | rise_constraint | 63 | 9 | -3.12 | 2.0 | 1 |
| GATE CLK hold_rising | fall_constraint | 63 | 11 | 1.88 | 2.0 | 0 |
| SCE CLK setup_rising | rise_constraint | 63 | 9 | -3.75 | 6.99 | 0 |
| SCE CLK setup_rising | fall_constraint | 63 | 12 | 5.62 | 2.1 | 3 |

378 cells and intervals checked, 63 of them searched in full, 9 beyond the bound, in 1138 ngspice runs and 5.6 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| GATE CLK setup_rising | rise_constraint | 0.1000 | 0.0389 | 0.1190 | 0.1195 | +0.45 | 5.95 | full |
| GATE CLK setup_rising | rise_constraint | 0.0593 | 2.1962 | 0.0895 | 0.0910 | +1.48 | 4.48 | full |
| GATE CLK setup_rising | rise_constraint | 0.1500 | 0.1 | 0.1238 | 0.1198 | -4.05 | 6.19 | full |
| GATE CLK setup_rising | rise_constraint | 0.2000 | 0.15 | 0.1312 | 0.1326 | +1.33 | 6.56 | full |
| GATE CLK setup_rising | rise_constraint | 0.4082 | 0.3 | 0.1758 | 0.1743 | -1.53 | 8.79 | full |
| GATE CLK setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2311 | 0.2284 | -2.72 | 11.56 | full |
| GATE CLK setup_rising | rise_constraint | 1.0763 | 0.8897 | 0.2835 | 0.2810 | -2.46 | 14.17 | full |
| GATE CLK setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.4082 | 0.4021 | -6.05 | 20.41 | full |
| GATE CLK setup_rising | rise_constraint | 1.8852 | 1.885 | 0.3745 | 0.3684 | -6.12 | 18.72 | full |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 0.0389 | 0.0992 | 0.1002 | +1.00 | 4.96 | full |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 0.4082 | 0.0348 | 0.0373 | +2.50 MISS | 2.00 | after a failed bracket |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 0.703 | 0.0071 | 0.0102 | +3.12 MISS | 2.00 | after a failed bracket |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 1.0763 | -0.0206 | -0.0169 | +3.75 MISS | 2.00 | after a failed bracket |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 1.574 | -0.0514 | -0.0451 | +6.25 MISS | 2.57 | after a failed bracket |
| GATE CLK setup_rising | fall_constraint | 0.0593 | 2.1962 | -0.0793 | -0.0737 | +5.63 MISS | 3.96 | full |
| GATE CLK setup_rising | fall_constraint | 0.1000 | 0.0796 | 0.1015 | 0.1018 | +0.38 | 5.07 | full |
| GATE CLK setup_rising | fall_constraint | 0.3000 | 0.15 | 0.1533 | 0.1539 | +0.58 | 7.67 | full |
| GATE CLK setup_rising | fall_constraint | 0.4082 | 0.2 | 0.1713 | 0.1699 | -1.49 | 8.57 | full |
| GATE CLK setup_rising | fall_constraint | 0.7030 | 0.3 | 0.2147 | 0.2122 | -2.53 | 10.73 | full |
| GATE CLK setup_rising | fall_constraint | 1.0763 | 0.8897 | 0.2157 | 0.2152 | -0.54 | 10.79 | full |
| GATE CLK setup_rising | fall_constraint | 1.8852 | 0.0186 | 0.4177 | 0.4115 | -6.19 | 20.89 | full |
| GATE CLK setup_rising | fall_constraint | 1.8852 | 1.885 | 0.2483 | 0.2416 | -6.66 | 12.41 | full |
| GATE CLK hold_rising | rise_constraint | 0.0593 | 0.0593 | -0.0601 | -0.0599 | +0.15 | 3.00 | full |
| GATE CLK hold_rising | rise_constraint | 0.0593 | 1.885 | -0.0173 | -0.0204 | -3.12 MISS | 2.00 | full |
| GATE CLK hold_rising | rise_constraint | 0.1500 | 0.1 | -0.0910 | -0.0897 | +1.35 | 4.55 | full |
| GATE CLK hold_rising | rise_constraint | 0.2500 | 0.2 | -0.1121 | -0.1118 | +0.28 | 5.60 | full |
| GATE CLK hold_rising | rise_constraint | 0.4082 | 0.2 | -0.1487 | -0.1474 | +1.29 | 7.43 | full |
| GATE CLK hold_rising | rise_constraint | 0.7030 | 0.3 | -0.1933 | -0.1911 | +2.27 | 9.67 | full |
| GATE CLK hold_rising | rise_constraint | 1.0763 | 0.5164 | -0.2331 | -0.2318 | +1.31 | 11.66 | full |
| GATE CLK hold_rising | rise_constraint | 1.8852 | 0.0186 | -0.3594 | -0.3536 | +5.87 | 17.97 | full |
| GATE CLK hold_rising | rise_constraint | 1.8852 | 2.5074 | -0.2913 | -0.2861 | +5.20 | 14.56 | full |
| GATE CLK hold_rising | fall_constraint | 0.1000 | 0.0389 | -0.0969 | -0.0978 | -0.98 | 4.84 | full |
| GATE CLK hold_rising | fall_constraint | 0.0186 | 2.1962 | 0.1125 | 0.1116 | -0.98 | 5.63 | full |
| GATE CLK hold_rising | fall_constraint | 0.1500 | 0.0593 | -0.1100 | -0.1097 | +0.27 | 5.50 | full |
| GATE CLK hold_rising | fall_constraint | 0.2500 | 0.2 | -0.1175 | -0.1165 | +1.02 | 5.88 | full |
| GATE CLK hold_rising | fall_constraint | 0.4082 | 0.3 | -0.1443 | -0.1413 | +3.01 | 7.21 | full |
| GATE CLK hold_rising | fall_constraint | 0.4082 | 1.885 | -0.0236 | -0.0217 | +1.88 | 2.00 | after a failed bracket |
| GATE CLK hold_rising | fall_constraint | 0.4082 | 1.885 | -0.0236 | -0.0217 | +1.88 | 2.00 | after a failed bracket |
| GATE CLK hold_rising | fall_constraint | 0.7030 | 0.5164 | -0.1761 | -0.1724 | +3.67 | 8.80 | full |
| GATE CLK hold_rising | fall_constraint | 1.0763 | 0.5164 | -0.2305 | -0.2292 | +1.29 | 11.52 | full |
| GATE CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.3444 | -0.3387 | +5.62 | 17.22 | full |
| GATE CLK hold_rising | fall_constraint | 1.8852 | 2.5074 | -0.2086 | -0.2018 | +6.83 | 10.43 | full |
| SCE CLK setup_rising | rise_constraint | 0.0186 | 0.0389 | 0.0884 | 0.0893 | +0.90 | 4.42 | full |
| SCE CLK setup_rising | rise_constraint | 0.0593 | 2.1962 | 0.0942 | 0.0964 | +2.17 | 4.71 | full |
| SCE CLK setup_rising | rise_constraint | 0.1500 | 0.0593 | 0.1397 | 0.1360 | -3.75 | 6.99 | full |
| SCE CLK setup_rising | rise_constraint | 0.3000 | 0.15 | 0.1704 | 0.1722 | +1.73 | 8.52 | full |
| SCE CLK setup_rising | rise_constraint | 0.4082 | 0.3 | 0.1890 | 0.1879 | -1.06 | 9.45 | full |
| SCE CLK setup_rising | rise_constraint | 0.7030 | 0.5164 | 0.2479 | 0.2450 | -2.92 | 12.40 | full |
| SCE CLK setup_rising | rise_constraint | 1.0763 | 0.5164 | 0.3055 | 0.3038 | -1.71 | 15.27 | full |
| SCE CLK setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.4461 | 0.4362 | -9.97 | 22.31 | full |
| SCE CLK setup_rising | rise_constraint | 1.8852 | 2.1962 | 0.4137 | 0.4076 | -6.13 | 20.68 | full |
| SCE CLK setup_rising | fall_constraint | 0.1000 | 0.0389 | 0.1213 | 0.1226 | +1.23 | 6.07 | full |
| SCE CLK setup_rising | fall_constraint | 0.0593 | 1.0763 | -0.0121 | -0.0083 | +3.75 MISS | 2.00 | after a failed bracket |
| SCE CLK setup_rising | fall_constraint | 0.0593 | 1.574 | -0.0419 | -0.0363 | +5.62 MISS | 2.10 | after a failed bracket |
| SCE CLK setup_rising | fall_constraint | 0.0593 | 2.1962 | -0.0713 | -0.0650 | +6.25 MISS | 3.56 | full |
| SCE CLK setup_rising | fall_constraint | 0.1500 | 0.1 | 0.1203 | 0.1200 | -0.30 | 6.02 | full |
| SCE CLK setup_rising | fall_constraint | 0.3000 | 0.15 | 0.1516 | 0.1521 | +0.57 | 7.58 | full |
| SCE CLK setup_rising | fall_constraint | 0.2000 | 2.1962 | -0.0251 | -0.0232 | +1.88 | 2.00 | after a failed bracket |
| SCE CLK setup_rising | fall_constraint | 0.4082 | 0.3 | 0.1522 | 0.1509 | -1.32 | 7.61 | full |
| SCE CLK setup_rising | fall_constraint | 0.7030 | 0.3 | 0.2033 | 0.2009 | -2.39 | 10.16 | full |
| SCE CLK setup_rising | fall_constraint | 1.0763 | 0.5164 | 0.2295 | 0.2282 | -1.29 | 11.47 | full |
| SCE CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.3755 | 0.3700 | -5.56 | 18.78 | full |
| SCE CLK setup_rising | fall_constraint | 1.8852 | 2.5074 | 0.1986 | 0.1927 | -5.92 | 9.93 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
