# Stress duty of the described cells, typ_1p20V_25C aged10y

Written by scripts/duty_report.tcl. Run: `make duty` on 2026-12-20, commit 7ed78af.

A pMOS is under stress while its higher channel terminal is more than VDD/2 above its gate. Its duty is the probability of that condition over the input and stored states of the cell, whose node levels come from one ngspice state walk per cell (state_walk.sp and state_walk_nodes.txt in build/run/duty/typ_1p20V_25C/aged10y/CELL). The mean threshold shift and its sigma follow from the duty by the equations (M1) to (M7) of the device model, which `report_nbti_model` prints.

## 1. Condition

The corner and mission of the run are given below.

| quantity | value |
|---|---|
| corner | typ_1p20V_25C (1.20 V, 25 C) |
| condition | aged10y |
| mission | 10 years at 1.200 V and 125.0 C |

## 2. Model parameters

The model parameters in use are listed below. A and B are the package's example values (A 800 um^-2, B 300 um^-2), which are illustrative and not fitted to SG13G2 silicon.

| symbol | unit | value | meaning | status |
|---|---|---|---|---|
| A | um^-2 | 800 | density of traps charged at the start of stress | example |
| B | um^-2 | 300 | trap density per e-fold of capture time | example |
| tc_min | s | 1e-6 | capture time window at T0, lower end | default |
| tc_max | s | 1e12 | capture time window at T0, upper end | default |
| te_min | s | 1e-3 | emission time window, lower end | default |
| te_max | s | 1e15 | emission time window, upper end | default |
| Ea | eV | 0.10 | capture activation energy | default |
| Ew | eV | 0.20 | width of the U-shaped density | default |
| Eg | eV | 1.12 | band gap | default |
| EF_s0 | eV | 0.15 | Fermi level in stress at V0, above the valence band edge | default |
| EF_r | eV | 0.90 | Fermi level in relaxation | default |
| beta | eV/V | 0.20 | Fermi level shift per volt of stress supply | default |
| V0 | V | 1.20 | reference stress supply | default |

## 3. Probabilities

Each cell is walked at the default probabilities of its description, listed below (the probability that each input is high).

| cell | probabilities |
|---|---|
| sg13g2_dfrbp_1 | CLK 0.5, D 0.5, RESET_B 1.0 |
| sg13g2_dfrbp_2 | CLK 0.5, D 0.5, RESET_B 1.0 |
| sg13g2_dlhq_1 | D 0.5, GATE 0.5 |
| sg13g2_dllrq_1 | D 0.5, GATE_N 0.5, RESET_B 1.0 |
| sg13g2_sdfbbp_1 | CLK 0.5, D 0.5, RESET_B 1.0, SCD 0.5, SCE 0.0, SET_B 1.0 |
| sg13g2_slgcp_1 | CLK 0.5, GATE 0.5, SCE 0.0 |

## 4. sg13g2_dfrbp_1

Every pMOS of sg13g2_dfrbp_1 is listed below in the order of the kit netlist.

| device | gate | W (um) | L (um) | duty | dVth (mV) | sigma (mV) |
|---|---|---|---|---|---|---|
| XP11 | clkpos | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |
| XP12 | net5 | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP13 | RESET_B | 0.42 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP14 | net5 | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP4 | clkpos | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |
| XP0 | RESET_B | 0.42 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP1 | D | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP5 | net4 | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP6 | clkneg | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |
| XP7 | RESET_B | 0.42 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP2 | CLK | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP3 | clkneg | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP8 | net6 | 1.00 | 0.13 | 0.500 | 34.4 | 1.56 |
| XP9 | clkneg | 1.00 | 0.13 | 0.250 | 22.0 | 1.25 |
| XP16 | net1 | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP10 | net2 | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP15 | net5 | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |

## 5. sg13g2_dfrbp_2

Every pMOS of sg13g2_dfrbp_2 is listed below in the order of the kit netlist.

| device | gate | W (um) | L (um) | duty | dVth (mV) | sigma (mV) |
|---|---|---|---|---|---|---|
| XP11 | clkpos | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |
| XP12 | net5 | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP13 | RESET_B | 0.42 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP14 | net5 | 2.24 | 0.13 | 0.500 | 34.4 | 1.04 |
| XP4 | clkpos | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |
| XP0 | RESET_B | 0.42 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP1 | D | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP5 | net4 | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP6 | clkneg | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |
| XP7 | RESET_B | 0.42 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP2 | CLK | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP3 | clkneg | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP8 | net6 | 1.00 | 0.13 | 0.500 | 34.4 | 1.56 |
| XP9 | clkneg | 1.00 | 0.13 | 0.250 | 22.0 | 1.25 |
| XP16 | net1 | 2.24 | 0.13 | 0.500 | 34.4 | 1.04 |
| XP10 | net2 | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP15 | net5 | 1.00 | 0.13 | 0.500 | 34.4 | 1.56 |

