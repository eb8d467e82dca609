# CI sample report

Written by scripts/report.tcl. Run: `make check` on 2026-12-21, commit 3c6a3ae.
Model parameters of aged10y: A 800 um^-2, B 300 um^-2, the example values, which are illustrative and not fitted to SG13G2 silicon.


## 1. Sessions

The runs and minutes are sums over the units stored in the session's run folder, so a resumed session counts the work of its earlier runs. A unit run again because its inputs changed counts its last run only. Each session is one ngspice process on one core, so its time is also its core time.

| cell | corner | condition | runs | minutes |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | typ_1p20V_25C | fresh | 1292 | 8.1 |
| sg13g2_dfrbp_1 | typ_1p20V_25C | aged10y | 1119 | 7.5 |

## 2. Shifts applied (aged10y)

Mean threshold shift of every pMOS in netlist order, from its stress duty and (M1) to (M7).

sg13g2_dfrbp_1, 10 years at 1.20 V and 125 C:

| device | duty | shift (mV) | sigma (mV) |
|---|---|---|---|
| XP11 | 0.250 | 22.04 | 1.92 |
| XP12 | 0.500 | 34.42 | 2.40 |
| XP13 | 0.000 | 0.00 | 0.00 |
| XP14 | 0.500 | 34.42 | 1.47 |
| XP4 | 0.250 | 22.04 | 1.92 |
| XP0 | 0.000 | 0.00 | 0.00 |
| XP1 | 0.500 | 34.42 | 2.40 |
| XP5 | 0.500 | 34.42 | 2.40 |
| XP6 | 0.250 | 22.04 | 1.92 |
| XP7 | 0.000 | 0.00 | 0.00 |
| XP2 | 0.500 | 34.42 | 1.47 |
| XP3 | 0.500 | 34.42 | 1.47 |
| XP8 | 0.500 | 34.42 | 1.56 |
| XP9 | 0.250 | 22.04 | 1.25 |
| XP16 | 0.500 | 34.42 | 1.47 |
| XP10 | 0.500 | 34.42 | 2.40 |
| XP15 | 0.500 | 34.42 | 1.47 |

## 3. Aged over fresh delay, CLK to Q and Q_N

Rows are input slews (ns), columns output loads (pF).

sg13g2_dfrbp_1 Q cell_rise:

| slew \ load | 0.001 | 0.0066 | 0.0122 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 1.0367 | 1.0387 | 1.0415 | 1.0460 | 1.0506 | 1.0557 | 1.0609 | 1.0654 | 1.0691 |
| 0.0966 | 1.0310 | 1.0331 | 1.0358 | 1.0404 | 1.0452 | 1.0509 | 1.0568 | 1.0623 | 1.0668 |
| 0.174 | 1.0268 | 1.0290 | 1.0317 | 1.0362 | 1.0412 | 1.0472 | 1.0537 | 1.0599 | 1.0650 |
| 0.3294 | 1.0203 | 1.0226 | 1.0254 | 1.0301 | 1.0355 | 1.0421 | 1.0489 | 1.0560 | 1.0621 |
| 0.6408 | 1.0088 | 1.0113 | 1.0141 | 1.0189 | 1.0245 | 1.0314 | 1.0400 | 1.0488 | 1.0569 |
| 1.263 | 0.9881 | 0.9910 | 0.9940 | 0.9994 | 1.0056 | 1.0133 | 1.0239 | 1.0358 | 1.0470 |
| 2.5074 | 0.9536 | 0.9570 | 0.9604 | 0.9665 | 0.9740 | 0.9837 | 0.9973 | 1.0121 | 1.0285 |

sg13g2_dfrbp_1 Q cell_fall:

| slew \ load | 0.001 | 0.0066 | 0.0122 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 1.0359 | 1.0334 | 1.0311 | 1.0274 | 1.0235 | 1.0192 | 1.0146 | 1.0105 | 1.0071 |
| 0.0966 | 1.0296 | 1.0280 | 1.0263 | 1.0236 | 1.0207 | 1.0172 | 1.0135 | 1.0099 | 1.0068 |
| 0.174 | 1.0258 | 1.0246 | 1.0233 | 1.0211 | 1.0185 | 1.0158 | 1.0126 | 1.0094 | 1.0066 |
| 0.3294 | 1.0200 | 1.0193 | 1.0184 | 1.0168 | 1.0151 | 1.0132 | 1.0111 | 1.0083 | 1.0060 |
| 0.6408 | 1.0093 | 1.0092 | 1.0089 | 1.0082 | 1.0076 | 1.0072 | 1.0061 | 1.0047 | 1.0034 |
| 1.263 | 0.9884 | 0.9892 | 0.9896 | 0.9902 | 0.9908 | 0.9921 | 0.9939 | 0.9941 | 0.9953 |
| 2.5074 | 0.9502 | 0.9521 | 0.9534 | 0.9557 | 0.9584 | 0.9627 | 0.9675 | 0.9734 | 0.9811 |

sg13g2_dfrbp_1 Q_N cell_rise:

