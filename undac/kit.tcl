# ------------------------------------------------------------------
# kit.tcl : readers for the SG13G2 kit files
# ------------------------------------------------------------------
namespace eval ::undac::kit {
    variable library sg13g2_stdcell

    # simple header attributes, read as numbers
    variable header_numbers {
        input_threshold_pct_rise      input_threshold_pct_fall
        output_threshold_pct_rise     output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
        nom_process nom_temperature nom_voltage
        default_max_transition default_max_capacitance
    }

    # simple header attributes, read as {value unit}
    variable header_units {
        time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit
    }
}

# ------------------------------------------------------------------
# Kit paths
# ------------------------------------------------------------------
proc ::undac::kit::liberty_path {corner} {
    variable library
    ::undac::corner $corner
    return [file join [::undac::kit_root] libs.ref $library lib ${library}_$corner.lib]
}

proc ::undac::kit::lef_path {} {
    variable library
    return [file join [::undac::kit_root] libs.ref $library lef $library.lef]
}

proc ::undac::kit::spice_path {} {
    variable library
    return [file join [::undac::kit_root] libs.ref $library spice $library.spice]
}

proc ::undac::kit::model_path {name} {
    return [file join [::undac::kit_root] libs.tech ngspice models $name]
}

proc ::undac::kit::read_text {path what} {
    if {![file isfile $path]} {
        error "undac: $what file $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::undac::kit::check_name {kind name} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "undac: $kind name '$name' is not a plain cell name"
    }
}

# Liberty comments are removed with their newlines kept, so line
# numbers still match the file.
proc ::undac::kit::strip_comments {text path} {
    set result ""
    set start 0
    while {[set open [string first "/*" $text $start]] >= 0} {
        append result [string range $text $start [expr {$open - 1}]]
        set close [string first "*/" $text [expr {$open + 2}]]
        if {$close < 0} {
            set line [expr {[regexp -all {\n} [string range $text 0 $open]] + 1}]
            error "undac: $path line $line: comment is never closed"
        }
        set comment [string range $text $open [expr {$close + 1}]]
        append result [string repeat \n [regexp -all {\n} $comment]]
        set start [expr {$close + 2}]
    }
    append result [string range $text $start end]
    return $result
}

# ------------------------------------------------------------------
# Liberty header
# ------------------------------------------------------------------

