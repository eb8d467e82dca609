# ------------------------------------------------------------------
# spice.tcl : ngspice run folders and sessions
# ------------------------------------------------------------------
namespace eval ::undac::spice {
    variable sentinel "@@undac_done"
    variable sessions [dict create]
    variable serial 0
}

# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

# Creates FOLDER with a copy of the kit's .spiceinit, which ngspice reads
# from the working directory to load the compiled PSP model.
proc ::undac::spice::run_folder {folder} {
    file mkdir $folder
    set spiceinit [file join [::undac::kit_root] libs.tech ngspice .spiceinit]
    if {![file exists $spiceinit]} {
        error "undac: kit file $spiceinit is missing"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    return [file normalize $folder]
}

proc ::undac::spice::executable {} {
    set path [auto_execok ngspice]
    if {$path eq ""} {
        error "undac: ngspice is not on PATH"
    }
    return [lindex $path 0]
}

proc ::undac::spice::environment {} {
    set ::env(PDK_ROOT) [file dirname [::undac::kit_root]]
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
}

# Header lines shared by every deck: models of the corner and temperature.
proc ::undac::spice::corner_lines {corner} {
    set values [::undac::corner $corner]
    return [list \
        ".lib cornerMOSlv.lib [dict get $values model]" \
        ".temp [dict get $values temp]" \
        ".option reltol=1e-4 method=gear"]
}

# ------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------

# Runs DECK in FOLDER with ngspice -b and returns the log text. Any error
# line, a fatal exit or a failed measurement raises an error naming the deck.
proc ::undac::spice::batch {folder deck {log_name ""}} {
    environment
    if {$log_name eq ""} {
        set log_name [file rootname [file tail $deck]].log
    }
    set log [file join $folder $log_name]
    set here [pwd]
    cd $folder
    set code [catch {exec [executable] -b [file tail $deck] >& $log_name} message]
    cd $here
    set text ""
    if {[file exists $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
    }
    if {$code} {
        error "undac: ngspice failed on $deck: [first_error $text $message] (log $log)"
    }
    set problem [first_error $text ""]
    if {$problem ne ""} {
        error "undac: ngspice reported on $deck: $problem (log $log)"
    }
    return $text
}

proc ::undac::spice::first_error {text fallback} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|failed!|simulation\(s\) aborted|timestep too small} $line]} {
            return [string trim $line]
        }
    }
    return $fallback
}

# ------------------------------------------------------------------
# Interactive sessions
# ------------------------------------------------------------------

# Opens one ngspice process on DECK in FOLDER, driven through a pipe.
proc ::undac::spice::open_session {folder deck} {
    variable sessions
    variable serial
    environment
    set here [pwd]
    cd $folder
    set code [catch {open "|[list [executable] -p [file tail $deck]] 2>@1" r+} handle]
    cd $here
    if {$code} {
        error "undac: cannot start ngspice on $deck: $handle"
    }
    fconfigure $handle -buffering line -translation lf
    set id session[incr serial]
    dict set sessions $id [dict create handle $handle deck $deck folder $folder \
                               log [open [file join $folder session.log] w] runs 0]
    set lines [command $id "set num_threads=1"]
    return $id
}

# Sends TEXT and returns the lines ngspice printed before the sentinel.
proc ::undac::spice::command {id text {check 1}} {
    variable sessions
    variable sentinel
    set handle [dict get $sessions $id handle]
    set log [dict get $sessions $id log]
    puts $log "> $text"
    if {[catch {
        puts $handle $text
        puts $handle "echo $sentinel"
    } message]} {
        error "undac: ngspice session on [dict get $sessions $id deck] ended: $message"
    }
    set lines {}
    while {1} {
        if {[gets $handle line] < 0} {
            error "undac: ngspice session on [dict get $sessions $id deck] ended during '$text'"
        }
        puts $log $line
        if {[string trim $line] eq $sentinel} {
            break
        }
        if {[string match "*echo $sentinel*" $line]} {
            continue
        }
        lappend lines $line
    }
    if {$check} {
        set problem [first_error [join $lines \n] ""]
        if {$problem ne ""} {
            error "undac: ngspice: '$text' gave: $problem"
        }
    }
    return $lines
}

