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
    test ramp_of_slew        {::undac::characterise::ramp 0.6} -within {1e-9 1e-18}

    # ------------------------------------------------------------------
    # Bisection
    # ------------------------------------------------------------------
    set predicate [list [namespace current]::above 0.1234]
    test bisect_finds {::undac::characterise::bisect $predicate 0.0 1.0 1e-6} -within {0.1234 1e-6}
    test bisect_not_bracketed_low {
        ::undac::characterise::bisect $predicate 0.2 1.0 1e-6
    } -error {*does not bracket*}
    test bisect_not_bracketed_high {
        ::undac::characterise::bisect $predicate 0.0 0.1 1e-6
    } -error {*does not bracket*}
    test bisect_empty {::undac::characterise::bisect $predicate 0.5 0.5 1e-6} -error {*empty*}
    test bisect_iteration_count {
        set calls 0
        ::undac::characterise::bisect $predicate 0.0 1.0 1e-3
        expr {$calls <= 2 + int(ceil(log(1000) / log(2)))}
    } -true

    # A predicate that never settles (alternates) must run out of iterations
    # or fail to bracket, never return quietly.
    proc flicker {x} {
        variable calls
        incr calls
        return [expr {$x == 1.0 ? 1 : ($x == 0.0 ? 0 : $calls % 2)}]
    }
    test bisect_flicker_ends {
        set calls 0
        set value [::undac::characterise::bisect [list [namespace current]::flicker] 0.0 1.0 1e-3]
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

    # One setup value against a fine scan in 1 ps steps.
    set session [::undac::characterise::open_context sg13g2_dfrbp_1 typ_1p20V_25C fresh $spice \
                     [file join $root typical]]
    set typical [arc_context $session {D CLK setup_rising}]
    set setup [::undac::characterise::constraint_point $typical setup rise 0.0186 0.0186 0.12]
    set ramp [::undac::characterise::ramp 0.0186]
    lassign [::undac::characterise::constraint_reference $typical setup rise $ramp $ramp] \
        reference step far edge_time
    set tail [expr {$::undac::characterise::delay_share * $reference + $edge_time}]
    set first_pass ""
    for {set offset -4} {$offset <= 4} {incr offset} {
        set separation [expr {($setup + $offset * 0.001) * 1e-9}]
        set pass [::undac::characterise::constraint_pass $typical setup rise $ramp $ramp \
                      $step $reference $tail $separation]
        if {$pass && $first_pass eq ""} {
            set first_pass [expr {$setup + $offset * 0.001}]
        }
        if {!$pass} {
            set first_pass ""
        }
    }
    test setup_against_scan {set first_pass} -within [list $setup 0.001]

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
    set removal_step [::undac::characterise::max_step [list $ramp 33e-12]]
    test removal_late_release {
        ::undac::characterise::constraint_pass [arc_context $session {RESET_B CLK removal_rising}] \
            removal rise $ramp $ramp $removal_step "" "" 1e-9
    } 1
    test removal_early_release {
        ::undac::characterise::constraint_pass [arc_context $session {RESET_B CLK removal_rising}] \
            removal rise $ramp $ramp $removal_step "" "" -1e-9
    } 0

    # Halving the step of constraint runs moves a constraint by no more
    # than the 1 ps resolution of the search, where the output edge bounds
    # the step (both ramps slow) and where a fast input ramp bounds it.
    proc both_steps {context kind edge constrained related seed} {
        set coarse [::undac::characterise::constraint_point $context $kind $edge $constrained $related $seed]
        set ::undac::characterise::constraint_steps_per_edge 10
        unset -nocomplain ::undac::characterise::references
        set fine [::undac::characterise::constraint_point $context $kind $edge $constrained $related $seed]
        set ::undac::characterise::constraint_steps_per_edge 5
        unset -nocomplain ::undac::characterise::references
        return [expr {abs($fine - $coarse)}]
    }
    test convergence_setup_slow {both_steps $typical setup rise 2.5074 2.5074 0.32} -within {0.0005 0.0005}
    test convergence_hold_fast  {
        both_steps [arc_context $session {D CLK hold_rising}] hold rise 0.0186 2.5074 0.066
    } -within {0.0005 0.0005}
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
    # Second differences on an uneven index: x^3 on {0 1 3 7} gives 8 at
    # node 1 and 22 at node 2 (2 ((27-1)/2 - 1) / 3 and 2 ((343-27)/4 - 13) / 6).
    set cubic {0.0 1.0 27.0 343.0}
    test second_difference_node_1 {::undac::characterise::second_difference {0.0 1.0 3.0 7.0} $cubic 1} \
        -within {8.0 1e-9}
    test second_difference_node_2 {::undac::characterise::second_difference {0.0 1.0 3.0 7.0} $cubic 2} \
        -within {22.0 1e-9}
    test second_difference_border {::undac::characterise::second_difference {0.0 1.0 3.0 7.0} $cubic 0} \
        -error {*node 0 of an index of 4 points has no second difference*}
    test second_difference_last {::undac::characterise::second_difference {0.0 1.0 3.0 7.0} $cubic 3} \
        -error {*node 3 of an index of 4 points*}
    # the first and last interval take their neighbour's, an inner one the mean
    test interval_bend_first {::undac::characterise::interval_bend {0.0 1.0 3.0 7.0} $cubic 0} -within {8.0 1e-9}
    test interval_bend_inner {::undac::characterise::interval_bend {0.0 1.0 3.0 7.0} $cubic 1} -within {15.0 1e-9}
    test interval_bend_last  {::undac::characterise::interval_bend {0.0 1.0 3.0 7.0} $cubic 2} -within {22.0 1e-9}
    test interval_bend_two_points {::undac::characterise::interval_bend {0.0 1.0} {0.0 5.0} 0} -within {0.0 1e-12}

    # Point choice on tables whose corners all differ, with second
    # differences that are exact (quadratic along each axis). Across axis 1
    # the bend is 2 (1 + y) (+-), across axis 2 it is s (1 + x) with s the
    # sign given.
    proc bent {sign} {
        set table {}
        foreach x {0.0 1.0 3.0 7.0} {
            set line {}
            foreach y {0.0 2.0 3.0 10.0} {
                lappend line [expr {(1.0 + $y) * $x * $x + $sign * 0.5 * (1.0 + $x) * $y * $y + 0.1 * $x * $y}]
            }
            lappend table $line
        }
        return $table
    }
    # same sign: the centre of the cell
    test cell_point_same_sign {
        ::undac::characterise::cell_point $index_1 $index_2 [bent 1.0] 1 1
    } {2.0 2.5}
    # opposite signs, axis 1 larger (a = 7 * 2^2 = 28 against b = -3 * 1^2):
    # the middle of the axis-1 edge, at the column where axis 1 bends more (y = 3)
    test cell_point_first_axis {
        ::undac::characterise::cell_point $index_1 $index_2 [bent -1.0] 1 1
    } {2.0 3.0}
    # opposite signs, axis 2 larger (a = 15 * 1 against b = -1.5 * 7^2):
    # the middle of the axis-2 edge, at the row where axis 2 bends more (x = 1)
    test cell_point_second_axis {
        ::undac::characterise::cell_point $index_1 $index_2 [bent -1.0] 0 2
    } {1.0 6.5}
    # the same cell with the table mirrored in both axes: the point follows
    test cell_point_mirrored {
        set mirrored [lreverse [lmap line [bent -1.0] {lreverse $line}]]
        ::undac::characterise::cell_point {0.0 4.0 6.0 7.0} {0.0 7.0 8.0 10.0} $mirrored 2 0
    } {6.0 3.5}
    # the last cell in both axes, where each axis takes the second
    # difference of its neighbouring interval: a = (8 + 22) / 2 * 4^2 = 240
    # against b = -(4 + 8) / 2 * 7^2 = -294, so the middle of the axis-2
    # edge, at the row where axis 2 bends more (x = 7)
    test cell_point_border {
        ::undac::characterise::cell_point $index_1 $index_2 [bent -1.0] 2 2
    } {7.0 6.5}
    test cell_point_ragged {
        ::undac::characterise::cell_point $index_1 $index_2 [lrange [bent 1.0] 0 2] 0 0
    } -error {*3 rows for 4 index points*}
    test cell_point_short_row {
        set table [bent 1.0]
        lset table 1 [lrange [lindex $table 1] 0 2]
        ::undac::characterise::cell_point $index_1 $index_2 $table 0 0
    } -error {*row has 3 values for 4 index points*}
    test cell_point_garbled {
        set table [bent 1.0]
        lset table 2 1 x
        ::undac::characterise::cell_point $index_1 $index_2 $table 0 0
    } -error {*value 'x' is not a number*}
    test cell_point_outside {
        ::undac::characterise::cell_point $index_1 $index_2 [bent 1.0] 3 0
    } -error {*cell 3 0 lies outside a table of 4 by 4 points*}

    test full_cells {::undac::characterise::full_cells 3 3} {{0 0} {1 1} {2 2} {0 2} {2 0}}
    test full_cells_unequal {::undac::characterise::full_cells 2 4} {{0 0} {1 3} {0 3} {1 0}}
    test full_cells_unequal_swapped {::undac::characterise::full_cells 4 2} {{0 0} {3 1} {0 1} {3 0}}
    test full_cells_one {::undac::characterise::full_cells 1 1} {{0 0}}
    test full_cells_none {::undac::characterise::full_cells 0 3} -error {*has no cell*}

    # ------------------------------------------------------------------
    # Bracket decision
    # ------------------------------------------------------------------
    # The bound around a table value of 0.1 ns is 0.1/1.05 to 0.1/0.95 (5%
    # of the direct value), around 0.01 ns 2 ps either side, and around
    # -0.1 ns -0.1/0.95 to -0.1/1.05.
    # Nested lists equal but for numbers, which may differ by TOLERANCE.
    proc near {got want tolerance} {
        if {[llength $got] != [llength $want]} {
            return 0
        }
        if {[llength $want] > 1} {
            foreach a $got b $want {
                if {![near $a $b $tolerance]} {
                    return 0
                }
            }
            return 1
        }
        if {[string is double -strict $want]} {
            return [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}]
        }
        return [expr {$got eq $want}]
    }
    test bound_interval_percent {
        near [::undac::characterise::bound_interval 0.1] [list [expr {0.1 / 1.05}] [expr {0.1 / 0.95}]] 1e-12
    } 1
    test bound_interval_floor {near [::undac::characterise::bound_interval 0.01] {0.008 0.012} 1e-12} 1
    test bound_interval_negative {
        near [::undac::characterise::bound_interval -0.1] [list [expr {-0.1 / 0.95}] [expr {-0.1 / 1.05}]] 1e-12
    } 1
    # A predicate that passes from THRESHOLD (ns) up. The four cases: a
    # direct value just inside and just outside the bound, above and below
    # the table value; row gives the same verdict from the direct value.
    proc from {threshold} {list ::test_characterise::above [expr {$threshold * 1e-9}]}
    proc verdict {threshold expected} {
        lassign [::undac::characterise::row a b 0 0 $threshold $expected] - - - - - - error bound
        return [expr {abs($error) <= $bound}]
    }
    lassign [::undac::characterise::bound_interval 0.1] low high
    foreach {name threshold within} [list \
            above_inside  [expr {$high - 1e-7}] 1 \
            above_outside [expr {$high + 1e-7}] 0 \
            below_inside  [expr {$low + 1e-7}] 1 \
            below_outside [expr {$low - 1e-7}] 0] {
        test bracket_$name {
            lindex [::undac::characterise::bracket_within [list [from $threshold]] $low $high] 0
        } $within
        test row_$name {verdict $threshold 0.1} $within
    }
    test bracket_two_runs {
        lindex [::undac::characterise::bracket_within [list [from 0.1]] $low $high] 1
    } 2
    # Two side states, the table their largest: one within the bound and one
    # beyond it above, in both orders. The failing side decides at once
    # when it comes first.
    test bracket_sides_failing_first {
        ::undac::characterise::bracket_within [list [from 0.2] [from 0.1]] $low $high
    } {0 1}
    test bracket_sides_failing_last {
        ::undac::characterise::bracket_within [list [from 0.1] [from 0.2]] $low $high
    } {0 2}
    # one side within and one below the bound: within, in both orders
    test bracket_sides_low_first {
        ::undac::characterise::bracket_within [list [from 0.05] [from 0.1]] $low $high
    } {1 4}
    test bracket_sides_low_last {
        ::undac::characterise::bracket_within [list [from 0.1] [from 0.05]] $low $high
    } {1 3}
    # every side below the bound: the table lies above the direct value
    test bracket_sides_all_low {
        lindex [::undac::characterise::bracket_within [list [from 0.05] [from 0.06]] $low $high] 0
    } 0
    test bracket_no_side {::undac::characterise::bracket_within {} $low $high} -error {*at least one side state*}
    test bracket_empty {::undac::characterise::bracket_within [list [from 0.1]] 0.2 0.1} -error {*is no interval*}
    test bracket_garbled {::undac::characterise::bracket_within [list [from 0.1]] x 0.1} -error {*is no interval*}

    # ------------------------------------------------------------------
    # Rows and the per-table summary
    # ------------------------------------------------------------------
    test row_method {::undac::characterise::row a b 0 0 0.3 0.31 guessed} -error {*method 'guessed'*}
    test row_bracket_empty {
        near [lrange [::undac::characterise::row a b 0 0 "" 0.1 bracket] 4 8] {{} 0.1 {} 5.0 bracket} 1e-9
    } 1
    test row_full_needs_direct {::undac::characterise::row a b 0 0 "" 0.1 full} -error {*full row needs a direct value*}
    # the worst of a table is the full search using the largest share of
    # its bound, whichever order the rows come in
    set small [::undac::characterise::row {D CLK setup_rising} rise_constraint 0 0 0.100 0.1030 full]
    set large [::undac::characterise::row {D CLK setup_rising} rise_constraint 0 0 0.010 0.0085 searched]
    set within [::undac::characterise::row {D CLK setup_rising} rise_constraint 0 0 "" 0.2 bracket]
    set other [::undac::characterise::row {D CLK hold_rising} rise_constraint 0 0 -0.05 -0.0535 full]
    set summary [list [list {D CLK setup_rising} rise_constraint 3 2 -1.5 2.0 0] \
                     [list {D CLK hold_rising} rise_constraint 1 1 -3.5 2.5 1]]
    test summary_order {
        near [::undac::characterise::off_grid_summary [list $small $large $within $other]] $summary 1e-9
    } 1
    test summary_order_swapped {
        near [::undac::characterise::off_grid_summary [list $within $large $small $other]] $summary 1e-9
    } 1
    test summary_bracket_only {
        ::undac::characterise::off_grid_summary [list $within]
    } {{{D CLK setup_rising} rise_constraint 1 0 {} {} 0}}
    test summary_garbled {::undac::characterise::off_grid_summary [list {a b c}]} -error {*does not have 9 fields*}
    test row_bound_percent {lindex [::undac::characterise::row a b 0 0 0.3 0.31] 7} -within {15.0 1e-9}
    test row_bound_floor   {lindex [::undac::characterise::row a b 0 0 -0.01 -0.009] 7} -within {2.0 1e-9}
    test row_error_sign    {lindex [::undac::characterise::row a b 0 0 0.3 0.31] 6} -within {10.0 1e-9}
}

