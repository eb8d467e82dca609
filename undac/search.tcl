# ------------------------------------------------------------------
# search.tcl : bracketed searches and their seeds
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Bracketed searches
# ------------------------------------------------------------------

# Pass flag and measure of a predicate's result. A predicate returns 1 or
# 0, or {pass measure}, where the measure is the output delay over its
# push-out limit, less one: below zero where the run passes, above where
# it fails late, and empty where the run made no output edge to time.
proc ::undac::characterise::outcome {result} {
    lassign $result pass measure
    if {$pass ni {0 1}} {
        error "undac: search run gave '$result', not a pass flag and a measure"
    }
    if {$measure ne "" && ![string is double -strict $measure]} {
        error "undac: search run gave the measure '$measure', which is no number"
    }
    return [list $pass $measure]
}

# {pass measure} of an output edge timed at DELAY against REFERENCE: it
# passes at most 10% above the reference, and the measure is the delay
# over that limit, less one.
proc ::undac::characterise::push_out_measure {delay reference} {
    variable push_out
    if {![string is double -strict $reference] || $reference <= 0} {
        error "undac: push-out reference '$reference' is no positive delay"
    }
    set measure [expr {$delay / ((1.0 + $push_out) * $reference) - 1.0}]
    return [list [expr {$measure <= 0.0}] $measure]
}

# Smallest x in [LOW, HIGH] at which PREDICATE (a command prefix taking x)
# passes, to within RESOLUTION. The two ends must give opposite results;
# KNOWN holds results already run, by x. While both ends of the bracket
# carry a measure on either side of zero, the next x is where the line
# through them crosses zero (regula falsi, Illinois variant: an end kept
# twice in a row has its measure halved), at least half the resolution
# inside the bracket; otherwise the bracket is halved, as it is after
# three secant steps in a row that each left more than half of it. The
# search fails after LIMIT runs, by default four times the halvings that
# shrink the bracket to RESOLUTION, plus two. Returns the zero of the
# line through the last ends where both carry a measure, else the middle
# of the last bracket.
proc ::undac::characterise::refine {predicate low high resolution {known {}} {limit ""}} {
    if {$high <= $low} {
        error "undac: search bracket \[$low, $high\] is empty"
    }
    foreach end {high low} {
        set x [set $end]
        set result [expr {[dict exists $known $x] ? [dict get $known $x] : [{*}$predicate $x]}]
        lassign [outcome $result] ${end}_pass ${end}_measure
    }
    if {!$high_pass || $low_pass} {
        error "undac: search does not bracket: pass at $low is $low_pass, at $high is $high_pass"
    }
    if {$limit eq ""} {
        set halvings [expr {max(0, int(ceil(log(($high - $low) / $resolution) / log(2))))}]
        set limit [expr {4 * $halvings + 2}]
    }

    # measures as run, and as weighted for the next secant
    set low_raw $low_measure
    set high_raw $high_measure
    set count 0
    set kept ""
    set slow 0
    while {$high - $low > $resolution} {
        if {[incr count] > $limit} {
            error "undac: search ran out of $limit runs in \[$low, $high\]"
        }
        set width [expr {$high - $low}]
        set secant [expr {$slow < 3 && $low_measure ne "" && $high_measure ne ""
                          && $low_measure > 0 && $high_measure <= 0}]
        if {$secant} {
            set x [expr {$high - $high_measure * $width / ($high_measure - $low_measure)}]
            set margin [expr {$resolution / 2.0}]
            set x [expr {min(max($x, $low + $margin), $high - $margin)}]
        } else {
            set x [expr {($low + $high) / 2.0}]
            set slow 0
        }
        lassign [outcome [{*}$predicate $x]] pass measure
        if {$pass} {
            set high $x
            set high_measure $measure
            set high_raw $measure
            if {$kept eq "low" && $low_measure ne ""} {
                set low_measure [expr {$low_measure / 2.0}]
            }
            set kept low
        } else {
            set low $x
            set low_measure $measure
            set low_raw $measure
            if {$kept eq "high" && $high_measure ne ""} {
                set high_measure [expr {$high_measure / 2.0}]
            }
            set kept high
        }
        if {$secant} {
            set slow [expr {$high - $low > $width / 2.0 ? $slow + 1 : 0}]
        }
    }
    if {$low_raw ne "" && $high_raw ne "" && $low_raw > 0 && $high_raw <= 0} {
        return [expr {$high - $high_raw * ($high - $low) / ($high_raw - $low_raw)}]
    }
    return [expr {($low + $high) / 2.0}]
}

# Brackets the answer around SEED, from SEED + WIDTH up and then SEED -
# WIDTH down, and refines it. An end that does not hold is moved out by a
# doubling step, as often as it takes to reach SPAN from the seed (at
# least six times), and the search fails when no bracket is found. A
# failing upper end is the lower end of the bracket, so the lower one is
# then not run.
proc ::undac::characterise::seeded_search {predicate seed width resolution {span 1.3e-9}} {
    set known [dict create]
    set tries [expr {max(6, int(ceil(log($span / $width) / log(2.0))))}]
    set failing ""
    set high [expr {$seed + $width}]
    set step $width
    for {set count 0} {1} {incr count} {
        set result [{*}$predicate $high]
        dict set known $high $result
        if {[lindex [outcome $result] 0]} break
        set failing $high
        if {$count == $tries} {
            error "undac: no passing point up to $high from seed $seed"
        }
        set step [expr {2.0 * $step}]
        set high [expr {$high + $step}]
    }
    if {$failing ne ""} {
        return [refine $predicate $failing $high $resolution $known]
    }
    set low [expr {$seed - $width}]
    set step $width
    for {set count 0} {1} {incr count} {
        set result [{*}$predicate $low]
        dict set known $low $result
        if {![lindex [outcome $result] 0]} break
        if {$count == $tries} {
            error "undac: no failing point down to $low from seed $seed"
        }
        set high $low
        set step [expr {2.0 * $step}]
        set low [expr {$low - $step}]
    }
    return [refine $predicate $low $high $resolution $known]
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
# then refines. Used for the first point of a table.
proc ::undac::characterise::scan_search {predicate start step count resolution} {
    set known [dict create]
    set high $start
    set result [{*}$predicate $high]
    if {![lindex [outcome $result] 0]} {
        error "undac: scan start $start does not pass"
    }
    dict set known $high $result
    for {set index 1} {$index <= $count} {incr index} {
        set low [expr {$start - $index * $step}]
        set result [{*}$predicate $low]
        dict set known $low $result
        if {![lindex [outcome $result] 0]} {
            return [refine $predicate $low $high $resolution $known]
        }
        set high $low
    }
    error "undac: scan from $start found no failing point in $count steps of $step"
}

# Forgets the reference runs and output edges kept for the columns and
# points of a table, so that a unit or an off-grid arc gives the same
# values whatever ran before it in the session: the output edge kept
# from another arc sets the step of a reference run, and a value found to
# 0.05 ps follows that step.
proc ::undac::characterise::forget_references {} {
    variable references
    variable pulse_edges
    unset -nocomplain references pulse_edges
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
