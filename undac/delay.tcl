# ------------------------------------------------------------------
# delay.tcl : delay arcs of clocked and asynchronous pins
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Clocked and asynchronous delay arcs
# ------------------------------------------------------------------

# Runs one delay point with the coarse step, then again with the step of
# the expected output edge when that edge is faster than the input ramp.
# BUILD is a command prefix that takes the step and the coarse values (or
# "") and returns {points loads tstop measures info}. Returns {values info}.
proc ::undac::characterise::stepped_point {context build ramp} {
    variable ramp_per_slew
    set step [max_step [list $ramp]]
    lassign [{*}$build ""] points loads tstop measures info
    set coarse [run $context $points $loads $tstop $step $measures]

    set slews [lmap name [dict keys $coarse] {
        if {![string match slew_* $name]} continue
        dict get $coarse $name
    }]
    set edge [expr {[tcl::mathfunc::min {*}$slews] * $ramp_per_slew}]
    if {$edge >= $ramp} {
        return [list $coarse $info]
    }
    set step [max_step [list $ramp] $edge]
    lassign [{*}$build $coarse] points loads tstop measures info
    return [list [run $context $points $loads $tstop $step $measures] $info]
}

# End of the fine run of a delay point whose input edge WHICH (first or
# second) comes at AT: the coarse run's delay of that edge plus two output
# edges, and no sooner than the end of the input ramp.
proc ::undac::characterise::fine_stop {previous which at ramp} {
    variable ramp_per_slew
    set edge [expr {[dict get $previous slew_$which] * $ramp_per_slew}]
    return [expr {max($at + [dict get $previous delay_$which] + 2.0 * $edge, $at + $ramp / 2.0)}]
}

# Times of an input that rises with RAMP and falls once the output has
# settled, and the end of the run: {first second stop}.
proc ::undac::characterise::rise_fall_window {ramp load previous} {
    set first [expr {0.5e-9 + $ramp / 2.0}]
    set second [expr {$first + $ramp + [settle_guess $load] + 0.2e-9}]
    set stop [expr {$second + $ramp / 2.0 + [settle_guess $load]}]
    if {$previous ne ""} {
        set stop [fine_stop $previous second $second $ramp]
    }
    return [list $first $second $stop]
}

# The build of a run of one output edge of OUTPUT, logical LOGICAL, made
# by the FROM_EDGE of pin FROM whose RAMP is centred at AT.
proc ::undac::characterise::one_edge_build {context points output from from_edge logical at ramp load stop} {
    set edge [output_edge $context $output $logical]
    set begin [expr {$at - $ramp / 2.0}]
    set measures [delay_measures $context $output [list [list first $from $from_edge $edge $begin $stop]] \
                      [expr {$begin - 1e-12}]]
    return [list $points [dict create $output $load] $stop $measures \
                [list $edge "" [expr {$stop - $begin}] 0]]
}

# CLK to OUTPUT: the first clock edge stores 1 and the second stores 0.
proc ::undac::characterise::clocked_build {context output slew load previous} {
    variable prep_ramp
    lassign [run_pins $context] clock data clear
    set ramp [ramp $slew]

    # clear released 0.4 ns before the first clock edge, data moved 0.4 ns
    # before the second, both well outside the setup and recovery windows
    set first [expr {0.5e-9 + $ramp / 2.0}]
    set fall [expr {$first + $ramp / 2.0 + [settle_guess $load] + $prep_ramp / 2.0}]
    set second [expr {$fall + 0.5e-9 + $ramp / 2.0}]
    set stop [expr {$second + $ramp / 2.0 + [settle_guess $load]}]
    if {$previous ne ""} {
        set stop [fine_stop $previous second $second $ramp]
    }

    set starts [dict create $clear 0 $data 1 $clock 0]
    set edges [dict create \
        $clear [list [list 0.1e-9 $prep_ramp 1]] \
        $data  [list [list [expr {$fall + 0.1e-9}] $prep_ramp 0]] \
        $clock [list [list $first $ramp 1] [list $fall $prep_ramp 0] [list $second $ramp 1]]]
    set points [physical_points $context $starts $edges]

    set edge_first [output_edge $context $output rise]
    set edge_second [output_edge $context $output fall]
    set begin_first [expr {$first - $ramp / 2.0}]
    set begin_second [expr {$second - $ramp / 2.0}]
    set end_first [expr {$fall - $prep_ramp / 2.0}]
    set acting [clock_edge $context rise]
    set measures [delay_measures $context $output [list \
        [list first  $clock $acting $edge_first  $begin_first  $end_first] \
        [list second $clock $acting $edge_second $begin_second $stop]] $end_first]
    return [list $points [dict create $output $load] $stop $measures \
                [list $edge_first $edge_second [expr {$end_first - $begin_first}] \
                     [expr {$stop - $begin_second}]]]
}