# Returns the lines of PATH, comments blanked, up to and including the
# first cell line, so no table beyond the header is read.
proc ::undac::kit::header_lines {path} {
    if {![file isfile $path]} {
        error "undac: Liberty file $path not found"
    }
    set channel [open $path r]
    set lines {}
    set number 0
    set in_comment 0
    while {[gets $channel line] >= 0} {
        incr number
        set kept ""
        while {$line ne ""} {
            if {$in_comment} {
                set close [string first "*/" $line]
                if {$close < 0} {
                    break
                }
                set line [string range $line [expr {$close + 2}] end]
                set in_comment 0
            } else {
                set open [string first "/*" $line]
                if {$open < 0} {
                    append kept $line
                    break
                }
                append kept [string range $line 0 [expr {$open - 1}]]
                set line [string range $line [expr {$open + 2}] end]
                set in_comment 1
                set comment_line $number
            }
        }
        lappend lines $kept
        if {!$in_comment && [regexp {^\s*cell\s*\(} $kept]} {
            break
        }
    }
    close $channel
    if {$in_comment} {
        error "undac: $path line $comment_line: comment is never closed"
    }
    return $lines
}

proc ::undac::kit::header {corner {path ""}} {
    variable header_numbers
    variable header_units

    set condition [::undac::corner $corner]
    if {$path eq ""} {
        set path [liberty_path $corner]
    }
    set lines [header_lines $path]

    set attributes [dict create]
    set where      [dict create]
    set conditions [dict create]
    set stack {}
    set number 0
    set reached_cell 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # group open
        if {[regexp {^(\w+)\s*\(([^()]*)\)\s*\{$} $line -> group arguments]} {
            if {$group eq "cell"} {
                set reached_cell 1
                break
            }
            if {[llength $stack] == 0 && $group ne "library"} {
                error "undac: $path line $number: expected the library group, found '$line'"
            }
            set arguments [string trim [string trim $arguments] \"]
            lappend stack [list $group $arguments $number]
            if {$group eq "library"} {
                dict set attributes library $arguments
            } elseif {$group eq "operating_conditions" && [llength $stack] == 2} {
                dict set conditions $arguments [dict create name $arguments]
            }
            continue
        }

        # group close
        if {$line eq "\}"} {
            if {[llength $stack] == 0} {
                error "undac: $path line $number: unbalanced group, '\}' closes no group"
            }
            set stack [lrange $stack 0 end-1]
            continue
        }

        # simple attribute
        if {[regexp {^(\w+)\s*:(.*);$} $line -> name value]} {
            set value [string trim [string trim $value] \"]
            if {$value eq ""} {
                error "undac: $path line $number: attribute $name has no value"
            }
            if {[llength $stack] == 1} {
                dict set attributes $name $value
                dict set where $name $number
            } elseif {[llength $stack] == 2} {
                lassign [lindex $stack end] group arguments
                if {$group eq "operating_conditions"} {
                    dict set conditions $arguments $name $value
                    dict set where "$arguments.$name" $number
                }
            }
            continue
        }

        # complex attribute
        if {[regexp {^(\w+)\s*\(([^()]*)\)\s*;$} $line -> name value]} {
            if {[llength $stack] == 1} {
                dict set attributes $name [string trim $value]
                dict set where $name $number
            }
            continue
        }

        error "undac: $path line $number: garbled header line '$line'"
    }

    if {!$reached_cell} {
        if {[llength $stack] > 0} {
            lassign [lindex $stack end] group arguments opened
            error "undac: $path line $opened: unbalanced group, $group ($arguments) is never closed"
        }
        error "undac: $path: no cell group after the library header"
    }
    if {[llength $stack] != 1} {
        set opened [lindex $stack end 2]
        error "undac: $path line $number: unbalanced group, the first cell is not directly inside the library group (last open group at line $opened)"
    }

    # required attributes
    set header [dict create path $path library [dict get $attributes library]]
    foreach name [list delay_model {*}$header_units capacitive_load_unit \
                      {*}$header_numbers default_operating_conditions] {
        if {![dict exists $attributes $name]} {
            error "undac: $path: header lacks attribute $name"
        }
    }
    dict set header delay_model [dict get $attributes delay_model]

    foreach name $header_units {
        set value [dict get $attributes $name]
        if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)$} $value -> scale unit]
            || ![string is double -strict $scale]} {
            error "undac: $path line [dict get $where $name]: $name '$value' is not a number and unit"
        }
        dict set header $name [list $scale $unit]
    }
    set value [dict get $attributes capacitive_load_unit]
    set parts [split $value ,]
    if {[llength $parts] != 2 || ![string is double -strict [string trim [lindex $parts 0]]]} {
        error "undac: $path line [dict get $where capacitive_load_unit]: capacitive_load_unit ($value) is not (number, unit)"
    }
    dict set header capacitive_load_unit \
        [list [string trim [lindex $parts 0]] [string trim [lindex $parts 1] " \""]]

    foreach name $header_numbers {
        set value [dict get $attributes $name]
        if {![string is double -strict $value]} {
            error "undac: $path line [dict get $where $name]: $name '$value' is not a number"
        }
        dict set header $name $value
    }
    ::undac::check_temperature "nom_temperature of $path" [dict get $header nom_temperature]

    # operating conditions
    set chosen [dict get $attributes default_operating_conditions]
    if {![dict exists $conditions $chosen]} {
        error "undac: $path: operating_conditions ($chosen) named by default_operating_conditions is not in the header"
    }
    set group [dict get $conditions $chosen]
    foreach name {process temperature voltage} {
        if {![dict exists $group $name]} {
            error "undac: $path: operating_conditions ($chosen) lacks attribute $name"
        }
        if {![string is double -strict [dict get $group $name]]} {
            error "undac: $path line [dict get $where $chosen.$name]: operating_conditions $name '[dict get $group $name]' is not a number"
        }
    }
    dict set header operating_conditions $group

    # agreement with the corner
    set checks [list \
        nom_voltage                      [dict get $header nom_voltage]        vdd  V \
        nom_temperature                  [dict get $header nom_temperature]    temp C \
        "operating_conditions voltage"     [dict get $group voltage]           vdd  V \
        "operating_conditions temperature" [dict get $group temperature]       temp C]
    foreach {name value key unit} $checks {
        set expected [dict get $condition $key]
        if {abs($value - $expected) > 1e-9} {
            error "undac: $path: $name $value $unit does not match corner $corner ($expected $unit)"
        }
    }
    return $header
}