| slew \ load | 0.001 | 0.0066 | 0.0122 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 1.0407 | 1.0415 | 1.0434 | 1.0473 | 1.0517 | 1.0570 | 1.0623 | 1.0667 | 1.0700 |
| 0.0966 | 1.0318 | 1.0339 | 1.0361 | 1.0405 | 1.0454 | 1.0516 | 1.0578 | 1.0633 | 1.0677 |
| 0.174 | 1.0270 | 1.0293 | 1.0319 | 1.0362 | 1.0411 | 1.0476 | 1.0545 | 1.0607 | 1.0658 |
| 0.3294 | 1.0200 | 1.0227 | 1.0254 | 1.0300 | 1.0353 | 1.0430 | 1.0505 | 1.0576 | 1.0635 |
| 0.6408 | 1.0078 | 1.0112 | 1.0141 | 1.0191 | 1.0248 | 1.0327 | 1.0419 | 1.0507 | 1.0584 |
| 1.263 | 0.9848 | 0.9893 | 0.9929 | 0.9988 | 1.0058 | 1.0153 | 1.0266 | 1.0385 | 1.0475 |
| 2.5074 | 0.9440 | 0.9499 | 0.9545 | 0.9622 | 0.9708 | 0.9829 | 0.9976 | 1.0138 | 1.0300 |

sg13g2_dfrbp_1 Q_N cell_fall:

| slew \ load | 0.001 | 0.0066 | 0.0122 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 1.0277 | 1.0287 | 1.0275 | 1.0248 | 1.0220 | 1.0186 | 1.0145 | 1.0106 | 1.0073 |
| 0.0966 | 1.0222 | 1.0239 | 1.0232 | 1.0215 | 1.0195 | 1.0168 | 1.0134 | 1.0100 | 1.0070 |
| 0.174 | 1.0182 | 1.0203 | 1.0201 | 1.0188 | 1.0172 | 1.0151 | 1.0123 | 1.0092 | 1.0065 |
| 0.3294 | 1.0119 | 1.0145 | 1.0149 | 1.0143 | 1.0134 | 1.0119 | 1.0103 | 1.0078 | 1.0056 |
| 0.6408 | 1.0003 | 1.0035 | 1.0046 | 1.0051 | 1.0052 | 1.0049 | 1.0044 | 1.0035 | 1.0026 |
| 1.263 | 0.9790 | 0.9833 | 0.9852 | 0.9870 | 0.9886 | 0.9902 | 0.9919 | 0.9934 | 0.9950 |
| 2.5074 | 0.9426 | 0.9488 | 0.9518 | 0.9554 | 0.9587 | 0.9626 | 0.9670 | 0.9728 | 0.9789 |

Points where ageing makes the cell faster:

