# Constraints between grid points, sg13g2_dfrbp_2 typ_1p20V_25C, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dfrbp_2 -corner typ_1p20V_25C -condition fresh -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D CLK hold_rising | rise_constraint | 63 | 9 | 5.13 | 10.76 | 0 |
| D CLK hold_rising | fall_constraint | 63 | 13 | 2.5 | 2.0 | 1 |

126 cells and intervals checked, 22 of them searched in full, 1 beyond the bound, in 389 ngspice runs and 4.2 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D CLK hold_rising | rise_constraint | 0.0593 | 0.0186 | -0.0575 | -0.0567 | +0.85 | 2.88 | full |
| D CLK hold_rising | rise_constraint | 0.1000 | 2.1962 | 0.0302 | 0.0302 | +0.00 | 2.00 | full |
| D CLK hold_rising | rise_constraint | 0.1500 | 0.0593 | -0.0787 | -0.0775 | +1.17 | 3.93 | full |
| D CLK hold_rising | rise_constraint | 0.2500 | 0.1 | -0.1002 | -0.0993 | +0.87 | 5.01 | full |
| D CLK hold_rising | rise_constraint | 0.4082 | 0.25 | -0.1226 | -0.1208 | +1.82 | 6.13 | full |
| D CLK hold_rising | rise_constraint | 0.7030 | 0.4082 | -0.1611 | -0.1587 | +2.39 | 8.05 | full |
| D CLK hold_rising | rise_constraint | 1.0763 | 0.703 | -0.1944 | -0.1933 | +1.09 | 9.72 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 0.0186 | -0.2450 | -0.2406 | +4.37 | 12.25 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 2.5074 | -0.2153 | -0.2101 | +5.13 | 10.76 | full |
| D CLK hold_rising | fall_constraint | 0.0593 | 0.0186 | -0.0405 | -0.0404 | +0.06 | 2.02 | full |
| D CLK hold_rising | fall_constraint | 0.0186 | 2.1962 | 0.1973 | 0.1968 | -0.49 | 9.86 | full |
| D CLK hold_rising | fall_constraint | 0.1500 | 0.0593 | -0.0630 | -0.0613 | +1.69 | 3.15 | full |
| D CLK hold_rising | fall_constraint | 0.2000 | 0.15 | -0.0549 | -0.0555 | -0.56 | 2.75 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 0.2 | -0.1010 | -0.0989 | +2.11 | 5.05 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 1.263 | 0.0091 | 0.0110 | +1.88 | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.7030 | 0.3 | -0.1426 | -0.1405 | +2.11 | 7.13 | full |
| D CLK hold_rising | fall_constraint | 0.7030 | 1.263 | -0.0557 | -0.0532 | +2.50 | 2.79 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.7030 | 1.263 | -0.0557 | -0.0532 | +2.50 | 2.79 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.7030 | 1.885 | -0.0179 | -0.0154 | +2.50 MISS | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 1.0763 | 0.5164 | -0.1769 | -0.1754 | +1.54 | 8.85 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.2951 | -0.2899 | +5.27 | 14.76 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 2.5074 | -0.1628 | -0.1565 | +6.28 | 8.14 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
