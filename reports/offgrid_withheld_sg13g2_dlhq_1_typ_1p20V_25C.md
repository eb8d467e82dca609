# Constraints between grid points, sg13g2_dlhq_1 typ_1p20V_25C, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dlhq_1 -corner typ_1p20V_25C -condition fresh -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D GATE setup_falling | rise_constraint | 63 | 9 | -4.35 | 16.36 | 0 |
| D GATE setup_falling | fall_constraint | 63 | 13 | -3.12 | 2.0 | 2 |
| D GATE hold_falling | rise_constraint | 63 | 9 | 1.5 | 2.0 | 0 |
| D GATE hold_falling | fall_constraint | 63 | 11 | 3.75 | 2.0 | 3 |

252 cells and intervals checked, 42 of them searched in full, 5 beyond the bound, in 837 ngspice runs and 4.8 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D GATE setup_falling | rise_constraint | 0.0593 | 0.0186 | 0.1140 | 0.1130 | -0.99 | 5.70 | full |
| D GATE setup_falling | rise_constraint | 0.0593 | 2.1962 | 0.2438 | 0.2439 | +0.15 | 12.19 | full |
| D GATE setup_falling | rise_constraint | 0.1500 | 0.0593 | 0.1330 | 0.1319 | -1.16 | 6.65 | full |
| D GATE setup_falling | rise_constraint | 0.2000 | 0.15 | 0.1401 | 0.1407 | +0.53 | 7.01 | full |
| D GATE setup_falling | rise_constraint | 0.4082 | 0.2 | 0.1756 | 0.1746 | -0.98 | 8.78 | full |
| D GATE setup_falling | rise_constraint | 0.7030 | 0.3 | 0.2115 | 0.2103 | -1.19 | 10.57 | full |
| D GATE setup_falling | rise_constraint | 1.2630 | 0.703 | 0.2615 | 0.2625 | +0.99 | 13.08 | full |
| D GATE setup_falling | rise_constraint | 1.8852 | 0.0593 | 0.3272 | 0.3229 | -4.35 | 16.36 | full |
| D GATE setup_falling | rise_constraint | 1.8852 | 1.885 | 0.3178 | 0.3161 | -1.78 | 15.89 | full |
| D GATE setup_falling | fall_constraint | 0.0593 | 0.0593 | 0.0413 | 0.0402 | -1.09 | 2.06 | full |
| D GATE setup_falling | fall_constraint | 0.0593 | 1.885 | -0.1635 | -0.1651 | -1.66 | 8.17 | full |
| D GATE setup_falling | fall_constraint | 0.1500 | 0.0593 | 0.0701 | 0.0690 | -1.04 | 3.50 | full |
| D GATE setup_falling | fall_constraint | 0.2000 | 0.703 | -0.0407 | -0.0389 | +1.88 | 2.04 | after a failed bracket |
| D GATE setup_falling | fall_constraint | 0.2000 | 0.15 | 0.0490 | 0.0508 | +1.78 | 2.45 | full |
| D GATE setup_falling | fall_constraint | 0.2000 | 0.703 | -0.0407 | -0.0389 | +1.88 | 2.04 | after a failed bracket |
| D GATE setup_falling | fall_constraint | 0.4082 | 0.3 | 0.0477 | 0.0464 | -1.28 | 2.39 | full |
| D GATE setup_falling | fall_constraint | 0.8897 | 0.4082 | 0.0757 | 0.0774 | +1.75 | 3.78 | full |
| D GATE setup_falling | fall_constraint | 0.8897 | 0.703 | 0.0366 | 0.0384 | +1.87 | 2.00 | after a failed bracket |
| D GATE setup_falling | fall_constraint | 1.2630 | 0.703 | 0.0603 | 0.0625 | +2.19 | 3.01 | full |
| D GATE setup_falling | fall_constraint | 1.8852 | 0.0593 | 0.2273 | 0.2233 | -4.06 | 11.37 | full |
| D GATE setup_falling | fall_constraint | 1.8852 | 1.885 | -0.0070 | -0.0101 | -3.12 MISS | 2.00 | after a failed bracket |
| D GATE setup_falling | fall_constraint | 1.8852 | 1.885 | -0.0070 | -0.0101 | -3.12 MISS | 2.00 | full |
| D GATE hold_falling | rise_constraint | 0.0593 | 0.0593 | -0.0977 | -0.0963 | +1.45 | 4.89 | full |
| D GATE hold_falling | rise_constraint | 0.0593 | 2.5074 | -0.0373 | -0.0358 | +1.50 | 2.00 | full |
| D GATE hold_falling | rise_constraint | 0.1500 | 0.0593 | -0.1280 | -0.1269 | +1.11 | 6.40 | full |
| D GATE hold_falling | rise_constraint | 0.2000 | 0.15 | -0.1322 | -0.1327 | -0.50 | 6.61 | full |
| D GATE hold_falling | rise_constraint | 0.4082 | 0.3 | -0.1633 | -0.1619 | +1.42 | 8.16 | full |
| D GATE hold_falling | rise_constraint | 0.7030 | 0.3 | -0.2008 | -0.1990 | +1.75 | 10.04 | full |
| D GATE hold_falling | rise_constraint | 1.0763 | 0.8897 | -0.2201 | -0.2196 | +0.55 | 11.01 | full |
| D GATE hold_falling | rise_constraint | 1.8852 | 0.0186 | -0.3349 | -0.3305 | +4.45 | 16.75 | full |
| D GATE hold_falling | rise_constraint | 1.8852 | 1.885 | -0.2600 | -0.2561 | +3.85 | 13.00 | full |
| D GATE hold_falling | fall_constraint | 0.0593 | 0.0593 | -0.0346 | -0.0331 | +1.50 | 2.00 | full |
| D GATE hold_falling | fall_constraint | 0.0593 | 1.885 | 0.1773 | 0.1791 | +1.80 | 8.86 | full |
| D GATE hold_falling | fall_constraint | 0.1500 | 0.0593 | -0.0634 | -0.0624 | +0.94 | 3.17 | full |
| D GATE hold_falling | fall_constraint | 0.3000 | 0.15 | -0.0613 | -0.0627 | -1.42 | 3.07 | full |
| D GATE hold_falling | fall_constraint | 0.4082 | 0.3 | -0.0423 | -0.0412 | +1.13 | 2.12 | full |
| D GATE hold_falling | fall_constraint | 0.7030 | 0.3 | -0.0741 | -0.0730 | +1.10 | 3.71 | full |
| D GATE hold_falling | fall_constraint | 1.2630 | 0.703 | -0.0562 | -0.0575 | -1.30 | 2.81 | full |
| D GATE hold_falling | fall_constraint | 1.8852 | 0.0186 | -0.2406 | -0.2363 | +4.29 | 12.03 | full |
| D GATE hold_falling | fall_constraint | 1.8852 | 1.263 | -0.0324 | -0.0286 | +3.75 MISS | 2.00 | after a failed bracket |
| D GATE hold_falling | fall_constraint | 1.8852 | 1.263 | -0.0324 | -0.0286 | +3.75 MISS | 2.00 | after a failed bracket |
| D GATE hold_falling | fall_constraint | 1.8852 | 2.5074 | 0.0484 | 0.0516 | +3.13 MISS | 2.42 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
