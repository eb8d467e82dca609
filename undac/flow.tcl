# ------------------------------------------------------------------
# flow.tcl : conditions, aged netlists and session pool
# ------------------------------------------------------------------
namespace eval ::undac::flow {
    variable parameters    ""
    variable mission       ""
    variable probabilities [dict create]
    variable stress_temp   125.0
}

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

# Model parameters in force. Until set_nbti_model is used they are the
# example file's, which are not fitted to SG13G2 silicon.
proc ::undac::flow::parameters {} {
    variable parameters
    if {$parameters eq ""} {
        set parameters [::undac::model::load_parameters \
                            [file join $::undac::root undac nbti_example.tcl]]
    }
    return $parameters
}

proc ::undac::flow::set_parameters {values} {
    variable parameters
    set parameters [::undac::model::parameters $values]
    return $parameters
}

# Years must be positive, the stress supply within the span of the
# kit's corner supplies and the temperature within -40 C to 125 C.
proc ::undac::flow::set_mission {values} {
    variable mission
    if {[catch {dict size $values}]} {
        error "undac: mission '$values' is not key value pairs"
    }
    foreach key [dict keys $values] {
        if {$key ni {years vdd temp}} {
            error "undac: unknown mission key '$key'"
        }
    }
    if {[dict exists $values years]} {
        ::undac::model::check_positive "mission years" [dict get $values years]
    }
    if {[dict exists $values vdd]} {
        set supplies [lsort -real [lmap {name corner} $::undac::corners {dict get $corner vdd}]]
        ::undac::model::check_range "mission vdd" [dict get $values vdd] \
            [lindex $supplies 0] [lindex $supplies end] V
    }
    if {[dict exists $values temp]} {
        ::undac::check_temperature "mission temp" [dict get $values temp]
    }
    set mission $values
    return $mission
}

proc ::undac::flow::set_probabilities {cell values} {
    variable probabilities
    ::undac::duty::states $cell $values
    dict set probabilities $cell $values
}

# ------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------

# The definition of a condition at a corner: fresh, or agedNy (N years at
# the corner's own supply and at 125 C, unless the mission says
# otherwise). A mission whose years contradict the label is an error.
proc ::undac::flow::condition {cell corner label} {
    variable mission
    variable stress_temp
    variable probabilities
    if {$label eq "fresh"} {
        return [dict create label fresh]
    }
    if {![regexp {^aged(\d+(?:\.\d+)?)y$} $label -> years]} {
        error "undac: unknown condition '$label' (fresh or agedNy)"
    }
    set values [::undac::corner $corner]
    set profile [dict create years $years vdd [dict get $values vdd] temp $stress_temp]
    if {$mission ne ""} {
        if {[dict exists $mission years] && [dict get $mission years] != $years} {
            error "undac: condition $label is $years years but the mission sets\
                   [dict get $mission years] years"
        }
        set profile [dict merge $profile $mission]
    }
    set user [expr {[dict exists $probabilities $cell] ? [dict get $probabilities $cell] : {}}]
    return [dict create label $label mission $profile parameters [parameters] \
                probabilities [::undac::duty::probabilities $cell $user]]
}

# Name under which sign-off knows a corner and condition.
proc ::undac::flow::view {corner label} {
    return [expr {$label eq "fresh" ? $corner : "${corner}_$label"}]
}

# Corner and condition of a sign-off view name, the inverse of view.
proc ::undac::flow::parse_view {name} {
    variable ::undac::corners
    if {[dict exists $corners $name]} {
        return [list $name fresh]
    }
    foreach corner [dict keys $corners] {
        if {[regexp "^${corner}_(aged\\d+(?:\\.\\d+)?y)\$" $name -> label]} {
            return [list $corner $label]
        }
    }
    error "undac: '$name' is no corner and condition (CORNER or CORNER_agedNy, corners: [join [dict keys $corners] {, }])"
}

# ------------------------------------------------------------------
# Shifts and netlists
# ------------------------------------------------------------------

# Mean shift of every pMOS (volts) with its duty, for a condition.
proc ::undac::flow::shifts {cell corner spec folder} {
    if {[dict get $spec label] eq "fresh"} {
        return [dict create]
    }
    set mission [dict get $spec mission]
    set duties [::undac::duty::pmos_duty $cell $corner $folder \
                    [dict get $spec probabilities] [dict get $mission vdd]]
    set oxide [::undac::kit::pmos_oxide $corner]
    set subckt [::undac::kit::subckt $cell]
    set shifts [dict create]
    foreach device [dict get $subckt devices] {
        if {[dict get $device kind] ne "pmos"} {
            continue
        }
        set name [dict get $device name]
        set result [::undac::model::shift [dict get $duties $name] [dict get $device w] \
                        [dict get $device l] $mission [dict get $spec parameters] $oxide]
        dict set shifts $name $result
    }
    return $shifts
}

