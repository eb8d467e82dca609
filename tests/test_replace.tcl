# ------------------------------------------------------------------
# test_replace.tcl : when-less clear and preset groups written again
# ------------------------------------------------------------------
namespace eval ::test_replace {
    namespace import ::harness::test
    variable root [file join $::undac::root build test replace]
    variable typical [file join $::undac::root liberty typ_1p20V_25C undac_typ_1p20V_25C_fresh.lib]
    variable sample  [file join $::undac::root liberty sample undac_typ_1p20V_25C_fresh.lib]
    file delete -force $root
    file mkdir $root

    proc read_text {path} {
        return [::undac::characterise::read_file $path]
    }
    proc write_text {path text} {
        file mkdir [file dirname $path]
        ::undac::characterise::write_file $path $text
    }
    # Lines of the groups of CELL in TEXT as {head lines ...}.
    proc groups {text cell} {
        set lines [split $text \n]
        set found {}
        foreach group [::undac::liberty::asynchronous_groups $lines $cell \
                           [::undac::liberty::asynchronous_keys $cell] test] {
            lassign $group first last head
            lappend found $head [lrange $lines $first $last]
        }
        return $found
    }
    # TEXT without the lines of the cell group of CELL.
    proc without_cell {text cell} {
        set lines [split $text \n]
        lassign [::undac::liberty::cell_range $lines $cell test] first last
        return [join [lreplace $lines $first $last] \n]
    }
    # TEXT without the asynchronous groups of CELL.
    proc without_groups {text cell} {
        set lines [split $text \n]
        foreach group [lreverse [::undac::liberty::asynchronous_groups $lines $cell \
                                     [::undac::liberty::asynchronous_keys $cell] test]] {
            lassign $group first last
            set lines [lreplace $lines $first $last]
        }
        return [join $lines \n]
    }

    # ------------------------------------------------------------------
    # Arcs of a session of the asynchronous arcs alone
    # ------------------------------------------------------------------
    test asynchronous_keys_dfrbp_1 {::undac::liberty::asynchronous_keys sg13g2_dfrbp_1} \
        {{Q RESET_B clear} {Q_N RESET_B preset}}
    test asynchronous_keys_dllrq_1 {::undac::liberty::asynchronous_keys sg13g2_dllrq_1} \
        {{Q RESET_B clear} {Q RESET_B preset}}
    test asynchronous_keys_sdfbbp_1 {::undac::liberty::asynchronous_keys sg13g2_sdfbbp_1} \
        {{Q RESET_B clear} {Q SET_B preset} {Q_N RESET_B preset} {Q_N SET_B clear}}
    test asynchronous_keys_none {::undac::liberty::asynchronous_keys sg13g2_dlhq_1} {}
    # the resting arc and the arcs that the description withholds are not
    # left out again
    test other_keys_dfrbp_2 {::undac::liberty::other_keys sg13g2_dfrbp_2} \
        {{Q_N CLK rising_edge} {D CLK setup_rising} {RESET_B CLK recovery_rising} {RESET_B CLK removal_rising} {CLK CLK min_pulse_width} {RESET_B RESET_B min_pulse_width}}
    test other_keys_dllrq_1 {::undac::liberty::other_keys sg13g2_dllrq_1} \
        {{Q D combinational} {D GATE_N hold_rising} {RESET_B RESET_B min_pulse_width}}
    test other_keys_none {::undac::liberty::other_keys sg13g2_dlhq_1} \
        -error {*sg13g2_dlhq_1 has no when-less clear or preset arc*}
    test other_keys_accepted {
        ::undac::flow::leave sg13g2_sdfbbp_1 [::undac::liberty::other_keys sg13g2_sdfbbp_1] skip
        set description [::undac::flow::session_description [::undac::cell::get sg13g2_sdfbbp_1] skip]
        set kept [lmap arc [dict get $description arcs] {::undac::characterise::arc_key $arc}]
        ::undac::flow::leave sg13g2_sdfbbp_1 {} skip
        set kept
    } {{Q CLK rising_edge} {Q RESET_B clear} {Q SET_B preset} {Q_N RESET_B preset} {Q_N SET_B clear}}

