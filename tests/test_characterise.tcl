# ------------------------------------------------------------------
# test_characterise.tcl : step rule, searches and convergence
# ------------------------------------------------------------------
namespace eval ::test_characterise {
    namespace import ::harness::test
    variable calls 0

    proc above {threshold x} {
        variable calls
        incr calls
        return [expr {$x >= $threshold}]
    }

    # ------------------------------------------------------------------
    # Step rule
    # ------------------------------------------------------------------
    test step_input_limited  {::undac::characterise::max_step {31e-12} 100e-12} -within {1.55e-12 1e-18}
    test step_output_limited {::undac::characterise::max_step {4.179e-9} 33e-12} -within {1.65e-12 1e-18}
    test step_fastest_input  {::undac::characterise::max_step {4e-9 40e-12}} -within {2e-12 1e-18}
    test step_fastest_order  {::undac::characterise::max_step {40e-12 4e-9}} -within {2e-12 1e-18}
    test step_zero_ramp      {::undac::characterise::max_step {0}} -error {*ramp of 0*}
    test step_zero_edge      {::undac::characterise::max_step {1e-9} 0} -error {*output edge of 0*}
    test step_output_fifth   {::undac::characterise::max_step {4.179e-9} 33e-12 5} -within {6.6e-12 1e-18}
    test step_fifth_input_limited {
        ::undac::characterise::max_step {31e-12} 33e-12 5
    } -within {6.2e-12 1e-18}
    test run_steps_coarse_fine {
        lmap step [::undac::characterise::run_steps {4.179e-9 1.17e-9} 33e-12] {format %.3g $step}
    } {6.6e-12 3.3e-12}
    test run_steps_input_limited {
        lmap step [::undac::characterise::run_steps {31e-12 4e-9} 33e-12] {format %.3g $step}
    } {6.2e-12 3.1e-12}
    test ramp_of_slew        {::undac::characterise::ramp 0.6} -within {1e-9 1e-18}

    # ------------------------------------------------------------------
    # Halving (tests/test_search.tcl holds the regula falsi cases)
    # ------------------------------------------------------------------
    set predicate [list [namespace current]::above 0.1234]
    test halving_finds {::undac::characterise::refine $predicate 0.0 1.0 1e-6} -within {0.1234 1e-6}
    test halving_iteration_count {
        set calls 0
        ::undac::characterise::refine $predicate 0.0 1.0 1e-3
        expr {$calls <= 2 + int(ceil(log(1000) / log(2)))}
    } -true

    # A predicate that never settles (alternates) must run out of iterations
    # or fail to bracket, never return quietly.
    proc flicker {x} {
        variable calls
        incr calls
        return [expr {$x == 1.0 ? 1 : ($x == 0.0 ? 0 : $calls % 2)}]
    }
    test halving_flicker_ends {
        set calls 0
        set value [::undac::characterise::refine [list [namespace current]::flicker] 0.0 1.0 1e-3]
        expr {$value > 0.0 && $value <= 1.0 && $calls <= 2 + 10 + 2}
    } -true

    # ------------------------------------------------------------------
    # Seeded search
    # ------------------------------------------------------------------
    test seeded_inside  {::undac::characterise::seeded_search $predicate 0.12 0.01 1e-6} -within {0.1234 1e-6}
    test seeded_just_past_high {
        ::undac::characterise::seeded_search $predicate 0.1133 0.01 1e-6
    } -within {0.1234 1e-6}
    test seeded_just_past_low {
        ::undac::characterise::seeded_search $predicate 0.1335 0.01 1e-6
    } -within {0.1234 1e-6}
    test seeded_no_answer {
        ::undac::characterise::seeded_search [list [namespace current]::above 100.0] 0.0 0.01 1e-6
    } -error {*no passing point*}
    test seeded_always_passes {
        ::undac::characterise::seeded_search [list [namespace current]::above -100.0] 0.0 0.01 1e-6
    } -error {*no failing point*}

