# ------------------------------------------------------------------
# test_liberty.tcl : Liberty writer and arc set
# ------------------------------------------------------------------
source [file join [file dirname [info script]] synthetic.tcl]

namespace eval ::test_liberty {
    namespace import ::harness::test
    namespace import ::synthetic::*
    set root [file join $::undac::root build test liberty]
    file delete -force $root
    set cell sg13g2_dfrbp_1
    set corner typ_1p20V_25C

    proc read_text {path} {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        return $text
    }

    # ------------------------------------------------------------------
    # Written file
    # ------------------------------------------------------------------
    set results [synthetic $cell $corner fresh]
    save $root $cell $corner fresh $results
    set path [file join $root out undac_${corner}_fresh.lib]
    ::undac::liberty::write $corner fresh [list $cell] $root $path "test run"
    set text [read_text $path]

    test first_comment {
        regexp {^/\* undac_typ_1p20V_25C_fresh.lib : written by the undac Liberty writer from test run \*/} $text
    } -true
    test library_name {regexp {library \(undac_typ_1p20V_25C_fresh\)} $text} -true
    test voltage_map {regexp {voltage_map \(VDD, 1.2\d*\);} $text} -true
    test pg_pins {expr {[regexp {pg_pin \(VDD\)} $text] && [regexp {pg_pin \(VSS\)} $text]}} -true
    test related_power {regexp -all {related_power_pin : VDD;} $text} 5
    test ff_group {regexp {ff \(IQ, IQN\) \{\s*clocked_on : "CLK";\s*next_state : "D";\s*clear : "!RESET_B";} $text} -true
    test header_units {regexp {time_unit : "1ns";} $text} -true
    test header_thresholds {regexp {slew_upper_threshold_pct_rise : 80;} $text} -true

    # arc set against the kit's, every difference listed in the description
    test arc_set_matches_kit {
        set written [::undac::kit::liberty_arcs $cell $corner $path]
        set kit [::undac::kit::liberty_arcs $cell $corner]
        set listed [dict get [::undac::cell::get $cell] kit_differences]
        set missing {}
        foreach arc $kit {
            if {$arc ni $written && ![dict exists $listed $arc]} {
                lappend missing $arc
            }
        }
        foreach arc $written {
            if {$arc ni $kit && ![dict exists $listed $arc]} {
                lappend missing $arc
            }
        }
        set missing
    } {}
    test arc_set_description {
        expr {[::undac::liberty::arcs $cell] eq [::undac::kit::liberty_arcs $cell $corner $path]}
    } -true

    # OpenSTA and Yosys read it without a warning
    set script [file join $root read.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $path"
    puts $handle {puts "cells [llength [get_lib_cells */*]]"}
    close $handle
    test sta_reads {
        set output [exec sta -no_init -exit $script 2>@1]
        expr {[string match "*cells 1*" $output] && ![regexp -nocase {warning|error} $output]}
    } -true
    test yosys_reads {
        set output [exec yosys -q -p "read_liberty -lib $path" 2>@1]
        regexp -nocase {warning|error} $output
    } 0

    # ------------------------------------------------------------------
    # Cells with missing results are not written
    # ------------------------------------------------------------------
    set broken $results
    set rows [llength $::undac::characterise::slews]
    set columns [llength $::undac::characterise::loads]
    set gap [table $rows $columns 0.2]
    lset gap 3 2 {}
    dict set broken delay {Q CLK rising_edge} cell_rise $gap
    save $root $cell $corner fresh $broken
    set missing_path [file join $root out missing.lib]
    test missing_value {::undac::liberty::write $corner fresh [list $cell] $root $missing_path run} \
        -error {*cell_rise has a missing value*}
    test missing_not_written {file exists $missing_path} 0
    test short_table {
        set short $results
        dict set short delay {Q CLK rising_edge} cell_rise [table $rows [expr {$columns - 1}] 0.2]
        save $root $cell $corner fresh $short
        ::undac::liberty::write $corner fresh [list $cell] $root $missing_path run
    } -error "*cell_rise has shape $rows [expr {$columns - 1}], not the grid's $rows $columns*"
    test missing_results_file {
        ::undac::liberty::write $corner fresh [list $cell] [file join $root nowhere] $missing_path run
    } -error {*results file*is missing*}
    test garbled_results_file {
        set garbled [::undac::characterise::results_path $root $corner fresh $cell]
        set handle [open $garbled w]
        puts $handle "meta \{unbalanced"
        close $handle
        ::undac::liberty::write $corner fresh [list $cell] $root $missing_path run
    } -error {*garbled*}
    test missing_section {
        set partial $results
        dict unset partial leakage
        save $root $cell $corner fresh $partial
        ::undac::liberty::write $corner fresh [list $cell] $root $missing_path run
    } -error {*no 'leakage' section*}

    # ------------------------------------------------------------------
    # Stored settings must be the ones in force
    # ------------------------------------------------------------------
    set aged [synthetic $cell $corner aged10y]
    save $root $cell $corner aged10y $aged
    set aged_path [file join $root out aged.lib]
    test aged_writes {file exists [::undac::liberty::write $corner aged10y [list $cell] $root $aged_path run]} 1
    set saved [::undac::flow::parameters]
    ::undac::flow::set_parameters [dict replace $saved B 600]
    test changed_model_rejected {
        ::undac::liberty::write $corner aged10y [list $cell] $root $aged_path run
    } -error {*made with parameters*}
    ::undac::flow::set_parameters $saved
    ::undac::flow::set_probabilities $cell {D 0.2}
    test changed_probabilities_rejected {
        ::undac::liberty::write $corner aged10y [list $cell] $root $aged_path run
    } -error {*made with probabilities*}
    set ::undac::flow::probabilities [dict create]
    ::undac::flow::set_mission {years 10 temp 100}
    test changed_mission_rejected {
        ::undac::liberty::write $corner aged10y [list $cell] $root $aged_path run
    } -error {*made with mission*}
    set ::undac::flow::mission ""
    test restored_settings_write {
        file exists [::undac::liberty::write $corner aged10y [list $cell] $root $aged_path run]
    } 1
}