# ------------------------------------------------------------------
# Liberty cells and arcs
# ------------------------------------------------------------------

# Returns {text start line} for the cell group of CELL, where start is
# the index of the cell keyword and line its line number.
proc ::undac::kit::find_liberty_cell {cell path} {
    check_name cell $cell
    set text [strip_comments [read_text $path Liberty] $path]
    if {![regexp -indices -line "^\\s*cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text match]} {
        error "undac: cell $cell not found in Liberty file $path"
    }
    set start [lindex $match 0]
    set line [expr {[regexp -all {\n} [string range $text 0 $start]] + 1}]
    return [list $text $start $line]
}

proc ::undac::kit::cell_in_liberty {cell corner {path ""}} {
    if {$path eq ""} {
        set path [liberty_path $corner]
    }
    find_liberty_cell $cell $path
    return 1
}

proc ::undac::kit::liberty_arcs {cell corner {path ""}} {
    if {$path eq ""} {
        set path [liberty_path $corner]
    }
    lassign [find_liberty_cell $cell $path] text start first
    set lines [split [string range $text $start end] \n]

    # Only group structure and three timing attributes are read, and a
    # table line is skipped unless it holds a brace.
    set arcs {}
    set stack {}
    set number [expr {$first - 1}]
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[regexp {^(\w+)\s*\(([^()]*)\)\s*\{$} $line -> group arguments]} {
            lappend stack [dict create group $group arguments $arguments line $number]
            continue
        }
        if {$line eq "\}"} {
            if {[llength $stack] == 0} {
                error "undac: $path line $number: unbalanced group in cell $cell"
            }
            set closed [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            if {[dict get $closed group] eq "timing"} {
                lappend arcs {*}[timing_arcs $cell $path $stack $closed]
            }
            if {[llength $stack] == 0} {
                return [lsort -unique $arcs]
            }
            continue
        }
        if {[regexp {^(related_pin|timing_type|timing_sense|when)\s*:(.*);$} $line -> name value]} {
            set value [string trim $value]
            if {[llength $stack] > 0 && [dict get [lindex $stack end] group] eq "timing"} {
                set group [lindex $stack end]
                dict set group $name [string trim $value \"]
                lset stack end $group
            }
            continue
        }
        if {[string match "*\{*" $line] || [string match "*\}*" $line]} {
            error "undac: $path line $number: unparsed group line '$line' in cell $cell"
        }
    }
    error "undac: $path line $first: unbalanced group, cell $cell is never closed"
}

# Liberty gives combinational when a timing group has no timing_type.
proc ::undac::kit::timing_arcs {cell path stack timing} {
    set pins {}
    foreach group [lreverse $stack] {
        if {[dict get $group group] in {pin bus bundle}} {
            foreach name [split [dict get $group arguments] ,] {
                lappend pins [string trim $name " \""]
            }
            break
        }
    }
    if {[llength $pins] == 0} {
        error "undac: $path line [dict get $timing line]: timing group of cell $cell is not inside a pin group"
    }
    if {![dict exists $timing related_pin]} {
        error "undac: $path line [dict get $timing line]: timing group of cell $cell pin [join $pins ,] has no related_pin"
    }
    set type combinational
    if {[dict exists $timing timing_type]} {
        set type [dict get $timing timing_type]
    }
    set sense ""
    if {[dict exists $timing timing_sense]} {
        set sense [dict get $timing timing_sense]
    }
    set when ""
    if {[dict exists $timing when]} {
        set when [dict get $timing when]
    }
    set arcs {}
    foreach pin $pins {
        foreach related [dict get $timing related_pin] {
            lappend arcs [list $pin $related $type $sense $when]
        }
    }
    return $arcs
}

# ------------------------------------------------------------------
# Liberty cell attributes
# ------------------------------------------------------------------

# dont_use, dont_touch and cell_footprint of CELL as a dict of those that
# its cell group gives itself; attributes of groups inside it are not
# taken. A value that is not true or false, or a footprint that is not a
# plain name, is an error, as is one given twice.
proc ::undac::kit::cell_attributes {cell corner {path ""}} {
    if {$path eq ""} {
        set path [liberty_path $corner]
    }
    lassign [find_liberty_cell $cell $path] text start first
    set attributes [dict create]
    set depth 0
    set number [expr {$first - 1}]
    foreach line [split [string range $text $start end] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\w+\s*\([^()]*\)\s*\{$} $line]} {
            incr depth
            continue
        }
        if {$line eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return $attributes
            }
            continue
        }
        if {[string match "*\{*" $line] || [string match "*\}*" $line]} {
            error "undac: $path line $number: unparsed group line '$line' in cell $cell"
        }
        if {$depth != 1 || ![regexp {^(dont_use|dont_touch|cell_footprint)\M} $line -> name]} {
            continue
        }
        if {![regexp {^\w+\s*:(.*);$} $line -> value]} {
            error "undac: $path line $number: garbled $name line '$line' in cell $cell"
        }
        set value [string trim $value]
        if {$name eq "cell_footprint"} {
            if {![regexp {^("?)([A-Za-z0-9_]+)\1$} $value -> quote value]} {
                error "undac: $path line $number: cell $cell has cell_footprint '$value', not a plain name"
            }
        } elseif {$value ni {true false}} {
            error "undac: $path line $number: cell $cell has $name '$value', not true or false"
        }
        if {[dict exists $attributes $name]} {
            error "undac: $path line $number: cell $cell gives $name twice"
        }
        dict set attributes $name $value
    }
    error "undac: $path line $first: unbalanced group, cell $cell is never closed"
}

# ------------------------------------------------------------------
# LEF area
# ------------------------------------------------------------------
proc ::undac::kit::cell_area {cell {path ""}} {
    check_name cell $cell
    if {$path eq ""} {
        set path [lef_path]
    }
    set lines [split [read_text $path LEF] \n]
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            set opened $number
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq "END" && [lindex $words 1] eq $cell} {
            error "undac: $path line $opened: MACRO $cell has no SIZE"
        }
        if {[lindex $words 0] eq "SIZE"} {
            if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height]
                || ![string is double -strict $width] || ![string is double -strict $height]} {
                error "undac: $path line $number: garbled SIZE line '[string trim $line]'"
            }
            return [expr {$width * $height}]
        }
    }
    if {$inside} {
        error "undac: $path line $opened: MACRO $cell has no SIZE"
    }
    error "undac: cell $cell not found in LEF file $path"
}

