# Constraints between grid points, sg13g2_dllrq_1 typ_1p20V_25C

Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell sg13g2_dllrq_1 -corner typ_1p20V_25C -condition fresh` on 2026-12-20, commit 893b045, with uncommitted changes in the working tree. Each row is a constraint searched directly at off-grid slews and the bilinear value of the written table there. The bound is 5% of the direct value or 2 ps, whichever is larger.

| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| D GATE_N setup_rising | rise_constraint | 0.0593 | 0.0593 | 0.0849 | 0.0855 | +0.62 | 4.24 |
| D GATE_N setup_rising | rise_constraint | 0.1500 | 0.15 | 0.0809 | 0.0809 | +0.00 | 4.04 |
| D GATE_N setup_rising | rise_constraint | 0.2500 | 0.25 | 0.0792 | 0.0792 | +0.00 | 3.96 |
| D GATE_N setup_rising | rise_constraint | 0.4082 | 0.4082 | 0.0787 | 0.0793 | +0.62 | 3.94 |
| D GATE_N setup_rising | rise_constraint | 0.8897 | 0.8897 | 0.0857 | 0.0875 | +1.88 | 4.28 |
| D GATE_N setup_rising | rise_constraint | 1.8852 | 2.1962 | 0.0967 | 0.0942 | -2.50 | 4.84 |
| D GATE_N setup_rising | rise_constraint | 0.0593 | 2.1962 | -0.0999 | -0.1005 | -0.62 | 4.99 |
| D GATE_N setup_rising | rise_constraint | 1.8852 | 0.0593 | 0.2980 | 0.2962 | -1.87 | 14.90 |
| D GATE_N setup_rising | fall_constraint | 0.0593 | 0.0593 | 0.0970 | 0.0989 | +1.88 | 4.85 |
| D GATE_N setup_rising | fall_constraint | 0.1500 | 0.15 | 0.1211 | 0.1205 | -0.62 | 6.06 |
| D GATE_N setup_rising | fall_constraint | 0.2500 | 0.25 | 0.1412 | 0.1412 | +0.00 | 7.06 |
| D GATE_N setup_rising | fall_constraint | 0.4082 | 0.4082 | 0.1673 | 0.1667 | -0.63 | 8.36 |
| D GATE_N setup_rising | fall_constraint | 0.8897 | 0.8897 | 0.2247 | 0.2235 | -1.25 | 11.24 |
| D GATE_N setup_rising | fall_constraint | 1.8852 | 2.1962 | 0.3176 | 0.3170 | -0.63 | 15.88 |
| D GATE_N setup_rising | fall_constraint | 0.0593 | 2.1962 | 0.2569 | 0.2575 | +0.63 | 12.84 |
| D GATE_N setup_rising | fall_constraint | 1.8852 | 0.0593 | 0.2792 | 0.2780 | -1.25 | 13.96 |
| D GATE_N hold_rising | rise_constraint | 0.0593 | 0.0593 | -0.0728 | -0.0734 | -0.62 | 3.64 |
| D GATE_N hold_rising | rise_constraint | 0.1500 | 0.15 | -0.0718 | -0.0718 | +0.00 | 3.59 |
| D GATE_N hold_rising | rise_constraint | 0.2500 | 0.25 | -0.0719 | -0.0712 | +0.63 | 3.59 |
| D GATE_N hold_rising | rise_constraint | 0.4082 | 0.4082 | -0.0723 | -0.0729 | -0.62 | 3.61 |
| D GATE_N hold_rising | rise_constraint | 0.8897 | 0.8897 | -0.0811 | -0.0824 | -1.25 | 4.06 |
| D GATE_N hold_rising | rise_constraint | 1.8852 | 2.1962 | -0.0920 | -0.0895 | +2.50 | 4.60 |
| D GATE_N hold_rising | rise_constraint | 0.0593 | 2.1962 | 0.1096 | 0.1102 | +0.62 | 5.48 |
| D GATE_N hold_rising | rise_constraint | 1.8852 | 0.0593 | -0.2927 | -0.2902 | +2.50 | 14.63 |
| D GATE_N hold_rising | fall_constraint | 0.0593 | 0.0593 | -0.0905 | -0.0917 | -1.25 | 4.52 |
| D GATE_N hold_rising | fall_constraint | 0.1500 | 0.15 | -0.1126 | -0.1113 | +1.25 | 5.63 |
| D GATE_N hold_rising | fall_constraint | 0.2500 | 0.25 | -0.1299 | -0.1292 | +0.62 | 6.49 |
| D GATE_N hold_rising | fall_constraint | 0.4082 | 0.4082 | -0.1505 | -0.1492 | +1.25 | 7.52 |
| D GATE_N hold_rising | fall_constraint | 0.8897 | 0.8897 | -0.1932 | -0.1895 | +3.75 | 9.66 |
| D GATE_N hold_rising | fall_constraint | 1.8852 | 2.1962 | -0.2528 | -0.2491 | +3.75 | 12.64 |
| D GATE_N hold_rising | fall_constraint | 0.0593 | 2.1962 | -0.0816 | -0.0797 | +1.88 | 4.08 |
| D GATE_N hold_rising | fall_constraint | 1.8852 | 0.0593 | -0.2746 | -0.2727 | +1.87 | 13.73 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.0593 | - | 0.1022 | 0.1035 | +1.25 | 5.11 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.1500 | - | 0.1570 | 0.1545 | -2.50 | 7.85 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.2500 | - | 0.1968 | 0.1955 | -1.25 | 9.84 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.4082 | - | 0.2420 | 0.2395 | -2.50 | 12.10 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 0.8897 | - | 0.3283 | 0.3201 | -8.13 | 16.41 |
| RESET_B RESET_B min_pulse_width | fall_constraint | 1.8852 | - | 0.4347 | 0.4285 | -6.25 | 21.74 |

Withheld from the written library and not searched here, with the error measured when they were withheld (the cell description gives it in full): RESET_B GATE_N recovery_rising, GATE_N GATE_N min_pulse_width, RESET_B GATE_N removal_rising.
