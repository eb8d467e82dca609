# ------------------------------------------------------------------
# report.tcl : figures read from the sign-off report
# ------------------------------------------------------------------
namespace eval ::undac::report {}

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