# ------------------------------------------------------------------
# SPICE subcircuit
# ------------------------------------------------------------------

# SPICE length with a scale suffix, in um.
proc ::undac::kit::micrometres {value path number} {
    set scales {f {/ 1e9} p {/ 1e6} n {/ 1e3} u {* 1.0} m {* 1e3} {} {* 1e6}}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
              $value -> mantissa suffix]
        || ![dict exists $scales [string tolower $suffix]]} {
        error "undac: $path line $number: length '$value' is not a number with a scale suffix"
    }
    lassign [dict get $scales [string tolower $suffix]] operator factor
    return [expr "double($mantissa) $operator $factor"]
}

proc ::undac::kit::subckt {cell {path ""}} {
    check_name cell $cell
    if {$path eq ""} {
        set path [spice_path]
    }
    set lines [split [read_text $path SPICE] \n]

    # statements with continuation lines joined
    set statements {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            set last [lindex $statements end]
            lset statements end 0 "[lindex $last 0] [string range $line 1 end]"
            lset statements end 2 "[lindex $last 2]\n$line"
            continue
        }
        lappend statements [list $line $number $line]
    }

    set found 0
    foreach statement $statements {
        lassign $statement joined number original
        set words [regexp -inline -all {\S+} $joined]
        if {!$found} {
            if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
                set found 1
                set opened $number
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0 && ![string equal -nocase $word params:]} {
                        lappend ports $word
                    }
                }
                set devices {}
                set header $original
            }
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".ends"} {
            return [dict create name $cell ports $ports devices $devices \
                        path $path line $opened header $header]
        }
        if {$keyword eq ".subckt"} {
            break
        }
        if {$keyword eq "" || [string index $keyword 0] eq "*"} {
            continue
        }
        lappend devices [device $words $original $path $number]
    }
    if {$found} {
        error "undac: $path line $opened: subckt $cell has no .ends"
    }
    error "undac: cell $cell not found in SPICE file $path"
}

