# Constraints between grid points, sg13g2_slgcp_1 typ_1p20V_25C_aged10y

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_slgcp_1 -corner typ_1p20V_25C -condition aged10y` on 2026-12-20, commit 893b045, with uncommitted changes in the working tree. Each row is a constraint searched directly at off-grid slews and the bilinear value of the written table there. The bound is 5% of the direct value or 2 ps, whichever is larger.

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| CLK CLK min_pulse_width | rise_constraint | 0.0593 | - | 0.0923 | 0.0923 | +0.00 | 4.61 |
| CLK CLK min_pulse_width | rise_constraint | 0.1500 | - | 0.1404 | 0.1385 | -1.88 | 7.02 |
| CLK CLK min_pulse_width | rise_constraint | 0.2500 | - | 0.1778 | 0.1765 | -1.25 | 8.89 |
| CLK CLK min_pulse_width | rise_constraint | 0.4082 | - | 0.2179 | 0.2154 | -2.50 | 10.89 |
| CLK CLK min_pulse_width | rise_constraint | 0.8897 | - | 0.2885 | 0.2810 | -7.50 | 14.42 |
| CLK CLK min_pulse_width | rise_constraint | 1.8852 | - | 0.3699 | 0.3643 | -5.62 | 18.50 |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): GATE CLK setup_rising, GATE CLK hold_rising, SCE CLK setup_rising, SCE CLK hold_rising.
