# ------------------------------------------------------------------
# liberty.tcl : Liberty writer
# ------------------------------------------------------------------
namespace eval ::undac::liberty {
    variable templates {
        delay      undac_delay
        power      undac_power
        constraint undac_constraint
        pulse      undac_pulse
        passive    undac_passive
    }
}

proc ::undac::liberty::library_name {corner condition} {
    return undac_${corner}_$condition
}

proc ::undac::liberty::numbers {values} {
    return [join [lmap value $values {format %.6g $value}] ", "]
}

proc ::undac::liberty::table_lines {indent name template values {index_1 ""} {index_2 ""}} {
    set lines [list "$indent$name ($template) \{"]
    if {$index_1 ne ""} {
        lappend lines "$indent  index_1 (\"[numbers $index_1]\");"
    }
    if {$index_2 ne ""} {
        lappend lines "$indent  index_2 (\"[numbers $index_2]\");"
    }
    if {[llength [lindex $values 0]] > 1 || $index_2 ne ""} {
        set rows [lmap row $values {format "%s    \"%s\"" $indent [numbers $row]}]
        lappend lines "$indent  values ( \\"
        lappend lines "[join $rows ", \\\n"] \\"
        lappend lines "$indent  );"
    } else {
        lappend lines "$indent  values (\"[numbers $values]\");"
    }
    lappend lines "$indent\}"
    return $lines
}

# Every value of a results table must be a number and every table must
# have the shape of its grid; a cell with a missing value is not written.
proc ::undac::liberty::check_complete {cell results} {
    set slews $::undac::characterise::slews
    set loads $::undac::characterise::loads
    set constraints $::undac::characterise::constraints
    foreach section {delay constraint} {
        dict for {arc tables} [dict get $results $section] {
            dict for {name table} $tables {
                if {$section eq "delay"} {
                    set shape [list [llength $slews] [llength $loads]]
                } elseif {[lindex $arc 2] eq "min_pulse_width"} {
                    set shape [list [llength $constraints]]
                } else {
                    set shape [list [llength $constraints] [llength $::undac::characterise::related_slews]]
                }
                set found [list [llength $table]]
                if {[llength $shape] == 2} {
                    lappend found {*}[lsort -unique [lmap row $table {llength $row}]]
                }
                if {$found ne $shape} {
                    error "undac: $cell $arc $name has shape $found, not the grid's $shape"
                }
                foreach value [concat {*}$table] {
                    if {![string is double -strict $value]} {
                        error "undac: $cell $arc $name has a missing value"
                    }
                }
            }
        }
    }
    foreach pin [dict keys [dict get $results capacitance]] {
        foreach edge {rise fall} {
            if {![string is double -strict [dict get $results capacitance $pin $edge]]} {
                error "undac: $cell capacitance of $pin is missing"
            }
        }
    }
}

# Settings stored with the results must be the ones in force, so a changed
# model or mission is never written under an old label.
proc ::undac::liberty::check_settings {cell corner condition meta} {
    set expected [::undac::flow::condition $cell $corner $condition]
    set stored [dict get $meta spec]
    foreach key [dict keys $expected] {
        if {![dict exists $stored $key]} {
            error "undac: $cell $corner $condition results lack the stored '$key'"
        }
        if {![same_values [dict get $stored $key] [dict get $expected $key]]} {
            error "undac: $cell $corner $condition results were made with $key\
                   '[dict get $stored $key]', not '[dict get $expected $key]' now in force"
        }
    }
}