# Runs a transient. A run that ngspice aborts raises an error.
proc ::undac::spice::tran {id step stop tmax} {
    variable sessions
    dict with sessions $id { incr runs }
    set text [format "tran %.6g %.6g 0 %.6g" $step $stop $tmax]
    set lines [command $id $text]
    if {![regexp {No\. of Data Rows\s*:\s*\d+} [join $lines \n]]} {
        error "undac: ngspice transient '$text' did not complete"
    }
    return $lines
}

# Runs one measurement and returns its value. A failed measurement raises
# an error; a caller that expects one catches it.
proc ::undac::spice::measure {id name spec} {
    set lines [command $id "meas tran $name $spec" 0]
    foreach line $lines {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]
            && [string is double -strict $value]} {
            return $value
        }
    }
    error "undac: measurement $name failed ([string trim [lindex $lines end]])"
}

proc ::undac::spice::runs {id} {
    variable sessions
    return [dict get $sessions $id runs]
}

proc ::undac::spice::close_session {id} {
    variable sessions
    set handle [dict get $sessions $id handle]
    catch {puts $handle quit}
    catch {close $handle}
    close [dict get $sessions $id log]
    dict unset sessions $id
}

# ------------------------------------------------------------------
# Piecewise-linear stimulus
# ------------------------------------------------------------------

# Turns a start level and a list of items into PWL points. An edge
# {time50 ramp level} is a straight ramp centred on time50; a pulse
# {pulse time50 ramp width} goes from the present level towards the other
# of the two RAILS and returns.
# An item that starts before time 0 or before the previous one ends is an
# error.
proc ::undac::spice::pwl {start items {rails ""}} {
    set points [list 0 $start]
    set level $start
    set last 0.0
    foreach item $items {
        if {[lindex $item 0] eq "pulse"} {
            lassign $item - time ramp width
            if {[llength $rails] != 2} {
                error "undac: pulse at $time s has no rails to swing between"
            }
            set far [expr {$level == [lindex $rails 0] ? [lindex $rails 1] : [lindex $rails 0]}]
            set shape [pulse $level $far $time $ramp $width]
            if {[lindex $shape 2] < $last} {
                error "undac: pulse at $time s overlaps the edge before"
            }
            lappend points {*}[lrange $shape 2 end]
            set last [lindex $shape end-1]
            continue
        }
        lassign $item time ramp target
        if {$target == $level} {
            continue
        }
        set begin [expr {$time - $ramp / 2.0}]
        if {$begin < $last || $begin < 0} {
            error "undac: stimulus edge at $time s overlaps the edge before"
        }
        lappend points $begin $level [expr {$begin + $ramp}] $target
        set level $target
        set last [expr {$begin + $ramp}]
    }
    return $points
}

# A pulse of width WIDTH between 50% crossings whose edges have the given
# ramp. A pulse narrower than its ramp becomes a triangle that does not
# reach the far rail.
proc ::undac::spice::pulse {start target time ramp width} {
    set half [expr {($target - $start) / 2.0}]
    set begin [expr {$time - $ramp / 2.0}]
    if {$width >= $ramp} {
        set top [expr {$time + $width - $ramp / 2.0}]
        return [list 0 $start $begin $start [expr {$begin + $ramp}] $target \
                    $top $target [expr {$top + $ramp}] $start]
    }
    set peak_time [expr {$time + $width / 2.0}]
    set peak [expr {$start + $half + 2.0 * $half * ($width / 2.0) / $ramp}]
    return [list 0 $start $begin $start $peak_time $peak \
                [expr {$time + $width + $ramp / 2.0}] $start]
}
