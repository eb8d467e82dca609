# ------------------------------------------------------------------
# flow.tcl : conditions, aged netlists and session pool
# ------------------------------------------------------------------
namespace eval ::undac::flow {
    variable parameters    ""
    variable mission       ""
    variable probabilities [dict create]
    variable stress_temp   125.0

    # most years of a mission or an agedNy label, a chip's lifetime
    variable years_max     100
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

# Years must be above zero and at most years_max, the stress supply
# within the span of the kit's corner supplies and the temperature within
# -40 C to 125 C.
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
        check_years "mission years" [dict get $values years]
    }
    if {[dict exists $values vdd]} {
        set supplies [lsort -real [lmap {name corner} $::undac::corners {dict get $corner vdd}]]
        ::undac::model::check_range "mission vdd" [dict get $values vdd] \
            [lindex $supplies 0] [lindex $supplies end] V
    }
    if {[dict exists $values temp]} {
        ::undac::model::real "mission temp" [dict get $values temp]
        ::undac::check_temperature "mission temp" [dict get $values temp]
    }
    set mission $values
    return $mission
}

proc ::undac::flow::check_years {name value} {
    variable years_max
    set number [::undac::model::real $name $value]
    if {!($number > 0.0 && $number <= $years_max)} {
        error "undac: $name $value must be greater than zero and at most $years_max years"
    }
    return $number
}

proc ::undac::flow::set_probabilities {cell values} {
    variable probabilities
    ::undac::duty::states $cell $values
    dict set probabilities $cell $values
}

# ------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------

# Nominal supply of the supply domain of CORNER, and its tag in folder
# names (1.20 V gives 1p20V).
proc ::undac::flow::domain {corner} {
    return [dict get [::undac::corner $corner] domain]
}

proc ::undac::flow::domain_tag {corner} {
    return [string map {. p} [format %.2f [domain $corner]]]V
}

# The definition of a condition at a corner. fresh has no stress. agedNy
# is N years at 125 C at the nominal supply of the corner's domain, with
# the default probabilities of the cell's description, so a mission or
# probabilities in force that differ from these are refused under it.
# Any other label of lower-case letters, digits and underscores takes the
# mission and probabilities in force, its years from set_mission.
proc ::undac::flow::condition {cell corner label} {
    variable mission
    variable stress_temp
    variable probabilities
    if {$label eq "fresh"} {
        return [dict create label fresh]
    }
    set supply [domain $corner]
    set user [expr {[dict exists $probabilities $cell] ? [dict get $probabilities $cell] : {}}]
    set chances [::undac::duty::probabilities $cell $user]
    check_label $label
    if {[regexp {^aged(\d+(?:\.\d+)?)y$} $label -> years]} {
        set standard [dict create years $years vdd $supply temp $stress_temp]
        set text [format "%s years at %.2f V and %g C with the default probabilities" \
                      $years $supply $stress_temp]
        if {$mission ne ""} {
            foreach key [dict keys $mission] {
                if {[dict get $mission $key] != [dict get $standard $key]} {
                    error "undac: condition $label is $text, and the mission in force sets $key\
                           [dict get $mission $key]; give that mission a label of its own (-conditions NAME)"
                }
            }
        }
        set defaults [::undac::duty::probabilities $cell]
        dict for {pin value} $chances {
            if {$value != [dict get $defaults $pin]} {
                error "undac: condition $label is $text, and the probability of $cell $pin is $value,\
                       not [dict get $defaults $pin]; give those probabilities a label of their own (-conditions NAME)"
            }
        }
        set profile $standard
    } else {
        if {$mission eq "" || ![dict exists $mission years]} {
            error "undac: condition $label is no agedNy label, so its years must be set\
                   (set_nbti_mission -years)"
        }
        set profile [dict merge [dict create vdd $supply temp $stress_temp] $mission]
    }
    return [dict create label $label mission $profile parameters [parameters] probabilities $chances]
}

