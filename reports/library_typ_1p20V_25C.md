# Library undac_typ_1p20V_25C, fresh and aged10y

Written by scripts/library_report.tcl. Run: `make library CORNER=typ_1p20V_25C` on 2026-12-21, commit dbeb4f1.

The library holds sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1, sg13g2_slgcp_1 at typ_1p20V_25C (1.20 V, 25 C), in one Liberty file for each condition. Every table value comes from the project's ngspice characterisation sessions, one session per cell and condition.

## 1. Conditions

The fresh netlists carry no threshold shift. In the aged10y netlists the threshold of every pMOS is raised by its mean NBTI shift, which follows from its stress duty at the state probabilities stored with the cell's results. The mission of the aged10y condition is given below.

| quantity | value |
|---|---|
| years | 10 |
| stress supply | 1.20 V |
| stress temperature | 125 C |

The model parameters in force for the aged10y sessions are listed below. A and B are the package's example values (A 800 um^-2, B 300 um^-2), which are illustrative and not fitted to SG13G2 silicon.

| symbol | unit | value | meaning |
|---|---|---|---|
| A | um^-2 | 800 | density of traps charged at the start of stress |
| B | um^-2 | 300 | trap density per e-fold of capture time |
| tc_min | s | 1e-6 | capture time window at T0, lower end |
| tc_max | s | 1e12 | capture time window at T0, upper end |
| te_min | s | 1e-3 | emission time window, lower end |
| te_max | s | 1e15 | emission time window, upper end |
| Ea | eV | 0.10 | capture activation energy |
| Ew | eV | 0.20 | width of the U-shaped density |
| Eg | eV | 1.12 | band gap |
| EF_s0 | eV | 0.15 | Fermi level in stress at V0, above the valence band edge |
| EF_r | eV | 0.90 | Fermi level in relaxation |
| beta | eV/V | 0.20 | Fermi level shift per volt of stress supply |
| V0 | V | 1.20 | reference stress supply |

## 2. Cells

Each cell and condition of the library is listed below. The kit median error is the median of |own - kit| / kit over the cell's delay and slew entries (cell_rise, cell_fall, rise_transition, fall_transition) that sign-off compared with the kit's tables of the same arc. The aged10y view is unlike the kit by design, because every pMOS threshold is raised, so sign-off does not compare it. The worst error is that of the delay or slew item of sign-off's arcs check which uses the largest share of its bound (5% or 2 ps, whichever is larger), given as the table value less ngspice.

The runs and core minutes are sums over the units stored in the session's run folder, so a resumed session counts the work of its earlier runs. A unit run again because its inputs changed counts its last run only. Each session is one ngspice process on one core, so its minutes are core minutes. The verdict is that of the whole sign-off run over both libraries.

| cell | condition | kit median error | worst delay or slew error | arc | ngspice runs | core minutes | sign-off |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | fresh | 1.80 % | +8.57 ps (+3.28 %) | delay/RESET_B-Q/fall | 3304 | 31.0 | PASS |
| sg13g2_dfrbp_1 | aged10y | not compared | +10.50 ps (+3.73 %) | delay/CLK-Q/rise | 2612 | 29.5 | PASS |
| sg13g2_dfrbp_2 | fresh | 2.94 % | +11.93 ps (+3.91 %) | delay/CLK-Q/fall | 3307 | 31.4 | PASS |
| sg13g2_dfrbp_2 | aged10y | not compared | +22.32 ps (+4.70 %) | delay/CLK-Q/rise | 2637 | 26.5 | PASS |
| sg13g2_dlhq_1 | fresh | 1.86 % | -7.65 ps (-2.49 %) | delay/D-Q/fall/between | 1967 | 10.5 | PASS |
| sg13g2_dlhq_1 | aged10y | not compared | -4.32 ps (-1.09 %) | delay/D-Q/fall | 1601 | 8.9 | PASS |
| sg13g2_dllrq_1 | fresh | 1.63 % | -7.98 ps (-1.82 %) | delay/D-Q/fall/between | 3426 | 17.5 | PASS |
| sg13g2_dllrq_1 | aged10y | not compared | -5.43 ps (-1.76 %) | delay/D-Q/fall/between | 2821 | 14.9 | PASS |
| sg13g2_sdfbbp_1 | fresh | 2.69 % | -1.04 ps (-2.51 %) | slew/CLK-Q_N@SCE/fall/between | 9995 | 129.9 | PASS |
| sg13g2_sdfbbp_1 | aged10y | not compared | +11.41 ps (+2.73 %) | delay/CLK-Q@SCE/rise | 8281 | 114.2 | PASS |
| sg13g2_slgcp_1 | fresh | 1.19 % | -2.93 ps (-0.73 %) | delay/CLK-GCLK/fall/between | 3317 | 16.6 | PASS |
| sg13g2_slgcp_1 | aged10y | not compared | -11.06 ps (-2.28 %) | delay/CLK-GCLK/fall/between | 2674 | 12.5 | PASS |

