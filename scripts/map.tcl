# ------------------------------------------------------------------
# map.tcl : map the small design onto each written library
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

set usage "usage: tclsh scripts/map.tcl ?-made COMMAND? LIBERTY ..."
set made write_aged_liberty
set libraries $argv
if {[lindex $libraries 0] eq "-made"} {
    set libraries [lassign $libraries - made]
}
if {![llength $libraries] || [string trim $made] eq ""} {
    puts stderr $usage
    exit 2
}
set design [file join $::undac::root designs shift4.v]
set failed 0
foreach library $libraries {
    if {![file isfile $library]} {
        puts "mapping FAILED: library $library is missing, made by `$made`"
        set failed 1
        continue
    }
    set folder [file join build map [file rootname [file tail $library]]]
    if {[catch {::undac::mapping::map $library $design shift4 $folder} counts]} {
        puts "mapping FAILED: $counts"
        set failed 1
        continue
    }
    puts "mapped shift4 onto [file tail $library]: $counts"
}
exit $failed
