# Constraints between grid points, sg13g2_dlhq_1 typ_1p20V_25C_aged10y, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dlhq_1 -corner typ_1p20V_25C -condition aged10y -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D GATE setup_falling | rise_constraint | 63 | 9 | -4.77 | 16.11 | 0 |
| D GATE setup_falling | fall_constraint | 63 | 14 | -3.12 | 2.68 | 5 |
| D GATE hold_falling | rise_constraint | 63 | 9 | 1.5 | 2.0 | 0 |
| D GATE hold_falling | fall_constraint | 63 | 11 | 3.75 | 2.0 | 3 |

252 cells and intervals checked, 43 of them searched in full, 8 beyond the bound, in 851 ngspice runs and 5.0 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D GATE setup_falling | rise_constraint | 0.0593 | 0.0186 | 0.1184 | 0.1174 | -1.03 | 5.92 | full |
| D GATE setup_falling | rise_constraint | 0.0186 | 2.1962 | 0.2028 | 0.2029 | +0.13 | 10.14 | full |
| D GATE setup_falling | rise_constraint | 0.1500 | 0.0593 | 0.1364 | 0.1353 | -1.19 | 6.82 | full |
| D GATE setup_falling | rise_constraint | 0.2000 | 0.15 | 0.1404 | 0.1409 | +0.53 | 7.02 | full |
| D GATE setup_falling | rise_constraint | 0.4082 | 0.3 | 0.1723 | 0.1719 | -0.43 | 8.62 | full |
| D GATE setup_falling | rise_constraint | 0.7030 | 0.3 | 0.2047 | 0.2035 | -1.15 | 10.23 | full |
| D GATE setup_falling | rise_constraint | 1.2630 | 0.703 | 0.2397 | 0.2406 | +0.90 | 11.99 | full |
| D GATE setup_falling | rise_constraint | 1.8852 | 0.0186 | 0.3223 | 0.3175 | -4.77 | 16.11 | full |
| D GATE setup_falling | rise_constraint | 1.8852 | 1.885 | 0.2653 | 0.2638 | -1.49 | 13.27 | full |
| D GATE setup_falling | fall_constraint | 0.0593 | 0.0593 | 0.0421 | 0.0410 | -1.12 | 2.11 | full |
| D GATE setup_falling | fall_constraint | 0.1000 | 2.1962 | -0.2231 | -0.2225 | +0.56 | 11.15 | full |
| D GATE setup_falling | fall_constraint | 0.1500 | 0.0593 | 0.0747 | 0.0727 | -2.01 | 3.74 | full |
| D GATE setup_falling | fall_constraint | 0.3000 | 0.15 | 0.0744 | 0.0761 | +1.72 | 3.72 | full |
| D GATE setup_falling | fall_constraint | 0.3000 | 0.703 | -0.0342 | -0.0324 | +1.88 | 2.00 | after a failed bracket |
| D GATE setup_falling | fall_constraint | 0.4082 | 0.3 | 0.0534 | 0.0519 | -1.43 | 2.67 | full |
| D GATE setup_falling | fall_constraint | 0.5164 | 0.703 | 0.0003 | 0.0022 | +1.87 | 2.00 | after a failed bracket |
| D GATE setup_falling | fall_constraint | 0.7030 | 0.3 | 0.0942 | 0.0928 | -1.40 | 4.71 | full |
| D GATE setup_falling | fall_constraint | 0.8897 | 0.703 | 0.0439 | 0.0464 | +2.50 MISS | 2.19 | after a failed bracket |
| D GATE setup_falling | fall_constraint | 0.8897 | 0.703 | 0.0439 | 0.0464 | +2.50 MISS | 2.19 | full |
| D GATE setup_falling | fall_constraint | 1.8852 | 0.0186 | 0.3037 | 0.2992 | -4.50 | 15.18 | full |
| D GATE setup_falling | fall_constraint | 1.8852 | 1.263 | 0.0563 | 0.0532 | -3.13 MISS | 2.81 | after a failed bracket |
| D GATE setup_falling | fall_constraint | 1.8852 | 1.263 | 0.0563 | 0.0532 | -3.13 MISS | 2.81 | after a failed bracket |
| D GATE setup_falling | fall_constraint | 1.8852 | 2.5074 | -0.0536 | -0.0568 | -3.12 MISS | 2.68 | full |
| D GATE hold_falling | rise_constraint | 0.0593 | 0.0593 | -0.1001 | -0.0986 | +1.48 | 5.01 | full |
| D GATE hold_falling | rise_constraint | 0.0593 | 1.885 | -0.0056 | -0.0041 | +1.50 | 2.00 | full |
| D GATE hold_falling | rise_constraint | 0.1500 | 0.0593 | -0.1304 | -0.1293 | +1.13 | 6.52 | full |
| D GATE hold_falling | rise_constraint | 0.2000 | 0.15 | -0.1320 | -0.1325 | -0.50 | 6.60 | full |
| D GATE hold_falling | rise_constraint | 0.4082 | 0.2 | -0.1651 | -0.1637 | +1.44 | 8.25 | full |
| D GATE hold_falling | rise_constraint | 0.7030 | 0.3 | -0.1929 | -0.1913 | +1.68 | 9.65 | full |
| D GATE hold_falling | rise_constraint | 1.0763 | 0.8897 | -0.1934 | -0.1923 | +1.08 | 9.67 | full |
| D GATE hold_falling | rise_constraint | 1.8852 | 0.0593 | -0.3046 | -0.3001 | +4.51 | 15.23 | full |
| D GATE hold_falling | rise_constraint | 1.8852 | 1.885 | -0.1980 | -0.1939 | +4.13 | 9.90 | full |
| D GATE hold_falling | fall_constraint | 0.0593 | 0.0186 | -0.0515 | -0.0507 | +0.76 | 2.58 | full |
| D GATE hold_falling | fall_constraint | 0.0593 | 1.885 | 0.2289 | 0.2305 | +1.59 | 11.44 | full |
| D GATE hold_falling | fall_constraint | 0.1500 | 0.0593 | -0.0672 | -0.0662 | +1.00 | 3.36 | full |
| D GATE hold_falling | fall_constraint | 0.2000 | 0.15 | -0.0464 | -0.0474 | -1.07 | 2.32 | full |
| D GATE hold_falling | fall_constraint | 0.4082 | 0.2 | -0.0727 | -0.0716 | +1.08 | 3.63 | full |
| D GATE hold_falling | fall_constraint | 0.7030 | 0.5164 | -0.0468 | -0.0450 | +1.81 | 2.34 | full |
| D GATE hold_falling | fall_constraint | 0.7030 | 0.8897 | 0.0060 | 0.0079 | +1.87 | 2.00 | after a failed bracket |
| D GATE hold_falling | fall_constraint | 0.8897 | 0.703 | -0.0390 | -0.0410 | -2.00 MISS | 2.00 | full |
| D GATE hold_falling | fall_constraint | 1.8852 | 0.0186 | -0.2983 | -0.2939 | +4.42 | 14.91 | full |
| D GATE hold_falling | fall_constraint | 1.8852 | 1.885 | 0.0081 | 0.0119 | +3.75 MISS | 2.00 | after a failed bracket |
| D GATE hold_falling | fall_constraint | 1.8852 | 1.885 | 0.0081 | 0.0119 | +3.75 MISS | 2.00 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
