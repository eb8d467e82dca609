# ------------------------------------------------------------------
# cell.tcl : cell descriptions
# ------------------------------------------------------------------
namespace eval ::undac::cell {
    variable cells [dict create]
    variable left  [dict create]
    variable required {ports power ground inputs outputs functions sequential
                       probabilities stored arcs kit_differences}
}

# Comment lines inside the description text are dropped before it is read
# as a dict.
proc ::undac::cell::define {name text} {
    variable cells
    variable required
    set lines [lmap line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        set line
    }]
    if {[catch {dict size [join $lines \n]}]} {
        error "undac: cell description $name is not a list of keys and values"
    }
    set description [join $lines \n]
    foreach key $required {
        if {![dict exists $description $key]} {
            error "undac: cell description $name lacks '$key'"
        }
    }
    dict set description name $name
    dict set cells $name $description
    return $name
}

# Loads cells/NAME.tcl once and returns the description, with the arcs
# that a request leaves out (leave) added to its withheld arcs.
proc ::undac::cell::get {name} {
    variable left
    set description [described $name]
    if {[dict exists $left $name]} {
        dict for {key reason} [dict get $left $name] {
            if {![dict exists $description withheld] || ![dict exists [dict get $description withheld] $key]} {
                dict set description withheld $key $reason
            }
        }
    }
    return $description
}

# Arcs KEYS of cell NAME that a request leaves out of its sessions and
# libraries besides those that its description withholds, each with
# REASON. An empty list leaves none out; a key that names no arc of the
# cell is an error.
proc ::undac::cell::leave {name keys reason} {
    variable left
    if {[string trim $reason] eq "" && [llength $keys]} {
        error "undac: arcs of $name are left out without a reason"
    }
    set described [lmap arc [dict get [described $name] arcs] {::undac::characterise::arc_key $arc}]
    set entries [dict create]
    foreach key $keys {
        if {$key ni $described} {
            error "undac: $name has no arc '[join $key]' to leave out"
        }
        dict set entries $key $reason
    }
    dict set left $name $entries
    return [dict keys $entries]
}

# The arcs that a request leaves out of NAME, as {key reason ...}.
proc ::undac::cell::left {name} {
    variable left
    return [expr {[dict exists $left $name] ? [dict get $left $name] : {}}]
}

# The description as cells/NAME.tcl gives it, loaded once.
proc ::undac::cell::described {name} {
    variable cells
    if {![dict exists $cells $name]} {
        set path [file join $::undac::root cells $name.tcl]
        if {![file exists $path]} {
            error "undac: no cell description for '$name' ($path)"
        }
        namespace eval ::undac::cell [list source $path]
        if {![dict exists $cells $name]} {
            error "undac: $path does not define cell '$name'"
        }
        if {[catch {confirm $name} message]} {
            dict unset cells $name
            error $message
        }
    }
    return [dict get $cells $name]
}

# A described cell must be one of the kit's, with the same ports in its
# netlist and a cell group in the Liberty of the typical corner.
proc ::undac::cell::confirm {name} {
    variable cells
    set description [dict get $cells $name]

    # A fault of the kit is raised alone, because inside the message of
    # the description it reads as a fault of the description.
    foreach {what path} [list netlist [::undac::kit::spice_path] \
                             Liberty [::undac::kit::liberty_path typ_1p20V_25C]] {
        if {![file isfile $path]} {
            error "undac: the kit $what $path is missing"
        }
    }

    if {[catch {::undac::kit::subckt $name} subckt]} {
        error "undac: cell description $name names no cell of the kit netlist: $subckt"
    }
    if {[dict get $subckt ports] ne [dict get $description ports]} {
        error "undac: cell description $name gives ports '[dict get $description ports]',\
               the kit netlist '[dict get $subckt ports]'"
    }
    if {[catch {::undac::kit::cell_in_liberty $name typ_1p20V_25C} message]} {
        error "undac: cell description $name names no cell of the kit Liberty: $message"
    }
    return $name
}

proc ::undac::cell::names {} {
    set names {}
    foreach path [lsort [glob -nocomplain [file join $::undac::root cells *.tcl]]] {
        lappend names [file rootname [file tail $path]]
    }
    return $names
}

# Described cells that have arcs, so that sessions can characterise them.
proc ::undac::cell::characterised {} {
    set names {}
    foreach name [names] {
        if {[llength [dict get [get $name] arcs]]} {
            lappend names $name
        }
    }
    return $names
}
