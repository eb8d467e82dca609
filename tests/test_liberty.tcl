# ------------------------------------------------------------------
# test_liberty.tcl : Liberty writer and arc set
# ------------------------------------------------------------------
source [file join [file dirname [info script]] synthetic.tcl]

namespace eval ::test_liberty {
    namespace import ::harness::test
    namespace import ::synthetic::*
    variable root [file join $::undac::root build test liberty]
    file delete -force $root
    variable cell sg13g2_dfrbp_1
    variable corner typ_1p20V_25C

    proc read_text {path} {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        return $text
    }

    # ------------------------------------------------------------------
    # Written file
    # ------------------------------------------------------------------
    set results [synthetic $cell $corner fresh]
    save $root $cell $corner fresh $results
    set path [file join $root out undac_${corner}_fresh.lib]
    ::undac::liberty::write $corner fresh [list $cell] $root $path "test run"
    set text [read_text $path]

    test first_comment {
        regexp {^/\* undac_typ_1p20V_25C_fresh.lib : written by the undac Liberty writer from test run \*/} $text
    } -true
    test library_name {regexp {library \(undac_typ_1p20V_25C_fresh\)} $text} -true

    # inputs digest in the header, checked against the inputs as they are
    test inputs_in_header {
        expr {[::undac::liberty::stored_inputs $path] eq [::undac::liberty::inputs_digest $corner fresh [list $cell] $root]}
    } -true
    test inputs_unchanged {
        string length [::undac::liberty::check_inputs $path $corner fresh [list $cell] $root]
    } 64
    test inputs_netlist_changed {
        set netlist [::undac::flow::netlist_path $root $corner fresh $cell]
        file copy -force $netlist $netlist.keep
        set handle [open $netlist a]
        puts $handle "VAGE_XP1 XP1_gate D DC 0.034"
        close $handle
        set code [catch {::undac::liberty::check_inputs $path $corner fresh [list $cell] $root} message]
        file rename -force $netlist.keep $netlist
        list $code [string match "*$path was made from other inputs: its header holds * the netlists*" $message]
    } {1 1}
    test inputs_cell_added {
        ::undac::liberty::check_inputs $path $corner fresh [list $cell sg13g2_dfrbp_2] $root
    } -error "*sg13g2_dfrbp_2.sp of the library digest is missing*"
    test inputs_missing_library {
        ::undac::liberty::stored_inputs [file join $root out nokit.lib]
    } -error "*library *nokit.lib is missing*"
    test inputs_no_digest {
        set plain [file join $root out plain.lib]
        set handle [open $plain w]
        puts $handle "library (plain) \{\n\}"
        close $handle
        ::undac::liberty::stored_inputs $plain
    } -error "*plain.lib has no inputs digest in its header*"
    test voltage_map {regexp {voltage_map \(VDD, 1.2\d*\);} $text} -true
    test pg_pins {expr {[regexp {pg_pin \(VDD\)} $text] && [regexp {pg_pin \(VSS\)} $text]}} -true
    test related_power {regexp -all {related_power_pin : VDD;} $text} 5
    test ff_group {regexp {ff \(IQ, IQN\) \{\s*clocked_on : "CLK";\s*next_state : "D";\s*clear : "!RESET_B";} $text} -true
    test header_units {regexp {time_unit : "1ns";} $text} -true
    test header_thresholds {regexp {slew_upper_threshold_pct_rise : 80;} $text} -true

    # arc set against the kit's, every difference listed in the description
    test arc_set_matches_kit {
        set written [::undac::kit::liberty_arcs $cell $corner $path]
        set kit [::undac::kit::liberty_arcs $cell $corner]
        set listed [dict get [::undac::cell::get $cell] kit_differences]
        set missing {}
        foreach arc $kit {
            if {$arc ni $written && ![dict exists $listed $arc]} {
                lappend missing $arc
            }
        }
        foreach arc $written {
            if {$arc ni $kit && ![dict exists $listed $arc]} {
                lappend missing $arc
            }
        }
        set missing
    } {}
    test arc_set_description {
        expr {[::undac::liberty::arcs $cell] eq [::undac::kit::liberty_arcs $cell $corner $path]}
    } -true

    # OpenSTA and Yosys read it without a warning
    set script [file join $root read.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $path"
    puts $handle {puts "cells [llength [get_lib_cells */*]]"}
    close $handle
    test sta_reads {
        set output [exec sta -no_init -exit $script 2>@1]
        expr {[string match "*cells 1*" $output] && ![regexp -nocase {warning|error} $output]}
    } -true
    test yosys_reads {
        set output [exec yosys -q -p "read_liberty -lib $path" 2>@1]
        regexp -nocase {warning|error} $output
    } 0

    # ------------------------------------------------------------------
    # Cells with missing results are not written
    # ------------------------------------------------------------------
    set broken $results
    set rows [llength $::undac::characterise::slews]
    set columns [llength $::undac::characterise::loads]
    set gap [table $rows $columns 0.2]
    lset gap 3 2 {}
    dict set broken delay {Q CLK rising_edge} cell_rise $gap
    save $root $cell $corner fresh $broken
    set missing_path [file join $root out missing.lib]
    test missing_value {::undac::liberty::write $corner fresh [list $cell] $root $missing_path run} \
        -error {*cell_rise has a missing value*}
    test missing_not_written {file exists $missing_path} 0
    test short_table {
        set short $results
        dict set short delay {Q CLK rising_edge} cell_rise [table $rows [expr {$columns - 1}] 0.2]
        save $root $cell $corner fresh $short
        ::undac::liberty::write $corner fresh [list $cell] $root $missing_path run
    } -error "*cell_rise has shape $rows [expr {$columns - 1}], not the grid's $rows $columns*"
    test missing_results_file {
        ::undac::liberty::write $corner fresh [list $cell] [file join $root nowhere] $missing_path run
    } -error {*results file*is missing*}
    test garbled_results_file {
        set garbled [::undac::characterise::results_path $root $corner fresh $cell]
        set handle [open $garbled w]
        puts $handle "meta \{unbalanced"
        close $handle
        ::undac::liberty::write $corner fresh [list $cell] $root $missing_path run
    } -error {*garbled*}
    test missing_section {
        set partial $results
        dict unset partial leakage
        save $root $cell $corner fresh $partial
        ::undac::liberty::write $corner fresh [list $cell] $root $missing_path run
    } -error {*no 'leakage' section*}

    # ------------------------------------------------------------------
    # Stored settings must be the binding of their condition
    # ------------------------------------------------------------------
    set aged [synthetic $cell $corner aged10y]
    save $root $cell $corner aged10y $aged
    set aged_path [file join $root out aged.lib]
    test aged_writes {file exists [::undac::liberty::write $corner aged10y [list $cell] $root $aged_path run]} 1

    # the binding holds, whatever is in force when the library is written
    set saved [::undac::flow::parameters]
    ::undac::flow::set_parameters [dict replace $saved B 600]
    test model_in_force_not_used {
        file exists [::undac::liberty::write $corner aged10y [list $cell] $root $aged_path run]
    } 1
    ::undac::flow::set_parameters $saved

    # results whose stored settings differ from the binding
    foreach {case_name key value pattern} {
        model         parameters    {A 800 B 600}                      {*made with*model A 800 um^-2, B 600 um^-2*bound to*B 300 um^-2*}
        probabilities probabilities {CLK 0.5 D 0.2 RESET_B 1.0}         {*made with*probabilities CLK 0.5 D 0.2*bound to*D 0.5*}
        mission       mission       {years 10 vdd 1.20 temp 100.0}      {*made with mission 10 years at 1.200 V and 100.0 C*bound to mission 10 years at 1.200 V and 125.0 C*}
    } {
        set changed $aged
        set spec [dict get $changed meta spec]
        if {$key eq "parameters"} {
            set value [dict merge [dict get $spec parameters] $value]
        }
        dict set changed meta spec $key $value
        set other ${root}_$case_name
        file delete -force $other
        save $other $cell $corner aged10y $aged
        ::undac::characterise::save_results [::undac::characterise::results_path $other $corner aged10y $cell] \
            [dict merge [dict get $changed meta] [dict create netlist_digest [::synthetic::netlist $other $cell $corner aged10y]]] \
            [dict remove $changed meta]
        test changed_${case_name}_rejected {
            ::undac::liberty::write $corner aged10y [list $cell] $other [file join $other aged.lib] run
        } -error $pattern
    }
    test unbound_rejected {
        set other ${root}_unbound
        file delete -force $other
        save $other $cell $corner aged10y $aged
        file delete -force [file join $other conditions]
        ::undac::liberty::write $corner aged10y [list $cell] $other [file join $other aged.lib] run
    } -error {*has no binding of condition aged10y for sg13g2_dfrbp_1*}

    # ------------------------------------------------------------------
    # Lists of cells, corners and conditions
    # ------------------------------------------------------------------
    variable liberty_script [file join $::undac::root scripts liberty.tcl]
    set lists_root [file join $root lists]
    save $lists_root $cell $corner fresh [synthetic $cell $corner fresh]
    save $lists_root $cell $corner aged10y [synthetic $cell $corner aged10y]

    # exit status and output of the Liberty script
    proc run_script {args} {
        variable liberty_script
        if {[catch {exec [info nameofexecutable] $liberty_script {*}$args 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] end]
            return -code error "exit $status: [string map {"\nchild process exited abnormally" ""} $output]"
        }
        return "exit 0: $output"
    }

    proc written {folder} {
        lsort [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]
    }

    foreach {name arguments pattern} {
        script_empty_cells        {-cells ""}                              {exit 2: *option -cells has an empty value*}
        script_empty_corners      {-corners ""}                            {exit 2: *option -corners has an empty value*}
        script_empty_conditions   {-conditions ""}                         {exit 2: *option -conditions has an empty value*}
        script_unknown_option     {-nokit 1}                               {exit 2: *unknown option '-nokit'*}
        script_unknown_corner     {-corners "typ_1p20V_25C nokit_corner"}  {exit 1: *unknown corner 'nokit_corner'*}
        script_unknown_condition  {-conditions "fresh Aged"}               {exit 1: *unknown condition 'Aged'*}
        script_repeated_condition {-conditions "fresh fresh"}              {exit 1: *-conditions 'fresh fresh' repeats fresh*}
        script_repeated_corner    {-corners "typ_1p20V_25C typ_1p20V_25C"} {exit 1: *-corners*repeats typ_1p20V_25C*}
    } {
        set out [file join $lists_root $name]
        test $name {run_script {*}$arguments -root $lists_root -out $out} -error $pattern
        test ${name}_writes_nothing {file exists $out} 0
    }
    test script_writes_pair {
        run_script -root $lists_root -out [file join $lists_root pair]
        written [file join $lists_root pair]
    } {undac_typ_1p20V_25C_aged10y.lib undac_typ_1p20V_25C_fresh.lib}

    test lists_accepted {::undac::liberty::check_lists "$cell" "$corner typ_1p50V_25C" "fresh aged10y"} {}
    test lists_empty_cells {::undac::liberty::check_lists {} $corner fresh} -error {undac: -cells '' *}
    test lists_blank_corners {::undac::liberty::check_lists $cell "  " fresh} -error {undac: -corners '  ' *}
    test lists_empty_conditions {::undac::liberty::check_lists $cell $corner {}} -error {undac: -conditions '' *}
    test lists_repeated_cell {
        ::undac::liberty::check_lists "$cell nokit_dff $cell" $corner fresh
    } -error "undac: -cells '$cell nokit_dff $cell' repeats $cell"
    test lists_repeated_last_corner {
        ::undac::liberty::check_lists $cell "typ_1p50V_25C $corner $corner" fresh
    } -error "undac: -corners 'typ_1p50V_25C $corner $corner' repeats $corner"
    test lists_garbled {::undac::liberty::check_lists $cell $corner "fresh \{aged10y"} \
        -error "undac: -conditions 'fresh \{aged10y' is not a list*"
    test write_repeated_cell {
        ::undac::liberty::write $corner fresh [list $cell $cell] $lists_root \
            [file join $lists_root repeated.lib] run
    } -error "undac: -cells '$cell $cell' repeats $cell"
    test write_repeated_cell_writes_nothing {file exists [file join $lists_root repeated.lib]} 0

    # ------------------------------------------------------------------
    # Results bound to their cell, corner, condition, grid and netlist
    # ------------------------------------------------------------------
    variable bound_root [file join $root bound]
    variable bound_out [file join $bound_root out.lib]
    save $bound_root $cell $corner fresh [synthetic $cell $corner fresh]
    save $bound_root $cell $corner aged10y [synthetic $cell $corner aged10y]
    set fresh_results [::undac::characterise::results_path $bound_root $corner fresh $cell]
    set aged_results [::undac::characterise::results_path $bound_root $corner aged10y $cell]

    proc write_bound {corner condition} {
        variable cell
        variable bound_root
        variable bound_out
        ::undac::liberty::write $corner $condition [list $cell] $bound_root $bound_out run
    }

    # results file with one meta field replaced or removed
    proc rebind {condition key {value ""}} {
        variable cell
        variable corner
        variable bound_root
        set path [::undac::characterise::results_path $bound_root $corner $condition $cell]
        set results [::undac::characterise::load_results $path]
        set meta [dict get $results meta]
        dict unset results meta
        if {$value eq ""} {
            dict unset meta $key
        } else {
            dict set meta $key $value
        }
        ::undac::characterise::save_results $path $meta $results
        return $path
    }

    test bound_writes {file exists [write_bound $corner fresh]} 1
    file delete $bound_out

    set copied [::undac::characterise::results_path $bound_root typ_1p50V_25C fresh $cell]
    file mkdir [file dirname $copied]
    file copy -force $fresh_results $copied
    netlist $bound_root $cell typ_1p50V_25C fresh
    test corner_copy_rejected {write_bound typ_1p50V_25C fresh} \
        -error "undac: results file $copied was made for corner '$corner', not 'typ_1p50V_25C'"
    test corner_copy_writes_nothing {file exists $bound_out} 0

    set copied [::undac::characterise::results_path $bound_root $corner aged5y $cell]
    file mkdir [file dirname $copied]
    file copy -force $aged_results $copied
    netlist $bound_root $cell $corner aged5y
    test condition_copy_rejected {write_bound $corner aged5y} \
        -error "undac: results file $copied was made for condition 'aged10y', not 'aged5y'"

    set saved [file join $bound_root saved.tcl]
    file copy -force $fresh_results $saved
    test cell_mismatch_rejected {
        file copy -force $saved $fresh_results
        rebind fresh cell nokit_dff
        write_bound $corner fresh
    } -error "undac: results file $fresh_results was made for cell 'nokit_dff', not '$cell'"

    set grid [::undac::characterise::grid]
    set moved $grid
    dict set moved loads [lreplace [dict get $grid loads] 1 1 0.0067]
    test grid_point_moved_rejected {
        file copy -force $saved $fresh_results
        rebind fresh grid $moved
        write_bound $corner fresh
    } -error "undac: results file $fresh_results was made for grid loads '[dict get $moved loads]',\
              not '[dict get $grid loads]'"
    set added $grid
    dict lappend added related_slews 3.0
    test grid_point_added_rejected {
        file copy -force $saved $fresh_results
        rebind fresh grid $added
        write_bound $corner fresh
    } -error "*was made for grid related_slews '* 2.5074 3.0', not '* 2.5074'"
    set short $grid
    dict unset short constraints
    test grid_without_constraints_rejected {
        file copy -force $saved $fresh_results
        rebind fresh grid $short
        write_bound $corner fresh
    } -error "undac: results file $fresh_results has no 'constraints' in its grid"
    set spelt $grid
    dict set spelt slews [lmap value [dict get $grid slews] {format %.8f $value}]
    test grid_same_numbers_accepted {
        file copy -force $saved $fresh_results
        rebind fresh grid $spelt
        file exists [write_bound $corner fresh]
    } 1
    file delete $bound_out

    set extra $grid
    dict set extra steps {0.1 0.2}
    test grid_extra_key_rejected {
        file copy -force $saved $fresh_results
        rebind fresh grid $extra
        write_bound $corner fresh
    } -error "undac: results file $fresh_results was made for grid steps '0.1 0.2',\
              which the grid in force does not have"
    test garbled_grid {
        file copy -force $saved $fresh_results
        rebind fresh grid loads
        write_bound $corner fresh
    } -error "undac: results file $fresh_results has a garbled grid 'loads'"
    test garbled_spec {
        file copy -force $saved $fresh_results
        rebind fresh spec "\{label"
        write_bound $corner fresh
    } -error "undac: results file $fresh_results has a garbled spec '\{label'"
    test garbled_meta {
        set results [::undac::characterise::load_results $saved]
        dict unset results meta
        ::undac::characterise::save_results $fresh_results "cell $cell corner" $results
        write_bound $corner fresh
    } -error "undac: results file $fresh_results has a garbled meta"

    foreach field {cell corner condition grid netlist_digest spec} {
        file copy -force $saved $fresh_results
        test missing_meta_$field {
            rebind fresh $field
            write_bound $corner fresh
        } -error "undac: results file $fresh_results has no '$field' in its meta"
    }
    file copy -force $saved $fresh_results

    set netlist_path [::undac::flow::netlist_path $bound_root $corner fresh $cell]
    set stored_digest [::undac::digest::single $netlist_path]
    ::undac::netlist::write $cell $netlist_path {} [list "condition fresh at $corner, written again"]
    set changed_digest [::undac::digest::single $netlist_path]
    test netlist_changed_rejected {write_bound $corner fresh} \
        -error "undac: results file $fresh_results was made for netlist_digest '$stored_digest',\
                not '$changed_digest' of $netlist_path"
    file delete $netlist_path
    test netlist_missing_rejected {write_bound $corner fresh} \
        -error "undac: netlist $netlist_path of results file $fresh_results is missing"
    test netlist_missing_writes_nothing {file exists $bound_out} 0


    # ------------------------------------------------------------------
    # Values that are not finite numbers
    # ------------------------------------------------------------------
    variable finite_root [file join $root finite]
    variable finite_out [file join $finite_root out.lib]
    set finite_results [::undac::characterise::results_path $finite_root $corner fresh $cell]
    variable clean [synthetic $cell $corner fresh]

    # writes RESULTS with VALUE at KEYS and returns the writer's error
    proc planted {keys value} {
        variable clean
        variable cell
        variable corner
        variable finite_root
        variable finite_out
        set results $clean
        dict set results {*}$keys $value
        save $finite_root $cell $corner fresh $results
        ::undac::liberty::write $corner fresh [list $cell] $finite_root $finite_out run
    }

    proc planted_cell {keys row column value} {
        variable clean
        set table [dict get $clean {*}$keys]
        if {$column eq ""} {
            lset table $row $value
        } else {
            lset table $row $column $value
        }
        planted $keys $table
    }

    set delay_keys [list delay {Q CLK rising_edge} cell_rise]
    foreach {name value} {Inf Inf minus_inf -Inf NaN NaN lower_nan nan overflow 1e400 word fast} {
        test nonfinite_delay_$name {planted_cell $delay_keys 3 2 $value} \
            -error "undac: results file $finite_results: $cell arc 'Q CLK rising_edge' table cell_rise\
                    has '$value', not a finite number, at row 4 of 7, column 3 of 9"
    }
    test nonfinite_delay_not_written {file exists $finite_out} 0
    test missing_value_index {planted_cell $delay_keys 6 8 {}} \
        -error "undac: results file $finite_results: $cell arc 'Q CLK rising_edge' table cell_rise\
                has a missing value at row 7 of 7, column 9 of 9"
    test nonfinite_first_entry {planted_cell [list delay {Q_N CLK rising_edge} fall_power] 0 0 -inf} \
        -error "*arc 'Q_N CLK rising_edge' table fall_power has '-inf', not a finite number, at row 1 of 7, column 1 of 9"
    test nonfinite_constraint {planted_cell [list constraint {D CLK setup_rising} fall_constraint] 2 7 NaN} \
        -error "*arc 'D CLK setup_rising' table fall_constraint has 'NaN', not a finite number, at row 3 of 7, column 8 of 8"
    test nonfinite_pulse {planted_cell [list constraint {CLK CLK min_pulse_width} rise_constraint] 4 "" Inf} \
        -error "*arc 'CLK CLK min_pulse_width' table rise_constraint has 'Inf', not a finite number, at position 5 of 7"
    test nonfinite_passive {planted_cell [list passive RESET_B fall_power] 6 "" nan} \
        -error "undac: results file $finite_results: $cell passive power of RESET_B table fall_power\
                has 'nan', not a finite number, at position 7 of 7"
    test short_passive {
        planted [list passive D rise_power] [lrange [dict get $clean passive D rise_power] 1 end]
    } -error "*passive power of D table rise_power has shape 6, not the grid's 7"
    test missing_passive {
        set results $clean
        dict unset results passive CLK
        save $finite_root $cell $corner fresh $results
        ::undac::liberty::write $corner fresh [list $cell] $finite_root $finite_out run
    } -error "undac: results file $finite_results: $cell has no passive power of CLK"
    test missing_arc {
        set results $clean
        dict unset results constraint {RESET_B CLK removal_rising}
        save $finite_root $cell $corner fresh $results
        ::undac::liberty::write $corner fresh [list $cell] $finite_root $finite_out run
    } -error "undac: results file $finite_results: $cell has no tables of arc 'RESET_B CLK removal_rising'"
    test missing_arc_not_written {file exists $finite_out} 0

    # a withheld arc is run and stored but not written
    test withheld_not_written {
        set kept [::undac::cell::get $cell]
        dict set ::undac::cell::cells $cell withheld {{RESET_B CLK removal_rising} {made up for the test}}
        save $finite_root $cell $corner fresh $clean
        set code [catch {::undac::liberty::write $corner fresh [list $cell] $finite_root $finite_out run} message]
        set arcs [::undac::liberty::arcs $cell]
        dict set ::undac::cell::cells $cell $kept
        set text [read_text $finite_out]
        file delete $finite_out
        list $code [regexp {timing_type : removal_rising;} $text] [regexp {timing_type : recovery_rising;} $text] \
            [lsearch -all -inline -index 2 $arcs removal_rising]
    } {0 0 1 {}}
    test withheld_other_arc {
        ::undac::liberty::withheld [dict create withheld {{RESET_B CLK removal_rising} why}] {RESET_B CLK recovery_rising}
    } 0
    test withheld_none {::undac::liberty::withheld [::undac::cell::get $cell] {RESET_B CLK removal_rising}} 0
    test nonfinite_capacitance {planted [list capacitance D fall] Inf} \
        -error "undac: results file $finite_results: $cell capacitance of D fall has 'Inf', not a finite number"
    test missing_capacitance {planted [list capacitance CLK] {rise 0.002}} \
        -error "undac: results file $finite_results: $cell capacitance of CLK fall is missing"
    test nonfinite_leakage {
        planted leakage {!CLK&!D&!RESET_B&!Q&Q_N 450 CLK&D&RESET_B&Q&!Q_N NaN}
    } -error "undac: results file $finite_results: $cell leakage when 'CLK&D&RESET_B&Q&!Q_N'\
              has 'NaN', not a finite number"
    test empty_leakage {planted leakage {}} \
        -error "undac: results file $finite_results: $cell has no leakage states"
    test odd_leakage {planted leakage {!CLK&!D&!RESET_B&!Q&Q_N 450 CLK&D&RESET_B&Q&!Q_N}} \
        -error "undac: results file $finite_results: $cell leakage '*' is not pairs of state and value"
    test garbled_delay_section {planted delay "\{Q CLK"} \
        -error "undac: results file $finite_results: $cell delay section is garbled"
    test garbled_arc_tables {planted [list constraint {D CLK hold_rising}] rise_constraint} \
        -error "undac: results file $finite_results: $cell arc 'D CLK hold_rising' tables are garbled"
    test garbled_table {planted [list delay {Q CLK rising_edge} cell_fall] "\{0.1 0.2"} \
        -error "*arc 'Q CLK rising_edge' table cell_fall is not a list*"
    test nonfinite_none_written {file exists $finite_out} 0
    test finite_writes {
        save $finite_root $cell $corner fresh $clean
        file exists [::undac::liberty::write $corner fresh [list $cell] $finite_root $finite_out run]
    } 1

    # ------------------------------------------------------------------
    # Libraries of one call written together
    # ------------------------------------------------------------------
    set pair_root [file join $root pair]
    set pair_out [file join $pair_root out]
    save $pair_root $cell $corner fresh [synthetic $cell $corner fresh]
    save $pair_root $cell $corner aged10y [synthetic $cell $corner aged10y]
    set fresh_lib [file join $pair_out undac_${corner}_fresh.lib]
    set aged_lib [file join $pair_out undac_${corner}_aged10y.lib]

    test pair_first_call {run_script -root $pair_root -out $pair_out -run first} "exit 0: wrote $fresh_lib\nwrote $aged_lib"
    set fresh_text [read_text $fresh_lib]
    set aged_text [read_text $aged_lib]
    set aged_results [::undac::characterise::results_path $pair_root $corner aged10y $cell]
    file delete $aged_results
    test pair_second_fails {run_script -root $pair_root -out $pair_out -run second} \
        -error "exit 1: undac: results file $aged_results is missing"
    test pair_first_kept {expr {[read_text $fresh_lib] eq $fresh_text}} 1
    test pair_second_kept {expr {[read_text $aged_lib] eq $aged_text}} 1
    test pair_no_temporary {written $pair_out} [lsort [list [file tail $aged_lib] [file tail $fresh_lib]]]

    save $pair_root $cell $corner aged10y [synthetic $cell $corner aged10y]
    test pair_returns_paths {
        ::undac::liberty::write_libraries $cell $corner {fresh aged10y} $pair_root $pair_out third
    } [list $fresh_lib $aged_lib]
    test pair_rewritten {
        list [string match "*from third*" [read_text $fresh_lib]] [string match "*from third*" [read_text $aged_lib]]
    } {1 1}
    test pair_lists_checked_first {
        ::undac::liberty::write_libraries $cell $corner {fresh fresh} [file join $pair_root nowhere] $pair_out fourth
    } -error "undac: -conditions 'fresh fresh' repeats fresh"

    # files under temporary names, with old copies of A and B beside them
    variable files_root [file join $root files]
    proc old_pair {} {
        variable files_root
        file delete -force $files_root
        file mkdir $files_root
        foreach name {a b} {
            set handle [open [file join $files_root $name.lib] w]
            puts -nonewline $handle "old $name"
            close $handle
        }
    }

    proc contents {} {
        variable files_root
        lmap name [written $files_root] {
            set path [file join $files_root $name]
            list $name [expr {[file isdirectory $path] ? "folder" : [read_text $path]}]
        }
    }

    old_pair
    set blocker [file join $files_root blocker]
    close [open $blocker w]
    test files_blocked_folder {
        ::undac::liberty::write_files [dict create [file join $files_root a.lib] "new a" \
                                           [file join $blocker b.lib] "new b"]
    } -error "*[file join $blocker]*"
    test files_blocked_folder_kept {contents} {{a.lib {old a}} {b.lib {old b}} {blocker {}}}

    old_pair
    file mkdir [file join $files_root c.lib]
    test files_folder_target {
        ::undac::liberty::write_files [dict create [file join $files_root a.lib] "new a" \
                                           [file join $files_root c.lib] "new c"]
    } -error "undac: [file join $files_root c.lib] is not a file*"
    test files_folder_target_kept {contents} {{a.lib {old a}} {b.lib {old b}} {c.lib folder}}

    old_pair
    test files_written {
        ::undac::liberty::write_files [dict create [file join $files_root a.lib] "new a" \
                                           [file join $files_root d.lib] "new d"]
        contents
    } {{a.lib {new a}} {b.lib {old b}} {d.lib {new d}}}

    # a move that fails puts back every file of the call
    old_pair
    test place_restores {
        set handle [open [file join $files_root a.lib.new] w]
        puts -nonewline $handle "new a"
        close $handle
        ::undac::liberty::place [list [file join $files_root a.lib.new] [file join $files_root a.lib] \
                                     [file join $files_root b.lib.new] [file join $files_root b.lib]]
    } -error "*b.lib.new*"
    test place_restores_kept {contents} {{a.lib {old a}} {b.lib {old b}}}
    old_pair
    test place_removes_new {
        set handle [open [file join $files_root e.lib.new] w]
        puts -nonewline $handle "new e"
        close $handle
        ::undac::liberty::place [list [file join $files_root e.lib.new] [file join $files_root e.lib] \
                                     [file join $files_root f.lib.new] [file join $files_root b.lib]]
    } -error "*f.lib.new*"
    test place_removes_new_kept {contents} {{a.lib {old a}} {b.lib {old b}}}
}
