# ------------------------------------------------------------------
# test_seeds.tcl : search seeds, brackets and run windows
# ------------------------------------------------------------------
namespace eval ::test_seeds {
    namespace import ::harness::test
    variable folder [file join $::undac::root build test seeds]
    file delete -force $folder

    proc seed_of {table row column fresh errors {rows {0 1 2}} {columns {0 1 2}}} {
        lassign [::undac::characterise::point_seed $table $row $column $fresh $errors $rows $columns] seed width
        if {$seed ne ""} {
            set seed [format %.4f $seed]
        }
        return [list $seed [format %.2f [expr {$width * 1e12}]]]
    }

    # a made-up session, unit and store
    variable session {netlist n1 kit k1 ngspice v1 description d1 templates t1
                      code {constraint.tcl c1 search.tcl s1 liberty.tcl l1}
                      corner c1 spec p1 grid g1 method m1}
    variable unit [dict create name {D CLK setup_rising} kind constraint \
                       arc {pin D related CLK type setup_rising sense {} side {RESET_B 1}} \
                       files {constraint.tcl search.tcl}]
    variable pieces {constraint {D CLK setup_rising} {rise_constraint {{0.1 0.20} {0.3 0.40}}}}
    variable store [file join $folder fresh units]
    variable context [dict create seed_store $store seed_end [file join $folder fresh session.end] \
                          seed_wait 0]

    proc store_fresh {inputs} {
        variable store
        variable unit
        variable pieces
        ::undac::characterise::save_unit [::undac::characterise::unit_path $store $unit] \
            [dict create name [dict get $unit name] inputs $inputs result $pieces runs 1 seconds 1.0]
    }
}

