# ------------------------------------------------------------------
# pulse.tcl : minimum pulse width
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Minimum pulse width
# ------------------------------------------------------------------

# One pulse run: PIN (the clock or the run's asynchronous pin) gets a
# pulse of WIDTH between its 50% points. LEVEL is the pulse level (1 high,
# 0 low); SIDE the clock level during an asynchronous pulse. Returns
# {points loads stop measures edge edges}, edges holding the 50% points
# of the pulse's two edges (window_step).
proc ::undac::characterise::pulse_build {context pin level side width ramp {tail ""}} {
    variable prep_ramp
    variable reference_tail
    set roles [dict get $context roles]
    if {[dict get $roles kind] eq "gate"} {
        return [gate_pulse_build $context $width $ramp $tail]
    }
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles reset]
    set output [lindex [dict get $context description outputs] 0]

    if {$pin eq $clock && $level == 1} {
        # acting pulse (a clock's high pulse, an enable's open one) stores
        # a 1
        set time [expr {0.5e-9 + $ramp / 2.0}]
        set starts [dict create $clear 0 $data 1 $clock 0]
        set edges [dict create $clear [list [list 0.1e-9 $prep_ramp 1]] $data {} \
                       $clock [list [list pulse $time $ramp $width]]]
        set trigger $time
        set trigger_edge [clock_edge $context rise]
        set output_edge rise
    } elseif {$pin eq $clock && [dict get $roles kind] eq "ff"} {
        # low pulse between two rising edges; the second stores a 1 (all
        # levels here are of the stored state)
        set time [expr {0.6e-9 + $ramp / 2.0}]
        set starts [dict create $clear 0 $data 0 $clock 0]
        set edges [dict create $clear [list [list 0.1e-9 $prep_ramp 1]] \
                       $data [list [list 0.45e-9 $prep_ramp 1]] \
                       $clock [list [list 0.3e-9 $prep_ramp 1] [list pulse $time $ramp $width]]]
        set trigger [expr {$time + $width}]
        set trigger_edge rise
        set output_edge rise
    } elseif {$pin eq $clear && $level == 0} {
        # low pulse on the asynchronous pin after the other state was stored
        set time [expr {1.0e-9 + $ramp / 2.0}]
        set clock_edges [list [list 0.3e-9 $prep_ramp 1]]
        if {!$side} {
            lappend clock_edges [list 0.6e-9 $prep_ramp 0]
        }
        set starts [dict create $clear 0 $data 1 $clock 0]
        set edges [dict create $clear [list [list 0.1e-9 $prep_ramp 1] [list pulse $time $ramp $width]] \
                       $data {} $clock $clock_edges]
        set trigger $time
        set trigger_edge fall
        set output_edge fall
    } else {
        error "undac: no pulse run for $pin at level $level"
    }
    set points [physical_points $context $starts $edges]
    set output_edge [output_edge $context $output $output_edge]
    if {$tail eq ""} {
        set stop [expr {$time + $width + $ramp / 2.0 + $reference_tail}]
    } else {
        set stop [expr {$time + $width + $tail}]
    }
    set begin [expr {$trigger - $ramp / 2.0 - 1e-12}]
    set measures [list \
        [list final [find_spec $output $stop]] \
        [list delay [delay_spec $context $pin $trigger_edge $output $output_edge $begin] 1] \
        [list slew [slew_spec $context $output $output_edge $begin] 1]]
    return [list $points [dict create $output $::undac::characterise::constraint_load] \
                [expr {$stop + 10e-12}] $measures $output_edge [list $time [expr {$time + $width}]]]
}

# Runs one pulse of WIDTH and judges it: the output reaches the right
# level with at most 10% push-out. STEP is {coarse fine} (run_steps).
# Returns {pass measure}, the measure being the delay over its push-out
# limit less one where the output made its edge, else empty.
proc ::undac::characterise::pulse_measure {context pin level side ramp step reference tail width} {
    variable rail_margin
    lassign [pulse_build $context $pin $level $side $width $ramp $tail] \
        points loads stop measures edge edges
    set values [run $context $points $loads $stop [window_step $step $edges $stop] $measures]
    set vdd [dict get $context vdd]
    if {$edge eq "pulse"} {
        return [gate_measure $context $values pulse $reference]
    }
    set final [dict get $values final]
    if {$edge eq "rise"} {
        set settled [expr {$final > (1.0 - $rail_margin) * $vdd}]
    } else {
        set settled [expr {$final < $rail_margin * $vdd}]
    }
    if {!$settled || ![dict exists $values delay]} {
        return {0 {}}
    }
    return [push_out_measure [dict get $values delay] $reference]
}

# Pass flag of one pulse, as pulse_measure judges it.
proc ::undac::characterise::pulse_pass {context pin level side ramp step reference tail width} {
    return [lindex [pulse_measure $context $pin $level $side $ramp $step $reference $tail $width] 0]
}

