# ------------------------------------------------------------------
# stale.tcl : committed libraries against the checkout's measurement code
# ------------------------------------------------------------------
# Each committed library's header holds a digest of the package files
# that its tables were measured by. A library whose digest differs from
# the one that the checkout gives for its cells (or that has none) is
# stale, and its corner must stand in the pending list as stale:CORNER
# until it is made again; a stale:CORNER row of a corner that matches
# must go. Exits 1 on either, naming it. With -release 1 no row covers a
# stale corner, because no release is cut from one.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

set option [::undac::script_options $argv {
    {folder  liberty         "folder of the committed libraries, one folder per corner"}
    {pending signoff/pending "pending list"}
    {release 0               "1 when a release is checked: every stale corner fails"}
} scripts/stale.tcl]
set release [dict get $option release]
if {$release ni {0 1}} {
    puts "stale corners FAILED: -release '$release' is not 0 or 1"
    exit 2
}

if {[catch {
    set rows [::undac::liberty::committed_sources [dict get $option folder]]
    set path [dict get $option pending]
    if {![file isfile $path]} {
        error "undac: pending list $path is missing"
    }
    set handle [open $path r]
    set pending [::undac::report::pending_rows [read $handle]]
    close $handle
    if {$release} {
        set pending [lmap {key reason} $pending {
            expr {[string match stale:* $key] ? [continue] : [list $key $reason]}
        }]
        set pending [concat {*}$pending]
    }
    lassign [::undac::liberty::stale_verdict $rows $pending] stale problems
} message]} {
    puts "stale corners FAILED: $message"
    exit 1
}
foreach row $rows {
    lassign $row corner path stored current
    if {$stored eq $current} {
        puts "sources of $path match the checkout"
    } elseif {$stored eq ""} {
        puts "stale: $path has no sources digest in its header (written before it held one); the checkout gives $current"
    } else {
        puts "stale: $path was measured by other sources ($stored); the checkout gives $current"
    }
}
puts "stale corners: [expr {[llength $stale] ? [join $stale {, }] : {none}}]"
foreach problem $problems {
    puts "stale corners FAILED: $problem"
}
exit [expr {[llength $problems] > 0}]