proc ::undac::kit::device {words original path number} {
    set name [lindex $words 0]
    set device [dict create name $name kind other line $original]
    if {[string toupper [string index $name 0]] ne "X"} {
        return $device
    }

    # X line: nodes, subcircuit, then name=value parameters
    set plain {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params] > 0} {
            error "undac: $path line $number: $name has '$word' after its parameters"
        } else {
            lappend plain $word
        }
    }
    if {[llength $plain] < 2} {
        error "undac: $path line $number: $name names no subcircuit"
    }
    set model [lindex $plain end]
    set nodes [lrange $plain 0 end-1]
    dict set device model $model
    dict set device nodes $nodes
    dict set device params $params
    foreach key {w l} {
        if {[dict exists $params $key]} {
            dict set device $key [micrometres [dict get $params $key] $path $number]
        }
    }

    if {[regexp {pmos$} $model]} {
        dict set device kind pmos
    } elseif {[regexp {nmos$} $model]} {
        dict set device kind nmos
    } else {
        return $device
    }
    if {[llength $nodes] != 4} {
        error "undac: $path line $number: MOS device $name has [llength $nodes] nodes, expected 4"
    }
    foreach key {drain gate source bulk} node $nodes {
        dict set device $key $node
    }
    foreach key {w l} {
        if {![dict exists $device $key]} {
            error "undac: $path line $number: MOS device $name has no $key"
        }
    }
    return $device
}

# ------------------------------------------------------------------
# pMOS oxide
# ------------------------------------------------------------------
proc ::undac::kit::pmos_oxide {corner {parm_path ""} {corner_path ""}} {
    set model [dict get [::undac::corner $corner] model]
    if {$parm_path eq ""} {
        set parm_path [model_path sg13g2_moslv_parm.lib]
    }
    if {$corner_path eq ""} {
        set corner_path [model_path cornerMOSlv.lib]
    }

    set card [model_card sg13g2_lv_pmos_psp $parm_path]
    set tox    [card_value $card toxo    $parm_path $model $corner_path]
    set epsrox [card_value $card epsroxo $parm_path $model $corner_path]
    return [dict create tox $tox epsrox $epsrox]
}

# Returns the .model statement of NAME with its continuation lines joined.
proc ::undac::kit::model_card {name path} {
    set card ""
    set inside 0
    foreach line [split [read_text $path "model parameter"] \n] {
        if {$inside} {
            if {[string index $line 0] eq "+"} {
                append card " " [string range $line 1 end]
                continue
            }
            return $card
        }
        if {[regexp -nocase "^\\s*\\.model\\s+$name\\s" $line]} {
            set inside 1
            set card $line
        }
    }
    if {$inside} {
        return $card
    }
    error "undac: model $name not found in $path"
}

# Card values are a number or number*name, with the name taken from
# the model corner section. Nothing else is evaluated.
proc ::undac::kit::card_value {card parameter path section corner_path} {
    if {![regexp -nocase "(?:^|\\s)$parameter\\s*=\\s*('\[^'\]*'|\\S+)" $card -> value]} {
        error "undac: parameter $parameter not found in the model card of $path"
    }
    set value [string trim $value ']
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {[regexp "^\\s*($number)\\s*\$" $value -> plain]} {
        return [expr {double($plain)}]
    }
    if {[regexp "^\\s*($number)\\s*\\*\\s*(\[A-Za-z_\]\\w*)\\s*\$" $value -> factor name]} {
        return [expr {double($factor) * [corner_parameter $name $section $corner_path]}]
    }
    error "undac: parameter $parameter in $path is '$value', not a number or number*name"
}

proc ::undac::kit::corner_parameter {name section path} {
    set inside 0
    set number 0
    foreach line [split [read_text $path "model corner"] \n] {
        incr number
        set words [regexp -inline -all {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".lib" && [lindex $words 1] eq $section} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$keyword eq ".endl"} {
            break
        }
        if {$keyword eq ".param"
            && [regexp "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "undac: $path line $number: $name = '$value' is not a number"
            }
            return [expr {double($value)}]
        }
    }
    if {!$inside} {
        error "undac: section .LIB $section not found in $path"
    }
    error "undac: parameter $name not found in section $section of $path"
}