    # ------------------------------------------------------------------
    # Groups of the committed typical library and the sample
    # ------------------------------------------------------------------
    # The old library is the committed typical one without its
    # replaced-groups line and with a digit added to every table value of
    # the sg13g2_dfrbp_1 groups; the new groups are the sample's.
    proc perturbed {text cell} {
        set lines [split $text \n]
        foreach group [::undac::liberty::asynchronous_groups $lines $cell \
                           [::undac::liberty::asynchronous_keys $cell] test] {
            lassign $group first last
            for {set index $first} {$index <= $last} {incr index} {
                set line [lindex $lines $index]
                if {[regexp {^\s+"[-0-9., ]+"} $line]} {
                    lset lines $index [regsub -all {(\d)(?=[,"])} $line {\17}]
                }
            }
        }
        return [join $lines \n]
    }
    set plain [join [lsearch -all -inline -not -glob [split [read_text $typical] \n] "/\\* replaced groups : *"] \n]
    set old [perturbed $plain sg13g2_dfrbp_1]
    set new [read_text $sample]
    test perturbed_values_only {
        expr {[without_groups $old sg13g2_dfrbp_1] eq [without_groups $plain sg13g2_dfrbp_1]}
    } 1
    test groups_found {
        lmap {head lines} [groups $old sg13g2_dfrbp_1] {list [dict get $head pin] [dict get $head group] [dict get $head related_pin]}
    } {{Q timing RESET_B} {Q internal_power RESET_B} {Q_N timing RESET_B} {Q_N internal_power RESET_B}}
    test groups_differ_before {
        expr {[groups $old sg13g2_dfrbp_1] eq [groups $new sg13g2_dfrbp_1]}
    } 0
    set replaced [::undac::liberty::replace_groups $old $new sg13g2_dfrbp_1 typical sample]
    test replaced_groups_are_new {
        expr {[groups $replaced sg13g2_dfrbp_1] eq [groups $new sg13g2_dfrbp_1]}
    } 1
    test replaced_rest_of_cell_kept {
        expr {[without_groups $replaced sg13g2_dfrbp_1] eq [without_groups $old sg13g2_dfrbp_1]}
    } 1
    test replaced_other_cells_kept {
        expr {[without_cell $replaced sg13g2_dfrbp_1] eq [without_cell $old sg13g2_dfrbp_1]}
    } 1
    test replaced_line_count {
        expr {[llength [split $replaced \n]] - [llength [split $old \n]]}
    } 0
    test replaced_again_same {
        expr {[::undac::liberty::replace_groups $replaced $new sg13g2_dfrbp_1 typical sample] eq $replaced}
    } 1

    # Bad input: a missing cell, an extra or a missing group, groups out of
    # order, an unclosed group.
    test replace_cell_missing {
        ::undac::liberty::replace_groups $old $new sg13g2_dfrbp_2 typical sample
    } -error {*sample holds 0 groups of cell sg13g2_dfrbp_2, not one*}
    set doubled [string map [list "        timing_type : clear;" "        timing_type : preset;"] $new]
    test replace_timing_group_wrong {
        ::undac::liberty::replace_groups $old $doubled sg13g2_dfrbp_1 typical doubled
    } -error {*doubled: the when-less clear and preset timing groups of sg13g2_dfrbp_1 are*}
    set with_when [string map [list "        timing_type : preset;" "        timing_type : preset;\n        when : \"CLK\";"] $new]
    test replace_timing_group_with_when {
        ::undac::liberty::replace_groups $old $with_when sg13g2_dfrbp_1 typical with_when
    } -error {*with_when: the when-less clear and preset timing groups of sg13g2_dfrbp_1 are {Q RESET_B clear}, its description*}
    set lines [split $new \n]
    set power [lindex [lsearch -all -index 2 -inline [::undac::liberty::asynchronous_groups $lines sg13g2_dfrbp_1 \
                  [::undac::liberty::asynchronous_keys sg13g2_dfrbp_1] sample] *internal_power*] 0]
    lassign $power first last
    set no_power [join [lreplace $lines $first $last] \n]
    test replace_power_group_missing {
        ::undac::liberty::replace_groups $old $no_power sg13g2_dfrbp_1 typical no_power
    } -error {*typical holds 4 groups of the asynchronous arcs of sg13g2_dfrbp_1, no_power 3*}
    test replace_power_group_missing_other_way {
        ::undac::liberty::replace_groups $no_power $old sg13g2_dfrbp_1 no_power typical
    } -error {*no_power holds 3 groups of the asynchronous arcs of sg13g2_dfrbp_1, typical 4*}
    set sense [string map [list "        timing_sense : positive_unate;\n        timing_type : clear;" \
                               "        timing_sense : negative_unate;\n        timing_type : clear;"] $new]
    test replace_head_differs {
        ::undac::liberty::replace_groups $old $sense sg13g2_dfrbp_1 typical sense
    } -error {*differ in order or kind*}
    set cut [join [lrange $lines 0 [expr {$first + 3}]] \n]
    test replace_cut_short {
        ::undac::liberty::replace_groups $old $cut sg13g2_dfrbp_1 typical cut
    } -error {*cut: the group opened on line * is not closed*}
    set unclosed [join [lreplace $lines $last $last] \n]
    test replace_brace_missing {
        ::undac::liberty::replace_groups $old $unclosed sg13g2_dfrbp_1 typical unclosed
    } -error {*unclosed: the when-less clear and preset timing groups of sg13g2_dfrbp_1 are {Q RESET_B clear, Q RESET_B preset}*}

    # ------------------------------------------------------------------
    # Header line
    # ------------------------------------------------------------------
    set line [::undac::liberty::replaced_line {sg13g2_dfrbp_1 sg13g2_sdfbbp_1} "make async-arcs CORNER=typ_1p20V_25C" \
                  {delay.tcl 00aa kit.tcl 11bb}]
    test replaced_line_text {
        string match "/\\* replaced groups : the timing and internal_power groups of the when-less clear and preset arcs\
                      of sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 are written again from make async-arcs CORNER=typ_1p20V_25C,\
                      measured by code * (undac/delay.tcl, undac/kit.tcl); every other group comes from the run\
                      of the first line \\*/" $line
    } 1
    test replaced_line_one_cell {
        string match "*arcs of sg13g2_dllrq_1 are written*" \
            [::undac::liberty::replaced_line sg13g2_dllrq_1 run {delay.tcl 00aa}]
    } 1
    test replaced_line_three_cells {
        string match "*arcs of a, b and c are written*" [::undac::liberty::replaced_line {a b c} run {delay.tcl 00aa}]
    } 1
    # The typical library has no sources line, the sample one; a second
    # call replaces the line it wrote.
    set head_old [lrange [split [::undac::liberty::with_replaced_line $old $line typical] \n] 0 3]
    test replaced_line_after_inputs {
        list [string match "/\\* inputs *" [lindex $head_old 1]] [expr {[lindex $head_old 2] eq $line}] \
            [string match "/\\* ---*" [lindex $head_old 3]]
    } {1 1 1}
    set head_new [lrange [split [::undac::liberty::with_replaced_line $new $line sample] \n] 0 3]
    test replaced_line_after_sources {
        list [string match "/\\* sources *" [lindex $head_new 2]] [expr {[lindex $head_new 3] eq $line}]
    } {1 1}
    test replaced_line_once {
        set once [::undac::liberty::with_replaced_line $old $line typical]
        set twice [::undac::liberty::with_replaced_line $once [string map {sg13g2_sdfbbp_1 sg13g2_dfrbp_2} $line] typical]
        list [llength [lsearch -all -glob [split $twice \n] "/\\* replaced groups : *"]] \
            [string match "*sg13g2_dfrbp_2 are written*" $twice] [string match "*sg13g2_sdfbbp_1 are written*" $twice] \
            [expr {[llength [split $twice \n]] - [llength [split $old \n]]}]
    } {1 1 0 1}
    test replaced_line_twice_found {
        set once [::undac::liberty::with_replaced_line $old $line typical]
        ::undac::liberty::with_replaced_line "$line\n$once" $line twice
    } -error {*twice holds 2 replaced-groups lines*}
    test replaced_line_no_inputs {
        ::undac::liberty::with_replaced_line [join [lrange [split $old \n] 2 end] \n] $line headless
    } -error {*headless has no inputs line at its head*}
    # the header test of the writer skips such a line
    test replaced_line_is_one_comment {regexp {^/\* .* \*/$} $line} 1

    # ------------------------------------------------------------------
    # Committed folder
    # ------------------------------------------------------------------
    set folder [file join $root typ_1p20V_25C]
    write_text [file join $folder undac_typ_1p20V_25C_fresh.lib] $old
    set run "make async-arcs CORNER=typ_1p20V_25C"
    test folder_no_cells {
        ::undac::liberty::replace_folder $folder [file join $root from] {} $run
    } -error {*no cell whose asynchronous groups to write again*}
    test folder_empty {
        file mkdir [file join $root none typ_1p20V_25C]
        ::undac::liberty::replace_folder [file join $root none typ_1p20V_25C] [file join $root from] sg13g2_dfrbp_1 $run
    } -error {*holds no library*}
    test folder_not_a_corner {
        write_text [file join $root nokit_corner undac_typ_1p20V_25C_fresh.lib] $old
        ::undac::liberty::replace_folder [file join $root nokit_corner] [file join $root from] sg13g2_dfrbp_1 $run
    } -error {*unknown corner 'nokit_corner'*}
    test folder_bad_run {
        ::undac::liberty::replace_folder $folder [file join $root from] sg13g2_dfrbp_1 "a */ b"
    } -error {*holds '\*/'*}
    test folder_new_missing {
        ::undac::liberty::replace_folder $folder [file join $root from] sg13g2_dfrbp_1 $run
    } -error "*library [file join $root from sg13g2_dfrbp_1 liberty undac_typ_1p20V_25C_fresh.lib] is missing; make async-arcs writes it*"
    # a library without a sources line, and one measured by the checkout's
    # code (the sample) whose netlists are not under its folder
    test folder_new_unmeasured {
        write_text [file join $root old sg13g2_dfrbp_1 liberty undac_typ_1p20V_25C_fresh.lib] $old
        ::undac::liberty::replace_folder $folder [file join $root old] sg13g2_dfrbp_1 $run
    } -error {*was measured by code other than the checkout's (sources none, checkout *}
    test folder_new_inputs_missing {
        write_text [file join $root from sg13g2_dfrbp_1 liberty undac_typ_1p20V_25C_fresh.lib] $new
        ::undac::liberty::replace_folder $folder [file join $root from] sg13g2_dfrbp_1 $run
    } -error {*input * of the library digest is missing*}
    test folder_badly_named {
        write_text [file join $root odd typ_1p20V_25C nokit.lib] $old
        ::undac::liberty::replace_folder [file join $root odd typ_1p20V_25C] [file join $root from] sg13g2_dfrbp_1 $run
    } -error {*nokit.lib is not named undac_typ_1p20V_25C_CONDITION.lib*}
    test folder_other_corner_named {
        write_text [file join $root other typ_1p20V_25C undac_slow_1p08V_125C_fresh.lib] $old
        ::undac::liberty::replace_folder [file join $root other typ_1p20V_25C] [file join $root from] sg13g2_dfrbp_1 $run
    } -error {*undac_slow_1p08V_125C_fresh.lib is not named undac_typ_1p20V_25C_CONDITION.lib*}
    # a label of the user's own may hold an underscore
    test folder_own_label {
        write_text [file join $root own typ_1p20V_25C undac_typ_1p20V_25C_d_high.lib] $old
        ::undac::liberty::replace_folder [file join $root own typ_1p20V_25C] [file join $root from] sg13g2_dfrbp_1 $run
    } -error "*library [file join $root from sg13g2_dfrbp_1 liberty undac_typ_1p20V_25C_d_high.lib] is missing*"
    test folder_left_as_it_was {expr {[read_text [file join $folder undac_typ_1p20V_25C_fresh.lib]] eq $old}} 1
}
