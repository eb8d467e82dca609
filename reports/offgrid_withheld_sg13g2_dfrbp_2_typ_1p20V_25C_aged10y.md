# Constraints between grid points, sg13g2_dfrbp_2 typ_1p20V_25C_aged10y, withheld arcs

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dfrbp_2 -corner typ_1p20V_25C -condition aged10y -withheld only` on 2026-12-21, commit dbeb4f1, with uncommitted changes in the working tree. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| D CLK hold_rising | rise_constraint | 63 | 9 | 5.82 | 12.2 | 0 |
| D CLK hold_rising | fall_constraint | 63 | 10 | 1.88 | 2.0 | 0 |

126 cells and intervals checked, 19 of them searched in full, 0 beyond the bound, in 368 ngspice runs and 4.1 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| D CLK hold_rising | rise_constraint | 0.0593 | 0.0186 | -0.0581 | -0.0579 | +0.15 | 2.90 | full |
| D CLK hold_rising | rise_constraint | 0.0593 | 1.885 | 0.0048 | 0.0048 | +0.00 | 2.00 | full |
| D CLK hold_rising | rise_constraint | 0.1500 | 0.0593 | -0.0806 | -0.0794 | +1.19 | 4.03 | full |
| D CLK hold_rising | rise_constraint | 0.2500 | 0.1 | -0.1015 | -0.1012 | +0.25 | 5.08 | full |
| D CLK hold_rising | rise_constraint | 0.4082 | 0.3 | -0.1219 | -0.1200 | +1.81 | 6.09 | full |
| D CLK hold_rising | rise_constraint | 0.7030 | 0.3 | -0.1665 | -0.1641 | +2.47 | 8.33 | full |
| D CLK hold_rising | rise_constraint | 1.0763 | 0.703 | -0.1976 | -0.1964 | +1.11 | 9.88 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 0.0593 | -0.2222 | -0.2176 | +4.64 | 11.11 | full |
| D CLK hold_rising | rise_constraint | 1.8852 | 1.885 | -0.2440 | -0.2382 | +5.82 | 12.20 | full |
| D CLK hold_rising | fall_constraint | 0.0593 | 0.0593 | -0.0274 | -0.0274 | +0.00 | 2.00 | full |
| D CLK hold_rising | fall_constraint | 0.0186 | 2.1962 | 0.1698 | 0.1694 | -0.42 | 8.49 | full |
| D CLK hold_rising | fall_constraint | 0.1500 | 0.0593 | -0.0672 | -0.0662 | +1.00 | 3.36 | full |
| D CLK hold_rising | fall_constraint | 0.2000 | 0.15 | -0.0617 | -0.0623 | -0.62 | 3.09 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 0.3 | -0.0986 | -0.0965 | +2.06 | 4.93 | full |
| D CLK hold_rising | fall_constraint | 0.4082 | 2.5074 | 0.0348 | 0.0366 | +1.88 | 2.00 | after a failed bracket |
| D CLK hold_rising | fall_constraint | 0.7030 | 0.3 | -0.1683 | -0.1653 | +3.00 | 8.42 | full |
| D CLK hold_rising | fall_constraint | 1.0763 | 0.5164 | -0.2151 | -0.2132 | +1.87 | 10.76 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.3484 | -0.3433 | +5.16 | 17.42 | full |
| D CLK hold_rising | fall_constraint | 1.8852 | 1.885 | -0.2750 | -0.2677 | +7.38 | 13.75 | full |

These arcs are withheld from the written library, and are searched here to measure them on the index in force. A miss among them fails nothing.
