# ------------------------------------------------------------------
# duty_report.tcl : stress duty report of the described cells
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

namespace eval ::duty_report {
    variable fields  {name gate W L duty dvth sigma}
    variable numbers {W L duty dvth sigma}
}

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------
# One Markdown line of a pMOS row: name, gate net, W and L in um, duty,
# and the mean shift and its sigma in volts, printed in mV.
proc ::duty_report::row_line {row} {
    variable fields
    variable numbers
    if {[catch {dict size $row}]} {
        error "row '$row' is not a list of keys and values"
    }
    set name [expr {[dict exists $row name] ? [dict get $row name] : "without a name"}]
    foreach field $fields {
        if {![dict exists $row $field]} {
            error "row $name lacks '$field'"
        }
    }
    foreach field $numbers {
        set value [dict get $row $field]
        if {[catch {::undac::model::real $field $value}]} {
            error "row $name: $field '$value' is not a number"
        }
    }
    set duty [dict get $row duty]
    if {!($duty >= 0.0 && $duty <= 1.0)} {
        error "row $name: duty $duty is outside 0 to 1"
    }
    return [format "| %s | %s | %.2f | %.2f | %.3f | %.1f | %.2f |" $name [dict get $row gate] \
                [dict get $row W] [dict get $row L] $duty \
                [expr {[dict get $row dvth] * 1e3}] [expr {[dict get $row sigma] * 1e3}]]
}

proc ::duty_report::table {rows} {
    if {[llength $rows] == 0} {
        error "no pMOS rows"
    }
    set lines [list "| device | gate | W (um) | L (um) | duty | dVth (mV) | sigma (mV) |" \
                   "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines [row_line $row]
    }
    return $lines
}

# Stress rows of a cell with the gate net of each pMOS from the kit
# netlist.
proc ::duty_report::with_gates {cell rows} {
    set gates [dict create]
    foreach device [dict get [::undac::kit::subckt $cell] devices] {
        if {[dict get $device kind] eq "pmos"} {
            dict set gates [dict get $device name] [dict get $device gate]
        }
    }
    return [lmap row $rows {
        set name [dict get $row name]
        if {![dict exists $gates $name]} {
            error "$cell has no pMOS $name in the kit netlist"
        }
        dict set row gate [dict get $gates $name]
    }]
}

# Model parameter rows: symbol, unit, value and whether the value is the
# default, the example or set.
proc ::duty_report::parameter_lines {params} {
    set defaults [::undac::model::defaults]
    set example  [::undac::model::load_parameters $::undac::sta::example_file]
    set lines [list "| symbol | unit | value | meaning | status |" "|---|---|---|---|---|"]
    foreach {symbol unit meaning} $::undac::sta::parameter_table {
        set value [dict get $params $symbol]
        if {[dict exists $defaults $symbol]} {
            set status [expr {$value == [dict get $defaults $symbol] ? "default" : "set"}]
        } else {
            set status [expr {$value == [dict get $example $symbol] ? "example" : "set"}]
        }
        lappend lines "| $symbol | $unit | $value | $meaning | $status |"
    }
    return $lines
}

# The tests read the procedures above and stop here.
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

# ------------------------------------------------------------------
# Options
# ------------------------------------------------------------------
set option [::undac::script_options $argv {
    {corner    typ_1p20V_25C "corner"}
    {condition aged10y       "aged condition"}
    {root      build         "build folder"}
    {out       ""            "report file, reports/duty_CORNER.md when not given"}
    {run       ""            "command named as the run, this command line when not given"}
} scripts/duty_report.tcl]
if {[dict get $option run] eq ""} {
    dict set option run [join [list tclsh scripts/duty_report.tcl {*}$argv]]
}

proc fail {message} {
    puts stderr "duty_report: $message"
    exit 2
}

set corner [dict get $option corner]
set label  [dict get $option condition]
set root   [dict get $option root]
set out    [dict get $option out]
if {$out eq ""} {
    set out [file join reports duty_$corner.md]
}