# ------------------------------------------------------------------
# Full search from the bound
# ------------------------------------------------------------------
namespace eval ::test_characterise {
    proc from {threshold} {list ::test_characterise::above [expr {$threshold * 1e-9}]}
    # A side within the bound is bisected between its two end runs, to
    # the 1 ps resolution: the passing end lies at most 1 ps above it.
    proc searched {predicates table_value} {
        variable calls
        set calls 0
        lassign [::undac::characterise::bounded_search $predicates $table_value] direct within
        return [list [format %.4f $direct] $within $calls]
    }
    # table 0.1 ns, bound 0.0952 to 0.1053 ns: about 10 ps, four halvings
    test bounded_within {
        lassign [searched [list [from 0.1003]] 0.1] direct within calls
        list [expr {$direct >= 0.1003 && $direct <= 0.1013}] $within $calls
    } {1 1 6}
    # the larger side decides, in both orders; a side that passes at the
    # lower end is not bisected
    test bounded_sides {
        lassign [searched [list [from 0.0990] [from 0.0600]] 0.1] direct within
        list [expr {$direct >= 0.0990 && $direct <= 0.1000}] $within
    } {1 1}
    test bounded_sides_swapped {
        lassign [searched [list [from 0.0600] [from 0.0990]] 0.1] direct within
        list [expr {$direct >= 0.0990 && $direct <= 0.1000}] $within
    } {1 1}
    # beyond the bound above and below: each side is searched afresh from
    # the table value, and the value is still found
    test bounded_above {
        lassign [searched [list [from 0.1000] [from 0.1150]] 0.1] direct within
        list [expr {$direct >= 0.1150 && $direct <= 0.1160}] $within
    } {1 0}
    test bounded_below {
        lassign [searched [list [from 0.0850] [from 0.0800]] 0.1] direct within
        list [expr {$direct >= 0.0850 && $direct <= 0.0860}] $within
    } {1 0}
    test bounded_no_side {::undac::characterise::bounded_search {} 0.1} -error {*at least one side state*}
    test sides_search_largest {
        set value [::undac::characterise::sides_search [list [from 0.030] [from 0.034]] 0.032]
        expr {$value >= 0.034 && $value <= 0.035}
    } 1
}
