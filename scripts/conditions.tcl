# ------------------------------------------------------------------
# conditions.tcl : two aged conditions of one cell compared
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

array set option [::undac::script_options $argv {
    {cell    ""            "cell"}
    {corner  typ_1p20V_25C "corner"}
    {base    aged10y       "condition compared against"}
    {other   ""            "condition compared"}
    {arcs    ""            "results keys of the arcs, {pin related type ?when?} each"}
    {root    build         "build folder"}
    {out     ""            "report file"}
    {run     ""            "command that made the results"}
} scripts/conditions.tcl]

proc fail {message} {
    puts stderr "conditions: [regsub {^undac: } $message {}]"
    exit 2
}

foreach key {cell other arcs out run} {
    if {$option($key) eq ""} {
        fail "-$key is needed"
    }
}

# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------
if {[catch {
    set results [dict create]
    set specs [dict create]
    foreach condition [list $option(base) $option(other)] {
        ::undac::flow::check_label $condition
        set path [::undac::characterise::results_path $option(root) $option(corner) $condition $option(cell)]
        ::undac::need file "results file" $path [::undac::results_command [list $option(cell)] $option(corner) \
                                                      [list $condition] $option(root)]
        set data [::undac::characterise::load_results $path]
        dict set results $condition $data
        dict set specs $condition [::undac::report::results_spec $data $path $option(cell) $option(corner) $condition]
    }

    set slews $::undac::characterise::slews
    set loads $::undac::characterise::loads
    set constraints $::undac::characterise::constraints
    set related $::undac::characterise::related_slews
    set rows {}
    foreach key $option(arcs) {
        set section ""
        foreach name {delay constraint} {
            if {[dict exists [dict get $results $option(base)] $name $key]} {
                set section $name
            }
        }
        if {$section eq ""} {
            error "undac: $option(cell) has no arc '$key' in its $option(base) results"
        }
        set base_tables [dict get $results $option(base) $section $key]
        if {![dict exists $results $option(other) $section $key]} {
            error "undac: $option(cell) has no arc '$key' in its $option(other) results"
        }
        set other_tables [dict get $results $option(other) $section $key]
        dict for {table base} $base_tables {
            if {![string match cell_* $table] && ![string match *_constraint $table]} {
                continue
            }
            if {![dict exists $other_tables $table]} {
                error "undac: arc '$key' has no $table in its $option(other) results"
            }
            set changes [::undac::report::table_changes "arc '$key' $table" $base [dict get $other_tables $table]]
            if {$section eq "delay"} {
                set axes [list $slews $loads "ns" "pF"]
            } else {
                set axes [list $constraints $related "ns" "ns"]
            }
            foreach end {largest smallest} {
                lassign [dict get $changes $end] difference row column old new
                lappend rows [list [join $key] $table $end [lindex $axes 0 $row] [lindex $axes 1 $column] \
                                  $old $new $difference]
            }
        }
    }
} message]} {
    fail $message
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
set lines [list "# $option(cell) at $option(corner): $option(other) against $option(base)" "" \
    "Written by scripts/conditions.tcl from the results files under $option(root). Results: `$option(run)`." ""]
foreach condition [list $option(base) $option(other)] {
    set spec [dict get $specs $condition]
    lappend lines "- $condition: [::undac::flow::definition_text [dict get $spec mission] \
                                      [dict get $spec parameters] [dict get $spec probabilities]]"
}
lappend lines "" \
    "The table gives the largest and the smallest difference ($option(other) minus $option(base)) over every entry of each table, with the point where it lies. Delay tables are indexed by input slew and output load, constraint tables by constrained-pin and related-pin slew." "" \
    "| arc | table | end | index 1 | index 2 | $option(base) (ns) | $option(other) (ns) | difference (ps) |" \
    "|---|---|---|---|---|---|---|---|"
foreach row $rows {
    lassign $row arc table end first second old new difference
    lappend lines [format "| %s | %s | %s | %s | %s | %.5f | %.5f | %+.2f |" $arc $table $end $first $second \
                       $old $new [expr {$difference * 1e3}]]
}
file mkdir [file dirname $option(out)]
set handle [open $option(out).partial w]
puts $handle [join $lines \n]
close $handle
file rename -force $option(out).partial $option(out)
puts "wrote $option(out)"
