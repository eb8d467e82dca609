# ------------------------------------------------------------------
# test_leave.tcl : arcs that a request leaves out
# ------------------------------------------------------------------
namespace eval ::test_leave {
    namespace import ::harness::test
    set cell sg13g2_dfrbp_1
    set removal {RESET_B CLK removal_rising}
    set pulse {RESET_B RESET_B min_pulse_width}
    proc withheld_keys {cell} {
        set description [::undac::cell::get $cell]
        return [expr {[dict exists $description withheld] ? [dict keys [dict get $description withheld]] : {}}]
    }
    proc session_keys {cell} {
        set description [::undac::flow::session_description [::undac::cell::get $cell] skip]
        return [lmap arc [dict get $description arcs] {::undac::characterise::arc_key $arc}]
    }
    set described [withheld_keys $cell]

    # the left arcs are withheld with the reason, after those of the
    # description, and leave the description itself as it was
    ::undac::flow::leave $cell [list $removal $pulse] skip
    test left_withheld {
        lrange [withheld_keys $cell] end-1 end
    } [list $removal $pulse]
    test left_reason {
        string match "*characterize_cells -leave*" [dict get [::undac::cell::get $cell] withheld $removal]
    } 1
    test left_not_described {
        dict exists [dict get [::undac::cell::described $cell] withheld] $removal
    } 0
    test left_out_of_session {
        set keys [session_keys $cell]
        list [expr {$removal in $keys}] [expr {$pulse in $keys}] [expr {{RESET_B CLK recovery_rising} in $keys}]
    } {0 0 1}
    test left_listed_in_header {
        set arcs [::undac::liberty::withheld_arcs [list $cell]]
        llength [lsearch -all -index 1 -exact $arcs $removal]
    } 1
    # an empty list leaves nothing out again
    ::undac::flow::leave $cell {} skip
    test left_cleared {withheld_keys $cell} $described

    # bad requests name what is wrong
    test leave_unknown_arc {
        ::undac::flow::leave $cell {{D CLK nokit_rising}} skip
    } -error {*sg13g2_dfrbp_1 has no arc 'D CLK nokit_rising' to leave out*}
    test leave_needs_skip {
        ::undac::flow::leave $cell [list $removal] run
    } -error {*-leave needs -withheld skip*}
    test leave_no_reason {
        ::undac::cell::leave $cell [list $removal] "  "
    } -error {*left out without a reason*}
    test leave_garbled_key {
        ::undac::cell::leave $cell {{RESET_B CLK}} reason
    } -error {*has no arc 'RESET_B CLK' to leave out*}
    # the resting arc, whose side the passive and leakage runs hold, stays
    test leave_resting_arc {
        ::undac::flow::leave $cell {{Q CLK rising_edge} {Q_N CLK rising_edge}} skip
    } -error {*leaves out {Q CLK rising_edge}, the resting arc of sg13g2_dfrbp_1, whose side*}
    test leave_resting_arc_cleared {withheld_keys $cell} $described
    test leave_one_clocked_arc {
        ::undac::flow::leave $cell {{Q_N CLK rising_edge}} skip
        lindex [withheld_keys $cell] end
    } {Q_N CLK rising_edge}
    test leave_resting_arc_latch {
        ::undac::flow::leave sg13g2_dllrq_1 {{Q GATE_N falling_edge}} skip
    } -error {*leaves out {Q GATE_N falling_edge}, the resting arc of sg13g2_dllrq_1*}
    ::undac::flow::leave $cell {} skip
    ::undac::flow::leave sg13g2_dllrq_1 {} skip
}
