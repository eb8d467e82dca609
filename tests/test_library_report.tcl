# ------------------------------------------------------------------
# test_library_report.tcl : figures of the library report
# ------------------------------------------------------------------
namespace eval ::test_library_report {
    namespace import ::harness::test
    variable folder [file join $::undac::root build test library_report]
    file delete -force $folder
    file mkdir $folder

    # reference CSV of {cell table own kit} rows
    proc csv {rows} {
        set lines [list cell,arc,timing_type,table,index,own_ps,kit_ps]
        foreach row $rows {
            lassign $row cell table own kit
            lappend lines "$cell,CLK-Q,rising_edge,$table,0 1,$own,$kit"
        }
        return "[join $lines \n]\n"
    }
    proc cell_median {rows cell} {
        ::undac::report::cell_kit_median [csv $rows] $cell test.csv
    }

    proc item {name table low high} {
        return [dict create name $name status pass table_ps $table ngspice_ps [list $low $high]]
    }
    proc report {items {median 3.0}} {
        return [dict create verdict PASS figures [list kit_median_error_typ_plain_pct $median] \
                    checks [dict create arcs [dict create items $items]]]
    }

    proc write {name text} {
        variable folder
        set path [file join $folder $name]
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        return $path
    }
    proc unit {folder name runs seconds} {
        ::undac::characterise::save_unit [file join $folder $name.tcl] \
            [dict create name $name inputs {} result {} runs $runs seconds $seconds]
    }
}

