# ------------------------------------------------------------------
# test_offgrid.tcl : the off-grid check's point choice, bound, bracket
# decision, full search and per-table summary, on values
# ------------------------------------------------------------------
# The runs are stood in for by predicates that pass from a threshold up,
# so no ngspice run is needed; tests/test_characterise.tcl compares one
# bracket decision with a full search of ngspice runs at the same point.
namespace eval ::test_offgrid {
    namespace import ::harness::test
    variable calls 0

    proc above {threshold x} {
        variable calls
        incr calls
        return [expr {$x >= $threshold}]
    }

    # an uneven grid, the same on which tests/test_characterise.tcl tests
    # the interpolation
    set index_1 {0.0 1.0 3.0 7.0}
    set index_2 {0.0 2.0 3.0 10.0}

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
    proc from {threshold} {list ::test_offgrid::above [expr {$threshold * 1e-9}]}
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

    # A side within the bound is halved between its two end runs, to the
    # 0.05 ps resolution: the value is the middle of the last bracket, at
    # most 0.025 ps from the threshold.
    proc searched {predicates table_value} {
        variable calls
        set calls 0
        lassign [::undac::characterise::bounded_search $predicates $table_value] direct within
        return [list [format %.6f $direct] $within $calls]
    }
    proc found {direct threshold} {
        return [expr {abs($direct - $threshold) <= 0.0000251}]
    }
    # table 0.1 ns, bound 0.0952 to 0.1053 ns: about 10 ps, eight halvings
    test bounded_within {
        lassign [searched [list [from 0.1003]] 0.1] direct within calls
        list [found $direct 0.1003] $within $calls
    } {1 1 10}
    # the larger side decides, in both orders; a side that passes at the
    # lower end is not refined
    test bounded_sides {
        lassign [searched [list [from 0.0990] [from 0.0600]] 0.1] direct within
        list [found $direct 0.0990] $within
    } {1 1}
    test bounded_sides_swapped {
        lassign [searched [list [from 0.0600] [from 0.0990]] 0.1] direct within
        list [found $direct 0.0990] $within
    } {1 1}
    # beyond the bound above and below: each side is searched afresh from
    # the table value, and the value is still found
    test bounded_above {
        lassign [searched [list [from 0.1000] [from 0.1150]] 0.1] direct within
        list [found $direct 0.1150] $within
    } {1 0}
    test bounded_below {
        lassign [searched [list [from 0.0850] [from 0.0800]] 0.1] direct within
        list [found $direct 0.0850] $within
    } {1 0}
    test bounded_no_side {::undac::characterise::bounded_search {} 0.1} -error {*at least one side state*}
    test sides_search_largest {
        set value [::undac::characterise::sides_search [list [from 0.030] [from 0.034]] 0.032]
        found $value 0.034
    } 1
    test sides_search_largest_swapped {
        set value [::undac::characterise::sides_search [list [from 0.034] [from 0.030]] 0.032]
        found $value 0.034
    } 1

    # the worst over tables is the larger share of its bound, in both
    # orders; a table of bracket decisions alone has no worst
    set wide [list {D CLK setup_rising} rise_constraint 42 9 -5.0 10.0 0]
    set narrow [list {D CLK hold_rising} fall_constraint 42 9 1.5 2.0 0]
    set none [list {RESET_B CLK removal_rising} rise_constraint 42 0 {} {} 0]
    test worst_narrow_last {
        ::undac::characterise::off_grid_worst [list $wide $none $narrow]
    } {{D CLK hold_rising} fall_constraint 1.5 2.0}
    test worst_narrow_first {
        ::undac::characterise::off_grid_worst [list $narrow $wide $none]
    } {{D CLK hold_rising} fall_constraint 1.5 2.0}
    test worst_none {::undac::characterise::off_grid_worst [list $none]} {}
    test worst_garbled {::undac::characterise::off_grid_worst [list {a b}]} -error {*does not have 7 fields*}
}