# Converts a run of clocked_build or async_build into the rise and fall
# delay, slew and internal energy of the output (ns, pJ).
proc ::undac::characterise::edge_results {context values load edges durations} {
    set vdd [dict get $context vdd]
    set static [dict get $values current_static]
    set results [dict create]
    foreach which {first second} edge $edges duration $durations {
        if {$edge eq ""} {
            continue
        }
        set delay [expr {[dict get $values delay_$which] * 1e9}]
        set slew [expr {[dict get $values slew_$which] * 1e9}]
        set energy [expr {-$vdd * ([dict get $values charge_$which] - $static * $duration)}]
        if {$edge eq "rise"} {
            # the load's own charge is switching power, not internal
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            dict set results cell_rise $delay
            dict set results rise_transition $slew
            dict set results rise_power [expr {$energy * 1e12}]
        } else {
            dict set results cell_fall $delay
            dict set results fall_transition $slew
            dict set results fall_power [expr {$energy * 1e12}]
        }
    }
    return $results
}

# Delay, slew and energy of both output edges of a point whose runs BUILD
# makes, as stepped_point runs it.
proc ::undac::characterise::edge_point {context build slew load} {
    lassign [stepped_point $context $build [ramp $slew]] values info
    lassign $info first second duration_first duration_second
    return [edge_results $context $values $load [list $first $second] \
                [list $duration_first $duration_second]]
}

proc ::undac::characterise::clocked_point {context output slew load} {
    set build [list ::undac::characterise::clocked_build $context $output $slew $load]
    return [edge_point $context $build $slew $load]
}

# One point of a delay arc: clocked (the clock's or enable's edge),
# asynchronous, or combinational through an open latch.
proc ::undac::characterise::delay_point {context arc slew load} {
    set pin [dict get $arc pin]
    switch -- [dict get $arc type] {
        clear - preset {
            return [async_point $context $pin $slew $load [dict get $arc type]]
        }
        combinational {
            if {[dict get $context roles kind] eq "gate"} {
                return [gate_delay_point $context $pin $slew $load]
            }
            return [transparent_point $context $pin $slew $load]
        }
        rising_edge - falling_edge {
            return [clocked_point $context $pin $slew $load]
        }
    }
    error "undac: no delay run for timing type [dict get $arc type]"
}

# Asynchronous input to OUTPUT: the state the pin does not force is
# stored with fast edges, then the pin is asserted with the table ramp
# while the clock is held at SIDE.
proc ::undac::characterise::async_build {context output side slew load previous} {
    variable prep_ramp
    lassign [run_pins $context] clock data clear
    set ramp [ramp $slew]
    if {$side eq "release"} {
        return [release_build $context $output $slew $load $previous]
    }

    set capture 0.5e-9
    set assert [expr {$capture + [settle_guess $load] + 0.5e-9 + $ramp / 2.0}]
    set stop [expr {$assert + $ramp / 2.0 + [settle_guess $load]}]
    if {$previous ne ""} {
        set stop [fine_stop $previous first $assert $ramp]
    }
    set clock_edges [list [list $capture $prep_ramp 1]]
    if {!$side} {
        lappend clock_edges [list [expr {$assert - $ramp / 2.0 - 0.4e-9}] $prep_ramp 0]
    }
    set starts [dict create $clear 0 $data 1 $clock 0]
    set edges [dict create \
        $clear [list [list 0.1e-9 $prep_ramp 1] [list $assert $ramp 0]] \
        $data  {} \
        $clock $clock_edges]
    set points [physical_points $context $starts $edges]

    return [one_edge_build $context $points $output $clear fall fall $assert $ramp $load $stop]
}

# Whether an asynchronous arc of OUTPUT with timing type TYPE is timed on
# the pin's release: its output edge is not the one that asserting the
# pin gives (Liberty names an arc by the edge it makes: clear falls,
# preset rises).
proc ::undac::characterise::release_arc {context output type} {
    set asserted [output_edge $context $output fall]
    set named [dict get {clear fall preset rise} $type]
    return [expr {$asserted ne $named}]
}

# An asynchronous arc has no when condition, so its one table must hold
# at either clock level. Both levels are run, each with the fine step
# that its own output edge asks for, and every value is the larger of
# the two, taken on its own: the delay of one level may go with the slew
# of the other, because which level is slower flips from point to point
# at small loads while their slews stay far apart. A release arc has the
# one side of an open latch.
proc ::undac::characterise::async_point {context output slew load {type ""}} {
    variable ramp_per_slew
    set ramp [ramp $slew]
    set coarse_step [max_step [list $ramp]]
    set all {0 1}
    if {$type ne "" && [release_arc $context $output $type]} {
        set all {release}
    }

    set levels {}
    foreach side $all {
        lassign [async_build $context $output $side $slew $load ""] points loads stop measures info
        set values [run $context $points $loads $stop $coarse_step $measures]
        set edge [expr {[dict get $values slew_first] * $ramp_per_slew}]
        if {$edge < $ramp} {
            set step [max_step [list $ramp] $edge]
            lassign [async_build $context $output $side $slew $load $values] points loads stop measures info
            set values [run $context $points $loads $stop $step $measures]
        }
        lassign $info direction - duration
        lappend levels [edge_results $context $values $load [list $direction ""] [list $duration 0]]
    }
    return [larger_each $levels]
}

