# ------------------------------------------------------------------
# report.tcl : figures read from the sign-off report
# ------------------------------------------------------------------
namespace eval ::undac::report {}

# Commit and tree state of the checkout, for the line of a report that
# names its run. Paths under any of OUTPUTS (relative to the checkout),
# which the run itself writes, do not count as changes.
proc ::undac::report::source_state {{outputs {}} {checkout ""}} {
    if {$checkout eq ""} {
        set checkout $::undac::root
    }
    if {[catch {exec git -C $checkout rev-parse --short HEAD} commit]} {
        error "undac: git rev-parse failed in $checkout: $commit"
    }
    if {[catch {exec git -C $checkout status --porcelain -z --untracked-files=all} status]} {
        error "undac: git status failed in $checkout: $status"
    }
    foreach path [status_paths $status] {
        set own 0
        foreach output $outputs {
            if {$path eq $output || [string match $output* $path]} {
                set own 1
            }
        }
        if {!$own} {
            return "commit $commit, with uncommitted changes in the working tree"
        }
    }
    return "commit $commit"
}

# Paths of the output of git status --porcelain -z: NUL-ended entries of
# two status letters, a space and the path, unquoted. A rename or copy
# is followed by an entry holding its source path alone, which is a
# change as well.
proc ::undac::report::status_paths {status} {
    set entries [split [string trimright $status \0] \0]
    set paths {}
    for {set index 0} {$index < [llength $entries]} {incr index} {
        set entry [lindex $entries $index]
        if {![regexp {^([ MTADRCU?!])([ MTADRCU?!]) (.+)$} $entry -> staged unstaged path]} {
            error "undac: git status entry '$entry' is not two status letters and a path"
        }
        lappend paths $path
        if {$staged in {R C} || $unstaged in {R C}} {
            incr index
            if {$index >= [llength $entries]} {
                error "undac: git status entry '$entry' has no source path"
            }
            lappend paths [lindex $entries $index]
        }
    }
    return $paths
}

# Paths that a make library run of CORNER and CELLS writes into the
# checkout, as source_state patterns: its library folder, the off-grid
# reports that it copies into reports/, and the report OUT.
proc ::undac::report::library_outputs {corner cells out} {
    set outputs [list liberty/$corner/]
    foreach cell $cells {
        lappend outputs reports/offgrid_${cell}_$corner*.md
    }
    lappend outputs $out
    return $outputs
}