# Tables of a pulse width of PIN as {table level ...}, LEVEL 1 for the
# pulse at which the clock acts or the enable opens: a clock has a high
# and a low pulse, an enable its open pulse, and an asynchronous pin its
# asserted (low) pulse.
proc ::undac::characterise::pulse_plan {context pin} {
    set roles [dict get $context roles]
    if {$pin eq [dict get $roles clock]} {
        if {[dict get $roles kind] eq "ff"} {
            return {rise_constraint 1 fall_constraint 0}
        }
        if {[dict get $roles kind] eq "gate"} {
            return {rise_constraint 1}
        }
        return [list [expr {[dict get $roles active] ? "rise_constraint" : "fall_constraint"}] 1]
    }
    if {$pin eq [dict get $roles reset]} {
        return {fall_constraint 0}
    }
    error "undac: no pulse width plan for pin $pin"
}

# Clock levels under which an asynchronous pulse of PIN is searched: a
# flip-flop's clock low and high, a latch's enable closed only, because
# an open latch takes its data again once the pulse ends.
proc ::undac::characterise::pulse_sides {context pin} {
    set roles [dict get $context roles]
    if {$pin ne [dict get $roles reset]} {
        return {0}
    }
    return [expr {[dict get $roles kind] eq "ff" ? {0 1} : {0}}]
}

# Predicate of one pulse point: a command prefix that takes a width in
# seconds and returns {pass measure} (pulse_measure), after the reference
# run of the point.
proc ::undac::characterise::pulse_predicate {context pin level side slew} {
    variable constraint_steps_per_edge
    variable delay_share
    variable pulse_edges
    set ramp [ramp $slew]
    set wide [expr {$ramp + 1.0e-9}]
    lassign [pulse_build $context $pin $level $side $wide $ramp] points loads stop measures - edges

    # reference run, its steps from the output edge of the last point of
    # the same pulse, or from a first run at the first point
    set key [list [dict get $context id] $pin $level $side [dict get $context roles]]
    if {[info exists pulse_edges] && [dict exists $pulse_edges $key]} {
        set hint [dict get $pulse_edges $key]
    } else {
        set values [run $context $points $loads $stop [max_step [list $ramp] "" $constraint_steps_per_edge] \
                        $measures]
        if {![dict exists $values slew] || ![dict exists $values delay]} {
            error "undac: [dict get $context cell] $pin pulse reference run has no output edge"
        }
        set hint [expr {[dict get $values slew] * $::undac::characterise::ramp_per_slew}]
    }
    # the finer step of level runs: a tenth moved the clear pulse width
    # at 18.6 ps by 0.11 ps on halving
    set step [run_steps [list $ramp] $hint 1]
    set values [run $context $points $loads $stop [window_step $step $edges $stop] $measures]
    if {![dict exists $values slew] || ![dict exists $values delay]} {
        error "undac: [dict get $context cell] $pin pulse reference run has no output edge"
    }
    set reference [dict get $values delay]
    set edge_time [expr {[dict get $values slew] * $::undac::characterise::ramp_per_slew}]
    dict set pulse_edges $key $edge_time
    set tail [expr {$delay_share * $reference + $edge_time}]
    return [list ::undac::characterise::pulse_measure $context $pin $level $side $ramp $step \
                $reference $tail]
}

# Smallest pulse width in ns at one slew and clock level.
proc ::undac::characterise::pulse_point {context pin level side slew seed {width ""}} {
    set start [expr {[ramp $slew] + 0.3e-9}]
    set predicate [pulse_predicate $context $pin $level $side $slew]
    return [point_search $predicate $seed $width [list $start 50e-12 [expr {int(ceil($start / 50e-12))}]]]
}

# ------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------

# Rows of a pulse-width arc, one point per slew of the constraint index.
proc ::undac::characterise::pulse_unit {context unit} {
    variable constraints
    forget_references
    set arc [dict get $unit arc]
    set context [with_roles $context $arc]
    set pin [dict get $arc pin]
    set plan [pulse_plan $context $pin]
    # An asynchronous pulse is searched with the clock low and high
    # and the wider kept. Each clock level keeps its own row, seeds
    # and errors, and the rows are stored beside the table, so that
    # the aged session seeds each level from its own fresh row.
    set key [arc_key $arc]
    set fresh [fresh_tables $context $unit $key]
    set fresh_sides [fresh_tables $context $unit $key sides]
    set sides [pulse_sides $context $pin]
    set tables [dict create]
    set rows [dict create]
    dict for {name level} $plan {
        set widest [lrepeat [llength $constraints] ""]
        foreach side $sides {
            set row [lrepeat [llength $constraints] ""]
            if {[dict exists $fresh_sides $name $side]} {
                set base [list [dict get $fresh_sides $name $side]]
            } elseif {[dict exists $fresh $name]} {
                set base [list [dict get $fresh $name]]
            } else {
                set base ""
            }
            set errors [dict create]
            foreach slew $constraints column [lsearch -all $constraints *] {
                lassign [point_seed [list $row] 0 $column $base $errors {0} $constraints] \
                    seed width class
                set value [pulse_point $context $pin $level $side $slew $seed $width]
                if {$seed ne ""} {
                    dict lappend errors $class [expr {$value - $seed}]
                }
                lset row $column $value
                if {[lindex $widest $column] eq "" || $value > [lindex $widest $column]} {
                    lset widest $column $value
                }
            }
            dict set rows $name $side $row
        }
        dict set tables $name $widest
    }
    return [list constraint $key $tables sides $key $rows]
}