namespace eval ::test_seeds {

# ------------------------------------------------------------------
# Seeds of a fresh table
# ------------------------------------------------------------------
test first_point_unseeded {seed_of {{"" ""} {"" ""}} 0 0 "" {}} {{} 10.00}
test left_neighbour       {seed_of {{0.100 ""} {"" ""}} 0 1 "" {}} {0.1000 10.00}

# left + up - corner inside the table: 0.120 + 0.110 - 0.100
test three_neighbours {seed_of {{0.100 0.120} {0.110 ""}} 1 1 "" {inner 0.0004}} {0.1300 0.60}

# along an edge, a straight line on the index values: 0.120 + 0.020 * (0.4 - 0.2) / (0.2 - 0.1)
test edge_line_columns {
    seed_of {{0.100 0.120 ""}} 0 2 "" {} {0} {0.1 0.2 0.4}
} {0.1600 10.00}
test edge_line_rows {
    seed_of {{0.100} {0.120} {""}} 2 0 "" {} {0.1 0.2 0.4} {0}
} {0.1600 10.00}

# 1.5 times the median error of the point's class, in both orders
test width_median_first {seed_of {{0.1 ""}} 0 1 "" {edge {0.004 -0.001 0.002}}} {0.1000 3.00}
test width_median_last  {seed_of {{0.1 ""}} 0 1 "" {edge {-0.001 0.002 0.004}}} {0.1000 3.00}

# an inner point takes the inner errors, an edge point the edge errors
test width_inner_class {seed_of {{0.1 0.1} {0.1 ""}} 1 1 "" {edge {0.02} inner {0.001}}} {0.1000 1.50}
test width_edge_class  {seed_of {{0.1 ""}} 0 1 "" {edge {0.02} inner {0.001}}} {0.1000 30.00}
test width_first_of_class {seed_of {{0.1 0.1} {0.1 ""}} 1 1 "" {edge {0.002}}} {0.1000 10.00}

# no narrower than half the 0.05 ps resolution
test width_floor_inside {
    lindex [::undac::characterise::point_seed {{0.1 ""}} 0 1 "" {edge {0.000016}} {0 1 2} {0 1 2}] 1
} -within {0.025e-12 1e-18}
test width_floor_just_past {
    lindex [::undac::characterise::point_seed {{0.1 ""}} 0 1 "" {edge {0.000017}} {0 1 2} {0 1 2}] 1
} -within {0.0255e-12 1e-18}

# ------------------------------------------------------------------
# Seeds of an aged table from the fresh one
# ------------------------------------------------------------------
# first point: the fresh value alone
test aged_first_point {seed_of {{"" ""} {"" ""}} 0 0 {{0.100 0.120} {0.110 0.140}} {}} {0.1000 10.00}

# fresh 0.120 plus the shift 0.012 found at the left neighbour
test aged_left_shift {seed_of {{0.112 ""} {"" ""}} 0 1 {{0.100 0.120} {0.110 0.140}} {edge 0.001}} {0.1320 1.50}

# fresh 0.140 plus the shift predicted from three neighbours:
# 0.013 + 0.011 - 0.012 = 0.012
test aged_three_shifts {
    seed_of {{0.112 0.133} {0.121 ""}} 1 1 {{0.100 0.120} {0.110 0.140}} {inner 0.001}
} {0.1520 1.50}

# ------------------------------------------------------------------
# Seeded search
# ------------------------------------------------------------------
namespace eval search {
    variable calls 0
    proc above {limit x} {
        variable calls
        incr calls
        return [expr {$x >= $limit}]
    }
}

# a seed within half a step: the two ends alone give the answer, the
# middle of a bracket no wider than the resolution
test search_two_runs {
    set search::calls 0
    set value [::undac::characterise::seeded_search [list ::test_seeds::search::above 100.3e-12] 100e-12 0.5e-12 1e-12]
    list [format %.1f [expr {$value * 1e12}]] $search::calls
} {100.0 2}

# the upper end fails, so it is the lower end and the lower one is not run:
# 101, 103 and 107 fail, 115 passes, then three halvings of 8 ps
test search_upper_end_reused {
    set search::calls 0
    set value [::undac::characterise::seeded_search [list ::test_seeds::search::above 110.2e-12] 100e-12 1e-12 1e-12]
    list [format %.1f [expr {$value * 1e12}]] $search::calls
} {110.5 7}

# a narrow bracket still reaches as far as the old one (1.27 ns)
test search_reach {
    set value [::undac::characterise::seeded_search [list ::test_seeds::search::above 1.2e-9] 0.0 0.5e-12 1e-12]
    expr {abs($value - 1.2e-9) <= 1e-12}
} 1

# ------------------------------------------------------------------
# Fresh units as seeds
# ------------------------------------------------------------------
test no_fresh_unit {::undac::characterise::seed_unit $context $session $unit} {}

test fresh_unit_same_inputs {
    store_fresh [dict merge [::undac::characterise::unit_inputs $session $unit] {netlist other spec other}]
    ::undac::characterise::seed_unit $context $session $unit
} $pieces

# a fresh arc made from other inputs is refused
test fresh_unit_other_sources {
    store_fresh [dict replace [::undac::characterise::unit_inputs $session $unit] sources s2]
    ::undac::characterise::seed_unit $context $session $unit
} {}

test fresh_unit_other_arc {
    store_fresh [dict replace [::undac::characterise::unit_inputs $session $unit] arc a2]
    ::undac::characterise::seed_unit $context $session $unit
} {}

test fresh_unit_missing_input {
    store_fresh [dict remove [::undac::characterise::unit_inputs $session $unit] kit]
    ::undac::characterise::seed_unit $context $session $unit
} {}

# while the fresh session runs its unit is waited for; its end stops the wait
test wait_ends_with_session {
    file delete [::undac::characterise::unit_path $store $unit]
    close [open [dict get $context seed_end] w]
    ::undac::characterise::seed_unit [dict replace $context seed_wait 1] $session $unit
} {}

test seed_digest_none {::undac::characterise::seed_digest {}} none

test seeded_kinds {
    list [::undac::characterise::seeded $context $unit] \
        [::undac::characterise::seeded $context {name passive kind passive}] \
        [::undac::characterise::seeded {} $unit]
} {1 0 0}

test fresh_tables_found {
    ::undac::characterise::fresh_tables [dict create fresh [dict create {D CLK setup_rising} $pieces]] \
        $unit {D CLK setup_rising}
} {rise_constraint {{0.1 0.20} {0.3 0.40}}}

test fresh_tables_wrong_key {
    ::undac::characterise::fresh_tables [dict create fresh [dict create {D CLK setup_rising} $pieces]] \
        $unit {D CLK hold_rising}
} -error {*fresh unit D CLK setup_rising holds no constraint tables of D CLK hold_rising*}

# ------------------------------------------------------------------
# Run windows
# ------------------------------------------------------------------
namespace eval window {
    set cell sg13g2_dfrbp_1
    set context [dict create cell $cell vdd 1.2 description [::undac::cell::get $cell] \
                     thresholds {input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5
                                 low_rise 0.2 low_fall 0.2 high_rise 0.8 high_fall 0.8}]
    set context [::undac::characterise::with_roles $context \
                     [::undac::characterise::arc_entry [dict get $context description] {D CLK setup_rising}]]
}

# setup, rise: data at 0.3 ns plus half its ramp, clock 100 ps later; the
# run ends 250 ps after the clock's 50% point
test window_setup_tail {
    lassign [::undac::characterise::constraint_build $window::context setup rise 100e-12 40e-12 40e-12 250e-12] \
        points loads stop
    format %.1f [expr {$stop * 1e12}]
} [format %.1f [expr {(0.3e-9 + 20e-12 + 100e-12 + 250e-12 + 10e-12) * 1e12}]]

# a slow clock: the judged run ends 250 ps after its 50% point, not after
# the remaining 2 ns of its ramp
test window_slow_clock {
    lassign [::undac::characterise::constraint_build $window::context setup rise 100e-12 40e-12 4e-9 250e-12] \
        points loads stop
    format %.1f [expr {$stop * 1e12}]
} [format %.1f [expr {(0.3e-9 + 2e-9 - 100e-12 + 100e-12 + 250e-12 + 10e-12) * 1e12}]]

test window_reference_tail {
    lassign [::undac::characterise::constraint_build $window::context setup rise 100e-12 40e-12 40e-12] \
        points loads stop
    format %.1f [expr {$stop * 1e12}]
} [format %.1f [expr {(0.3e-9 + 20e-12 + 100e-12 + 20e-12 + 0.5e-9 + 10e-12) * 1e12}]]

# hold, fall keeps its clock 0.5 ns in
test window_hold_fall_start {
    lassign [::undac::characterise::constraint_build $window::context hold fall 100e-12 40e-12 40e-12] \
        points loads stop
    format %.1f [expr {$stop * 1e12}]
} [format %.1f [expr {(0.5e-9 + 20e-12 + 100e-12 + 20e-12 + 0.5e-9 + 10e-12) * 1e12}]]
}
