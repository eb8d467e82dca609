# ------------------------------------------------------------------
# test_mapping.tcl : Yosys mapping onto a written library
# ------------------------------------------------------------------
source [file join [file dirname [info script]] synthetic.tcl]

namespace eval ::test_mapping {
    namespace import ::harness::test
    namespace import ::synthetic::*
    set root [file join $::undac::root build test mapping]
    file delete -force $root
    set cell sg13g2_dfrbp_1
    set corner typ_1p20V_25C
    set design [file join $::undac::root designs shift4.v]
    set cases [file join $::undac::root tests cases]

    save $root $cell $corner fresh [synthetic $cell $corner fresh]
    set library [::undac::liberty::write $corner fresh [list $cell] $root \
                     [file join $root sample.lib] "mapping test"]

    test maps_all_flops {::undac::mapping::map $library $design shift4 [file join $root ok]} {sg13g2_dfrbp_1 4}
    test no_flop_in_library {
        ::undac::mapping::map [file join $cases map_no_flop.lib] $design shift4 [file join $root none]
    } -error {*yosys failed*cannot be legalized*}
    test logic_left_unmapped {
        ::undac::mapping::map $library [file join $cases gated_flop.v] gated_flop [file join $root gated]
    } -error {*1 cells of gated_flop stay unmapped as $_AND_*}
    test missing_library {
        ::undac::mapping::map [file join $root nowhere.lib] $design shift4 [file join $root missing]
    } -error {*mapping input*nowhere.lib is missing*}
    test garbled_design {
        ::undac::mapping::map $library [file join $cases broken.v] broken [file join $root broken]
    } -error {*yosys failed*}
}
