# ------------------------------------------------------------------
# test_sdfbbp.tcl : roles, side states and criteria of sg13g2_sdfbbp_1
# ------------------------------------------------------------------
namespace eval ::test_sdfbbp {
    namespace import ::harness::test
    variable spice [file join [::undac::kit_root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    variable root [file join $::undac::root build test sdfbbp]
    variable description [::undac::cell::get sg13g2_sdfbbp_1]

    # a context without a session, for the roles alone
    variable bare [dict create cell sg13g2_sdfbbp_1 description $description]
    proc entry {key} {
        variable description
        return [::undac::characterise::arc_entry $description $key]
    }

    # ------------------------------------------------------------------
    # Roles
    # ------------------------------------------------------------------
    test roles_clocked_when {
        set roles [::undac::characterise::roles $bare [entry {Q CLK rising_edge SCE}]]
        list [dict get $roles data] [dict get $roles reset] [lsort -stride 2 [dict get $roles held]]
    } {SCD RESET_B {D 1 SCE 1 SET_B 1}}
    test roles_preset_forces_one {
        set roles [::undac::characterise::roles $bare [entry {Q SET_B preset}]]
        list [dict get $roles reset] [dict get $roles forced] [dict get [dict get $roles held] RESET_B]
    } {SET_B 1 1}
    test roles_select_inverts {
        set roles [::undac::characterise::roles $bare [entry {SCE CLK setup_rising}] {D 1 SCD 0}]
        list [dict get $roles data] [dict get $roles invert]
    } {SCE 1}
    test roles_select_follows {
        set roles [::undac::characterise::roles $bare [entry {SCE CLK setup_rising}] {D 0 SCD 1}]
        dict get $roles invert
    } 0
    test roles_level_missing {
        ::undac::characterise::roles $bare {pin D related CLK type setup_rising side {SCE 0}}
    } -error {*'D CLK setup_rising' gives no level of SCD*}
    test roles_data_not_selected {
        ::undac::characterise::roles $bare {pin D related CLK type setup_rising side {SCE 1 SCD 0}}
    } -error {*the next state does not follow D*}
    test roles_data_is_clock {
        ::undac::characterise::roles $bare {pin Q related CLK type rising_edge data CLK side {SCE 0 SCD 0}}
    } -error {*names 'CLK' as its data pin, which is no data input*}
    test roles_no_data_pin {
        ::undac::characterise::roles $bare {pin Q related CLK type rising_edge side {SCE 0 SCD 0}}
    } -error {*needs a data pin, because the next state is '(SCE*SCD)+(!SCE*D)'*}

    # ------------------------------------------------------------------
    # Side states of delay arcs
    # ------------------------------------------------------------------
    test slowest_second {::undac::characterise::slowest_side {{a 0.20} {b 0.31}}} {b 0.31}
    test slowest_first  {::undac::characterise::slowest_side {{b 0.31} {a 0.20}}} {b 0.31}
    test slowest_none   {::undac::characterise::slowest_side {}} -error {*no side state*}
    # the when condition SCE leaves SCD moving with D at either level
    test candidates_when {
        lmap candidate [::undac::characterise::side_candidates $description [entry {Q CLK rising_edge SCE}]] {
            list [lindex $candidate 0] [lsort -stride 2 [lindex $candidate 1]]
        }
    } {{SCD {D 0 SCE 1 SET_B 1}} {SCD {D 1 SCE 1 SET_B 1}}}
    # without it: D with SCE low, SCD with SCE high, SCE with D and SCD unequal
    test candidates_no_when {
        llength [::undac::characterise::side_candidates $description [entry {Q CLK rising_edge}]]
    } 6
    test candidates_preset_clear_inactive {
        lsort -unique [lmap candidate [::undac::characterise::side_candidates $description [entry {Q SET_B preset}]] {
            dict get [lindex $candidate 1] RESET_B
        }]
    } 1
}

# ------------------------------------------------------------------
# ngspice runs: levels with both asserted, and the criteria between
# the asynchronous releases at one point
# ------------------------------------------------------------------
namespace eval ::test_sdfbbp {
    variable session
    variable nonseq
    variable ramp
    variable step
    variable setup
    variable hold
    variable sce
    variable values
    variable larger
    variable index
    variable side_context
    variable reference
    variable tail
    variable edge
    set session [::undac::characterise::open_context sg13g2_sdfbbp_1 typ_1p20V_25C fresh $spice \
                     [file join $root typical]]
    test clear_preset_levels {::undac::characterise::clear_preset_levels $session} \
        {clear_preset_var1 H clear_preset_var2 L}

    # One run of a separation, read directly: the final levels of Q and
    # Q_N and whether either crosses the edge of its rail margin again.
    proc direct {context kind separation} {
        set ramp [::undac::characterise::ramp 0.0186]
        lassign [::undac::characterise::constraint_build $context $kind rise $separation $ramp $ramp] \
            points loads stop
        set vdd [dict get $context vdd]
        set measures {}
        foreach output {Q Q_N} {
            lappend measures [list $output [::undac::characterise::find_spec $output [expr {$stop - 10e-12}]]]
        }
        set values [::undac::characterise::run $context $points $loads $stop 1e-12 $measures]
        return [lmap output {Q Q_N} {expr {[dict get $values $output] > 0.5 * $vdd ? "H" : "L"}}]
    }
    set nonseq [::undac::characterise::with_roles $session [entry {SET_B RESET_B non_seq_setup_rising}]]
    set ramp [::undac::characterise::ramp 0.0186]
    lassign [::undac::characterise::constraint_reference $nonseq recovery rise $ramp $ramp] - step

    # Setup: SET_B released first leaves the clear, so Q ends low. The found
    # separation passes and 3 ps less fails. Released together, the clear
    # alone was too short and the direct run shows the cell still set.
    set setup [::undac::characterise::constraint_point $nonseq nonseq_setup rise 0.0186 0.0186 ""]
    test nonseq_setup_range {expr {$setup > 0.05 && $setup < 0.2}} -true
    test nonseq_setup_inside {
        ::undac::characterise::constraint_pass $nonseq nonseq_setup rise $ramp $ramp $step "" "" \
            [expr {($setup + 0.001) * 1e-9}]
    } 1
    test nonseq_setup_outside {
        ::undac::characterise::constraint_pass $nonseq nonseq_setup rise $ramp $ramp $step "" "" \
            [expr {($setup - 0.003) * 1e-9}]
    } 0
    test nonseq_setup_inside_levels  {direct $nonseq nonseq_setup [expr {($setup + 0.001) * 1e-9}]} {L H}
    test nonseq_setup_together_levels {direct $nonseq nonseq_setup 0.0} {H L}

    # Hold: RESET_B released first leaves the preset, so Q stays high. The
    # found separation is negative (SET_B may come a little before
    # RESET_B) and 3 ps earlier fails. With SET_B released 30 ps past the
    # setup value before RESET_B, the direct run shows the cell cleared.
    set hold [::undac::characterise::constraint_point $nonseq nonseq_hold rise 0.0186 0.0186 ""]
    test nonseq_hold_range {expr {$hold > -0.2 && $hold < 0.0}} -true
    test nonseq_hold_inside {
        ::undac::characterise::constraint_pass $nonseq nonseq_hold rise $ramp $ramp $step "" "" \
            [expr {($hold + 0.001) * 1e-9}]
    } 1
    test nonseq_hold_outside {
        ::undac::characterise::constraint_pass $nonseq nonseq_hold rise $ramp $ramp $step "" "" \
            [expr {($hold - 0.003) * 1e-9}]
    } 0
    test nonseq_hold_inside_levels  {direct $nonseq nonseq_hold [expr {($hold + 0.001) * 1e-9}]} {H L}
    test nonseq_hold_far_outside_levels {direct $nonseq nonseq_hold [expr {-($setup + 0.030) * 1e-9}]} {L H}

    # The forbidden window lies between the two: a separation of SET_B
    # after RESET_B below the hold value is above minus the setup value.
    test nonseq_window {expr {-$setup < $hold}} -true

    # SCE setup holds both data levels: each order of D and SCD gives its
    # own value and the arc keeps the larger.
    set sce [entry {SCE CLK setup_rising}]
    set values [lmap side [::undac::characterise::arc_sides $sce] {
        ::undac::characterise::constraint_point [::undac::characterise::with_roles $session $sce $side] \
            setup rise 0.0186 0.0186 ""
    }]
    test sce_setup_sides_differ {expr {abs([lindex $values 0] - [lindex $values 1]) > 0.005}} -true
    # just inside the larger value both orders store the new level; just
    # outside it the order that set it fails
    set larger [tcl::mathfunc::max {*}$values]
    set index [lsearch -exact $values $larger]
    set side_context [::undac::characterise::with_roles $session $sce [lindex [::undac::characterise::arc_sides $sce] $index]]
    lassign [::undac::characterise::constraint_reference $side_context setup rise $ramp $ramp] reference step - edge
    set tail [expr {$::undac::characterise::delay_share * $reference + $edge}]
    test sce_setup_inside {
        ::undac::characterise::constraint_pass $side_context setup rise $ramp $ramp $step $reference $tail \
            [expr {($larger + 0.001) * 1e-9}]
    } 1
    test sce_setup_outside {
        ::undac::characterise::constraint_pass $side_context setup rise $ramp $ramp $step $reference $tail \
            [expr {($larger - 0.003) * 1e-9}]
    } 0
    ::undac::spice::close_session [dict get $session id]
}

# ------------------------------------------------------------------
# clear_preset_var1 and 2 in the writer: read from the run, and refused
# when missing or unlike the description
# ------------------------------------------------------------------
namespace eval ::test_sdfbbp {
    test clear_preset_written {
        ::undac::liberty::clear_preset sg13g2_sdfbbp_1 $description \
            {sequential {clear_preset_var1 H clear_preset_var2 L}}
    } {clear_preset_var1 H clear_preset_var2 L}
    test clear_preset_unlike {
        ::undac::liberty::clear_preset sg13g2_sdfbbp_1 $description \
            {sequential {clear_preset_var1 L clear_preset_var2 L}}
    } -error {*clear_preset_var1 read from the run is 'L', the description gives 'H'*}
    test clear_preset_missing {
        ::undac::liberty::clear_preset sg13g2_sdfbbp_1 $description {sequential {}}
    } -error {*hold no clear_preset_var1 read with clear and preset both asserted*}
    test clear_preset_none_for_clear_only {
        ::undac::liberty::clear_preset sg13g2_dfrbp_1 [::undac::cell::get sg13g2_dfrbp_1] {sequential {}}
    } {}
    test condition_lines {
        ::undac::liberty::condition_lines [entry {Q CLK rising_edge SCE}]
    } [list {        when : "SCE";} {        sdf_cond : "SCE == 1'b1";}]
    test unit_names {
        lmap unit [lrange [::undac::characterise::units $description] 0 2] {dict get $unit name}
    } {sequential {Q CLK rising_edge} {Q CLK rising_edge SCE}}
}

# ------------------------------------------------------------------
# Design review DR11: at slow_1p08V_125C the CLK to Q delay of this cell
# is the longest of the described cells, and the run window of a setup
# search scales with it, so the search brackets its answer there
# ------------------------------------------------------------------
namespace eval ::test_sdfbbp {
    variable slow
    variable slow_setup
    set slow [::undac::characterise::open_context sg13g2_sdfbbp_1 slow_1p08V_125C fresh $spice \
                  [file join $root slow]]
    set slow_setup [::undac::characterise::with_roles $slow [entry {D CLK setup_rising}]]
    test slow_setup_brackets {
        set value [::undac::characterise::constraint_point $slow_setup setup rise 0.0186 0.0186 ""]
        expr {$value > 0.0 && $value < 0.5}
    } -true
    test slow_reference_delay {
        set ramp [::undac::characterise::ramp 0.0186]
        lassign [::undac::characterise::constraint_reference $slow_setup setup rise $ramp $ramp] reference
        expr {$reference > 0.3e-9}
    } -true
    ::undac::spice::close_session [dict get $slow id]
}
