# ------------------------------------------------------------------
# test_package.tcl : package loads in tclsh and in OpenSTA
# ------------------------------------------------------------------
namespace eval ::test_package {
    namespace import ::harness::test
    set folder [file join $::undac::root build test package]
    file mkdir $folder

    set script [file join $folder load.tcl]
    set handle [open $script w]
    puts $handle [list lappend auto_path $::undac::root]
    puts $handle {puts "undac [package require undac] [llength [info commands ::undac::characterise::*]]"}
    close $handle

    test loads_in_tclsh {
        set output [exec [info nameofexecutable] $script 2>@1]
        regexp {^undac 0\.1 [1-9]\d*$} [string trim $output]
    } 1
    test loads_in_sta {
        set output [exec sta -no_init -exit $script 2>@1]
        regexp -line {^undac 0\.1 [1-9]\d*$} $output
    } 1
    test corner_unknown {::undac::corner nokit_1p20V_25C} -error {*unknown corner 'nokit_1p20V_25C'*}
    test temperature_hot  {::undac::check_temperature temp 125.1} -error {*temp 125.1 C is outside*}
    test temperature_cold {::undac::check_temperature temp -40.1} -error {*temp -40.1 C is outside*}
    test temperature_edges {list [::undac::check_temperature temp -40] [::undac::check_temperature temp 125]} {-40 125}
    test temperature_word {::undac::check_temperature temp warm} -error {*not a number*}
}
