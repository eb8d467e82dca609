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

# Relative path, size and time of every file and folder under FOLDER,
# to show that a refused request changed nothing. The body stands alone,
# so an sta script can define the same procedure from it.
proc ::harness::listing {folder} {
    set rows {}
    set pending [list [list $folder ""]]
    while {[llength $pending]} {
        set pending [lassign $pending entry]
        lassign $entry path prefix
        foreach child [glob -nocomplain -directory $path * .*] {
            set tail [file tail $child]
            if {$tail in {. ..}} {
                continue
            }
            set name [expr {$prefix eq "" ? $tail : "$prefix/$tail"}]
            if {[file isdirectory $child]} {
                lappend rows [list $name folder]
                lappend pending [list $child $name]
            } else {
                lappend rows [list $name [file size $child] [file mtime $child]]
            }
        }
    }
    return [lsort $rows]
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

# ------------------------------------------------------------------
# Scripts run as user nobody
# ------------------------------------------------------------------
# Root passes every permission check, so a check of a folder that may
# not be written runs as nobody. The checkout may lie under a folder
# that only root can enter, so the scripts load a copy of the package
# from a scratch folder under TMPDIR.

proc ::harness::nobody_folder {name} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base undac_nobody_[pid]_$name]
    file delete -force $folder
    file mkdir [file join $folder package]
    foreach part {undac cells} {
        file copy [file join $::undac::root $part] [file join $folder package $part]
    }
    exec chmod -R a+rX $folder
    return $folder
}

# Runs TEXT after loading the package copy in FOLDER as user nobody,
# with setpriv or else runuser, and returns {exit_status output}. The
# script prints the user id first, so a runner that did not switch to
# nobody is an error and never a pass.
proc ::harness::run_as_nobody {folder name text} {
    set script [file join $folder $name.tcl]
    set handle [open $script w]
    puts $handle "puts \"uid \[exec id -u\]\""
    puts $handle [list lappend auto_path [file join $folder package]]
    puts $handle "package require undac"
    puts $handle $text
    close $handle
    file attributes $script -permissions 0644

    set runners {}
    if {[auto_execok setpriv] ne ""} {
        lappend runners {setpriv --reuid=65534 --regid=65534 --clear-groups}
    }
    if {[auto_execok runuser] ne ""} {
        lappend runners {runuser -u nobody --}
    }
    if {![llength $runners]} {
        error "neither setpriv nor runuser is found, so no script can run as user nobody"
    }
    set failures {}
    foreach runner $runners {
        set status 0
        if {[catch {exec {*}$runner [info nameofexecutable] $script 2>@1} output options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                lappend failures "[lindex $runner 0]: $output"
                continue
            }
            set status [lindex [dict get $options -errorcode] end]
        }
        regsub {\s*child process exited abnormally\s*$} $output {} output
        set lines [split $output \n]
        if {[lindex $lines 0] ne "uid 65534"} {
            lappend failures "[lindex $runner 0]: $output"
            continue
        }
        return [list $status [join [lrange $lines 1 end] \n]]
    }
    error "no runner ran $script as user nobody ([join $failures {; }])"
}

# Result of COMMAND run as nobody, or its error raised again.
proc ::harness::nobody_eval {folder name command} {
    set text "set code \[catch [list $command] result\]\nputs \[list @@ \$code \$result\]"
    lassign [run_as_nobody $folder $name $text] status output
    set start [string first "@@ " $output]
    if {$status != 0 || $start < 0 || [catch {llength [string range $output $start end]} count] || $count != 3} {
        error "the script $name did not finish as user nobody (exit $status): $output"
    }
    lassign [string range $output $start end] mark code result
    return -code [expr {$code == 1 ? "error" : "ok"}] $result
}

namespace eval ::harness { namespace export test }
