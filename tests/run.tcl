# ------------------------------------------------------------------
# run.tcl : runs the unit tests
# ------------------------------------------------------------------
# tclsh tests/run.tcl ?PATTERN?       the files test_PATTERN.tcl, in order
# tclsh tests/run.tcl -jobs N         every file, in N processes that take
#                                     the files in turn; the output of each
#                                     is printed whole, then the sum
set here [file dirname [file normalize [info script]]]

# Sum of the closing lines "subtotal N passed, N failed" of the processes'
# output; a process without one counts as one failure.
proc summed {outputs} {
    set passed 0
    set failed 0
    foreach output $outputs {
        if {[regexp -line {^subtotal (\d+) passed, (\d+) failed$} [lindex [split [string trimright $output] \n] end] \
                 -> done missed]} {
            incr passed $done
            incr failed $missed
        } else {
            incr failed
        }
    }
    return [list $passed $failed]
}

if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "run.tcl: -jobs '$jobs' must be a whole number of at least 1"
        exit 1
    }
    set files [lsort [glob -tails -directory $here test_*.tcl]]
    set pipes {}
    for {set job 0} {$job < $jobs} {incr job} {
        set share [lmap file $files index [lsearch -all $files *] {
            expr {$index % $jobs == $job ? $file : [continue]}
        }]
        if {![llength $share]} {
            continue
        }
        set pipe [open "|[list [info nameofexecutable] [file join $here run.tcl] -files $share] 2>@1" r]
        fconfigure $pipe -blocking 0
        set output($pipe) ""
        fileevent $pipe readable [list apply {{pipe} {
            append ::output($pipe) [read $pipe]
            if {[eof $pipe]} {
                fconfigure $pipe -blocking 1
                catch {close $pipe}
                incr ::open_pipes -1
            }
        }} $pipe]
        lappend pipes $pipe
    }
    set open_pipes [llength $pipes]
    while {$open_pipes > 0} {
        vwait open_pipes
    }
    set outputs [lmap pipe $pipes {set output($pipe)}]
    foreach text $outputs {
        puts -nonewline $text
    }
    lassign [summed $outputs] passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

lappend auto_path [file dirname $here]
source [file join $here harness.tcl]
namespace import ::harness::test
package require undac

if {[lindex $argv 0] eq "-files"} {
    set paths [lmap file [lindex $argv 1] {file join $here $file}]
} else {
    set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*"}]
    set paths [lsort [glob -nocomplain [file join $here test_$pattern.tcl]]]
}
foreach path $paths {
    set ::harness::current_file [file tail $path]
    puts "== [file tail $path]"
    set ::harness::started [clock milliseconds]
    if {[catch {source $path} message]} {
        incr ::harness::failed
        puts "FAIL $::harness::current_file did not complete: $message"
    }
    puts [format "   %s took %.1f s" $::harness::current_file \
              [expr {([clock milliseconds] - $::harness::started) / 1000.0}]]
}

# a process of -jobs closes with a subtotal, which only the sum follows
set prefix [expr {[lindex $argv 0] eq "-files" ? "subtotal " : ""}]
puts "$prefix$::harness::passed passed, $::harness::failed failed"
exit [expr {$::harness::failed > 0}]
