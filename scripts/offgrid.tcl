# ------------------------------------------------------------------
# offgrid.tcl : constraints searched directly between grid points
# ------------------------------------------------------------------
# A cell whose session runs in parts (undac::flow::parts) is searched in
# as many parts, each over every so-many constraint arc in one ngspice
# process, which store their rows; -assemble then writes the report from
# all of them. -plan prints the runs that a library needs.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

array set option [::undac::script_options $argv {
    {cell      sg13g2_dfrbp_1 "cell"}
    {corner    typ_1p20V_25C  "corner"}
    {condition fresh          "condition"}
    {root      build          "build folder"}
    {part      all            "part K/N of the cell's arcs, or all"}
    {assemble  0              "1: write the report from the rows of every part"}
    {plan      ""             "cells: print 'cell condition part' for each run they need, and stop"}
    {withheld  skip           "skip: leave the withheld arcs out; only: search them alone, to measure them"}
} scripts/offgrid.tcl]

proc fail {message} {
    puts "off-grid check FAILED: [regsub {^undac: } $message {}]"
    exit 1
}

if {$option(plan) ne ""} {
    if {[catch {
        set lines {}
        foreach cell $option(plan) {
            set parts [::undac::flow::parts $cell]
            foreach condition {fresh aged10y} {
                for {set part 0} {$part < $parts} {incr part} {
                    lappend lines "$cell $condition [expr {$parts == 1 ? "all" : "$part/$parts"}]"
                }
            }
        }
    } message]} {
        # stderr, because make library reads the plan from stdout
        puts stderr "off-grid plan FAILED: [regsub {^undac: } $message {}]"
        exit 1
    }
    puts [join $lines \n]
    exit 0
}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
set cell $option(cell)
set corner $option(corner)
set condition $option(condition)
proc rows_path {store part parts} {
    return [file join $store rows_${part}_of_$parts.tcl]
}
if {$option(part) ne "all"
    && (![regexp {^(\d+)/(\d+)$} $option(part) -> part parts] || $part >= $parts)} {
    fail "-part '$option(part)' is not K/N with K below N"
}
if {$option(assemble) ni {0 1}} {
    fail "-assemble '$option(assemble)' is not 0 or 1"
}
if {$option(withheld) ni {skip only}} {
    fail "-withheld '$option(withheld)' is not skip or only"
}
# withheld arcs are measured in one process, and reported apart
set measuring [expr {$option(withheld) eq "only"}]
if {$measuring && ($option(part) ne "all" || $option(assemble))} {
    fail "-withheld only searches every withheld arc in one run, without -part or -assemble"
}
set made_by [::undac::results_command [list $cell] $corner [list $condition] $option(root)]
if {[catch {
    ::undac::flow::check_label $condition
    set view [::undac::flow::view $corner $condition]
    set description [::undac::cell::get $cell]
    set results_path [::undac::characterise::results_path $option(root) $corner $condition $cell]
    ::undac::need file "results file" $results_path $made_by
    set netlist [::undac::flow::netlist_path $option(root) $corner $condition $cell]
    if {!$option(assemble)} {
        ::undac::need file netlist $netlist $made_by
    }
} message]} {
    fail $message
}
set store [file join $option(root) offgrid $view $cell]

# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------
if {$option(assemble)} {
    # the rows of every part, in the order of the parts, each searched on
    # the results file as it is now
    if {[catch {
        set parts [::undac::flow::parts $cell]
        set digest [::undac::digest::single $results_path]
    } message]} {
        fail $message
    }
    set rows {}
    set runs 0
    set minutes 0.0
    for {set part 0} {$part < $parts} {incr part} {
        set path [rows_path $store $part $parts]
        if {![file exists $path]} {
            fail "part $part of $parts of $cell $view has no rows ($path)"
        }
        if {[catch {::undac::characterise::read_dict $path "off-grid rows" {results rows runs minutes} ""} stored]} {
            fail $stored
        }
        if {[dict get $stored results] ne $digest} {
            fail "the rows of part $part of $parts of $cell $view were searched on other results"
        }
        lappend rows {*}[dict get $stored rows]
        set runs [expr {$runs + [dict get $stored runs]}]
        set minutes [expr {$minutes + [dict get $stored minutes]}]
    }
} else {
    if {[catch {
        set results [::undac::characterise::load_results $results_path]
        # the tables are interpolated on the grid in force, so results made
        # on another grid, cell or netlist are refused before any run
        ::undac::liberty::check_binding $results_path $option(root) $cell $corner $condition \
            [dict get $results meta]

        # withheld arcs are not in the written library, so not searched,
        # unless they are measured alone
        dict set results constraint [dict filter [dict get $results constraint] script {key tables} {
            expr {[::undac::liberty::withheld $description $key] == $measuring}
        }]
        if {$measuring && ![dict size [dict get $results constraint]]} {
            if {[llength [::undac::liberty::withheld_arcs [list $cell]]]} {
                error "undac: results file $results_path holds none of the arcs that $cell withholds,\
                       because its sessions left them out (characterize_cells -withheld skip, as make\
                       sample does); characterize_cells without -withheld skip, or make library, runs them"
            }
            error "undac: $cell withholds no constraint or pulse-width arc to measure"
        }
        if {$option(part) ne "all"} {
            set index 0
            dict set results constraint [dict filter [dict get $results constraint] script {key tables} {
                expr {[incr index] % $parts == ($part + 1) % $parts}
            }]
        }
        set folder [file join $option(root) run offgrid $view $cell]
        if {$option(part) ne "all"} {
            set folder [file join $folder part_$part]
        }
        set context [::undac::characterise::open_context $cell $corner $condition $netlist $folder]
        # each arc's rows are kept under the inputs of its unit, so that an
        # interrupted or repeated check searches only the arcs not yet done
        set inputs [::undac::characterise::session_inputs $context $netlist ""]
        set search [::undac::characterise::off_grid_check $context $results \
                        [file join $option(root) run offgrid $view $cell arcs] $inputs]
        set rows [dict get $search rows]
        set runs [dict get $search runs]
        set minutes [expr {[dict get $search seconds] / 60.0}]
        ::undac::spice::close_session [dict get $context id]
        if {$option(part) ne "all"} {
            ::undac::characterise::write_dict [rows_path $store $part $parts] "off-grid rows of $cell $view" \
                [dict create results [::undac::digest::single $results_path] rows $rows \
                     runs $runs minutes $minutes]
        }
    } message]} {
        fail $message
    }
    if {$option(part) ne "all"} {
        puts "off-grid constraints of $cell $view, part $option(part): [llength $rows] cells and intervals\
              checked in $runs runs, [format %.1f $minutes] min"
        exit 0
    }
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
if {[catch {::undac::characterise::off_grid_summary $rows} summary]} {
    fail $summary
}
set misses 0
set checked 0
set searched 0
set table_lines [list "| arc | table | cells checked | searched in full | worst error (ps) | bound there (ps) | beyond the bound |" \
                     "|---|---|---|---|---|---|---|"]
foreach entry $summary {
    lassign $entry arc table cells full worst bound missed
    incr misses $missed
    incr checked $cells
    incr searched $full
    lappend table_lines [format "| %s | %s | %d | %d | %s | %s | %d |" [join $arc] $table $cells $full \
                             [expr {$worst eq "" ? "-" : [format %+.2f $worst]}] \
                             [expr {$bound eq "" ? "-" : [format %.2f $bound]}] $missed]
}
set lines [list "| arc | table | constrained (ns) | related (ns) | direct (ns) | table (ns) | error (ps) | bound (ps) | search |" \
               "|---|---|---|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row arc table constrained related direct expected error_ps bound_ps method
    if {$method eq "bracket"} continue
    set verdict ""
    if {abs($error_ps) > $bound_ps} {
        set verdict " MISS"
    }
    lappend lines [format "| %s | %s | %.4f | %s | %.4f | %.4f | %+.2f%s | %.2f | %s |" [join $arc] $table \
                       $constrained [expr {$related eq "" ? "-" : [format %.4f $related]}] \
                       $direct $expected $error_ps $verdict $bound_ps \
                       [expr {$method eq "searched" ? "after a failed bracket" : "full"}]]
}
# the library that make library writes ahead of this search, and the
# off-grid reports that it copies, are the run's own outputs
if {[catch {::undac::report::source_state [list liberty/$corner/ reports/offgrid_${cell}_$corner*.md]} source]} {
    fail $source
}
set out [file join $option(root) reports offgrid_${cell}_$view.md]
if {$measuring} {
    set out [file join $option(root) reports offgrid_withheld_${cell}_$view.md]
}
file mkdir [file dirname $out]
set handle [open $out.partial w]
puts $handle "# Constraints between grid points, $cell $view[expr {$measuring ? ", withheld arcs" : ""}]\n"
set command "tclsh scripts/offgrid.tcl -cell $cell -corner $corner -condition $condition"
if {$measuring} {
    set command "$command -withheld only"
}
if {$option(assemble)} {
    set command "$command -part K/$parts for each K, then -assemble 1"
}
puts $handle "Written by scripts/offgrid.tcl. Run: `$command` on\
              [clock format [clock seconds] -format %Y-%m-%d -gmt 1], $source.\
              Every cell of each setup, hold, recovery and removal table is checked at the point where\
              the table's own second differences put the largest bilinear error: the centre when both\
              axes bend the same way, otherwise the middle of the edge across the axis that bends more.\
              Two runs at the ends of the bound around the table value decide whether the direct value\
              lies within it, under every side state of the arc. The diagonal cells and the two far\
              corner cells, and every cell whose two runs fail, are searched in full; each interval of\
              a pulse-width table is searched in full at its centre. The bound is 5% of the direct\
              value or 2 ps, whichever is larger.\n"
puts $handle "## Tables\n"
puts $handle [join $table_lines \n]
puts $handle "\n$checked cells and intervals checked, $searched of them searched in full, $misses beyond the bound,\
              in $runs ngspice runs and [format %.1f $minutes] core minutes (one ngspice process per part,\
              its wall time counted; an arc taken from the store of an earlier check counts the runs\
              and time it took then).\n"
puts $handle "## Points searched in full\n"
puts $handle [join $lines \n]
if {$measuring} {
    puts $handle "\nThese arcs are withheld from the written library, and are searched here to measure them on\
                  the index in force. A miss among them fails nothing."
} elseif {[dict exists $description withheld] && [dict size [dict get $description withheld]]} {
    puts $handle "\nWithheld from the written library and not searched here, with the error measured when they\
                  were withheld (the cell description gives it in full): [join [lmap key [dict keys [dict get $description withheld]] {join $key}] {, }]."
}
close $handle
file rename -force $out.partial $out

# the figures of the whole check, for the library report: the worst full
# search is the one that uses the largest share of its bound
set worst [::undac::characterise::off_grid_worst $summary]
::undac::characterise::write_dict [file join $option(root) offgrid $view $cell \
                                       [expr {$measuring ? "withheld.tcl" : "summary.tcl"}]] \
    "off-grid summary of $cell $view" \
    [dict create checked $checked full $searched misses $misses runs $runs minutes $minutes worst $worst]
puts [join $table_lines \n]
puts ""
puts [join $lines \n]
puts "off-grid constraints of $cell $view: $checked cells and intervals checked, $searched searched in full, $misses beyond the bound, $runs runs, [format %.1f $minutes] core min"
if {$measuring} {
    exit [expr {[llength $rows] == 0}]
}
exit [expr {$misses > 0 || [llength $rows] == 0}]
