# ------------------------------------------------------------------
# test_report.tcl : sign-off figures in the report
# ------------------------------------------------------------------
namespace eval ::test_report {
    namespace import ::harness::test

    proc item {name table low high} {
        return [dict create name $name status pass table_ps $table ngspice_ps [list $low $high]]
    }
    proc report {items} {
        return [dict create verdict PASS figures {kit_median_error_typ_1p20V_25C_plain_pct 6.5} \
                    checks [dict create arcs [dict create items $items]]]
    }

    # errors of single items
    proc item_error {item} {
        lindex [::undac::report::item_error $item] 0
    }
    test delay_slowest  {item_error [item c/k/delay/CLK-Q/rise 210 200 205]} -within {5.0 1e-9}
    test delay_pct      {lindex [::undac::report::item_error [item c/k/delay/CLK-Q/rise 210 200 205]] 1} \
        -within {2.439 0.001}
    test slew_inside    {item_error [item c/k/slew/CLK-Q/rise 30 25 35]} -within {0.0 1e-12}
    test slew_below     {item_error [item c/k/slew/CLK-Q/rise 20 25 35]} -within {-5.0 1e-9}
    test slew_above     {item_error [item c/k/slew/CLK-Q/rise 40 35 25]} -within {5.0 1e-9}
    test missing_range  {::undac::report::item_error {name c/k/delay/x table_ps 1}} -error {*lacks 'ngspice_ps'*}
    test garbled_range  {::undac::report::item_error {name c/k/delay/x table_ps 1 ngspice_ps {a b}}} \
        -error {*unreadable*}

    # the worst item, given in both orders
    set small [item cell/typ/delay/CLK-Q/rise 201 200 200]
    set large [item cell/typ/delay/CLK-Q/fall 215 200 200]
    test worst_first_order  {dict get [::undac::report::worst_arcs [report [list $small $large]]] typ name} \
        cell/typ/delay/CLK-Q/fall
    test worst_second_order {dict get [::undac::report::worst_arcs [report [list $large $small]]] typ name} \
        cell/typ/delay/CLK-Q/fall
    test worst_per_corner {
        dict keys [::undac::report::worst_arcs [report [list $small [item cell/aged/slew/CLK-Q/rise 20 21 22]]]]
    } {typ aged}
    test worst_none {::undac::report::worst_arcs [report {}]} -error {*no delay or slew items*}
    test worst_no_arcs {::undac::report::worst_arcs {verdict PASS}} -error {*no arcs items*}
    test bad_name {::undac::report::worst_arcs [report [list [item bad 1 1 1]]]} -error {*not CELL/CORNER/KIND/ARC*}

    # lines
    test lines_median {
        string match "*kit median error, typ_1p20V_25C (plain netlist) | 6.5 %*" \
            [join [::undac::report::signoff_lines [report [list $small]]] \n]
    } 1
    test lines_no_median {
        ::undac::report::signoff_lines [dict create verdict PASS figures {} checks {}]
    } -error {*no kit median*}
    test lines_no_verdict {::undac::report::signoff_lines {figures {} checks {}}} -error {*no 'verdict'*}
}

namespace eval ::test_report {
    test pending_rows {::undac::report::pending_rows "# head\n\nplan:cell:x  not built yet\n"} \
        {plan:cell:x {not built yet}}
    test pending_garbled {::undac::report::pending_rows "plan:cell:x\n"} -error {*line 1 has a key and no reason*}
    test accuracy_reference {::undac::report::accuracy_rows {undac:reference:typ/plain why}} undac:reference:typ/plain
    test accuracy_arcs      {::undac::report::accuracy_rows {undac:arcs why}} undac:arcs
    test accuracy_spec      {::undac::report::accuracy_rows {undac:spec:timed_paths why}} undac:spec:timed_paths
    test accuracy_other_spec {::undac::report::accuracy_rows {undac:spec:area why}} {}
    test accuracy_monte_carlo {
        ::undac::report::accuracy_rows {undac:spec:monte_carlo_fresh_sigma why}
    } undac:spec:monte_carlo_fresh_sigma
    test accuracy_spec_blanket   {::undac::report::accuracy_rows {undac:spec why}} undac:spec
    test accuracy_spec_wildcard  {::undac::report::accuracy_rows {undac:spec:monte* why}} undac:spec:monte*
    test accuracy_every_check    {::undac::report::accuracy_rows {undac:* why}} undac:*
    test accuracy_plan      {::undac::report::accuracy_rows {plan:check:path_crosscheck why}} {}
    test accuracy_both_orders {
        list [::undac::report::accuracy_rows {plan:a why undac:arcs why}] \
             [::undac::report::accuracy_rows {undac:arcs why plan:a why}]
    } {undac:arcs undac:arcs}
    test accuracy_liberty   {::undac::report::accuracy_rows {undac:liberty:x why}} {}
}