The arcs below are run in the sessions but withheld from the written library, because their tables miss a bound; each is listed with its error as its cell's description gives it.

- sg13g2_dfrbp_1 D CLK hold_rising: fall_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.703 ns D slew and 1.885 ns CLK slew (fresh, 2 of 126 cells beyond it); fall_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.4082 ns D slew and 1.885 ns CLK slew (aged10y, 2 of 126 cells beyond it)
- sg13g2_dfrbp_1 D CLK setup_rising: fall_constraint 2.50 ps above the direct search against a 2.17 ps bound at 0.2 ns D slew and 0.703 ns CLK slew (fresh, 1 of 126 cells beyond it); within the bound at every cell (aged10y)
- sg13g2_dfrbp_2 D CLK hold_rising: fall_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.703 ns D slew and 1.885 ns CLK slew (fresh, 1 of 126 cells beyond it); within the bound at every cell (aged10y)
- sg13g2_dlhq_1 D GATE hold_falling: fall_constraint 3.75 ps above the direct search against a 2.00 ps bound at 1.8852 ns D slew and 1.263 ns GATE slew (fresh, 3 of 126 cells beyond it); fall_constraint 3.75 ps above the direct search against a 2.00 ps bound at 1.8852 ns D slew and 1.885 ns GATE slew (aged10y, 3 of 126 cells beyond it)
- sg13g2_dlhq_1 D GATE setup_falling: fall_constraint 3.12 ps below the direct search against a 2.00 ps bound at 1.8852 ns D slew and 1.885 ns GATE slew (fresh, 2 of 126 cells beyond it); fall_constraint 3.12 ps below the direct search against a 2.68 ps bound at 1.8852 ns D slew and 2.5074 ns GATE slew (aged10y, 5 of 126 cells beyond it)
- sg13g2_dllrq_1 D GATE_N setup_rising: rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.1 ns D slew and 0.703 ns GATE_N slew (fresh, 1 of 126 cells beyond it); rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.1 ns D slew and 0.703 ns GATE_N slew (aged10y, 3 of 126 cells beyond it)
- sg13g2_dllrq_1 GATE_N GATE_N min_pulse_width: fall_constraint 8.12 ps above the direct search against a 5.27 ps bound at 0.0593 ns (fresh, 1 of 7 cells beyond it); fall_constraint 9.37 ps above the direct search against a 5.57 ps bound at 0.0593 ns (aged10y, 1 of 7 cells beyond it)
- sg13g2_dllrq_1 RESET_B GATE_N recovery_rising: rise_constraint 3.13 ps above the direct search against a 2.00 ps bound at 0.0593 ns RESET_B slew and 0.0389 ns GATE_N slew (fresh, 2 of 63 cells beyond it); rise_constraint 3.75 ps above the direct search against a 2.00 ps bound at 0.0593 ns RESET_B slew and 0.0389 ns GATE_N slew (aged10y, 1 of 63 cells beyond it)
- sg13g2_dllrq_1 RESET_B GATE_N removal_rising: rise_constraint 3.13 ps above the direct search against a 2.00 ps bound at 1.8852 ns RESET_B slew and 0.5164 ns GATE_N slew (fresh, 4 of 63 cells beyond it); rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.0593 ns RESET_B slew and 0.0186 ns GATE_N slew (aged10y, 1 of 63 cells beyond it) Sign-off's arcs check also failed this arc's aged10y table on the index before this one, with Q still moving its full swing in sign-off's run at 18.6 ps GATE_N and 1263 ps RESET_B slew, which was not run again on this index
- sg13g2_sdfbbp_1 CLK CLK min_pulse_width: rise_constraint 8.75 ps above the direct search against a 5.17 ps bound at 0.0593 ns (fresh, 1 of 14 cells beyond it); rise_constraint 8.75 ps above the direct search against a 5.35 ps bound at 0.0593 ns (aged10y, 1 of 14 cells beyond it)
- sg13g2_sdfbbp_1 D CLK setup_rising: fall_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.0593 ns D slew and 0.703 ns CLK slew (fresh, 1 of 126 cells beyond it); fall_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.0593 ns D slew and 1.574 ns CLK slew (aged10y, 3 of 126 cells beyond it)
- sg13g2_sdfbbp_1 RESET_B CLK recovery_rising: rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.1 ns RESET_B slew and 0.703 ns CLK slew (fresh, 1 of 63 cells beyond it); within the bound at every cell (aged10y)
- sg13g2_sdfbbp_1 RESET_B CLK removal_rising: rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.703 ns RESET_B slew and 1.263 ns CLK slew (fresh, 3 of 63 cells beyond it); rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.703 ns RESET_B slew and 2.5074 ns CLK slew (aged10y, 1 of 63 cells beyond it)
- sg13g2_sdfbbp_1 SCD CLK setup_rising: within the bound at every cell (fresh); fall_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.0186 ns SCD slew and 1.574 ns CLK slew (aged10y, 2 of 126 cells beyond it)
- sg13g2_sdfbbp_1 SCE CLK hold_rising: fall_constraint 16.87 ps above the direct search against a 12.26 ps bound at 1.8852 ns SCE slew and 0.8897 ns CLK slew (fresh, 3 of 126 cells beyond it); rise_constraint 4.37 ps above the direct search against a 3.50 ps bound at 1.8852 ns SCE slew and 2.5074 ns CLK slew (aged10y, 3 of 126 cells beyond it)
- sg13g2_sdfbbp_1 SCE CLK setup_rising: rise_constraint 7.50 ps above the direct search against a 2.62 ps bound at 0.0186 ns SCE slew and 0.703 ns CLK slew (fresh, 1 of 126 cells beyond it); rise_constraint 7.50 ps above the direct search against a 4.79 ps bound at 0.1 ns SCE slew and 0.703 ns CLK slew (aged10y, 1 of 126 cells beyond it)
- sg13g2_sdfbbp_1 SET_B CLK recovery_rising: rise_constraint 21.25 ps above the direct search against a 9.46 ps bound at 1.8852 ns SET_B slew and 2.1962 ns CLK slew (fresh, 6 of 63 cells beyond it); rise_constraint 23.12 ps above the direct search against a 11.43 ps bound at 1.8852 ns SET_B slew and 2.1962 ns CLK slew (aged10y, 7 of 63 cells beyond it)
- sg13g2_sdfbbp_1 SET_B CLK removal_rising: rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 1.8852 ns SET_B slew and 0.8897 ns CLK slew (fresh, 3 of 63 cells beyond it); within the bound at every cell (aged10y)
- sg13g2_slgcp_1 GATE CLK hold_rising: rise_constraint 3.12 ps below the direct search against a 2.00 ps bound at 0.0593 ns GATE slew and 1.885 ns CLK slew (fresh, 1 of 126 cells beyond it); within the bound at every cell (aged10y)
- sg13g2_slgcp_1 GATE CLK setup_rising: fall_constraint 6.25 ps above the direct search against a 2.57 ps bound at 0.0593 ns GATE slew and 1.574 ns CLK slew (fresh, 5 of 126 cells beyond it); fall_constraint 7.50 ps above the direct search against a 2.00 ps bound at 0.0593 ns GATE slew and 2.1962 ns CLK slew (aged10y, 5 of 126 cells beyond it)
- sg13g2_slgcp_1 SCE CLK setup_rising: fall_constraint 5.62 ps above the direct search against a 2.10 ps bound at 0.0593 ns SCE slew and 1.574 ns CLK slew (fresh, 3 of 126 cells beyond it); fall_constraint 6.25 ps above the direct search against a 2.00 ps bound at 0.0593 ns SCE slew and 2.1962 ns CLK slew (aged10y, 5 of 126 cells beyond it)

