# ------------------------------------------------------------------
# characterise.tcl : characterise cells from the command line
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

set option [::undac::script_options $argv {
    {cells      sg13g2_dfrbp_1  "cells"}
    {corners    typ_1p20V_25C   "corners"}
    {conditions {fresh aged10y} "conditions"}
    {root       build           "build folder"}
    {jobs       2               "sessions at once"}
} scripts/characterise.tcl]

set started [clock seconds]
if {[catch {::undac::flow::characterize [dict get $option cells] [dict get $option corners] \
                [dict get $option conditions] [dict get $option root] [dict get $option jobs]} message]} {
    puts stderr $message
    exit 1
}
puts "characterised in [format %.1f [expr {([clock seconds] - $started) / 60.0}]] min"
