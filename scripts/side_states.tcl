# ------------------------------------------------------------------
# side_states.tcl : legal side states of the delay arcs at one grid point
# ------------------------------------------------------------------
# Runs every legal side state of each delay arc of the cells at one grid
# point of the fresh condition and reports the slowest, which the cell
# description records as the arc's data pin and side. The slowest is
# taken by the sum of the arc's rise and fall delays; the report gives
# each edge's own shortfall from its slowest state.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

array set option [::undac::script_options $argv {
    {cells     sg13g2_sdfbbp_1 "cells"}
    {corner    typ_1p20V_25C   "corner"}
    {slew      0.3294          "input slew of the grid point (ns)"}
    {load      0.0234          "output load of the grid point (pF)"}
    {root      build           "build folder"}
    {out       ""              "report file, reports/side_states_CORNER.md when not given"}
    {run       ""              "command named as the run, this command line when not given"}
} scripts/side_states.tcl]

set corner $option(corner)
set out [expr {$option(out) eq "" ? "reports/side_states_$corner.md" : $option(out)}]
set run [expr {$option(run) eq "" ? "tclsh scripts/side_states.tcl $argv" : $option(run)}]
if {$option(slew) ni $::undac::characterise::slews || $option(load) ni $::undac::characterise::loads} {
    puts stderr "side_states: $option(slew) ns, $option(load) pF is not a point of the grid"
    exit 1
}
proc fail {message} {
    puts stderr "side_states: [regsub {^undac: } $message {}]"
    exit 2
}
if {[catch {
    ::undac::corner $corner
    ::undac::flow::check_list -cells $option(cells)
    foreach cell $option(cells) {
        ::undac::cell::get $cell
    }
    set source [::undac::report::source_state]
} message]} {
    fail $message
}

# ------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------
if {[catch {
    set paths [::undac::flow::write_netlists $option(cells) [list $corner] fresh $option(root)]
    set lines {}
    set mismatches 0
    foreach cell $option(cells) netlist $paths {
        set folder [file join $option(root) run side_states $corner $cell]
        set context [::undac::characterise::open_context $cell $corner fresh $netlist $folder]
        set description [dict get $context description]
        lappend lines "" "## $cell" "" \
            "| arc | data | side | cell_rise (ns) | cell_fall (ns) | sum (ns) | chosen |" \
            "|---|---|---|---|---|---|---|"
        foreach arc [dict get $description arcs] {
            if {[dict get $arc type] ni {rising_edge falling_edge clear preset}} {
                continue
            }
            set rows [::undac::characterise::side_delays $context $arc $option(slew) $option(load)]
            set sums [lmap row $rows {
                lassign $row candidate delays
                set sum 0.0
                dict for {name value} $delays {
                    set sum [expr {$sum + $value}]
                }
                list $candidate $sum
            }]
            set chosen [lindex [::undac::characterise::slowest_side $sums] 0]
            # states compared by the levels that a run holds, in any order
            set held [lsort -stride 2 [dict get [::undac::characterise::roles $context $arc] held]]
            set described [list [dict get $arc data] $held]
            foreach row $rows sum $sums {
                lassign $row candidate delays
                lassign $candidate data side
                set mark [expr {$candidate eq $chosen ? "slowest" : ""}]
                set state [list $data [lsort -stride 2 [dict get [::undac::characterise::roles $context \
                    [dict replace $arc data $data side $side]] held]]]
                if {$state eq $described} {
                    append mark [expr {$mark eq "" ? "described" : ", described"}]
                }
                lappend lines [format "| %s | %s | %s | %s | %s | %.5f | %s |" \
                    [::undac::characterise::arc_name $arc] $data $side \
                    [expr {[dict exists $delays cell_rise] ? [format %.5f [dict get $delays cell_rise]] : "-"}] \
                    [expr {[dict exists $delays cell_fall] ? [format %.5f [dict get $delays cell_fall]] : "-"}] \
                    [lindex $sum 1] $mark]
                if {$candidate eq $chosen} {
                    set chosen_state $state
                }
            }
            set spread [expr {([tcl::mathfunc::max {*}[lmap sum $sums {lindex $sum 1}]]
                               - [tcl::mathfunc::min {*}[lmap sum $sums {lindex $sum 1}]]) * 1e3}]
            lappend lines [format "| spread of the sums | | | | | %.2f ps | |" $spread]
            if {$chosen_state ne $described} {
                incr mismatches
                lappend lines "" "The description of [::undac::characterise::arc_name $arc] holds\
                               data [dict get $arc data], side [dict get $arc side], not the slowest." ""
            }
        }
        ::undac::spice::close_session [dict get $context id]
    }
} message]} {
    puts stderr "side_states FAILED: [regsub {^undac: } $message {}]"
    exit 1
}

set text [list "# Side states of the delay arcs, $corner fresh" "" \
    "Written by scripts/side_states.tcl. Run: `$run` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
     $source. Every legal side state of each delay arc is run at one grid point,\
     input slew $option(slew) ns and load $option(load) pF. A state is legal when the next state follows\
     the moved data pin, the arc's when condition holds and the other asynchronous pin is inactive; an\
     asynchronous arc's runs search both clock levels themselves. The slowest state is that of the largest\
     sum of the arc's delays." {*}$lines]
file mkdir [file dirname $out]
set handle [open $out.partial w]
puts $handle [join $text \n]
close $handle
file rename -force $out.partial $out
puts [join $text \n]
if {$mismatches} {
    puts stderr "side_states: $mismatches arcs of the descriptions do not hold their slowest side state"
    exit 1
}