namespace eval ::test_library_report {

# ------------------------------------------------------------------
# Kit median of a cell
# ------------------------------------------------------------------

# errors of 1 %, 3 % and 2 %, then 5 % as a fourth row
variable odd  {{a cell_rise 101 100} {a fall_transition 194 200} {a cell_fall 51 50}}
variable even [concat $odd {{a rise_transition 10.5 10}}]
test median_odd      {cell_median $odd a} -within {2.0 1e-9}
test median_even     {cell_median $even a} -within {2.5 1e-9}
test median_per_cell {cell_median [concat $odd {{b cell_rise 150 100}}] a} -within {2.0 1e-9}
test median_constraints_ignored {
    cell_median [concat $odd {{a rise_constraint 100 200} {a fall_constraint 300 200}}] a
} -within {2.0 1e-9}
test median_quoted_arc {
    ::undac::report::cell_kit_median \
        "cell,arc,timing_type,table,index,own_ps,kit_ps\na,\"CLK,Q\",rising_edge,cell_rise,0 0,102,100\n" a x.csv
} -within {2.0 1e-9}
test median_crlf {
    ::undac::report::cell_kit_median [string map [list \n \r\n] [csv $odd]] a x.csv
} -within {2.0 1e-9}

# missing and garbled text
test median_no_rows {cell_median $odd b} -error {*test.csv has no delay or slew row of b}
test median_unknown_table {cell_median {{a hold_rising 1 2}} a} -error {*line 2 has the unknown table 'hold_rising'}
test median_constraint_cell {cell_median {{b rise_constraint 1 2}} b} -error {*no delay or slew row of b}
test median_wrong_header {
    ::undac::report::cell_kit_median "cell,arc,table,own_ps,kit_ps\na,x,cell_rise,1,1\n" a bad.csv
} -error {*bad.csv has the header 'cell,arc,table,own_ps,kit_ps', not*}
test median_not_numeric {cell_median {{a cell_rise 101 100} {a cell_fall 5x1 50}} a} \
    -error {*test.csv line 3 has own_ps '5x1', not a number}
test median_kit_nan {cell_median {{a cell_rise 101 NaN}} a} -error {*line 2 has kit_ps 'NaN', not a number}
test median_short_line {
    ::undac::report::cell_kit_median "[csv $odd]a,CLK-Q,cell_rise,101\n" a short.csv
} -error {*short.csv line 5 has 4 fields, not 7*}
test median_empty {::undac::report::cell_kit_median "" a empty.csv} -error {*empty.csv is empty}
test median_of_nothing {::undac::report::median {}} -error {*median of no values}

# ------------------------------------------------------------------
# Kit median of the corner against sign-off's figure
# ------------------------------------------------------------------

# every row: 1, 2, 3 % of a and 4, 6 % of b, so a median of 3 %
variable corner [concat $odd {{b cell_rise 104 100} {b cell_fall 106 100}}]
proc check {median} {
    variable corner
    lindex [::undac::report::kit_median_check [csv $corner] [report {} $median] typ corner.csv] 0
}
test corner_median        {check 3.0} -within {3.0 1e-9}
test corner_inside_above  {check 3.049} -within {3.0 1e-9}
test corner_inside_below  {check 2.951} -within {3.0 1e-9}
test corner_past_above    {check 3.051} -error {*corner.csv is 3.0000 %, but sign-off reports*3.0510 %*at most 0.05*}
test corner_past_below    {check 2.949} -error {*0.0510 points apart*}
test corner_no_figure {
    ::undac::report::kit_median_check [csv $corner] {verdict PASS figures {} checks {}} typ corner.csv
} -error {*no figure kit_median_error_typ_plain_pct}
test corner_figure_garbled {check 3%} -error {*kit_median_error_typ_plain_pct '3%' is not a number}
test corner_no_rows {
    ::undac::report::kit_median_check [csv {{a rise_constraint 1 2}}] [report {}] typ corner.csv
} -error {*corner.csv has no delay or slew row}

# ------------------------------------------------------------------
# Worst arc of each cell and corner
# ------------------------------------------------------------------
variable small [item a/typ/delay/CLK-Q/rise 201 200 200]
variable large [item a/typ/delay/CLK-Q/fall 215 200 200]
variable other [item b/typ/slew/CLK-Q/rise 260 200 210]
variable aged  [item a/typ_aged10y/delay/CLK-Q/rise 230 200 200]
test worst_first_order {
    dict get [::undac::report::cell_worst_arcs [report [list $small $large $other]]] a typ name
} a/typ/delay/CLK-Q/fall
test worst_second_order {
    dict get [::undac::report::cell_worst_arcs [report [list $other $large $small]]] a typ name
} a/typ/delay/CLK-Q/fall
test worst_figures {
    set worst [dict get [::undac::report::cell_worst_arcs [report [list $small $large]]] a typ]
    list [dict get $worst ps] [dict get $worst pct]
} {15 7.5}
test worst_other_cell {
    dict get [::undac::report::cell_worst_arcs [report [list $small $large $other]]] b typ name
} b/typ/slew/CLK-Q/rise
test worst_per_corner {
    set worst [::undac::report::cell_worst_arcs [report [list $aged $small $large]]]
    list [dict keys $worst] [dict keys [dict get $worst a]] [dict get $worst a typ_aged10y name] \
        [dict get $worst a typ name]
} {a {typ_aged10y typ} a/typ_aged10y/delay/CLK-Q/rise a/typ/delay/CLK-Q/fall}
test worst_skips_constraints {
    dict keys [::undac::report::cell_worst_arcs [report [list $small {name c/typ/setup/D-CLK status pass}]]]
} a
test worst_no_arcs  {::undac::report::cell_worst_arcs {verdict PASS checks {}}} -error {*no arcs items}
test worst_no_items {::undac::report::cell_worst_arcs [report {}]} -error {*no delay or slew items}
test worst_no_name  {::undac::report::cell_worst_arcs [report [list {table_ps 1}]]} -error {*lacks 'name'*}
test worst_bad_name {
    ::undac::report::cell_worst_arcs [report [list [item a/typ 1 1 1]]]
} -error {*'a/typ' is not CELL/CORNER/KIND/ARC}

# ------------------------------------------------------------------
# Units of a run folder
# ------------------------------------------------------------------
variable two [file join $folder two units]
unit $two clocked_Q 7 12.5
unit $two setup_D 5 30
write two/units/stray.tcl.partial "half a unit"
test units_summed {::undac::report::unit_totals $two} {units 2 runs 12 seconds 42.5}

file mkdir [file join $folder none units]
test units_none {::undac::report::unit_totals [file join $folder none units]} \
    -error {*unit folder */none/units holds no stored units}
test units_missing {::undac::report::unit_totals [file join $folder absent units]} \
    -error {*unit folder */absent/units is missing}
unit [file join $folder count units] clocked_Q 7x 1
test units_bad_count {::undac::report::unit_totals [file join $folder count units]} \
    -error {*stored unit */count/units/clocked_Q.tcl has runs '7x', not a count}
unit [file join $folder time units] clocked_Q 7 -1
test units_bad_time {::undac::report::unit_totals [file join $folder time units]} \
    -error {*stored unit */time/units/clocked_Q.tcl has seconds '-1', not a time}
write garbled/units/clocked_Q.tcl "name clocked_Q runs \{7"
test units_garbled {::undac::report::unit_totals [file join $folder garbled units]} \
    -error {*stored unit */garbled/units/clocked_Q.tcl is garbled}

# ------------------------------------------------------------------
# Sign-off report and results files
# ------------------------------------------------------------------
variable good [write good.json {{"verdict": "PASS", "figures": {"kit_median_error_typ_plain_pct": 3.0}, "checks": {"arcs": {"items": []}}}}]
test json_read {dict get [::undac::report::read_signoff $good] verdict} PASS
test json_no_checks {
    ::undac::report::read_signoff [write no_checks.json {{"verdict": "PASS", "figures": {}}}]
} -error {*no_checks.json has no 'checks'}
test json_garbled {::undac::report::read_signoff [write garbled.json {{"verdict": "PASS", }}]} \
    -error {*garbled.json is garbled}
test json_missing {::undac::report::read_signoff [file join $folder absent.json]} -error {*absent.json is missing}

variable results [write results.tcl ""]
file mtime $good 1000000
file mtime $results 1000100
test report_older {::undac::report::check_newer $good [list $results]} \
    -error {*good.json is older than results file */results.tcl}
file mtime $results 999900
test report_newer {::undac::report::check_newer $good [list $results]} {}

proc aged_results {args} {
    set meta [dict create cell a corner typ condition aged10y \
                  spec {label aged10y mission {years 10 vdd 1.2 temp 125} parameters {A 800 B 300}}]
    return [dict create meta [dict merge $meta $args]]
}
test spec_aged {
    dict get [::undac::report::results_spec [aged_results] r.tcl a typ aged10y] mission years
} 10
test spec_fresh {
    ::undac::report::results_spec [aged_results condition fresh spec {label fresh}] r.tcl a typ fresh
} {label fresh}
test spec_other_cell {::undac::report::results_spec [aged_results cell b] r.tcl a typ aged10y} \
    -error {*r.tcl was made for cell 'b', not 'a'}
test spec_other_condition {::undac::report::results_spec [aged_results] r.tcl a typ fresh} \
    -error {*r.tcl was made for condition 'aged10y', not 'fresh'}
test spec_no_mission {
    ::undac::report::results_spec [aged_results spec {label aged10y parameters {A 800 B 300}}] r.tcl a typ aged10y
} -error {*r.tcl has no readable 'mission'*}
test spec_no_parameter {
    ::undac::report::results_spec [aged_results spec {label aged10y mission {years 10 vdd 1.2 temp 125}
        parameters {A 800}}] r.tcl a typ aged10y
} -error {*r.tcl has no model parameter B}
test spec_no_meta {::undac::report::results_spec {delay {}} r.tcl a typ aged10y} -error {*r.tcl has no readable meta}
test results_missing {
    ::undac::characterise::load_results [file join $folder absent.tcl]
} -error {*results file */absent.tcl is missing}
}

