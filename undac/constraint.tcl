# ------------------------------------------------------------------
# constraint.tcl : setup, hold, recovery and removal
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Setup, hold, recovery and removal
# ------------------------------------------------------------------

# One constraint run. KIND is setup, hold, recovery, removal, nonseq_setup
# or nonseq_hold, EDGE the direction of the constrained pin, SEPARATION
# the time from the earlier pin's 50% point to the later one's, positive
# when the pins come in the order the check protects. Returns {points
# loads stop measures output_edge targets edges}: output_edge is the
# edge of the first output to time, 0 or 1 for a level it must keep, or
# band for the outputs' final levels in TARGETS, and edges holds the 50%
# points of the two input edges of the check, which bound the run's
# window (window_step).
proc ::undac::characterise::constraint_build {context kind edge separation constrained_ramp clock_ramp {tail ""}} {
    variable prep_ramp
    variable window_start
    if {[string match nonseq_* $kind]} {
        return [nonseq_build $context $kind $edge $separation $constrained_ramp $clock_ramp]
    }
    if {[dict get $context roles kind] eq "latch"} {
        return [latch_constraint_build $context $kind $edge $separation $constrained_ramp $clock_ramp $tail]
    }
    if {[dict get $context roles kind] eq "gate"} {
        return [gate_constraint_build $context $kind $edge $separation $constrained_ramp $clock_ramp $tail]
    }
    set roles [dict get $context roles]
    lassign [run_pins $context] clock data clear
    set half_constrained [expr {$constrained_ramp / 2.0}]
    set half_clock [expr {$clock_ramp / 2.0}]

    # the stored state moves as the data pin does, or against it
    set logical $edge
    if {$kind in {setup hold} && [dict get $roles forced] ^ [dict get $roles invert]} {
        set logical [dict get {rise fall fall rise} $edge]
    }

    set clock_edges {}
    set data_edges {}
    set clear_edges [list [list 0.1e-9 $prep_ramp 1]]
    set data_start 1
    set store_one [list [list 0.3e-9 $prep_ramp 1] [list 0.6e-9 $prep_ramp 0]]

    switch -- $kind/$logical {
        setup/rise {
            set data_start 0
            set constrained_time [expr {$window_start + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp 1]
            set output_edge rise
        }
        setup/fall {
            set clock_edges $store_one
            set constrained_time [expr {0.9e-9 + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp 0]
            set output_edge fall
        }
        hold/rise {
            set clock_edges $store_one
            lappend data_edges [list 0.7e-9 $prep_ramp 0]
            set clock_time [expr {1.0e-9 + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp 1]
            set output_edge fall
        }
        hold/fall {
            # The capturing edge comes 0.4 ns after the clear release, as
            # in the first tables: 0.2 ns moved this hold by 3 ps.
            set clock_time [expr {0.5e-9 + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp 0]
            set output_edge rise
        }
        recovery/rise {
            set constrained_time [expr {$window_start + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            set clear_edges [list [list $constrained_time $constrained_ramp 1]]
            set output_edge rise
        }
        removal/rise {
            set clock_time [expr {$window_start + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            set clear_edges [list [list $constrained_time $constrained_ramp 1]]
            set output_edge 0
        }
        default {
            error "undac: no constraint run for $kind with a $edge edge"
        }
    }
    lappend clock_edges [list $clock_time $clock_ramp 1]

    set starts [dict create $clear 0 $data $data_start $clock 0]
    set edges [dict create $clear $clear_edges $data $data_edges $clock $clock_edges]
    set points [physical_points $context $starts $edges]

    set output [lindex [dict get $context description outputs] 0]
    set output_edge [output_edge $context $output $output_edge]
    set timing [list $clock [clock_edge $context rise] [expr {$clock_time - $half_clock}]]
    lassign [constraint_measures $context $output $output_edge $tail 0 $timing \
                 [list $constrained_time $half_constrained] [list $clock_time $half_clock]] stop measures
    return [list $points [dict create $output $::undac::characterise::constraint_load] \
                $stop $measures $output_edge {} [list $constrained_time $clock_time]]
}

# Stop time and measures of a constraint run of OUTPUT between two input
# edges, each {time half_ramp}. A reference run (TAIL "") ends the
# reference tail after both ramps; a judged run ends TAIL after the later
# 50% point, because the rest of a slow ramp moves nothing once the cell
# has switched. OUTPUT_EDGE 0 or 1 is a level that the output must keep
# from KEEP on, so its extreme is measured; an edge is timed from TIMING,
# {pin edge begin}.
proc ::undac::characterise::constraint_measures {context output output_edge tail keep timing first second} {
    variable reference_tail
    lassign $first first_time first_half
    lassign $second second_time second_half
    if {$tail eq ""} {
        set stop [expr {max($first_time + $first_half, $second_time + $second_half) + $reference_tail}]
    } else {
        set stop [expr {max($first_time, $second_time) + $tail}]
    }
    set measures [list [list final [find_spec $output $stop]]]
    set stop [expr {$stop + 10e-12}]
    if {$output_edge in {0 1}} {
        set extreme [expr {$output_edge ? "min" : "max"}]
        lappend measures [list peak [format "%s v(%s) from=%.6g to=%.6g" $extreme $output $keep $stop]]
    } else {
        lassign $timing pin edge begin
        lappend measures \
            [list delay [delay_spec $context $pin $edge $output $output_edge $begin] 1] \
            [list slew [slew_spec $context $output $output_edge $begin] 1]
    }
    return [list $stop $measures]
}

# Runs one separation and judges it: the output reaches the right level
# and its clock-to-output delay is at most 10% above the reference; where
# the output must keep a level, it never leaves its rail margin; in a run
# between asynchronous releases, every output ends in the margin of its
# level and never leaves it once inside. Returns {pass measure}, the
# measure being the delay over its push-out limit less one where the
# output made its edge, else empty.
proc ::undac::characterise::constraint_measure {context kind edge constrained_ramp clock_ramp step reference tail separation} {
    variable rail_margin
    lassign [constraint_build $context $kind $edge $separation $constrained_ramp $clock_ramp $tail] \
        points loads stop measures output_edge targets edges
    set values [run $context $points $loads $stop [window_step $step $edges $stop] $measures]
    set vdd [dict get $context vdd]
    if {$output_edge in {pulse quiet}} {
        return [gate_measure $context $values $output_edge $reference]
    }
    if {$output_edge eq "band"} {
        dict for {output target} $targets {
            set final [dict get $values final_$output]
            if {$target ? $final <= (1.0 - $rail_margin) * $vdd : $final >= $rail_margin * $vdd} {
                return {0 {}}
            }
            if {[dict exists $values cross_$output]} {
                return {0 {}}
            }
        }
        return {1 {}}
    }
    set final [dict get $values final]
    switch -- $output_edge {
        0 {
            return [list [expr {[dict get $values peak] < $rail_margin * $vdd
                                && $final < $rail_margin * $vdd}] {}]
        }
        1 {
            return [list [expr {[dict get $values peak] > (1.0 - $rail_margin) * $vdd
                                && $final > (1.0 - $rail_margin) * $vdd}] {}]
        }
        rise {
            set settled [expr {$final > (1.0 - $rail_margin) * $vdd}]
        }
        fall {
            set settled [expr {$final < $rail_margin * $vdd}]
        }
    }
    if {!$settled || ![dict exists $values delay]} {
        return {0 {}}
    }
    return [push_out_measure [dict get $values delay] $reference]
}

# Pass flag of one separation, as constraint_measure judges it.
proc ::undac::characterise::constraint_pass {context kind edge constrained_ramp clock_ramp step reference tail separation} {
    return [lindex [constraint_measure $context $kind $edge $constrained_ramp $clock_ramp $step \
                        $reference $tail $separation] 0]
}

# Reference delay and steps ({coarse fine}, run_steps) at a separation
# far outside the window. With the pins 1 ns apart the clock-to-output
# delay and the output edge no longer depend on the constrained pin's
# ramp, so both are kept per session, kind, edge and clock ramp and are
# run once for each column of a table. A latch's delay runs from the
# constrained pin, so there they are kept per point. The steps are taken
# afresh from the ramps of each point.
proc ::undac::characterise::constraint_reference {context kind edge constrained_ramp clock_ramp} {
    variable references
    # A latch's setup and recovery are timed from the constrained pin, so
    # its reference depends on that pin's ramp too.
    set key [list [dict get $context id] $kind $edge [dict get $context roles] $clock_ramp]
    if {[dict get $context roles kind] eq "latch"} {
        lappend key $constrained_ramp
    }
    set far [expr {($constrained_ramp + $clock_ramp) / 2.0 + 1.0e-9}]
    if {![info exists references] || ![dict exists $references $key]} {
        # the output edge of a column already run sets the step at once
        set hint ""
        if {[info exists references]} {
            dict for {other found} $references {
                if {[lrange $other 0 3] eq [lrange $key 0 3]} {
                    set hint [lindex $found 1]
                }
            }
        }
        dict set references $key [constraint_reference_run $context $kind $edge \
                                      $constrained_ramp $clock_ramp $hint]
    }
    lassign [dict get $references $key] reference edge_time
    set ramps [list $constrained_ramp $clock_ramp]
    if {$edge_time eq ""} {
        return [list "" [run_steps $ramps ""] $far ""]
    }
    return [list $reference [run_steps $ramps $edge_time] $far $edge_time]
}

# Returns {delay output_edge}, both empty for a run whose output keeps a
# level or that is judged by final levels alone. A first run with a step
# from the input ramps alone measures the output edge for the steps of the
# second, unless HINT, the output edge of another column, gives it at
# once.
proc ::undac::characterise::constraint_reference_run {context kind edge constrained_ramp clock_ramp {hint ""}} {
    variable constraint_steps_per_edge
    set far [expr {($constrained_ramp + $clock_ramp) / 2.0 + 1.0e-9}]
    set ramps [list $constrained_ramp $clock_ramp]
    lassign [constraint_build $context $kind $edge $far $constrained_ramp $clock_ramp] \
        points loads stop measures output_edge - edges
    if {$output_edge in {0 1 band quiet}} {
        return [list "" ""]
    }
    if {$hint eq ""} {
        set values [run $context $points $loads $stop [max_step $ramps "" $constraint_steps_per_edge] $measures]
        foreach name {delay slew} {
            if {![dict exists $values $name]} {
                error "undac: [dict get $context cell] $kind $edge reference run has no output edge"
            }
        }
        set hint [expr {[dict get $values slew] * $::undac::characterise::ramp_per_slew}]
    }
    set values [run $context $points $loads $stop [window_step [run_steps $ramps $hint] $edges $stop] $measures]
    foreach name {delay slew} {
        if {![dict exists $values $name]} {
            error "undac: [dict get $context cell] $kind $edge reference run has no output edge"
        }
    }
    set edge_time [expr {[dict get $values slew] * $::undac::characterise::ramp_per_slew}]
    return [list [dict get $values delay] $edge_time]
}

# Predicate of one constraint point: a command prefix that takes a
# separation in seconds and returns {pass measure} (constraint_measure),
# with the reference run and steps of the point already taken.
proc ::undac::characterise::constraint_predicate {context kind edge constrained_slew clock_slew} {
    variable delay_share
    set constrained_ramp [ramp $constrained_slew]
    set clock_ramp [ramp $clock_slew]
    lassign [constraint_reference $context $kind $edge $constrained_ramp $clock_ramp] \
        reference step far edge_time
    if {$reference eq ""} {
        # removal, a latch's hold, a clock gate's closed enable and the
        # runs between asynchronous releases time no output edge of their
        # own: the output edge of the matching recovery or setup point
        # sets their steps, with the finer step of level runs
        if {[dict get $context roles kind] eq "gate"} {
            set other {setup rise}
        } else {
            set other [expr {$kind eq "hold" ? [list setup $edge] : {recovery rise}}]
        }
        lassign [constraint_reference $context {*}$other $constrained_ramp $clock_ramp] \
            other_reference - - edge_time
        set step [run_steps [list $constrained_ramp $clock_ramp] $edge_time 1]
        if {$other_reference ne ""} {
            lappend step [expr {$delay_share * $other_reference + $edge_time}]
        }
    }
    # Removal is judged by the peak of an output that must not move, and a
    # late release can still flip the latch well after a clock delay, so
    # removal runs keep the reference tail (a tail of 1.1 delays and an
    # edge moved its table by 3 to 4 ps). A latch's hold and the runs
    # between asynchronous releases keep it too, having no delay to scale
    # a tail by.
    set tail ""
    if {$reference ne ""} {
        set tail [expr {$delay_share * $reference + $edge_time}]
    }
    return [list ::undac::characterise::constraint_measure $context $kind $edge \
                $constrained_ramp $clock_ramp $step $reference $tail]
}

# Constraint value in ns for one point. SEED (ns) comes from the
# neighbouring points or the fresh table, and WIDTH (s) is the half-width
# of its bracket; without a seed the point is found by a scan.
proc ::undac::characterise::constraint_point {context kind edge constrained_slew clock_slew seed {width ""}} {
    set predicate [constraint_predicate $context $kind $edge $constrained_slew $clock_slew]
    set start [expr {([ramp $constrained_slew] + [ramp $clock_slew]) / 2.0 + 0.3e-9}]
    set span [expr {2.0 * $start + 1.0e-9}]
    return [point_search $predicate $seed $width [list $start 100e-12 [expr {int(ceil($span / 100e-12))}]]]
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

# Larger of two tables point by point; either may be "".
proc ::undac::characterise::table_max {first second} {
    if {$first eq ""} {
        return $second
    }
    return [lmap one $first two $second {
        lmap a $one b $two {expr {max($a, $b)}}
    }]
}

# ------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------

# Tables of a setup, hold, recovery, removal or non-sequential arc, each
# point searched from the seed of its neighbours or of the fresh table.
proc ::undac::characterise::constraint_unit {context unit} {
    variable constraints
    variable related_slews
    variable constraint_kinds
    # Each side state of the arc gets its own tables, seeds and
    # errors, and the table kept is the larger value point by
    # point. With more than one side, the tables of each are kept
    # beside it, so that the aged session seeds each side from its
    # own fresh tables.
    forget_references
    set arc [dict get $unit arc]
    lassign [dict get $constraint_kinds [dict get $arc type]] kind edges
    set key [arc_key $arc]
    set fresh [fresh_tables $context $unit $key]
    set fresh_sides [fresh_tables $context $unit $key sides]
    set sides [arc_sides $arc]
    set tables [dict create]
    set per_side [dict create]
    foreach side $sides index [lsearch -all $sides *] {
        set run_context [with_roles $context $arc $side]
        foreach edge $edges {
            set name ${edge}_constraint
            set table [empty_table [llength $constraints] [llength $related_slews]]
            if {[dict exists $fresh_sides $index $name]} {
                set base [dict get $fresh_sides $index $name]
            } elseif {[dict exists $fresh $name]} {
                set base [dict get $fresh $name]
            } else {
                set base ""
            }
            set errors [dict create]
            foreach constrained $constraints row [lsearch -all $constraints *] {
                foreach related_slew $related_slews column [lsearch -all $related_slews *] {
                    lassign [point_seed $table $row $column $base $errors $constraints $related_slews] \
                        seed width class
                    set value [constraint_point $run_context $kind $edge $constrained $related_slew \
                                   $seed $width]
                    if {$seed ne ""} {
                        dict lappend errors $class [expr {$value - $seed}]
                    }
                    lset table $row $column $value
                }
            }
            dict set per_side $index $name $table
            dict set tables $name [table_max [expr {[dict exists $tables $name] ? [dict get $tables $name] : ""}] $table]
        }
    }
    if {[llength $sides] > 1} {
        return [list constraint $key $tables sides $key $per_side]
    }
    return [list constraint $key $tables]
}
