# ------------------------------------------------------------------
# netlist.tcl : fresh and aged cell subcircuits
# ------------------------------------------------------------------
namespace eval ::undac::netlist {
    variable rule "* [string repeat - 66]"
}

# Returns the checked shifts in device order as {device volts ...}.
proc ::undac::netlist::check_shifts {subckt shifts} {
    set cell [dict get $subckt name]
    if {[catch {dict size $shifts} size] || 2 * $size != [llength $shifts]} {
        error "undac: shifts for $cell are not a device-to-volts dict with one entry per device: '$shifts'"
    }
    set kinds [dict create]
    foreach device [dict get $subckt devices] {
        dict set kinds [dict get $device name] [dict get $device kind]
    }
    dict for {name value} $shifts {
        if {![dict exists $kinds $name]} {
            error "undac: shift names device $name, which $cell does not contain"
        }
        if {[dict get $kinds $name] ne "pmos"} {
            error "undac: shift on $name of $cell, a [dict get $kinds $name] device; only pMOS devices take a shift"
        }
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
            error "undac: shift of $name in $cell is '$value', not a number of volts"
        }
    }
    set ordered {}
    foreach device [dict get $subckt devices] {
        set name [dict get $device name]
        if {[dict exists $shifts $name]} {
            lappend ordered $name [expr {double([dict get $shifts $name])}]
        }
    }
    return $ordered
}

proc ::undac::netlist::nets {subckt} {
    set nets [dict get $subckt ports]
    foreach device [dict get $subckt devices] {
        if {[dict exists $device nodes]} {
            lappend nets {*}[dict get $device nodes]
        }
    }
    return [lsort -unique $nets]
}

proc ::undac::netlist::volts {value} {
    return [format %.12g $value]
}

# ------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------
proc ::undac::netlist::text {cell {shifts {}} {comment_lines {}}} {
    return [subckt_text [::undac::kit::subckt $cell] $shifts $comment_lines]
}

proc ::undac::netlist::subckt_text {subckt shifts comment_lines} {
    variable rule
    set cell    [dict get $subckt name]
    set ordered [check_shifts $subckt $shifts]
    set nets    [nets $subckt]
    set names   [lmap device [dict get $subckt devices] {dict get $device name}]

    # header block
    set lines [list $rule "* $cell : written by the undac netlist writer" $rule]
    lappend lines "* cell       $cell"
    lappend lines "* read from  [dict get $subckt path]"
    foreach comment $comment_lines {
        foreach part [split $comment \n] {
            lappend lines [string trimright "* $part"]
        }
    }
    if {[llength $ordered] == 0} {
        lappend lines "* shifts     none (fresh)"
    } else {
        lappend lines "* shifts     [expr {[llength $ordered] / 2}] pMOS" "*"
        lappend lines [format "* %-10s %14s %14s" device "shift (V)" "shift (mV)"]
        foreach {name value} $ordered {
            lappend lines [format "* %-10s %14s %14s" $name [volts $value] [volts [expr {$value * 1e3}]]]
        }
        lappend lines "*" \
            "* Each VAGE source is placed from the device gate (positive) to the" \
            "* gate net, so the device gate sits the shift above the net. A pMOS" \
            "* then needs that much more gate drive, so its |Vth| grows by the shift."
    }
    lappend lines $rule ""

    # subcircuit
    lappend lines [dict get $subckt header]
    foreach device [dict get $subckt devices] {
        set name [dict get $device name]
        if {![dict exists $device model]} {
            lappend lines [dict get $device line]
            continue
        }
        if {![dict exists $ordered $name]} {
            lappend lines [dict get $device line] [device_comment $device $cell]
            continue
        }

        set gate [dict get $device gate]
        set node ${name}_gate
        if {$node in $nets} {
            error "undac: node $node for the shift of $name clashes with a net of $cell"
        }
        if {"VAGE_$name" in $names} {
            error "undac: source VAGE_$name for the shift of $name clashes with a device of $cell"
        }
        set words [regexp -inline -all {\S+} [string map {"\n+" " "} [dict get $device line]]]
        lset words 2 $node
        lappend lines [join $words " "] [device_comment $device $cell]
        lappend lines "VAGE_$name $node $gate DC [volts [dict get $ordered $name]]"
    }
    lappend lines .ends ""
    return [join $lines \n]
}

# OpenSTA's write_path_spice reads the last word of the line after an X
# line as a subcircuit that must be defined in the same file (error
# 1605). The comment names the device subcircuit and ends with this
# cell's own name, which that file defines.
proc ::undac::netlist::device_comment {device cell} {
    return "* [dict get $device model] in $cell"
}

proc ::undac::netlist::write {cell path {shifts {}} {comment_lines {}}} {
    set text [text $cell $shifts $comment_lines]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
