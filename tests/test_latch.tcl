# ------------------------------------------------------------------
# test_latch.tcl : roles, runs and criteria of the latches
# ------------------------------------------------------------------
namespace eval ::test_latch {
    namespace import ::harness::test
    variable spice [file join [::undac::kit_root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    variable root [file join $::undac::root build test latch]
    variable high [::undac::cell::get sg13g2_dlhq_1]
    variable low [::undac::cell::get sg13g2_dllrq_1]

    proc entry {description key} {
        return [::undac::characterise::arc_entry $description $key]
    }

    # ------------------------------------------------------------------
    # Roles
    # ------------------------------------------------------------------
    test element_enable_high {::undac::characterise::element $high} {kind latch clock GATE active 1 next D}
    test element_enable_low  {::undac::characterise::element $low} {kind latch clock GATE_N active 0 next D}
    test roles_no_clear {
        set roles [::undac::characterise::roles [dict create cell sg13g2_dlhq_1 description $high] \
                       [entry $high {Q GATE rising_edge}]]
        list [dict get $roles reset] [dict get $roles data] [dict get $roles kind]
    } {{} D latch}
    test roles_clear {
        set roles [::undac::characterise::roles [dict create cell sg13g2_dllrq_1 description $low] \
                       [entry $low {Q RESET_B preset}]]
        list [dict get $roles reset] [dict get $roles forced] [dict get $roles active]
    } {RESET_B 0 0}
    test element_not_storage {
        ::undac::characterise::element [dict create name nokit_gate sequential {group statetable}]
    } -error {*sessions run an ff or latch group, not 'statetable'*}
    test element_enable_expression {
        ::undac::characterise::element [dict create name nokit_latch \
            inputs {D GATE SCE} sequential {group latch enable GATE*SCE data_in D}]
    } -error {*enable 'GATE\*SCE' is not a pin or an inverted pin*}
    test units_latch {
        lmap unit [::undac::characterise::units $low] {dict get $unit name}
    } {{Q D combinational} {Q GATE_N falling_edge} {Q RESET_B clear} {Q RESET_B preset} {D GATE_N setup_rising} {D GATE_N hold_rising} {RESET_B GATE_N recovery_rising} {RESET_B GATE_N removal_rising} {GATE_N GATE_N min_pulse_width} {RESET_B RESET_B min_pulse_width} passive leakage}
    test pulse_plan_open_low {
        ::undac::characterise::pulse_plan [::undac::characterise::with_roles \
            [dict create cell sg13g2_dllrq_1 description $low] [entry $low {GATE_N GATE_N min_pulse_width}]] GATE_N
    } {fall_constraint 1}
    test pulse_plan_open_high {
        ::undac::characterise::pulse_plan [::undac::characterise::with_roles \
            [dict create cell sg13g2_dlhq_1 description $high] [entry $high {GATE GATE min_pulse_width}]] GATE
    } {rise_constraint 1}
}

# ------------------------------------------------------------------
# ngspice runs at one point: the transparent arc, and each latch
# criterion just inside and just outside its found value
# ------------------------------------------------------------------
namespace eval ::test_latch {
    variable session
    variable ramp
    variable values
    variable reference
    variable step
    variable edge
    variable tail
    variable hold_step
    set session [::undac::characterise::open_context sg13g2_dlhq_1 typ_1p20V_25C fresh $spice \
                     [file join $root high]]
    set ramp [::undac::characterise::ramp 0.0186]

    # D to Q through the open latch, and the same run with the latch
    # closed, which has no output edge and must fail
    variable transparent [::undac::characterise::with_roles $session [entry $high {Q D combinational}]]
    test transparent_open {
        set values [::undac::characterise::transparent_point $transparent Q 0.0966 0.0066]
        expr {[dict get $values cell_rise] > 0.05 && [dict get $values cell_rise] < 0.5
              && [dict get $values cell_fall] > 0.05 && [dict get $values cell_fall] < 0.5}
    } -true
    test transparent_closed_fails {
        ::undac::characterise::transparent_point $transparent Q 0.0966 0.0066 0
    } -error {*sg13g2_dlhq_1 typ_1p20V_25C fresh*}

    # One run read directly: Q at the end of the run.
    proc final_q {context kind edge separation} {
        variable ramp
        lassign [::undac::characterise::constraint_build $context $kind $edge $separation $ramp $ramp] \
            points loads stop
        set values [::undac::characterise::run $context $points $loads $stop 1e-12 \
                        [list [list q [::undac::characterise::find_spec Q [expr {$stop - 10e-12}]]]]]
        return [expr {[dict get $values q] > 0.5 * [dict get $context vdd] ? "H" : "L"}]
    }

    # Setup with D rising before GATE falls: the found separation passes,
    # 3 ps less fails, and 0.1 ns after the close a direct run shows Q
    # still low.
    variable setup_context [::undac::characterise::with_roles $session [entry $high {D GATE setup_falling}]]
    variable setup [::undac::characterise::constraint_point $setup_context setup rise 0.0186 0.0186 ""]
    lassign [::undac::characterise::constraint_reference $setup_context setup rise $ramp $ramp] \
        reference step - edge
    variable tail [expr {$::undac::characterise::delay_share * $reference + $edge}]
    test setup_range {expr {$setup > 0.0 && $setup < 0.3}} -true
    test setup_inside {
        ::undac::characterise::constraint_pass $setup_context setup rise $ramp $ramp $step $reference $tail \
            [expr {($setup + 0.001) * 1e-9}]
    } 1
    test setup_outside {
        ::undac::characterise::constraint_pass $setup_context setup rise $ramp $ramp $step $reference $tail \
            [expr {($setup - 0.003) * 1e-9}]
    } 0
    test setup_inside_level {final_q $setup_context setup rise [expr {($setup + 0.001) * 1e-9}]} H
    test setup_late_level {final_q $setup_context setup rise -0.1e-9} L

    # Hold with D falling after GATE falls: Q keeps the latched 1. The
    # found separation passes, 3 ps less fails, and D falling 0.1 ns
    # before the close leaves Q low.
    variable hold_context [::undac::characterise::with_roles $session [entry $high {D GATE hold_falling}]]
    variable hold [::undac::characterise::constraint_point $hold_context hold fall 0.0186 0.0186 ""]
    lassign [::undac::characterise::constraint_reference $hold_context setup fall $ramp $ramp] - hold_step
    test hold_range {expr {$hold > -0.3 && $hold < 0.1}} -true
    test hold_inside {
        ::undac::characterise::constraint_pass $hold_context hold fall $ramp $ramp $hold_step "" "" \
            [expr {($hold + 0.001) * 1e-9}]
    } 1
    test hold_outside {
        ::undac::characterise::constraint_pass $hold_context hold fall $ramp $ramp $hold_step "" "" \
            [expr {($hold - 0.003) * 1e-9}]
    } 0
    test hold_inside_level {final_q $hold_context hold fall [expr {($hold + 0.001) * 1e-9}]} H
    test hold_early_level {final_q $hold_context hold fall -0.1e-9} L
    ::undac::spice::close_session [dict get $session id]

    # The latch with an enable open low and a clear: recovery and removal
    # of RESET_B against the closing (rising) GATE_N.
    set session [::undac::characterise::open_context sg13g2_dllrq_1 typ_1p20V_25C fresh $spice \
                     [file join $root low]]
    variable recovery_context [::undac::characterise::with_roles $session [entry $low {RESET_B GATE_N recovery_rising}]]
    variable recovery [::undac::characterise::constraint_point $recovery_context recovery rise 0.0186 0.0186 ""]
    lassign [::undac::characterise::constraint_reference $recovery_context recovery rise $ramp $ramp] \
        reference step - edge
    set tail [expr {$::undac::characterise::delay_share * $reference + $edge}]
    test recovery_inside {
        ::undac::characterise::constraint_pass $recovery_context recovery rise $ramp $ramp $step $reference $tail \
            [expr {($recovery + 0.001) * 1e-9}]
    } 1
    test recovery_outside {
        ::undac::characterise::constraint_pass $recovery_context recovery rise $ramp $ramp $step $reference $tail \
            [expr {($recovery - 0.003) * 1e-9}]
    } 0
    test recovery_early_level {final_q $recovery_context recovery rise 0.3e-9} H
    test recovery_late_level {final_q $recovery_context recovery rise -0.3e-9} L
    variable removal_context [::undac::characterise::with_roles $session [entry $low {RESET_B GATE_N removal_rising}]]
    variable removal [::undac::characterise::constraint_point $removal_context removal rise 0.0186 0.0186 ""]
    test removal_inside {
        ::undac::characterise::constraint_pass $removal_context removal rise $ramp $ramp $step "" "" \
            [expr {($removal + 0.001) * 1e-9}]
    } 1
    test removal_outside {
        ::undac::characterise::constraint_pass $removal_context removal rise $ramp $ramp $step "" "" \
            [expr {($removal - 0.003) * 1e-9}]
    } 0

    # the release of the clear through the open latch rises Q, and the
    # assertion with the latch open or closed lowers it
    variable release [::undac::characterise::with_roles $session [entry $low {Q RESET_B preset}]]
    test release_arc {::undac::characterise::release_arc $release Q preset} 1
    test assert_arc {::undac::characterise::release_arc $release Q clear} 0
    test release_rise {
        dict keys [dict filter [::undac::characterise::async_point $release Q 0.0966 0.0066 preset] key cell_*]
    } cell_rise
    test assert_fall {
        dict keys [dict filter [::undac::characterise::async_point $release Q 0.0966 0.0066 clear] key cell_*]
    } cell_fall
    ::undac::spice::close_session [dict get $session id]
}

# ------------------------------------------------------------------
# The latch group of both latches as the writer gives it
# ------------------------------------------------------------------
namespace eval ::test_latch {
    test latch_group_high {
        join [::undac::liberty::sequential_lines sg13g2_dlhq_1 $high {sequential {}}] |
    } "    latch (IQ, IQN) \{|      enable : \"GATE\";|      data_in : \"D\";|    \}"
    test latch_group_low {
        join [::undac::liberty::sequential_lines sg13g2_dllrq_1 $low {sequential {}}] |
    } "    latch (IQ, IQN) \{|      enable : \"!GATE_N\";|      data_in : \"D\";|      clear : \"!RESET_B\";|    \}"
    test group_unknown {
        ::undac::liberty::sequential_lines nokit_gate {sequential {group nokit}} {}
    } -error {*the writer has no nokit group*}
}
