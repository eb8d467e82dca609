# ------------------------------------------------------------------
# test_convergence.tcl : constraint values against step and resolution
# ------------------------------------------------------------------
namespace eval ::test_convergence {
    namespace import ::harness::test
    set spice [file join [::undac::kit_root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set root [file join $::undac::root build test convergence]
    set corner typ_1p20V_25C
    set resolution $::undac::characterise::resolution

    # Moves (ps) of one point's value when the steps are halved inside and
    # outside the run window, and when the resolution is halved, each
    # from a seed that a scan at 1 ps gives, and the value (ns).
    proc moves {name point} {
        variable spice
        variable root
        variable corner
        variable resolution
        set folder [file join $root $name]
        set search [list ::undac::characterise::point_value $point $corner fresh $spice]
        lassign [{*}$search $folder/seed 1 1e-12 ""] seed
        lassign [{*}$search $folder/rule 1 $resolution $seed] rule
        lassign [{*}$search $folder/step 2 $resolution $seed] step
        lassign [{*}$search $folder/resolution 1 [expr {$resolution / 2.0}] $seed] fine
        return [list [expr {($step - $rule) * 1e3}] [expr {($fine - $rule) * 1e3}] $rule]
    }

    # One point of each kind at the fastest slews of the index.
    # tests/test_window.tcl holds the flip-flop hold at a slow point.
    set points {
        ff_setup     {sg13g2_dfrbp_1  {D CLK setup_rising}                  rise_constraint 0.0186 0.0186}
        ff_hold      {sg13g2_dfrbp_1  {D CLK hold_rising}                   fall_constraint 0.0186 0.0186}
        recovery     {sg13g2_dfrbp_1  {RESET_B CLK recovery_rising}         rise_constraint 0.0186 0.0186}
        removal      {sg13g2_dfrbp_1  {RESET_B CLK removal_rising}          rise_constraint 0.0186 0.0186}
        nonseq_setup {sg13g2_sdfbbp_1 {SET_B RESET_B non_seq_setup_rising}  rise_constraint 0.0186 0.0186}
        nonseq_hold  {sg13g2_sdfbbp_1 {SET_B RESET_B non_seq_hold_rising}   rise_constraint 0.0186 0.0186}
        latch_setup  {sg13g2_dlhq_1   {D GATE setup_falling}                fall_constraint 0.0186 0.0186}
        latch_hold   {sg13g2_dlhq_1   {D GATE hold_falling}                 fall_constraint 0.0186 0.0186}
        gate_setup   {sg13g2_slgcp_1  {GATE CLK setup_rising}               rise_constraint 0.0186 0.0186}
        gate_hold    {sg13g2_slgcp_1  {GATE CLK hold_rising}                rise_constraint 0.0186 0.0186}
        pulse_width  {sg13g2_dfrbp_1  {CLK CLK min_pulse_width}             rise_constraint 0.0186 {}}
        clear_pulse  {sg13g2_dfrbp_1  {RESET_B RESET_B min_pulse_width}     fall_constraint 0.0186 {}}
    }
    variable found [dict create]
    dict for {name point} $points {
        if {[catch {moves $name $point} result]} {
            set result [list error error $result]
        }
        dict set found $name $result
        test step_halved_$name {lindex [dict get $found $name] 0} -within {0.0 0.0999}
        test resolution_halved_$name {lindex [dict get $found $name] 1} -within {0.0 0.0999}
    }

    # ------------------------------------------------------------------
    # The search against halving at 20 steps per edge
    # ------------------------------------------------------------------
    # A setup and a hold of sg13g2_dfrbp_1 by the session's search and
    # step rule, beside a halving to 0.01 ps with a twentieth of the output
    # edge everywhere, whose runs are judged by their pass flag alone.
    proc flag {predicate x} {
        return [lindex [{*}$predicate $x] 0]
    }
    proc halved {name point seed} {
        variable spice
        variable root
        variable corner
        lassign $point cell key table constrained related
        set context [::undac::characterise::open_context $cell $corner fresh $spice [file join $root halved_$name]]
        set saved [list $::undac::characterise::constraint_steps_per_edge \
                       $::undac::characterise::window_steps_per_edge $::undac::characterise::level_steps_per_edge]
        set ::undac::characterise::constraint_steps_per_edge 20
        set ::undac::characterise::window_steps_per_edge 20
        set ::undac::characterise::level_steps_per_edge 20
        set code [catch {
            set arc [::undac::characterise::arc_entry [dict get $context description] $key]
            set run_context [::undac::characterise::with_roles $context $arc]
            set kind [lindex [dict get $::undac::characterise::constraint_kinds [dict get $arc type]] 0]
            set predicate [::undac::characterise::constraint_predicate $run_context $kind \
                               [lindex [split $table _] 0] $constrained $related]
            ::undac::characterise::seeded_search [list [namespace current]::flag $predicate] \
                [expr {$seed * 1e-9}] 2e-12 0.01e-12
        } value]
        lassign $saved ::undac::characterise::constraint_steps_per_edge \
            ::undac::characterise::window_steps_per_edge ::undac::characterise::level_steps_per_edge
        ::undac::spice::close_session [dict get $context id]
        if {$code} {
            error $value
        }
        return [expr {$value * 1e12}]
    }
    foreach name {ff_setup ff_hold} {
        test against_halving_$name {
            set rule [lindex [dict get $found $name] 2]
            expr {[halved $name [dict get $points $name] $rule] - $rule * 1e3}
        } -within {0.0 0.0999}
    }
}