- sg13g2_dfrbp_1 Q cell_rise at 1.263 ns, 0.001 pF: 0.9881
- sg13g2_dfrbp_1 Q cell_rise at 1.263 ns, 0.0066 pF: 0.9910
- sg13g2_dfrbp_1 Q cell_rise at 1.263 ns, 0.0122 pF: 0.9940
- sg13g2_dfrbp_1 Q cell_rise at 1.263 ns, 0.0234 pF: 0.9994
- sg13g2_dfrbp_1 Q cell_rise at 2.5074 ns, 0.001 pF: 0.9536
- sg13g2_dfrbp_1 Q cell_rise at 2.5074 ns, 0.0066 pF: 0.9570
- sg13g2_dfrbp_1 Q cell_rise at 2.5074 ns, 0.0122 pF: 0.9604
- sg13g2_dfrbp_1 Q cell_rise at 2.5074 ns, 0.0234 pF: 0.9665
- sg13g2_dfrbp_1 Q cell_rise at 2.5074 ns, 0.039 pF: 0.9740
- sg13g2_dfrbp_1 Q cell_rise at 2.5074 ns, 0.0648 pF: 0.9837
- sg13g2_dfrbp_1 Q cell_rise at 2.5074 ns, 0.108 pF: 0.9973
- sg13g2_dfrbp_1 Q cell_fall at 1.263 ns, 0.001 pF: 0.9884
- sg13g2_dfrbp_1 Q cell_fall at 1.263 ns, 0.0066 pF: 0.9892
- sg13g2_dfrbp_1 Q cell_fall at 1.263 ns, 0.0122 pF: 0.9896
- sg13g2_dfrbp_1 Q cell_fall at 1.263 ns, 0.0234 pF: 0.9902
- sg13g2_dfrbp_1 Q cell_fall at 1.263 ns, 0.039 pF: 0.9908
- sg13g2_dfrbp_1 Q cell_fall at 1.263 ns, 0.0648 pF: 0.9921
- sg13g2_dfrbp_1 Q cell_fall at 1.263 ns, 0.108 pF: 0.9939
- sg13g2_dfrbp_1 Q cell_fall at 1.263 ns, 0.18 pF: 0.9941
- sg13g2_dfrbp_1 Q cell_fall at 1.263 ns, 0.3 pF: 0.9953
- sg13g2_dfrbp_1 Q cell_fall at 2.5074 ns, 0.001 pF: 0.9502
- sg13g2_dfrbp_1 Q cell_fall at 2.5074 ns, 0.0066 pF: 0.9521
- sg13g2_dfrbp_1 Q cell_fall at 2.5074 ns, 0.0122 pF: 0.9534
- sg13g2_dfrbp_1 Q cell_fall at 2.5074 ns, 0.0234 pF: 0.9557
- sg13g2_dfrbp_1 Q cell_fall at 2.5074 ns, 0.039 pF: 0.9584
- sg13g2_dfrbp_1 Q cell_fall at 2.5074 ns, 0.0648 pF: 0.9627
- sg13g2_dfrbp_1 Q cell_fall at 2.5074 ns, 0.108 pF: 0.9675
- sg13g2_dfrbp_1 Q cell_fall at 2.5074 ns, 0.18 pF: 0.9734
- sg13g2_dfrbp_1 Q cell_fall at 2.5074 ns, 0.3 pF: 0.9811
- sg13g2_dfrbp_1 Q_N cell_rise at 1.263 ns, 0.001 pF: 0.9848
- sg13g2_dfrbp_1 Q_N cell_rise at 1.263 ns, 0.0066 pF: 0.9893
- sg13g2_dfrbp_1 Q_N cell_rise at 1.263 ns, 0.0122 pF: 0.9929
- sg13g2_dfrbp_1 Q_N cell_rise at 1.263 ns, 0.0234 pF: 0.9988
- sg13g2_dfrbp_1 Q_N cell_rise at 2.5074 ns, 0.001 pF: 0.9440
- sg13g2_dfrbp_1 Q_N cell_rise at 2.5074 ns, 0.0066 pF: 0.9499
- sg13g2_dfrbp_1 Q_N cell_rise at 2.5074 ns, 0.0122 pF: 0.9545
- sg13g2_dfrbp_1 Q_N cell_rise at 2.5074 ns, 0.0234 pF: 0.9622
- sg13g2_dfrbp_1 Q_N cell_rise at 2.5074 ns, 0.039 pF: 0.9708
- sg13g2_dfrbp_1 Q_N cell_rise at 2.5074 ns, 0.0648 pF: 0.9829
- sg13g2_dfrbp_1 Q_N cell_rise at 2.5074 ns, 0.108 pF: 0.9976
- sg13g2_dfrbp_1 Q_N cell_fall at 1.263 ns, 0.001 pF: 0.9790
- sg13g2_dfrbp_1 Q_N cell_fall at 1.263 ns, 0.0066 pF: 0.9833
- sg13g2_dfrbp_1 Q_N cell_fall at 1.263 ns, 0.0122 pF: 0.9852
- sg13g2_dfrbp_1 Q_N cell_fall at 1.263 ns, 0.0234 pF: 0.9870
- sg13g2_dfrbp_1 Q_N cell_fall at 1.263 ns, 0.039 pF: 0.9886
- sg13g2_dfrbp_1 Q_N cell_fall at 1.263 ns, 0.0648 pF: 0.9902
- sg13g2_dfrbp_1 Q_N cell_fall at 1.263 ns, 0.108 pF: 0.9919
- sg13g2_dfrbp_1 Q_N cell_fall at 1.263 ns, 0.18 pF: 0.9934
- sg13g2_dfrbp_1 Q_N cell_fall at 1.263 ns, 0.3 pF: 0.9950
- sg13g2_dfrbp_1 Q_N cell_fall at 2.5074 ns, 0.001 pF: 0.9426
- sg13g2_dfrbp_1 Q_N cell_fall at 2.5074 ns, 0.0066 pF: 0.9488
- sg13g2_dfrbp_1 Q_N cell_fall at 2.5074 ns, 0.0122 pF: 0.9518
- sg13g2_dfrbp_1 Q_N cell_fall at 2.5074 ns, 0.0234 pF: 0.9554
- sg13g2_dfrbp_1 Q_N cell_fall at 2.5074 ns, 0.039 pF: 0.9587
- sg13g2_dfrbp_1 Q_N cell_fall at 2.5074 ns, 0.0648 pF: 0.9626
- sg13g2_dfrbp_1 Q_N cell_fall at 2.5074 ns, 0.108 pF: 0.9670
- sg13g2_dfrbp_1 Q_N cell_fall at 2.5074 ns, 0.18 pF: 0.9728
- sg13g2_dfrbp_1 Q_N cell_fall at 2.5074 ns, 0.3 pF: 0.9789

## 4. Sign-off figures

Sign-off verdict: PASS.

| figure | value |
|---|---|
| kit median error, typ_1p20V_25C (plain netlist) | 1.9 % |
| worst delay or slew error, typ_1p20V_25C | +8.57 ps (+3.28 %), sg13g2_dfrbp_1/typ_1p20V_25C/delay/RESET_B-Q/fall |
| worst delay or slew error, typ_1p20V_25C_aged10y | +10.50 ps (+3.73 %), sg13g2_dfrbp_1/typ_1p20V_25C_aged10y/delay/CLK-Q/rise |
