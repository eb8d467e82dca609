# ------------------------------------------------------------------
# run.tcl : runs the unit tests
# ------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
source [file join $here harness.tcl]
namespace import ::harness::test
package require undac

set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*"}]
foreach path [lsort [glob -nocomplain [file join $here test_$pattern.tcl]]] {
    set ::harness::current_file [file tail $path]
    puts "== [file tail $path]"
    if {[catch {source $path} message]} {
        incr ::harness::failed
        puts "FAIL $::harness::current_file did not complete: $message"
    }
}

puts "$::harness::passed passed, $::harness::failed failed"
exit [expr {$::harness::failed > 0}]
