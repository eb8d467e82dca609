# ------------------------------------------------------------------
# worker.tcl : one characterisation session
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

proc progress {text} {
    puts "progress $text"
    flush stdout
}

set handle [open [lindex $argv 0] r]
set job [read $handle]
close $handle

set code [catch {
    set context [::undac::characterise::open_context [dict get $job cell] [dict get $job corner] \
                     [dict get $job condition] [dict get $job netlist] [dict get $job folder]]
    foreach key {seed_store seed_end seed_wait} {
        if {[dict exists $job $key]} {
            dict set context $key [dict get $job $key]
        }
    }
    set session [::undac::characterise::session_inputs $context [dict get $job netlist] \
                     [dict get $job meta spec]]
    set store [file join [dict get $job folder] units]
    set results [::undac::characterise::cell_tables $context progress $store $session]
    ::undac::spice::close_session [dict get $context id]
    ::undac::characterise::save_results [dict get $job results] [dict get $job meta] $results
} message]
if {$code} {
    puts "error $message"
    exit 1
}
puts "done [dict get $results runs] runs, [llength [dict get $results reused]] units reused, [dict get $results seconds] s"
exit 0
