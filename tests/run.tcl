# ------------------------------------------------------------------
# run.tcl : runs the unit tests
# ------------------------------------------------------------------
# tclsh tests/run.tcl ?PATTERN?       the files test_PATTERN.tcl, in order
# tclsh tests/run.tcl -jobs N         every file, in N processes that each
#                                     take the next file when done; the
#                                     output of each is printed whole, then
#                                     the sum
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

# A process of -jobs reads test files from its input, one a line, and
# answers each with this line when it has run it.
set served "@@undac test file run"

if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "run.tcl: -jobs '$jobs' must be a whole number of at least 1"
        exit 1
    }

    # The longest files go first, so that no process is left with one of
    # them when the others have finished.
    set files [lsort [glob -tails -directory $here test_*.tcl]]
    set longest {test_resume.tcl test_characterise.tcl test_duty_cells.tcl test_sta.tcl test_sdfbbp.tcl}
    set queue [lmap file $longest {expr {$file in $files ? $file : [continue]}}]
    lappend queue {*}[lmap file $files {expr {$file in $longest ? [continue] : $file}}]

    proc next_file {pipe} {
        if {[llength $::queue]} {
            set ::queue [lassign $::queue file]
            puts $pipe $file
            flush $pipe
        } else {
            chan close $pipe write
        }
    }
    proc output {pipe} {
        while {[gets $pipe line] >= 0} {
            if {$line eq $::served} {
                next_file $pipe
            } else {
                append ::output($pipe) $line \n
            }
        }
        if {[eof $pipe]} {
            fconfigure $pipe -blocking 1
            catch {close $pipe}
            incr ::open_pipes -1
        }
    }

    set pipes {}
    for {set job 0} {$job < min($jobs, [llength $queue])} {incr job} {
        set pipe [open "|[list [info nameofexecutable] [file join $here run.tcl] -serve] 2>@1" r+]
        fconfigure $pipe -blocking 0 -buffering line
        set output($pipe) ""
        lappend pipes $pipe
        next_file $pipe
        fileevent $pipe readable [list output $pipe]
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

    # every file must have been run by one process
    set run [regexp -all -inline -line {^== (test_\S+\.tcl)$} [join $outputs \n]]
    foreach file $files {
        if {[llength [lsearch -all -exact $run $file]] != 1} {
            puts "FAIL $file was run [llength [lsearch -all -exact $run $file]] times, not once"
            incr failed
        }
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

lappend auto_path [file dirname $here]
source [file join $here harness.tcl]
namespace import ::harness::test
package require undac

proc run_file {path} {
    set ::harness::current_file [file tail $path]
    puts "== [file tail $path]"
    set ::harness::started [clock milliseconds]
    if {[catch {uplevel #0 [list source $path]} message]} {
        incr ::harness::failed
        puts "FAIL $::harness::current_file did not complete: $message"
    }
    puts [format "   %s took %.1f s" $::harness::current_file \
              [expr {([clock milliseconds] - $::harness::started) / 1000.0}]]
}

if {[lindex $argv 0] eq "-serve"} {
    while {[gets stdin file] >= 0} {
        run_file [file join $here $file]
        puts $served
        flush stdout
    }

    # a process of -jobs closes with a subtotal, which only the sum follows
    puts "subtotal $::harness::passed passed, $::harness::failed failed"
    exit [expr {$::harness::failed > 0}]
}

set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*"}]
foreach path [lsort [glob -nocomplain [file join $here test_$pattern.tcl]]] {
    run_file $path
}
puts "$::harness::passed passed, $::harness::failed failed"
exit [expr {$::harness::failed > 0}]