proc ::undac::liberty::same_values {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    if {[catch {dict size $first}] || [catch {dict size $second}]
        || [dict size $first] != [dict size $second] || [llength $first] < 2} {
        return [expr {$first eq $second}]
    }
    dict for {key value} $first {
        if {![dict exists $second $key] || ![same_values $value [dict get $second $key]]} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

# Writes the Liberty of one corner and condition from the results files of
# CELLS under ROOT. RUN names the run for the first comment.
proc ::undac::liberty::write {corner condition cells root path run} {
    variable templates
    set header [::undac::kit::header $corner]
    set values [::undac::corner $corner]
    set name [library_name $corner $condition]
    set grid_slews $::undac::characterise::slews
    set grid_loads $::undac::characterise::loads
    set grid_constraints $::undac::characterise::constraints

    set cell_texts {}
    foreach cell $cells {
        set results [::undac::characterise::load_results \
                         [::undac::characterise::results_path $root $corner $condition $cell]]
        check_settings $cell $corner $condition [dict get $results meta]
        check_complete $cell $results
        lappend cell_texts [cell_text $cell $corner $results]
    }

    set conditions [dict get $header operating_conditions]
    set lines [list \
        "/* $name.lib : written by the undac Liberty writer from $run */" \
        "library ($name) \{" \
        "  comment : \"undac $condition tables of $corner from ngspice\";" \
        "  delay_model : [dict get $header delay_model];" \
        "  capacitive_load_unit ([join [dict get $header capacitive_load_unit] ,]);"]
    foreach unit {current_unit leakage_power_unit pulling_resistance_unit time_unit voltage_unit} {
        lappend lines "  $unit : \"[join [dict get $header $unit] {}]\";"
    }
    foreach attribute {input_threshold_pct_fall input_threshold_pct_rise
                       output_threshold_pct_fall output_threshold_pct_rise
                       slew_derate_from_library
                       slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
                       slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
                       nom_process nom_temperature nom_voltage
                       default_max_transition default_max_capacitance} {
        lappend lines "  $attribute : [dict get $header $attribute];"
    }
    lappend lines \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0;" \
        "  default_input_pin_cap : 0;" \
        "  default_output_pin_cap : 0;" \
        "  default_leakage_power_density : 0;" \
        "  voltage_map (VDD, [dict get $values vdd]);" \
        "  voltage_map (VSS, 0);" \
        "  operating_conditions ($name) \{" \
        "    process : [dict get $conditions process];" \
        "    temperature : [dict get $conditions temperature];" \
        "    voltage : [dict get $conditions voltage];" \
        "  \}" \
        "  default_operating_conditions : $name;"

    # templates
    lappend lines \
        "  lu_table_template ([dict get $templates delay]) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[numbers $grid_slews]\");" \
        "    index_2 (\"[numbers $grid_loads]\");" \
        "  \}" \
        "  power_lut_template ([dict get $templates power]) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[numbers $grid_slews]\");" \
        "    index_2 (\"[numbers $grid_loads]\");" \
        "  \}" \
        "  lu_table_template ([dict get $templates constraint]) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    variable_2 : related_pin_transition;" \
        "    index_1 (\"[numbers $grid_constraints]\");" \
        "    index_2 (\"[numbers $::undac::characterise::related_slews]\");" \
        "  \}" \
        "  lu_table_template ([dict get $templates pulse]) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    index_1 (\"[numbers $grid_constraints]\");" \
        "  \}" \
        "  power_lut_template ([dict get $templates passive]) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 (\"[numbers $grid_slews]\");" \
        "  \}"
    lappend lines {*}$cell_texts "\}"

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

proc ::undac::liberty::cell_text {cell corner results} {
    variable templates
    set description [::undac::cell::get $cell]
    set power [dict get $description power]
    set ground [dict get $description ground]
    set slews $::undac::characterise::slews
    set loads $::undac::characterise::loads
    set constraints $::undac::characterise::constraints

    set leakage [dict get $results leakage]
    set total 0.0
    foreach {when value} $leakage {
        set total [expr {$total + $value}]
    }
    set lines [list \
        "  cell ($cell) \{" \
        "    area : [format %.6g [::undac::kit::cell_area $cell]];" \
        "    cell_leakage_power : [format %.6g [expr {$total / ([llength $leakage] / 2)}]];"]
    foreach {when value} $leakage {
        lappend lines \
            "    leakage_power () \{" \
            "      when : \"$when\";" \
            "      value : [format %.6g $value];" \
            "      related_pg_pin : $power;" \
            "    \}"
    }
    lappend lines \
        "    pg_pin ($power) \{" \
        "      voltage_name : VDD;" \
        "      pg_type : primary_power;" \
        "    \}" \
        "    pg_pin ($ground) \{" \
        "      voltage_name : VSS;" \
        "      pg_type : primary_ground;" \
        "    \}"

    # sequential group
    set sequential [dict get $description sequential]
    set group [dict get $sequential group]
    lappend lines "    $group ([join [dict get $sequential states] {, }]) \{"
    foreach attribute {clocked_on next_state clear preset enable data_in} {
        if {[dict exists $sequential $attribute]} {
            lappend lines "      $attribute : \"[dict get $sequential $attribute]\";"
        }
    }
    lappend lines "    \}"

    # outputs
    foreach pin [dict get $description outputs] {
        lappend lines \
            "    pin ($pin) \{" \
            "      direction : output;" \
            "      function : \"[dict get $description functions $pin]\";" \
            "      related_power_pin : $power;" \
            "      related_ground_pin : $ground;" \
            "      max_capacitance : [format %.6g [lindex $loads end]];"
        set energies {}
        dict for {arc tables} [dict get $results delay] {
            lassign $arc arc_pin related type
            if {$arc_pin ne $pin} {
                continue
            }
            set sense [arc_sense $description $pin $related $type]
            lappend lines \
                "      timing () \{" \
                "        related_pin : \"$related\";" \
                "        timing_sense : $sense;" \
                "        timing_type : $type;"
            foreach table {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $tables $table]} {
                    lappend lines {*}[table_lines "        " $table [dict get $templates delay] \
                                          [dict get $tables $table]]
                }
            }
            lappend lines "      \}"
            set power_lines {}
            foreach table {rise_power fall_power} {
                if {[dict exists $tables $table]} {
                    lappend power_lines {*}[table_lines "        " $table [dict get $templates power] \
                                                [dict get $tables $table]]
                }
            }
            lappend energies $related $power_lines
        }
        foreach {related power_lines} $energies {
            lappend lines \
                "      internal_power () \{" \
                "        related_pin : \"$related\";" \
                "        related_pg_pin : $power;" \
                {*}$power_lines \
                "      \}"
        }
        lappend lines "    \}"
    }

    # inputs
    foreach pin [dict get $description inputs] {
        set rise [dict get $results capacitance $pin rise]
        set fall [dict get $results capacitance $pin fall]
        lappend lines "    pin ($pin) \{" "      direction : input;"
        if {$pin eq [dict get $description clock]} {
            lappend lines "      clock : true;"
        }
        lappend lines \
            "      related_power_pin : $power;" \
            "      related_ground_pin : $ground;" \
            "      max_transition : [format %.6g [lindex $slews end]];" \
            "      capacitance : [format %.6g [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [format %.6g $rise];" \
            "      fall_capacitance : [format %.6g $fall];"
        dict for {arc tables} [dict get $results constraint] {
            lassign $arc arc_pin related type
            if {$arc_pin ne $pin} {
                continue
            }
            set template [expr {$type eq "min_pulse_width" ? [dict get $templates pulse] \
                                                            : [dict get $templates constraint]}]
            lappend lines \
                "      timing () \{" \
                "        related_pin : \"$related\";" \
                "        timing_type : $type;"
            foreach table {rise_constraint fall_constraint} {
                if {[dict exists $tables $table]} {
                    lappend lines {*}[table_lines "        " $table $template [dict get $tables $table]]
                }
            }
            lappend lines "      \}"
        }
        set passive [dict get $results passive $pin]
        lappend lines \
            "      internal_power () \{" \
            "        related_pg_pin : $power;" \
            {*}[table_lines "        " rise_power [dict get $templates passive] [dict get $passive rise_power]] \
            {*}[table_lines "        " fall_power [dict get $templates passive] [dict get $passive fall_power]] \
            "      \}" \
            "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

proc ::undac::liberty::arc_sense {description pin related type} {
    foreach arc [dict get $description arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq $related
            && [dict get $arc type] eq $type} {
            return [dict get $arc sense]
        }
    }
    error "undac: [dict get $description name] has no arc $related to $pin $type"
}

# Arc set of a written cell as sorted {pin related_pin timing_type
# timing_sense}, for comparison with the kit's.
proc ::undac::liberty::arcs {cell} {
    set description [::undac::cell::get $cell]
    set arcs {}
    foreach arc [dict get $description arcs] {
        lappend arcs [list [dict get $arc pin] [dict get $arc related] \
                          [dict get $arc type] [dict get $arc sense]]
    }
    return [lsort -unique $arcs]
}
