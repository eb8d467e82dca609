# Library undac_typ_1p20V_25C, fresh and aged10y

Written by scripts/library_report.tcl. Run: `make library CORNER=typ_1p20V_25C: sessions of commit 51c6053, written, searched off-grid and signed off at commit db91bfe` on 2026-12-20, commit db91bfe, with uncommitted changes in the working tree.

The library holds sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1 at typ_1p20V_25C (1.20 V, 25 C), in one Liberty file for each condition. Every table value comes from the project's ngspice characterisation sessions, one session per cell and condition.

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
| sg13g2_dfrbp_1 | fresh | 1.80 % | +8.57 ps (+3.28 %) | delay/RESET_B-Q/fall | 2750 | 21.3 | PASS |
| sg13g2_dfrbp_1 | aged10y | not compared | +10.50 ps (+3.73 %) | delay/CLK-Q/rise | 2115 | 18.6 | PASS |
| sg13g2_dfrbp_2 | fresh | 2.94 % | +11.93 ps (+3.91 %) | delay/CLK-Q/fall | 2764 | 21.2 | PASS |
| sg13g2_dfrbp_2 | aged10y | not compared | +22.32 ps (+4.70 %) | delay/CLK-Q/rise | 2141 | 18.5 | PASS |
| sg13g2_sdfbbp_1 | fresh | 2.69 % | -1.04 ps (-2.51 %) | slew/CLK-Q_N@SCE/fall/between | 8119 | 82.1 | PASS |
| sg13g2_sdfbbp_1 | aged10y | not compared | +11.41 ps (+2.73 %) | delay/CLK-Q@SCE/rise | 6500 | 83.3 | PASS |

The arcs below are run in the sessions but withheld from the written library, because their tables miss a bound; each is listed with its error as its cell's description gives it.

- sg13g2_sdfbbp_1 SET_B CLK recovery_rising: table above the direct search by 16.88 ps against a 3.15 ps bound at 0.8897 ns on both pins, fresh, and 16.25 ps against 3.64 ps aged10y; also at 1.8852 ns and 2.1962 ns (16.88 ps against 9.69 ps fresh, 18.13 ps against 11.69 ps aged10y): the recovery bends upward with the SET_B slew above 0.5 ns, more than the constrained-pin index follows
- sg13g2_sdfbbp_1 CLK CLK min_pulse_width: rise_constraint above the direct search by 8.75 ps against a 5.17 ps bound (fresh) and 5.35 ps (aged10y) at 0.0593 ns: the high pulse width dips between the first two index points

## 3. Where the runs go

The runs and core minutes of each session are split below by the kind of unit that the cell's description plans: delay arcs, constraint arcs (setup, hold, recovery, removal and the checks between asynchronous pins), pulse widths, and the rest (pin capacitance and passive energy, leakage, and the levels read at the start of a session). The costliest unit of each kind is named with its runs. Units stored in the folder that the description no longer plans are not counted here; where the totals of section 2 differ, such units are there.

| cell | condition | delay | constraint | pulse | other | costliest constraint unit |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | fresh | 555 runs, 6.4 min | 1860 runs, 12.2 min | 302 runs, 2.5 min | 33 runs, 0.2 min | D CLK hold_rising (679 runs) |
| sg13g2_dfrbp_1 | aged10y | 562 runs, 7.0 min | 1336 runs, 9.9 min | 184 runs, 1.5 min | 33 runs, 0.2 min | D CLK hold_rising (498 runs) |
| sg13g2_dfrbp_2 | fresh | 576 runs, 7.0 min | 1859 runs, 11.6 min | 296 runs, 2.3 min | 33 runs, 0.2 min | D CLK hold_rising (684 runs) |
| sg13g2_dfrbp_2 | aged10y | 580 runs, 7.4 min | 1346 runs, 9.6 min | 182 runs, 1.4 min | 33 runs, 0.2 min | D CLK hold_rising (457 runs) |
| sg13g2_sdfbbp_1 | fresh | 1223 runs, 18.2 min | 6386 runs, 59.2 min | 455 runs, 4.3 min | 55 runs, 0.4 min | SCE CLK setup_rising (1104 runs) |
| sg13g2_sdfbbp_1 | aged10y | 1228 runs, 19.8 min | 4949 runs, 59.2 min | 268 runs, 3.8 min | 55 runs, 0.5 min | SCE CLK setup_rising (932 runs) |

## 4. Kit median of the corner

Over the delay and slew entries of every cell, the kit median error at typ_1p20V_25C is 2.53 %, and sign-off reports 2.53 % as kit_median_error_typ_1p20V_25C_plain_pct. The first is computed by this report from the reference table that sign-off writes, the second inside sign-off, and the report is not written when they differ by more than 0.05 percentage points. The sign-off figures are those of `signoff run signoff/undac_typ_1p20V_25C.toml` in this run.