# One row per pMOS in netlist order: name, W and L (um), duty, trap
# count, single-trap shift, mean shift and its sigma (M7), and the
# initial threshold sigma (M8), shifts in volts. USER probabilities, when
# given, replace the stored ones for this call.
proc ::undac::flow::stress_rows {cell corner label root {user ""}} {
    variable probabilities
    if {$label eq "fresh"} {
        error "undac: stress of $cell needs an aged condition, not fresh"
    }
    set stored $probabilities
    if {$user ne ""} {
        set_probabilities $cell $user
    }
    set code [catch {condition $cell $corner $label} spec]
    set probabilities $stored
    if {$code} {
        error $spec
    }

    set folder [file join $root run duty $corner $label $cell]
    set shifts [shifts $cell $corner $spec $folder]
    set vth0_min [::undac::model::vth0_min $corner [file join $root run vth0 $corner]]
    set rows {}
    foreach device [dict get [::undac::kit::subckt $cell] devices] {
        if {[dict get $device kind] ne "pmos"} {
            continue
        }
        set name [dict get $device name]
        set W [dict get $device w]
        set L [dict get $device l]
        set row [dict merge [dict create name $name W $W L $L] [dict get $shifts $name]]
        dict set row sigma_vth0 [::undac::model::initial_sigma $W $L $vth0_min]
        dict set row vth0_min $vth0_min
        lappend rows $row
    }
    return [list $spec $rows]
}

proc ::undac::flow::netlist_path {root corner label cell} {
    return [file join $root netlist [view $corner $label] $cell.sp]
}

# Writes the netlist of a condition and returns {path shifts spec}.
proc ::undac::flow::write_netlist {cell corner label root} {
    set spec [condition $cell $corner $label]
    set folder [file join $root run duty $corner $label $cell]
    set shifts [shifts $cell $corner $spec $folder]
    set volts [dict map {name result} $shifts {dict get $result dvth}]
    set lines [list "condition $label at $corner"]
    if {$label ne "fresh"} {
        set mission [dict get $spec mission]
        lappend lines [format "mission %s years at %.3f V and %.1f C" \
                           [dict get $mission years] [dict get $mission vdd] [dict get $mission temp]]
        lappend lines "model [dict get $spec parameters]"
        lappend lines "probabilities [dict get $spec probabilities]"
    }
    set path [netlist_path $root $corner $label $cell]
    file mkdir [file dirname $path]
    ::undac::netlist::write $cell $path $volts $lines
    return [list $path $shifts $spec]
}

# Writes the netlist of every cell, corner and condition, each checked
# first, and returns their paths.
proc ::undac::flow::write_netlists {cells corners labels root} {
    check_request $cells $corners $labels $root 1 0
    set paths {}
    foreach cell $cells {
        foreach corner $corners {
            foreach label $labels {
                lappend paths [lindex [write_netlist $cell $corner $label $root] 0]
            }
        }
    }
    return $paths
}

# ------------------------------------------------------------------
# Session pool
# ------------------------------------------------------------------

# A list of names for an option: not empty, and no name twice.
proc ::undac::flow::check_list {option values} {
    if {[catch {llength $values} count]} {
        error "undac: $option '$values' is not a list: $count"
    }
    if {$count == 0} {
        error "undac: $option '$values' names nothing"
    }
    set seen {}
    foreach value $values {
        if {$value in $seen} {
            error "undac: $option '$values' repeats $value"
        }
        lappend seen $value
    }
    return $values
}

# Every cell, corner, condition, mission value and option of a request,
# checked before anything is written or simulated.
proc ::undac::flow::check_request {cells corners labels root jobs {sessions 1}} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "undac: -jobs '$jobs' must be a whole number of at least 1"
    }
    check_list -cells $cells
    check_list -corners $corners
    check_list -conditions $labels
    foreach corner $corners {
        ::undac::corner $corner
    }
    foreach cell $cells {
        ::undac::kit::check_name cell $cell
        set description [::undac::cell::get $cell]
        if {$sessions && [llength [dict get $description arcs]] == 0} {
            error "undac: cell $cell has no arcs in its description, so it has no characterisation session yet"
        }
        foreach corner $corners {
            foreach label $labels {
                condition $cell $corner $label
            }
        }
    }
    if {[file exists $root] && ![file isdirectory $root]} {
        error "undac: -root $root is a file, not a folder"
    }
    return
}

namespace eval ::undac::flow {
    # A session of more planned runs than this is split into parts.
    variable runs_per_part 3000
}

# Parts of a session of CELL: one per runs_per_part planned runs of its
# units, at least one.
proc ::undac::flow::parts {cell} {
    variable runs_per_part
    set description [::undac::cell::get $cell]
    set planned 0
    foreach unit [::undac::characterise::units $description] {
        incr planned [::undac::characterise::planned_runs $description $unit]
    }
    return [expr {max(1, int(ceil(double($planned) / $runs_per_part)))}]
}