    # ------------------------------------------------------------------
    # Scan
    # ------------------------------------------------------------------
    test scan_finds {::undac::characterise::scan_search $predicate 1.0 0.1 20 1e-6} -within {0.1234 1e-6}
    test scan_start_fails {::undac::characterise::scan_search $predicate 0.1 0.01 5 1e-6} -error {*does not pass*}
    test scan_runs_out {::undac::characterise::scan_search $predicate 1.0 0.1 5 1e-6} -error {*no failing point*}

    # ------------------------------------------------------------------
    # Stimulus
    # ------------------------------------------------------------------
    set context [dict create vdd 1.2]
    proc rounded {values} {
        return [lmap value $values {format %.4g $value}]
    }
    test stimulus_edges {
        rounded [dict get [::undac::characterise::stimulus $context {A 0} \
                               {A {{1e-9 2e-10 1} {3e-9 2e-10 0}}}] A]
    } {0 0 9e-10 0 1.1e-09 1.2 2.9e-09 1.2 3.1e-09 0}
    test stimulus_overlap {
        ::undac::characterise::stimulus $context {A 0} {A {{1e-9 2e-10 1} {1.1e-9 2e-10 0}}}
    } -error {*overlaps*}
    test stimulus_pulse_after_edge {
        rounded [dict get [::undac::characterise::stimulus $context {A 0} \
                               {A {{1e-9 2e-10 1} {pulse 3e-9 2e-10 5e-10}}}] A]
    } {0 0 9e-10 0 1.1e-09 1.2 2.9e-09 1.2 3.1e-09 0 3.4e-09 0 3.6e-09 1.2}
    test stimulus_pulse_from_low {
        rounded [dict get [::undac::characterise::stimulus $context {A 0} {A {{pulse 3e-9 2e-10 5e-10}}}] A]
    } {0 0 2.9e-09 0 3.1e-09 1.2 3.4e-09 1.2 3.6e-09 0}
    test stimulus_pulse_overlap {
        ::undac::characterise::stimulus $context {A 0} {A {{1e-9 2e-10 1} {pulse 1.05e-9 2e-10 5e-10}}}
    } -error {*A: pulse at*overlaps*}
    test stimulus_before_zero {
        ::undac::characterise::stimulus $context {A 0} {A {{0.05e-9 2e-10 1}}}
    } -error {*A: stimulus edge*overlaps*}
    test pwl_pulse_without_rails {::undac::spice::pwl 0 {{pulse 1e-9 2e-10 5e-10}}} -error {*no rails*}
    test pulse_full {
        rounded [::undac::spice::pulse 0 1.2 1e-9 2e-10 5e-10]
    } {0 0 9e-10 0 1.1e-09 1.2 1.4e-09 1.2 1.6e-09 0}
    test pulse_triangle_peak {
        lindex [::undac::spice::pulse 0 1.2 1e-9 4e-10 2e-10] 5
    } -within {0.9 1e-12}
}

