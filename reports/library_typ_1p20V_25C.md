# Library undac_typ_1p20V_25C, fresh and aged10y

Written by scripts/library_report.tcl. Run: `make library CORNER=typ_1p20V_25C (sessions and off-grid search at commit 893b045; library written and signed off with netlists written afresh at commit 96020c6)` on 2026-12-20, commit 96020c6.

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
| sg13g2_dfrbp_1 | fresh | 1.80 % | +8.57 ps (+3.28 %) | delay/RESET_B-Q/fall | 2750 | 27.7 | PASS |
| sg13g2_dfrbp_1 | aged10y | not compared | +10.50 ps (+3.73 %) | delay/CLK-Q/rise | 2115 | 23.7 | PASS |
| sg13g2_dfrbp_2 | fresh | 2.94 % | +11.93 ps (+3.91 %) | delay/CLK-Q/fall | 2764 | 28.2 | PASS |
| sg13g2_dfrbp_2 | aged10y | not compared | +22.32 ps (+4.70 %) | delay/CLK-Q/rise | 2141 | 22.4 | PASS |
| sg13g2_dlhq_1 | fresh | 1.86 % | -7.65 ps (-2.49 %) | delay/D-Q/fall/between | 1589 | 9.2 | PASS |
| sg13g2_dlhq_1 | aged10y | not compared | -4.32 ps (-1.09 %) | delay/D-Q/fall | 1260 | 7.7 | PASS |
| sg13g2_dllrq_1 | fresh | 1.63 % | -7.98 ps (-1.82 %) | delay/D-Q/fall/between | 2552 | 13.8 | PASS |
| sg13g2_dllrq_1 | aged10y | not compared | -5.43 ps (-1.76 %) | delay/D-Q/fall/between | 2131 | 12.2 | PASS |
| sg13g2_sdfbbp_1 | fresh | 2.69 % | -1.04 ps (-2.51 %) | slew/CLK-Q_N@SCE/fall/between | 8119 | 110.0 | PASS |
| sg13g2_sdfbbp_1 | aged10y | not compared | +11.41 ps (+2.73 %) | delay/CLK-Q@SCE/rise | 6500 | 103.7 | PASS |
| sg13g2_slgcp_1 | fresh | 1.19 % | -2.93 ps (-0.73 %) | delay/CLK-GCLK/fall/between | 2615 | 13.3 | PASS |
| sg13g2_slgcp_1 | aged10y | not compared | -11.06 ps (-2.28 %) | delay/CLK-GCLK/fall/between | 2058 | 11.9 | PASS |

The arcs below are run in the sessions but withheld from the written library, because their tables miss a bound; each is listed with its error as its cell's description gives it.

- sg13g2_dlhq_1 D GATE setup_falling: fall_constraint 2.50 ps below the direct search against a 2.00 ps bound at 1.8852 ns D slew and 2.1962 ns GATE slew, fresh and aged10y: the last interval of both indexes
- sg13g2_dlhq_1 D GATE hold_falling: fall_constraint 2.50 ps (fresh) and 3.12 ps (aged10y) above the direct search against a 2.00 ps bound at 1.8852 ns D slew and 2.1962 ns GATE slew: the last interval of both indexes
- sg13g2_dllrq_1 RESET_B GATE_N recovery_rising: rise_constraint 3.75 ps (fresh) and 4.38 ps (aged10y) above the direct search against a 2.00 ps bound at 0.0593 ns on both pins, and 4.38 ps against 3.48 ps (fresh) and 3.26 ps (aged10y) at 0.8897 ns: the first interval and the one above 0.5 ns
- sg13g2_dllrq_1 GATE_N GATE_N min_pulse_width: fall_constraint 8.12 ps (fresh) and 9.37 ps (aged10y) above the direct search against 5.27 ps and 5.57 ps at 0.0593 ns: the open pulse width dips between the first two index points
- sg13g2_dllrq_1 RESET_B GATE_N removal_rising: sign-off's arcs check failed the aged10y table at 18.6 ps GATE_N slew and 1263 ps RESET_B slew: the table gives -82.39 ps, and in sign-off's run Q still moved by its full swing at -76.25 ps; the fresh table passed there. The release of a slow clear ramp is judged differently by the session's run and by sign-off's, which this cell's runs do not yet explain
- sg13g2_sdfbbp_1 SET_B CLK recovery_rising: table above the direct search by 16.88 ps against a 3.15 ps bound at 0.8897 ns on both pins, fresh, and 16.25 ps against 3.64 ps aged10y; also at 1.8852 ns and 2.1962 ns (16.88 ps against 9.69 ps fresh, 18.13 ps against 11.69 ps aged10y): the recovery bends upward with the SET_B slew above 0.5 ns, more than the constrained-pin index follows
- sg13g2_sdfbbp_1 CLK CLK min_pulse_width: rise_constraint above the direct search by 8.75 ps against a 5.17 ps bound (fresh) and 5.35 ps (aged10y) at 0.0593 ns: the high pulse width dips between the first two index points
- sg13g2_slgcp_1 GATE CLK setup_rising: fall_constraint 5.63 ps (fresh) and 6.87 ps (aged10y) above the direct search against 3.96 ps and 2.00 ps at 0.0593 ns GATE slew and 2.1962 ns CLK slew
- sg13g2_slgcp_1 GATE CLK hold_rising: rise_constraint 3.75 ps (fresh) and 3.13 ps (aged10y) below the direct search against 2.00 ps and 2.77 ps at 0.0593 ns GATE slew and 2.1962 ns CLK slew
- sg13g2_slgcp_1 SCE CLK setup_rising: fall_constraint 6.25 ps (fresh) and 5.63 ps (aged10y) above the direct search against 3.55 ps and 2.00 ps at 0.0593 ns SCE slew and 2.1962 ns CLK slew
- sg13g2_slgcp_1 SCE CLK hold_rising: rise_constraint 3.75 ps (fresh) and 3.12 ps (aged10y) below the direct search against 2.00 ps and 3.03 ps at 0.0593 ns SCE slew and 2.1962 ns CLK slew

