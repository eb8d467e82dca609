# ------------------------------------------------------------------
# synthetic.tcl : made-up results for writer tests
# ------------------------------------------------------------------
namespace eval ::synthetic {
    namespace export table synthetic described save netlist read_back
    # Results with a distinct made-up value in every entry; only the writer
    # is under test here, not the numbers.
    proc table {rows columns base} {
        set table {}
        for {set row 0} {$row < $rows} {incr row} {
            set line {}
            for {set column 0} {$column < $columns} {incr column} {
                lappend line [expr {$base + 0.01 * $row + 0.001 * $column}]
            }
            lappend table $line
        }
        return $table
    }
    proc synthetic {cell corner condition} {
        set size [llength $::undac::characterise::constraints]
        set widths [lindex [table 1 $size 0.1] 0]
        set rows [llength $::undac::characterise::slews]
        set columns [llength $::undac::characterise::loads]
        set delay [dict create]
        foreach arc {{Q CLK rising_edge} {Q_N CLK rising_edge}} base {0.2 0.3} {
            dict set delay $arc [dict create cell_rise [table $rows $columns $base] rise_transition [table $rows $columns 0.02] \
                cell_fall [table $rows $columns $base] fall_transition [table $rows $columns 0.02] \
                rise_power [table $rows $columns 0.03] fall_power [table $rows $columns 0.03]]
        }
        dict set delay {Q RESET_B clear} [dict create cell_fall [table $rows $columns 0.25] \
            fall_transition [table $rows $columns 0.02] fall_power [table $rows $columns 0.02]]
        dict set delay {Q_N RESET_B preset} [dict create cell_rise [table $rows $columns 0.22] \
            rise_transition [table $rows $columns 0.02] rise_power [table $rows $columns 0.02]]
        set constraint [dict create]
        foreach arc {{D CLK setup_rising} {D CLK hold_rising}} {
            dict set constraint $arc [dict create rise_constraint [table $size [llength $::undac::characterise::related_slews] 0.1] fall_constraint [table $size [llength $::undac::characterise::related_slews] 0.1]]
        }
        foreach arc {{RESET_B CLK recovery_rising} {RESET_B CLK removal_rising}} {
            dict set constraint $arc [dict create rise_constraint [table $size [llength $::undac::characterise::related_slews] 0.1]]
        }
        dict set constraint {CLK CLK min_pulse_width} [list rise_constraint $widths fall_constraint $widths]
        dict set constraint {RESET_B RESET_B min_pulse_width} [list fall_constraint $widths]
        set passive [dict create]
        set capacitance [dict create]
        foreach pin {CLK D RESET_B} {
            dict set passive $pin [list rise_power [lindex [table 1 $rows 0.01] 0] fall_power [lindex [table 1 $rows 0.01] 0]]
            dict set capacitance $pin {rise 0.002 fall 0.0021}
        }
        set spec [::undac::flow::condition $cell $corner $condition]
        return [dict create delay $delay constraint $constraint passive $passive \
                    capacitance $capacitance leakage {!CLK&!D&!RESET_B&!Q&Q_N 450 CLK&D&RESET_B&Q&!Q_N 600} \
                    runs 1 seconds 1 meta [dict create cell $cell corner $corner condition $condition \
                                               spec $spec grid [::undac::characterise::grid] \
                                               sources [::undac::characterise::measurement_sources \
                                                            [::undac::cell::get $cell]]]]
    }

    # Made-up results of any described cell with its arcs, from its
    # description alone, with SEQUENTIAL as the sequential section.
    proc described {cell corner condition sequential} {
        set description [::undac::cell::get $cell]
        set slews [llength $::undac::characterise::slews]
        set loads [llength $::undac::characterise::loads]
        set size [llength $::undac::characterise::constraints]
        set related [llength $::undac::characterise::related_slews]
        set delay [dict create]
        set constraint [dict create]
        foreach arc [dict get $description arcs] {
            set key [::undac::characterise::arc_key $arc]
            set type [dict get $arc type]
            if {$type in {rising_edge falling_edge clear preset combinational}} {
                set tables [dict create]
                foreach name {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} {
                    dict set tables $name [table $slews $loads 0.1]
                }
                dict set delay $key $tables
            } elseif {$type eq "min_pulse_width"} {
                dict set constraint $key [list rise_constraint [lindex [table 1 $size 0.1] 0]]
            } else {
                dict set constraint $key [list rise_constraint [table $size $related 0.1] \
                                              fall_constraint [table $size $related 0.1]]
            }
        }
        set passive [dict create]
        set capacitance [dict create]
        foreach pin [dict get $description inputs] {
            dict set passive $pin [list rise_power [lindex [table 1 $slews 0.01] 0] \
                                       fall_power [lindex [table 1 $slews 0.01] 0]]
            dict set capacitance $pin {rise 0.002 fall 0.0021}
        }
        set spec [::undac::flow::condition $cell $corner $condition]
        return [dict create sequential $sequential delay $delay constraint $constraint passive $passive \
                    capacitance $capacitance leakage [list [join [dict get $description inputs] &] 400] \
                    runs 1 seconds 1 meta [dict create cell $cell corner $corner condition $condition \
                                               spec $spec grid [::undac::characterise::grid] \
                                               sources [::undac::characterise::measurement_sources \
                                                            [::undac::cell::get $cell]]]]
    }

    # The kit netlist without shift sources at the flow's path for ROOT,
    # written when missing; returns its digest.
    proc netlist {root cell corner condition} {
        set path [::undac::flow::netlist_path $root $corner $condition $cell]
        if {![file exists $path]} {
            ::undac::netlist::write $cell $path {} [list "condition $condition at $corner, made up for writer tests"]
        }
        return [::undac::digest::single $path]
    }

    # Results whose meta has no netlist digest are bound to the netlist of
    # their own cell, corner and condition under ROOT, and their condition
    # to the settings in force.
    proc save {root cell corner condition results} {
        set meta [dict get $results meta]
        dict unset results meta
        if {![dict exists $meta netlist_digest]} {
            dict set meta netlist_digest [netlist $root $cell $corner $condition]
        }
        ::undac::flow::bind [list $cell] [list $corner] [list $condition] $root
        ::undac::characterise::save_results \
            [::undac::characterise::results_path $root $corner $condition $cell] $meta $results
    }

    # OpenSTA's and Yosys's reading of the library at PATH, with a script
    # for OpenSTA in FOLDER: {cells sta yosys}, the cell count that
    # OpenSTA gives and whether each printed a warning or an error.
    proc read_back {path folder} {
        set script [file join $folder read.tcl]
        file mkdir $folder
        set handle [open $script w]
        puts $handle "read_liberty $path"
        puts $handle {puts "cells [llength [get_lib_cells */*]]"}
        close $handle
        set output [exec sta -no_init -exit $script 2>@1]
        set cells [expr {[regexp -line {^cells (\d+)$} $output -> count] ? $count : "none"}]
        set sta [regexp -nocase {warning|error} $output]
        set yosys [regexp -nocase {warning|error} [exec yosys -q -p "read_liberty -lib $path" 2>@1]]
        return [list $cells $sta $yosys]
    }
}
