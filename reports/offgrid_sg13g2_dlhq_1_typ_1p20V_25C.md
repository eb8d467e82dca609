# Constraints between grid points, sg13g2_dlhq_1 typ_1p20V_25C

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dlhq_1 -corner typ_1p20V_25C -condition fresh` on 2026-12-21, commit dbeb4f1. Every cell of each setup, hold, recovery and removal table is checked at the point where the table's own second differences put the largest bilinear error: the centre when both axes bend the same way, otherwise the middle of the edge across the axis that bends more. Two runs at the ends of the bound around the table value decide whether the direct value lies within it, under every side state of the arc. The diagonal cells and the two far corner cells, and every cell whose two runs fail, are searched in full; each interval of a pulse-width table is searched in full at its centre. The bound is 5% of the direct value or 2 ps, whichever is larger.

## Tables

| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |
|---|---|---|---|---|---|---|
| GATE GATE min_pulse_width | rise_constraint | 7 | 7 | 3.96 | 4.59 | 0 |

7 cells and intervals checked, 7 of them searched in full, 0 beyond the bound, in 57 ngspice runs and 0.2 core minutes (one ngspice process per part, its wall time counted; an arc taken from the store of an earlier check counts the runs and time it took then).

## Points searched in full

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |
|---|---|---|---|---|---|---|---|---|
| GATE GATE min_pulse_width | rise_constraint | 0.0593 | - | 0.0917 | 0.0957 | +3.96 | 4.59 | full |
| GATE GATE min_pulse_width | rise_constraint | 0.1500 | - | 0.1405 | 0.1384 | -2.08 | 7.02 | full |
| GATE GATE min_pulse_width | rise_constraint | 0.2500 | - | 0.1807 | 0.1797 | -1.01 | 9.03 | full |
| GATE GATE min_pulse_width | rise_constraint | 0.4082 | - | 0.2285 | 0.2258 | -2.69 | 11.42 | full |
| GATE GATE min_pulse_width | rise_constraint | 0.7030 | - | 0.2905 | 0.2871 | -3.42 | 14.53 | full |
| GATE GATE min_pulse_width | rise_constraint | 1.0763 | - | 0.3453 | 0.3434 | -1.94 | 17.27 | full |
| GATE GATE min_pulse_width | rise_constraint | 1.8852 | - | 0.4232 | 0.4150 | -8.19 | 21.16 | full |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): D GATE hold_falling, D GATE setup_falling.
