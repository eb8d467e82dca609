# ------------------------------------------------------------------
# offgrid.tcl : constraint tables checked between grid points
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Constraints between grid points
# ------------------------------------------------------------------

# Bilinear interpolation of TABLE (rows on INDEX_1, columns on INDEX_2) at
# X, Y. A point outside the index is an error, because extrapolation is
# not what the check is about.
proc ::undac::characterise::interpolate {index_1 index_2 table x y} {
    if {[llength $table] != [llength $index_1]} {
        error "undac: table has [llength $table] rows for [llength $index_1] index points"
    }
    set located {}
    foreach index [list $index_1 $index_2] value [list $x $y] {
        if {$value < [lindex $index 0] || $value > [lindex $index end]} {
            error "undac: $value lies outside the index [lindex $index 0] to [lindex $index end]"
        }
        set position [expr {[llength $index] - 2}]
        for {set at 0} {$at < [llength $index] - 1} {incr at} {
            if {$value <= [lindex $index $at+1]} {
                set position $at
                break
            }
        }
        set low [lindex $index $position]
        set high [lindex $index $position+1]
        lappend located $position [expr {($value - $low) / ($high - $low)}]
    }
    lassign $located row u column v
    foreach line $table {
        if {[llength $line] != [llength $index_2]} {
            error "undac: table row has [llength $line] values for [llength $index_2] index points"
        }
    }
    set a [lindex $table $row $column]
    set b [lindex $table $row $column+1]
    set c [lindex $table $row+1 $column]
    set d [lindex $table $row+1 $column+1]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# ------------------------------------------------------------------
# Where a cell's interpolation errs most
# ------------------------------------------------------------------

# Second difference of VALUES on INDEX at interior node AT: the second
# derivative of the parabola through the node and its two neighbours.
proc ::undac::characterise::second_difference {index values at} {
    if {$at < 1 || $at > [llength $index] - 2} {
        error "undac: node $at of an index of [llength $index] points has no second difference"
    }
    lassign [lrange $index $at-1 $at+1] x0 x1 x2
    lassign [lrange $values $at-1 $at+1] f0 f1 f2
    return [expr {2.0 * (($f2 - $f1) / ($x2 - $x1) - ($f1 - $f0) / ($x1 - $x0)) / ($x2 - $x0)}]
}

# Bend of VALUES over interval AT of INDEX: the mean of the second
# differences at its two ends where the end is an interior node, so that
# at the first and last interval the neighbouring interval's stands in.
# An index of two points has no bend.
proc ::undac::characterise::interval_bend {index values at} {
    set found {}
    foreach node [list $at [expr {$at + 1}]] {
        if {$node >= 1 && $node <= [llength $index] - 2} {
            lappend found [second_difference $index $values $node]
        }
    }
    if {![llength $found]} {
        return 0.0
    }
    return [expr {[tcl::mathop::+ {*}$found] / double([llength $found])}]
}

# The point of cell ROW, COLUMN of TABLE (rows on INDEX_1, columns on
# INDEX_2) where bilinear interpolation errs most if the table bends as
# its second differences say. Near a quadratic the error is a u(1-u) +
# b v(1-v) over the cell's unit square, with a and b from the bends of the
# two axes times the squared interval: when they have the same sign it is
# largest at the centre, otherwise at the middle of the edge across the
# axis whose term is larger, on the side (row or column) where that axis
# bends more. Returns {x y}.
proc ::undac::characterise::cell_point {index_1 index_2 table row column} {
    if {[llength $table] != [llength $index_1]} {
        error "undac: table has [llength $table] rows for [llength $index_1] index points"
    }
    foreach line $table {
        if {[llength $line] != [llength $index_2]} {
            error "undac: table row has [llength $line] values for [llength $index_2] index points"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "undac: table value '$value' is not a number"
            }
        }
    }
    if {$row < 0 || $row > [llength $index_1] - 2 || $column < 0 || $column > [llength $index_2] - 2} {
        error "undac: cell $row $column lies outside a table of [llength $index_1] by [llength $index_2] points"
    }
    set x_low [lindex $index_1 $row]
    set x_high [lindex $index_1 $row+1]
    set y_low [lindex $index_2 $column]
    set y_high [lindex $index_2 $column+1]
    set centre [list [expr {($x_low + $x_high) / 2.0}] [expr {($y_low + $y_high) / 2.0}]]
    # bends along the first axis at the cell's two columns, along the
    # second at its two rows
    set along_1 [lmap at [list $column [expr {$column + 1}]] {
        interval_bend $index_1 [lmap line $table {lindex $line $at}] $row
    }]
    set along_2 [lmap at [list $row [expr {$row + 1}]] {
        interval_bend $index_2 [lindex $table $at] $column
    }]
    set a [expr {([lindex $along_1 0] + [lindex $along_1 1]) / 2.0 * ($x_high - $x_low) ** 2}]
    set b [expr {([lindex $along_2 0] + [lindex $along_2 1]) / 2.0 * ($y_high - $y_low) ** 2}]
    if {$a * $b >= 0.0} {
        return $centre
    }
    if {abs($a) >= abs($b)} {
        set y [expr {abs([lindex $along_1 1]) > abs([lindex $along_1 0]) ? $y_high : $y_low}]
        return [list [lindex $centre 0] $y]
    }
    set x [expr {abs([lindex $along_2 1]) > abs([lindex $along_2 0]) ? $x_high : $x_low}]
    return [list $x [lindex $centre 1]]
}