## 3. Where the runs go

The runs and core minutes of each session are split below by the kind of unit that the cell's description plans: delay arcs, constraint arcs (setup, hold, recovery, removal and the checks between asynchronous pins), pulse widths, and the rest (pin capacitance and passive energy, leakage, and the levels read at the start of a session). The costliest unit of each kind is named with its runs. Units stored in the folder that the description no longer plans are not counted here; where the totals of section 2 differ, such units are there.

| cell | condition | delay | constraint | pulse | other | costliest constraint unit |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | fresh | 555 runs, 7.2 min | 2382 runs, 20.9 min | 334 runs, 2.7 min | 33 runs, 0.2 min | D CLK hold_rising (865 runs) |
| sg13g2_dfrbp_1 | aged10y | 562 runs, 9.3 min | 1813 runs, 17.8 min | 204 runs, 2.2 min | 33 runs, 0.3 min | D CLK setup_rising (619 runs) |
| sg13g2_dfrbp_2 | fresh | 576 runs, 8.3 min | 2372 runs, 20.5 min | 326 runs, 2.3 min | 33 runs, 0.2 min | D CLK hold_rising (860 runs) |
| sg13g2_dfrbp_2 | aged10y | 580 runs, 10.0 min | 1826 runs, 14.6 min | 198 runs, 1.7 min | 33 runs, 0.2 min | D CLK hold_rising (616 runs) |
| sg13g2_dlhq_1 | fresh | 212 runs, 1.5 min | 1651 runs, 8.6 min | 84 runs, 0.3 min | 20 runs, 0.1 min | D GATE setup_falling (1022 runs) |
| sg13g2_dlhq_1 | aged10y | 213 runs, 1.6 min | 1316 runs, 7.0 min | 52 runs, 0.2 min | 20 runs, 0.1 min | D GATE setup_falling (752 runs) |
| sg13g2_dllrq_1 | fresh | 513 runs, 3.3 min | 2720 runs, 13.4 min | 162 runs, 0.7 min | 31 runs, 0.1 min | D GATE_N setup_rising (1012 runs) |
| sg13g2_dllrq_1 | aged10y | 510 runs, 3.6 min | 2173 runs, 10.8 min | 107 runs, 0.4 min | 31 runs, 0.1 min | D GATE_N setup_rising (776 runs) |
| sg13g2_sdfbbp_1 | fresh | 1223 runs, 24.6 min | 8216 runs, 99.5 min | 501 runs, 5.3 min | 55 runs, 0.6 min | SCE CLK setup_rising (1443 runs) |
| sg13g2_sdfbbp_1 | aged10y | 1228 runs, 25.2 min | 6706 runs, 83.7 min | 292 runs, 4.8 min | 55 runs, 0.5 min | SCE CLK setup_rising (1262 runs) |
| sg13g2_slgcp_1 | fresh | 105 runs, 0.7 min | 3091 runs, 15.3 min | 85 runs, 0.3 min | 36 runs, 0.2 min | GATE CLK setup_rising (789 runs) |
| sg13g2_slgcp_1 | aged10y | 105 runs, 0.9 min | 2482 runs, 11.3 min | 51 runs, 0.2 min | 36 runs, 0.1 min | SCE CLK setup_rising (636 runs) |

