# Constraints between grid points, sg13g2_slgcp_1 typ_1p20V_25C

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_slgcp_1 -corner typ_1p20V_25C -condition fresh` on 2026-12-20, commit 893b045, with uncommitted changes in the working tree. Each row is a constraint searched directly at off-grid slews and the bilinear value of the written table there. The bound is 5% of the direct value or 2 ps, whichever is larger.

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| CLK CLK min_pulse_width | rise_constraint | 0.0593 | - | 0.0918 | 0.0912 | -0.63 | 4.59 |
| CLK CLK min_pulse_width | rise_constraint | 0.1500 | - | 0.1396 | 0.1371 | -2.50 | 6.98 |
| CLK CLK min_pulse_width | rise_constraint | 0.2500 | - | 0.1770 | 0.1757 | -1.25 | 8.85 |
| CLK CLK min_pulse_width | rise_constraint | 0.4082 | - | 0.2193 | 0.2168 | -2.50 | 10.96 |
| CLK CLK min_pulse_width | rise_constraint | 0.8897 | - | 0.3028 | 0.2978 | -5.00 | 15.14 |
| CLK CLK min_pulse_width | rise_constraint | 1.8852 | - | 0.4244 | 0.4188 | -5.63 | 21.22 |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): GATE CLK setup_rising, GATE CLK hold_rising, SCE CLK setup_rising, SCE CLK hold_rising.