# Cells {row column} of a ROWS by COLUMNS table that are searched in full
# for the error histogram: every cell on the diagonal (the last cell of
# the longer side pairs with the last of the shorter), and the two far
# corner cells.
proc ::undac::characterise::full_cells {rows columns} {
    set count [expr {min($rows, $columns)}]
    if {$count < 1} {
        error "undac: a table of $rows by $columns cells has no cell"
    }
    set cells {}
    for {set at 0} {$at < $count - 1} {incr at} {
        lappend cells [list $at $at]
    }
    foreach cell [list [list [expr {$rows - 1}] [expr {$columns - 1}]] \
                      [list 0 [expr {$columns - 1}]] [list [expr {$rows - 1}] 0]] {
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
    return $cells
}

# ------------------------------------------------------------------
# Two runs for a cell
# ------------------------------------------------------------------

# Direct values (ns) that lie within the bound of TABLE_VALUE (ns): 5% of
# the direct value or 2 ps, whichever is larger, as row reports it. The
# 5% part holds for d where |t - d| <= 0.05 |d|, which is t/1.05 to t/0.95
# for a positive t. Returns {low high}.
proc ::undac::characterise::bound_interval {table_value} {
    set floor 0.002
    set t $table_value
    if {$t > 0} {
        set low [expr {min($t - $floor, $t / 1.05)}]
        set high [expr {max($t + $floor, $t / 0.95)}]
    } else {
        set low [expr {min($t - $floor, $t / 0.95)}]
        set high [expr {max($t + $floor, $t / 1.05)}]
    }
    return [list $low $high]
}

# Whether the value of a table made as the largest over side states lies
# within LOW to HIGH (ns): every side passes at HIGH, and some side fails
# at LOW. PREDICATES holds one command prefix per side, each taking a
# separation or width in seconds and returning a pass flag, or {pass
# measure} (outcome). Returns {within runs}; the first side that decides
# ends the runs.
proc ::undac::characterise::bracket_within {predicates low high} {
    if {![llength $predicates]} {
        error "undac: a bracket decision needs at least one side state"
    }
    if {![string is double -strict $low] || ![string is double -strict $high] || $high <= $low} {
        error "undac: bracket \[$low, $high\] is no interval"
    }
    set runs 0
    foreach predicate $predicates {
        incr runs
        if {![lindex [outcome [{*}$predicate [expr {$high * 1e-9}]]] 0]} {
            return [list 0 $runs]
        }
    }
    foreach predicate $predicates {
        incr runs
        if {![lindex [outcome [{*}$predicate [expr {$low * 1e-9}]]] 0]} {
            return [list 1 $runs]
        }
    }
    return [list 0 $runs]
}

# The largest over side states of the smallest passing value (ns), each
# side searched afresh from SEED (ns) with the widest bracket, as a
# session searches a point.
proc ::undac::characterise::sides_search {predicates seed} {
    variable bracket_widest
    variable resolution
    set direct ""
    foreach predicate $predicates {
        set value [expr {[seeded_search $predicate [expr {$seed * 1e-9}] $bracket_widest $resolution] * 1e9}]
        if {$direct eq "" || $value > $direct} {
            set direct $value
        }
    }
    return $direct
}

# The largest over side states of the smallest passing value (ns),
# searched in full from the bound around TABLE_VALUE: each side runs at the
# upper end, then at the lower end, and each side that passes above and
# fails below is refined between them to the resolution without running
# the two ends again. Where a side fails at the upper end, or no side
# fails at the lower end, the value lies outside the bound and every side
# is searched afresh (sides_search). Returns {direct within}, within as
# the two end runs decided it.
proc ::undac::characterise::bounded_search {predicates table_value} {
    variable resolution
    if {![llength $predicates]} {
        error "undac: a search needs at least one side state"
    }
    lassign [bound_interval $table_value] low high
    set above [dict create]
    foreach predicate $predicates {
        set result [{*}$predicate [expr {$high * 1e-9}]]
        if {![lindex [outcome $result] 0]} {
            return [list [sides_search $predicates $table_value] 0]
        }
        dict set above $predicate $result
    }
    set failing [dict create]
    foreach predicate $predicates {
        set result [{*}$predicate [expr {$low * 1e-9}]]
        if {![lindex [outcome $result] 0]} {
            dict set failing $predicate $result
        }
    }
    if {![dict size $failing]} {
        return [list [sides_search $predicates $table_value] 0]
    }
    set direct ""
    dict for {predicate below} $failing {
        set known [dict create [expr {$high * 1e-9}] [dict get $above $predicate] [expr {$low * 1e-9}] $below]
        set value [expr {[refine $predicate [expr {$low * 1e-9}] [expr {$high * 1e-9}] $resolution $known] * 1e9}]
        if {$direct eq "" || $value > $direct} {
            set direct $value
        }
    }
    return [list $direct 1]
}

# Searches every cell of every constraint table of RESULTS between grid
# points and every interval of every pulse table. A constraint cell is
# decided at cell_point by two runs at the ends of the bound around the
# table value, under every side state of the arc as the table was made;
# a cell that fails is searched in full (sides_search), and the cells of
# full_cells are searched in full from those two runs (bounded_search),
# the largest over the side states kept as the table was. Pulse tables
# are searched in full at the centre of each interval, under each clock
# level of the pulse, as bounded_search does. Returns a dict of rows (a
# list of {arc table constrained related direct interpolated error_ps
# bound_ps method}, where method is full, bracket (direct and error empty)
# or searched, after a failed bracket), runs and seconds. With STORE, the rows of each arc are kept
# there under a digest of the inputs of the arc's unit (unit_inputs of
# SESSION, the session's inputs), this file's own digest and the arc's
# tables, and an arc whose digest is unchanged is not searched again, so
# an interrupted check resumes arc by arc, and its runs and seconds count
# as they were stored.
proc ::undac::characterise::off_grid_check {context results {store ""} {session ""}} {
    variable constraints
    variable related_slews
    variable constraint_kinds
    set description [dict get $context description]
    set rows {}
    set runs 0
    set seconds 0.0
    dict for {key tables} [dict get $results constraint] {
        # an arc checked before on the same tables and inputs is taken
        # from the store, with the runs and time it took then
        if {$store ne ""} {
            set inputs [unit_inputs $session [arc_unit $description $key]]
            set own [dict get $session code offgrid.tcl]
            set digest [::undac::digest::text [list inputs $inputs offgrid $own arc $key tables $tables]]
            set path [file join $store [string map {" " _} $key].tcl]
            if {[file exists $path]} {
                set stored [read_dict $path "off-grid arc" {digest rows runs seconds} ""]
                if {[dict get $stored digest] eq $digest} {
                    lappend rows {*}[dict get $stored rows]
                    incr runs [dict get $stored runs]
                    set seconds [expr {$seconds + [dict get $stored seconds]}]
                    continue
                }
            }
        }
        forget_references
        set first [llength $rows]
        set runs_before [::undac::spice::runs [dict get $context id]]
        set began [clock milliseconds]
        set arc [arc_entry $description $key]
        set pin [dict get $arc pin]
        set type [dict get $arc type]
        dict for {name table} $tables {
            set edge [lindex [split $name _] 0]
            if {$type eq "min_pulse_width"} {
                set run_context [with_roles $context $arc]
                set level [dict get [pulse_plan $run_context $pin] $name]
                set columns [lmap value $table {list $value $value}]
                for {set at 0} {$at < [llength $constraints] - 1} {incr at} {
                    set slew [expr {([lindex $constraints $at] + [lindex $constraints $at+1]) / 2.0}]
                    set expected [interpolate $constraints {0 1} $columns $slew 0.5]
                    set predicates [lmap side [pulse_sides $run_context $pin] {
                        pulse_predicate $run_context $pin $level $side $slew
                    }]
                    lassign [bounded_search $predicates $expected] direct
                    lappend rows [row $key $name $slew "" $direct $expected full]
                }
                continue
            }
            set kind [lindex [dict get $constraint_kinds $type] 0]
            set contexts [lmap side [arc_sides $arc] {with_roles $context $arc $side}]
            set full [full_cells [expr {[llength $constraints] - 1}] [expr {[llength $related_slews] - 1}]]
            for {set row 0} {$row < [llength $constraints] - 1} {incr row} {
                for {set column 0} {$column < [llength $related_slews] - 1} {incr column} {
                    lassign [cell_point $constraints $related_slews $table $row $column] constrained clock_slew
                    set expected [interpolate $constraints $related_slews $table $constrained $clock_slew]
                    set predicates [lmap run_context $contexts {
                        constraint_predicate $run_context $kind $edge $constrained $clock_slew
                    }]
                    if {[list $row $column] in $full} {
                        lassign [bounded_search $predicates $expected] direct
                        lappend rows [row $key $name $constrained $clock_slew $direct $expected full]
                        continue
                    }
                    lassign [bracket_within $predicates {*}[bound_interval $expected]] within
                    if {$within} {
                        lappend rows [row $key $name $constrained $clock_slew "" $expected bracket]
                        continue
                    }
                    set direct [sides_search $predicates $expected]
                    lappend rows [row $key $name $constrained $clock_slew $direct $expected searched]
                }
            }
        }
        set arc_runs [expr {[::undac::spice::runs [dict get $context id]] - $runs_before}]
        set arc_seconds [expr {([clock milliseconds] - $began) / 1000.0}]
        incr runs $arc_runs
        set seconds [expr {$seconds + $arc_seconds}]
        if {$store ne ""} {
            write_dict $path "off-grid rows of [join $key]" \
                [dict create digest $digest rows [lrange $rows $first end] runs $arc_runs seconds $arc_seconds]
        }
    }
    return [dict create rows $rows runs $runs seconds $seconds]
}

# A row of the off-grid report. DIRECT is empty for a cell that two runs
# put within the bound; its bound is then the one at the table value.
proc ::undac::characterise::row {arc name constrained related direct expected {method full}} {
    if {$method ni {full bracket searched}} {
        error "undac: off-grid method '$method' is not full, bracket or searched"
    }
    if {$direct eq ""} {
        if {$method ne "bracket"} {
            error "undac: a $method row needs a direct value"
        }
        set bound_ps [expr {max(2.0, 0.05 * abs($expected) * 1e3)}]
        return [list $arc $name $constrained $related "" $expected "" $bound_ps $method]
    }
    set error_ps [expr {($expected - $direct) * 1e3}]
    set bound_ps [expr {max(2.0, 0.05 * abs($direct) * 1e3)}]
    return [list $arc $name $constrained $related $direct $expected $error_ps $bound_ps $method]
}

# Per table of ROWS (as off_grid_check returns them): {arc table cells
# full worst_ps bound_ps misses}, in the order of first appearance, where
# full counts the cells searched in full and worst is the error of a full
# search that uses the largest share of its bound (empty if none).
proc ::undac::characterise::off_grid_summary {rows} {
    set tables [dict create]
    foreach row $rows {
        if {[llength $row] != 9} {
            error "undac: off-grid row '$row' does not have 9 fields"
        }
        lassign $row arc name - - direct - error_ps bound_ps method
        set key [list $arc $name]
        if {![dict exists $tables $key]} {
            dict set tables $key [dict create cells 0 full 0 worst "" share -1.0 bound "" misses 0]
        }
        dict with tables $key {
            incr cells
            if {$method ne "bracket"} {
                incr full
                set used [expr {abs($error_ps) / $bound_ps}]
                if {$used > $share} {
                    set share $used
                    set worst $error_ps
                    set bound $bound_ps
                }
                if {abs($error_ps) > $bound_ps} {
                    incr misses
                }
            }
        }
    }
    set summary {}
    dict for {key entry} $tables {
        lappend summary [list {*}$key [dict get $entry cells] [dict get $entry full] \
                             [dict get $entry worst] [dict get $entry bound] [dict get $entry misses]]
    }
    return $summary
}

# The worst of SUMMARY (as off_grid_summary returns it): {arc table
# error_ps bound_ps} of the table whose worst full search uses the largest
# share of its bound, or empty when no table was searched in full.
proc ::undac::characterise::off_grid_worst {summary} {
    set worst {}
    set share -1.0
    foreach entry $summary {
        if {[llength $entry] != 7} {
            error "undac: off-grid summary entry '$entry' does not have 7 fields"
        }
        lassign $entry arc table - - error_ps bound_ps
        if {$error_ps eq ""} {
            continue
        }
        set used [expr {abs($error_ps) / $bound_ps}]
        if {$used > $share} {
            set share $used
            set worst [list $arc $table $error_ps $bound_ps]
        }
    }
    return $worst
}
