# ------------------------------------------------------------------
# test_flow.tcl : conditions and settings
# ------------------------------------------------------------------
namespace eval ::test_flow {
    namespace import ::harness::test
    set cell sg13g2_dfrbp_1

    test fresh_label {dict get [::undac::flow::condition $cell typ_1p20V_25C fresh] label} fresh
    test aged_mission {
        dict get [::undac::flow::condition $cell typ_1p20V_25C aged10y] mission
    } {years 10 vdd 1.20 temp 125.0}
    test aged_own_supply {
        dict get [::undac::flow::condition $cell slow_1p08V_125C aged5y] mission vdd
    } 1.08
    test unknown_label {::undac::flow::condition $cell typ_1p20V_25C oldish} -error {*unknown condition 'oldish'*}
    test view_fresh {::undac::flow::view typ_1p20V_25C fresh} typ_1p20V_25C
    test view_aged {::undac::flow::view typ_1p20V_25C aged10y} typ_1p20V_25C_aged10y

    # a mission that contradicts the label
    ::undac::flow::set_mission {years 5}
    test mission_contradicts_label {
        ::undac::flow::condition $cell typ_1p20V_25C aged10y
    } -error {*aged10y is 10 years but the mission sets 5 years*}
    test mission_agrees_with_label {
        dict get [::undac::flow::condition $cell typ_1p20V_25C aged5y] mission years
    } 5
    set ::undac::flow::mission ""
    test mission_hot {::undac::flow::set_mission {temp 125.1}} -error {*mission temp 125.1 C is outside*}
    test mission_cold {::undac::flow::set_mission {temp -40.1}} -error {*mission temp -40.1 C is outside*}
    test mission_edge {::undac::flow::set_mission {temp 125}} {temp 125}
    set ::undac::flow::mission ""
    test mission_key {::undac::flow::set_mission {hours 5}} -error {*unknown mission key 'hours'*}

    # probabilities go with the condition
    ::undac::flow::set_probabilities $cell {D 0.2}
    test probabilities_stored {
        dict get [::undac::flow::condition $cell typ_1p20V_25C aged10y] probabilities D
    } 0.2
    set ::undac::flow::probabilities [dict create]
    test probability_range {::undac::flow::set_probabilities $cell {D 1.1}} -error {*outside 0 to 1*}

    test jobs_checked {::undac::flow::characterize {} {} {} build/none 0} -error {*-jobs '0'*}
}
