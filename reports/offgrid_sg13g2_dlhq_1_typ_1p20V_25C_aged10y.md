# Constraints between grid points, sg13g2_dlhq_1 typ_1p20V_25C_aged10y

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dlhq_1 -corner typ_1p20V_25C -condition aged10y` on 2026-12-20, commit 893b045, with uncommitted changes in the working tree. Each row is a constraint searched directly at off-grid slews and the bilinear value of the written table there. The bound is 5% of the direct value or 2 ps, whichever is larger.

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| GATE GATE min_pulse_width | rise_constraint | 0.0593 | - | 0.0929 | 0.0973 | +4.37 | 4.64 |
| GATE GATE min_pulse_width | rise_constraint | 0.1500 | - | 0.1396 | 0.1384 | -1.25 | 6.98 |
| GATE GATE min_pulse_width | rise_constraint | 0.2500 | - | 0.1795 | 0.1782 | -1.25 | 8.97 |
| GATE GATE min_pulse_width | rise_constraint | 0.4082 | - | 0.2254 | 0.2222 | -3.13 | 11.27 |
| GATE GATE min_pulse_width | rise_constraint | 0.8897 | - | 0.3069 | 0.2963 | -10.63 | 15.35 |
| GATE GATE min_pulse_width | rise_constraint | 1.8852 | - | 0.3819 | 0.3737 | -8.12 | 19.09 |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): D GATE setup_falling, D GATE hold_falling.
