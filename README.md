# Undac

Undac (Unified NBTI Delay-Ageing Calculator) is a Tcl package that ages the sequential cells of the IHP SG13G2 kit by negative bias temperature instability and writes the result as Liberty that OpenSTA and Yosys read. The device model follows the trapping and detrapping description of the paper "Extracting NBTI model parameters from the ground signature at a chip's I/Os" (section II). The stress duty of every pMOS is taken from an ngspice walk through the cell's input and stored states, and the mean threshold shift of each pMOS is applied in the cell netlist by a DC source in series with its gate. Fresh and aged netlists differ only in these sources, and both are characterised by the same ngspice sessions, one per cell, corner and condition. Every table value in the written Liberty comes from those runs. The units, thresholds and operating conditions are read from the header of the kit's own Liberty for the same corner.

## 1. Fresh machine

Two commands are needed on a fresh machine, run from the root of the checkout.

```
make sample
make check
```

`make sample` characterises the CI sample, sg13g2_dfrbp_1 at typ_1p20V_25C, fresh and aged10y, with the OpenSTA commands `characterize_cells` and `write_aged_liberty` run through `sta -no_init -no_splash -exit`. The aged condition `aged10y` is ten years at 125 C at the nominal supply of the corner's supply domain (1.20 V here) with the default signal probabilities of the cell descriptions. It uses the example model parameters that the package loads when none are set (A = 800 um^-2, B = 300 um^-2), which are illustrative and not fitted to SG13G2 silicon. The sample runs a list of arcs of its own: besides the arcs that the description withholds (the D setup and hold), its sessions leave out the RESET_B removal and the RESET_B pulse width (`characterize_cells -leave`, `SAMPLE_LEAVE` in the Makefile), because with constraint values searched to 0.05 ps at the finer steps of their runs those two took more than half of the sessions' time and CI would pass 45 minutes on two cores. The written sample then withholds them too, and says why in its header; `make library` and `make convergence` run them. The Liberty files are written under `build/liberty/sample/` and a short report under `build/reports/`.

A session keeps every finished arc in its run folder with the digests of its inputs, so an interrupted `make sample` resumes where it stopped. A rerun takes each stored arc whose inputs are unchanged, says how many it took, and names the inputs that changed for the others. Each progress line gives the elapsed time, the runs done over the runs planned and an estimate of the time left. A session that ends without results is reported as FAILED with its reason, which for an interrupted session names the signal (SIGINT for Ctrl-C), and the sample report counts the runs and minutes of the stored arcs of every run.

`make check` is the test command, and `.ci/run` calls it. It runs the unit tests (`tests/run.tcl`, ending in a line `N passed, N failed`) beside the sample sessions at the lowest priority, because the aged session leaves its core idle while it waits for the arcs of the fresh one, characterises the sample (whose sessions leave out the arcs that its description withholds, `characterize_cells -withheld skip`, because they are not written, and the arcs of `SAMPLE_LEAVE`, `-leave`), maps a small design (`designs/shift4.v`) onto both written libraries with Yosys, checks every cell of every constraint table and every interval of every pulse-width table of both conditions directly between grid points (`make offgrid`, two runs a cell at the ends of the bound and a full search where they fail), and then runs `signoff run signoff/undac.toml` whole. It then writes the netlists of every cell of the committed typical library afresh, checks that the digest in each library's header still matches them, and runs `signoff run signoff/undac_typ_1p20V_25C.toml` whole on that library. Last, `make stale` compares the digest of the measurement code in each committed library's header with the one that the checkout gives, and fails unless every corner that differs stands in `signoff/pending` as `stale:CORNER`. Sign-off of the sample also runs the Monte Carlo check of the threshold spread (100 fixed-seed decks of every pMOS of sg13g2_dfrbp_1, aged10y) and plants the faults of `tests/faults/` (in the model, the duty walk, the off-grid check, the step of constraint runs, the merge of the clock levels of an asynchronous arc and the replacement of clear and preset groups). The sign-off report is written to `build/signoff/undac/report.json`, and the short reports to `build/reports/`. In a clean clone, as in CI, the sample is characterised afresh. In an existing build folder the sessions take every stored unit whose inputs are unchanged, and `make clean` beforehand gives a characterisation afresh.

Both commands install tcllib from Debian when it is missing, and stop with a message when ngspice, `sta`, `yosys` or `signoff` is missing. The kit is read from `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT=/opt/pdk` when it is unset. A `PDK` from the environment is replaced by ihp-sg13g2 with a note. Every make target except `make clean` checks the kit settings while make reads the Makefile, before any recipe runs, and stops with exit status 2 and a message when `PDK` is given on the make command line with a value other than ihp-sg13g2, when `PDK_ROOT` is set but empty, or when `$PDK_ROOT/ihp-sg13g2` is no folder. A stopped target writes no file. A target or script that lacks its input (the results of `make report` and `make offgrid`, the libraries of `make map`) names the missing file and the command that makes it, usually `make sample`.

