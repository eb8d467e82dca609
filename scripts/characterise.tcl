# ------------------------------------------------------------------
# characterise.tcl : characterise cells from the command line
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac
package require cmdline

set options {
    {cells.arg      sg13g2_dfrbp_1  "cells"}
    {corners.arg    typ_1p20V_25C   "corners"}
    {conditions.arg {fresh aged10y} "conditions"}
    {root.arg       build           "build folder"}
    {jobs.arg       2               "sessions at once"}
}
set usage "tclsh scripts/characterise.tcl ?options?"
if {[catch {array set option [::cmdline::getoptions argv $options $usage]} message]} {
    puts stderr $message
    exit 2
}

set started [clock seconds]
::undac::flow::characterize $option(cells) $option(corners) $option(conditions) \
    $option(root) $option(jobs)
puts "characterised in [format %.1f [expr {([clock seconds] - $started) / 60.0}]] min"