# Characterises every cell, corner and condition, one ngspice session
# each, at most JOBS at once, each in its own run folder under ROOT. A
# session of many planned runs runs as parts, one ngspice process each in
# a folder of its own, which share the session's store of units.
proc ::undac::flow::characterize {cells corners labels root jobs} {
    check_request $cells $corners $labels $root $jobs

    # An aged session seeds its searches from the fresh session of the same
    # cell and corner, so every fresh job is queued first and an aged one
    # waits for its units only while the fresh session runs.
    set ordered [lsearch -all -inline -exact $labels fresh]
    lappend ordered {*}[lsearch -all -inline -not -exact $labels fresh]
    set queue {}
    variable remaining [dict create]
    foreach label $ordered {
        foreach cell $cells {
            set parts [parts $cell]
            foreach corner $corners {
                set fresh_folder [file normalize [file join $root run [view $corner fresh] $cell]]
                lassign [write_netlist $cell $corner $label $root] netlist shifts spec
                set folder [file join $root run [view $corner $label] $cell]
                file mkdir $folder
                file delete [file join $folder session.end] [file join $folder part.failed]
                file delete {*}[glob -nocomplain -directory [file join $folder units] *.claim]
                set job [dict create cell $cell corner $corner condition $label \
                             netlist [file normalize $netlist] folder [file normalize $folder] \
                             results [file normalize [::undac::characterise::results_path $root $corner $label $cell]] \
                             meta [dict create cell $cell corner $corner condition $label \
                                       spec $spec shifts $shifts netlist [file normalize $netlist] \
                                       netlist_digest [::undac::digest::single $netlist] \
                                       grid [::undac::characterise::grid]]]
                if {$label ne "fresh"} {
                    dict set job seed_store [file join $fresh_folder units]
                    dict set job seed_end   [file join $fresh_folder session.end]
                    dict set job seed_wait  [expr {"fresh" in $labels}]
                }
                dict set remaining [file normalize $folder] $parts
                for {set part 0} {$part < $parts} {incr part} {
                    # one part keeps the session's own folder and job file
                    set name [expr {$parts == 1 ? "job.tcl" : "job_$part.tcl"}]
                    set run_folder [expr {$parts == 1 ? $folder : [file join $folder part_$part]}]
                    dict set job part $part
                    dict set job parts $parts
                    dict set job run_folder [file normalize $run_folder]
                    dict set job part_failed [file normalize [file join $folder part.failed]]
                    set job_file [file join $folder $name]
                    set handle [open $job_file w]
                    puts $handle $job
                    close $handle
                    set title [expr {$parts == 1 ? $label : "$label part [expr {$part + 1}]/$parts"}]
                    lappend queue [list $cell $corner $title $job_file]
                }
            }
        }
    }

    variable running [dict create]
    variable finished 0
    variable failures {}
    set total [llength $queue]
    set worker [file join $::undac::root undac worker.tcl]
    set tclsh [info nameofexecutable]
    if {![string match *tclsh* [file tail $tclsh]]} {
        set tclsh [lindex [auto_execok tclsh] 0]
    }

    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue item]
            lassign $item cell corner label job_file
            set pipe [open "|[list $tclsh $worker $job_file] 2>@1" r]
            fconfigure $pipe -blocking 0 -buffering line
            dict set running $pipe [list $cell $corner $label [clock seconds] {} [file dirname $job_file]]
            fileevent $pipe readable [list ::undac::flow::worker_output $pipe $total]
        }
        vwait ::undac::flow::finished
    }
    if {[llength $failures]} {
        error "undac: [llength $failures] of $total sessions failed: [join $failures {; }]"
    }
    return $total
}

proc ::undac::flow::worker_output {pipe total} {
    variable running
    variable finished
    variable failures
    lassign [dict get $running $pipe] cell corner label started last folder
    if {[gets $pipe line] >= 0} {
        if {[string match "progress *" $line]} {
            puts "  $cell $corner $label: [string range $line 9 end]"
        } elseif {$line ne ""} {
            dict set running $pipe [list $cell $corner $label $started $line $folder]
        }
        return
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set code [catch {close $pipe} message]
    dict unset running $pipe

    # A failed part ends the wait of part 0 for its units, and the end of
    # a session's last part, whatever its outcome, releases the sessions
    # that wait for its units.
    variable remaining
    set failed [expr {$code || ![string match "done *" $last]}]
    if {$failed} {
        close [open [file join $folder part.failed] w]
    }
    set key [file normalize $folder]
    dict incr remaining $key -1
    if {[dict get $remaining $key] <= 0} {
        close [open [file join $folder session.end] w]
    }
    set minutes [format %.1f [expr {([clock seconds] - $started) / 60.0}]]
    set done [expr {$finished + 1}]
    if {$failed} {
        lappend failures "$cell $corner $label: $last $message"
        puts "\[$done/$total\] $cell $corner $label FAILED after $minutes min: $last"
    } else {
        puts "\[$done/$total\] $cell $corner $label: [string range $last 5 end], $minutes min"
    }
    set finished $done
}
