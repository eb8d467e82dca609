# ------------------------------------------------------------------
# liberty.tcl : write Liberty from characterisation results
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

array set option [::undac::script_options $argv {
    {cells      sg13g2_dfrbp_1       "cells"}
    {corners    typ_1p20V_25C        "corners"}
    {conditions {fresh aged10y}      "conditions"}
    {root       build                "build folder"}
    {out        build/liberty/sample "output folder"}
    {run        ""                   "run named in the first comment"}
} scripts/liberty.tcl]
set run $option(run)
if {$run eq ""} {
    set run "scripts/characterise.tcl -cells {$option(cells)} -corners {$option(corners)}\
             -conditions {$option(conditions)}"
}

if {[catch {::undac::liberty::write_libraries $option(cells) $option(corners) $option(conditions) \
                $option(root) $option(out) $run} paths]} {
    puts stderr $paths
    exit 1
}
foreach path $paths {
    puts "wrote $path"
}