namespace eval ::test_report {
    # the run line of a report: commit, and changes other than the run's own
    test source_commit {regexp {^commit [0-9a-f]{7,}( |,|$)} [::undac::report::source_state]} 1
    test source_own_outputs {
        set checkout [file join $::undac::root build test report checkout]
        file delete -force $checkout
        file mkdir $checkout
        exec git -C $checkout init -q
        close [open [file join $checkout kept.txt] w]
        exec git -C $checkout add kept.txt
        exec git -C $checkout -c user.name=undac -c user.email=undac@localhost commit -q -m first
        set clean [::undac::report::source_state {} $checkout]
        close [open [file join $checkout written.txt] w]
        set with [::undac::report::source_state {} $checkout]
        set without [::undac::report::source_state {written.txt} $checkout]
        list [string match "*with uncommitted*" $clean] [string match "*with uncommitted*" $with] \
            [string match "*with uncommitted*" $without]
    } {0 1 0}

    # A make library run writes its library folder, copies its off-grid
    # reports into reports/ and writes its report; any other change counts.
    test library_outputs {
        ::undac::report::library_outputs typ_1p20V_25C {sg13g2_dfrbp_1 sg13g2_dlhq_1} reports/library_typ_1p20V_25C.md
    } {liberty/typ_1p20V_25C/ reports/offgrid_sg13g2_dfrbp_1_typ_1p20V_25C*.md reports/offgrid_sg13g2_dlhq_1_typ_1p20V_25C*.md reports/library_typ_1p20V_25C.md}

    variable library_checkout [file join $::undac::root build test report library_checkout]
    proc library_tree {} {
        variable library_checkout
        file delete -force $library_checkout
        file mkdir [file join $library_checkout liberty typ_1p20V_25C] [file join $library_checkout reports]
        exec git -C $library_checkout init -q
        foreach path {
            liberty/typ_1p20V_25C/undac_typ_1p20V_25C_fresh.lib
            reports/offgrid_sg13g2_dfrbp_1_typ_1p20V_25C.md
            reports/offgrid_sg13g2_dfrbp_1_typ_1p20V_25C_aged10y.md
            reports/offgrid_sg13g2_dfrbp_2_typ_1p20V_25C.md
            reports/offgrid_sg13g2_dfrbp_1_slow_1p08V_125C.md
            reports/library_typ_1p20V_25C.md
            reports/duty_typ_1p20V_25C.md
        } {
            close [open [file join $library_checkout $path] w]
        }
        exec git -C $library_checkout add .
        exec git -C $library_checkout -c user.name=undac -c user.email=undac@localhost commit -q -m first
    }
    proc changed {args} {
        variable library_checkout
        foreach path $args {
            set handle [open [file join $library_checkout $path] a]
            puts $handle changed
            close $handle
        }
        string match "*with uncommitted*" [::undac::report::source_state \
            [::undac::report::library_outputs typ_1p20V_25C sg13g2_dfrbp_1 reports/library_typ_1p20V_25C.md] \
            $library_checkout]
    }
    test library_run_own_files {
        library_tree
        changed liberty/typ_1p20V_25C/undac_typ_1p20V_25C_fresh.lib \
            liberty/typ_1p20V_25C/undac_typ_1p20V_25C_aged10y.lib \
            reports/offgrid_sg13g2_dfrbp_1_typ_1p20V_25C.md \
            reports/offgrid_sg13g2_dfrbp_1_typ_1p20V_25C_aged10y.md \
            reports/library_typ_1p20V_25C.md
    } 0
    test library_run_other_report {
        library_tree
        changed reports/duty_typ_1p20V_25C.md
    } 1
    test library_run_other_cell {
        library_tree
        changed reports/offgrid_sg13g2_dfrbp_2_typ_1p20V_25C.md
    } 1
    test library_run_other_corner {
        library_tree
        changed reports/offgrid_sg13g2_dfrbp_1_slow_1p08V_125C.md
    } 1
    test library_run_other_corner_library {
        library_tree
        changed liberty/slow_1p08V_125C.lib
    } 1

