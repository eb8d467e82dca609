# ------------------------------------------------------------------
# gate.tcl : runs of an integrated clock gate
# ------------------------------------------------------------------
# A clock gate (sg13g2_slgcp_1) passes CLK to GCLK while its latch, open
# while CLK is low, holds the enable (GATE or SCE) high. Its runs are
# judged on GCLK over the whole run, because a correct GCLK may have no
# edge to time: a separation passes when GCLK gives the pulse that the
# enable level calls for, with the full swing and no runt or glitch.
namespace eval ::undac::characterise {}

# Roles of a run of a clock gate's arc: the clock, the enable pin that the
# run moves (the arc's pin, when it is an enable), and the other inputs at
# the levels of the side state.
proc ::undac::characterise::gate_roles {context arc side element} {
    set description [dict get $context description]
    set cell [dict get $context cell]
    if {$side eq ""} {
        set side [lindex [arc_sides $arc] 0]
    }
    set clock [dict get $element clock]
    set pin [dict get $arc pin]
    set data [expr {$pin in [dict get $description inputs] && $pin ne $clock ? $pin : ""}]
    set held [dict create]
    foreach input [dict get $description inputs] {
        if {$input in [list $clock $data]} {
            continue
        }
        if {![dict exists $side $input]} {
            error "undac: $cell arc '[arc_name $arc]' gives no level of $input"
        }
        dict set held $input [dict get $side $input]
    }
    return [dict create kind gate pin $pin related [dict get $arc related] clock $clock active 1 \
                reset "" forced 0 data $data invert 0 held $held]
}

# Levels of the enable expression's pins that open the gate, from the
# held levels and the moved pin at LEVEL.
proc ::undac::characterise::gate_enabled {context level} {
    set roles [dict get $context roles]
    set levels [dict get $roles held]
    if {[dict get $roles data] ne ""} {
        dict set levels [dict get $roles data] $level
    }
    return [::undac::duty::evaluate [dict get [element [dict get $context description]] next] $levels]
}

# Crossing measures of GCLK at the edges of both rail margins: a full
# pulse crosses each twice, and a quiet output never crosses the lower.
proc ::undac::characterise::gate_measures {context output stop} {
    variable rail_margin
    set vdd [dict get $context vdd]
    set low [expr {$rail_margin * $vdd}]
    set high [expr {(1.0 - $rail_margin) * $vdd}]
    set measures [list [list final [find_spec $output $stop]]]
    foreach {name value count} [list low $low 1 low $low 2 low $low 3 high $high 2 high $high 3] {
        lappend measures [list ${name}_$count [format "when v(%s)=%.6g cross=%d" $output $value $count] 1]
    }
    return $measures
}

# Whether VALUES show what EXPECTED calls for: pulse (full swing, two
# crossings of each margin's edge and no more, ending low, and a CLK to
# GCLK rise at most 10% over REFERENCE when one is given) or quiet (never
# above the lower margin). Returns {pass measure}, the measure being that
# of push_out_measure for a full pulse timed against a reference, else
# empty.
proc ::undac::characterise::gate_measure {context values expected reference} {
    variable rail_margin
    set vdd [dict get $context vdd]
    if {[dict get $values final] >= $rail_margin * $vdd} {
        return {0 {}}
    }
    if {$expected eq "quiet"} {
        return [list [expr {![dict exists $values low_1]}] {}]
    }
    foreach name {low_2 high_2} {
        if {![dict exists $values $name]} {
            return {0 {}}
        }
    }
    foreach name {low_3 high_3} {
        if {[dict exists $values $name]} {
            return {0 {}}
        }
    }
    if {$reference ne ""} {
        if {![dict exists $values delay]} {
            return {0 {}}
        }
        return [push_out_measure [dict get $values delay] $reference]
    }
    return {1 {}}
}

# ------------------------------------------------------------------
# CLK to GCLK
# ------------------------------------------------------------------

