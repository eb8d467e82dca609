# ------------------------------------------------------------------
# test_search.tcl : regula falsi and halving on stand-in measures
# ------------------------------------------------------------------
namespace eval ::test_search {
    namespace import ::harness::test
    variable calls 0

    # Stand-in runs around a boundary ROOT (s): each returns {pass measure}
    # with the measure falling through zero at ROOT, as the push-out
    # measure of a constraint run does. The linear one falls by 0.008 a
    # picosecond, near the clock-to-Q push-out of sg13g2_dfrbp_1, and the
    # convex and concave ones bend by 0.0008 a square picosecond there.
    proc run {shape root x} {
        variable calls
        incr calls
        set d [expr {($root - $x) / 1e-12}]
        switch -- $shape {
            linear  { set measure [expr {0.008 * $d}] }
            convex  { set measure [expr {0.08 * (exp($d / 10.0) - 1.0)}] }
            concave { set measure [expr {0.08 * (1.0 - exp(-$d / 10.0))}] }
            steep   { set measure [expr {exp($d / 3.0) - 1.0}] }
            noedge {
                # no output edge more than 3 ps short of the boundary
                if {$d > 3.0} {
                    return {0 {}}
                }
                set measure [expr {0.008 * $d}]
            }
        }
        return [list [expr {$measure <= 0.0}] $measure]
    }
    proc shape {name root} {
        return [list [namespace current]::run $name $root]
    }
    proc searched {predicate low high {limit ""}} {
        variable calls
        set calls 0
        set value [::undac::characterise::refine $predicate $low $high 0.1e-12 {} $limit]
        return [list [expr {($value - 0.0123e-9) / 1e-12}] $calls]
    }
    set root 0.0123e-9

    # ------------------------------------------------------------------
    # Roots within 0.1 ps inside the count limit
    # ------------------------------------------------------------------
    # The limit of a 10 ps bracket at 0.1 ps is four times seven
    # halvings, plus two, and the two ends are run before it counts.
    foreach name {linear convex concave steep} {
        test root_$name {
            lassign [searched [shape $name $root] 5e-12 15e-12] error runs
            expr {abs($error) < 0.1 && $runs <= 32}
        } 1
    }
    test root_linear_exact {
        lindex [searched [shape linear $root] 5e-12 15e-12] 0
    } -within {0.0 0.001}
    foreach {name most} {linear 4 convex 6 concave 6 steep 9} {
        test root_${name}_few_runs {
            expr {[lindex [searched [shape $name $root] 8e-12 16e-12] 1] <= $most}
        } 1
    }

    # ------------------------------------------------------------------
    # Halving where runs make no edge
    # ------------------------------------------------------------------
    # The failing end makes no edge, so the bracket is halved until both
    # ends carry a measure; the secant then closes it.
    test no_edge_halves {
        lassign [searched [shape noedge $root] 0.0 40e-12] error runs
        expr {abs($error) < 0.1 && $runs <= 20}
    } 1
    test no_edge_first_run_middle {
        variable firsts {}
        proc first {x} {
            variable firsts
            lappend firsts [format %.1f [expr {$x / 1e-12}]]
            return [run noedge 12.3e-12 $x]
        }
        ::undac::characterise::refine [list [namespace current]::first] 0.0 40e-12 0.1e-12
        lrange $firsts 0 2
    } {40.0 0.0 20.0}

    # A predicate of pass flags alone is halved to the middle of a
    # bracket no wider than the resolution.
    proc above {limit x} {
        variable calls
        incr calls
        return [expr {$x >= $limit}]
    }
    test flags_halved {
        set calls 0
        set value [::undac::characterise::refine [list [namespace current]::above 12.34e-12] 0.0 40e-12 0.1e-12]
        list [expr {abs($value - 12.34e-12) <= 0.05e-12}] $calls
    } {1 11}

    # ------------------------------------------------------------------
    # The resolution and the count limit
    # ------------------------------------------------------------------
    # A bracket just under the resolution runs nothing more; one just over
    # it runs once.
    test bracket_just_inside {
        lindex [searched [shape linear $root] 12.25e-12 12.349e-12] 1
    } 2
    test bracket_just_outside {
        lindex [searched [shape linear $root] 12.25e-12 12.351e-12] 1
    } 3
    test count_limit_met {
        set runs [lindex [searched [shape convex $root] 5e-12 15e-12] 1]
        expr {[lindex [searched [shape convex $root] 5e-12 15e-12 [expr {$runs - 2}]] 1] == $runs}
    } -true
    test count_limit_one_short {
        set runs [lindex [searched [shape convex $root] 5e-12 15e-12] 1]
        searched [shape convex $root] 5e-12 15e-12 [expr {$runs - 3}]
    } -error {*ran out of * runs*}

    # ------------------------------------------------------------------
    # Bad brackets and results
    # ------------------------------------------------------------------
    test not_bracketed_both_pass {
        searched [shape linear $root] 13e-12 20e-12
    } -error {*does not bracket*}
    test not_bracketed_both_fail {
        searched [shape linear $root] 0.0 12e-12
    } -error {*does not bracket*}
    test bracket_empty {
        searched [shape linear $root] 20e-12 20e-12
    } -error {*is empty*}
    proc answer {result x} {
        return $result
    }
    test result_missing {
        ::undac::characterise::refine [list [namespace current]::answer {}] 0.0 1e-12 0.1e-12
    } -error {*not a pass flag and a measure*}
    test result_garbled_flag {
        ::undac::characterise::refine [list [namespace current]::answer {yes -0.1}] 0.0 1e-12 0.1e-12
    } -error {*not a pass flag and a measure*}
    test result_garbled_measure {
        ::undac::characterise::outcome {1 -0.1x}
    } -error {*measure '-0.1x'*no number*}
    test result_flag_alone {::undac::characterise::outcome 1} {1 {}}
}

# ------------------------------------------------------------------
# Moves of a point between settings
# ------------------------------------------------------------------
namespace eval ::test_search {
    # values in ns at steps times 1 and 2 (0.025 ps) and at 0.05 ps
    set values {{1 0.025 0.1000 8} {2 0.025 0.10006 8} {1 0.05 0.10007 7}}
    test moves_both {
        lmap move [::undac::characterise::setting_moves $values {1 2} {0.05 0.025}] {format %.3f $move}
    } {0.060 -0.070}
    test moves_missing {
        ::undac::characterise::setting_moves $values {1 4} {0.05 0.025}
    } -error {*no stored value at steps times 4*}
    test moves_garbled {
        ::undac::characterise::setting_moves {{1 0.05 x 7} {2 0.05 0.1 7}} {1 2} {0.05}
    } -error {*holds 'x'*}
    test moves_short_entry {
        ::undac::characterise::stored_value {{1 0.05 0.1}} 1 0.05
    } -error {*is not {factor resolution value runs}*}
    test largest_move_negative {::undac::characterise::largest_move {0.06 -0.0999}} -within {0.0999 1e-12}
    test largest_move_first {::undac::characterise::largest_move {-0.0999 0.06}} -within {0.0999 1e-12}
    test largest_move_none {::undac::characterise::largest_move {}} -error {*no moves*}
    test worst_point_last {
        ::undac::characterise::worst_point {{a 0.05} {b 0.1001}}
    } {b 0.1001}
    test worst_point_first {
        ::undac::characterise::worst_point {{b 0.1001} {a 0.05}}
    } {b 0.1001}
    test worst_point_none {::undac::characterise::worst_point {}} -error {*no points*}
}
