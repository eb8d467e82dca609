# Constraints between grid points, sg13g2_dlhq_1 typ_1p20V_25C

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dlhq_1 -corner typ_1p20V_25C -condition fresh` on 2026-12-20, commit 893b045, with uncommitted changes in the working tree. Each row is a constraint searched directly at off-grid slews and the bilinear value of the written table there. The bound is 5% of the direct value or 2 ps, whichever is larger.

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| GATE GATE min_pulse_width | rise_constraint | 0.0593 | - | 0.0919 | 0.0957 | +3.75 | 4.60 |
| GATE GATE min_pulse_width | rise_constraint | 0.1500 | - | 0.1403 | 0.1384 | -1.88 | 7.01 |
| GATE GATE min_pulse_width | rise_constraint | 0.2500 | - | 0.1809 | 0.1797 | -1.25 | 9.05 |
| GATE GATE min_pulse_width | rise_constraint | 0.4082 | - | 0.2283 | 0.2258 | -2.50 | 11.42 |
| GATE GATE min_pulse_width | rise_constraint | 0.8897 | - | 0.3203 | 0.3103 | -10.00 | 16.02 |
| GATE GATE min_pulse_width | rise_constraint | 1.8852 | - | 0.4227 | 0.4152 | -7.50 | 21.13 |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): D GATE setup_falling, D GATE hold_falling.
