# ------------------------------------------------------------------
# harness.tcl : small unit test harness
# ------------------------------------------------------------------
namespace eval ::harness {
    variable passed 0
    variable failed 0
    variable failures {}
    variable current_file ""
}

# test NAME BODY ?-result VALUE? ?-error PATTERN? ?-within {VALUE TOL}?
proc ::harness::test {name body args} {
    variable passed
    variable failed
    variable failures
    variable current_file
    set mode result
    set expected ""
    if {[llength $args] == 1 && [lindex $args 0] eq "-true"} {
        set mode true
        set expected 1
    } elseif {[llength $args] == 1} {
        set expected [lindex $args 0]
    } elseif {[llength $args] == 2} {
        lassign $args option expected
        set mode [string trimleft $option -]
    } elseif {[llength $args] != 0} {
        error "harness: bad arguments to test $name"
    }

    set code [catch {uplevel 1 $body} value options]
    set ok 0
    switch -- $mode {
        result {
            set ok [expr {$code == 0 && $value eq $expected}]
        }
        error {
            set ok [expr {$code == 1 && [string match -nocase $expected $value]}]
        }
        true {
            set ok [expr {$code == 0 && $value eq "1"}]
        }
        within {
            lassign $expected target tolerance
            set ok [expr {$code == 0 && [string is double -strict $value]
                          && abs($value - $target) <= $tolerance}]
        }
        default {
            error "harness: unknown mode $mode"
        }
    }
    if {$ok} {
        incr passed
    } else {
        incr failed
        set detail [expr {$code == 1 ? "error: $value" : "got: $value"}]
        lappend failures "$current_file $name: expected ($mode) $expected, $detail"
        puts "FAIL $name\n     expected ($mode) $expected\n     $detail"
    }
}

# ------------------------------------------------------------------
# Scripts run in sta
# ------------------------------------------------------------------

# Writes FOLDER/NAME.tcl with TEXT, runs it in sta and returns
# {exit_status output}.
proc ::harness::run_sta {folder name text} {
    set script [file join $folder $name.tcl]
    set handle [open $script w]
    puts $handle $text
    close $handle
    set status 0
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "sta did not run $script: $output"
        }
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

# Runs TEXT and raises its output when sta stopped on an error, so a test
# matches the message. A run that goes on returns what it printed.
proc ::harness::rejected {folder name text} {
    lassign [run_sta $folder $name "$text\nputs {run went on}"] status output
    if {$status == 0 || [string match "*run went on*" $output]} {
        return "accepted (exit $status): $output"
    }
    regsub {\s*child process exited abnormally\s*$} $output {} output
    error [string trim $output]
}

# Lines of one report, between two marker lines.
proc ::harness::section {output start end} {
    set first [string first $start $output]
    set last [string first $end $output]
    if {$first < 0 || $last < $first} {
        error "no section $start in: $output"
    }
    return [string range $output [expr {$first + [string length $start]}] [expr {$last - 1}]]
}

namespace eval ::harness { namespace export test }
