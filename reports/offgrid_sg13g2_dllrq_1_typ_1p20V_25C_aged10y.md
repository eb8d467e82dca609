# Constraints between grid points, sg13g2_dllrq_1 typ_1p20V_25C_aged10y

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dllrq_1 -corner typ_1p20V_25C -condition aged10y` on 2026-12-20, commit 893b045, with uncommitted changes in the working tree. Each row is a constraint searched directly at off-grid slews and the bilinear value of the written table there. The bound is 5% of the direct value or 2 ps, whichever is larger.

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| D GATE_N setup_rising | rise_constraint | 0.0593 | 0.0593 | 0.0888 | 0.0901 | +1.25 | 4.44 |
| D GATE_N setup_rising | rise_constraint | 0.1500 | 0.15 | 0.0858 | 0.0852 | -0.63 | 4.29 |
| D GATE_N setup_rising | rise_constraint | 0.2500 | 0.25 | 0.0831 | 0.0831 | -0.00 | 4.15 |
| D GATE_N setup_rising | rise_constraint | 0.4082 | 0.4082 | 0.0824 | 0.0830 | +0.63 | 4.12 |
| D GATE_N setup_rising | rise_constraint | 0.8897 | 0.8897 | 0.0888 | 0.0907 | +1.88 | 4.44 |
| D GATE_N setup_rising | rise_constraint | 1.8852 | 2.1962 | 0.1040 | 0.1015 | -2.50 | 5.20 |
| D GATE_N setup_rising | rise_constraint | 0.0593 | 2.1962 | -0.0706 | -0.0713 | -0.62 | 3.53 |
| D GATE_N setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.2807 | 0.2782 | -2.50 | 14.03 |
| D GATE_N setup_rising | fall_constraint | 0.0593 | 0.0593 | 0.1005 | 0.1036 | +3.13 | 5.02 |
| D GATE_N setup_rising | fall_constraint | 0.1500 | 0.15 | 0.1296 | 0.1290 | -0.62 | 6.48 |
| D GATE_N setup_rising | fall_constraint | 0.2500 | 0.25 | 0.1549 | 0.1549 | +0.00 | 7.75 |
| D GATE_N setup_rising | fall_constraint | 0.4082 | 0.4082 | 0.1882 | 0.1876 | -0.62 | 9.41 |
| D GATE_N setup_rising | fall_constraint | 0.8897 | 0.8897 | 0.2665 | 0.2653 | -1.25 | 13.33 |
| D GATE_N setup_rising | fall_constraint | 1.8852 | 2.1962 | 0.4053 | 0.4040 | -1.25 | 20.26 |
| D GATE_N setup_rising | fall_constraint | 0.0593 | 2.1962 | 0.2940 | 0.2940 | -0.00 | 14.70 |
| D GATE_N setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.3392 | 0.3380 | -1.25 | 16.96 |
| D GATE_N hold_rising | rise_constraint | 0.0593 | 0.0593 | -0.0759 | -0.0772 | -1.25 | 3.80 |
| D GATE_N hold_rising | rise_constraint | 0.1500 | 0.15 | -0.0753 | -0.0753 | +0.00 | 3.76 |
| D GATE_N hold_rising | rise_constraint | 0.2500 | 0.25 | -0.0753 | -0.0747 | +0.63 | 3.77 |
| D GATE_N hold_rising | rise_constraint | 0.4082 | 0.4082 | -0.0757 | -0.0757 | +0.00 | 3.79 |
| D GATE_N hold_rising | rise_constraint | 0.8897 | 0.8897 | -0.0836 | -0.0849 | -1.25 | 4.18 |
| D GATE_N hold_rising | rise_constraint | 1.8852 | 2.1962 | -0.0988 | -0.0957 | +3.13 | 4.94 |
| D GATE_N hold_rising | rise_constraint | 0.0593 | 2.1962 | 0.0806 | 0.0819 | +1.25 | 4.03 |
| D GATE_N hold_rising | rise_constraint | 1.8852 | 0.0593 | -0.2738 | -0.2713 | +2.50 | 13.69 |
| D GATE_N hold_rising | fall_constraint | 0.0593 | 0.0593 | -0.0939 | -0.0958 | -1.88 | 4.69 |
| D GATE_N hold_rising | fall_constraint | 0.1500 | 0.15 | -0.1208 | -0.1196 | +1.25 | 6.04 |
| D GATE_N hold_rising | fall_constraint | 0.2500 | 0.25 | -0.1434 | -0.1428 | +0.63 | 7.17 |
| D GATE_N hold_rising | fall_constraint | 0.4082 | 0.4082 | -0.1718 | -0.1706 | +1.25 | 8.59 |
| D GATE_N hold_rising | fall_constraint | 0.8897 | 0.8897 | -0.2368 | -0.2337 | +3.13 | 11.84 |
| D GATE_N hold_rising | fall_constraint | 1.8852 | 2.1962 | -0.3481 | -0.3444 | +3.75 | 17.41 |
| D GATE_N hold_rising | fall_constraint | 0.0593 | 2.1962 | -0.1196 | -0.1183 | +1.25 | 5.98 |
| D GATE_N hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.3349 | -0.3330 | +1.88 | 16.75 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1021 | 0.1033 | +1.25 | 5.10 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.1572 | 0.1547 | -2.50 | 7.86 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.1971 | 0.1958 | -1.25 | 9.85 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.2423 | 0.2398 | -2.50 | 12.11 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.8897 | - | 0.3289 | 0.3202 | -8.75 | 16.45 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.4295 | 0.4239 | -5.62 | 21.48 |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): RESET_B GATE_N recovery_rising, GATE_N GATE_N min_pulse_width, RESET_B GATE_N removal_rising.
