# ------------------------------------------------------------------
# test_step.tcl : the step and rule of constraint runs
# ------------------------------------------------------------------
namespace eval ::test_step {
    namespace import ::harness::test
    set spice [file join [::undac::kit_root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set root [file join $::undac::root build test step]
    set corner typ_1p20V_25C
    set resolution $::undac::characterise::resolution

    # ------------------------------------------------------------------
    # A value where the step decides
    # ------------------------------------------------------------------
    # The hold fall_constraint of sg13g2_dfrbp_1 at 0.703 ns D slew and
    # 1.885 ns CLK slew moved by 0.33 ps on halving a step of a fifth of
    # the output edge with the Gear rule (design review DR23). At the step
    # rule, halving the step or the resolution moves it by less than
    # 0.1 ps.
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
    # The integration rule of each kind of run
    # ------------------------------------------------------------------
    # A constraint run sets the trapezoidal rule before its transient, and
    # a delay point the Gear rule, as the session's log shows.
    proc last_method {folder} {
        set handle [open [file join $folder session.log] r]
        set text [read $handle]
        close $handle
        set found [regexp -all -inline -line {^> option method=(\w+)$} $text]
        return [lindex $found end]
    }
    set folder [file join $root rule]
    set session [::undac::characterise::open_context sg13g2_dfrbp_1 $corner fresh $spice $folder]
    set context [::undac::characterise::with_roles $session \
                     [::undac::characterise::arc_entry [dict get $session description] {D CLK setup_rising}]]
    set predicate [::undac::characterise::constraint_predicate $context setup rise 0.0186 0.0186]
    {*}$predicate 1e-9
    test constraint_run_trapezoidal {last_method $folder} trap
    set clocked [::undac::characterise::with_roles $session \
                     [::undac::characterise::arc_entry [dict get $session description] {Q CLK rising_edge}]]
    ::undac::characterise::clocked_point $clocked Q 0.0186 0.001
    test delay_run_gear {last_method $folder} gear
    ::undac::spice::close_session [dict get $session id]
}
