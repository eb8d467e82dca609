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

# A part of a session runs ngspice in its own folder, on the session's
# store of units, and only part 0 writes the results.
set run_folder [expr {[dict exists $job run_folder] ? [dict get $job run_folder] : [dict get $job folder]}]
set part [expr {[dict exists $job part] ? [dict get $job part] : 0}]
set code [catch {
    if {[dict exists $job left]} {
        set left [dict get $job left]
        if {[dict size $left]} {
            ::undac::cell::leave [dict get $job cell] [dict keys $left] [lindex [dict values $left] 0]
        }
    }
    set context [::undac::characterise::open_context [dict get $job cell] [dict get $job corner] \
                     [dict get $job condition] [dict get $job netlist] $run_folder]
    foreach key {seed_store seed_end seed_wait part parts part_failed} {
        if {[dict exists $job $key]} {
            dict set context $key [dict get $job $key]
        }
    }
    if {[dict exists $job withheld]} {
        dict set context description [::undac::flow::session_description [dict get $context description] \
                                          [dict get $job withheld]]
    }
    set session [::undac::characterise::session_inputs $context [dict get $job netlist] \
                     [dict get $job meta spec]]
    set store [file join [dict get $job folder] units]
    set results [::undac::characterise::cell_tables $context progress $store $session]
    ::undac::spice::close_session [dict get $context id]
    if {$part == 0} {
        ::undac::characterise::save_results [dict get $job results] [dict get $job meta] $results
    }
} message]
if {$code} {
    puts "error $message"
    exit 1
}
set others [llength [dict get $results from_parts]]
puts "done [dict get $results runs] runs, [llength [dict get $results reused]] units reused,\
      [expr {$others ? "$others units of other parts, " : ""}][dict get $results seconds] s"
exit 0