# ------------------------------------------------------------------
# Whole script on made-up inputs
# ------------------------------------------------------------------
namespace eval ::test_library_report {
    variable demo [file join $folder demo]
    variable cell sg13g2_dfrbp_1
    variable view typ_1p20V_25C

    proc demo_inputs {median} {
        variable demo
        variable cell
        variable view
        foreach condition {fresh aged10y} {
            set meta [dict create cell $cell corner $view condition $condition \
                          spec [::undac::flow::condition $cell $view $condition]]
            set path [::undac::characterise::results_path [file join $demo root] $view $condition $cell]
            ::undac::characterise::save_results $path $meta {delay {} constraint {} capacitance {} passive {} leakage {}}
            file mtime $path [expr {[clock seconds] - 10}]
            # every unit that the description plans, 600 runs and 20 min in
            # all; among the constraint units the greater comes second once
            # (hold after setup) and first once (recovery before removal)
            set units [file join $demo root run [::undac::flow::view $view $condition] $cell units]
            set runs {{D CLK setup_rising} 40 {D CLK hold_rising} 60
                      {RESET_B CLK recovery_rising} 70 {RESET_B CLK removal_rising} 30}
            foreach planned [::undac::characterise::units [::undac::cell::get $cell]] {
                set name [dict get $planned name]
                set count [expr {[dict exists $runs $name] ? [dict get $runs $name] : 50}]
                ::undac::characterise::save_unit [::undac::characterise::unit_path $units $planned] \
                    [dict create name $name inputs {} result {} runs $count seconds 100]
            }
            # the off-grid check's figures, as scripts/offgrid.tcl writes them
            ::undac::characterise::write_dict \
                [file join $demo root offgrid [::undac::flow::view $view $condition] $cell summary.tcl] "summary" \
                [dict create checked 270 full 60 misses 0 runs 900 minutes 7.5 \
                     worst {{D CLK hold_rising} fall_constraint -1.88 2.0}]
        }
        set rows [list [list $cell cell_rise 101 100] [list $cell cell_fall 103 100] [list $cell rise_constraint 5 10]]
        write demo/signoff/models/reference.$view.csv [csv $rows]
        set items [list [item $cell/$view/delay/CLK-Q/rise 205 200 200] \
                       [item $cell/${view}_aged10y/slew/CLK-Q/fall 40 30 35]]
        write demo/signoff/report.json [format {{"verdict": "PASS", "figures": {"kit_median_error_%s_plain_pct": %s},
            "checks": {"arcs": {"items": [%s]}}}} $view $median [join [lmap item $items {
                format {{"name": "%s", "table_ps": %s, "ngspice_ps": [%s]}} [dict get $item name] \
                    [dict get $item table_ps] [join [dict get $item ngspice_ps] ,]
            }] ,]]
    }
    proc demo_run {} {
        variable demo
        variable cell
        exec [info nameofexecutable] [file join $::undac::root scripts library_report.tcl] \
            -cells $cell -root [file join $demo root] -signoff [file join $demo signoff] \
            -out [file join $demo library.md] -run "made-up inputs of the tests" 2>@1
    }