# CLK rises and then falls with the table ramp while the held levels
# keep the gate open.
proc ::undac::characterise::gate_delay_build {context output slew load previous} {
    set roles [dict get $context roles]
    set clock [dict get $roles clock]
    set ramp [ramp $slew]
    if {![gate_enabled $context 0]} {
        error "undac: [dict get $context cell]: the side state [dict get $roles held] closes the gate"
    }
    lassign [rise_fall_window $ramp $load $previous] first second stop
    set points [physical_points $context [dict create $clock 0] \
                    [dict create $clock [list [list $first $ramp 1] [list $second $ramp 0]]]]
    set begin_first [expr {$first - $ramp / 2.0}]
    set begin_second [expr {$second - $ramp / 2.0}]
    set measures [delay_measures $context $output [list \
        [list first  $clock rise rise $begin_first  $begin_second] \
        [list second $clock fall fall $begin_second $stop]] [expr {$begin_first - 1e-12}]]
    return [list $points [dict create $output $load] $stop $measures \
                [list rise fall [expr {$begin_second - $begin_first}] [expr {$stop - $begin_second}]]]
}

proc ::undac::characterise::gate_delay_point {context output slew load} {
    set build [list ::undac::characterise::gate_delay_build $context $output $slew $load]
    return [edge_point $context $build $slew $load]
}

# ------------------------------------------------------------------
# Setup and hold of the enables, and the CLK pulse width
# ------------------------------------------------------------------

