# ------------------------------------------------------------------
# test_pool.tcl : session pool lines of ended workers
# ------------------------------------------------------------------
namespace eval ::test_pool {
    namespace import ::harness::test
    variable folder [file join $::undac::root build test pool]
    variable worker [file join $::undac::root tests cases stand_in_worker.tcl]
    variable lines  {}
    file delete -force $folder
    file mkdir $folder

    # The pool's lines go to stdout, so puts is shadowed in its namespace
    # while a test runs and the lines are collected here.
    proc capture {args} {
        variable lines
        lappend lines [lindex $args end]
        set ::test_pool::printed [llength $lines]
    }

    # Runs the stand-in worker with ARGUMENTS as the pool's only session.
    # When SIGNAL is given it is sent once the pool has passed on the
    # worker's first progress line.
    # Returns the pool's last line and its list of failures.
    proc pool {name arguments {signal ""}} {
        variable folder
        variable worker
        variable lines {}
        set run_folder [file join $folder $name]
        file mkdir $run_folder
        set ::undac::flow::running   [dict create]
        set ::undac::flow::remaining [dict create [file normalize $run_folder] 1]
        set ::undac::flow::failures  {}
        set ::undac::flow::finished  0

        set pipe [open "|[list [info nameofexecutable] $worker {*}$arguments] 2>@1" r]
        fconfigure $pipe -blocking 0 -buffering line
        dict set ::undac::flow::running $pipe [list cell corner $name [clock seconds] {} $run_folder]
        set process [pid $pipe]
        interp alias {} ::undac::flow::puts {} ::test_pool::capture
        fileevent $pipe readable [list ::undac::flow::worker_output $pipe 1]
        set ::test_pool::expired 0
        set timer [after 20000 {
            set ::test_pool::expired 1
            set ::test_pool::printed timeout
            set ::undac::flow::finished timeout
        }]
        try {
            if {$signal ne ""} {
                set ::test_pool::printed 0
                vwait ::test_pool::printed
                if {!$::test_pool::expired} {
                    exec kill -$signal $process
                    vwait ::undac::flow::finished
                }
            } else {
                vwait ::undac::flow::finished
            }
        } finally {
            after cancel $timer
            interp alias {} ::undac::flow::puts {}
        }
        if {$::test_pool::expired} {
            catch {exec kill -KILL $process}
            catch {close $pipe}
            error "stand-in worker $name did not end within 20 s"
        }
        set lines [lmap line $lines {regsub {after [0-9.]+ min} $line {after N min}}]
        set lines [lmap line $lines {regsub {, [0-9.]+ min$} $line {, N min}}]
        return [list [lindex $lines end] $::undac::flow::failures \
                    [file exists [file join $run_folder part.failed]] \
                    [file exists [file join $run_folder session.end]]]
    }
}

namespace eval ::test_pool {

# ------------------------------------------------------------------
# Interrupted workers
# ------------------------------------------------------------------
test interrupted_sigint {
    pool sigint {wait {progress started}} INT
} {{[1/1] cell corner sigint FAILED after N min: interrupted by SIGINT, a rerun resumes from its stored units} {{cell corner sigint: interrupted by SIGINT, a rerun resumes from its stored units}} 1 1}

test progress_passed_on {
    set lines
} {{  cell corner sigint: started} {[1/1] cell corner sigint FAILED after N min: interrupted by SIGINT, a rerun resumes from its stored units}}

test interrupted_sigterm {
    lindex [pool sigterm {wait {progress started}} TERM] 0
} {[1/1] cell corner sigterm FAILED after N min: interrupted by SIGTERM, a rerun resumes from its stored units}

# killed after a line of its own, which the interruption outranks
test interrupted_after_line {
    lindex [pool line {wait {reading the kit} {progress started}} INT] 0
} {[1/1] cell corner line FAILED after N min: interrupted by SIGINT, a rerun resumes from its stored units}

# ------------------------------------------------------------------
# Failed and finished workers
# ------------------------------------------------------------------
test error_line {
    lrange [pool error {1 {progress started} {error undac: bad arc} {progress ignored}}] 0 1
} {{[1/1] cell corner error FAILED after N min: error undac: bad arc} {{cell corner error: error undac: bad arc}}}

test silent_exit_status {
    lindex [pool silent 3] 0
} {[1/1] cell corner silent FAILED after N min: worker exited with status 3 and printed no reason}

test silent_exit_zero {
    lindex [pool zero 0] 0
} {[1/1] cell corner zero FAILED after N min: worker exited with status 0 and printed no result}

test done_line {
    pool done {0 {done 12 runs, 0 units reused, 3.5 s}}
} {{[1/1] cell corner done: 12 runs, 0 units reused, 3.5 s, N min} {} 0 1}

# a close status other than an exit or a signal
test other_close_status {
    ::undac::flow::failure_reason 1 {child suspended} {CHILDSUSP 42 SIGTSTP {stop signal}} ""
} {worker ended with 'child suspended' (CHILDSUSP 42 SIGTSTP {stop signal}) and printed no reason}

file delete -force $folder
}
