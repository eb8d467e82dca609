# ------------------------------------------------------------------
# nonseq.tcl : runs between clear and preset releases
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Between the releases of clear and preset
# ------------------------------------------------------------------

# One run between the releases of the two asynchronous pins, both
# asserted at the start. nonseq_setup releases the constrained pin
# SEPARATION before the related one, nonseq_hold releases it SEPARATION
# after. Each output must end at the level that the pin released last
# leaves, the state its asserted partner forced in the setup run and its
# own in the hold run, and must never leave the rail margin of that level
# once inside it: a moving output crosses the margin's edge once, a still
# one never.
proc ::undac::characterise::nonseq_build {context kind edge separation constrained_ramp related_ramp} {
    variable window_start
    variable reference_tail
    variable rail_margin
    set description [dict get $context description]
    set roles [dict get $context roles]
    set pin [dict get $roles pin]
    set related [dict get $roles related]
    set asyncs [asynchronous $description]
    if {$edge ne "rise" || ![dict exists $asyncs $pin] || ![dict exists $asyncs $related]} {
        error "undac: no run between the releases of $pin ($edge) and $related"
    }
    set half_constrained [expr {$constrained_ramp / 2.0}]
    set half_related [expr {$related_ramp / 2.0}]
    switch -- $kind {
        nonseq_setup {
            set constrained_time [expr {$window_start + max($half_constrained, $half_related - $separation)}]
            set related_time [expr {$constrained_time + $separation}]
            set state [dict get $asyncs $related]
        }
        nonseq_hold {
            set related_time [expr {$window_start + max($half_related, $half_constrained - $separation)}]
            set constrained_time [expr {$related_time + $separation}]
            set state [dict get $asyncs $pin]
        }
        default {
            error "undac: no run between asynchronous pins for $kind"
        }
    }
    set both [both_asserted $description]
    set vdd [dict get $context vdd]
    set stop [expr {max($constrained_time + $half_constrained, $related_time + $half_related) + $reference_tail}]
    set measures {}
    set targets [dict create]
    foreach output [dict get $description outputs] {
        set target [expr {[follows_state $context $output] ? $state : 1 - $state}]
        set start [dict get $both $output]
        set band [expr {($target ? 1.0 - $rail_margin : $rail_margin) * $vdd}]
        set crossings [expr {$target == $start ? 1 : 2}]
        dict set targets $output $target
        lappend measures [list final_$output [find_spec $output $stop]] \
            [list cross_$output [format "when v(%s)=%.6g cross=%d" $output $band $crossings] 1]
    }
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set starts [dict create $pin 0 $related 0 $clock 0 $data 0]
    set edges [dict create $pin [list [list $constrained_time $constrained_ramp 1]] \
                   $related [list [list $related_time $related_ramp 1]] $clock {} $data {}]
    set points [physical_points $context $starts $edges]
    set loads [dict create]
    foreach output [dict get $description outputs] {
        dict set loads $output $::undac::characterise::constraint_load
    }
    return [list $points $loads [expr {$stop + 10e-12}] $measures band $targets \
                [list $constrained_time $related_time]]
}

# Output levels of DESCRIPTION with clear and preset both asserted, from
# its clear_preset_var1 and clear_preset_var2, which the sequential unit
# measures and the writer compares.
proc ::undac::characterise::both_asserted {description} {
    set sequential [dict get $description sequential]
    set levels [dict create]
    foreach output [dict get $description outputs] {
        set function [dict get $description functions $output]
        set index [lsearch -exact [dict get $sequential states] $function]
        set key clear_preset_var[expr {$index + 1}]
        if {$index < 0 || ![dict exists $sequential $key]} {
            error "undac: [dict get $description name] gives no $key for output $output"
        }
        set value [dict get $sequential $key]
        if {$value ni {H L}} {
            error "undac: [dict get $description name] $key is '$value', not H or L"
        }
        dict set levels $output [expr {$value eq "H" ? 1 : 0}]
    }
    return $levels
}

# ------------------------------------------------------------------
# Levels with both asserted
# ------------------------------------------------------------------

# Levels of the outputs with clear and preset both asserted, read from one
# run, as the ff group's clear_preset_var1 and clear_preset_var2 (H or L).
# An output between the rail margins is an error.
proc ::undac::characterise::clear_preset_levels {context} {
    variable rail_margin
    set description [dict get $context description]
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set starts [dict create]
    set edges [dict create]
    foreach pin [dict get $description inputs] {
        dict set starts $pin 0
        dict set edges $pin {}
    }
    set points [stimulus $context $starts $edges]
    set measures [lmap output [dict get $description outputs] {
        list $output [find_spec $output 1.9e-9]
    }]
    set values [run $context $points {} 2e-9 10e-12 $measures]
    set states [dict get $description sequential states]
    set levels [dict create]
    foreach output [dict get $description outputs] {
        set value [dict get $values $output]
        if {$value > (1.0 - $rail_margin) * $vdd} {
            set level H
        } elseif {$value < $rail_margin * $vdd} {
            set level L
        } else {
            error "undac: $cell $output is at $value V with clear and preset both asserted, between the rail margins"
        }
        set index [lsearch -exact $states [dict get $description functions $output]]
        if {$index < 0} {
            error "undac: $cell output $output is not a state of the ff group"
        }
        dict set levels clear_preset_var[expr {$index + 1}] $level
    }
    return $levels
}
