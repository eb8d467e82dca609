# Constraints between grid points, sg13g2_dfrbp_1 typ_1p20V_25C, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dfrbp_1 -corner typ_1p20V_25C -condition fresh -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 63 | 9 | -5.63 | 13.49 | 0 |
| D CLK setup_rising | fall_constraint | 63 | 12 | 2.5 | 2.17 | 1 |
| D CLK hold_rising | rise_constraint | 63 | 9 | 5.54 | 11.62 | 0 |
| D CLK hold_rising | fall_constraint | 63 | 11 | 2.5 | 2.0 | 2 |

252 cells and intervals checked, 41 of them searched in full, 3 beyond the bound, in 772 ngspice runs and 10.3 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 0.0186 | 0.0389 | 0.1102 | 0.1113 | +1.12 | 5.51 | full |
| D CLK setup_rising | rise_constraint | 0.0186 | 2.1962 | -0.0279 | -0.0279 | +0.00 | 2.00 | full |
| D CLK setup_rising | rise_constraint | 0.2000 | 0.0796 | 0.1655 | 0.1661 | +0.62 | 8.28 | full |
| D CLK setup_rising | rise_constraint | 0.2000 | 0.15 | 0.1499 | 0.1514 | +1.52 | 7.49 | full |
| D CLK setup_rising | rise_constraint | 0.4082 | 0.2 | 0.2041 | 0.2030 | -1.14 | 10.21 | full |
| D CLK setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2540 | 0.2511 | -2.99 | 12.70 | full |
| D CLK setup_rising | rise_constraint | 1.2630 | 0.703 | 0.2961 | 0.2982 | +2.06 | 14.81 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 0.0186 | 0.5004 | 0.4922 | -8.17 | 25.02 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 2.5074 | 0.2697 | 0.2641 | -5.63 | 13.49 | full |
| D CLK setup_rising | fall_constraint | 0.0186 | 0.0389 | 0.1099 | 0.1096 | -0.27 | 5.49 | full |
| D CLK setup_rising | fall_constraint | 0.1000 | 0.703 | 0.0031 | 0.0050 | +1.87 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.1000 | 2.1962 | -0.1162 | -0.1152 | +1.01 | 5.81 | full |
| D CLK setup_rising | fall_constraint | 0.1500 | 0.0593 | 0.1559 | 0.1555 | -0.39 | 7.80 | full |
| D CLK setup_rising | fall_constraint | 0.1000 | 0.703 | 0.0031 | 0.0050 | +1.87 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.2000 | 0.15 | 0.1424 | 0.1439 | +1.44 | 7.12 | full |
| D CLK setup_rising | fall_constraint | 0.2000 | 0.703 | 0.0434 | 0.0459 | +2.50 MISS | 2.17 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.4082 | 0.2 | 0.2019 | 0.1995 | -2.38 | 10.09 | full |
| D CLK setup_rising | fall_constraint | 0.7030 | 0.3 | 0.2574 | 0.2536 | -3.81 | 12.87 | full |
| D CLK setup_rising | fall_constraint | 0.8897 | 0.703 | 0.2353 | 0.2377 | +2.38 | 11.77 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.5268 | 0.5190 | -7.80 | 26.34 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 1.885 | 0.2973 | 0.2893 | -7.98 | 14.86 | full |
| D CLK hold_rising | rise_constraint | 0.0593 | 0.0186 | -0.0575 | -0.0567 | +0.85 | 2.88 | full |
| D CLK hold_rising | rise_constraint | 0.1000 | 2.1962 | 0.0289 | 0.0289 | +0.00 | 2.00 | full |
| D CLK hold_rising | rise_constraint | 0.1500 | 0.0593 | -0.0797 | -0.0785 | +1.18 | 3.99 | full |
| D CLK hold_rising | rise_constraint | 0.2500 | 0.1 | -0.1013 | -0.1004 | +0.88 | 5.06 | full |
| D CLK hold_rising | rise_constraint | 0.4082 | 0.25 | -0.1241 | -0.1222 | +1.84 | 6.20 | full |
| D CLK hold_rising | rise_constraint | 0.7030 | 0.4082 | -0.1631 | -0.1607 | +2.42 | 8.16 | full |
| D CLK hold_rising | rise_constraint | 1.0763 | 0.703 | -0.1963 | -0.1952 | +1.10 | 9.82 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 0.0593 | -0.2404 | -0.2361 | +4.29 | 12.02 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 1.885 | -0.2324 | -0.2269 | +5.54 | 11.62 | full |
| D CLK hold_rising | fall_constraint | 0.0593 | 0.0186 | -0.0388 | -0.0383 | +0.51 | 2.00 | full |
| D CLK hold_rising | fall_constraint | 0.1000 | 2.1962 | 0.1634 | 0.1630 | -0.41 | 8.17 | full |
| D CLK hold_rising | fall_constraint | 0.1500 | 0.0593 | -0.0608 | -0.0591 | +1.63 | 3.04 | full |
| D CLK hold_rising | fall_constraint | 0.2000 | 0.15 | -0.0527 | -0.0539 | -1.22 | 2.64 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 0.2 | -0.0986 | -0.0965 | +2.06 | 4.93 | full |
| D CLK hold_rising | fall_constraint | 0.7030 | 0.3 | -0.1414 | -0.1385 | +2.95 | 7.07 | full |
| D CLK hold_rising | fall_constraint | 0.7030 | 1.885 | -0.0180 | -0.0155 | +2.50 MISS | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.7030 | 1.885 | -0.0180 | -0.0155 | +2.50 MISS | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 1.0763 | 0.5164 | -0.1753 | -0.1738 | +1.52 | 8.76 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.2817 | -0.2767 | +5.03 | 14.09 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 2.5074 | -0.1638 | -0.1575 | +6.32 | 8.19 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
