# Library undac_typ_1p20V_25C, fresh and aged10y

Written by scripts/library_report.tcl. Run: `make library CORNER=typ_1p20V_25C` on 2026-12-20, commit 651f909, with uncommitted changes in the working tree.

The library holds sg13g2_dfrbp_1, sg13g2_dfrbp_2 at typ_1p20V_25C (1.20 V, 25 C), in one Liberty file for each condition. Every table value comes from the project's ngspice characterisation sessions, one session per cell and condition.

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
| sg13g2_dfrbp_1 | fresh | 1.80 % | +8.57 ps (+3.28 %) | delay/RESET_B-Q/fall | 2750 | 16.9 | PASS |
| sg13g2_dfrbp_1 | aged10y | not compared | +10.50 ps (+3.73 %) | delay/CLK-Q/rise | 2115 | 14.2 | PASS |
| sg13g2_dfrbp_2 | fresh | 2.94 % | +11.93 ps (+3.91 %) | delay/CLK-Q/fall | 2764 | 16.8 | PASS |
| sg13g2_dfrbp_2 | aged10y | not compared | +22.32 ps (+4.70 %) | delay/CLK-Q/rise | 2141 | 13.6 | PASS |

## 3. Kit median of the corner

Over the delay and slew entries of every cell, the kit median error at typ_1p20V_25C is 2.43 %, and sign-off reports 2.43 % as kit_median_error_typ_1p20V_25C_plain_pct. The first is computed by this report from the reference table that sign-off writes, the second inside sign-off, and the report is not written when they differ by more than 0.05 percentage points. The sign-off figures are those of `signoff run signoff/undac_typ_1p20V_25C.toml` in this run.
