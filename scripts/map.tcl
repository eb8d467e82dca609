# ------------------------------------------------------------------
# map.tcl : map the small design onto each written library
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

set libraries $argv
if {![llength $libraries]} {
    puts stderr "usage: tclsh scripts/map.tcl LIBERTY ..."
    exit 2
}
set design [file join $::undac::root designs shift4.v]
set failed 0
foreach library $libraries {
    set folder [file join build map [file rootname [file tail $library]]]
    if {[catch {::undac::mapping::map $library $design shift4 $folder} counts]} {
        puts "mapping FAILED: $counts"
        set failed 1
        continue
    }
    puts "mapped shift4 onto [file tail $library]: $counts"
}
exit $failed
