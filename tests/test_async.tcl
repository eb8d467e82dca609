# ------------------------------------------------------------------
# test_async.tcl : when-less asynchronous arcs at both clock levels
# ------------------------------------------------------------------
source [file join [file dirname [info script]] liberty_read.tcl]

namespace eval ::test_async {
    namespace import ::harness::test
    variable spice [file join [::undac::kit_root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    variable root [file join $::undac::root build test async]
    variable library [file join $::undac::root liberty sample undac_typ_1p20V_25C_fresh.lib]

    # ------------------------------------------------------------------
    # Merge of the clock levels
    # ------------------------------------------------------------------
    proc merged {args} {
        return [::undac::characterise::larger_each $args]
    }
    set low  {cell_rise 0.19215 rise_transition 0.03552 rise_power 0.020}
    set high {cell_rise 0.19227 rise_transition 0.02480 rise_power 0.031}
    test larger_each_low_first  {merged $low $high} {cell_rise 0.19227 rise_transition 0.03552 rise_power 0.031}
    test larger_each_high_first {merged $high $low} {cell_rise 0.19227 rise_transition 0.03552 rise_power 0.031}
    test larger_each_negative_energy {
        merged {cell_fall 0.2 fall_power -0.004} {cell_fall 0.1 fall_power -0.002}
    } {cell_fall 0.2 fall_power -0.002}
    test larger_each_one_level {merged $low} $low
    test larger_each_none {merged} -error {*no clock level to merge*}
    test larger_each_keys_differ {
        merged $low {cell_fall 0.2 fall_transition 0.03 fall_power 0.01}
    } -error {*clock levels measured different values*}
    test larger_each_key_missing {
        merged $low {cell_rise 0.2 rise_transition 0.03}
    } -error {*clock levels measured different values*}

    # ------------------------------------------------------------------
    # Written tables
    # ------------------------------------------------------------------

    test written_table_preset_slew {
        lassign [::liberty_read::table $library sg13g2_dfrbp_1 Q_N RESET_B preset rise_transition] index_1 index_2 rows
        list [llength $index_1] [llength $index_2] [llength $rows] [llength [lindex $rows end]]
    } {7 9 7 9}
    test written_table_missing_timing {
        ::liberty_read::table $library sg13g2_dfrbp_1 Q_N RESET_B clear rise_transition
    } -error {*sg13g2_dfrbp_1 Q_N has 0 timing groups of RESET_B clear*}
    test written_table_missing_cell {
        ::liberty_read::table $library nokit_dff Q RESET_B clear fall_transition
    } -error {*holds 0 cells nokit_dff*}
    test written_table_missing_file {
        ::liberty_read::table [file join $root nokit.lib] sg13g2_dfrbp_1 Q_N RESET_B preset rise_transition
    } -error {*couldn't open*}
    test written_table_garbled_value {
        file mkdir $root
        set handle [open $library]
        set text [read $handle]
        close $handle
        lassign [::liberty_read::table $library sg13g2_dfrbp_1 Q_N RESET_B preset rise_transition] - - rows
        set first [join [lrange [lindex $rows 0] 0 1] ", "]
        set garbled [file join $root garbled.lib]
        set handle [open $garbled w]
        puts -nonewline $handle [string map [list "\"$first, " "\"[lindex $rows 0 0], x, "] $text]
        close $handle
        lassign [::liberty_read::table $garbled sg13g2_dfrbp_1 Q_N RESET_B preset rise_transition] index_1 index_2 rows
        ::undac::characterise::interpolate $index_1 $index_2 $rows 0.0576 0.0038
    } -error {*non-numeric*}

    # ------------------------------------------------------------------
    # Direct runs at both clock levels
    # ------------------------------------------------------------------

    # Delay and slew (ps) of OUTPUT at one clock level SIDE (0 low, 1 high)
    # and one point, with a fortieth of the output edge as the step.
    proc level_point {context output side slew load} {
        set ramp [::undac::characterise::ramp $slew]
        set build [list ::undac::characterise::async_build $context $output $side $slew $load]
        lassign [{*}$build ""] points loads stop measures
        set coarse [::undac::characterise::run $context $points $loads $stop \
                        [::undac::characterise::max_step [list $ramp]] $measures]
        set edge [expr {[dict get $coarse slew_first] * $::undac::characterise::ramp_per_slew}]
        lassign [{*}$build $coarse] points loads stop measures
        set values [::undac::characterise::run $context $points $loads $stop \
                        [::undac::characterise::max_step [list $ramp] $edge 40] $measures]
        return [list [expr {[dict get $values delay_first] * 1e12}] [expr {[dict get $values slew_first] * 1e12}]]
    }

    # Share of the bound by which TABLE (ps) lies from the larger direct
    # value of the two clock levels, by the off-grid report's row.
    proc bound_share {table direct} {
        set larger [tcl::mathfunc::max {*}$direct]
        lassign [lrange [::undac::characterise::row arc table 0 0 \
                             [expr {$larger * 1e-3}] [expr {$table * 1e-3}]] 6 7] error_ps bound_ps
        return [expr {abs($error_ps) / $bound_ps}]
    }

    # Share of the bound of the delay and slew written in LIBRARY for
    # OUTPUT's TYPE arc from RESET_B at SLEW and LOAD (ns, pF), against
    # both levels run in SESSION.
    proc shares {session library output type edge slew load} {
        set arc [::undac::characterise::arc_entry [dict get $session description] [list $output RESET_B $type]]
        set context [::undac::characterise::with_roles $session $arc]
        set delays {}
        set slews {}
        foreach side {0 1} {
            lassign [level_point $context $output $side $slew $load] delay transition
            lappend delays $delay
            lappend slews $transition
        }
        set found {}
        foreach name [list cell_$edge ${edge}_transition] direct [list $delays $slews] {
            lassign [::liberty_read::table $library sg13g2_dfrbp_1 $output RESET_B $type $name] index_1 index_2 rows
            set table [expr {1e3 * [::undac::characterise::interpolate $index_1 $index_2 $rows $slew $load]}]
            lappend found [bound_share $table $direct]
        }
        return $found
    }

    # The preset slew on the grid, where the slower level has the faster
    # edge, and between grid points, where the levels' slews differ by a
    # third, with the other centres of the first three slews and four
    # loads; the clear slew where the clock-high level is the slower by
    # 137 ps and has the faster edge.
    set points {
        preset_grid              {Q_N preset rise 0.0186 0.001}
        preset_between           {Q_N preset rise 0.0576 0.0038}
        preset_centre_57p6_9p4   {Q_N preset rise 0.0576 0.0094}
        preset_centre_57p6_17p8  {Q_N preset rise 0.0576 0.0178}
        preset_centre_135p3_3p8  {Q_N preset rise 0.1353 0.0038}
        preset_centre_135p3_9p4  {Q_N preset rise 0.1353 0.0094}
        preset_centre_135p3_17p8 {Q_N preset rise 0.1353 0.0178}
        clear_slow               {Q   clear  fall 2.5074 0.001}
    }
    # PAIRS: each library with its points, all run in SESSION, which is
    # closed afterwards.
    proc checked {session pairs} {
        foreach {library points} $pairs {
            dict for {name point} $points {
                if {[catch {shares $session $library {*}$point} found]} {
                    set found [list error $found]
                }
                test ${name}_delay_both_levels {lindex $found 0} -within {0.5 0.5}
                test ${name}_slew_both_levels  {lindex $found 1} -within {0.5 0.5}
            }
        }
        ::undac::spice::close_session [dict get $session id]
    }

    # The committed typical library at a grid point where the slower level
    # has the faster edge, between grid points where the clock-high level
    # is the slower and has the faster edge, and at the slow clear.
    variable typical [file join $::undac::root liberty typ_1p20V_25C]
    proc typical_points {prefix} {
        return [list \
            ${prefix}_preset_grid    {Q_N preset rise 0.0186 0.001} \
            ${prefix}_preset_between {Q_N preset rise 0.4851 0.0038} \
            ${prefix}_clear_slow     {Q   clear  fall 2.5074 0.001}]
    }

    checked [::undac::characterise::open_context sg13g2_dfrbp_1 typ_1p20V_25C fresh $spice \
                 [file join $root fresh]] [list \
        $library $points \
        [file join $typical undac_typ_1p20V_25C_fresh.lib] [typical_points typical]]

    # the aged sample on the aged netlist that the flow writes from the
    # duty walk, where the clock-high level is the slower from 0.3294 ns
    # and has the faster edge, and the aged typical library
    lassign [::undac::flow::write_netlist sg13g2_dfrbp_1 typ_1p20V_25C aged10y $root] aged
    checked [::undac::characterise::open_context sg13g2_dfrbp_1 typ_1p20V_25C aged10y $aged \
                 [file join $root aged]] [list \
        [file join $::undac::root liberty sample undac_typ_1p20V_25C_aged10y.lib] {
            aged_preset_grid    {Q_N preset rise 0.3294 0.001}
            aged_preset_between {Q_N preset rise 0.4851 0.0038}
        } \
        [file join $typical undac_typ_1p20V_25C_aged10y.lib] [typical_points aged_typical]]
}