## 4. Between grid points

Every cell of each setup, hold, recovery and removal table, and every interval of each pulse-width table, is checked directly between grid points by scripts/offgrid.tcl on the results of this run: two runs at the ends of the bound around the table value decide a cell, and the diagonal cells, the two far corner cells, each pulse interval and each cell whose two runs fail are searched in full. Withheld arcs are not checked. The worst is the full search that uses the largest share of its bound (5% of the direct value or 2 ps), as table less direct value. The runs and core minutes are those of the check's own ngspice processes. reports/offgrid_CELL_VIEW.md gives each table.

| cell | condition | cells checked | searched in full | beyond the bound | worst error | table | runs | core minutes |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | fresh | 147 | 39 | 0 | +5.15 ps against 5.97 ps | CLK CLK min_pulse_width rise_constraint | 555 | 4.1 |
| sg13g2_dfrbp_1 | aged10y | 147 | 39 | 0 | +6.08 ps against 7.05 ps | CLK CLK min_pulse_width fall_constraint | 558 | 4.3 |
| sg13g2_dfrbp_2 | fresh | 273 | 62 | 0 | +1.88 ps against 2.00 ps | D CLK setup_rising fall_constraint | 966 | 7.8 |
| sg13g2_dfrbp_2 | aged10y | 273 | 60 | 0 | +1.87 ps against 2.00 ps | D CLK setup_rising fall_constraint | 960 | 7.6 |
| sg13g2_dlhq_1 | fresh | 7 | 7 | 0 | +3.96 ps against 4.59 ps | GATE GATE min_pulse_width rise_constraint | 57 | 0.2 |
| sg13g2_dlhq_1 | aged10y | 7 | 7 | 0 | +4.37 ps against 4.64 ps | GATE GATE min_pulse_width rise_constraint | 60 | 0.2 |
| sg13g2_dllrq_1 | fresh | 133 | 25 | 0 | +3.38 ps against 5.16 ps | D GATE_N hold_rising rise_constraint | 420 | 2.1 |
| sg13g2_dllrq_1 | aged10y | 133 | 26 | 0 | +1.88 ps against 2.00 ps | D GATE_N hold_rising rise_constraint | 438 | 2.2 |
| sg13g2_sdfbbp_1 | fresh | 392 | 71 | 0 | +2.50 ps against 2.52 ps | D CLK hold_rising fall_constraint | 1367 | 23.6 |
| sg13g2_sdfbbp_1 | aged10y | 392 | 70 | 0 | +1.88 ps against 2.00 ps | SCD CLK hold_rising fall_constraint | 1364 | 23.4 |
| sg13g2_slgcp_1 | fresh | 133 | 26 | 0 | +1.87 ps against 2.00 ps | SCE CLK hold_rising fall_constraint | 415 | 2.1 |
| sg13g2_slgcp_1 | aged10y | 133 | 25 | 0 | +6.99 ps against 16.75 ps | SCE CLK hold_rising rise_constraint | 412 | 2.0 |

## 5. Kit median of the corner

Over the delay and slew entries of every cell, the kit median error at typ_1p20V_25C is 2.22 %, and sign-off reports 2.22 % as kit_median_error_typ_1p20V_25C_plain_pct. The first is computed by this report from the reference table that sign-off writes, the second inside sign-off, and the report is not written when they differ by more than 0.05 percentage points. The sign-off figures are those of `signoff run signoff/undac_typ_1p20V_25C.toml` in this run.