## 3. Where the runs go

The runs and core minutes of each session are split below by the kind of unit that the cell's description plans: delay arcs, constraint arcs (setup, hold, recovery, removal and the checks between asynchronous pins), pulse widths, and the rest (pin capacitance and passive energy, leakage, and the levels read at the start of a session). The costliest unit of each kind is named with its runs. Units stored in the folder that the description no longer plans are not counted here; where the totals of section 2 differ, such units are there.

| cell | condition | delay | constraint | pulse | other | costliest constraint unit |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | fresh | 555 runs, 8.5 min | 1860 runs, 16.1 min | 302 runs, 2.9 min | 33 runs, 0.2 min | D CLK hold_rising (679 runs) |
| sg13g2_dfrbp_1 | aged10y | 562 runs, 9.4 min | 1336 runs, 12.5 min | 184 runs, 1.6 min | 33 runs, 0.3 min | D CLK hold_rising (498 runs) |
| sg13g2_dfrbp_2 | fresh | 576 runs, 9.5 min | 1859 runs, 15.8 min | 296 runs, 2.7 min | 33 runs, 0.3 min | D CLK hold_rising (684 runs) |
| sg13g2_dfrbp_2 | aged10y | 580 runs, 9.5 min | 1346 runs, 11.1 min | 182 runs, 1.5 min | 33 runs, 0.3 min | D CLK hold_rising (457 runs) |
| sg13g2_dlhq_1 | fresh | 212 runs, 2.0 min | 1282 runs, 6.7 min | 75 runs, 0.3 min | 20 runs, 0.1 min | D GATE setup_falling (783 runs) |
| sg13g2_dlhq_1 | aged10y | 213 runs, 1.9 min | 979 runs, 5.5 min | 48 runs, 0.2 min | 20 runs, 0.1 min | D GATE setup_falling (553 runs) |
| sg13g2_dllrq_1 | fresh | 513 runs, 3.8 min | 1861 runs, 9.3 min | 147 runs, 0.6 min | 31 runs, 0.1 min | D GATE_N setup_rising (757 runs) |
| sg13g2_dllrq_1 | aged10y | 510 runs, 3.9 min | 1493 runs, 7.8 min | 97 runs, 0.4 min | 31 runs, 0.1 min | D GATE_N setup_rising (584 runs) |
| sg13g2_sdfbbp_1 | fresh | 1223 runs, 25.8 min | 6386 runs, 78.1 min | 455 runs, 5.6 min | 55 runs, 0.5 min | SCE CLK setup_rising (1104 runs) |
| sg13g2_sdfbbp_1 | aged10y | 1228 runs, 26.7 min | 4949 runs, 71.9 min | 268 runs, 4.3 min | 55 runs, 0.7 min | SCE CLK setup_rising (932 runs) |
| sg13g2_slgcp_1 | fresh | 105 runs, 0.8 min | 2397 runs, 12.0 min | 77 runs, 0.3 min | 36 runs, 0.2 min | GATE CLK setup_rising (612 runs) |
| sg13g2_slgcp_1 | aged10y | 105 runs, 0.8 min | 1870 runs, 10.5 min | 47 runs, 0.3 min | 36 runs, 0.2 min | SCE CLK hold_rising (477 runs) |

## 4. Kit median of the corner

Over the delay and slew entries of every cell, the kit median error at typ_1p20V_25C is 2.22 %, and sign-off reports 2.22 % as kit_median_error_typ_1p20V_25C_plain_pct. The first is computed by this report from the reference table that sign-off writes, the second inside sign-off, and the report is not written when they differ by more than 0.05 percentage points. The sign-off figures are those of `signoff run signoff/undac_typ_1p20V_25C.toml` in this run.
