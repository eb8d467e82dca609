# ------------------------------------------------------------------
# pending.tcl : print the pending list, refuse accuracy rows
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

set path [expr {$argc ? [lindex $argv 0] : "signoff/pending"}]
if {![file exists $path]} {
    puts "pending list $path is missing"
    exit 1
}
set handle [open $path r]
set text [read $handle]
close $handle
if {[catch {::undac::report::pending_rows $text} rows]} {
    puts $rows
    exit 1
}
foreach {key reason} $rows {
    puts [format "%-36s %s" $key $reason]
}
set accuracy [::undac::report::accuracy_rows $rows]
if {[llength $accuracy]} {
    puts "accuracy checks on the pending list: [join $accuracy {, }]"
    exit 1
}
puts "[expr {[llength $rows] / 2}] open items, none of them an accuracy check"
