# ------------------------------------------------------------------
# test_duty_report.tcl : tables of the stress duty report
# ------------------------------------------------------------------
namespace eval ::test_duty_report {
    namespace import ::harness::test
    variable report [file join $::undac::root build test duty_report.md]
    file delete $report
    uplevel #0 [list source [file join $::undac::root scripts duty_report.tcl]]

    proc row {args} {
        return [dict merge {name XP1 gate D W 0.42 L 0.13 duty 0.8 dvth 0.0344 sigma 0.00241} $args]
    }
    proc without {field} {
        return [dict remove [row] $field]
    }
}

namespace eval ::test_duty_report {

# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------
test row_line {::duty_report::row_line [row]} {| XP1 | D | 0.42 | 0.13 | 0.800 | 34.4 | 2.41 |}
test row_millivolts {
    lrange [split [::duty_report::row_line [row dvth 0.0344 sigma 0.0051]] |] 6 7
} {{ 34.4 } { 5.10 }}
test row_order_kept {
    lmap line [lrange [::duty_report::table [list [row name XP12] [row name XP3]]] 2 end] {
        lindex [split $line |] 1
    }
} {{ XP12 } { XP3 }}
test table_header {
    lrange [::duty_report::table [list [row]]] 0 1
} {{| device | gate | W (um) | L (um) | duty | dVth (mV) | sigma (mV) |} |---|---|---|---|---|---|---|}
test table_empty {::duty_report::table {}} -error {no pMOS rows}

# duty limits
test duty_zero  {lindex [split [::duty_report::row_line [row duty 0]] |] 5} { 0.000 }
test duty_one   {lindex [split [::duty_report::row_line [row duty 1]] |] 5} { 1.000 }
test duty_above {::duty_report::row_line [row duty 1.001]} -error {row XP1: duty 1.001 is outside 0 to 1}
test duty_below {::duty_report::row_line [row duty -0.001]} -error {row XP1: duty -0.001 is outside 0 to 1}

# missing and garbled input
foreach field {name gate W L duty dvth sigma} {
    test missing_$field {::duty_report::row_line [without $field]} -error "row * lacks '$field'"
}
test missing_in_table {
    ::duty_report::table [list [row] [without sigma]]
} -error {row XP1 lacks 'sigma'}
test garbled_row     {::duty_report::row_line {name XP1 gate}} -error {row 'name XP1 gate' is not a list*}
test garbled_shift   {::duty_report::row_line [row dvth 34.4mV]} -error {row XP1: dvth '34.4mV' is not a number}
test garbled_width   {::duty_report::row_line [row W {}]} -error {row XP1: W '' is not a number}
test garbled_nan     {::duty_report::row_line [row sigma NaN]} -error {row XP1: sigma 'NaN' is not a number}

# ------------------------------------------------------------------
# Gates and parameters
# ------------------------------------------------------------------
test gates_from_kit {
    dict get [lindex [::duty_report::with_gates sg13g2_dfrbp_1 [list [row name XP0 gate {}]]] 0] gate
} RESET_B
test gates_unknown_device {
    ::duty_report::with_gates sg13g2_dfrbp_1 [list [row name XP99]]
} -error {sg13g2_dfrbp_1 has no pMOS XP99 in the kit netlist}
test parameters_example {
    set lines [::duty_report::parameter_lines [::undac::model::parameters {A 800 B 300}]]
    list [lindex $lines 2] [lindex $lines 10]
} {{| A | um^-2 | 800 | density of traps charged at the start of stress | example |}\
   {| Eg | eV | 1.12 | band gap | default |}}
test parameters_set {
    set lines [::duty_report::parameter_lines [::undac::model::parameters {A 600 B 300 Ea 0.12}]]
    list [lindex [split [lindex $lines 2] |] 5] [lindex [split [lindex $lines 8] |] 5]
} {{ set } { set }}

# ------------------------------------------------------------------
# Options
# ------------------------------------------------------------------
proc script {args} {
    set code [catch {exec tclsh [file join $::undac::root scripts duty_report.tcl] {*}$args \
                         -out $::test_duty_report::report} message]
    return [list $code [lindex [split $message \n] 0]]
}
test option_unknown   {script -nokit 1}            {1 {scripts/duty_report.tcl: unknown option '-nokit'}}
test option_corner    {script -corner nokit_1p20V_25C} \
    {1 {duty_report: unknown corner 'nokit_1p20V_25C' (known: typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C)}}
test option_fresh     {script -condition fresh}    {1 {duty_report: condition fresh has no stress (give agedNy)}}
test option_garbled   {script -condition Aged}     {1 {duty_report: unknown condition 'Aged' (fresh, agedNy, or a label of up to 32 lower-case letters, digits and underscores that starts with a letter)}}
test option_no_years  {script -condition hot}      {1 {duty_report: condition hot is no agedNy label, so its years must be set (set_nbti_mission -years)}}
test option_extra     {script extra}               {1 {scripts/duty_report.tcl: unexpected word 'extra'}}
test option_help      {
    set code [catch {exec tclsh [file join $::undac::root scripts duty_report.tcl] -help} message]
    list $code [lindex [split $message \n] 0]
} {0 {usage: tclsh scripts/duty_report.tcl ?options?}}
test option_no_report {file exists $report} 0

}
