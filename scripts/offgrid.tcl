# ------------------------------------------------------------------
# offgrid.tcl : constraints searched directly between grid points
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

array set option [::undac::script_options $argv {
    {cell      sg13g2_dfrbp_1 "cell"}
    {corner    typ_1p20V_25C  "corner"}
    {condition fresh          "condition"}
    {root      build          "build folder"}
} scripts/offgrid.tcl]

set cell $option(cell)
set corner $option(corner)
set condition $option(condition)
set results [::undac::characterise::load_results \
                 [::undac::characterise::results_path $option(root) $corner $condition $cell]]
set netlist [::undac::flow::netlist_path $option(root) $corner $condition $cell]
if {![file exists $netlist]} {
    puts "off-grid check FAILED: netlist $netlist is missing"
    exit 1
}
set folder [file join $option(root) run offgrid [::undac::flow::view $corner $condition] $cell]
set context [::undac::characterise::open_context $cell $corner $condition $netlist $folder]
set rows [::undac::characterise::off_grid_check $context $results]
::undac::spice::close_session [dict get $context id]

set misses 0
set lines [list "| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) |" \
               "|---|---|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row arc table constrained related direct expected error_ps bound_ps
    set verdict ""
    if {abs($error_ps) > $bound_ps} {
        incr misses
        set verdict " MISS"
    }
    lappend lines [format "| %s | %s | %.4f | %s | %.4f | %.4f | %+.2f%s | %.2f |" [join $arc] $table \
                       $constrained [expr {$related eq "" ? "-" : [format %.4f $related]}] \
                       $direct $expected $error_ps $verdict $bound_ps]
}
set out [file join $option(root) reports offgrid_${cell}_[::undac::flow::view $corner $condition].md]
file mkdir [file dirname $out]
set handle [open $out.partial w]
set source [::undac::report::source_state]
puts $handle "# Constraints between grid points, $cell [::undac::flow::view $corner $condition]\n"
puts $handle "Written by scripts/offgrid.tcl. Run: `tclsh scripts/offgrid.tcl -cell $cell -corner $corner -condition $condition` on\
              [clock format [clock seconds] -format %Y-%m-%d -gmt 1], $source.\
              Each row is a constraint searched directly at off-grid slews and the\
              bilinear value of the written table there. The bound is 5% of the\
              direct value or 2 ps, whichever is larger.\n"
puts $handle [join $lines \n]
close $handle
file rename -force $out.partial $out
puts [join $lines \n]
puts "off-grid constraints of $cell [::undac::flow::view $corner $condition]: [llength $rows] points, $misses beyond the bound"
exit [expr {$misses > 0 || [llength $rows] == 0}]