## 6. sg13g2_dlhq_1

Every pMOS of sg13g2_dlhq_1 is listed below in the order of the kit netlist.

| device | gate | W (um) | L (um) | duty | dVth (mV) | sigma (mV) |
|---|---|---|---|---|---|---|
| XP8 | qint_b | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP6 | GATE_BB | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |
| XP7 | qint | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP2 | D | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP0 | GATE | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP1 | GATE_B | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP5 | qint_b | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP4 | GATE_B | 1.00 | 0.13 | 0.250 | 22.0 | 1.25 |
| XP3 | Db | 1.00 | 0.13 | 0.500 | 34.4 | 1.56 |

## 7. sg13g2_dllrq_1

Every pMOS of sg13g2_dllrq_1 is listed below in the order of the kit netlist.

| device | gate | W (um) | L (um) | duty | dVth (mV) | sigma (mV) |
|---|---|---|---|---|---|---|
| XP3 | Db | 1.00 | 0.13 | 0.500 | 34.4 | 1.56 |
| XP8 | RESET_B | 1.00 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP0 | GATE_N | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP5 | qint_b | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP7 | qint | 1.00 | 0.13 | 0.500 | 34.4 | 1.56 |
| XP9 | qint_b | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP4 | gnbb | 1.00 | 0.13 | 0.250 | 22.0 | 1.25 |
| XP2 | D | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP1 | gnb | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP6 | gnb | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |

## 8. sg13g2_sdfbbp_1

Every pMOS of sg13g2_sdfbbp_1 is listed below in the order of the kit netlist.

| device | gate | W (um) | L (um) | duty | dVth (mV) | sigma (mV) |
|---|---|---|---|---|---|---|
| XP1 | RESET_B | 0.64 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP19 | DbbLatch2 | 1.00 | 0.13 | 0.500 | 34.4 | 1.56 |
| XP20 | SET_B | 1.00 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP3 | CLKb | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP0 | SCE | 0.64 | 0.13 | 1.000 | 78.9 | 2.94 |
| XP7 | D | 0.64 | 0.13 | 0.500 | 34.4 | 1.94 |
| XP13 | CLKb | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |
| XP12 | DbLatchM | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP6 | SCE | 0.64 | 0.13 | 1.000 | 78.9 | 2.94 |
| XP21 | pre_q | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP14 | DbLatchM | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP18 | resetbb | 1.00 | 0.13 | 1.000 | 78.9 | 2.36 |
| XP11 | SET_B | 0.84 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP4 | SCD | 0.64 | 0.13 | 0.500 | 34.4 | 1.94 |
| XP2 | CLK | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP10 | DbbTG | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP8 | CLKbb | 0.64 | 0.13 | 0.250 | 22.0 | 1.56 |
| XP5 | SCEb | 0.64 | 0.13 | 0.000 | 0.0 | 0.00 |
| XP22 | pre_q | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP9 | resetbb | 0.84 | 0.13 | 1.000 | 78.9 | 2.57 |
| XP16 | pre_q | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP17 | CLKbb | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |
| XP15 | CLKb | 0.84 | 0.13 | 0.250 | 22.0 | 1.36 |
| XP23 | pre_qb | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |

## 9. sg13g2_slgcp_1

Every pMOS of sg13g2_slgcp_1 is listed below in the order of the kit netlist.

| device | gate | W (um) | L (um) | duty | dVth (mV) | sigma (mV) |
|---|---|---|---|---|---|---|
| XP10 | net5 | 1.12 | 0.13 | 0.250 | 22.0 | 1.18 |
| XP4 | CLKbb | 0.84 | 0.13 | 0.250 | 22.0 | 1.36 |
| XP1 | CLKb | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP8 | int_GATE | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP2 | SCE | 0.84 | 0.13 | 1.000 | 78.9 | 2.57 |
| XP7 | CLKb | 0.42 | 0.13 | 0.250 | 22.0 | 1.92 |
| XP5 | net6 | 1.12 | 0.13 | 0.500 | 34.4 | 1.47 |
| XP0 | CLK | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP9 | CLK | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |
| XP6 | int_GATE | 0.42 | 0.13 | 0.500 | 34.4 | 2.40 |
| XP3 | GATE | 0.84 | 0.13 | 0.500 | 34.4 | 1.70 |

