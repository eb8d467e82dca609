# Constraints between grid points, sg13g2_dlhq_1 typ_1p20V_25C_aged10y

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dlhq_1 -corner typ_1p20V_25C -condition aged10y` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| GATE GATE min_pulse_width | rise_constraint | 7 | 7 | 4.37 | 4.64 | 0 |

7 cells and intervals checked, 7 of them searched in full, 0 beyond the bound, in 60 ngspice runs and 0.2 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| GATE GATE min_pulse_width | rise_constraint | 0.0593 | - | 0.0929 | 0.0973 | +4.37 | 4.64 | full |
| GATE GATE min_pulse_width | rise_constraint | 0.1500 | - | 0.1396 | 0.1384 | -1.21 | 6.98 | full |
| GATE GATE min_pulse_width | rise_constraint | 0.2500 | - | 0.1792 | 0.1782 | -1.01 | 8.96 | full |
| GATE GATE min_pulse_width | rise_constraint | 0.4082 | - | 0.2249 | 0.2222 | -2.65 | 11.24 | full |
| GATE GATE min_pulse_width | rise_constraint | 0.7030 | - | 0.2814 | 0.2781 | -3.31 | 14.07 | full |
| GATE GATE min_pulse_width | rise_constraint | 1.0763 | - | 0.3272 | 0.3254 | -1.83 | 16.36 | full |
| GATE GATE min_pulse_width | rise_constraint | 1.8852 | - | 0.3821 | 0.3736 | -8.54 | 19.11 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): D GATE hold_falling, D GATE setup_falling.
