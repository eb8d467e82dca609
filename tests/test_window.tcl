# ------------------------------------------------------------------
# test_window.tcl : the fine step of a run's window
# ------------------------------------------------------------------
namespace eval ::test_window {
    namespace import ::harness::test
    set spice [file join [::undac::kit_root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set root [file join $::undac::root build test window]
    set corner typ_1p20V_25C
    set resolution $::undac::characterise::resolution

    # ------------------------------------------------------------------
    # A value where the step decides
    # ------------------------------------------------------------------
    # The hold fall_constraint of sg13g2_dfrbp_1 at 0.703 ns D slew and
    # 1.885 ns CLK slew moved by 0.33 ps on halving a step of a fifth of
    # the output edge everywhere (design review DR23). With the window's
    # finer step, halving the steps inside and outside the window, or the
    # resolution, moves it by less than 0.1 ps.
    set point {sg13g2_dfrbp_1 {D CLK hold_rising} fall_constraint 0.703 1.885}
    set search [list ::undac::characterise::point_value $point $corner fresh $spice]
    variable values {}
    if {[catch {
        lassign [{*}$search [file join $root seed] 1 1e-12 -0.0176] seed
        foreach {factor searched} [list 1 $resolution 2 $resolution 1 [expr {$resolution / 2.0}]] {
            lappend values [lindex [{*}$search [file join $root [format "step_%s_%g" $factor $searched]] \
                                        $factor $searched $seed] 0]
        }
    } message]} {
        set values [list $message $message $message]
    }
    lassign $values rule step fine
    test step_halved_ff_hold {expr {($step - $rule) * 1e3}} -within {0.0 0.0999}
    test resolution_halved_ff_hold {expr {($fine - $rule) * 1e3}} -within {0.0 0.0999}

    # ------------------------------------------------------------------
    # The step guard
    # ------------------------------------------------------------------
    # The largest step inside a run's window is at most the fine step, and
    # before the window steps as long as the coarse one are taken. The time
    # points of one hold run of sg13g2_dfrbp_1 are written out before the
    # run's plot is destroyed.
    set times_file [file join $root guard times.txt]
    proc times_of {context points loads stop step measures} {
        variable times_file
        rename ::undac::spice::command ::undac::spice::command_untraced
        proc ::undac::spice::command {id text {check 1}} {
            if {$text eq "destroy all"} {
                ::undac::spice::command_untraced $id "wrdata $::test_window::times_file v(undac_sine)" 0
            }
            return [::undac::spice::command_untraced $id $text $check]
        }
        set code [catch {::undac::characterise::run $context $points $loads $stop $step $measures} message]
        rename ::undac::spice::command {}
        rename ::undac::spice::command_untraced ::undac::spice::command
        if {$code} {
            error $message
        }
        set handle [open $times_file r]
        set times [lmap line [split [string trim [read $handle]] \n] {lindex $line 0}]
        close $handle
        return $times
    }
    # largest steps before FROM and inside FROM to STOP, leaving out the
    # edge of the window's own switch-on and the run's last point
    proc largest_steps {times from stop} {
        set before 0.0
        set inside 0.0
        foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
            set step [expr {$later - $earlier}]
            if {$later <= $from} {
                set before [expr {max($before, $step)}]
            } elseif {$earlier >= $from + 2e-12 && $later <= $stop - 12e-12} {
                set inside [expr {max($inside, $step)}]
            }
        }
        return [list $before $inside]
    }
    file mkdir [file join $root guard]
    set guard_session [::undac::characterise::open_context sg13g2_dfrbp_1 $corner fresh $spice \
                           [file join $root guard run]]
    set guard_context [::undac::characterise::with_roles $guard_session \
                           [::undac::characterise::arc_entry [dict get $guard_session description] {D CLK hold_rising}]]
    foreach {name constrained related} {fast 0.0186 0.0186 slow 0.703 1.885} {
        set constrained_ramp [::undac::characterise::ramp $constrained]
        set related_ramp [::undac::characterise::ramp $related]
        lassign [::undac::characterise::constraint_reference $guard_context hold fall \
                     $constrained_ramp $related_ramp] reference steps - edge_time
        lassign [::undac::characterise::constraint_build $guard_context hold fall -20e-12 \
                     $constrained_ramp $related_ramp [expr {1.1 * $reference + $edge_time}]] \
            points loads stop measures - - edges
        set step [::undac::characterise::window_step $steps $edges $stop]
        set from [lindex $step 2]
        set times [times_of $guard_context $points $loads $stop $step $measures]
        lassign [largest_steps $times $from $stop] before inside
        lassign $steps coarse fine
        test guard_inside_$name {expr {$inside <= $fine && $inside > 0.5 * $fine}} -true
        test guard_before_$name {expr {$before > $fine && $before <= $coarse * 1.0001}} -true
    }
    ::undac::spice::close_session [dict get $guard_session id]
}
