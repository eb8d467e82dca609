# Constraint values against time step and resolution, typ_1p20V_25C fresh

Written by scripts/convergence.tcl from the run `tclsh scripts/convergence.tcl -point N, for N = 0 to 17, six at once` (2026-12-21, commit bcaf555). Each value (ps) was searched in a session of its own, from a seed found at 5 steps per edge and 1 ps. The moves are the later value less the earlier one.

| cell | arc | table | slews (ns) | kind | 5 per edge, 0.02 ps | 10 per edge, 0.02 ps | 20 per edge, 0.02 ps | 5 per edge, 1 ps | 5 per edge, 0.1 ps | step 5 to 10 | step 10 to 20 | 1 to 0.1 ps | 0.1 to 0.02 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | D CLK hold_rising | fall_constraint | 0.703 / 1.885 | DR22 miss | -17.990 | -17.661 | -17.568 | -17.552 | -17.990 | +0.328 | +0.094 | -0.438 | +0.000 |
| sg13g2_sdfbbp_1 | D CLK setup_rising | fall_constraint | 0.0593 / 0.703 | DR22 miss | 27.047 | 27.187 | 27.219 | 27.437 | 27.062 | +0.141 | +0.031 | -0.375 | -0.016 |
| sg13g2_dllrq_1 | D GATE_N setup_rising | rise_constraint | 0.1 / 0.703 | DR22 miss | -17.521 | -17.865 | -17.974 | -16.771 | -17.521 | -0.344 | -0.109 | -0.750 | +0.000 |
| sg13g2_dfrbp_1 | D CLK setup_rising | fall_constraint | 0.2 / 0.703 | DR22 miss | 43.359 | 43.297 | 43.297 | 43.406 | 43.406 | -0.062 | +0.000 | +0.000 | -0.047 |
| sg13g2_dfrbp_1 | D CLK setup_rising | rise_constraint | 2.5074 / 2.5074 | flip-flop setup | 320.828 | 320.984 | 321.016 | 321.187 | 320.875 | +0.156 | +0.031 | -0.312 | -0.047 |
| sg13g2_dfrbp_1 | D CLK setup_rising | fall_constraint | 2.5074 / 2.5074 | flip-flop setup | 339.406 | 339.484 | 339.516 | 339.937 | 339.437 | +0.078 | +0.031 | -0.500 | -0.031 |
| sg13g2_dfrbp_1 | D CLK hold_rising | rise_constraint | 2.5074 / 2.5074 | flip-flop hold | -262.406 | -262.109 | -262.031 | -262.406 | -262.406 | +0.297 | +0.078 | +0.000 | +0.000 |
| sg13g2_dfrbp_1 | D CLK hold_rising | fall_constraint | 2.5074 / 2.5074 | flip-flop hold | -233.734 | -233.187 | -233.094 | -233.500 | -233.687 | +0.547 | +0.094 | -0.188 | -0.047 |
| sg13g2_dfrbp_1 | RESET_B CLK recovery_rising | rise_constraint | 2.5074 / 2.5074 | recovery | 391.750 | 391.859 | 391.875 | 392.281 | 391.781 | +0.109 | +0.016 | -0.500 | -0.031 |
| sg13g2_dfrbp_1 | RESET_B CLK removal_rising | rise_constraint | 2.5074 / 2.5074 | removal | -382.375 | -382.375 | -382.391 | -381.938 | -382.375 | +0.000 | -0.016 | -0.437 | +0.000 |
| sg13g2_sdfbbp_1 | SET_B RESET_B non_seq_setup_rising | rise_constraint | 2.5074 / 2.5074 | non-sequential setup | 377.594 | 377.531 | 377.516 | 378.219 | 377.594 | -0.062 | -0.016 | -0.625 | +0.000 |
| sg13g2_sdfbbp_1 | SET_B RESET_B non_seq_hold_rising | rise_constraint | 2.5074 / 2.5074 | non-sequential hold | -241.859 | -241.609 | -241.547 | -241.312 | -241.812 | +0.250 | +0.063 | -0.500 | -0.047 |
| sg13g2_dlhq_1 | D GATE setup_falling | fall_constraint | 2.5074 / 2.5074 | latch setup | -22.750 | -22.844 | -22.859 | -22.562 | -22.750 | -0.094 | -0.016 | -0.188 | +0.000 |
| sg13g2_dlhq_1 | D GATE hold_falling | fall_constraint | 2.5074 / 2.5074 | latch hold | 27.375 | 27.469 | 27.500 | 27.437 | 27.375 | +0.094 | +0.031 | -0.062 | +0.000 |
| sg13g2_slgcp_1 | GATE CLK setup_rising | rise_constraint | 2.5074 / 2.5074 | clock-gate setup | 431.016 | 430.187 | 430.016 | 431.344 | 431.031 | -0.828 | -0.172 | -0.312 | -0.016 |
| sg13g2_slgcp_1 | GATE CLK hold_rising | rise_constraint | 2.5074 / 2.5074 | clock-gate hold | -339.000 | -338.047 | -337.891 | -338.969 | -338.969 | +0.953 | +0.156 | +0.000 | -0.031 |
| sg13g2_dfrbp_1 | CLK CLK min_pulse_width | rise_constraint | 2.5074 | clock pulse width | 615.734 | 615.953 | 616.000 | 616.500 | 615.750 | +0.219 | +0.047 | -0.750 | -0.016 |
| sg13g2_dfrbp_1 | RESET_B RESET_B min_pulse_width | fall_constraint | 2.5074 | clear pulse width | 868.250 | 868.609 | 868.656 | 868.844 | 868.281 | +0.359 | +0.047 | -0.562 | -0.031 |
