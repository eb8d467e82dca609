# Side states of the delay arcs, typ_1p20V_25C fresh

Written by scripts/side_states.tcl. Run: `make side-states` on 2026-12-20, commit 51c6053. Every legal side state of each delay arc is run at one grid point, input slew 0.3294 ns and load 0.0234 pF. A state is legal when the next state follows the moved data pin, the arc's when condition holds and the other asynchronous pin is inactive; an asynchronous arc's runs search both clock levels themselves. The slowest state is that of the largest sum of the arc's delays.

## sg13g2_sdfbbp_1

| arc | data | side | cell_rise (ns) | cell_fall (ns) | sum (ns) | chosen |
|---|---|---|---|---|---|---|
| Q CLK rising_edge | D | SET_B 1 SCD 0 SCE 0 | 0.44539 | 0.38867 | 0.83406 | slowest, described |
| Q CLK rising_edge | D | SET_B 1 SCD 1 SCE 0 | 0.44539 | 0.38867 | 0.83406 |  |
| Q CLK rising_edge | SCD | SET_B 1 D 0 SCE 1 | 0.44539 | 0.38863 | 0.83402 |  |
| Q CLK rising_edge | SCD | SET_B 1 D 1 SCE 1 | 0.44539 | 0.38867 | 0.83406 |  |
| Q CLK rising_edge | SCE | SET_B 1 D 1 SCD 0 | 0.44539 | 0.38867 | 0.83406 |  |
| Q CLK rising_edge | SCE | SET_B 1 D 0 SCD 1 | 0.44539 | 0.38867 | 0.83406 |  |
| spread of the sums | | | | | 0.04 ps | |
| Q CLK rising_edge SCE | SCD | SET_B 1 D 0 SCE 1 | 0.44539 | 0.38863 | 0.83402 |  |
| Q CLK rising_edge SCE | SCD | SET_B 1 D 1 SCE 1 | 0.44539 | 0.38867 | 0.83406 | slowest, described |
| spread of the sums | | | | | 0.04 ps | |
| Q_N CLK rising_edge | D | SET_B 1 SCD 0 SCE 0 | 0.36851 | 0.41095 | 0.77946 | slowest, described |
| Q_N CLK rising_edge | D | SET_B 1 SCD 1 SCE 0 | 0.36851 | 0.41095 | 0.77946 |  |
| Q_N CLK rising_edge | SCD | SET_B 1 D 0 SCE 1 | 0.36847 | 0.41095 | 0.77942 |  |
| Q_N CLK rising_edge | SCD | SET_B 1 D 1 SCE 1 | 0.36851 | 0.41095 | 0.77946 |  |
| Q_N CLK rising_edge | SCE | SET_B 1 D 1 SCD 0 | 0.36851 | 0.41095 | 0.77946 |  |
| Q_N CLK rising_edge | SCE | SET_B 1 D 0 SCD 1 | 0.36851 | 0.41095 | 0.77946 |  |
| spread of the sums | | | | | 0.04 ps | |
| Q_N CLK rising_edge SCE | SCD | SET_B 1 D 0 SCE 1 | 0.36847 | 0.41095 | 0.77942 |  |
| Q_N CLK rising_edge SCE | SCD | SET_B 1 D 1 SCE 1 | 0.36851 | 0.41095 | 0.77946 | slowest, described |
| spread of the sums | | | | | 0.04 ps | |
| Q RESET_B clear | D | SET_B 1 SCD 0 SCE 0 | - | 0.35783 | 0.35783 | slowest, described |
| Q RESET_B clear | D | SET_B 1 SCD 1 SCE 0 | - | 0.35783 | 0.35783 |  |
| Q RESET_B clear | SCD | SET_B 1 D 0 SCE 1 | - | 0.35783 | 0.35783 |  |
| Q RESET_B clear | SCD | SET_B 1 D 1 SCE 1 | - | 0.35783 | 0.35783 |  |
| Q RESET_B clear | SCE | SET_B 1 D 1 SCD 0 | - | 0.35783 | 0.35783 |  |
| Q RESET_B clear | SCE | SET_B 1 D 0 SCD 1 | - | 0.35783 | 0.35783 |  |
| spread of the sums | | | | | 0.00 ps | |
| Q SET_B preset | D | RESET_B 1 SCD 0 SCE 0 | 0.30129 | - | 0.30129 | slowest, described |
| Q SET_B preset | D | RESET_B 1 SCD 1 SCE 0 | 0.30129 | - | 0.30129 |  |
| Q SET_B preset | SCD | RESET_B 1 D 0 SCE 1 | 0.30129 | - | 0.30129 |  |
| Q SET_B preset | SCD | RESET_B 1 D 1 SCE 1 | 0.30129 | - | 0.30129 |  |
| Q SET_B preset | SCE | RESET_B 1 D 1 SCD 0 | 0.30129 | - | 0.30129 |  |
| Q SET_B preset | SCE | RESET_B 1 D 0 SCD 1 | 0.30129 | - | 0.30129 |  |
| spread of the sums | | | | | 0.00 ps | |
| Q_N RESET_B preset | D | SET_B 1 SCD 0 SCE 0 | 0.34016 | - | 0.34016 | slowest, described |
| Q_N RESET_B preset | D | SET_B 1 SCD 1 SCE 0 | 0.34016 | - | 0.34016 |  |
| Q_N RESET_B preset | SCD | SET_B 1 D 0 SCE 1 | 0.34016 | - | 0.34016 |  |
| Q_N RESET_B preset | SCD | SET_B 1 D 1 SCE 1 | 0.34016 | - | 0.34016 |  |
| Q_N RESET_B preset | SCE | SET_B 1 D 1 SCD 0 | 0.34016 | - | 0.34016 |  |
| Q_N RESET_B preset | SCE | SET_B 1 D 0 SCD 1 | 0.34016 | - | 0.34016 |  |
| spread of the sums | | | | | 0.00 ps | |
| Q_N SET_B clear | D | RESET_B 1 SCD 0 SCE 0 | - | 0.26354 | 0.26354 | slowest, described |
| Q_N SET_B clear | D | RESET_B 1 SCD 1 SCE 0 | - | 0.26354 | 0.26354 |  |
| Q_N SET_B clear | SCD | RESET_B 1 D 0 SCE 1 | - | 0.26354 | 0.26354 |  |
| Q_N SET_B clear | SCD | RESET_B 1 D 1 SCE 1 | - | 0.26354 | 0.26354 |  |
| Q_N SET_B clear | SCE | RESET_B 1 D 1 SCD 0 | - | 0.26354 | 0.26354 |  |
| Q_N SET_B clear | SCE | RESET_B 1 D 0 SCD 1 | - | 0.26354 | 0.26354 |  |
| spread of the sums | | | | | 0.00 ps | |
