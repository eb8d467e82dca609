# ------------------------------------------------------------------
# search.tcl : bracketed searches and their seeds
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Bracketed searches
# ------------------------------------------------------------------

# Smallest x in [LOW, HIGH] at which PREDICATE (a command prefix taking x
# and returning 1 for pass) passes, to within RESOLUTION. The two ends must
# give opposite results. The iteration limit is the count that shrinks the
# bracket to RESOLUTION, plus two.
proc ::undac::characterise::bisect {predicate low high resolution {known {}}} {
    if {$high <= $low} {
        error "undac: search bracket \[$low, $high\] is empty"
    }
    set high_pass [expr {[dict exists $known $high] ? [dict get $known $high] : [{*}$predicate $high]}]
    set low_pass [expr {[dict exists $known $low] ? [dict get $known $low] : [{*}$predicate $low]}]
    if {!$high_pass || $low_pass} {
        error "undac: search does not bracket: pass at $low is $low_pass, at $high is $high_pass"
    }
    set limit [expr {int(ceil(log(($high - $low) / $resolution) / log(2))) + 2}]
    set count 0
    while {$high - $low > $resolution} {
        if {[incr count] > $limit} {
            error "undac: search ran out of $limit iterations in \[$low, $high\]"
        }
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$predicate $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# Brackets the answer around SEED, from SEED + WIDTH up and then SEED -
# WIDTH down. An end that does not hold is moved out by a doubling step,
# as often as it takes to reach SPAN from the seed (at least six times),
# and the search fails when no bracket is found. A failing upper end is
# the lower end of the bracket, so the lower one is then not run.
proc ::undac::characterise::seeded_search {predicate seed width resolution {span 1.3e-9}} {
    set known [dict create]
    set tries [expr {max(6, int(ceil(log($span / $width) / log(2.0))))}]
    set failing ""
    set high [expr {$seed + $width}]
    set step $width
    for {set count 0} {1} {incr count} {
        set pass [{*}$predicate $high]
        dict set known $high $pass
        if {$pass} break
        set failing $high
        if {$count == $tries} {
            error "undac: no passing point up to $high from seed $seed"
        }
        set step [expr {2.0 * $step}]
        set high [expr {$high + $step}]
    }
    if {$failing ne ""} {
        return [bisect $predicate $failing $high $resolution $known]
    }
    set low [expr {$seed - $width}]
    set step $width
    for {set count 0} {1} {incr count} {
        set pass [{*}$predicate $low]
        dict set known $low $pass
        if {!$pass} break
        if {$count == $tries} {
            error "undac: no failing point down to $low from seed $seed"
        }
        set high $low
        set step [expr {2.0 * $step}]
        set low [expr {$low - $step}]
    }
    return [bisect $predicate $low $high $resolution $known]
}

# Smallest passing value in ns of PREDICATE: searched around SEED (ns)
# within the bracket half-width WIDTH (s, the widest when empty), or
# without a seed by a scan of SCAN, {start step count}.
proc ::undac::characterise::point_search {predicate seed width scan} {
    variable resolution
    variable bracket_widest
    if {$seed eq ""} {
        lassign $scan start step count
        set value [scan_search $predicate $start $step $count $resolution]
    } else {
        if {$width eq ""} {
            set width $bracket_widest
        }
        set value [seeded_search $predicate [expr {$seed * 1e-9}] $width $resolution]
    }
    return [expr {$value * 1e9}]
}

# Steps down from START (which must pass) by STEP until a point fails,
# then bisects. Used for the first point of a table.
proc ::undac::characterise::scan_search {predicate start step count resolution} {
    set known [dict create]
    set high $start
    if {![{*}$predicate $high]} {
        error "undac: scan start $start does not pass"
    }
    dict set known $high 1
    for {set index 1} {$index <= $count} {incr index} {
        set low [expr {$start - $index * $step}]
        set pass [{*}$predicate $low]
        dict set known $low $pass
        if {!$pass} {
            return [bisect $predicate $low $high $resolution $known]
        }
        set high $low
    }
    error "undac: scan from $start found no failing point in $count steps of $step"
}

# ------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------

# Seed of ROW, COLUMN of TABLE from its found neighbours: left plus up
# less their corner inside the table, else the left or the upper one.
proc ::undac::characterise::seed {table row column} {
    set left [expr {$column > 0 ? [lindex $table $row $column-1] : ""}]
    set up [expr {$row > 0 ? [lindex $table $row-1 $column] : ""}]
    set corner [expr {$row > 0 && $column > 0 ? [lindex $table $row-1 $column-1] : ""}]
    if {$left ne "" && $up ne "" && $corner ne ""} {
        return [expr {$left + $up - $corner}]
    }
    if {$left ne ""} {
        return $left
    }
    return $up
}

# Value predicted at ROW, COLUMN of TABLE from the points found so far
# ("" where not found): left plus up less their corner inside the table;
# along the first row or column a straight line through the two points
# before, on the index values ROWS or COLUMNS; else the one neighbour.
proc ::undac::characterise::extrapolate {table row column rows columns} {
    set seed [seed $table $row $column]
    if {$row > 0 && $column > 0 && $seed ne ""} {
        return $seed
    }
    foreach {first second index position} [list \
        [expr {$column > 1 ? [lindex $table $row $column-1] : ""}] \
        [expr {$column > 1 ? [lindex $table $row $column-2] : ""}] $columns $column \
        [expr {$row > 1 ? [lindex $table $row-1 $column] : ""}] \
        [expr {$row > 1 ? [lindex $table $row-2 $column] : ""}] $rows $row] {
        if {$first ne "" && $second ne ""} {
            set near [lindex $index $position-1]
            set far [lindex $index $position-2]
            return [expr {$first + ($first - $second) * ([lindex $index $position] - $near) / ($near - $far)}]
        }
    }
    return $seed
}

# Seed (ns), bracket half-width (s) and point class of ROW, COLUMN of
# TABLE, whose found points hold values and the others "". FRESH is the
# same table of the fresh session, or "": an aged seed is the fresh value
# plus the aged shift that the found points predict. ERRORS holds the seed
# errors (ns) found so far in this table by class, edge (first row or
# column) or inner, whose errors differ by a factor of twenty.
proc ::undac::characterise::point_seed {table row column fresh errors rows columns} {
    variable bracket_widest
    variable bracket_share
    variable resolution
    set class [expr {$row > 0 && $column > 0 ? "inner" : "edge"}]
    if {$fresh ne ""} {
        set shifts [lmap values $table base $fresh {
            lmap value $values reference $base {
                expr {$value eq "" ? "" : $value - $reference}
            }
        }]
        set shift [extrapolate $shifts $row $column $rows $columns]
        set value [expr {[lindex $fresh $row $column] + ($shift eq "" ? 0.0 : $shift)}]
    } else {
        set value [extrapolate $table $row $column $rows $columns]
    }
    set found [expr {[dict exists $errors $class] ? [dict get $errors $class] : {}}]
    if {[llength $found] == 0} {
        return [list $value $bracket_widest $class]
    }
    set sizes [lsort -real [lmap error $found {expr {abs($error)}}]]
    set median [lindex $sizes [expr {[llength $sizes] / 2}]]
    return [list $value [expr {max($resolution / 2.0, $bracket_share * $median * 1e-9)}] $class]
}

# Tables of SECTION of the same unit in the fresh session, when the
# context holds them, else an empty dict. A fresh unit without its
# constraint tables is an error; one without the pulse rows of each clock
# level (sides) gives none.
proc ::undac::characterise::fresh_tables {context unit key {section constraint}} {
    if {![dict exists $context fresh [dict get $unit name]]} {
        return [dict create]
    }
    foreach {found_section found tables} [dict get $context fresh [dict get $unit name]] {
        if {$found_section eq $section && $found eq $key} {
            return $tables
        }
    }
    if {$section ne "constraint"} {
        return [dict create]
    }
    error "undac: the fresh unit [dict get $unit name] holds no constraint tables of [join $key { }]"
}
