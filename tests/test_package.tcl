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

    # a listed module that is missing stops the package
    test module_missing {
        set copy [file join $folder copy]
        file delete -force $copy
        file mkdir $copy
        foreach part {undac cells decks} {
            file copy [file join $::undac::root $part] $copy
        }
        file delete [file join $copy undac sta.tcl]
        set handle [open [file join $folder load_copy.tcl] w]
        puts $handle [list lappend auto_path $copy]
        puts $handle {package require undac}
        close $handle
        set code [catch {exec [info nameofexecutable] [file join $folder load_copy.tcl]} message]
        list $code [string match "*module sta is missing*" $message]
    } {1 1}

    # script options
    set spec {{cells sg13g2_dfrbp_1 "cells"} {jobs 2 "sessions at once"}}
    test options_defaults {::undac::options {} $spec scripts/x.tcl} {cells sg13g2_dfrbp_1 jobs 2}
    test options_given {::undac::options {-jobs 1} $spec scripts/x.tcl} {cells sg13g2_dfrbp_1 jobs 1}
    test options_unknown {::undac::options {-nokit 1} $spec scripts/x.tcl} -error {scripts/x.tcl: unknown option '-nokit'*}
    test options_word {::undac::options {stray} $spec scripts/x.tcl} -error {scripts/x.tcl: unexpected word 'stray'*}
    test options_no_value {::undac::options {-jobs} $spec scripts/x.tcl} -error {scripts/x.tcl: option -jobs needs a value*}
    test options_empty {::undac::options {-cells {}} $spec scripts/x.tcl} -error {scripts/x.tcl: option -cells has an empty value*}
    test options_help {
        list [catch {::undac::options {-help} $spec scripts/x.tcl} message] $::errorCode [lindex [split $message \n] 0]
    } {1 {UNDAC HELP} {usage: tclsh scripts/x.tcl ?options?}}

    proc script_exit {args} {
        set code [catch {exec [info nameofexecutable] [file join $::undac::root scripts characterise.tcl] {*}$args} message options]
        set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
        return [list $status [lindex [split $message \n] 0]]
    }
    test script_help    {script_exit -help} {0 {usage: tclsh scripts/characterise.tcl ?options?}}
    test script_unknown {script_exit -nokit 1} {2 {scripts/characterise.tcl: unknown option '-nokit'}}
    test script_empty   {script_exit -cells {}} {2 {scripts/characterise.tcl: option -cells has an empty value}}
    test script_corner  {
        script_exit -corners nokit_corner -root build/test/package/none
    } {1 {undac: unknown corner 'nokit_corner' (known: typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C)}}
    test temperature_hot  {::undac::check_temperature temp 125.1} -error {*temp 125.1 C is outside*}
    test temperature_cold {::undac::check_temperature temp -40.1} -error {*temp -40.1 C is outside*}
    test temperature_edges {list [::undac::check_temperature temp -40] [::undac::check_temperature temp 125]} {-40 125}
    test temperature_word {::undac::check_temperature temp warm} -error {*not a number*}
}