# ------------------------------------------------------------------
# Checks before any simulation
# ------------------------------------------------------------------
if {[catch {::undac::corner $corner} message]} {
    fail [regsub {^undac: } $message {}]
}
if {$label eq "fresh"} {
    fail "condition fresh has no stress (give agedNy)"
}
set cells [::undac::cell::names]
if {[llength $cells] == 0} {
    fail "no cell description under [file join $::undac::root cells]"
}
set specs [dict create]
foreach cell $cells {
    if {[catch {
        ::undac::kit::subckt $cell
        ::undac::duty::states $cell
        dict set specs $cell [::undac::flow::condition $cell $corner $label]
    } message]} {
        fail [regsub {^undac: } $message {}]
    }
}

if {[catch {::undac::report::source_state [list [string map [list $::undac::root/ {}] [file normalize $out]]]} source]} {
    fail [regsub {^undac: } $source {}]
}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

# ------------------------------------------------------------------
# State walks and shifts
# ------------------------------------------------------------------
set tables [dict create]
foreach cell $cells {
    set started [clock milliseconds]
    if {[catch {
        lassign [::undac::flow::stress_rows $cell $corner $label $root] spec rows
        dict set tables $cell [::duty_report::table [::duty_report::with_gates $cell $rows]]
    } message]} {
        puts stderr "duty_report: stress of $cell at $corner $label FAILED: [regsub {^undac: } $message {}]"
        exit 1
    }
    puts [format "%s: %d pMOS, %.1f s" $cell [llength $rows] \
              [expr {([clock milliseconds] - $started) / 1e3}]]
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
set first   [dict get $specs [lindex $cells 0]]
set mission [dict get $first mission]
set params  [dict get $first parameters]
set values  [::undac::corner $corner]
set walks   [file join $root run duty $corner $label CELL]

set lines [list "# Stress duty of the described cells, $corner $label" "" \
    "Written by scripts/duty_report.tcl. Run: `[dict get $option run]` on $date, $source." "" \
    "A pMOS is under stress while its higher channel terminal is more than VDD/2 above its gate.\
     Its duty is the probability of that condition over the input and stored states of the cell,\
     whose node levels come from one ngspice state walk per cell (state_walk.sp and\
     state_walk_nodes.txt in $walks). The mean threshold shift and its sigma follow from the duty\
     by the equations (M1) to (M7) of the device model, which `report_nbti_model` prints." ""]

lappend lines "## 1. Condition" "" "The corner and mission of the run are given below." "" \
    "| quantity | value |" "|---|---|" \
    "| corner | $corner ([format %.2f [dict get $values vdd]] V, [dict get $values temp] C) |" \
    "| condition | $label |" \
    "| mission | [::undac::flow::mission_text $mission] |" ""

if {[::undac::liberty::example_densities $params]} {
    set note "A and B are the package's example values (A [dict get $params A] um^-2,\
              B [dict get $params B] um^-2), which are illustrative and not fitted to SG13G2 silicon."
} else {
    set note "A and B are not the package's example values."
}
lappend lines "## 2. Model parameters" "" \
    "The model parameters in use are listed below. $note" "" \
    {*}[::duty_report::parameter_lines $params] ""

lappend lines "## 3. Probabilities" "" \
    "Each cell is walked at the default probabilities of its description, listed below\
     (the probability that each input is high)." "" \
    "| cell | probabilities |" "|---|---|"
foreach cell $cells {
    set probabilities [dict get $specs $cell probabilities]
    lappend lines "| $cell | [join [lmap {pin value} $probabilities {string cat $pin { } $value}] {, }] |"
}
lappend lines ""

set section 3
foreach cell $cells {
    incr section
    lappend lines "## $section. $cell" "" \
        "Every pMOS of $cell is listed below in the order of the kit netlist." "" \
        {*}[dict get $tables $cell] ""
}

file mkdir [file dirname $out]
::undac::bench::write_atomic $out "[join $lines \n]\n"
puts "wrote $out"