`signoff` is a tool that the project needs and does not contain. It is installed on the machine, and `signoff help` describes it. Only a run whose last line is `SIGNOFF PASS` is signed off.

The device model is also available as OpenSTA commands once the package is loaded in `sta` (`lappend auto_path` to the checkout, then `package require undac`). `help set_nbti_model` lists the arguments of each.

| command            | does                                                                                         |
|--------------------|----------------------------------------------------------------------------------------------|
| set_nbti_model     | sets A, B and any model constant, or reads a parameter file                                  |
| set_nbti_mission   | sets the years, stress supply and stress temperature                                          |
| report_nbti_model  | prints the equations as evaluated, the parameters in force and a worked point                 |
| report_stress_duty | prints the duty, mean shift and sigmas of every pMOS of a cell in netlist order, or of an instance with the probabilities taken from its propagated activity, in mV |
| write_aged_netlist | writes the fresh or aged subcircuits of cells, corners and conditions, at the default or given probabilities |
| characterize_cells | runs the sessions of cells, corners and conditions, at the default or given probabilities; `-withheld skip` leaves the withheld arcs out, and `-leave` further arcs that the libraries then withhold |
| write_aged_liberty | writes the Liberty of a corner and one or more conditions from the results, and prints the withheld arcs |
| check_undac_reads  | fails where an Undac library's tables do not time its cells in a design or are of another corner than the kit's, where an instance has no Liberty cell, or where parasitics miss a corner |

A condition is `fresh`, `agedNy` (N years at 125 C at the nominal supply of the corner's domain, 1.20 V for the 1.08, 1.20 and 1.32 V corners and 1.50 V for the 1.35, 1.50 and 1.65 V ones, with the default probabilities), or a label of the user's own (lower-case letters, digits and underscores), which takes the mission of `set_nbti_mission` and the probabilities given with `-probabilities`. The first run under a label binds it to its mission, model parameters and probabilities in the build folder (`build/conditions/`), and a second definition under the same label and domain is refused with a message that names both. Every written library states in its header the mission, the model parameters, the probabilities of each cell and the arcs that it withholds, with their reasons. The aged tables hold at those probabilities and are not a bound for other ones.

The document "Undac libraries in OpenSTA and Yosys" in `doc/` gives the order in which OpenSTA must read the kit's Liberty and an Undac library, the recipe for one corner, for fresh and aged corners with `define_corners`, and for Yosys (`dfflibmap` on the Undac library, `abc` on the kit's, because an Undac library holds no combinational cell). Read before the kit's Liberty, an Undac library names the instances while the kit's tables time them.

