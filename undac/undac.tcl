# ------------------------------------------------------------------
# undac.tcl : NBTI ageing of SG13G2 sequential cells
# ------------------------------------------------------------------
package require Tcl 8.6

namespace eval ::undac {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable version 0.1

    # ------------------------------------------------------------------
    # Shipped corners
    # ------------------------------------------------------------------
    # The domain is the nominal supply of a corner's supply domain, at
    # which an agedNy condition is stressed.
    variable corners {
        typ_1p20V_25C   {model mos_tt vdd 1.20 temp 25  domain 1.20}
        typ_1p50V_25C   {model mos_tt vdd 1.50 temp 25  domain 1.50}
        slow_1p08V_125C {model mos_ss vdd 1.08 temp 125 domain 1.20}
        slow_1p35V_125C {model mos_ss vdd 1.35 temp 125 domain 1.50}
        fast_1p32V_m40C {model mos_ff vdd 1.32 temp -40 domain 1.20}
        fast_1p65V_m40C {model mos_ff vdd 1.65 temp -40 domain 1.50}
    }

    variable temp_min -40.0
    variable temp_max 125.0
}

proc ::undac::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "undac: unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# An empty PDK_ROOT is refused rather than replaced, because ngspice's
# start-up file reads it too.
proc ::undac::kit_root {} {
    if {![info exists ::env(PDK_ROOT)]} {
        set pdk_root /opt/pdk
    } elseif {[string trim $::env(PDK_ROOT)] eq ""} {
        error "undac: PDK_ROOT is set but empty; set it to the folder that holds ihp-sg13g2, or unset it for /opt/pdk"
    } else {
        set pdk_root $::env(PDK_ROOT)
    }
    set kit [file join $pdk_root ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "undac: kit ihp-sg13g2 is not found under PDK_ROOT $pdk_root (no folder $kit)"
    }
    return $kit
}

proc ::undac::check_temperature {name value} {
    variable temp_min
    variable temp_max
    if {![string is double -strict $value]} {
        error "undac: $name '$value' is not a number"
    }
    if {$value < $temp_min || $value > $temp_max} {
        error "undac: $name $value C is outside $temp_min to $temp_max C"
    }
    return $value
}

# ------------------------------------------------------------------
# Script options
# ------------------------------------------------------------------

# Options of a command-line script. SPEC holds {name default help} rows,
# and every option takes a value that may not be empty. -help and -?
# raise the usage with the error code {UNDAC HELP}; an unknown option, a
# missing or empty value and a stray word raise an error that names it.
proc ::undac::options {arguments spec script} {
    set values [dict create]
    set lines [list "usage: tclsh $script ?options?"]
    foreach row $spec {
        lassign $row name default help
        dict set values $name $default
        lappend lines [format "  -%-12s %s (default: %s)" $name $help \
                           [expr {$default eq "" ? "none" : $default}]]
    }
    set usage [join $lines \n]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word in {-help -?}} {
            return -code error -errorcode {UNDAC HELP} $usage
        }
        set name [string range $word 1 end]
        if {[string index $word 0] ne "-" || ![dict exists $values $name]} {
            set what [expr {[string index $word 0] eq "-" ? "unknown option" : "unexpected word"}]
            return -code error -errorcode {UNDAC USAGE} "$script: $what '$word'\n$usage"
        }
        if {![llength $arguments]} {
            return -code error -errorcode {UNDAC USAGE} "$script: option $word needs a value\n$usage"
        }
        set arguments [lassign $arguments value]
        if {[string trim $value] eq ""} {
            return -code error -errorcode {UNDAC USAGE} "$script: option $word has an empty value\n$usage"
        }
        dict set values $name $value
    }
    return $values
}

# The same for a script's own argv: -help prints the usage and exits 0,
# a bad option prints what is wrong and exits 2.
proc ::undac::script_options {arguments spec script} {
    if {[catch {options $arguments $spec $script} values]} {
        if {$::errorCode eq {UNDAC HELP}} {
            puts $values
            exit 0
        }
        puts stderr $values
        exit 2
    }
    return $values
}

# ------------------------------------------------------------------
# Script inputs
# ------------------------------------------------------------------

# The command that makes the results of CELLS at CORNER and CONDITIONS
# under ROOT: make sample or make library where that target makes them,
# otherwise characterize_cells in sta.
proc ::undac::results_command {cells corner conditions root} {
    set build [expr {$root eq "build" ? "" : " BUILD=$root"}]
    set standard 1
    foreach condition $conditions {
        if {$condition ni {fresh aged10y}} {
            set standard 0
        }
    }
    foreach cell $cells {
        if {![file isfile [file join $::undac::root cells $cell.tcl]]} {
            set standard 0
        }
    }
    if {$standard && $cells eq "sg13g2_dfrbp_1" && $corner eq "typ_1p20V_25C"} {
        return "make sample$build"
    }
    if {$standard && [llength $cells] && [dict exists $::undac::corners $corner]} {
        return "make library CORNER=$corner$build"
    }
    return "characterize_cells -cells [list $cells] -corners [list $corner] -conditions [list $conditions]\
            -root [list $root] (in sta)"
}

# Raises an error naming WHAT at PATH and the COMMAND that makes it
# when PATH is no file (KIND file) or no folder (KIND folder).
proc ::undac::need {kind what path command} {
    set found [expr {$kind eq "folder" ? [file isdirectory $path] : [file isfile $path]}]
    if {!$found} {
        error "undac: $what $path is missing, made by `$command`"
    }
    return $path
}

# ------------------------------------------------------------------
# Modules
# ------------------------------------------------------------------
# The session's runs come as one file per kind of run (characterise.tcl
# holds what every kind shares, session.tcl the units and their store).
foreach module {kit model cell duty netlist spice digest bench study
                characterise session delay latch search constraint nonseq pulse passive leakage gate offgrid
                convergence
                flow montecarlo liberty replace mapping report sta usage} {
    set path [file join $::undac::root undac $module.tcl]
    if {![file exists $path]} {
        error "undac: module $module is missing ($path)"
    }
    source $path
}
unset module path

package provide undac $::undac::version
