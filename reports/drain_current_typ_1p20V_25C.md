# Drain-current study, typ_1p20V_25C

Written by scripts/study.tcl. Run: `make study STUDY_CORNER=typ_1p20V_25C` on 2026-12-20, commit 3ff5611.

Each pMOS size of the six studied cells is swept in one ngspice deck (drain_current.sp in build/run/study/typ_1p20V_25C), gate from 0 V to -1.20 V in 1 mV steps, source and bulk at 0 V and drain at -|Vds|. The threshold is the magnitude of the gate voltage at which the drain current reaches 100 nA times W/L, interpolated linearly between sweep points. The measured shift is the threshold less that of the unshifted device of the same size and |Vds|. The gate-series source is placed in series with the gate of the kit device, and delvto is passed to the PSP instance by a copy of the kit wrapper written to the run folder.

Cells: sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1. Their pMOS sizes (W/L in um, read from the kit netlist): 0.42/0.13, 0.64/0.13, 0.84/0.13, 1.00/0.13, 1.12/0.13, 2.24/0.13.

## 1. |Vds| 0.05 V

Applied and measured shifts in mV, with the error (measured less applied).

| W (um) | L (um) | applied | gate-series | error | delvto | error |
|---|---|---|---|---|---|---|
| 0.42 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0429 | +0.0429 |
| 0.42 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1290 | +0.1290 |
| 0.42 | 0.13 | 100 | 100.0042 | +0.0042 | 100.4374 | +0.4374 |
| 0.64 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0442 | +0.0442 |
| 0.64 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1328 | +0.1328 |
| 0.64 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4429 | +0.4429 |
| 0.84 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0447 | +0.0447 |
| 0.84 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1343 | +0.1343 |
| 0.84 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4491 | +0.4491 |
| 1.00 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0449 | +0.0449 |
| 1.00 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1350 | +0.1350 |
| 1.00 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4517 | +0.4517 |
| 1.12 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0448 | +0.0448 |
| 1.12 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1347 | +0.1347 |
| 1.12 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4522 | +0.4522 |
| 2.24 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0457 | +0.0457 |
| 2.24 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1374 | +0.1374 |
| 2.24 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4603 | +0.4603 |

## 2. |Vds| 1.20 V

Applied and measured shifts in mV, with the error (measured less applied).

| W (um) | L (um) | applied | gate-series | error | delvto | error |
|---|---|---|---|---|---|---|
| 0.42 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0410 | +0.0410 |
| 0.42 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1234 | +0.1234 |
| 0.42 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4153 | +0.4153 |
| 0.64 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0421 | +0.0421 |
| 0.64 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1267 | +0.1267 |
| 0.64 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4267 | +0.4267 |
| 0.84 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0429 | +0.0429 |
| 0.84 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1291 | +0.1291 |
| 0.84 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4332 | +0.4332 |
| 1.00 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0430 | +0.0430 |
| 1.00 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1293 | +0.1293 |
| 1.00 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4356 | +0.4356 |
| 1.12 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0433 | +0.0433 |
| 1.12 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1305 | +0.1305 |
| 1.12 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4359 | +0.4359 |
| 2.24 | 0.13 | 10 | 10.0000 | +0.0000 | 10.0438 | +0.0438 |
| 2.24 | 0.13 | 30 | 30.0000 | +0.0000 | 30.1318 | +0.1318 |
| 2.24 | 0.13 | 100 | 100.0000 | +0.0000 | 100.4442 | +0.4442 |

## 3. Figures

| figure | point | value | bound |
|---|---|---|---|
| worst gate-series error | W 0.42 um L 0.13 um, \|Vds\| 0.05 V, applied 100 mV, measured 100.0042 mV | +0.0042 mV | 0.1 mV |
| worst delvto error at \|Vds\| 0.05 V | W 2.24 um L 0.13 um, \|Vds\| 0.05 V, applied 100 mV, measured 100.4603 mV | +0.4603 mV | none |
| worst delvto error at \|Vds\| 1.20 V | W 2.24 um L 0.13 um, \|Vds\| 1.20 V, applied 100 mV, measured 100.4442 mV | +0.4442 mV | none |
| Vth0_min (vth0_min.sp) | W 0.15 um L 0.13 um, \|Vds\| 0.05 V | 442.7185 mV | none |

