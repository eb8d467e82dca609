# ------------------------------------------------------------------
# latch.tcl : transparent, release and constraint runs of a latch
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Data through the open latch and release of its clear
# ------------------------------------------------------------------

# Data to OUTPUT through a latch held open (or closed, with OPEN 0, where
# no output edge comes and the measurement fails): data rises with the
# table ramp and then falls.
proc ::undac::characterise::transparent_build {context output slew load open previous} {
    set roles [dict get $context roles]
    lassign [run_pins $context] clock data clear
    set ramp [ramp $slew]
    if {[dict get $roles kind] ne "latch"} {
        error "undac: [dict get $context cell]: a data to output arc needs a latch"
    }
    lassign [rise_fall_window $ramp $load $previous] first second stop
    set starts [dict create $clear 0 $data 0 $clock $open]
    set edges [dict create $clear [list [list 0.1e-9 $::undac::characterise::prep_ramp 1]] \
                   $data [list [list $first $ramp 1] [list $second $ramp 0]] $clock {}]
    set points [physical_points $context $starts $edges]

    set edge_first [output_edge $context $output rise]
    set edge_second [output_edge $context $output fall]
    set begin_first [expr {$first - $ramp / 2.0}]
    set begin_second [expr {$second - $ramp / 2.0}]
    set flip [expr {[dict get $roles forced] ^ [dict get $roles invert]}]
    set data_first [expr {$flip ? "fall" : "rise"}]
    set data_second [expr {$flip ? "rise" : "fall"}]
    set measures [delay_measures $context $output [list \
        [list first  $data $data_first  $edge_first  $begin_first  $begin_second] \
        [list second $data $data_second $edge_second $begin_second $stop]] [expr {$begin_first - 1e-12}]]
    return [list $points [dict create $output $load] $stop $measures \
                [list $edge_first $edge_second [expr {$begin_second - $begin_first}] \
                     [expr {$stop - $begin_second}]]]
}

proc ::undac::characterise::transparent_point {context output slew load {open 1}} {
    set build [list ::undac::characterise::transparent_build $context $output $slew $load $open]
    return [edge_point $context $build $slew $load]
}

# Release of a latch's clear with the enable open on data 1, which lets
# the 1 through: the arc that Liberty gives as the clear pin's preset.
proc ::undac::characterise::release_build {context output slew load previous} {
    set roles [dict get $context roles]
    lassign [run_pins $context] clock data clear
    set ramp [ramp $slew]
    if {[dict get $roles kind] ne "latch" || $clear eq ""} {
        error "undac: [dict get $context cell]: a release arc needs a latch with a clear"
    }
    set release [expr {0.5e-9 + $ramp / 2.0}]
    set stop [expr {$release + $ramp / 2.0 + [settle_guess $load]}]
    if {$previous ne ""} {
        set stop [fine_stop $previous first $release $ramp]
    }
    set starts [dict create $clear 0 $data 1 $clock 1]
    set edges [dict create $clear [list [list $release $ramp 1]] $data {} $clock {}]
    set points [physical_points $context $starts $edges]

    return [one_edge_build $context $points $output $clear rise rise $release $ramp $load $stop]
}

# ------------------------------------------------------------------
# Constraints against the closing edge
# ------------------------------------------------------------------

# One constraint run of a latch against the closing edge of its enable,
# which opens at 0.3 ns. Setup moves the data (recovery releases the
# clear) SEPARATION before the closing edge and times the output edge from
# that move; hold moves the data (removal releases the clear) SEPARATION
# after it, and the output must keep the level latched at the close.
# Returns as constraint_build.
proc ::undac::characterise::latch_constraint_build {context kind edge separation constrained_ramp clock_ramp tail} {
    variable prep_ramp
    set roles [dict get $context roles]
    lassign [run_pins $context] clock data clear
    set half_constrained [expr {$constrained_ramp / 2.0}]
    set half_clock [expr {$clock_ramp / 2.0}]
    set base 0.6e-9
    set flip [expr {[dict get $roles forced] ^ [dict get $roles invert]}]
    set logical $edge
    if {$kind in {setup hold} && $flip} {
        set logical [dict get {rise fall fall rise} $edge]
    }
    set clear_edges [list [list 0.1e-9 $prep_ramp 1]]
    set data_edges {}
    switch -- $kind/$logical {
        setup/rise - setup/fall {
            set data_start [expr {$logical eq "rise" ? 0 : 1}]
            set constrained_time [expr {$base + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp [expr {1 - $data_start}]]
            set output_edge $logical
            set trigger $data
            set trigger_edge $edge
        }
        hold/rise - hold/fall {
            set data_start [expr {$logical eq "rise" ? 0 : 1}]
            set clock_time [expr {$base + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp [expr {1 - $data_start}]]
            set output_edge $data_start
        }
        recovery/rise {
            set data_start 1
            set constrained_time [expr {$base + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            set clear_edges [list [list $constrained_time $constrained_ramp 1]]
            set output_edge rise
            set trigger $clear
            set trigger_edge rise
        }
        removal/rise {
            set data_start 1
            set clock_time [expr {$base + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            set clear_edges [list [list $constrained_time $constrained_ramp 1]]
            set output_edge 0
        }
        default {
            error "undac: no latch constraint run for $kind with a $edge edge"
        }
    }
    if {$kind in {recovery removal} && $clear eq ""} {
        error "undac: [dict get $context cell] has no clear for a $kind run"
    }
    set starts [dict create $clear 0 $data $data_start $clock 0]
    set edges [dict create $clear $clear_edges $data $data_edges \
                   $clock [list [list 0.3e-9 $prep_ramp 1] [list $clock_time $clock_ramp 0]]]
    set points [physical_points $context $starts $edges]

    set output [lindex [dict get $context description outputs] 0]
    set output_edge [output_edge $context $output $output_edge]
    set timing {}
    if {$output_edge ni {0 1}} {
        set timing [list $trigger $trigger_edge [expr {$constrained_time - $half_constrained}]]
    }
    lassign [constraint_measures $context $output $output_edge $tail $base $timing \
                 [list $constrained_time $half_constrained] [list $clock_time $half_clock]] stop measures
    return [list $points [dict create $output $::undac::characterise::constraint_load] \
                $stop $measures $output_edge {} [list $constrained_time $clock_time]]
}