# A condition label alone: fresh, agedNy with N above zero and at most
# years_max, or a label of its own, which names files and libraries and so
# takes plain characters. N with a leading zero is refused, because Tcl
# 8.6 reads 010 as octal 8.
proc ::undac::flow::check_label {label} {
    variable years_max
    if {$label eq "fresh"} {
        return $label
    }
    if {[regexp {^aged(\d+(?:\.\d+)?)y$} $label -> years]} {
        set range "agedNy needs N greater than zero and at most $years_max years"
        if {[regexp {^0\d} $years]} {
            error "undac: condition $label writes N with a leading zero; write aged[regsub {^0+(?=\d)} $years {}]y"
        }
        if {!($years > 0)} {
            error "undac: condition $label has no stress time; $range"
        }
        if {$years > $years_max} {
            error "undac: condition $label is $years years; $range"
        }
        return $label
    }
    if {![regexp {^[a-z][a-z0-9_]{0,31}$} $label]} {
        error "undac: unknown condition '$label' (fresh, agedNy, or a label of up to 32 lower-case\
               letters, digits and underscores that starts with a letter)"
    }
    return $label
}

# ------------------------------------------------------------------
# Condition bindings
# ------------------------------------------------------------------
# A label and a supply domain name one mission, one parameter set and one
# set of probabilities per cell under a root. The first request that
# writes a netlist or runs a session under a label binds it, in
# ROOT/conditions/DOMAIN/LABEL.tcl, and a request with another
# definition is refused, so two definitions never share a results
# folder, a netlist or a library name.

proc ::undac::flow::binding_path {root corner label} {
    return [file join $root conditions [domain_tag $corner] $label.tcl]
}

# The stored binding, or an empty dict when there is none.
proc ::undac::flow::binding {root corner label} {
    set path [binding_path $root $corner $label]
    if {![file exists $path]} {
        return [dict create]
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {dict size $text}] || ![dict exists $text mission] || ![dict exists $text parameters]
        || ![dict exists $text probabilities] || [catch {dict size [dict get $text probabilities]}]} {
        error "undac: condition binding $path is garbled; remove it and run the condition again"
    }
    return $text
}

proc ::undac::flow::definition_text {mission parameters probabilities} {
    set parts [list "mission [::undac::flow::mission_text $mission]" "model [::undac::flow::model_text $parameters]"]
    if {$probabilities ne ""} {
        lappend parts "probabilities $probabilities"
    }
    return [join $parts ", "]
}

proc ::undac::flow::mission_text {mission} {
    return [format "%s years at %.3f V and %.1f C" [dict get $mission years] \
                [dict get $mission vdd] [dict get $mission temp]]
}

# A and B, then every constant that differs from its default, each with
# the unit of the parameter table.
proc ::undac::flow::model_text {parameters} {
    set defaults [::undac::model::defaults]
    set units [dict create]
    foreach {symbol unit meaning} $::undac::sta::parameter_table {
        dict set units $symbol $unit
    }
    if {[catch {dict size $parameters}]} {
        error "undac: model parameters '$parameters' are not key value pairs"
    }
    set keys {A B}
    dict for {key value} $parameters {
        if {[dict exists $defaults $key] && $value != [dict get $defaults $key]} {
            lappend keys $key
        }
    }
    set parts {}
    foreach key $keys {
        if {![dict exists $parameters $key]} {
            error "undac: model parameters '$parameters' have no $key"
        }
        if {![dict exists $units $key]} {
            error "undac: model parameter $key has no unit in the parameter table"
        }
        lappend parts "$key [dict get $parameters $key] [dict get $units $key]"
    }
    return [join $parts ", "]
}

# Differences between a condition SPEC of CELL and a stored BINDING, as
# {stored given} text pairs, empty when they agree or the binding does
# not hold the cell yet.
proc ::undac::flow::binding_differences {cell spec binding} {
    set stored_probabilities [dict get $binding probabilities]
    set known [dict exists $stored_probabilities $cell]
    set differences {}
    foreach key {mission parameters} {
        if {![::undac::flow::same [dict get $binding $key] [dict get $spec $key]]} {
            lappend differences $key
        }
    }
    if {$known && ![::undac::flow::same [dict get $stored_probabilities $cell] [dict get $spec probabilities]]} {
        lappend differences probabilities
    }
    if {![llength $differences]} {
        return {}
    }
    set stored [definition_text [dict get $binding mission] [dict get $binding parameters] \
                    [expr {$known ? [dict get $stored_probabilities $cell] : ""}]]
    set given [definition_text [dict get $spec mission] [dict get $spec parameters] \
                   [expr {$known ? [dict get $spec probabilities] : ""}]]
    return [list $stored $given]
}

