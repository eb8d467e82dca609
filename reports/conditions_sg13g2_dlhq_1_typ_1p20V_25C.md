# sg13g2_dlhq_1 at typ_1p20V_25C: d_high against aged10y

Written by scripts/conditions.tcl from the results files under build. Results: `make library CORNER=typ_1p20V_25C for aged10y, and characterize_cells -cells sg13g2_dlhq_1 -corners typ_1p20V_25C -conditions d_high -probabilities {D 1} after set_nbti_mission -years 10, both at commit 893b045`.

- aged10y: mission 10 years at 1.200 V and 125.0 C, model A 800 um^-2, B 300 um^-2, probabilities D 0.5 GATE 0.5
- d_high: mission 10 years at 1.200 V and 125.0 C, model A 800 um^-2, B 300 um^-2, probabilities D 1.0 GATE 0.5

The table gives the largest and the smallest difference (d_high minus aged10y) over every entry of each table, with the point where it lies. Delay tables are indexed by input slew and output load, constraint tables by constrained-pin and related-pin slew.

| arc | table | end | index 1 | index 2 | aged10y (ns) | d_high (ns) | difference (ps) |
|---|---|---|---|---|---|---|---|
| Q GATE rising_edge | cell_rise | largest | 2.5074 | 0.3 | 1.28059 | 1.38551 | +104.92 |
| Q GATE rising_edge | cell_rise | smallest | 0.174 | 0.001 | 0.20424 | 0.21045 | +6.21 |
| Q GATE rising_edge | cell_fall | largest | 0.0186 | 0.001 | 0.15498 | 0.15169 | -3.29 |
| Q GATE rising_edge | cell_fall | smallest | 1.263 | 0.3 | 0.98543 | 0.97853 | -6.90 |
| Q D combinational | cell_rise | largest | 2.5074 | 0.3 | 1.31325 | 1.46455 | +151.30 |
| Q D combinational | cell_rise | smallest | 0.0186 | 0.001 | 0.17350 | 0.18228 | +8.77 |
| Q D combinational | cell_fall | largest | 0.0186 | 0.001 | 0.14864 | 0.14287 | -5.78 |
| Q D combinational | cell_fall | smallest | 2.5074 | 0.18 | 0.85692 | 0.77155 | -85.37 |
| D GATE setup_falling | rise_constraint | largest | 2.5074 | 0.1 | 0.32910 | 0.38355 | +54.45 |
| D GATE setup_falling | rise_constraint | smallest | 0.0186 | 1.885 | 0.18246 | 0.18554 | +3.08 |
| D GATE setup_falling | fall_constraint | largest | 0.0186 | 2.5074 | -0.27549 | -0.27690 | -1.41 |
| D GATE setup_falling | fall_constraint | smallest | 2.5074 | 0.0186 | 0.34577 | 0.26426 | -81.50 |
| D GATE hold_falling | rise_constraint | largest | 0.0186 | 0.2 | -0.06899 | -0.07507 | -6.07 |
| D GATE hold_falling | rise_constraint | smallest | 2.5074 | 2.5074 | -0.19994 | -0.26087 | -60.92 |
| D GATE hold_falling | fall_constraint | largest | 2.5074 | 0.0186 | -0.34090 | -0.25777 | +83.14 |
| D GATE hold_falling | fall_constraint | smallest | 0.0186 | 1.885 | 0.24782 | 0.25042 | +2.60 |
