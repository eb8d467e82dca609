===================
Undac design review
===================

The plan of Undac was reviewed before any design work, by reviewers who had
only the requirements and the plan. They worked concrete cases through it with
short ngspice, OpenSTA and arithmetic checks, and reported the faults that they
could show. The fixes are part of the Undac architecture. This document keeps
each finding with its failing case, its severity, the fix and the test or run
that covers it. Where the part that a finding concerns does not exist yet, the
covering column says "not built yet" and the part stands in signoff/pending.

1. Findings
===========

The findings of the first review are listed below, one row each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR1
     - CLK to Q of sg13g2_dfrbp_1 at 2.5074 ns input slew and 1 fF load.
       A 10 ps step, taken from the input ramp alone, made the Q slew
       2.4 ps too slow at typ_1p20V_25C and 4.6 ps too slow at
       fast_1p65V_m40C, beyond the 2 ps bound.
     - high
     - The largest step is a twentieth of the faster of the input ramp and
       the expected output edge, which a coarse first run of the same point
       gives (``max_step`` in undac/characterise.tcl). Constraint and pulse
       runs take a fifth of it before their window and a tenth or a
       twentieth inside it (``run_steps``, DR23). Undac architecture,
       section 6.
     - Convergence tests in tests/test_characterise.tcl: CLK to Q and clear
       at 18.6 ps input and 1 fF at fast_1p65V_m40C (halving the step moves
       nothing by more than 0.5 ps or 0.5%). The constraint and pulse steps
       are held by the tests of DR23.
   * - DR2
     - The constraint values of sg13g2_dfrbp_1 span about 1 ns (setup from
       -169 ps to +606 ps in the kit's tables, pulse widths up to 4.1 ns).
       Eight halvings of a fixed bracket end 3 to 4 ps wide, and a bracket
       that misses the answer converges to its end without an error.
     - high
     - Every search starts from a bracket seeded by the neighbouring point
       (``seeded_search``) or found by a coarse scan at the first point
       (``scan_search``). ``refine`` fails when the two ends do not give
       opposite results and when it runs out of its count limit (DR22).
       Undac architecture, section 6.
     - Tests in tests/test_search.tcl: ends that do not bracket fail, a
       count limit one run short fails. In tests/test_characterise.tcl an
       answer just past a bracket end is found (``seeded_just_past_*``),
       and one setup value is checked against runs 0.1 to 0.3 ps on each
       side of it (``setup_against_scan``).
   * - DR3
     - With the measured step costs, one flip-flop session takes 20 to 27
       core minutes. The planned two-cell CI sample came to about 90 core
       minutes, or 65 to 73 minutes on two cores, over the 60-minute limit
       of CI.
     - high
     - Budgets recomputed (Undac architecture, section 13.3). The CI sample
       is sg13g2_dfrbp_1 alone, and CI must end within 45 minutes on two
       cores.
     - .ci/run timed under ``taskset -c 0,1`` on a clean clone: 25 min at
       commit f93ca71, with sample sessions of 14.6 and 16.1 min and the
       sign-off of the committed typical library included (Undac
       characterisation of sequentials, section 5).
   * - DR4
     - ``write_path_spice`` stops with error 1605 on the kit's cell netlist,
       because it takes the last word of the line after each X line
       (``m=1``, ``.ends``) as a subcircuit that the file must define. An
       aged netlist in the kit's form fails the same way.
     - high
     - The netlist writer ends the line after every X line with a comment
       that names the device subcircuit and the cell
       (``* sg13_lv_pmos in sg13g2_dfrbp_1``). A bare ``* sg13_lv_pmos`` is
       not enough, because OpenSTA 3.1.0 then looks for ``sg13_lv_pmos`` in
       the file and stops with the same error. Undac architecture,
       section 5.1.
     - Test in tests/test_netlist.tcl that runs ``write_path_spice`` on a
       written aged netlist and gets a deck. The kit's own netlist is the
       negative control and must give error 1605.
   * - DR5
     - On a path through sg13g2_dfrbp_1, sg13g2_dlhq_1 and sg13g2_sdfbbp_1,
       the deck from ``write_path_spice`` tied every side input to 0 V (the
       launching flip-flop held in reset, the clock gate closed), set no
       starting state, used a 0.1 ps step, and had no ``.meas``, no
       ``.temp`` and no input load of the endpoint cell.
     - high
     - Case analysis on resets, sets, scan enable and gate enable before the
       deck is written, a reset pulse or ``.ic`` for the starting state, the
       project's step rule, ``.temp`` and ``.meas`` lines, and the endpoint
       cell instantiated. Undac architecture, section 9.
     - Not built yet (timed-path cross-check).
   * - DR6
     - The path design used sg13g2_slgcp_1 and sg13g2_sdfbbp_1, which the CI
       sample does not build, so OpenSTA could not link it in CI.
     - high
     - A CI path design of sample cells only, and a six-cell design for the
       whole-library target. Undac architecture, section 9.
     - Not built yet (timed-path cross-check).
   * - DR7
     - The Monte Carlo check compared the drawn spread with
       eta*sqrt(Nmean) computed beside the sampler. A patch that writes the
       variance into (M8) changed the drawn offsets and the reference alike
       (0.57 mV against 0.57 mV), so the check passed.
     - high
     - The reference is the sigma that the model reports. (M8) is compared
       with a hand value from the measured Vth0_min, and (M6) and (M7) with a
       hand value at one device. Undac architecture, section 10.
     - Sign-off bench ``montecarlo`` with the rows
       ``monte_carlo_sigma``, ``monte_carlo_mean`` and
       ``monte_carlo_fresh_sigma`` in signoff/undac.toml. The sampler draws
       trap counts from a Poisson law with mean Nmean, never from the
       reported sigma, and the fresh spread is compared with (M8) computed
       in the bench from its own Vth0_min measurement. The faults
       ``variance_for_sigma_m7`` and ``variance_for_sigma_m8`` must fail
       those rows on value. Hand values of (M6), (M7) and (M8) in
       tests/test_model.tcl (``eta_hand``, ``sigma_dc_hand``, ``m8_hand``,
       ``m8_hand_measured``). In the CI run of commit 3dce672 the rows
       passed (worst 0.308 mV, 1.77 and 2.01 standard errors) and both
       faults failed them (Undac device model, section 8).
   * - DR8
     - In sg13g2_dllrq_1 with the latch open and D high, RESET_B rising
       drives Q high. Only the clear arc was planned, so this change had no
       arc, and sign-off of kind models only notes a missing arc.
     - medium
     - A RESET_B to Q preset arc (positive_unate) for sg13g2_dllrq_1, and the
       arc set of every cell compared with the kit's Liberty, each difference
       listed in the cell description with its reason. Undac architecture,
       section 6.
     - Arc-set comparison with the kit's Liberty in tests/test_liberty.tcl
       for sg13g2_dfrbp_1, and ``arc_keys_*`` in tests/test_cell.tcl for
       every described cell, sg13g2_dllrq_1 with its RESET_B preset arc
       among them. The release run itself: tests ``release_arc`` and
       ``release_rise`` in tests/test_latch.tcl (Q rises when RESET_B is
       released with the latch open on D high).
   * - DR9
     - ``[[rebuilt]]`` would have compared the committed typical-corner
       Liberty, which holds the six-cell library, with the CI build of the
       sample.
     - medium
     - The CI sample Liberty is committed under liberty/sample/ and the whole
       library under liberty/<corner>/. Undac architecture, section 13.1.
     - ``[[rebuilt]]`` in signoff/undac.toml compares liberty/sample/ with
       the sample built in CI. The typical library is committed under
       liberty/typ_1p20V_25C/ and signed off in CI by
       signoff/undac_typ_1p20V_25C.toml, with netlists written afresh.
   * - DR10
     - A ``[[spec]]`` row is judged at every corner, so the Monte Carlo and
       path benches would run at both CI corners and double their cost.
     - medium
     - Those ``[[spec]]`` rows name their corners with a reason. Undac
       architecture, section 13.1.
     - The three Monte Carlo rows in signoff/undac.toml name the aged view
       typ_1p20V_25C_aged10y with their reason, so the bench runs once per
       sign-off. The path rows are not built yet.

2. Second review of the plan
============================

A second review of the plan found the four cases below. Each row gives the
case, its severity, how it is settled and the covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Disposition
     - Covering test or run
   * - 1
     - Nothing holds the setup, hold, recovery and removal tables to the
       bound between grid points. Sign-off simulates constraints at one grid
       point only, so an error between points of the 4 by 4 index would not
       be seen.
     - high
     - Held. On the kit's 4 by 4 index the constraint searched directly at
       the centre of the first interval was up to 14 ps from the table
       (hold) and 41 ps from it (RESET_B pulse width), in a run of
       scripts/offgrid.tcl of commit 8863ee1. The constraint index
       gains 0.1, 0.2 and 0.3 ns, and the related pin also 1.885 ns.
       ``make offgrid`` searches every setup, hold, recovery, removal and
       pulse-width table directly at off-grid slews on both axes, including
       the last interval and the two far corner cells, fresh and aged, and
       fails when an error exceeds 5% or 2 ps. Since DR21 it visits every
       cell of every table.
     - ``make offgrid`` in CI (scripts/offgrid.tcl), with the interpolation
       and point tests of tests/test_characterise.tcl.
   * - 2
     - The constraint criterion judges the clock-to-output delay, but a
       removal run has no output edge (the clear is released after the
       clock, so Q must stay low). The search had nothing to judge.
     - high
     - For sg13g2_dfrbp_1 the removal search judges the peak of Q over the
       whole transient, which must stay within 10% of VDD of its rail.
       Setup, hold and recovery keep the rule of at most 10% push-out of
       the delay on a clocked edge. A latch's hold and removal are judged
       the same way against its closing edge, and a clock gate's setup and
       hold by GCLK over the whole run (Undac characterisation of
       sequentials, sections 8 and 9).
     - Tests removal_late_release and removal_early_release in
       tests/test_characterise.tcl (Q stays low when the clear is released
       1 ns after the clock, and a 1 is captured when it is released 1 ns
       before), the removal tables of the CI sample, and the removal point
       that sign-off simulates. For the latches, ``hold_inside``,
       ``hold_outside``, ``removal_inside`` and ``removal_outside`` in
       tests/test_latch.tcl, and for the clock gate ``setup_fall_inside``,
       ``setup_fall_outside`` and ``runt_seen`` in tests/test_gate.tcl.
   * - 3
     - Aged results and netlists were found by their label alone (aged10y),
       so results made with other model parameters, another mission or other
       probabilities would reach the Liberty without notice.
     - high
     - Every aged results file and aged netlist stores the model parameters,
       the mission and the probabilities. A label and a supply domain are
       bound to one definition under a build folder by the first request
       that writes a netlist or runs a session, a request with another
       definition is refused, and the Liberty writer rejects results whose
       stored settings differ from that binding. An agedNy label accepts
       only its own mission and the default probabilities.
     - Tests in tests/test_flow.tcl (``bind_*``, ``bound_*``, a mission or
       probabilities that differ from an agedNy label) and
       tests/test_liberty.tcl (``changed_model_rejected``,
       ``changed_probabilities_rejected``, ``changed_mission_rejected``,
       ``unbound_rejected``).
   * - 4
     - The inverse method calibrates the ground signature with uniform
       shifts on every pMOS, while ageing shifts each pMOS by its own duty
       and size. A signature aged by the model and inverted through a
       uniform calibration can return a biased shift.
     - medium
     - Not built yet. The calibration rule is kept in the pending row of the
       inverse method: calibrate with the model's own per-transistor shift
       pattern, scaled to several mean shifts.
     - Not built yet.

3. Review of the changes after the first landing
================================================

The plan then gained search seeding, shorter run windows, up-front input
checks, arc-by-arc resume, commands run through OpenSTA, a rule for designs
that mix Undac and kit cells, and a typical-library sign-off in CI. A review
of these changes found the five faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR11
     - A run window that ends a fixed 0.25 ns after the later input edge
       ends 0.266 ns after the clock's 50% point at an 18.6 ps clock. The
       kit's CLK to Q of sg13g2_sdfbbp_1 is 0.303 ns at typ_1p20V_25C, and
       the 10% push-out limit of sg13g2_dfrbp_2 is 0.268 ns, so both bracket
       ends fail and the cell is left out.
     - high
     - A window ends at the later input edge plus 1.1 times the point's
       reference delay plus one output edge. Undac architecture, section 6.
     - Constraint and pulse runs end at the later input edge's 50% point
       plus 1.1 times the point's reference delay plus one output edge
       (``delay_share`` in undac/characterise.tcl). Removal keeps a 0.5 ns
       tail, which a reduced-grid comparison showed to be needed (Undac
       characterisation of sequentials, section 2). Tests ``window_*`` in
       tests/test_seeds.tcl. On sg13g2_sdfbbp_1 at slow_1p08V_125C, tests
       ``slow_setup_brackets`` and ``slow_reference_delay`` in
       tests/test_sdfbbp.tcl find a D setup at 18.6 ps on both pins with
       the window scaled by a reference delay above 0.3 ns; no session of
       that corner has been run.
   * - DR12
     - If the aged sample session waits for the whole fresh session, the two
       run in series and CI rises from 26 to 30 minutes to 40 to 44 minutes
       before the typical-library sign-off is added.
     - high
     - An aged arc waits only for its stored fresh arc, so both sessions
       still run side by side. Undac architecture, sections 6 and 13.3.
     - An aged constraint or pulse arc waits for the stored fresh arc of
       the same cell and corner, while that session runs, and is seeded
       from it (``seed_unit`` in undac/session.tcl). The flow queues
       the fresh job first and marks each session's end, so a failed fresh
       session releases the aged one. Tests in tests/test_seeds.tcl, and
       the session benchmark in the Undac characterisation of sequentials,
       section 6.
   * - DR13
     - An arc digest over netlist, corner, model, mission, grid and step
       rule misses the cell description, deck templates, measurement code
       and kit model files, so a corrected side state keeps the old stored
       arcs, and a change that cuts every shift by 70% still passes
       sign-off's one point per table.
     - medium
     - The digest covers every file the deck reads, the ngspice version, the
       cell description, the templates and the package sources, and each
       committed library's header carries the digest of what made it.
       Undac architecture, sections 6 and 13.1.
     - Each finished unit (an arc, the input pins or the leakage) is stored
       in the run folder with the digests of the netlist, the kit's
       model files, the ngspice version, the cell description without
       its arcs, the deck template, the package sources, the corner and
       its header, the model, mission and probabilities, the grid, the
       step rule and its own arc entry. Tests in tests/test_resume.tcl: a
       changed side state reruns that arc alone, a changed netlist reruns
       every unit, and a session resumed after a lost unit gives results
       equal to the whole session. Each written library's header holds the
       digest of its netlists, cell descriptions, deck template and kit
       model files, and ``make library-check`` (part of ``make check``)
       fails when the netlists written afresh in CI give another
       (scripts/library_inputs.tcl). Test ``inputs_netlist_changed`` in
       tests/test_liberty.tcl: a changed shift source in a netlist fails
       the check.
   * - DR14
     - ``sta -no_init -no_splash -exit script.tcl -cells ...`` prints its
       usage and exits 1, and without ``-exit`` a script that raises an
       error still exits 0.
     - medium
     - Options reach the commands through a generated Tcl file or the
       environment, and every call is ``sta -no_init -no_splash -exit``.
       Undac architecture, section 8.
     - The Makefile writes each flow step (``characterize_cells``,
       ``write_aged_liberty``, ``write_aged_netlist``) into a Tcl file under
       build/ and runs it with ``sta -no_init -no_splash -exit``. The Monte
       Carlo bench runs the same way with its options in the environment.
       Tests in tests/test_sta.tcl: a generated script with a planted error
       exits non-zero with ``-exit`` and 0 without it.
   * - DR15
     - The kit's sg13g2_sdfbbp_1 has CLK to Q arcs with ``when : SCE`` and
       non-sequential SET_B checks. An Undac file without them, read after
       the kit into the aged corner, gave warning 1111, and those arcs were
       timed with the kit's fresh tables.
     - medium
     - The written arc keys equal the kit's, ``when`` included, and the
       mixed-design flow fails on warning 1111. Undac architecture,
       sections 6 and 9.
     - The arc keys of the kit reader and of the written cells include
       ``when`` (tests ``kit.liberty.arcs_when`` in tests/test_kit.tcl and
       ``arc_keys_*`` in tests/test_cell.tcl, for every cell with arcs).
       sg13g2_sdfbbp_1 is written with both CLK to Q and Q_N groups, one
       with ``when : "SCE"``, and the SET_B to RESET_B
       ``non_seq_setup_rising`` and ``non_seq_hold_rising`` groups
       (``arc_keys_sg13g2_sdfbbp_1``, and sign-off's liberty check of the
       typical library).
       The mixed-design flow that fails on warning 1111 is not built yet,
       because the timed-path cross-check is not built.

4. Review of corners, per-arc indexes and path decks
====================================================

The plan then gained an index per constraint arc, a header that says how a
library was made, condition labels bound to a mission, the completion of
exported path decks, committed libraries at every corner held in CI by cheap
checks, and histograms. A review of these changes found the five faults
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR16
     - The kit's typ_1p20V_25C Liberty read into two corners and the
       committed aged library into ``aged`` gave 13 distinct warnings 1111:
       the eleven withheld arcs and the sg13g2_slgcp_1 CLK pulse width,
       written with a rise constraint only. A withheld arc is not gone after
       the kit's Liberty, because OpenSTA times it with the kit's fresh
       table.
     - high
     - The written file lists every withheld arc with its reason in its
       header, ``write_aged_liberty`` prints them, and the usage document
       says what a withheld arc becomes in each read order. The mixed read
       may give warning 1111 only for the arcs that the header lists.
       Undac architecture, sections 7, 9 and 13.1.
     - Header lines of every written library list its withheld arcs with the
       reasons of the cell descriptions (tests ``withheld_header_rows``,
       ``withheld_no_timing_group`` and ``six_withheld_listed`` in
       tests/test_liberty.tcl), and ``write_aged_liberty`` prints them
       (``latch_withheld_printed`` in tests/test_sta.tcl). The usage
       document gives both reads, measured by tests/test_usage.tcl:
       ``undac_alone_unconstrained`` (the RESET_B recovery of
       sg13g2_dllrq_1 is unconstrained with the Undac library alone) and
       ``kit_then_undac_unpaired_are_withheld`` with
       ``kit_then_undac_kit_recovery`` (after the kit's Liberty the
       warnings 1111 of that cell are exactly its withheld arcs, and the
       kit's recovery table times it). The mixed-read check of every
       committed corner in CI, with a planted unpaired arc, and the arc-set
       test with table groups are not built yet (the sg13g2_slgcp_1 CLK
       pulse width is the issue that completes the typical library).
   * - DR17
     - A clock through sg13g2_slgcp_1 to two sg13g2_dfrbp_1: the exported
       deck ties GATE and SCE of the clock gate to 0 V, so GCLK never rises
       and every path clocked through the gate fails its edge check.
     - high
     - The side inputs of every clock-path cell are set by
       ``set_case_analysis`` before the deck is written. Undac architecture,
       section 9.
     - Not built yet (timed-path cross-check, signoff/pending).
   * - DR18
     - A change to measurement code that only slow corners or latches reach
       leaves every header digest equal, so CI and a release pass on stale
       tables.
     - high
     - A second header digest over the measurement sources. CI fails unless
       every stale corner stands in signoff/pending, and a release fails
       while any corner is stale. Undac architecture, section 13.1.
     - Built. Each library's third line holds the digest of the package
       files that its units read, and ``make stale`` runs in ``make
       check``. tests/test_sources.tcl: ``copy_*`` append a line to
       undac/constraint.tcl in a copy of the project, and the check fails
       until both committed corners stand as ``stale:``, passes then, and
       fails on the sample's row once the file is restored;
       ``copy_release_fails`` for ``make release-check``; ``verdict_*``
       with the stale library first and last. tests/test_resume.tcl
       ``code_*``: a changed Liberty writer, report, command or off-grid
       file reruns no unit, and a changed search reruns the constraint and
       pulse units only. The committed typical library stands as stale
       until it is made again.
   * - DR19
     - The whole target was budgeted at about 25 core hours, while one
       typical library costs 8.4 core hours and the fastest corner about
       1.9 times that by its output slews.
     - medium
     - Per-corner cost ratios from sessions timed side by side, and corners
       grouped into issues by cost. Undac architecture, section 13.3.
     - Fresh sg13g2_dfrbp_1 sessions timed side by side before the corner
       issues were filed: 1.29 times the typical corner at fast_1p65V_m40C
       and 0.88 times at slow_1p08V_125C, given with their runs and times
       in the characterisation document, section 6. No test covers a
       cost. Each corner's issue gives its core hours.
   * - DR20
     - ``aged10y`` meant ten years at the corner's own supply and a label
       was bound to one mission, so the slow corner would be refused after
       the typical one, or, read per corner, the setup-critical
       slow_1p08V_125C would carry the least ageing (73.4 mV of DC-stress
       shift at 1.08 V against 78.9 mV at 1.20 V).
     - medium
     - ``agedNy`` is N years at 125 C at the nominal supply of the corner's
       supply domain (1.20 V for the 1.08, 1.20 and 1.32 V corners, 1.50 V
       for the 1.35, 1.50 and 1.65 V corners), with the default
       probabilities. A label and a domain name one mission, one parameter
       set and one set of probabilities under a build folder, and another
       one needs a label of its own. Undac architecture, section 2.
     - Tests in tests/test_flow.tcl: ``domain_supply_*`` (each corner's
       stress supply), ``mission_corner_supply_refused`` (a 1.32 V mission
       under aged10y), ``bind_second_model_refused``,
       ``bind_second_probabilities_refused`` and
       ``bind_second_mission_refused`` (a second definition under one label
       and domain is refused naming both), ``bind_other_domain_free`` and
       ``bind_all_or_none``; in tests/test_sta.tcl
       ``probabilities_second_refused``. The header of each written aged
       library states the mission.

5. Scan of the constraint tables between grid points
====================================================

After the repair of the first user trial, the constraint tables of the
committed sample were searched directly at the centre of every cell of
their grids with the project's own search, beside the off-grid check,
which then visited the diagonal cells and the two far corner cells (8 of
the 42 cells of a 7 by 8 table). The fault below was found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR21
     - sg13g2_dfrbp_1 at typ_1p20V_25C, fresh and aged10y: 17 of 504 cell
       centres of the setup, hold, recovery and removal tables lay beyond
       the bound, 12 of them at clock slews of 0.516 to 1.263 ns. The worst,
       the D CLK hold_rising fall_constraint at 0.8897 ns data and
       2.1962 ns clock slew, was 6.88 ps off against 2.00 ps. The off-grid
       check passed, and sign-off compares constraints only roughly.
     - high
     - Built. The off-grid check visits every cell of every constraint
       table at the point where the table's own second differences put the
       largest interpolation error (``cell_point``), and decides each cell
       by two runs at the ends of the bound around the table value under
       every side state (``bound_interval``, ``bracket_within``). A cell
       that fails is searched in full, the diagonal and the two far corner
       cells are searched in full from the same two runs
       (``bounded_search``), and the report gives each table's cells
       checked, cells searched in full and worst error. Run at every cell,
       the sample's tables missed between 0.51636 and 1.263 ns of both
       pins and between 0.0186 and 0.1 ns of the related pin, so the
       constraint index gains 0.8897 ns and the related pin 0.0593 and
       0.8897 ns. Undac architecture, section 6.
     - tests/test_offgrid.tcl: ``bracket_above_inside``,
       ``bracket_above_outside``, ``bracket_below_inside``,
       ``bracket_below_outside`` and the ``row_`` cases of the same values
       (a direct value just inside and just outside the bound on each
       side), ``bracket_sides_failing_first`` and
       ``bracket_sides_failing_last`` (side states in both orders),
       ``cell_point_same_sign``, ``cell_point_first_axis``,
       ``cell_point_second_axis``, ``cell_point_mirrored`` and
       ``cell_point_border`` (a table whose corners all differ),
       ``cell_point_ragged``, ``cell_point_garbled`` and
       ``summary_garbled`` (a garbled table or row fails); in
       tests/test_characterise.tcl ``bracket_against_search_inside`` and
       ``bracket_against_search_outside`` (one bracket decision against a
       full search of ngspice runs at the same point); in
       tests/test_resume.tcl the ``offgrid_`` tests (the check resumed arc
       by arc); the planted faults ``bracket_low_end`` and
       ``bend_sign_reversed`` of signoff/undac.toml; ``make offgrid`` in CI
       on the sample, and the off-grid step of ``make library`` on the
       typical library (sessions of commit e7cf2b5, checked and signed off
       at commit dbeb4f1: every written cell within its bound, 21 arcs
       withheld with their errors, reports/library_typ_1p20V_25C.md and
       Undac characterisation of sequentials, section 12).

6. Search resolution against the bound
======================================

After the check of every cell withheld 21 arcs of the typical library,
four of its misses were searched again with the project's own search at
0.05 ps instead of 1 ps, at the miss and at the grid points around it.
The fault below was found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR22
     - A searched value was the passing end of its last bracket, so at
       1 ps a table value lay up to 1 ps above the true one, half of the
       2 ps floor of the bound, and an error reported by a full search
       carried up to 1 ps of either sign. Four misses that the check
       reported as 2.50 ps measured 2.47 ps (sg13g2_dfrbp_1 D hold fall,
       0.703 / 1.885 ns), 2.42 ps (sg13g2_sdfbbp_1 D setup fall, 0.0593 /
       0.703 ns) and 2.20 ps (sg13g2_dllrq_1 D setup rise, 0.1 / 0.703 ns),
       beyond 2.00 ps, and 1.92 ps (sg13g2_dfrbp_1 D setup fall, 0.2 /
       0.703 ns), within its 2.17 ps.
     - high
     - Built. Every constraint and pulse-width search, in the sessions and
       in the full searches of the off-grid check, ends at a bracket of
       0.05 ps (``refine`` in undac/search.tcl). Where both ends carry the
       push-out measure (the output delay over 1.1 times its reference,
       less one), in constraint and pulse runs, the next run is the regula
       falsi point of the Illinois variant and the value is the zero of
       the line through the last ends; elsewhere the bracket is halved and
       the value is its middle. Characterisation of sequentials, sections 2 and 13.
     - tests/test_search.tcl: the root of a linear, a convex, a concave
       and a steep measure within 0.1 ps inside the count limit, a failing
       end without an edge (halving), ends that do not bracket, a count
       limit one run short, a bracket just inside and just outside the
       resolution, a missing or garbled result. tests/test_convergence.tcl:
       halving the resolution moves one point of each kind by less than
       0.1 ps, and a setup and a hold of sg13g2_dfrbp_1 agree within
       0.1 ps with a halving to 0.01 ps at a twentieth of the output edge
       everywhere. ``make convergence`` at the four points above and the
       slowest-ramp corner of every kind (reports/convergence_typ_1p20V_25C.md).
       The four points in the off-grid report of a rebuilt typical library
       are not run yet, because that library is not rebuilt in this issue
       (signoff/pending, ``stale:typ_1p20V_25C``).

7. Fourth review: converged values, an index per arc and the order of the library work
======================================================================================

The plan then gained the 0.05 ps search (DR22), an index per arc, and an
order of work. One reviewer who had no part in these changes read them
against the requirements and the whole plan, with short ngspice runs of
the project's own search. The faults below were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR23
     - sg13g2_dfrbp_1 D CLK hold_rising fall_constraint at 0.703 / 1.885 ns,
       fresh, searched to 0.02 ps moved by 0.33 ps from 5 to 10 steps per
       output edge and by a further 0.09 ps from 10 to 20, while the DR22
       verdicts are decided by margins of 0.20 to 0.47 ps. A tenth
       everywhere costs about 1.8 times the constraint runs.
     - high
     - Built. Constraint and pulse runs take a fifth of the fastest input
       ramp or output edge outside their window, which opens at the 50%
       point of the earlier input edge of the check, and a tenth inside it
       (a twentieth in runs judged by a level, whose window closes one
       matching delay after the later edge). ngspice has one largest step
       per transient, so the finer step is held by a sine and cosine guard
       in the session deck (``run_steps``, ``window_step`` and ``run`` in
       undac/characterise.tcl); breakpoints cost more. The trapezoidal rule
       at a tenth everywhere was cheaper but moved slow-ramp values by up
       to 1.69 ps on halving. Characterisation of sequentials, sections 3
       and 13.
     - tests/test_window.tcl: halving the steps or the resolution moves the
       point above by less than 0.1 ps; the largest step inside a window
       is at most its fine step. The planted fault ``window_step_coarse``
       of signoff/undac.toml (the coarse step inside the window) must fail
       on that value. tests/test_convergence.tcl: one point of each kind at
       18.6 ps. ``make convergence`` (reports/convergence_typ_1p20V_25C.md)
       and the session benchmark of Characterisation of sequentials,
       section 6, with the runs and core minutes before and after.
   * - DR24
     - With the D setup and hold of sg13g2_dfrbp_1 written into the CI
       sample again, its sessions take 3304 and 2612 runs against 1644 and
       1366 (about 15.5 minutes more on two cores), and the off-grid check
       of those two arcs alone 772 runs and 10.3 core minutes a condition,
       so CI rises from about 35 to about 60 minutes.
     - high
     - The sample runs a list of arcs of its own (``characterize_cells
       -withheld skip`` leaves the D setup and hold of sg13g2_dfrbp_1 out,
       and ``-leave`` the RESET_B removal and pulse width, whose converged
       searches (DR22, DR23) took more than half of the sessions), and a
       timed ``.ci/run`` on two cores comes before the sample gains an
       arc. Undac architecture, section 13.3.
     - The timed clean-clone ``.ci/run`` in the closing note of each issue
       that changes the sample; tests/test_leave.tcl and the ``leave_``
       cases of tests/test_sta.tcl for ``-leave``. The sample's left-out
       arcs stand in signoff/pending (``plan:sample:left_arcs``).
   * - DR25
     - A typical library costs 443 core minutes of sessions and 80 of the
       off-grid check, 4.4 hours on two cores from an empty store, so an
       issue that rebuilds it twice, or builds two corners, cannot fit.
     - medium
     - An issue that builds a library is planned for eight cores and builds
       one corner; flow time is planned from core minutes over cores, and on
       a smaller machine the sessions resume from the run store. Undac
       architecture, section 13.3.
     - The closing note of each library issue, with its core minutes and
       wall time. No test covers a cost.
   * - DR26
     - The withheld arcs live in the cell descriptions, which every corner's
       header digest covers, and the writer leaves the same arcs out at
       every corner. An arc that misses at slow_1p08V_125C but passes at
       typ_1p20V_25C either fails the typical library's digest in CI or is
       written at the slow corner beyond its bound; an index of each arc
       kept the same way has the same fault.
     - high
     - Not built yet. Each corner's arc indexes and withheld arcs go into
       a committed file of that corner, a library's inputs digest covers
       its own corner's entries only, and an arc's unit digest covers its
       index. Undac architecture, section 6.
     - Not built yet (signoff/pending, ``plan:check:corner_index``): a test
       that editing one corner's entries changes no other corner's digest,
       and a resume test in which a changed index reruns that arc alone.


8. When-less asynchronous arcs at both clock levels
===================================================

The RESET_B arcs of the committed sample were run directly at both clock
levels, on the grid and between grid points, and compared with the
written delay and slew tables (tests/test_async.tcl at commit 683da08, on
the sample written before the repair). The fault below was shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR27
     - sg13g2_dfrbp_1 RESET_B to Q_N ``preset`` ``rise_transition`` at
       typ_1p20V_25C, fresh: the point kept the whole result of the level
       with the longer delay, so at 18.6 ps and 1 fF the table held the
       clock-high slew of 24.8 ps where the clock-low level gives 35.5 ps
       (5.34 times the 2 ps bound), and at 57.6 ps and 3.8 fF it lay
       6.6 ps below the larger slew (2.67 times the bound). The RESET_B to
       Q ``clear`` ``fall_transition`` at 2.5074 ns and 1 fF missed by
       1.17 times.
     - high
     - Built. Both clock levels are run at the fine step of their own
       output edge, and the delay, the slew and the energy of a point are
       each the larger of the two (``larger_each`` in undac/delay.tcl).
       Characterisation of sequentials, section 2.
     - tests/test_async.tcl: ``larger_each_low_first`` and
       ``larger_each_high_first`` (the delay of one level and the slew of
       the other, in both orders), a negative energy, one level, none, and
       levels with different keys; both levels run directly at 18.6 ps and
       1 fF, at the six centres between the first three slews and four
       loads, and at the clear's 2.5074 ns and 1 fF, against the committed
       sample's tables (worst 0.50 of the bound, at 57.6 ps and 3.8 fF);
       the planted fault ``whole_slower_level`` of signoff/undac.toml.
   * - DR28
     - The committed typical library kept the earlier merge's RESET_B
       slews after DR27 (sg13g2_dfrbp_1 Q_N, 5.34 times the bound,
       tests/test_async.tcl at 5b4abcd).
     - high
     - Built: ``make async-arcs`` wrote its clear and preset groups again.
     - tests/test_async.tcl typical points, tests/test_replace.tcl, fault
       ``timing_groups_only``.
   * - DR29
     - Characterisation of sequentials, section 10, called sg13g2_sdfbbp_1's
       rewritten groups equal; seven had moved (slew +8.45 ps).
     - medium
     - Mended: its row and text give them.
     - Entry-by-entry comparison of the committed files before and after
       3c6f474.
