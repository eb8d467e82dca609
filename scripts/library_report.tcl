# ------------------------------------------------------------------
# library_report.tcl : report of a corner's written library
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

set option [::undac::script_options $argv {
    {corner  typ_1p20V_25C "corner"}
    {cells   ""            "cells of the library, every described cell with arcs when not given"}
    {aged    aged10y       "aged condition"}
    {root    build         "build folder holding the results and run folders"}
    {signoff ""            "sign-off folder, build/signoff/undac_CORNER when not given"}
    {out     ""            "report file, reports/library_CORNER.md when not given"}
    {run     ""            "command that made the run, make library CORNER=CORNER when not given"}
} scripts/library_report.tcl]

set corner  [dict get $option corner]
set aged    [dict get $option aged]
set root    [dict get $option root]
set cells   [dict get $option cells]
set signoff [dict get $option signoff]
set out     [dict get $option out]
set run     [dict get $option run]
if {$cells eq ""} {
    set cells [::undac::cell::characterised]
}
if {$signoff eq ""} {
    set signoff [file join build signoff undac_$corner]
}
if {$out eq ""} {
    set out [file join reports library_$corner.md]
}
if {$run eq ""} {
    set run "make library CORNER=$corner"
}
set conditions [list fresh $aged]

proc fail {message} {
    puts stderr "library report FAILED: [regsub {^undac: } $message {}]"
    exit 1
}

# Runs and seconds of the units that CELL's description plans, by kind of
# unit (a delay arc, a constraint arc, a pulse width, and the rest), with
# the costliest unit of each kind. A planned unit that is not stored is
# an error.
proc unit_kinds {folder cell} {
    set kinds [dict create]
    foreach unit [::undac::characterise::units [::undac::cell::get $cell]] {
        set kind [dict get $unit kind]
        if {$kind ni {delay constraint pulse}} {
            set kind other
        }
        set path [::undac::characterise::unit_path $folder $unit]
        set stored [::undac::characterise::load_unit $path]
        if {$stored eq ""} {
            error "undac: unit '[dict get $unit name]' of $cell is not stored in $folder"
        }
        foreach key {runs seconds} {
            dict set kinds $kind $key [expr {([dict exists $kinds $kind $key] ? [dict get $kinds $kind $key] : 0)
                                              + [dict get $stored $key]}]
        }
        if {![dict exists $kinds $kind top] || [dict get $stored runs] > [lindex [dict get $kinds $kind top] 1]} {
            dict set kinds $kind top [list [dict get $unit name] [dict get $stored runs]]
        }
    }
    return $kinds
}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

# Tree state is taken before anything is written. The files this run
# writes (its library, off-grid reports and this report) are left out of
# the list of changes, because they are committed after the run.
set own [::undac::report::library_outputs $corner $cells \
             [string map [list $::undac::root/ {}] [file normalize $out]]]
if {[catch {::undac::report::source_state $own} source]} {
    fail [regsub {^undac: } $source {}]
}

if {[catch {
    foreach condition $conditions {
        ::undac::flow::check_label $condition
    }

    # sign-off report and reference CSV
    set made_by "make library CORNER=$corner"
    set report_path [::undac::need file "sign-off report" [file join $signoff report.json] $made_by]
    set report [::undac::report::read_signoff $report_path]
    set csv_path [::undac::need file "reference CSV" [file join $signoff models reference.$corner.csv] $made_by]
    set handle [open $csv_path r]
    set csv_text [read $handle]
    close $handle
    lassign [::undac::report::kit_median_check $csv_text $report $corner $csv_path] own_median signoff_median
    set worst [::undac::report::cell_worst_arcs $report]

    # sessions
    set results_made_by [::undac::results_command $cells $corner $conditions $root]
    set rows [dict create]
    set offgrid [dict create]
    set kinds [dict create]
    set specs [dict create]
    set results_paths {}
    foreach cell $cells {
        foreach condition $conditions {
            set view [::undac::flow::view $corner $condition]
            set path [::undac::characterise::results_path $root $corner $condition $cell]
            ::undac::need file "results file" $path $results_made_by
            ::undac::need folder "unit folder" [file join $root run $view $cell units] $results_made_by
            set results [::undac::characterise::load_results $path]
            lappend results_paths $path
            dict set specs $cell $condition [::undac::report::results_spec $results $path $cell $corner $condition]
            set units [::undac::report::unit_totals [file join $root run $view $cell units]]
            dict set kinds $cell $condition [unit_kinds [file join $root run $view $cell units] $cell]
            if {![dict exists $worst $cell $view]} {
                error "undac: sign-off report $report_path has no delay or slew item of $cell at $view"
            }
            set median ""
            if {$condition eq "fresh"} {
                set median [::undac::report::cell_kit_median $csv_text $cell $csv_path]
            }
            dict set rows $cell $condition [dict create units $units worst [dict get $worst $cell $view] median $median]
            # the off-grid check of the same results
            set summary_path [::undac::need file "off-grid summary" \
                                  [file join $root offgrid $view $cell summary.tcl] "make library CORNER=$corner"]
            dict set offgrid $cell $condition [::undac::characterise::read_dict $summary_path "off-grid summary" \
                                                   {checked full misses runs minutes worst} ""]
        }
    }
    ::undac::report::check_newer $report_path $results_paths

    # one mission and one parameter set for every aged session
    set first [lindex $cells 0]
    set mission [dict get $specs $first $aged mission]
    set params  [dict get $specs $first $aged parameters]
    foreach cell $cells {
        foreach key {mission parameters} {
            set value [dict get $specs $cell $aged $key]
            if {![::undac::flow::same $value [dict get $specs $first $aged $key]]} {
                error "undac: the $aged results of $cell were made with $key '$value',\
                       those of $first with '[dict get $specs $first $aged $key]'"
            }
        }
    }
} message]} {
    fail $message
}

# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------
set library undac_$corner
set values [::undac::corner $corner]
set lines [list "# Library $library, fresh and $aged" "" \
    "Written by scripts/library_report.tcl. Run: `$run` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
     $source."]
lappend lines "" \
    [format "The library holds %s at %s (%.2f V, %s C), in one Liberty file for each condition.\
             Every table value comes from the project's ngspice characterisation sessions, one session\
             per cell and condition." \
         [join $cells {, }] $corner [dict get $values vdd] [dict get $values temp]] ""

# ------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------
set example [::undac::model::load_parameters $::undac::sta::example_file]
if {[::undac::liberty::example_densities $params]} {
    set note "A and B are the package's example values (A [dict get $example A] um^-2,\
              B [dict get $example B] um^-2), which are illustrative and not fitted to SG13G2 silicon."
} else {
    set note "A and B were set for this run. The package's example values (A [dict get $example A] um^-2,\
              B [dict get $example B] um^-2) are illustrative and not fitted to SG13G2 silicon."
}
lappend lines "## 1. Conditions" "" \
    "The fresh netlists carry no threshold shift. In the $aged netlists the threshold of every pMOS\
     is raised by its mean NBTI shift, which follows from its stress duty at the state probabilities\
     stored with the cell's results. The mission of the $aged condition is given below." "" \
    "| quantity | value |" "|---|---|" \
    "| years | [dict get $mission years] |" \
    [format "| stress supply | %.2f V |" [dict get $mission vdd]] \
    [format "| stress temperature | %.0f C |" [dict get $mission temp]] "" \
    "The model parameters in force for the $aged sessions are listed below. $note" "" \
    "| symbol | unit | value | meaning |" "|---|---|---|---|"
foreach {symbol unit meaning} $::undac::sta::parameter_table {
    if {![dict exists $params $symbol]} {
        fail "the $aged results of $first hold no model parameter $symbol"
    }
    lappend lines "| $symbol | $unit | [dict get $params $symbol] | $meaning |"
}
lappend lines ""

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------
set config [expr {[dict exists $report name] ? [dict get $report name] : [file tail $signoff]}]
lappend lines "## 2. Cells" "" \
    "Each cell and condition of the library is listed below. The kit median error is the median of\
     |own - kit| / kit over the cell's delay and slew entries (cell_rise, cell_fall, rise_transition,\
     fall_transition) that sign-off compared with the kit's tables of the same arc. The $aged view is\
     unlike the kit by design, because every pMOS threshold is raised, so sign-off does not compare it.\
     The worst error is that of the delay or slew item of sign-off's arcs check which uses the largest\
     share of its bound (5% or 2 ps, whichever is larger), given as the table value less ngspice." "" \
    "The runs and core minutes are sums over the units stored in the session's run folder, so a resumed\
     session counts the work of its earlier runs. A unit run again because its inputs changed counts\
     its last run only. Each session is one ngspice process on one core, so its minutes are core\
     minutes. The verdict is that of the whole sign-off run over both libraries." "" \
    "| cell | condition | kit median error | worst delay or slew error | arc | ngspice runs | core minutes | sign-off |" \
    "|---|---|---|---|---|---|---|---|"
foreach cell $cells {
    foreach condition $conditions {
        set row [dict get $rows $cell $condition]
        set worst_arc [dict get $row worst]
        set median [expr {$condition eq "fresh" ? [format "%.2f %%" [dict get $row median]] : "not compared"}]
        lappend lines [format "| %s | %s | %s | %+.2f ps (%+.2f %%) | %s | %d | %.1f | %s |" \
                           $cell $condition $median [dict get $worst_arc ps] [dict get $worst_arc pct] \
                           [join [lrange [split [dict get $worst_arc name] /] 2 end] /] \
                           [dict get $row units runs] [expr {[dict get $row units seconds] / 60.0}] \
                           [dict get $report verdict]]
    }
}
set withheld_lines {}
foreach cell $cells {
    set description [::undac::cell::get $cell]
    if {[dict exists $description withheld]} {
        dict for {key reason} [dict get $description withheld] {
            lappend withheld_lines "- $cell [join $key]: [regsub -all {\s+} $reason { }]"
        }
    }
}
if {[llength $withheld_lines]} {
    lappend lines "" "The arcs below are run in the sessions but withheld from the written library, because\
        their tables miss a bound; each is listed with its error as its cell's description gives it." "" \
        {*}$withheld_lines
}
lappend lines ""

# ------------------------------------------------------------------
# Where the runs go
# ------------------------------------------------------------------
lappend lines "## 3. Where the runs go" "" \
    "The runs and core minutes of each session are split below by the kind of unit that the cell's\
     description plans: delay arcs, constraint arcs (setup, hold, recovery, removal and the checks\
     between asynchronous pins), pulse widths, and the rest (pin capacitance and passive energy,\
     leakage, and the levels read at the start of a session). The costliest unit of each kind is named\
     with its runs. Units stored in the folder that the description no longer plans are not counted\
     here; where the totals of section 2 differ, such units are there." "" \
    "| cell | condition | delay | constraint | pulse | other | costliest constraint unit |" \
    "|---|---|---|---|---|---|---|"
foreach cell $cells {
    foreach condition $conditions {
        set split [dict get $kinds $cell $condition]
        set cells_text {}
        foreach kind {delay constraint pulse other} {
            if {[dict exists $split $kind]} {
                lappend cells_text [format "%d runs, %.1f min" [dict get $split $kind runs] \
                                        [expr {[dict get $split $kind seconds] / 60.0}]]
            } else {
                lappend cells_text "-"
            }
        }
        set top [expr {[dict exists $split constraint top] ? [format "%s (%d runs)" {*}[dict get $split constraint top]] : "-"}]
        lappend lines "| $cell | $condition | [join $cells_text { | }] | $top |"
    }
}
lappend lines ""

# ------------------------------------------------------------------
# Between grid points
# ------------------------------------------------------------------
lappend lines "## 4. Between grid points" "" \
    "Every cell of each setup, hold, recovery and removal table, and every interval of each pulse-width\
     table, is checked directly between grid points by scripts/offgrid.tcl on the results of this run:\
     two runs at the ends of the bound around the table value decide a cell, and the diagonal cells,\
     the two far corner cells, each pulse interval and each cell whose two runs fail are searched in\
     full. Withheld arcs are not checked. The worst is the full search that uses the largest share of\
     its bound (5% of the direct value or 2 ps), as table less direct value. The runs and core minutes\
     are those of the check's own ngspice processes. reports/offgrid_CELL_VIEW.md gives each table." "" \
    "| cell | condition | cells checked | searched in full | beyond the bound | worst error | table | runs | core minutes |" \
    "|---|---|---|---|---|---|---|---|---|"
foreach cell $cells {
    foreach condition $conditions {
        set entry [dict get $offgrid $cell $condition]
        set worst_text "-"
        set table_text "-"
        if {[llength [dict get $entry worst]] == 4} {
            lassign [dict get $entry worst] arc table error_ps bound_ps
            set worst_text [format "%+.2f ps against %.2f ps" $error_ps $bound_ps]
            set table_text "[join $arc] $table"
        }
        lappend lines [format "| %s | %s | %d | %d | %d | %s | %s | %d | %.1f |" $cell $condition \
                           [dict get $entry checked] [dict get $entry full] [dict get $entry misses] \
                           $worst_text $table_text [dict get $entry runs] [dict get $entry minutes]]
    }
}
lappend lines ""

# ------------------------------------------------------------------
# Corner median
# ------------------------------------------------------------------
lappend lines "## 5. Kit median of the corner" "" \
    [format "Over the delay and slew entries of every cell, the kit median error at %s is %.2f %%, and\
             sign-off reports %.2f %% as kit_median_error_%s_plain_pct. The first is computed by this report\
             from the reference table that sign-off writes, the second inside sign-off, and the report is\
             not written when they differ by more than %.2f percentage points. The sign-off figures are those of\
             `signoff run signoff/%s.toml` in this run." \
         $corner $own_median $signoff_median $corner $::undac::report::median_tolerance $config]

# ------------------------------------------------------------------
# Write
# ------------------------------------------------------------------
file mkdir [file dirname $out]
if {[catch {::undac::bench::write_atomic $out "[join $lines \n]\n"} message]} {
    file delete $out.partial
    fail "cannot write $out: $message"
}
puts "wrote $out"