    # Paths holding spaces, an arrow and a quote, read from git status -z.
    # Names sort as given, so the run's own file comes first in one case
    # and last in the other.
    variable spaced_checkout [file join $::undac::root build test report spaced_checkout]
    proc spaced_tree {} {
        variable spaced_checkout
        file delete -force $spaced_checkout
        file mkdir [file join $spaced_checkout "out dir"]
        exec git -C $spaced_checkout init -q
        foreach path {kept.txt {two words.txt} {a -> b.txt} {say "x".txt}} {
            close [open [file join $spaced_checkout $path] w]
        }
        exec git -C $spaced_checkout add .
        exec git -C $spaced_checkout -c user.name=undac -c user.email=undac@localhost commit -q -m first
    }
    proc spaced_state {outputs args} {
        variable spaced_checkout
        foreach path $args {
            set handle [open [file join $spaced_checkout $path] a]
            puts $handle changed
            close $handle
        }
        string match "*with uncommitted*" [::undac::report::source_state $outputs $spaced_checkout]
    }
    test source_space_own {
        spaced_tree
        spaced_state {{two words.txt}} {two words.txt}
    } 0
    test source_space_other {
        spaced_tree
        spaced_state {words.txt} {two words.txt}
    } 1
    test source_space_untracked_own {
        spaced_tree
        spaced_state {{new file.txt} {out dir/}} {new file.txt} {out dir/made one.txt}
    } 0
    test source_space_untracked_other {
        spaced_tree
        spaced_state {{out dir/}} {new file.txt}
    } 1
    test source_arrow_own {
        spaced_tree
        spaced_state {{a -> b.txt}} {a -> b.txt}
    } 0
    test source_arrow_other {
        spaced_tree
        spaced_state {b.txt} {a -> b.txt}
    } 1
    test source_quote_own {
        spaced_tree
        spaced_state {{say "x".txt}} {say "x".txt}
    } 0
    test source_own_first {
        spaced_tree
        spaced_state {{a own.txt}} {a own.txt} {b other.txt}
    } 1
    test source_own_last {
        spaced_tree
        spaced_state {{b own.txt}} {a other.txt} {b own.txt}
    } 1
    test source_both_own {
        spaced_tree
        spaced_state {{a own.txt} {b own.txt}} {a own.txt} {b own.txt}
    } 0

    # a rename changes its source as well as its new path
    test source_rename_both {
        spaced_tree
        exec git -C $spaced_checkout mv {two words.txt} {out dir/moved name.txt}
        list [spaced_state {{out dir/}}] [spaced_state {{out dir/} {two words.txt}}]
    } {1 0}
    test status_paths_rename {
        ::undac::report::status_paths "R  new name.txt\0old name.txt\0?? x y\0"
    } {{new name.txt} {old name.txt} {x y}}
    test status_paths_empty {::undac::report::status_paths ""} {}
    test status_paths_garbled {::undac::report::status_paths "changed.txt\0"} \
        -error "undac: git status entry 'changed.txt' is not two status letters and a path"
    test status_paths_rename_no_source {::undac::report::status_paths "R  new.txt\0"} \
        -error "undac: git status entry 'R  new.txt' has no source path"

    test source_not_checkout {
        ::undac::report::source_state {} [file join $::undac::root build test report nokit_checkout]
    } -error {*git rev-parse failed in*nokit_checkout*}
}

# ------------------------------------------------------------------
# Two conditions of one cell
# ------------------------------------------------------------------
namespace eval ::test_report {
    namespace import ::harness::test
    test changes_ends {
        ::undac::report::table_changes t {{1.0 2.0} {3.0 4.0}} {{1.5 1.0} {3.0 4.25}}
    } {largest {0.5 0 0 1.0 1.5} smallest {-1.0 0 1 2.0 1.0}}
    test changes_ends_other_order {
        ::undac::report::table_changes t {{1.5 1.0} {3.0 4.25}} {{1.0 2.0} {3.0 4.0}}
    } {largest {1.0 0 1 1.0 2.0} smallest {-0.5 0 0 1.5 1.0}}
    test changes_last_entry {
        dict get [::undac::report::table_changes t {{1.0 2.0} {3.0 4.0}} {{1.0 2.0} {3.0 4.5}}] largest
    } {0.5 1 1 4.0 4.5}
    test changes_one_row {
        dict get [::undac::report::table_changes t {{0.1 0.2 0.3}} {{0.1 0.1 0.3}}] smallest
    } {-0.1 0 1 0.2 0.1}
    test changes_rows_differ {
        ::undac::report::table_changes t {{1 2} {3 4}} {{1 2}}
    } -error {*t: the two tables have not the same rows*}
    test changes_row_length {
        ::undac::report::table_changes t {{1 2} {3 4}} {{1 2} {3}}
    } -error {*t: row 2 has not the same length*}
    test changes_not_number {
        ::undac::report::table_changes t {{1 2} {3 4}} {{1 2} {3 NaN}}
    } -error {*t: entry 'NaN' at row 2 is not a number*}
    test changes_empty {
        ::undac::report::table_changes t {} {}
    } -error {*t: the two tables have not the same rows*}