# Numbers compare by value, dicts key by key, anything else as text.
proc ::undac::flow::same {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    if {[catch {dict size $first}] || [catch {dict size $second}]
        || [dict size $first] != [dict size $second] || [llength $first] < 2} {
        return [expr {$first eq $second}]
    }
    dict for {key value} $first {
        if {![dict exists $second $key] || ![same $value [dict get $second $key]]} {
            return 0
        }
    }
    return 1
}

# The conditions of a request bound under ROOT: every label and domain is
# checked against its binding first, and only then are new bindings and
# new cells of a binding written.
proc ::undac::flow::bind {cells corners labels root} {
    set updates [dict create]
    foreach label $labels {
        if {$label eq "fresh"} {
            continue
        }
        foreach corner $corners {
            set path [binding_path $root $corner $label]
            if {[dict exists $updates $path]} {
                set binding [dict get $updates $path]
            } else {
                set binding [binding $root $corner $label]
            }
            foreach cell $cells {
                set spec [condition $cell $corner $label]
                if {![dict size $binding]} {
                    set binding [dict create label $label domain [domain $corner] \
                                     mission [dict get $spec mission] parameters [dict get $spec parameters] \
                                     probabilities [dict create]]
                }
                set differences [binding_differences $cell $spec $binding]
                if {[llength $differences]} {
                    lassign $differences stored given
                    error "undac: condition $label of the [format %.2f [domain $corner]] V domain under $root\
                           is bound to $stored; this request gives $cell $given. Give the new definition a\
                           label of its own (-conditions NAME), or remove $path with the results made under it"
                }
                if {![dict exists $binding probabilities $cell]} {
                    dict set binding probabilities $cell [dict get $spec probabilities]
                    dict set updates $path $binding
                }
            }
        }
    }
    dict for {path binding} $updates {
        file mkdir [file dirname $path]
        set handle [open $path.tmp w]
        puts $handle $binding
        close $handle
        file rename -force $path.tmp $path
    }
    return
}

