# ------------------------------------------------------------------
# convergence.tcl : one constraint value at a chosen step and resolution
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# Value (ns) and runs of POINT, {cell arc table constrained related} with
# the slews in ns (related empty for a pulse width), of CORNER and
# CONDITION on NETLIST. Its constraint and pulse runs take FACTOR times
# the steps per edge of the step rule, inside and outside their window,
# and its search ends at SEARCH_RESOLUTION (s). The search starts from
# SEED (ns, a scan when empty) with a bracket half-width of WIDTH (s), in
# a session of its own in FOLDER, so that no reference run is shared with
# another setting. A table made as the largest over side states or clock
# levels gives that largest value.
proc ::undac::characterise::point_value {point corner condition netlist folder factor search_resolution seed {width 2e-12}} {
    variable constraint_steps_per_edge
    variable window_steps_per_edge
    variable level_steps_per_edge
    variable constraint_kinds
    variable resolution
    lassign $point cell key table constrained related
    foreach {name value} [list factor $factor resolution $search_resolution] {
        if {![string is double -strict $value] || $value <= 0} {
            error "undac: $name '$value' of a point value is no positive number"
        }
    }
    set context [open_context $cell $corner $condition $netlist $folder]
    set saved [list $constraint_steps_per_edge $window_steps_per_edge $level_steps_per_edge $resolution]
    set constraint_steps_per_edge [expr {$constraint_steps_per_edge * $factor}]
    set window_steps_per_edge [expr {$window_steps_per_edge * $factor}]
    set level_steps_per_edge [expr {$level_steps_per_edge * $factor}]
    set resolution $search_resolution
    set code [catch {
        set arc [arc_entry [dict get $context description] $key]
        set edge [lindex [split $table _] 0]
        set type [dict get $arc type]
        set value ""
        if {$type eq "min_pulse_width"} {
            set run_context [with_roles $context $arc]
            set pin [dict get $arc pin]
            set level [dict get [pulse_plan $run_context $pin] $table]
            foreach side [pulse_sides $run_context $pin] {
                set found [pulse_point $run_context $pin $level $side $constrained $seed $width]
                if {$value eq "" || $found > $value} {
                    set value $found
                }
            }
        } else {
            set kind [lindex [dict get $constraint_kinds $type] 0]
            foreach side [arc_sides $arc] {
                set run_context [with_roles $context $arc $side]
                set found [constraint_point $run_context $kind $edge $constrained $related $seed $width]
                if {$value eq "" || $found > $value} {
                    set value $found
                }
            }
        }
        set runs [::undac::spice::runs [dict get $context id]]
    } message options]
    lassign $saved constraint_steps_per_edge window_steps_per_edge level_steps_per_edge resolution
    ::undac::spice::close_session [dict get $context id]
    if {$code} {
        return -options $options $message
    }
    return [list $value $runs]
}

# ------------------------------------------------------------------
# Stored values of a point
# ------------------------------------------------------------------

# The entry {factor resolution value runs} of VALUES at FACTOR and
# RESOLUTION (ps); a missing or garbled one is an error.
proc ::undac::characterise::stored_entry {values factor resolution} {
    foreach entry $values {
        if {[llength $entry] != 4} {
            error "undac: stored value '$entry' is not {factor resolution value runs}"
        }
        lassign $entry found_factor found_resolution value runs
        foreach number [list $found_factor $found_resolution $value $runs] {
            if {![string is double -strict $number]} {
                error "undac: stored value '$entry' holds '$number', which is no number"
            }
        }
        if {$found_factor == $factor && $found_resolution == $resolution} {
            return $entry
        }
    }
    error "undac: no stored value at steps times $factor and $resolution ps"
}

proc ::undac::characterise::stored_value {values factor resolution} {
    return [lindex [stored_entry $values $factor $resolution] 2]
}

# Moves (ps) of a point's value from each factor of FACTORS to the next
# at the finest of RESOLUTIONS, then from each resolution to the next
# finer one at factor 1.
proc ::undac::characterise::setting_moves {values factors resolutions} {
    set finest [lindex [lsort -real $resolutions] 0]
    set moves {}
    foreach coarse [lrange $factors 0 end-1] fine [lrange $factors 1 end] {
        lappend moves [expr {1e3 * ([stored_value $values $fine $finest] - [stored_value $values $coarse $finest])}]
    }
    set ordered [lsort -real -decreasing $resolutions]
    foreach coarse [lrange $ordered 0 end-1] fine [lrange $ordered 1 end] {
        lappend moves [expr {1e3 * ([stored_value $values 1 $fine] - [stored_value $values 1 $coarse])}]
    }
    return $moves
}

# The largest size of MOVES; an empty list is an error.
proc ::undac::characterise::largest_move {moves} {
    if {![llength $moves]} {
        error "undac: a point has no moves to judge"
    }
    set largest 0.0
    foreach move $moves {
        if {![string is double -strict $move]} {
            error "undac: move '$move' is no number"
        }
        set largest [expr {max($largest, abs($move))}]
    }
    return $largest
}

# {where move} of the entry of POINTS, each {where move}, with the largest
# move; the first of equal ones, as slowest_side picks a side.
proc ::undac::characterise::worst_point {points} {
    if {![llength $points]} {
        error "undac: no points to judge"
    }
    return [slowest_side $points]
}