`make library CORNER=typ_1p20V_25C` characterises every described cell that has arcs, writes `liberty/typ_1p20V_25C/`, checks every cell of every constraint table between grid points (the check keeps each arc's rows in `build/run/offgrid`, so a repeated run searches only the arcs whose tables or inputs changed), signs it off with `signoff/undac_typ_1p20V_25C.toml` and writes `reports/library_typ_1p20V_25C.md`. A session of more than 3000 planned runs (sg13g2_sdfbbp_1) runs in parts, one ngspice process each on a shared store of finished arcs, and so does its off-grid search; `JOBS` sets how many processes run at once (2 by default), and a value above the number of CPUs that the process may use (2 under `taskset -c 0,1`) is refused before any run. The library is committed, and `make library-check` (part of `make check`) holds it to the netlists written afresh. A session reruns only the units whose inputs changed, and a unit's inputs include just the package files that its kind of run reads, so a change to the Liberty writer or a report reruns nothing. `make release-check` fails on any stale corner and runs the release sign-off of the sample and of every committed corner.

`make async-arcs CORNER=typ_1p20V_25C` writes the when-less clear and preset arcs of the committed library again. The sessions of each cell run those arcs and the resting arc alone (`characterize_cells -leave` of every other arc, in `build/async/CELL`), because the resting arc's side is the one that the passive and leakage runs hold. The writer writes them, `scripts/async_arcs.tcl` puts their timing and internal_power groups in place of the committed ones, and `make library-check` follows. A header line after the inputs line names the run and the digest of the code that measured the new groups.

`make side-states` runs every legal side state of the delay arcs of sg13g2_sdfbbp_1 at one grid point and fails when a description does not hold the slowest; its report is `reports/side_states_typ_1p20V_25C.md`.

`make convergence` searches every point of the convergence study of constraint values (the four points of design review DR22 and the slowest-ramp corner of every kind of check, at typ_1p20V_25C, fresh) at the step rule, with half its steps and at half its resolution, and fails when a value moves by 0.1 ps or more; its report is `reports/convergence_typ_1p20V_25C.md`. A point already stored from the same settings and measurement code is not searched again.

`make study` runs the drain-current study of the shift source, and `make duty` the stress duty of every pMOS of the six cells at their default probabilities. Both write their reports to `reports/`.

## 2. Tools

The tools below are used by the flow and its checks.

| tool                     | use                                                                                                  |
|--------------------------|------------------------------------------------------------------------------------------------------|
| ngspice 45               | every simulation, with the kit's compiled PSP loaded by a copy of the kit's `.spiceinit` in each run folder |
| OpenSTA (`sta`)          | the model commands, the Monte Carlo bench, reading the written Liberty in sign-off, and `write_path_spice` on an aged netlist in the unit tests |
| Yosys                    | reading the written Liberty in sign-off, and mapping `designs/shift4.v` onto it                     |
| tclsh 8.6 with tcllib    | the package, its scripts and tests (tcllib from Debian's package `tcllib`, also for the Monte Carlo draws) |
| signoff                  | judging the built Liberty against the kit and against its own ngspice runs                            |

## 3. Repository layout

The table below gives where each part lives.

| path              | contents                                                                                           |
|-------------------|----------------------------------------------------------------------------------------------------|
| `undac/`          | the Tcl package: kit reader, device model, duty, netlist writer, ngspice sessions, characterisation, flow, Liberty writer |
| `cells/`          | one description per cell: pins, function, sequential group, arcs with side states, state probabilities |
| `decks/`          | SPICE deck templates                                                                               |
| `designs/`        | small designs for the mapping check                                                                |
| `scripts/`        | command-line scripts of the flow                                                                   |
| `signoff/`        | sign-off configuration, the locked limits and the list of open items                               |
| `tests/`          | unit tests, with `tests/cases/` for inputs written by the project and `tests/faults/` for planted patches. Files taken from elsewhere would go in `tests/fixtures/`, which does not exist because no test needs one yet |
| `liberty/sample/` | committed Liberty of the CI sample, compared with each new build by sign-off                       |
| `liberty/typ_1p20V_25C/` | committed typical library of every characterised cell, signed off in CI against netlists written afresh |
| `reports/`        | short committed reports, each naming the run that made it                                          |
| `doc/`            | documents, with an index                                                                           |
| `build/`          | run folders, netlists, results and Liberty of each run (not committed)                             |

## 4. Results

The CI sample signs off with `SIGNOFF PASS` on `.ci/run` (a clean clone under `taskset -c 0,1`, 20 min, commit 3c6a3ae; reports/sample.md). Its kit median error is 1.85% at typ_1p20V_25C, its worst sign-off delay or slew error is +3.28% fresh and +3.73% aged, and its worst constraint or pulse-width error between grid points is +5.82 ps against 5.91 ps fresh and +5.65 ps against 6.03 ps aged (the CLK pulse width at 0.0593 ns). The sample's sessions leave out the RESET_B removal and the RESET_B pulse width of sg13g2_dfrbp_1 (`SAMPLE_LEAVE` in the Makefile), and its header says so.

The committed typical library holds all six cells, sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1 and sg13g2_slgcp_1, fresh and aged10y. It was made by `make library` (sessions of commit e7cf2b5, written, checked between grid points at every cell and signed off at commit dbeb4f1; reports/library_typ_1p20V_25C.md is the report of that run). Its when-less clear and preset arcs (RESET_B of sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dllrq_1, RESET_B and SET_B of sg13g2_sdfbbp_1) were then written again with the larger-of-both-levels merge by `make async-arcs CORNER=typ_1p20V_25C` at commit 2b80457, which replaced their timing and internal_power groups and left every other line as it was; its header says so. The sign-off of that run (its `make library-check`) gives `SIGNOFF PASS` and a kit median error of 2.21% over the six cells (2.22% in the sign-off before the rewrite), and every written constraint and pulse-width table lies within its bound at every cell. It writes 43 of the kit's 64 timing groups of the six cells. 21 arcs are withheld because their tables missed the bound at one or more cells (two of sg13g2_dfrbp_1, one of sg13g2_dfrbp_2, two of sg13g2_dlhq_1, four of sg13g2_dllrq_1, nine of sg13g2_sdfbbp_1, three of sg13g2_slgcp_1); they stand in `signoff/pending` with their errors, and the CI sample leaves the two of sg13g2_dfrbp_1 (its D setup and hold) out too. Its constraint and pulse-width tables predate the converged searches, so it stands in `signoff/pending` as `stale:typ_1p20V_25C`.

The Undac characterisation of sequentials (sections 5 to 9) gives the runs and the session benchmark, the Undac device model gives the model, the drain-current study and the Monte Carlo check, and reports/ holds the short reports of those runs.

## 5. Open items

Every part of the plan that is not built yet stands in `signoff/pending`, one row each with its reason. The Undac design review in `doc/` keeps each finding of the review with the test or run that covers it.
