# ------------------------------------------------------------------
# cell.tcl : cell descriptions
# ------------------------------------------------------------------
namespace eval ::undac::cell {
    variable cells [dict create]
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

# Loads cells/NAME.tcl once and returns the description.
proc ::undac::cell::get {name} {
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
    }
    return [dict get $cells $name]
}

proc ::undac::cell::names {} {
    set names {}
    foreach path [lsort [glob -nocomplain [file join $::undac::root cells *.tcl]]] {
        lappend names [file rootname [file tail $path]]
    }
    return $names
}
