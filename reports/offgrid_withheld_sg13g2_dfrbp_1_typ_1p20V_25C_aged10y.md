# Constraints between grid points, sg13g2_dfrbp_1 typ_1p20V_25C_aged10y, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dfrbp_1 -corner typ_1p20V_25C -condition aged10y -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 63 | 9 | -6.49 | 15.56 | 0 |
| D CLK setup_rising | fall_constraint | 63 | 13 | 1.88 | 2.0 | 0 |
| D CLK hold_rising | rise_constraint | 63 | 9 | 5.87 | 12.3 | 0 |
| D CLK hold_rising | fall_constraint | 63 | 14 | 2.5 | 2.0 | 2 |

252 cells and intervals checked, 45 of them searched in full, 2 beyond the bound, in 801 ngspice runs and 10.8 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D CLK setup_rising | rise_constraint | 0.0186 | 0.0389 | 0.1139 | 0.1151 | +1.15 | 5.70 | full |
| D CLK setup_rising | rise_constraint | 0.0186 | 2.1962 | 0.0122 | 0.0122 | +0.00 | 2.00 | full |
| D CLK setup_rising | rise_constraint | 0.1000 | 0.0796 | 0.1320 | 0.1325 | +0.50 | 6.60 | full |
| D CLK setup_rising | rise_constraint | 0.2000 | 0.15 | 0.1534 | 0.1549 | +1.55 | 7.67 | full |
| D CLK setup_rising | rise_constraint | 0.4082 | 0.2 | 0.2079 | 0.2061 | -1.81 | 10.39 | full |
| D CLK setup_rising | rise_constraint | 0.7030 | 0.3 | 0.2567 | 0.2545 | -2.23 | 12.84 | full |
| D CLK setup_rising | rise_constraint | 1.2630 | 0.703 | 0.3012 | 0.3033 | +2.09 | 15.06 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 0.0186 | 0.4911 | 0.4823 | -8.76 | 24.56 | full |
| D CLK setup_rising | rise_constraint | 1.8852 | 1.885 | 0.3111 | 0.3046 | -6.49 | 15.56 | full |
| D CLK setup_rising | fall_constraint | 0.0186 | 0.0389 | 0.1170 | 0.1167 | -0.29 | 5.85 | full |
| D CLK setup_rising | fall_constraint | 0.0186 | 0.703 | -0.0207 | -0.0189 | +1.88 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.1000 | 2.1962 | -0.0804 | -0.0792 | +1.19 | 4.02 | full |
| D CLK setup_rising | fall_constraint | 0.2000 | 0.0796 | 0.1784 | 0.1791 | +0.67 | 8.92 | full |
| D CLK setup_rising | fall_constraint | 0.1000 | 0.703 | 0.0164 | 0.0182 | +1.87 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.2000 | 0.15 | 0.1538 | 0.1554 | +1.56 | 7.69 | full |
| D CLK setup_rising | fall_constraint | 0.3000 | 1.574 | 0.0304 | 0.0323 | +1.87 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.4082 | 0.2 | 0.2214 | 0.2188 | -2.60 | 11.07 | full |
| D CLK setup_rising | fall_constraint | 0.3000 | 1.574 | 0.0304 | 0.0323 | +1.87 | 2.00 | after a failed bracket |
| D CLK setup_rising | fall_constraint | 0.7030 | 0.5164 | 0.2538 | 0.2500 | -3.76 | 12.69 | full |
| D CLK setup_rising | fall_constraint | 0.8897 | 0.703 | 0.2780 | 0.2800 | +1.93 | 13.90 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 0.0186 | 0.6180 | 0.6098 | -8.22 | 30.90 | full |
| D CLK setup_rising | fall_constraint | 1.8852 | 1.885 | 0.3924 | 0.3830 | -9.36 | 19.62 | full |
| D CLK hold_rising | rise_constraint | 0.0593 | 0.0593 | -0.0492 | -0.0485 | +0.73 | 2.46 | full |
| D CLK hold_rising | rise_constraint | 0.0593 | 2.5074 | 0.0075 | 0.0075 | +0.00 | 2.00 | full |
| D CLK hold_rising | rise_constraint | 0.1500 | 0.0593 | -0.0818 | -0.0801 | +1.71 | 4.09 | full |
| D CLK hold_rising | rise_constraint | 0.2500 | 0.1 | -0.1027 | -0.1024 | +0.26 | 5.13 | full |
| D CLK hold_rising | rise_constraint | 0.4082 | 0.3 | -0.1238 | -0.1219 | +1.83 | 6.19 | full |
| D CLK hold_rising | rise_constraint | 0.7030 | 0.3 | -0.1685 | -0.1660 | +2.50 | 8.42 | full |
| D CLK hold_rising | rise_constraint | 1.0763 | 0.5164 | -0.2035 | -0.2024 | +1.14 | 10.18 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 0.0593 | -0.2262 | -0.2209 | +5.40 | 11.31 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 1.885 | -0.2460 | -0.2402 | +5.87 | 12.30 | full |
| D CLK hold_rising | fall_constraint | 0.0593 | 0.0186 | -0.0405 | -0.0415 | -0.95 | 2.03 | full |
| D CLK hold_rising | fall_constraint | 0.0186 | 2.1962 | 0.1706 | 0.1697 | -0.96 | 8.53 | full |
| D CLK hold_rising | fall_constraint | 0.1500 | 0.0593 | -0.0653 | -0.0643 | +0.97 | 3.26 | full |
| D CLK hold_rising | fall_constraint | 0.2000 | 0.15 | -0.0597 | -0.0603 | -0.60 | 2.98 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 0.3 | -0.0969 | -0.0949 | +2.02 | 4.85 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 0.8897 | -0.0382 | -0.0363 | +1.88 | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.4082 | 0.8897 | -0.0382 | -0.0363 | +1.88 | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.4082 | 1.263 | -0.0152 | -0.0133 | +1.88 | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.4082 | 1.885 | 0.0136 | 0.0161 | +2.50 MISS | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.7030 | 0.3 | -0.1658 | -0.1629 | +2.96 | 8.29 | full |
| D CLK hold_rising | fall_constraint | 0.7030 | 2.5074 | -0.0408 | -0.0383 | +2.50 MISS | 2.04 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 1.0763 | 0.8897 | -0.1864 | -0.1847 | +1.62 | 9.32 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.3333 | -0.3289 | +4.43 | 16.66 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 1.885 | -0.2748 | -0.2674 | +7.37 | 13.74 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
