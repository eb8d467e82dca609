# ------------------------------------------------------------------
# liberty.tcl : write Liberty from characterisation results
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac
package require cmdline

set options {
    {cells.arg      sg13g2_dfrbp_1  "cells"}
    {corners.arg    typ_1p20V_25C   "corners"}
    {conditions.arg {fresh aged10y} "conditions"}
    {root.arg       build           "build folder"}
    {out.arg        build/liberty/sample "output folder"}
    {run.arg        ""              "run named in the first comment"}
}
set usage "tclsh scripts/liberty.tcl ?options?"
if {[catch {array set option [::cmdline::getoptions argv $options $usage]} message]} {
    puts stderr $message
    exit 2
}
set run $option(run)
if {$run eq ""} {
    set run "scripts/characterise.tcl -cells {$option(cells)} -corners {$option(corners)}\
             -conditions {$option(conditions)}"
}

foreach corner $option(corners) {
    foreach condition $option(conditions) {
        set name [::undac::liberty::library_name $corner $condition]
        set path [::undac::liberty::write $corner $condition $option(cells) $option(root) \
                      [file join $option(out) $name.lib] $run]
        puts "wrote $path"
    }
}