# Each value of RESULTS, a list of dicts with the same keys, as the
# largest over the list, key by key. An empty list or dicts whose keys
# differ are an error.
proc ::undac::characterise::larger_each {results} {
    if {[llength $results] == 0} {
        error "undac: no clock level to merge"
    }
    set merged [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[lsort [dict keys $result]] ne [lsort [dict keys $merged]]} {
            error "undac: clock levels measured different values: [dict keys $merged] and [dict keys $result]"
        }
        dict for {name value} $result {
            if {$value > [dict get $merged $name]} {
                dict set merged $name $value
            }
        }
    }
    return $merged
}

# ------------------------------------------------------------------
# Side states of delay arcs
# ------------------------------------------------------------------

# Legal side states of a delay arc as {data side} pairs: every data input
# that the run can move, with every level of the other data inputs at
# which the next state follows it and the arc's when condition holds
# whatever the moved pin does. Asynchronous pins other than the run's are
# held inactive, and the clock level of an asynchronous arc is searched
# by the arc's own runs.
proc ::undac::characterise::side_candidates {description arc} {
    set element [element $description]
    set clock [dict get $element clock]
    set next [dict get $element next]
    set asyncs [asynchronous $description]
    set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
    set reset [expr {[dict exists $asyncs [dict get $arc related]] ? [dict get $arc related] : [lindex [dict keys $asyncs] 0]}]
    set inactive [dict create]
    dict for {pin forced} $asyncs {
        if {$pin ne $reset} {
            dict set inactive $pin 1
        }
    }
    set free [lmap pin [dict get $description inputs] {
        if {$pin eq $clock || [dict exists $asyncs $pin]} continue
        set pin
    }]
    set candidates {}
    foreach data $free {
        set others [lsearch -all -inline -not -exact $free $data]
        for {set code 0} {$code < (1 << [llength $others])} {incr code} {
            set side $inactive
            foreach pin $others bit [lsearch -all $others *] {
                dict set side $pin [expr {($code >> $bit) & 1}]
            }
            set values {}
            set allowed 1
            foreach level {0 1} {
                set levels [dict merge $side [dict create $data $level $reset 1 $clock 0]]
                lappend values [::undac::duty::evaluate $next $levels]
                if {$when ne "" && ![::undac::duty::evaluate $when $levels]} {
                    set allowed 0
                }
            }
            if {$allowed && [lindex $values 0] != [lindex $values 1]} {
                lappend candidates [list $data $side]
            }
        }
    }
    return $candidates
}

# The slowest of ROWS, {candidate delay} pairs: the first of the largest
# delay. An empty list is an error.
proc ::undac::characterise::slowest_side {rows} {
    if {[llength $rows] == 0} {
        error "undac: no side state to choose from"
    }
    set kept [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 1] > [lindex $kept 1]} {
            set kept $row
        }
    }
    return $kept
}

# Delays (ns) of every legal side state of a delay arc at one grid point,
# as {candidate tables} pairs, tables holding cell_rise and or cell_fall.
proc ::undac::characterise::side_delays {context arc slew load} {
    set rows {}
    foreach candidate [side_candidates [dict get $context description] $arc] {
        lassign $candidate data side
        set entry [dict replace $arc data $data side $side]
        set point [delay_point [with_roles $context $entry] $arc $slew $load]
        set delays [dict create]
        foreach name {cell_rise cell_fall} {
            if {[dict exists $point $name]} {
                dict set delays $name [dict get $point $name]
            }
        }
        lappend rows [list $candidate $delays]
    }
    return $rows
}

# ------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------

# Tables of a delay arc (a description entry): delay, slew and internal
# energy at every slew and load of the grid.
proc ::undac::characterise::delay_unit {context arc} {
    variable slews
    variable loads
    set context [with_roles $context $arc]
    set tables [dict create]
    foreach slew $slews row [lsearch -all $slews *] {
        foreach load $loads column [lsearch -all $loads *] {
            set point [delay_point $context $arc $slew $load]
            dict for {name value} $point {
                if {![dict exists $tables $name]} {
                    dict set tables $name [empty_table [llength $slews] [llength $loads]]
                }
                set table [dict get $tables $name]
                lset table $row $column $value
                dict set tables $name $table
            }
        }
    }
    return [list delay [arc_key $arc] $tables]
}