    # the script refuses a missing results file
    test conditions_missing_results {
        set code [catch {exec tclsh [file join $::undac::root scripts conditions.tcl] -cell sg13g2_dlhq_1 \
                             -other d_high -arcs {{Q GATE rising_edge}} -root build/test/report/none \
                             -out build/test/report/none.md -run test} message]
        list $code [string match "*conditions: results file build/test/report/none/results/*aged10y/sg13g2_dlhq_1.tcl is missing*" $message] \
            [file exists build/test/report/none.md]
    } {1 1 0}
}

# ------------------------------------------------------------------
# Sample report on a store of two runs
# ------------------------------------------------------------------
# The first run stored two units before it was interrupted, the rerun
# stored the third and its results count that one alone (40 runs, 2 min).
# The report must count the three units: 190 runs and 17.0 min.
namespace eval ::test_report {
    variable sample [file join $::undac::root build test report sample]
    variable cell   sg13g2_dfrbp_1
    variable corner typ_1p20V_25C
    file delete -force $sample

    proc sample_inputs {} {
        variable sample
        variable cell
        variable corner
        set slews [llength $::undac::characterise::slews]
        set loads [llength $::undac::characterise::loads]
        set table [lrepeat $slews [lrepeat $loads 0.1]]
        set delay {}
        foreach output {Q Q_N} {
            dict set delay [list $output CLK rising_edge] [dict create cell_rise $table cell_fall $table]
        }
        foreach condition {fresh aged10y} {
            set meta [dict create cell $cell corner $corner condition $condition \
                          spec [::undac::flow::condition $cell $corner $condition] \
                          shifts {XP1 {duty 0.5 dvth 0.03 sigma 0.004}}]
            ::undac::characterise::save_results \
                [::undac::characterise::results_path [file join $sample root] $corner $condition $cell] $meta \
                [dict create delay $delay constraint {} capacitance {} passive {} leakage {} runs 40 seconds 120.0]
            set units [file join $sample root run [::undac::flow::view $corner $condition] $cell units]
            foreach {name runs seconds} {clocked_Q 100 600.0 setup_D 50 300.0 leakage 40 120.0} {
                ::undac::characterise::save_unit [file join $units $name.tcl] \
                    [dict create name $name inputs {} result {} runs $runs seconds $seconds]
            }
            # a claim and a half-written unit of the interrupted run
            close [open [file join $units hold_D.tcl.claim] w]
            close [open [file join $units hold_D.tcl.partial] w]
        }
    }
    proc sample_run {} {
        variable sample
        exec [info nameofexecutable] [file join $::undac::root scripts report.tcl] \
            -root [file join $sample root] -signoff [file join $sample none.json] \
            -out [file join $sample sample.md] -run "made-up inputs of the tests" 2>@1
        set handle [open [file join $sample sample.md]]
        set text [read $handle]
        close $handle
        return $text
    }

    sample_inputs
    test sample_counts_both_runs {
        set text [sample_run]
        list [regexp -line {^\| sg13g2_dfrbp_1 \| typ_1p20V_25C \| fresh \| 190 \| 17\.0 \|$} $text] \
            [regexp -line {^\| sg13g2_dfrbp_1 \| typ_1p20V_25C \| aged10y \| 190 \| 17\.0 \|$} $text]
    } {1 1}
    test sample_model_line {
        regexp -line {^Model parameters of aged10y: A 800 um\^-2, B 300 um\^-2, the example values, which are illustrative and not fitted to SG13G2 silicon\.$} [sample_run]
    } 1
    test sample_model_stored {
        set path [::undac::characterise::results_path [file join $sample root] $corner aged10y $cell]
        file copy -force $path $path.keep
        set results [::undac::characterise::load_results $path]
        set meta [dict get $results meta]
        dict set meta spec parameters A 900
        ::undac::characterise::save_results $path $meta [dict remove $results meta]
        set text [sample_run]
        file rename -force $path.keep $path
        list [regexp -line {^Model parameters of aged10y: A 900 um\^-2, B 300 um\^-2\.$} $text] \
            [string match "*example values*" $text]
    } {1 0}
    test sample_units_missing {
        set units [file join $sample root run $corner $cell units]
        file rename $units $units.keep
        set code [catch {sample_run} message]
        file rename $units.keep $units
        list $code [string match "*unit folder */run/typ_1p20V_25C/sg13g2_dfrbp_1/units is missing*" $message]
    } {1 1}
    test sample_unit_garbled {
        set path [file join $sample root run ${corner}_aged10y $cell units setup_D.tcl]
        file copy $path $path.keep
        set handle [open $path w]
        puts $handle "name setup_D runs \{50"
        close $handle
        set code [catch {sample_run} message]
        file rename -force $path.keep $path
        list $code [string match "*stored unit */setup_D.tcl is garbled*" $message]
    } {1 1}
}
