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

    # arc set against the kit's: a difference is listed in the description,
    # or the arc is withheld, which its own list gives with the reason
    test arc_set_matches_kit {
        set written [::undac::kit::liberty_arcs $cell $corner $path]
        set kit [::undac::kit::liberty_arcs $cell $corner]
        set description [::undac::cell::get $cell]
        set listed [dict get $description kit_differences]
        dict unset ::undac::cell::cells $cell withheld
        set described [::undac::liberty::arcs $cell]
        dict set ::undac::cell::cells $cell $description
        set withheld [lmap arc $described {expr {$arc in [::undac::liberty::arcs $cell] ? [continue] : $arc}}]
        set missing {}
        foreach arc $kit {
            if {$arc ni $written && ![dict exists $listed $arc] && $arc ni $withheld} {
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
    test read_back {read_back $path $root} {1 0 0}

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

    foreach field {cell corner condition grid netlist_digest spec sources} {
        file copy -force $saved $fresh_results
        test missing_meta_$field {
            rebind fresh $field
            write_bound $corner fresh
        } -error "undac: results file $fresh_results has no '$field' in its meta"
    }
    # sources that are no list of package files and digests
    foreach {case_name sources message} [list \
        sources_odd      "\{delay.tcl"                    "garbled sources '\{delay.tcl'" \
        sources_no_file  "delay [string repeat a 64]"     "garbled sources: 'delay [string repeat a 64]' is no package file and digest" \
        sources_short    "delay.tcl [string repeat a 63]" "garbled sources: 'delay.tcl [string repeat a 63]' is no package file and digest"] {
        file copy -force $saved $fresh_results
        test meta_$case_name {
            rebind fresh sources $sources
            write_bound $corner fresh
        } -error "undac: results file $fresh_results has $message"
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
    # the last column of the constraint index, and a position of the pulse
    # index, counted on the grid in force
    set rows [llength $::undac::characterise::constraints]
    set columns [llength $::undac::characterise::related_slews]
    test nonfinite_constraint {
        planted_cell [list constraint {D CLK setup_rising} fall_constraint] 2 [expr {$columns - 1}] NaN
    } -error "*arc 'D CLK setup_rising' table fall_constraint has 'NaN', not a finite number,\
              at row 3 of $rows, column $columns of $columns"
    test nonfinite_pulse {planted_cell [list constraint {CLK CLK min_pulse_width} rise_constraint] 4 "" Inf} \
        -error "*arc 'CLK CLK min_pulse_width' table rise_constraint has 'Inf', not a finite number, at position 5 of $rows"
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

    # a session that left the withheld arcs out (characterize_cells
    # -withheld skip) writes the same arcs, and the header says so; a
    # results file with some of them but not all is refused
    # descriptions changed for one test each, then put back
    proc with_withheld {name withheld script} {
        set kept [::undac::cell::get $name]
        dict set ::undac::cell::cells $name withheld $withheld
        set code [catch {uplevel 1 $script} result options]
        dict set ::undac::cell::cells $name $kept
        return -options $options $result
    }
    test withheld_skipped_written {
        set results $clean
        dict unset results constraint {RESET_B CLK removal_rising}
        dict unset results constraint {RESET_B CLK recovery_rising}
        save $finite_root $cell $corner fresh $results
        with_withheld $cell \
            {{RESET_B CLK removal_rising} {made up} {RESET_B CLK recovery_rising} {made up too}} {
            ::undac::liberty::write $corner fresh [list $cell] $finite_root $finite_out run
        }
        set text [regsub -all {\s+} [read_text $finite_out] " "]
        list [regexp {The sessions of sg13g2_dfrbp_1 did not run them \(characterize_cells -withheld skip\)} $text] \
            [regexp {timing_type : removal_rising} $text]
    } {1 0}
    test withheld_partly_stored {
        set results $clean
        dict unset results constraint {RESET_B CLK removal_rising}
        save $finite_root $cell $corner fresh $results
        with_withheld $cell \
            {{RESET_B CLK removal_rising} {made up} {RESET_B CLK recovery_rising} {made up too}} {
            ::undac::liberty::write $corner fresh [list $cell] $finite_root $finite_out run
        }
    } -error "*the results of $cell hold 1 of its 2 withheld arcs"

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
        -error "exit 1: undac: results file $aged_results is missing, made by `[::undac::results_command [list $cell] $corner aged10y $pair_root]`"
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
    } -error "undac: cannot make the folder $blocker for the library b.lib: *"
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

    # ------------------------------------------------------------------
    # Header comment: how the library was made
    # ------------------------------------------------------------------
    variable about_root [file join $root about]
    variable about_out [file join $about_root out]
    # the flip-flop as the CI sample writes it: its withheld arcs left out
    # of the sessions, and under sample_root the arcs of the Makefile's
    # SAMPLE_LEAVE too (make sample), so the header matches the committed
    # one
    variable sample_root [file join $root about_sample]
    set makefile [read_text [file join $::undac::root Makefile]]
    if {![regexp -line {^SAMPLE_LEAVE\s*:=\s*(.*)$} $makefile -> sample_leave]} {
        set sample_leave "no SAMPLE_LEAVE in the Makefile"
    }
    foreach condition {fresh aged10y} {
        set results [synthetic $cell $corner $condition]
        if {[dict exists [::undac::cell::get $cell] withheld]} {
            foreach key [dict keys [dict get [::undac::cell::get $cell] withheld]] {
                dict unset results constraint $key
            }
        }
        save $about_root $cell $corner $condition $results
        foreach key $sample_leave {
            dict unset results constraint $key
        }
        save $sample_root $cell $corner $condition $results
    }

    # The header comment of a written file: the lines from the third up to
    # the library group.
    # The ruled block of a header, below the one-line comments (run,
    # inputs and, where there is one, sources).
    proc header_of {path} {
        set lines [split [read_text $path] \n]
        set end [lsearch -regexp $lines {^library \(}]
        set start 0
        while {[regexp {^/\* .* \*/$} [lindex $lines $start]]} {
            incr start
        }
        join [lrange $lines $start [expr {$end - 1}]] \n
    }

    # One label and value line of the header block.
    proc header_row {header label} {
        if {![regexp -line "^   [string map {( \\( ) \\)} $label]\\s+(\\S.*)$" $header -> value]} {
            return "no $label line"
        }
        return $value
    }

    # settings in force when written, other than those stored
    set saved_parameters [::undac::flow::parameters]
    ::undac::flow::set_parameters [dict replace $saved_parameters A 900 B 600]
    ::undac::flow::leave $cell $sample_leave skip
    set about_paths [::undac::liberty::write_libraries $cell $corner {fresh aged10y} $sample_root $about_out "about test"]
    ::undac::flow::leave $cell {} skip
    ::undac::flow::set_parameters $saved_parameters
    lassign $about_paths about_fresh about_aged
    set fresh_header [header_of $about_fresh]
    set aged_header [header_of $about_aged]

    # the third line: one digest over the package files that the cell's
    # units read, as the checkout gives it, and their names
    test about_sources_line {
        set line [lindex [split [read_text $about_aged] \n] 2]
        set files [::undac::characterise::measurement_files [::undac::cell::get $cell]]
        list [expr {[::undac::liberty::stored_sources $about_aged] eq [::undac::liberty::checkout_sources [list $cell]]}] \
            [string match "* : measurement code [join [lmap name $files {set name undac/$name}] {, }] \*/" $line]
    } {1 1}
    test about_inputs_line_kept {
        set lines [split [read_text $about_aged] \n]
        list [regexp {^/\* inputs [0-9a-f]{64} : netlists, cell descriptions, deck template, kit model files \*/$} \
                  [lindex $lines 1]] \
            [expr {[::undac::liberty::stored_inputs $about_aged]
                   eq [::undac::liberty::inputs_digest $corner aged10y [list $cell] $about_root]}]
    } {1 1}
    test about_ruled_block {
        list [regexp {^/\* -{76}\n} $aged_header] [regexp {\n   -{76} \*/$} $aged_header] \
            [regexp -all {\*/} $aged_header] [regexp -all {/\*} $aged_header]
    } {1 1 1 1}
    test about_corner {header_row $aged_header corner} "$corner (mos_tt, 1.20 V, 25 C)"
    test about_condition {list [header_row $aged_header condition] [header_row $fresh_header condition]} {aged10y fresh}
    test about_mission {
        lmap label {{stress years} {stress supply} {stress temperature}} {header_row $aged_header $label}
    } {10 {1.200 V} {125.0 C}}
    test about_model_stored {header_row $aged_header model} {A 800 um^-2, B 300 um^-2}
    test about_example_sentence {
        regexp -line {^\s+A and B are the example values, illustrative and not fitted to SG13G2 silicon$} $aged_header
    } 1
    test about_probabilities {header_row $aged_header probabilities} "$cell: CLK 0.5, D 0.5, RESET_B 1.0"
    test about_fresh_no_shift {
        list [header_row $fresh_header {threshold shift}] [regexp {stress years|model|probabilities|example} $fresh_header]
    } {{none (no stress is applied)} 0}
    test about_aged_comment_attribute {
        regexp -line {^  comment : "undac aged10y tables of typ_1p20V_25C from ngspice, 10 years at 1.200 V and 125.0 C";$} \
            [read_text $about_aged]
    } 1
    test about_fresh_comment_attribute {
        regexp -line {^  comment : "undac fresh tables of typ_1p20V_25C from ngspice, no threshold shift";$} \
            [read_text $about_fresh]
    } 1

    # A and B other than the example's, each one alone, and a constant
    # that differs from its default
    foreach {case_name changes model_line} {
        a_differs      {A 801}          {A 801 um^-2, B 300 um^-2}
        b_differs      {B 299}          {A 800 um^-2, B 299 um^-2}
        constant_set   {Ea 0.12 V0 1.1} {A 800 um^-2, B 300 um^-2, Ea 0.12 eV, V0 1.1 V}
    } {
        set other [file join $about_root $case_name]
        ::undac::flow::set_parameters [dict merge $saved_parameters $changes]
        save $other $cell $corner aged10y [synthetic $cell $corner aged10y]
        ::undac::flow::set_parameters $saved_parameters
        set header [header_of [::undac::liberty::write $corner aged10y [list $cell] $other \
                                   [file join $other out.lib] "about test"]]
        test about_model_$case_name {header_row $header model} $model_line
        test about_example_$case_name {regexp {example values} $header} \
            [expr {$case_name eq "constant_set"}]
    }

    # a label of its own, with its mission and probabilities stored, and
    # written after both are taken back
    set own [file join $about_root own]
    ::undac::flow::set_mission {years 5 temp 100}
    ::undac::flow::set_probabilities $cell {D 0.2}
    save $own $cell $corner stress_low [synthetic $cell $corner stress_low]
    set ::undac::flow::mission ""
    dict unset ::undac::flow::probabilities $cell
    set own_header [header_of [::undac::liberty::write $corner stress_low [list $cell] $own \
                                   [file join $own out.lib] "about test"]]
    test about_own_label {
        lmap label {condition {stress years} {stress supply} {stress temperature} probabilities} {
            header_row $own_header $label
        }
    } [list stress_low 5 {1.200 V} {100.0 C} "$cell: CLK 0.5, D 0.2, RESET_B 1.0"]

    # ------------------------------------------------------------------
    # Header comment: withheld arcs
    # ------------------------------------------------------------------
    variable withheld_root [file join $root withheld]
    set latch sg13g2_dlhq_1
    save $withheld_root $latch $corner fresh [described $latch $corner fresh {}]
    save $withheld_root $cell $corner fresh [synthetic $cell $corner fresh]
    set latch_path [::undac::liberty::write $corner fresh [list $cell $latch] $withheld_root \
                        [file join $withheld_root latch.lib] "withheld test"]
    set latch_header [header_of $latch_path]

    # rows of the withheld table as {cell pin related type reason}, the
    # reason joined from its lines
    proc withheld_rows {header} {
        set rows {}
        set inside 0
        foreach line [split $header \n] {
            if {[regexp {^   cell\s+pin\s+related pin\s+timing type\s+reason$} $line]} {
                set inside 1
            } elseif {$inside && [regexp {^   (\S+)\s+(\S+)\s+(\S+)\s+(\S+(?: when \S+)?)\s+(\S.*)$} $line -> a b c d e]} {
                lappend rows [list $a $b $c $d $e]
            } elseif {$inside && [regexp {^\s{20,}(\S.*)$} $line -> more]} {
                lset rows end 4 "[lindex $rows end 4] $more"
            }
        }
        return $rows
    }

    # the rows of both cells, each from its own description, in the order
    # of the cells
    test withheld_header_rows {
        set expected {}
        foreach name [list $cell $latch] {
            dict for {key reason} [dict get [::undac::cell::get $name] withheld] {
                lappend expected [list $name {*}$key [regsub -all {\s+} [string trim $reason] " "]]
            }
        }
        expr {[withheld_rows $latch_header] eq $expected && [llength $expected] > 2}
    } 1
    test withheld_header_flop_rows {
        llength [lsearch -all -index 0 [withheld_rows $latch_header] $cell]
    } [dict size [dict get [::undac::cell::get $cell] withheld]]
    test withheld_no_timing_group {
        set written [::undac::kit::liberty_arcs $latch $corner $latch_path]
        list [lsearch -all -inline -index 2 $written setup_falling] [lsearch -all -inline -index 2 $written hold_falling] \
            [llength [lsearch -all -inline -index 2 $written setup_rising]]
    } {{} {} 0}
    test withheld_header_none {
        set lines [with_withheld $cell {} {
            join [::undac::liberty::about_lines x $corner fresh [list $cell] [list $cell {label fresh}]] \n
        }]
        list [regexp -line {^   No arc is withheld: every arc of the cell descriptions is written\.$} $lines] \
            [regexp {No arc is withheld} $latch_header]
    } {1 0}


    test withheld_when_row {
        with_withheld sg13g2_sdfbbp_1 {{Q CLK rising_edge SCE} {made up for the test}} {
            lsearch -inline -all [split [join [::undac::liberty::about_lines x $corner fresh sg13g2_sdfbbp_1 \
                {sg13g2_sdfbbp_1 {label fresh}}] \n] \n] *made*
        }
    } -result [list [format "   %-15s  %-3s  %-11s  %-20s  made up for the test" sg13g2_sdfbbp_1 Q CLK "rising_edge when SCE"]]
    test withheld_arcs_order {
        with_withheld $cell {{RESET_B CLK removal_rising} second {D CLK setup_rising} {third}} {
            ::undac::liberty::withheld_arcs [list $latch $cell]
        }
    } -result [list {*}[::undac::liberty::withheld_arcs $latch] \
                   [list $cell {RESET_B CLK removal_rising} second] [list $cell {D CLK setup_rising} third]]
    test withheld_unknown_arc {
        with_withheld $cell {{D CLK setup_falling} {made up}} {::undac::liberty::withheld_arcs [list $cell]}
    } -error "undac: the description of $cell withholds arc 'D CLK setup_falling', which it does not describe"
    test withheld_no_reason {
        with_withheld $cell {{D CLK setup_rising} { }} {::undac::liberty::withheld_arcs [list $cell]}
    } -error "undac: the description of $cell withholds arc 'D CLK setup_rising' without a reason"
    test withheld_garbled {
        with_withheld $cell "\{D CLK" {::undac::liberty::withheld_arcs [list $cell]}
    } -error "undac: the description of $cell has a garbled withheld list"
    test withheld_reason_comment_end {
        set out [file join $withheld_root marked.lib]
        with_withheld $cell {{D CLK setup_rising} {ends here */ or not}} {
            ::undac::liberty::write $corner fresh [list $cell] $withheld_root $out run
        }
    } -error "undac: the header comment of undac_${corner}_fresh.lib would hold a comment mark in*ends here \\*/ or not*"
    test withheld_reason_comment_start {
        with_withheld $cell {{D CLK setup_rising} {see /* here}} {
            ::undac::liberty::write $corner fresh [list $cell] $withheld_root [file join $withheld_root marked.lib] run
        }
    } -error "*would hold a comment mark in*see /\\* here*"
    test withheld_reason_not_written {file exists [file join $withheld_root marked.lib]} 0

    # ------------------------------------------------------------------
    # Model units
    # ------------------------------------------------------------------
    set changed_constants {tc_min 2e-6 tc_max 2e12 te_min 2e-3 te_max 2e15 Ea 0.12 Ew 0.25 Eg 1.1
                           EF_s0 0.2 EF_r 0.8 beta 0.3 V0 1.1}
    test model_units_every_constant {
        ::undac::flow::model_text [::undac::model::parameters [dict merge {A 800 B 300} $changed_constants]]
    } {A 800 um^-2, B 300 um^-2, tc_min 2e-6 s, tc_max 2e12 s, te_min 2e-3 s, te_max 2e15 s, Ea 0.12 eV,\
       Ew 0.25 eV, Eg 1.1 eV, EF_s0 0.2 eV, EF_r 0.8 eV, beta 0.3 eV/V, V0 1.1 V}
    test model_units_default_spelt {
        ::undac::flow::model_text [::undac::model::parameters {A 800 B 300 Ea 0.100 V0 1.2}]
    } {A 800 um^-2, B 300 um^-2}
    test model_units_just_past_default {
        ::undac::flow::model_text [::undac::model::parameters {A 800 B 300 Ea 0.1000001}]
    } {A 800 um^-2, B 300 um^-2, Ea 0.1000001 eV}
    test model_units_no_A {
        ::undac::flow::model_text [dict remove [::undac::model::parameters {A 800 B 300}] A]
    } -error "undac: model parameters '*' have no A"
    test model_units_garbled {::undac::flow::model_text "A \{800"} \
        -error "undac: model parameters 'A \{800' are not key value pairs"
    test model_units_table_without_unit {
        set kept $::undac::sta::parameter_table
        set ::undac::sta::parameter_table {}
        foreach {symbol unit meaning} $kept {
            if {$symbol ne "Ea"} {
                lappend ::undac::sta::parameter_table $symbol $unit $meaning
            }
        }
        set code [catch {::undac::flow::model_text [::undac::model::parameters {A 800 B 300 Ea 0.12}]} message]
        set ::undac::sta::parameter_table $kept
        list $code $message
    } {1 {undac: model parameter Ea has no unit in the parameter table}}

    # ------------------------------------------------------------------
    # Header comment: where the withheld reasons were measured
    # ------------------------------------------------------------------
    # Results of the latch, and of the flip-flop without withheld arcs,
    # saved under settings in force only for the save: model constants
    # laid over the example, a mission, and probabilities of the cell.
    proc saved_under {root name corner condition changes mission chances} {
        set kept [::undac::flow::parameters]
        ::undac::flow::set_parameters [dict merge $kept $changes]
        ::undac::flow::set_mission $mission
        if {$chances ne ""} {
            ::undac::flow::set_probabilities $name $chances
        }
        set code [catch {
            if {$name eq "sg13g2_dfrbp_1"} {
                set results [synthetic $name $corner $condition]
            } else {
                set results [described $name $corner $condition {}]
            }
            save $root $name $corner $condition $results
        } message options]
        ::undac::flow::set_parameters $kept
        set ::undac::flow::mission ""
        dict unset ::undac::flow::probabilities $name
        return -options $options $message
    }

    # Lines between the withheld line and the table, and their sentence.
    proc sentence_lines {header} {
        set lines [split $header \n]
        set first [lsearch -exact $lines "   Withheld arcs: run in the sessions, but left out of this file."]
        if {$first < 0} {
            return [list "no withheld line"]
        }
        set last [lsearch -exact -start $first $lines ""]
        lrange $lines [expr {$first + 1}] [expr {$last - 1}]
    }

    proc searched_sentence {header} {
        string trim [regsub -all {\s+} [join [sentence_lines $header] " "] " "]
    }

    variable searched_root [file join $root searched]
    set searched_out [file join $searched_root out]
    foreach {case_name case_corner condition changes mission chances} {
        typ_fresh     typ_1p20V_25C fresh   {}       {}         {}
        typ_aged      typ_1p20V_25C aged10y {}       {}         {}
        own_label     typ_1p20V_25C d_high  {Ea 0.12} {years 10} {D 1}
        other_corner  typ_1p50V_25C fresh   {}       {}         {}
        other_aged    typ_1p20V_25C aged5y  {}       {}         {}
        other_a       typ_1p20V_25C aged10y {A 900}  {}         {}
        other_ea      typ_1p20V_25C aged10y {Ea 0.11} {}        {}
    } {
        set case_root [file join $searched_root $case_name]
        saved_under $case_root $latch $case_corner $condition $changes $mission $chances
        set searched_header($case_name) [header_of [::undac::liberty::write $case_corner $condition [list $latch] \
            $case_root [file join $case_root undac_${case_corner}_$condition.lib] "searched test"]]
    }
    set sentence "The reasons give the errors measured on fresh and aged10y at typ_1p20V_25C with the example\
                  model. The tables of this file (%s) were not checked for them, and the same arcs are left\
                  out of it."
    foreach {case_name expected} [list \
        typ_fresh    "" \
        typ_aged     "" \
        own_label    [format $sentence "d_high at typ_1p20V_25C"] \
        other_corner [format $sentence "fresh at typ_1p50V_25C"] \
        other_aged   [format $sentence "aged5y at typ_1p20V_25C"] \
        other_a      [format $sentence "aged10y at typ_1p20V_25C under the model above"] \
        other_ea     [format $sentence "aged10y at typ_1p20V_25C under the model above"]] {
        test searched_$case_name {searched_sentence $searched_header($case_name)} $expected
    }
    test searched_own_label_rows {
        list [header_row $searched_header(own_label) model] [header_row $searched_header(own_label) probabilities] \
            [llength [withheld_rows $searched_header(own_label)]]
    } [list {A 800 um^-2, B 300 um^-2, Ea 0.12 eV} "$latch: D 1.0, GATE 0.5" 2]
    test searched_typ_rows_kept {
        expr {[withheld_rows $searched_header(typ_aged)] eq [lsearch -all -inline -index 0 [withheld_rows $latch_header] $latch]}
    } 1
    test searched_lines_width {
        set lines [sentence_lines $searched_header(other_a)]
        expr {[llength $lines] >= 2 && [tcl::mathfunc::max {*}[lmap line $lines {string length $line}]] <= 76}
    } 1
    test searched_no_withheld {
        set case_root [file join $searched_root flop]
        saved_under $case_root $cell $corner d_high {Ea 0.12} {years 10} {D 1}
        set header [with_withheld $cell {} {
            header_of [::undac::liberty::write $corner d_high [list $cell] $case_root \
                           [file join $case_root out.lib] "searched test"]
        }]
        list [regexp {were not checked} $header] [regexp {No arc is withheld} $header]
    } {0 1}

    # ------------------------------------------------------------------
    # First comment: the commands that made the results
    # ------------------------------------------------------------------
    # The latch fresh, aged10y, d_high (Ea 0.12, D held high) and d_same
    # (the same settings), and the flip-flop at d_high with its default
    # probabilities.
    variable made_root [file join $root made]
    saved_under $made_root $latch $corner fresh {} {} {}
    saved_under $made_root $latch $corner aged10y {} {} {}
    saved_under $made_root $latch $corner d_high {Ea 0.12} {years 10} {D 1}
    saved_under $made_root $latch $corner d_same {Ea 0.12} {years 10} {D 1}
    saved_under $made_root $cell $corner fresh {} {} {}
    saved_under $made_root $cell $corner d_high {Ea 0.12} {years 10} {}

    proc made {cells conditions} {
        variable corner
        variable made_root
        ::undac::liberty::run_text $cells $corner $conditions $made_root
    }

    set own_settings "set_nbti_model -A 800 -B 300 -Ea 0.12; set_nbti_mission -years 10 -vdd 1.20 -temperature 125.0"
    set example_settings "set_nbti_model -A 800 -B 300 -Ea 0.10; set_nbti_mission"
    set at "-corners $corner"
    set under "-root $made_root"
    foreach {case_name cells conditions expected} [list \
        pair          $latch           {fresh aged10y} "characterize_cells -cells $latch $at -conditions {fresh aged10y} $under" \
        fresh_alone   $latch           fresh           "characterize_cells -cells $latch $at -conditions fresh $under" \
        own_label     $latch           d_high          "$own_settings; characterize_cells -cells $latch $at -conditions d_high\
                                                        -probabilities {D 1.0} $under" \
        own_then_aged $latch           {d_high aged10y} "$own_settings; characterize_cells -cells $latch $at -conditions d_high\
                                                        -probabilities {D 1.0} $under; $example_settings;\
                                                        characterize_cells -cells $latch $at -conditions aged10y $under" \
        aged_then_own $latch           {aged10y d_high} "characterize_cells -cells $latch $at -conditions aged10y $under;\
                                                        $own_settings; characterize_cells -cells $latch $at\
                                                        -conditions d_high -probabilities {D 1.0} $under" \
        fresh_own     $latch           {fresh d_high}  "characterize_cells -cells $latch $at -conditions fresh $under;\
                                                        $own_settings; characterize_cells -cells $latch $at\
                                                        -conditions d_high -probabilities {D 1.0} $under" \
        own_fresh     $latch           {d_high fresh}  "characterize_cells -cells $latch $at -conditions fresh $under;\
                                                        $own_settings; characterize_cells -cells $latch $at\
                                                        -conditions d_high -probabilities {D 1.0} $under" \
        fresh_last    $latch           {d_high aged10y fresh} "$own_settings; characterize_cells -cells $latch $at\
                                                        -conditions d_high -probabilities {D 1.0} $under;\
                                                        $example_settings; characterize_cells -cells $latch $at\
                                                        -conditions {aged10y fresh} $under" \
        same_settings $latch           {d_high d_same} "$own_settings; characterize_cells -cells $latch $at\
                                                        -conditions {d_high d_same} -probabilities {D 1.0} $under" \
        latch_flop    [list $latch $cell] d_high       "$own_settings; characterize_cells -cells $latch $at\
                                                        -conditions d_high -probabilities {D 1.0} $under;\
                                                        characterize_cells -cells $cell $at -conditions d_high $under" \
        flop_latch    [list $cell $latch] d_high       "$own_settings; characterize_cells -cells $cell $at\
                                                        -conditions d_high $under; characterize_cells -cells $latch\
                                                        $at -conditions d_high -probabilities {D 1.0} $under" \
        flop_latch_fresh [list $cell $latch] {fresh d_high} "characterize_cells -cells {$cell $latch} $at -conditions fresh\
                                                        $under; $own_settings; characterize_cells -cells $cell $at\
                                                        -conditions d_high $under; characterize_cells -cells $latch\
                                                        $at -conditions d_high -probabilities {D 1.0} $under"] {
        test made_$case_name {made $cells $conditions} $expected
    }
    # names are checked before any results file is read
    test made_unknown_label {made $latch {fresh Aged}} -error "undac: unknown condition 'Aged'*"
    test made_repeated_label {made $latch {fresh fresh}} -error "undac: -conditions 'fresh fresh' repeats fresh"
    test made_unknown_corner {
        ::undac::liberty::run_text $latch nokit_corner fresh $made_root
    } -error "undac: unknown corner 'nokit_corner'*"
    test made_missing {made $latch {fresh d_other}} \
        -error "undac: results file [::undac::characterise::results_path $made_root $corner d_other $latch] is missing, made by `[::undac::results_command [list $latch] $corner d_other $made_root]`"
    test made_garbled_spec {
        set path [::undac::characterise::results_path $made_root $corner d_same $latch]
        file copy -force $path $path.keep
        set results [::undac::characterise::load_results $path]
        set meta [dict get $results meta]
        dict set meta spec "\{label"
        ::undac::characterise::save_results $path $meta [dict remove $results meta]
        set code [catch {made $latch d_same} message]
        file rename -force $path.keep $path
        list $code $message
    } [list 1 "undac: results file [::undac::characterise::results_path $made_root $corner d_same $latch] has a garbled\
               spec '\{label'"]

    # The text is run with stand-ins of the three commands, which call the
    # flow procedures as the commands in undac/sta.tcl do, from the settings
    # of a new session. Each condition and cell must come out with the
    # settings stored with its results.
    proc stand_in_model {args} {
        set symbols [lmap {symbol unit meaning} $::undac::sta::parameter_table {set symbol}]
        set values [dict create]
        foreach {key value} $args {
            if {[string range $key 1 end] ni $symbols} {
                error "set_nbti_model: unknown option '$key'"
            }
            dict set values [string range $key 1 end] $value
        }
        ::undac::flow::set_parameters [dict merge [::undac::flow::parameters] $values]
    }
    proc stand_in_mission {args} {
        set names {-years years -vdd vdd -temperature temp}
        set mission [dict create]
        foreach {key value} $args {
            if {![dict exists $names $key]} {
                error "set_nbti_mission: unknown option '$key'"
            }
            dict set mission [dict get $names $key] $value
        }
        ::undac::flow::set_mission $mission
    }
    proc stand_in_characterize {args} {
        variable replayed
        if {[llength $args] % 2} {
            error "characterize_cells: options '$args' are not pairs"
        }
        set options [dict create -probabilities ""]
        foreach {key value} $args {
            if {$key ni {-cells -corners -conditions -probabilities -root}} {
                error "characterize_cells: unknown option '$key'"
            }
            dict set options $key $value
        }
        foreach key {-cells -corners -conditions -root} {
            if {![dict exists $options $key]} {
                error "characterize_cells needs $key"
            }
        }
        dict with options {}
        ::undac::flow::with_probabilities ${-cells} ${-conditions} ${-probabilities} {
            foreach label ${-conditions} {
                foreach one_corner ${-corners} {
                    foreach one_cell ${-cells} {
                        dict set replayed ${-root} $one_corner $label $one_cell \
                            [::undac::flow::condition $one_cell $one_corner $label]
                    }
                }
            }
        }
    }
    proc replayed {text} {
        variable replayed [dict create]
        set kept [list $::undac::flow::parameters $::undac::flow::mission $::undac::flow::probabilities]
        set ::undac::flow::parameters ""
        set ::undac::flow::mission ""
        set ::undac::flow::probabilities [dict create]
        set replay [interp create]
        foreach {command stand_in} {set_nbti_model stand_in_model set_nbti_mission stand_in_mission
                                    characterize_cells stand_in_characterize} {
            interp alias $replay $command {} [namespace current]::$stand_in
        }
        set code [catch {$replay eval $text} message options]
        interp delete $replay
        lassign $kept ::undac::flow::parameters ::undac::flow::mission ::undac::flow::probabilities
        if {$code} {
            return -options $options $message
        }
        return $replayed
    }

    # Condition and cell pairs whose replayed spec differs from the stored
    # one, with CHANGES mapped into the text first.
    proc replay_differences {cells conditions {changes {}}} {
        variable corner
        variable made_root
        set replayed [replayed [string map $changes [made $cells $conditions]]]
        set differences {}
        foreach condition $conditions {
            foreach name $cells {
                set path [::undac::characterise::results_path $made_root $corner $condition $name]
                set stored [dict get [::undac::characterise::load_results $path] meta spec]
                if {![dict exists $replayed $made_root $corner $condition $name]
                    || ![::undac::flow::same [dict get $replayed $made_root $corner $condition $name] $stored]} {
                    lappend differences [list $condition $name]
                }
            }
        }
        return $differences
    }
    test made_replayed_latch {replay_differences $latch {fresh d_high aged10y d_same}} {}
    test made_replayed_two_cells {replay_differences [list $cell $latch] {d_high fresh}} {}
    test made_replayed_settings_back {
        list [::undac::flow::same [::undac::flow::parameters] $saved_parameters] $::undac::flow::mission \
            [dict exists $::undac::flow::probabilities $latch]
    } {1 {} 0}
    # a text that is not the commands fails
    test made_replay_wrong_option {replayed "characterize_cells -cells $latch -conditions fresh -nokit 1"} \
        -error "characterize_cells: unknown option '-nokit'"
    test made_replay_needs_root {replayed "characterize_cells -cells $latch -corners $corner -conditions fresh"} \
        -error "characterize_cells needs -root"
    test made_replay_other_model {replay_differences $latch {fresh d_high} {{-Ea 0.12} {-Ea 0.13}}} \
        [list [list d_high $latch]]
    test made_replay_no_probabilities {
        replay_differences [list $cell $latch] {d_high fresh} {{ -probabilities {D 1.0}} {}}
    } [list [list d_high $latch]]
    test made_replay_no_mission {
        replay_differences $latch {aged10y d_high} {{set_nbti_mission -years 10 -vdd 1.20 -temperature 125.0; } {}}
    } -error "*condition d_high is no agedNy label, so its years must be set*"

    # write_aged_liberty without -run gives the same text
    test made_sta_first_line {
        set out [file join $made_root out]
        lassign [::harness::run_sta $made_root made "[list lappend auto_path $::undac::root]\npackage require undac\n\
                     write_aged_liberty -corner $corner -condition d_high -cells $latch -root {$made_root}\
                     -folder {$out}"] status output
        set handle [open [file join $out undac_${corner}_d_high.lib]]
        set first [gets $handle]
        close $handle
        list $status $first
    } [list 0 "/* undac_${corner}_d_high.lib : written by the undac Liberty writer from [made $latch d_high] */"]

    # ------------------------------------------------------------------
    # Run text
    # ------------------------------------------------------------------
    variable run_out [file join $root run_text]
    foreach {case_name text mark} {
        comment_end   {a */ b}  */
        comment_start {a /* b}  /*
        bare_end      {*/}      */
    } {
        test run_${case_name}_libraries {
            ::undac::liberty::write_libraries $cell $corner fresh $about_root $run_out $text
        } -error "undac: -run '$text' holds '$mark', which would break the header comment of the Liberty file;\
                  give a text without '/\\*' or '\\*/'"
        test run_${case_name}_write {
            ::undac::liberty::write $corner fresh [list $cell] $about_root [file join $run_out one.lib] $text
        } -error "undac: -run '$text' holds '$mark'*"
    }
    test run_line_break {
        ::undac::liberty::write_libraries $cell $corner fresh $about_root $run_out "first\nsecond"
    } -error "undac: -run 'first\nsecond' holds a line break; give the run on one line"
    # checked before the results: this root has none
    test run_checked_first {
        ::undac::liberty::write_libraries $cell $corner fresh [file join $root nowhere] $run_out {x */}
    } -error "undac: -run 'x \\*/' holds*"
    test run_nothing_written {file exists $run_out} 0
    test run_marks_apart {
        set path [::undac::liberty::write $corner fresh [list $cell] $about_root [file join $run_out apart.lib] {a * / b, c/ *d}]
        string match "/\\* *.lib : written by the undac Liberty writer from a * / b, c/ *d \\*/\n*" [read_text $path]
    } 1

    # ------------------------------------------------------------------
    # Output folder
    # ------------------------------------------------------------------
    variable folder_root [file join $root folder]
    file mkdir $folder_root
    set plain [file join $folder_root plain]
    close [open $plain w]
    test folder_under_file {
        ::undac::liberty::write_libraries $cell $corner fresh $about_root [file join $plain sub] run
    } -error "undac: cannot make the folder [file join $plain sub] for the library, because $plain is a file, not a folder"
    test folder_deep_under_file {
        ::undac::liberty::write $corner fresh [list $cell] $about_root [file join $plain a b x.lib] run
    } -error "undac: cannot make the folder [file join $plain a b] for the library, because $plain is a file, not a folder"
    test folder_is_file {
        ::undac::liberty::write_libraries $cell $corner fresh $about_root $plain run
    } -error "undac: cannot make the folder $plain for the library, because $plain is a file, not a folder"
    # checked before the results: this root has none
    test folder_checked_first {
        ::undac::liberty::write_libraries $cell $corner fresh [file join $root nowhere] [file join $plain sub] run
    } -error "undac: cannot make the folder * for the library*"
    test folder_new_made {
        file tail [file dirname [lindex [::undac::liberty::write_libraries $cell $corner fresh $about_root \
                                             [file join $folder_root new deeper] run] 0]]
    } deeper

    # Folders that user nobody may enter but not write (locked), write but
    # not enter (blind), or both (open). The root holds no results, so a
    # folder that passes the check stops at the first results file.
    variable scratch [::harness::nobody_folder liberty]
    foreach {name mode} {locked 0555 blind 0666 open 0777} {
        file mkdir [file join $scratch $name]
        file attributes [file join $scratch $name] -permissions $mode
    }
    set none [file join $scratch none]

    proc nobody {name command} {
        variable scratch
        ::harness::nobody_eval $scratch $name $command
    }

    test folder_as_nobody {nobody uid {exec id -u}} 65534
    test folder_locked_libraries {
        nobody locked_libraries [list ::undac::liberty::write_libraries $cell $corner fresh $none \
                                     [file join $scratch locked out] run]
    } -error "undac: cannot make the folder [file join $scratch locked out] for the library, because\
              [file join $scratch locked] is not writable"
    test folder_locked_itself {
        nobody locked_itself [list ::undac::liberty::write_libraries $cell $corner fresh $none \
                                  [file join $scratch locked] run]
    } -error "undac: cannot make the folder [file join $scratch locked] for the library, because\
              [file join $scratch locked] is not writable"
    test folder_locked_file {
        nobody locked_file [list ::undac::liberty::write $corner fresh [list $cell] $none \
                                [file join $scratch locked x.lib] run]
    } -error "undac: cannot make the folder [file join $scratch locked] for the library, because\
              [file join $scratch locked] is not writable"
    test folder_blind_libraries {
        nobody blind_libraries [list ::undac::liberty::write_libraries $cell $corner fresh $none \
                                    [file join $scratch blind out] run]
    } -error "undac: cannot make the folder [file join $scratch blind out] for the library, because\
              [file join $scratch blind] cannot be entered"
    test folder_open_libraries {
        nobody open_libraries [list ::undac::liberty::write_libraries $cell $corner fresh $none \
                                   [file join $scratch open out] run]
    } -error "undac: results file [::undac::characterise::results_path $none $corner fresh $cell] is missing, made by `[::undac::results_command [list $cell] $corner fresh $none]`"
    test folder_nobody_nothing_written {
        lmap name {locked blind open} {glob -nocomplain -directory [file join $scratch $name] *}
    } {{} {} {}}
    file delete -force $scratch

    # ------------------------------------------------------------------
    # All six cells with the kit's attributes, read back
    # ------------------------------------------------------------------
    variable six_root [file join $root six]
    variable six [list sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_slgcp_1]
    foreach condition {fresh aged10y} {
        foreach name $six {
            set sequential [dict filter [dict get [::undac::cell::get $name] sequential] key clear_preset_var*]
            if {$name eq "sg13g2_slgcp_1"} {
                set sequential {clock_gating_integrated_cell latch_posedge_precontrol}
            }
            save $six_root $name $corner $condition [described $name $corner $condition $sequential]
        }
    }
    lassign [::undac::liberty::write_libraries $six $corner {fresh aged10y} $six_root \
                 [file join $six_root out] "six cells"] six_fresh six_aged

    test kit_attributes_written {
        lmap name $six {
            expr {[::undac::kit::cell_attributes $name $corner $six_aged] eq [::undac::kit::cell_attributes $name $corner]}
        }
    } {1 1 1 1 1 1}
    test kit_attributes_lines {
        regexp {cell \(sg13g2_sdfbbp_1\) \{\n    area : [0-9.]+;\n    cell_footprint : "sdfbbp";\n    dont_touch : true;\n    dont_use : true;\n} \
            [read_text $six_fresh]
    } 1
    test kit_attributes_dfrbp_1 {
        ::undac::kit::cell_attributes sg13g2_dfrbp_1 $corner $six_fresh
    } {cell_footprint dfrbp}
    # the committed libraries hold the same header comment
    test committed_typ_headers {
        lmap path [list $six_fresh $six_aged] {
            expr {[header_of $path] eq [header_of [file join $::undac::root liberty $corner [file tail $path]]]}
        }
    } {1 1}
    test committed_sample_headers {
        lmap path [list $about_fresh $about_aged] {
            expr {[header_of $path] eq [header_of [file join $::undac::root liberty sample [file tail $path]]]}
        }
    } {1 1}
    test six_withheld_listed {
        set listed [withheld_rows [header_of $six_aged]]
        set described [llength [::undac::liberty::withheld_arcs $six]]
        list [expr {[llength $listed] == $described}] [expr {$described > 0}]
    } {1 1}

    set script [file join $six_root read.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $six_fresh"
    puts $handle "read_liberty $six_aged"
    puts $handle {foreach cell [get_lib_cells */*] {puts "dont_use [get_full_name $cell] [get_property $cell dont_use]"}}
    close $handle
    set sta_output [exec sta -no_init -exit $script 2>@1]
    test six_sta_no_warning {regexp -nocase {warning|error} $sta_output} 0
    test six_sta_dont_use {
        lsort [regexp -all -inline -line {^dont_use undac_typ_1p20V_25C_aged10y/\S+ 1$} $sta_output]
    } {{dont_use undac_typ_1p20V_25C_aged10y/sg13g2_sdfbbp_1 1} {dont_use undac_typ_1p20V_25C_aged10y/sg13g2_slgcp_1 1}}
    test six_sta_all_cells {regexp -all -line {^dont_use } $sta_output} 12
    test six_yosys_no_warning {
        set output [exec yosys -q -p "read_liberty -lib $six_fresh; read_liberty -lib $six_aged" 2>@1]
        regexp -nocase {warning|error} $output
    } 0
    # dfflibmap skips dont_use cells; the shift register takes sg13g2_dfrbp_1
    test six_maps_shift4 {
        ::undac::mapping::map $six_aged [file join $::undac::root designs shift4.v] shift4 [file join $six_root map]
    } {sg13g2_dfrbp_1 4}
}
