# Constraint values against time step and resolution, typ_1p20V_25C fresh

Written by scripts/convergence.tcl from the run `make convergence (points searched at commit 0349f30, three at once)` (2026-12-21, commit 4efbdac). Each value (ps) was searched in a session of its own, from a seed found at the step rule and 1 ps. The step rule takes a fifth of the fastest input ramp or output edge outside a run's window and a tenth inside it (a twentieth for a run judged by a level and for a pulse), and a factor of 2 halves both. The moves are the later value less the earlier one, and the runs include the reference runs of the point.

| cell | arc | table | slews (ns) | kind | rule, 0.025 ps | steps times 2, 0.025 ps | rule, 0.05 ps | steps times 1 to 2 | 0.05 to 0.025 ps | runs at the rule, 0.05 ps |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | D CLK hold_rising | fall_constraint | 0.703 / 1.885 | DR22 miss | -17.627 | -17.570 | -17.629 | +0.057 | +0.001 | 7 |
| sg13g2_sdfbbp_1 | D CLK setup_rising | fall_constraint | 0.0593 / 0.703 | DR22 miss | 27.130 | 27.193 | 27.132 | +0.062 | -0.002 | 7 |
| sg13g2_dllrq_1 | D GATE_N setup_rising | rise_constraint | 0.1 / 0.703 | DR22 miss | -17.971 | -18.014 | -17.971 | -0.043 | +0.000 | 8 |
| sg13g2_dfrbp_1 | D CLK setup_rising | fall_constraint | 0.2 / 0.703 | DR22 miss | 43.282 | 43.291 | 43.281 | +0.009 | +0.000 | 7 |
| sg13g2_dfrbp_1 | D CLK setup_rising | rise_constraint | 2.5074 / 2.5074 | flip-flop setup | 321.009 | 321.025 | 321.009 | +0.017 | -0.000 | 9 |
| sg13g2_dfrbp_1 | D CLK setup_rising | fall_constraint | 2.5074 / 2.5074 | flip-flop setup | 339.487 | 339.512 | 339.486 | +0.024 | +0.001 | 7 |
| sg13g2_dfrbp_1 | D CLK hold_rising | rise_constraint | 2.5074 / 2.5074 | flip-flop hold | -262.071 | -262.035 | -262.069 | +0.035 | -0.001 | 7 |
| sg13g2_dfrbp_1 | D CLK hold_rising | fall_constraint | 2.5074 / 2.5074 | flip-flop hold | -233.147 | -233.079 | -233.149 | +0.068 | +0.002 | 7 |
| sg13g2_dfrbp_1 | RESET_B CLK recovery_rising | rise_constraint | 2.5074 / 2.5074 | recovery | 391.864 | 391.876 | 391.863 | +0.012 | +0.000 | 9 |
| sg13g2_dfrbp_1 | RESET_B CLK removal_rising | rise_constraint | 2.5074 / 2.5074 | removal | -382.398 | -382.398 | -382.406 | +0.000 | +0.008 | 11 |
| sg13g2_sdfbbp_1 | SET_B RESET_B non_seq_setup_rising | rise_constraint | 2.5074 / 2.5074 | non-sequential setup | 377.508 | 377.508 | 377.500 | +0.000 | +0.008 | 11 |
| sg13g2_sdfbbp_1 | SET_B RESET_B non_seq_hold_rising | rise_constraint | 2.5074 / 2.5074 | non-sequential hold | -241.539 | -241.539 | -241.531 | +0.000 | -0.008 | 11 |
| sg13g2_dlhq_1 | D GATE setup_falling | fall_constraint | 2.5074 / 2.5074 | latch setup | -22.874 | -22.874 | -22.872 | -0.001 | -0.002 | 7 |
| sg13g2_dlhq_1 | D GATE hold_falling | fall_constraint | 2.5074 / 2.5074 | latch hold | 27.508 | 27.508 | 27.500 | +0.000 | +0.008 | 11 |
| sg13g2_slgcp_1 | GATE CLK setup_rising | rise_constraint | 2.5074 / 2.5074 | clock-gate setup | 429.953 | 429.957 | 429.954 | +0.004 | -0.001 | 6 |
| sg13g2_slgcp_1 | GATE CLK hold_rising | rise_constraint | 2.5074 / 2.5074 | clock-gate hold | -337.805 | -337.836 | -337.813 | -0.031 | +0.008 | 11 |
| sg13g2_dfrbp_1 | CLK CLK min_pulse_width | rise_constraint | 2.5074 | clock pulse width | 616.014 | 616.026 | 616.014 | +0.012 | -0.000 | 7 |
| sg13g2_dfrbp_1 | RESET_B RESET_B min_pulse_width | fall_constraint | 2.5074 | clear pulse width | 868.663 | 868.678 | 868.664 | +0.015 | -0.001 | 22 |

Largest move: 0.068 ps, sg13g2_dfrbp_1 D CLK hold_rising fall_constraint at 2.5074 / 2.5074, against a limit of 0.1 ps.
