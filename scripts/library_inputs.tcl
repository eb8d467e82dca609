# ------------------------------------------------------------------
# library_inputs.tcl : committed library against its inputs
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

set option [::undac::script_options $argv {
    {corner     typ_1p20V_25C   "corner"}
    {conditions {fresh aged10y} "conditions"}
    {cells      ""              "cells of the library, every described cell with arcs when not given"}
    {root       build           "build folder holding the netlists written afresh"}
    {folder     ""              "folder of the committed library, liberty/CORNER when not given"}
} scripts/library_inputs.tcl]
set corner [dict get $option corner]
set cells [dict get $option cells]
if {$cells eq ""} {
    set cells [::undac::cell::characterised]
}
set folder [dict get $option folder]
if {$folder eq ""} {
    set folder [file join $::undac::root liberty $corner]
}

set failed 0
foreach condition [dict get $option conditions] {
    set path [file join $folder [::undac::liberty::library_name $corner $condition].lib]
    if {[catch {::undac::liberty::check_inputs $path $corner $condition $cells [dict get $option root]} message]} {
        puts "library inputs FAILED: $message"
        set failed 1
    } else {
        puts "library inputs of $path match: $message"
    }
}
exit $failed