# Error of one delay or slew item of the arcs check, in ps and percent of
# ngspice. A delay is held to the slowest side state that ngspice found;
# a slew to the nearer end of its range, and zero inside it.
proc ::undac::report::item_error {item} {
    foreach key {name table_ps ngspice_ps} {
        if {![dict exists $item $key]} {
            error "undac: sign-off arcs item lacks '$key': $item"
        }
    }
    set table [dict get $item table_ps]
    set range [dict get $item ngspice_ps]
    if {![string is double -strict $table] || [llength $range] != 2
        || ![string is double -strict [lindex $range 0]] || ![string is double -strict [lindex $range 1]]} {
        error "undac: sign-off arcs item [dict get $item name] has unreadable figures"
    }
    lassign [lsort -real $range] low high
    if {[string match */delay/* [dict get $item name]]} {
        set reference $high
    } elseif {$table < $low} {
        set reference $low
    } elseif {$table > $high} {
        set reference $high
    } else {
        set reference $table
    }
    set error_ps [expr {$table - $reference}]
    return [list $error_ps [expr {100.0 * $error_ps / $reference}]]
}

# Worst delay or slew error of each corner, as a dict corner -> {name ps pct}.
# The worst is the item whose error uses the largest share of its bound
# (5% or 2 ps, whichever is larger).
proc ::undac::report::worst_arcs {report} {
    if {![dict exists $report checks arcs items]} {
        error "undac: sign-off report has no arcs items"
    }
    set worst [dict create]
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item table_ps]} {
            continue
        }
        set parts [split [dict get $item name] /]
        if {[llength $parts] < 4} {
            error "undac: sign-off arcs item name '[dict get $item name]' is not CELL/CORNER/KIND/ARC"
        }
        set corner [lindex $parts 1]
        lassign [item_error $item] error_ps error_pct
        set reference [expr {abs($error_pct) > 0 ? abs($error_ps) / (abs($error_pct) / 100.0) : 0.0}]
        set share [expr {abs($error_ps) / max(2.0, 0.05 * $reference)}]
        if {![dict exists $worst $corner] || $share > [dict get $worst $corner share]} {
            dict set worst $corner [dict create name [dict get $item name] ps $error_ps \
                                        pct $error_pct share $share]
        }
    }
    if {![dict size $worst]} {
        error "undac: sign-off report has no delay or slew items"
    }
    return $worst
}

# Markdown lines of the sign-off figures: verdict, kit median of each
# compared corner and the worst arc error of each corner.
proc ::undac::report::signoff_lines {report} {
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} {
            error "undac: sign-off report has no '$key'"
        }
    }
    set lines [list "Sign-off verdict: [dict get $report verdict]." "" \
                   "| figure | value |" "|---|---|"]
    set medians 0
    dict for {name value} [dict get $report figures] {
        if {[regexp {^kit_median_error_(.+)_(plain|extracted)_pct$} $name -> corner kind]} {
            lappend lines [format "| kit median error, %s (%s netlist) | %.1f %% |" $corner $kind $value]
            incr medians
        }
    }
    if {!$medians} {
        error "undac: sign-off report has no kit median figure"
    }
    dict for {corner worst} [worst_arcs $report] {
        lappend lines [format "| worst delay or slew error, %s | %+.2f ps (%+.2f %%), %s |" $corner \
                           [dict get $worst ps] [dict get $worst pct] [dict get $worst name]]
    }
    return $lines
}

# ------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------

# Rows of the pending list as {key reason} pairs. A row with a key and no
# reason is an error.
proc ::undac::report::pending_rows {text} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "undac: pending line $number has a key and no reason: $line"
        }
        lappend rows $key [string trim $reason]
    }
    return $rows
}

# Keys of rows that name an accuracy check: the kit median (reference),
# the delay and slew arcs, or an accuracy figure of a spec row. Such a row
# may never stand on the list. A key without an item, or with a wildcard,
# covers every item of its check, so it counts as one.
proc ::undac::report::accuracy_rows {rows} {
    set found {}
    foreach {key reason} $rows {
        set parts [split $key :]
        set check [expr {[llength $parts] > 1 ? [lindex $parts 1] : ""}]
        set item [expr {[llength $parts] > 2 ? [lindex $parts 2] : ""}]
        if {[string match plan* [lindex $parts 0]]} {
            continue
        }
        set blanket [expr {$item eq "" || [string first * $item] >= 0}]
        if {$check in {reference arcs *}
            || ($check eq "spec" && ($blanket || [regexp {timed_path|monte_carlo|unseen|off_grid} $item]))} {
            lappend found $key
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Library report
# ------------------------------------------------------------------
namespace eval ::undac::report {
    variable reference_header {cell arc timing_type table index own_ps kit_ps}
    variable timing_tables    {cell_rise cell_fall rise_transition fall_transition}
    variable other_tables     {rise_constraint fall_constraint}
    variable median_tolerance 0.05
}

# Sign-off report at PATH as a dict. A missing file, text that is not
# JSON and a report without verdict, figures or checks are errors.
proc ::undac::report::read_signoff {path} {
    package require json
    if {![file isfile $path]} {
        error "undac: sign-off report $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {::json::json2dict $text} report] || [catch {dict size $report}]} {
        error "undac: sign-off report $path is garbled"
    }
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} {
            error "undac: sign-off report $path has no '$key'"
        }
    }
    return $report
}

# A sign-off report older than a results file judged other tables, so its
# figures are refused.
proc ::undac::report::check_newer {report_path paths} {
    foreach path $paths {
        if {[file mtime $path] > [file mtime $report_path]} {
            error "undac: sign-off report $report_path is older than results file $path"
        }
    }
    return
}

# Worst delay or slew error of each cell and corner, as a dict
# cell -> corner -> {name ps pct share}, by the rule of worst_arcs.
proc ::undac::report::cell_worst_arcs {report} {
    if {![dict exists $report checks arcs items]} {
        error "undac: sign-off report has no arcs items"
    }
    set groups [dict create]
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item name]} {
            error "undac: sign-off arcs item lacks 'name': $item"
        }
        if {[dict exists $item table_ps]} {
            dict lappend groups [lindex [split [dict get $item name] /] 0] $item
        }
    }
    if {![dict size $groups]} {
        error "undac: sign-off report has no delay or slew items"
    }
    set worst [dict create]
    dict for {cell items} $groups {
        dict set worst $cell [worst_arcs [dict create checks [dict create arcs [dict create items $items]]]]
    }
    return $worst
}

# Median of a list of numbers; the mean of the middle two for an even
# count.
proc ::undac::report::median {values} {
    set count [llength $values]
    if {!$count} {
        error "undac: median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Relative error |own - kit| / kit of every delay and slew row of
# sign-off's reference CSV, as a dict cell -> list. SOURCE names the file
# in errors. Constraint rows are checked but not kept.
proc ::undac::report::reference_errors {text source} {
    package require csv
    variable reference_header
    variable timing_tables
    variable other_tables
    set errors [dict create]
    set header 0
    set number 0
    foreach line [split [string map [list \r\n \n] $text] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {::csv::split $line} fields]} {
            error "undac: reference CSV $source line $number is garbled: $line"
        }
        if {!$header} {
            if {$fields ne $reference_header} {
                error "undac: reference CSV $source has the header '$line', not '[join $reference_header ,]'"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $reference_header]} {
            error "undac: reference CSV $source line $number has [llength $fields] fields,\
                   not [llength $reference_header]: $line"
        }
        lassign $fields cell arc timing_type table index own kit
        foreach name {own_ps kit_ps} value [list $own $kit] {
            if {![::undac::liberty::finite $value]} {
                error "undac: reference CSV $source line $number has $name '$value', not a number"
            }
        }
        if {$table in $timing_tables} {
            # Sign-off divides by the kit value or 1e-15 s, whichever is
            # larger, and the same floor keeps both medians equal.
            dict lappend errors $cell [expr {abs(double($own) - $kit) / max(abs(double($kit)), 1e-3)}]
        } elseif {$table ni $other_tables} {
            error "undac: reference CSV $source line $number has the unknown table '$table'"
        }
    }
    if {!$header} {
        error "undac: reference CSV $source is empty"
    }
    return $errors
}

# Kit median error of one cell in percent, over its delay and slew rows.
proc ::undac::report::cell_kit_median {text cell source} {
    set errors [reference_errors $text $source]
    if {![dict exists $errors $cell]} {
        error "undac: reference CSV $source has no delay or slew row of $cell"
    }
    return [expr {100.0 * [median [dict get $errors $cell]]}]
}

# Kit median error of the corner in percent, over every cell's delay and
# slew rows, against sign-off's own figure for plain netlists. Returns
# {own figure}; a difference above median_tolerance points is an error.
proc ::undac::report::kit_median_check {text report corner source} {
    variable median_tolerance
    set name kit_median_error_${corner}_plain_pct
    if {![dict exists $report figures $name]} {
        error "undac: sign-off report has no figure $name"
    }
    set figure [dict get $report figures $name]
    if {![::undac::liberty::finite $figure]} {
        error "undac: sign-off figure $name '$figure' is not a number"
    }
    set every {}
    dict for {cell errors} [reference_errors $text $source] {
        lappend every {*}$errors
    }
    if {![llength $every]} {
        error "undac: reference CSV $source has no delay or slew row"
    }
    set own [expr {100.0 * [median $every]}]
    if {abs($own - $figure) > $median_tolerance} {
        error [format "undac: the kit median of %s is %.4f %%, but sign-off reports %s = %.4f %%,\
                       %.4f points apart (at most %.2f)" $source $own $name $figure \
                   [expr {abs($own - $figure)}] $median_tolerance]
    }
    return [list $own $figure]
}

# Runs and seconds summed over the stored units of a session's unit
# folder, as a dict {units runs seconds}. A folder without units is an
# error, because a session that ran stores every unit it finished.
proc ::undac::report::unit_totals {folder} {
    if {![file isdirectory $folder]} {
        error "undac: unit folder $folder is missing"
    }
    set paths [lsort [glob -nocomplain -types f -directory $folder *.tcl]]
    if {![llength $paths]} {
        error "undac: unit folder $folder holds no stored units"
    }
    set runs 0
    set seconds 0.0
    foreach path $paths {
        set unit [::undac::characterise::load_unit $path]
        set count [dict get $unit runs]
        if {![string is entier -strict $count] || $count < 0} {
            error "undac: stored unit $path has runs '$count', not a count"
        }
        set time [dict get $unit seconds]
        if {![::undac::liberty::finite $time] || $time < 0} {
            error "undac: stored unit $path has seconds '$time', not a time"
        }
        incr runs $count
        set seconds [expr {$seconds + $time}]
    }
    return [dict create units [llength $paths] runs $runs seconds $seconds]
}

# Spec stored with a results file, checked to be of the cell, corner and
# condition asked for. An aged spec must hold its mission and the model
# parameters.
proc ::undac::report::results_spec {results path cell corner condition} {
    if {[catch {dict get $results meta} meta] || [catch {dict size $meta}]} {
        error "undac: results file $path has no readable meta"
    }
    foreach field {cell corner condition spec} expected [list $cell $corner $condition ""] {
        if {![dict exists $meta $field]} {
            error "undac: results file $path has no '$field' in its meta"
        }
        if {$expected ne "" && [dict get $meta $field] ne $expected} {
            error "undac: results file $path was made for $field '[dict get $meta $field]', not '$expected'"
        }
    }
    set spec [dict get $meta spec]
    if {[catch {dict size $spec}]} {
        error "undac: results file $path has a garbled spec"
    }
    if {$condition eq "fresh"} {
        return $spec
    }
    foreach key {mission parameters} {
        if {![dict exists $spec $key] || [catch {dict size [dict get $spec $key]}]} {
            error "undac: results file $path has no readable '$key' in its spec"
        }
    }
    foreach key {years vdd temp} {
        if {![dict exists $spec mission $key] || ![::undac::liberty::finite [dict get $spec mission $key]]} {
            error "undac: results file $path has no mission $key"
        }
    }
    foreach key {A B} {
        if {![dict exists $spec parameters $key] || ![::undac::liberty::finite [dict get $spec parameters $key]]} {
            error "undac: results file $path has no model parameter $key"
        }
    }
    return $spec
}

# ------------------------------------------------------------------
# Two conditions of one cell
# ------------------------------------------------------------------

# Largest and smallest difference OTHER - BASE over the entries of two
# tables of one shape (ns), as {largest {difference row column base other}
# smallest {...}} with rows and columns counted from 0. Tables of another
# shape or with an entry that is not a finite number are an error.
proc ::undac::report::table_changes {what base other} {
    if {[catch {llength $base} rows] || [catch {llength $other} count] || $rows != $count || $rows == 0} {
        error "undac: $what: the two tables have not the same rows"
    }
    set largest ""
    set smallest ""
    foreach base_row $base other_row $other row [lsearch -all $base *] {
        if {[catch {llength $base_row} width] || [catch {llength $other_row} other_width]
            || $width != $other_width} {
            error "undac: $what: row [expr {$row + 1}] has not the same length in the two tables"
        }
        foreach old $base_row new $other_row column [lsearch -all $base_row *] {
            foreach value [list $old $new] {
                if {![::undac::liberty::finite $value]} {
                    error "undac: $what: entry '$value' at row [expr {$row + 1}] is not a number"
                }
            }
            set entry [list [expr {$new - $old}] $row $column $old $new]
            if {$largest eq "" || [lindex $entry 0] > [lindex $largest 0]} {
                set largest $entry
            }
            if {$smallest eq "" || [lindex $entry 0] < [lindex $smallest 0]} {
                set smallest $entry
            }
        }
    }
    return [dict create largest $largest smallest $smallest]
}