# The stored settings of a results file of CELL must be the binding of its
# condition under ROOT, so results of two definitions are never written
# under one library name.
proc ::undac::flow::check_bound {cell corner label root spec what} {
    if {$label eq "fresh"} {
        if {[dict get $spec label] ne "fresh" || [dict size $spec] != 1} {
            error "undac: $what was made with the settings '$spec', not those of fresh"
        }
        return
    }
    set binding [binding $root $corner $label]
    if {![dict size $binding] || ![dict exists $binding probabilities $cell]} {
        error "undac: $what has no binding of condition $label for $cell under $root\
               ([binding_path $root $corner $label]); characterize_cells or write_aged_netlist makes it"
    }
    foreach key {label mission parameters probabilities} {
        if {![dict exists $spec $key]} {
            error "undac: $what lacks the stored '$key'"
        }
    }
    set differences [binding_differences $cell $spec $binding]
    if {[llength $differences]} {
        lassign $differences stored given
        error "undac: $what was made with $given, but condition $label is bound to $stored under $root"
    }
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
# given, replace the condition's for this report only, so an agedNy label
# gives its mission here and not its probabilities.
proc ::undac::flow::stress_rows {cell corner label root {user ""}} {
    if {$label eq "fresh"} {
        error "undac: stress of $cell needs an aged condition, not fresh"
    }
    set spec [condition $cell $corner $label]
    if {$user ne ""} {
        dict set spec probabilities [::undac::duty::probabilities $cell $user]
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
        lappend lines "mission [mission_text $mission]"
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
    make_folder $root "-root"
    bind $cells $corners $labels $root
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
    check_jobs $jobs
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
    foreach corner $corners {
        foreach label $labels {
            if {$label ne "fresh"} {
                check_shift_bound $corner [condition [lindex $cells 0] $corner $label]
            }
        }
    }
    check_root $root
    return
}

# The shift of a pMOS under DC stress bounds every shift of a condition,
# because the trap share grows with the duty, and it does not depend on W
# and L. It must stay below the corner's supply.
proc ::undac::flow::check_shift_bound {corner spec} {
    set oxide [::undac::kit::pmos_oxide $corner]
    lassign $::undac::model::minimum_device width length
    set result [::undac::model::shift 1.0 $width $length [dict get $spec mission] [dict get $spec parameters] $oxide]
    set vdd [dict get [::undac::corner $corner] vdd]
    if {!([dict get $result dvth] < $vdd)} {
        error "undac: condition [dict get $spec label] at $corner: the model\
               ([model_text [dict get $spec parameters]]) gives a DC-stress shift of\
               [format %.4g [dict get $result dvth]] V, not below the $vdd V supply"
    }
    return [dict get $result dvth]
}

# ROOT must be a folder or a path where one can be made.
proc ::undac::flow::check_root {root} {
    if {[file exists $root] && ![file isdirectory $root]} {
        error "undac: -root $root is a file, not a folder"
    }
    check_folder $root "-root"
}

# FOLDER must be a folder or a path where one can be made for WHAT. The
# nearest part of it that exists is looked at without writing anything.
proc ::undac::flow::check_folder {folder what} {
    set parent [file normalize $folder]
    while {![file exists $parent]} {
        set parent [file dirname $parent]
    }
    if {![file isdirectory $parent]} {
        error "undac: cannot make the folder $folder for $what, because $parent is a file, not a folder"
    }
    if {![file writable $parent]} {
        error "undac: cannot make the folder $folder for $what, because $parent is not writable"
    }

    # A folder that may be written but not searched (no x) passes the
    # write test, and still nothing can be made in it.
    if {![file executable $parent]} {
        error "undac: cannot make the folder $folder for $what, because $parent cannot be entered"
    }
}

# Makes FOLDER for WHAT, with an error that names both and the cause.
proc ::undac::flow::make_folder {folder what} {
    if {[catch {file mkdir $folder} message]} {
        regsub {^can't create directory "[^"]*": } $message {} cause
        error "undac: cannot make the folder $folder for $what: $cause"
    }
    return $folder
}

# Probabilities of a request, {pin probability ...}, laid over each cell's
# for the duration of SCRIPT. Every pin must be an input of every cell,
# so a pair never lands on a cell it was not meant for, and some
# condition of LABELS must be aged, because fresh takes no probabilities.
# All of it is checked before the probabilities in force are touched,
# and they are put back however SCRIPT ends.
proc ::undac::flow::with_probabilities {cells labels user script} {
    variable probabilities
    if {$user eq ""} {
        return [uplevel 1 $script]
    }
    if {[catch {llength $user} count] || $count % 2} {
        error "undac: -probabilities '$user' is not pin and probability pairs"
    }
    check_list -cells $cells

    # every cell first
    set kept $probabilities
    set laid $probabilities
    foreach cell $cells {
        set inputs [dict get [::undac::cell::get $cell] inputs]
        foreach {pin value} $user {
            if {$pin ni $inputs} {
                error "undac: -probabilities names $pin, which is no input of $cell (inputs: [join $inputs {, }])"
            }
        }
        ::undac::duty::probabilities $cell $user
        set merged [dict merge [expr {[dict exists $kept $cell] ? [dict get $kept $cell] : {}}] $user]
        ::undac::duty::probabilities $cell $merged
        dict set laid $cell $merged
    }

    # a condition that takes them
    if {![catch {llength $labels} count] && $count && [lsearch -exact -not $labels fresh] < 0} {
        error "undac: -probabilities '$user' would be used by no condition of -conditions '$labels',\
               because fresh has no stress; give them with an aged condition or leave them out"
    }

    set probabilities $laid
    set code [catch {uplevel 1 $script} result options]
    set probabilities $kept
    dict incr options -level
    return -options $options $result
}

namespace eval ::undac::flow {
    # A session of more planned runs than this is split into parts.
    variable runs_per_part 3000

    # Reason that a library gives for an arc left out by -leave.
    variable left_reason "not run in these sessions, which leave it out\
        (characterize_cells -leave) to keep their time in bounds; a library of the corner made\
        without -leave measures it"
}

# Registers KEYS, arcs of every one of CELLS, as left out of a request's
# sessions and libraries (undac::cell::leave). Leaving arcs out needs
# -withheld skip, because a left-out arc is withheld. A cell must keep
# its resting arc, whose side its passive and leakage runs hold, so a
# request that leaves it out is refused before any run.
proc ::undac::flow::leave {cells keys withheld} {
    variable left_reason
    if {[llength $keys] && $withheld ne "skip"} {
        error "undac: -leave needs -withheld skip, because the arcs left out are withheld"
    }
    foreach cell $cells {
        set resting [::undac::characterise::arc_key [::undac::characterise::resting_arc [::undac::cell::described $cell]]]
        if {$resting in $keys} {
            error "undac: -leave leaves out {[join $resting]}, the resting arc of $cell, whose side its\
                   passive and leakage runs hold; keep it in the sessions"
        }
        ::undac::cell::leave $cell $keys $left_reason
    }
}

# Parts of a session of CELL: one per runs_per_part planned runs of its
# units, at least one.
proc ::undac::flow::parts {cell {withheld run}} {
    variable runs_per_part
    set description [session_description [::undac::cell::get $cell] $withheld]
    set planned 0
    foreach unit [::undac::characterise::units $description] {
        incr planned [::undac::characterise::planned_runs $description $unit]
    }
    return [expr {max(1, int(ceil(double($planned) / $runs_per_part)))}]
}

# Whether the sessions run the withheld arcs (run) or leave them out
# (skip). The written library is the same either way, because a withheld
# arc is never written.
proc ::undac::flow::check_withheld {withheld} {
    if {$withheld ni {run skip}} {
        error "undac: -withheld '$withheld' is not run or skip"
    }
}

# DESCRIPTION as a session runs it: with skip, the withheld arcs are left
# out of its arcs, so no unit is planned for them. The other units and
# their digests are those of a session that runs every arc.
proc ::undac::flow::session_description {description withheld} {
    check_withheld $withheld
    if {$withheld eq "run" || ![dict exists $description withheld]} {
        return $description
    }
    dict set description arcs [lmap arc [dict get $description arcs] {
        if {[::undac::liberty::withheld $description [::undac::characterise::arc_key $arc]]} continue
        set arc
    }]
    return $description
}

# Characterises every cell, corner and condition, one ngspice session
# each, at most JOBS at once, each in its own run folder under ROOT. A
# session of many planned runs runs as parts, one ngspice process each in
# a folder of its own, which share the session's store of units.
proc ::undac::flow::characterize {cells corners labels root jobs {withheld run}} {
    check_request $cells $corners $labels $root $jobs
    check_withheld $withheld
    make_folder $root "-root"
    bind $cells $corners $labels $root

    # An aged session seeds its searches from the fresh session of the same
    # cell and corner, so every fresh job is queued first and an aged one
    # waits for its units only while the fresh session runs.
    set ordered [lsearch -all -inline -exact $labels fresh]
    lappend ordered {*}[lsearch -all -inline -not -exact $labels fresh]
    set queue {}
    variable remaining [dict create]
    foreach label $ordered {
        foreach cell $cells {
            set parts [parts $cell $withheld]
            # the package files that the cell's units read, with every arc
            set sources [::undac::characterise::measurement_sources [::undac::cell::get $cell]]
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
                                       grid [::undac::characterise::grid] \
                                       sources $sources]]
                dict set job withheld $withheld
                dict set job left [::undac::cell::left $cell]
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

    # Each worker is placed on an allowed CPU of its own where taskset is
    # there, because the scheduler was seen to keep two ngspice processes
    # on one core of a two-core set for minutes.
    set cpus [allowed_cpus]
    set taskset [lindex [auto_execok taskset] 0]
    set placed [dict create]

    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue item]
            lassign $item cell corner label job_file
            set command [list $tclsh $worker $job_file]
            if {$taskset ne "" && [llength $cpus] > 1} {
                set busy [lmap pipe [dict keys $placed] {
                    expr {[dict exists $running $pipe] ? [dict get $placed $pipe] : [continue]}
                }]
                set cpu [free_cpu $cpus $busy]
                set command [list $taskset -c $cpu {*}$command]
            }
            set pipe [open "|$command 2>@1" r]
            if {[info exists cpu]} {
                dict set placed $pipe $cpu
            }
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

# CPUs this process may run on, from a list such as "0-3,6" (Linux's
# Cpus_allowed_list), or empty where the kernel does not give one.
proc ::undac::flow::allowed_cpus {{text ""}} {
    if {$text eq ""} {
        if {[catch {open /proc/self/status r} handle]} {
            return {}
        }
        set status [read $handle]
        close $handle
        if {![regexp -line {^Cpus_allowed_list:\s*(\S+)\s*$} $status -> text]} {
            return {}
        }
    }
    set cpus {}
    foreach part [split $text ,] {
        if {[regexp {^(\d+)-(\d+)$} $part -> low high] && $low <= $high} {
            for {set cpu $low} {$cpu <= $high} {incr cpu} {
                lappend cpus $cpu
            }
        } elseif {[regexp {^\d+$} $part]} {
            lappend cpus $part
        } else {
            error "undac: CPU list '$text' has the part '$part', which is no CPU or range"
        }
    }
    return [lsort -integer -unique $cpus]
}

# CPUs this process may use, from a list as for allowed_cpus, or from
# nproc where the kernel gives none. nproc counts the same affinity mask
# (taskset -c 0,1 gives 2).
proc ::undac::flow::cpu_count {{text ""}} {
    set cpus [allowed_cpus $text]
    if {[llength $cpus]} {
        return [llength $cpus]
    }
    if {[catch {exec nproc} count] || ![regexp {^[1-9][0-9]*$} [string trim $count]]} {
        error "undac: the CPUs this process may use are unknown (no Cpus_allowed_list, and nproc gave '$count')"
    }
    return [string trim $count]
}

# -jobs is a whole decimal number from 1 to the CPUs this process may use.
# More sessions than CPUs only share them, and the workers are placed one
# per CPU.
proc ::undac::flow::check_jobs {jobs {cpus ""}} {
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        error "undac: -jobs '$jobs' must be a whole number of at least 1"
    }
    set count [cpu_count $cpus]
    if {$jobs > $count} {
        error "undac: -jobs $jobs is above the number of CPUs that this process may use, $count"
    }
    return $jobs
}

# The CPU of CPUS that the fewest running workers (BUSY, a CPU each) hold,
# the first of the list on a tie.
proc ::undac::flow::free_cpu {cpus busy} {
    set best ""
    set least ""
    foreach cpu $cpus {
        set count [llength [lsearch -all -exact $busy $cpu]]
        if {$least eq "" || $count < $least} {
            set best $cpu
            set least $count
        }
    }
    return $best
}

# Why a worker failed, from the status of its close and its last line
# other than progress. A worker killed by a signal (Ctrl-C sends SIGINT
# to the whole process group) has left its finished units in the store.
proc ::undac::flow::failure_reason {code message error_code last} {
    lassign $error_code kind - detail
    if {$code && $kind eq "CHILDKILLED"} {
        return "interrupted by $detail, a rerun resumes from its stored units"
    }
    if {$last ne ""} {
        return $last
    }
    if {$code && $kind eq "CHILDSTATUS"} {
        return "worker exited with status $detail and printed no reason"
    }
    if {$code} {
        return "worker ended with '$message' ($error_code) and printed no reason"
    }
    return "worker exited with status 0 and printed no result"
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
    set code [catch {close $pipe} message options]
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
        set error_code [expr {$code ? [dict get $options -errorcode] : ""}]
        set reason [failure_reason $code $message $error_code $last]
        lappend failures "$cell $corner $label: $reason"
        puts "\[$done/$total\] $cell $corner $label FAILED after $minutes min: $reason"
    } else {
        puts "\[$done/$total\] $cell $corner $label: [string range $last 5 end], $minutes min"
    }
    set finished $done
}