    demo_inputs 2.0
    test script_writes {
        demo_run
        set handle [open [file join $demo library.md]]
        set text [read $handle]
        close $handle
        list [string match "# Library undac_typ_1p20V_25C, fresh and aged10y*" $text] \
            [regexp {\| sg13g2_dfrbp_1 \| fresh \| 2.00 % \| \+5.00 ps \(\+2.50 %\) \| delay/CLK-Q/rise \| 600 \| 20.0 \| PASS \|} $text] \
            [regexp {\| sg13g2_dfrbp_1 \| aged10y \| not compared \| \+5.00 ps \(\+14.29 %\) \| slew/CLK-Q/fall \| 600 \| 20.0 \| PASS \|} $text]
    } {1 1 1}
    test script_runs_by_kind {
        set handle [open [file join $demo library.md]]
        set text [read $handle]
        close $handle
        regexp {\| sg13g2_dfrbp_1 \| fresh \| 200 runs, 6.7 min \| 200 runs, 6.7 min \| 100 runs, 3.3 min \| 100 runs, 3.3 min \| RESET_B CLK recovery_rising \(70 runs\) \|} $text
    } 1
    test script_offgrid_figures {
        set handle [open [file join $demo library.md]]
        set text [read $handle]
        close $handle
        regexp {\| sg13g2_dfrbp_1 \| aged10y \| 270 \| 60 \| 0 \| -1.88 ps against 2.00 ps \| D CLK hold_rising fall_constraint \| 900 \| 7.5 \|} $text
    } 1
    test script_offgrid_missing {
        set path [file join $demo root offgrid typ_1p20V_25C_aged10y sg13g2_dfrbp_1 summary.tcl]
        file rename $path $path.keep
        set code [catch {demo_run} message]
        file rename $path.keep $path
        list $code [string match "*off-grid summary $path is missing, made by `make library CORNER=typ_1p20V_25C`*" $message]
    } {1 1}
    test script_unit_missing {
        set path [file join $demo root run typ_1p20V_25C sg13g2_dfrbp_1 units passive.tcl]
        file rename $path $path.keep
        set code [catch {demo_run} message]
        file rename $path.keep $path
        list $code [string match "*unit 'passive' of sg13g2_dfrbp_1 is not stored in*" $message]
    } {1 1}

    file delete [file join $demo library.md]
    demo_inputs 2.06
    test script_median_apart {demo_run} -error {*library report FAILED: the kit median of*0.0600 points apart*}
    test script_no_file {file exists [file join $demo library.md]} 0
}
