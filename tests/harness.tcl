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

namespace eval ::harness { namespace export test }