# One constraint run of an enable pin against the rising CLK, which falls
# 0.4 ns after its ramp ends. Setup moves the pin SEPARATION before CLK
# rises, hold SEPARATION after; the pin's level before CLK rises decides
# whether GCLK must pulse. Returns as constraint_build, output_edge being
# pulse or quiet.
proc ::undac::characterise::gate_constraint_build {context kind edge separation constrained_ramp clock_ramp tail} {
    variable prep_ramp
    variable window_start
    variable reference_tail
    set roles [dict get $context roles]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    if {$data eq ""} {
        error "undac: [dict get $context cell]: a constraint run needs an enable pin to move"
    }
    set half_constrained [expr {$constrained_ramp / 2.0}]
    set half_clock [expr {$clock_ramp / 2.0}]
    set start [expr {$edge eq "rise" ? 0 : 1}]
    switch -- $kind {
        setup {
            set constrained_time [expr {$window_start + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            set captured [expr {1 - $start}]
        }
        hold {
            set clock_time [expr {$window_start + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            set captured $start
        }
        default {
            error "undac: no clock gate run for $kind"
        }
    }
    set expected [expr {[gate_enabled $context $captured] ? "pulse" : "quiet"}]
    set fall [expr {$clock_time + $half_clock + 0.4e-9 + $prep_ramp / 2.0}]
    set points [physical_points $context [dict create $clock 0 $data $start] \
                    [dict create $clock [list [list $clock_time $clock_ramp 1] [list $fall $prep_ramp 0]] \
                         $data [list [list $constrained_time $constrained_ramp [expr {1 - $start}]]]]]
    set output [lindex [dict get $context description outputs] 0]
    set stop [expr {max($fall + $prep_ramp / 2.0, $constrained_time + $half_constrained) + $reference_tail}]
    set measures [gate_measures $context $output $stop]
    set begin [expr {$clock_time - $half_clock}]
    lappend measures [list delay [delay_spec $context $clock rise $output rise $begin] 1] \
        [list slew [slew_spec $context $output rise $begin] 1]
    return [list $points [dict create $output $::undac::characterise::constraint_load] \
                [expr {$stop + 10e-12}] $measures $expected {} [list $constrained_time $clock_time]]
}

# A high CLK pulse of WIDTH with the gate open: GCLK must give the full
# pulse. Returns as pulse_build.
proc ::undac::characterise::gate_pulse_build {context width ramp tail} {
    variable reference_tail
    set roles [dict get $context roles]
    set clock [dict get $roles clock]
    if {![gate_enabled $context 0]} {
        error "undac: [dict get $context cell]: the side state [dict get $roles held] closes the gate"
    }
    set time [expr {0.5e-9 + $ramp / 2.0}]
    set points [physical_points $context [dict create $clock 0] \
                    [dict create $clock [list [list pulse $time $ramp $width]]]]
    set output [lindex [dict get $context description outputs] 0]
    set stop [expr {$time + $width + $ramp / 2.0 + $reference_tail}]
    set measures [gate_measures $context $output $stop]
    set begin [expr {$time - $ramp / 2.0 - 1e-12}]
    lappend measures [list delay [delay_spec $context $clock rise $output rise $begin] 1] \
        [list slew [slew_spec $context $output rise $begin] 1]
    return [list $points [dict create $output $::undac::characterise::constraint_load] \
                [expr {$stop + 10e-12}] $measures pulse [list $time [expr {$time + $width}]]]
}

# ------------------------------------------------------------------
# Passive energy, leakage and the kind of gate
# ------------------------------------------------------------------

# PIN rises and falls with every other input low, which keeps GCLK low.
proc ::undac::characterise::gate_passive_levels {context pin} {
    set levels [dict create]
    foreach input [dict get $context description inputs] {
        if {$input ne $pin} {
            dict set levels $input 0
        }
    }
    return $levels
}

# Leakage (pW) in every state of CLK, the enables and the latch: with CLK
# low the latch holds its input, with CLK high what it held as CLK rose.
proc ::undac::characterise::gate_leakage_states {context} {
    variable prep_ramp
    set description [dict get $context description]
    set clock [dict get [element $description] clock]
    set next [dict get [element $description] next]
    set enables {}
    foreach pin [dict get $description inputs] {
        if {$pin ne $clock} {
            lappend enables $pin
        }
    }
    set vdd [dict get $context vdd]
    set output [lindex [dict get $description outputs] 0]
    set count [llength $enables]
    set results {}
    foreach clock_level {0 1} {
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set levels [dict create]
            foreach pin $enables bit [lsearch -all $enables *] {
                dict set levels $pin [expr {($code >> $bit) & 1}]
            }
            set open [::undac::duty::evaluate $next $levels]
            foreach held {0 1} {
                if {!$clock_level && $held != $open} {
                    continue
                }
                # the latch takes HELD while CLK is low (the first enable
                # carries it), CLK rises at 0.3 ns, and the enables then
                # move to their levels
                set starts [dict create $clock 0]
                set edges [dict create $clock {}]
                foreach pin $enables {
                    dict set starts $pin [expr {$pin eq [lindex $enables 0] ? $held : 0}]
                    dict set edges $pin [list [list 0.9e-9 $prep_ramp [dict get $levels $pin]]]
                }
                if {$clock_level} {
                    dict set edges $clock [list [list 0.3e-9 $prep_ramp 1]]
                }
                set late [settled_current $context [stimulus $context $starts $edges] \
                              "CLK $clock_level, [join $levels { }], latch $held"]
                set terms [list [expr {$clock_level ? $clock : "!$clock"}]]
                foreach pin $enables {
                    lappend terms [expr {[dict get $levels $pin] ? $pin : "!$pin"}]
                }
                lappend terms [expr {$clock_level && $held ? $output : "!$output"}]
                lappend results [join $terms &] [expr {-$late * $vdd * 1e12}]
            }
        }
    }
    return $results
}

# The kind of clock gate that three short runs show, as Liberty's
# clock_gating_integrated_cell names it: latch_posedge when GCLK pulses
# with CLK high and an enable that falls while CLK is high does not cut
# the pulse, and precontrol when the test enable (TEST) passes through the
# latch too (its fall while CLK is high does not cut the pulse either).
proc ::undac::characterise::gate_kind {context enable test} {
    variable prep_ramp
    variable rail_margin
    set description [dict get $context description]
    set clock [dict get [element $description] clock]
    set output [lindex [dict get $description outputs] 0]
    set vdd [dict get $context vdd]
    set found [dict create]
    foreach {name pin level} [list passes "" 1 enable $enable 1 test $test 1] {
        set starts [dict create $clock 0]
        set edges [dict create $clock [list [list 0.5e-9 $prep_ramp 1] [list 1.5e-9 $prep_ramp 0]]]
        foreach input [dict get $description inputs] {
            if {$input eq $clock} {
                continue
            }
            set on [expr {$input eq $pin || ($pin eq "" && $input eq $enable)}]
            dict set starts $input $on
            # the pin under test falls while CLK is high
            dict set edges $input [expr {$input eq $pin ? [list [list 0.8e-9 $prep_ramp 0]] : {}}]
        }
        set values [run $context [stimulus $context $starts $edges] {} 2.5e-9 5e-12 \
                        [list [list mid [find_spec $output 1.3e-9]] [list low [find_spec $output 0.4e-9]]]]
        dict set found $name [expr {[dict get $values mid] > (1.0 - $rail_margin) * $vdd
                                    && [dict get $values low] < $rail_margin * $vdd}]
    }
    if {![dict get $found passes] || ![dict get $found enable]} {
        error "undac: [dict get $context cell] does not behave as a latch-based gate on a rising clock ($found)"
    }
    return [expr {[dict get $found test] ? "latch_posedge_precontrol" : "latch_posedge_postcontrol"}]
}