# ------------------------------------------------------------------
# ngspice checks
# ------------------------------------------------------------------
namespace eval ::test_characterise {
    set spice [file join [::undac::kit_root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set root [file join $::undac::root build test characterise]

    # Halving the step at the fastest point of the fast corner moves no
    # delay or slew by more than 0.5 ps or 0.5%.
    proc converged {first second} {
        set worst 0.0
        dict for {name value} $first {
            if {![string match cell_* $name] && ![string match *_transition $name]} continue
            set other [dict get $second $name]
            set allowed [expr {max(0.0005, 0.005 * abs($value))}]
            set worst [expr {max($worst, abs($other - $value) / $allowed)}]
        }
        return $worst
    }
    set fast [::undac::characterise::open_context sg13g2_dfrbp_1 fast_1p65V_m40C fresh $spice \
                  [file join $root fast]]
    # the run context of a dfrbp_1 arc
    proc arc_context {context key} {
        set arc [::undac::characterise::arc_entry [dict get $context description] $key]
        return [::undac::characterise::with_roles $context $arc]
    }
    set clocked [arc_context $fast {Q CLK rising_edge}]
    set clear [arc_context $fast {Q RESET_B clear}]
    set rule_clocked [::undac::characterise::clocked_point $clocked Q 0.0186 0.001]
    set rule_clear [::undac::characterise::async_point $clear Q 0.0186 0.001]
    set ::undac::characterise::steps_per_edge 40
    set half_clocked [::undac::characterise::clocked_point $clocked Q 0.0186 0.001]
    set half_clear [::undac::characterise::async_point $clear Q 0.0186 0.001]
    set ::undac::characterise::steps_per_edge 20
    test convergence_clocked {converged $rule_clocked $half_clocked} -within {0.5 0.5}
    test convergence_clear {converged $rule_clear $half_clear} -within {0.5 0.5}
    test convergence_measure {converged {cell_rise 0.1} {cell_rise 0.1006}} -within {1.2 0.0001}
    ::undac::spice::close_session [dict get $fast id]

    # One setup value against a scan in 0.1 ps steps: every run 0.1 ps or
    # more above the value passes and every run 0.1 ps or more below it
    # fails, and the measure changes sign between the two runs nearest it.
    set session [::undac::characterise::open_context sg13g2_dfrbp_1 typ_1p20V_25C fresh $spice \
                     [file join $root typical]]
    set typical [arc_context $session {D CLK setup_rising}]
    set setup [::undac::characterise::constraint_point $typical setup rise 0.0186 0.0186 0.12]
    set ramp [::undac::characterise::ramp 0.0186]
    lassign [::undac::characterise::constraint_reference $typical setup rise $ramp $ramp] \
        reference step far edge_time
    set tail [expr {$::undac::characterise::delay_share * $reference + $edge_time}]
    set scanned {}
    foreach offset {-0.3 -0.2 -0.1 0.1 0.2 0.3} {
        set separation [expr {($setup + $offset * 0.001) * 1e-9}]
        lappend scanned [::undac::characterise::constraint_pass $typical setup rise $ramp $ramp \
                             $step $reference $tail $separation]
    }
    test setup_against_scan {set scanned} {0 0 0 1 1 1}

    # A bracket decision against the full search at the same point: a
    # table value 3% above the searched setup puts it within the bound,
    # one 8% above puts it below, as row judges the same direct value.
    set predicate [::undac::characterise::constraint_predicate $typical setup rise 0.0186 0.0186]
    foreach {name share within} {inside 1.03 1 outside 1.08 0} {
        set table_value [expr {$setup * $share}]
        test bracket_against_search_$name {
            lindex [::undac::characterise::bracket_within [list $predicate] \
                        {*}[::undac::characterise::bound_interval $table_value]] 0
        } $within
        test row_against_search_$name {
            lassign [::undac::characterise::row a b 0 0 $setup $table_value] - - - - - - error bound
            expr {abs($error) <= $bound}
        } $within
    }

    # Removal has no output edge to time: Q must stay within the rail margin
    # of 0 for the whole run. Released 1 ns after the clock nothing is
    # captured; released 1 ns before it a 1 is captured and Q rises.
    set removal_step [::undac::characterise::run_steps [list $ramp] 33e-12]
    test removal_late_release {
        ::undac::characterise::constraint_pass [arc_context $session {RESET_B CLK removal_rising}] \
            removal rise $ramp $ramp $removal_step "" "" 1e-9
    } 1
    test removal_early_release {
        ::undac::characterise::constraint_pass [arc_context $session {RESET_B CLK removal_rising}] \
            removal rise $ramp $ramp $removal_step "" "" -1e-9
    } 0

    ::undac::spice::close_session [dict get $typical id]
}

# ------------------------------------------------------------------
# Interpolation and off-grid points
# ------------------------------------------------------------------
namespace eval ::test_characterise {
    # A curved surface on an uneven grid, so every corner differs and a wrong
    # cell or a swapped axis gives another value. The expected values are
    # the bilinear blend of the four corners of the cell written out.
    set index_1 {0.0 1.0 3.0 7.0}
    set index_2 {0.0 2.0 3.0 10.0}
    proc surface {x y} { expr {1.0 + $x * $x + 3.0 * $y * $y + $x * $y} }
    set table [lmap x $index_1 {lmap y $index_2 {surface $x $y}}]
    proc blend {x0 x1 y0 y1 x y} {
        set u [expr {($x - $x0) / ($x1 - $x0)}]
        set v [expr {($y - $y0) / ($y1 - $y0)}]
        expr {(1 - $u) * (1 - $v) * [surface $x0 $y0] + (1 - $u) * $v * [surface $x0 $y1]
              + $u * (1 - $v) * [surface $x1 $y0] + $u * $v * [surface $x1 $y1]}
    }
    test interpolate_on_grid   {::undac::characterise::interpolate $index_1 $index_2 $table 3.0 2.0} \
        -within [list [surface 3.0 2.0] 1e-9]
    test interpolate_off_both  {::undac::characterise::interpolate $index_1 $index_2 $table 0.4 2.5} \
        -within [list [blend 0.0 1.0 2.0 3.0 0.4 2.5] 1e-9]
    test interpolate_last_cell {::undac::characterise::interpolate $index_1 $index_2 $table 6.5 9.0} \
        -within [list [blend 3.0 7.0 3.0 10.0 6.5 9.0] 1e-9]
    test interpolate_swapped_axes {::undac::characterise::interpolate $index_1 $index_2 $table 2.5 0.4} \
        -within [list [blend 1.0 3.0 0.0 2.0 2.5 0.4] 1e-9]
    test interpolate_not_exact {
        expr {abs([::undac::characterise::interpolate $index_1 $index_2 $table 6.5 9.0] - [surface 6.5 9.0]) > 1.0}
    } 1
    test interpolate_outside {::undac::characterise::interpolate $index_1 $index_2 $table 7.1 1.0} \
        -error {*7.1 lies outside*}
    test interpolate_ragged {::undac::characterise::interpolate $index_1 $index_2 [lrange $table 0 2] 1 1} \
        -error {*3 rows for 4 index points*}
}


# ------------------------------------------------------------------
# Run windows
# ------------------------------------------------------------------
namespace eval ::test_characterise {
    # the window opens at the earlier 50% point, in both orders, and
    # closes at the stop or one span after the later point
    test window_to_stop {
        ::undac::characterise::window_step {6e-12 3e-12} {2e-9 1e-9} 3e-9
    } {6e-12 3e-12 1e-9 3e-9}
    test window_to_stop_swapped {
        ::undac::characterise::window_step {6e-12 3e-12} {1e-9 2e-9} 3e-9
    } {6e-12 3e-12 1e-9 3e-9}
    test window_span {
        lmap value [::undac::characterise::window_step {6e-12 3e-12 0.4e-9} {1e-9 2e-9} 3e-9] {format %.3g $value}
    } {6e-12 3e-12 1e-09 2.4e-09}
    test window_span_past_stop {
        ::undac::characterise::window_step {6e-12 3e-12 2e-9} {1e-9 2e-9} 3e-9
    } {6e-12 3e-12 1e-9 3e-9}
    test run_step_garbled {
        ::undac::characterise::run {id x description {inputs {} outputs {}}} {} {} 1e-9 {6e-12 3e-12 x 2e-9} {}
    } -error {*is not {coarse fine from until}*}
    test run_step_empty_window {
        ::undac::characterise::run {id x description {inputs {} outputs {}}} {} {} 1e-9 {6e-12 3e-12 2e-9 1e-9} {}
    } -error {*empty window*}
}
