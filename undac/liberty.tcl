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

    # The errors in the withheld entries of the cell descriptions were
    # measured by make library at this corner, on these conditions under
    # the example model.
    variable searched {
        corner     typ_1p20V_25C
        conditions {fresh aged10y}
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

# ------------------------------------------------------------------
# Requests
# ------------------------------------------------------------------

# An empty list or a repeated value is refused before any results file is
# read. A repeated condition would otherwise write one library twice.
proc ::undac::liberty::check_lists {cells corners conditions} {
    foreach option {-cells -corners -conditions} values [list $cells $corners $conditions] {
        ::undac::flow::check_list $option $values
    }
}

# The run text goes into the first comment of every library, so a comment
# mark in it would end or nest that comment (OpenSTA then stops reading the
# file), and a line break would move the inputs line off the second line.
proc ::undac::liberty::check_run {run} {
    foreach mark {*/ /*} {
        if {[string first $mark $run] >= 0} {
            error "undac: -run '$run' holds '$mark', which would break the header comment of the\
                   Liberty file; give a text without '/*' or '*/'"
        }
    }
    if {[regexp {[\n\r]} $run]} {
        error "undac: -run '$run' holds a line break; give the run on one line"
    }
}

# ------------------------------------------------------------------
# Run text
# ------------------------------------------------------------------

# Results of CELL at a corner and condition under ROOT, made under the
# binding of the condition and with the settings of this checkout.
proc ::undac::liberty::stored_results {root corner condition cell} {
    set path [::undac::characterise::results_path $root $corner $condition $cell]
    ::undac::need file "results file" $path \
        [::undac::results_command [list $cell] $corner [list $condition] $root]
    set results [::undac::characterise::load_results $path]
    set meta [dict get $results meta]
    check_binding $path $root $cell $corner $condition $meta
    check_settings $path $root $cell $corner $condition $meta
    return $results
}

# The commands that made the results of CELLS at CORNER under ROOT, for
# the first comment of libraries written without -run. Every results file
# is checked as the writer checks it, and its stored settings are used.
proc ::undac::liberty::run_text {cells corner conditions root} {
    check_lists $cells [list $corner] $conditions
    ::undac::corner $corner
    foreach condition $conditions {
        ::undac::flow::check_label $condition
    }
    set specs [dict create]
    foreach condition $conditions {
        foreach cell $cells {
            set meta [dict get [stored_results $root $corner $condition $cell] meta]
            dict set specs $condition $cell [dict get $meta spec]
        }
    }
    return [run_commands $cells $corner $conditions $root $specs]
}

# Commands from SPECS, condition to cell to stored spec. A new session
# has the example model and no mission, so set_nbti_model and
# set_nbti_mission are given only where the results need other settings,
# and -probabilities only for pins away from the description's default.
# Cells and conditions of equal settings share one characterize_cells.
proc ::undac::liberty::run_commands {cells corner conditions root specs} {
    set cells [lrange $cells 0 end]

    # aged results by settings {parameters mission probabilities}
    set groups {}
    foreach condition $conditions {
        if {$condition eq "fresh"} {
            continue
        }
        foreach cell $cells {
            set spec [dict get $specs $condition $cell]
            set mission [expr {[regexp {^aged\d+(?:\.\d+)?y$} $condition] ? {} : [dict get $spec mission]}]
            set defaults [::undac::duty::probabilities $cell]
            set chosen {}
            dict for {pin value} [dict get $spec probabilities] {
                if {$value != [dict get $defaults $pin]} {
                    lappend chosen $pin $value
                }
            }
            set settings [list [dict get $spec parameters] $mission $chosen]
            set index -1
            for {set position 0} {$position < [llength $groups]} {incr position} {
                if {[same_settings [lindex $groups $position 0] $settings]} {
                    set index $position
                    break
                }
            }
            if {$index < 0} {
                lappend groups [list $settings {}]
                set index end
            }
            set members [lindex $groups $index 1]
            dict lappend members $condition $cell
            lset groups $index 1 $members
        }
    }

    # Conditions of one group with the same cells share a call. fresh
    # needs no settings, so it joins the first call of every cell without
    # probabilities, or runs in a call of its own ahead of the others.
    set fresh_placed [expr {"fresh" ni $conditions}]
    set planned {}
    foreach group $groups {
        lassign $group settings members
        set calls [dict create]
        dict for {condition members_cells} $members {
            dict lappend calls $members_cells $condition
        }
        set call_list {}
        dict for {call_cells labels} $calls {
            if {!$fresh_placed && $call_cells eq $cells && [lindex $settings 2] eq ""} {
                set labels [lmap label $conditions {
                    expr {$label eq "fresh" || $label in $labels ? $label : [continue]}
                }]
                set fresh_placed 1
            }
            lappend call_list [list $call_cells $labels]
        }
        lappend planned [list $settings $call_list]
    }
    if {!$fresh_placed} {
        set planned [linsert $planned 0 [list {} [list [list $cells fresh]]]]
    }

    # model and mission ahead of each group's calls
    set parameters [::undac::model::load_parameters $::undac::sta::example_file]
    set mission {}
    set defaults [::undac::model::defaults]
    set commands {}
    foreach plan $planned {
        lassign $plan settings call_list
        if {[llength $settings]} {
            lassign $settings wanted_parameters wanted_mission chosen
            if {![::undac::flow::same $wanted_parameters $parameters]} {
                set command set_nbti_model
                foreach {symbol unit meaning} $::undac::sta::parameter_table {
                    set value [dict get $wanted_parameters $symbol]
                    if {$symbol in {A B} || $value != [dict get $defaults $symbol]
                        || $value != [dict get $parameters $symbol]} {
                        lappend command -$symbol $value
                    }
                }
                lappend commands $command
                set parameters $wanted_parameters
            }
            if {![::undac::flow::same $wanted_mission $mission]} {
                set command set_nbti_mission
                if {[dict size $wanted_mission]} {
                    lappend command -years [dict get $wanted_mission years] -vdd [dict get $wanted_mission vdd] \
                        -temperature [dict get $wanted_mission temp]
                }
                lappend commands $command
                set mission $wanted_mission
            }
        } else {
            set chosen {}
        }
        foreach call $call_list {
            lassign $call call_cells labels
            set command [list characterize_cells -cells $call_cells -corners $corner -conditions $labels]
            if {[llength $chosen]} {
                lappend command -probabilities $chosen
            }
            lappend commands [list {*}$command -root $root]
        }
    }
    return [join $commands "; "]
}

proc ::undac::liberty::same_settings {first second} {
    foreach one $first other $second {
        if {![::undac::flow::same $one $other]} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------
# Results checks
# ------------------------------------------------------------------

# Tcl reads Inf, -Inf, NaN and an overflow such as 1e400 as doubles.
# Arithmetic on NaN raises an error, which counts as not finite.
proc ::undac::liberty::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < Inf}} below]} {
        return 0
    }
    return $below
}

# VALUES of a table named by WHAT must have the grid's SHAPE (rows, or
# rows and columns) and hold finite numbers only.
proc ::undac::liberty::check_table {what values shape} {
    if {[catch {llength $values} rows]} {
        error "$what is not a list: $rows"
    }
    set found [list $rows]
    if {[llength $shape] == 2} {
        set widths {}
        foreach row $values {
            if {[catch {llength $row} width]} {
                error "$what is not a list: $width"
            }
            lappend widths $width
        }
        lappend found {*}[lsort -unique -integer $widths]
    }
    if {$found ne $shape} {
        error "$what has shape $found, not the grid's $shape"
    }
    if {[llength $shape] == 1} {
        set position 0
        foreach value $values {
            incr position
            check_value $what $value "position $position of $rows"
        }
        return
    }
    set columns [lindex $shape 1]
    set row_number 0
    foreach row $values {
        incr row_number
        set column_number 0
        foreach value $row {
            incr column_number
            check_value $what $value "row $row_number of $rows, column $column_number of $columns"
        }
    }
}

proc ::undac::liberty::check_value {what value {where ""}} {
    if {[string trim $value] eq ""} {
        set problem "$what has a missing value"
        set separator " at "
    } elseif {![finite $value]} {
        set problem "$what has '$value', not a finite number"
        set separator ", at "
    } else {
        return
    }
    if {$where ne ""} {
        append problem $separator $where
    }
    error $problem
}

# Every table, capacitance and leakage value that is written must be a
# finite number, and every table must have the shape of its grid.
proc ::undac::liberty::check_complete {path cell results} {
    set prefix "undac: results file $path: $cell"
    set slews [llength $::undac::characterise::slews]
    set loads [llength $::undac::characterise::loads]
    set constraints [llength $::undac::characterise::constraints]
    set related [llength $::undac::characterise::related_slews]
    set description [::undac::cell::get $cell]

    foreach section {delay constraint} {
        set arcs [dict get $results $section]
        if {[catch {dict size $arcs}]} {
            error "$prefix $section section is garbled"
        }
        dict for {arc tables} $arcs {
            if {[catch {dict size $tables}]} {
                error "$prefix arc '$arc' tables are garbled"
            }
            if {$section eq "delay"} {
                set shape [list $slews $loads]
            } elseif {[lindex $arc 2] eq "min_pulse_width"} {
                set shape [list $constraints]
            } else {
                set shape [list $constraints $related]
            }
            dict for {name table} $tables {
                check_table "$prefix arc '$arc' table $name" $table $shape
            }
        }
    }

    # every written arc has its tables; a withheld arc is not written, and
    # a session may leave it out (characterize_cells -withheld skip)
    foreach arc [dict get $description arcs] {
        set key [::undac::characterise::arc_key $arc]
        if {[withheld $description $key]} {
            continue
        }
        set section [expr {[dict get $arc type] in {rising_edge falling_edge clear preset combinational} ? "delay" : "constraint"}]
        if {![dict exists $results $section $key]} {
            error "$prefix has no tables of arc '[join $key { }]'"
        }
    }

    foreach pin [dict get $description inputs] {
        foreach edge {rise fall} {
            if {[catch {dict get $results capacitance $pin $edge} value]} {
                error "$prefix capacitance of $pin $edge is missing"
            }
            check_value "$prefix capacitance of $pin $edge" $value
        }
        if {[catch {dict get $results passive $pin} passive]} {
            error "$prefix has no passive power of $pin"
        }
        foreach name {rise_power fall_power} {
            if {[catch {dict get $passive $name} table]} {
                error "$prefix passive power of $pin has no $name"
            }
            check_table "$prefix passive power of $pin table $name" $table [list $slews]
        }
    }

    set leakage [dict get $results leakage]
    if {[catch {llength $leakage} count] || $count % 2} {
        error "$prefix leakage '$leakage' is not pairs of state and value"
    }
    if {$count == 0} {
        error "$prefix has no leakage states"
    }
    foreach {when value} $leakage {
        check_value "$prefix leakage when '$when'" $value
    }
}

# The meta of a results file must name the cell, corner and condition
# being written, the grid in force and the netlist now at the flow's path
# under ROOT, so results copied from another folder are refused.
proc ::undac::liberty::check_binding {path root cell corner condition meta} {
    if {[catch {dict size $meta}]} {
        error "undac: results file $path has a garbled meta"
    }
    foreach field {cell corner condition grid netlist_digest spec sources} {
        if {![dict exists $meta $field]} {
            error "undac: results file $path has no '$field' in its meta"
        }
    }
    set sources [dict get $meta sources]
    if {[catch {dict size $sources} count] || $count == 0} {
        error "undac: results file $path has garbled sources '$sources'"
    }
    dict for {name hex} $sources {
        if {![regexp {^\w+\.tcl$} $name] || ![regexp {^[0-9a-f]{64}$} $hex]} {
            error "undac: results file $path has garbled sources: '$name $hex' is no package file and digest"
        }
    }
    foreach field {cell corner condition} expected [list $cell $corner $condition] {
        set stored [dict get $meta $field]
        if {$stored ne $expected} {
            error "undac: results file $path was made for $field '$stored', not '$expected'"
        }
    }

    set grid [::undac::characterise::grid]
    set stored [dict get $meta grid]
    if {[catch {dict size $stored}]} {
        error "undac: results file $path has a garbled grid '$stored'"
    }
    dict for {key values} $grid {
        if {![dict exists $stored $key]} {
            error "undac: results file $path has no '$key' in its grid"
        }
        if {![same_numbers [dict get $stored $key] $values]} {
            error "undac: results file $path was made for grid $key '[dict get $stored $key]',\
                   not '$values'"
        }
    }
    foreach key [dict keys $stored] {
        if {![dict exists $grid $key]} {
            error "undac: results file $path was made for grid $key '[dict get $stored $key]',\
                   which the grid in force does not have"
        }
    }

    set netlist [::undac::flow::netlist_path $root $corner $condition $cell]
    if {![file isfile $netlist]} {
        error "undac: netlist $netlist of results file $path is missing"
    }
    set digest [::undac::digest::single $netlist]
    set stored [dict get $meta netlist_digest]
    if {$stored ne $digest} {
        error "undac: results file $path was made for netlist_digest '$stored',\
               not '$digest' of $netlist"
    }
}

proc ::undac::liberty::same_numbers {first second} {
    if {[catch {llength $first} count] || $count != [llength $second]} {
        return 0
    }
    foreach one $first other $second {
        if {![finite $one] || ![finite $other] || $one != $other} {
            return 0
        }
    }
    return 1
}

# Settings stored with the results must be the binding of their condition
# under ROOT, so two definitions never share one library name.
proc ::undac::liberty::check_settings {path root cell corner condition meta} {
    set stored [dict get $meta spec]
    if {[catch {dict size $stored}]} {
        error "undac: results file $path has a garbled spec '$stored'"
    }
    ::undac::flow::check_bound $cell $corner $condition $root $stored "results file $path"
}

# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

# Writes the Liberty of one corner and condition from the results files of
# CELLS under ROOT. RUN names the run for the first comment.
proc ::undac::liberty::write {corner condition cells root path run} {
    check_run $run
    check_lists $cells [list $corner] [list $condition]
    ::undac::flow::check_folder [file dirname $path] "the library"
    write_files [dict create $path [text $corner $condition $cells $root $run]]
    return $path
}

# Writes one library per corner and condition into FOLDER, all or none.
# Returns their paths.
proc ::undac::liberty::write_libraries {cells corners conditions root folder run} {
    check_run $run
    check_lists $cells $corners $conditions
    foreach corner $corners {
        ::undac::corner $corner
        foreach condition $conditions {
            ::undac::flow::check_label $condition
        }
    }
    ::undac::flow::check_folder $folder "the library"
    set texts [dict create]
    foreach corner $corners {
        foreach condition $conditions {
            set path [file join $folder [library_name $corner $condition].lib]
            dict set texts $path [text $corner $condition $cells $root $run]
        }
    }
    return [write_files $texts]
}

# Text of the library of one corner and condition.
proc ::undac::liberty::text {corner condition cells root run} {
    variable templates
    set name [library_name $corner $condition]
    set grid_slews $::undac::characterise::slews
    set grid_loads $::undac::characterise::loads
    set grid_constraints $::undac::characterise::constraints

    set cell_texts {}
    set specs [dict create]
    set sources [dict create]
    foreach cell $cells {
        set path [::undac::characterise::results_path $root $corner $condition $cell]
        set results [stored_results $root $corner $condition $cell]
        set meta [dict get $results meta]
        check_complete $path $cell $results
        dict set specs $cell [dict get $meta spec]
        dict set sources $cell [dict get $meta sources]
        dict set ran $cell [withheld_run $cell $results]
        lappend cell_texts [cell_text $cell $corner $results]
    }
    set header [::undac::kit::header $corner]
    set values [::undac::corner $corner]

    # Every cell's spec is bound to the one definition of the condition,
    # so the first cell's mission serves the library.
    set spec [dict get $specs [lindex $cells 0]]
    if {$condition eq "fresh"} {
        set summary "no threshold shift"
    } else {
        set summary [::undac::flow::mission_text [dict get $spec mission]]
    }

    set conditions [dict get $header operating_conditions]
    set lines [list \
        "/* $name.lib : written by the undac Liberty writer from $run */" \
        "/* inputs [inputs_digest $corner $condition $cells $root] : netlists, cell descriptions, deck template, kit model files */" \
        [sources_line [merged_sources $sources]] \
        {*}[about_lines $name $corner $condition $cells $specs $ran] \
        "library ($name) \{" \
        "  comment : \"undac $condition tables of $corner from ngspice, $summary\";" \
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
    return [join $lines \n]\n
}

# ------------------------------------------------------------------
# Header comment
# ------------------------------------------------------------------

# Whether the results of CELL hold the tables of every arc that its
# description withholds (1), of none (0); some but not all is an error.
proc ::undac::liberty::withheld_run {cell results} {
    set description [::undac::cell::get $cell]
    if {![dict exists $description withheld]} {
        return 1
    }
    set found 0
    set keys [dict keys [dict get $description withheld]]
    foreach key $keys {
        if {[dict exists $results constraint $key] || [dict exists $results delay $key]} {
            incr found
        }
    }
    if {$found && $found < [llength $keys]} {
        error "undac: the results of $cell hold $found of its [llength $keys] withheld arcs"
    }
    return [expr {$found > 0 || ![llength $keys]}]
}

# The ruled comment below the inputs line: the corner, the condition as it
# is stored with the results of every cell (SPECS, cell to spec), and the
# withheld arcs of the cells with their reasons. RAN gives each cell 1
# where its sessions ran the withheld arcs, 0 where they left them out.
proc ::undac::liberty::about_lines {name corner condition cells specs {ran ""}} {
    set values [::undac::corner $corner]
    set rule [string repeat - 76]
    set rows [list \
        corner    [format "%s (%s, %.2f V, %s C)" $corner [dict get $values model] \
                       [dict get $values vdd] [dict get $values temp]] \
        condition $condition]

    # condition definition
    set spec [dict get $specs [lindex $cells 0]]
    if {$condition eq "fresh"} {
        lappend rows "threshold shift" "none (no stress is applied)"
    } else {
        set mission [dict get $spec mission]
        set parameters [dict get $spec parameters]
        lappend rows \
            "stress years"       [dict get $mission years] \
            "stress supply"      [format "%.3f V" [dict get $mission vdd]] \
            "stress temperature" [format "%.1f C" [dict get $mission temp]] \
            model                [::undac::flow::model_text $parameters]
        if {[example_densities $parameters]} {
            lappend rows "" "A and B are the example values, illustrative and not fitted to SG13G2 silicon"
        }
        set label probabilities
        foreach cell $cells {
            set pairs [dict get $specs $cell probabilities]
            lappend rows $label "$cell: [join [lmap {pin value} $pairs {string cat $pin " " $value}] {, }]"
            set label ""
        }
    }

    set lines [list "/* $rule"]
    foreach {label value} $rows {
        lappend lines [string trimright [format "   %-20s %s" $label $value]]
    }
    lappend lines "   $rule"

    # withheld arcs
    set withheld [withheld_arcs $cells]
    if {![llength $withheld]} {
        lappend lines "   No arc is withheld: every arc of the cell descriptions is written."
    } else {
        set skipped [lmap cell $cells {
            expr {$ran ne "" && [dict exists $ran $cell] && ![dict get $ran $cell] ? $cell : [continue]}
        }]
        if {![llength $skipped]} {
            lappend lines "   Withheld arcs: run in the sessions, but left out of this file."
        } else {
            foreach part [wrap "Withheld arcs: left out of this file. The sessions of [join $skipped {, }]\
                                did not run them (characterize_cells -withheld skip)." 73] {
                lappend lines "   $part"
            }
        }
        foreach part [wrap [searched_text $corner $condition $spec] 73] {
            lappend lines "   $part"
        }
        lappend lines ""
        set table [list [list cell pin "related pin" "timing type" reason]]
        foreach arc $withheld {
            lassign $arc cell key reason
            lassign $key pin related type when
            if {$when ne ""} {
                append type " when $when"
            }
            lappend table [list $cell $pin $related $type $reason]
        }
        set widths {}
        foreach column {0 1 2 3} {
            lappend widths [tcl::mathfunc::max {*}[lmap row $table {string length [lindex $row $column]}]]
        }
        set columns [format "   %%-%ds  %%-%ds  %%-%ds  %%-%ds  " {*}$widths]
        set indent [string repeat " " [string length [format $columns "" "" "" ""]]]
        foreach row $table {
            set reason [wrap [lindex $row 4] 64]
            lappend lines "[format $columns {*}[lrange $row 0 3]][lindex $reason 0]"
            foreach part [lrange $reason 1 end] {
                lappend lines "$indent$part"
            }
        }
    }
    lappend lines "   $rule */"

    # Text from results files and descriptions goes into the comment, so a
    # comment mark in any of it is refused.
    foreach line [lrange $lines 1 end-1] {
        if {[string first */ $line] >= 0 || [string first /* $line] >= 0} {
            error "undac: the header comment of $name.lib would hold a comment mark in\
                   '[string trim $line]'"
        }
    }
    return $lines
}

# Where the withheld reasons come from, for a library of another corner
# or condition than the searched ones, or of aged10y under another model.
# Empty for the searched libraries, whose reasons name their condition.
proc ::undac::liberty::searched_text {corner condition spec} {
    variable searched
    set searched_corner [dict get $searched corner]
    set labels [dict get $searched conditions]
    set differs ""
    if {$corner ne $searched_corner || $condition ni $labels} {
        set differs "$condition at $corner"
    } elseif {$condition ne "fresh"} {
        set example [::undac::model::load_parameters $::undac::sta::example_file]
        if {![::undac::flow::same [dict get $spec parameters] $example]} {
            set differs "$condition at $corner under the model above"
        }
    }
    if {$differs eq ""} {
        return ""
    }
    return "The reasons give the errors measured on [join $labels { and }] at $searched_corner with\
            the example model. The tables of this file ($differs) were not checked for them, and\
            the same arcs are left out of it."
}

# Whether A and B of PARAMETERS are those of the example file.
proc ::undac::liberty::example_densities {parameters} {
    set example [::undac::model::load_parameters $::undac::sta::example_file]
    foreach key {A B} {
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value != [dict get $example $key]} {
            return 0
        }
    }
    return 1
}

# TEXT in lines of at most WIDTH characters, broken at spaces; a longer
# word stands on a line of its own.
proc ::undac::liberty::wrap {text width} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line eq ""} {
            set line $word
        } elseif {[string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            append line " " $word
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

# TEXTS maps each path to its text. Every file is written under a
# temporary name beside its path first and moved into place only when all
# are complete, so a failure leaves the files of an earlier call as they
# were. Returns the paths.
proc ::undac::liberty::write_files {texts} {
    set suffix .[pid].tmp
    set pairs {}
    set code [catch {
        dict for {path text} $texts {
            if {[file exists $path] && ![file isfile $path]} {
                error "undac: $path is not a file, so no library is written there"
            }
            ::undac::flow::make_folder [file dirname $path] "the library [file tail $path]"
            set temporary $path$suffix
            lappend pairs $temporary $path
            set handle [open $temporary w]
            try {
                puts -nonewline $handle $text
            } finally {
                close $handle
            }
        }
    } message options]
    if {$code} {
        foreach {temporary path} $pairs {
            catch {file delete -force $temporary}
        }
        return -options $options $message
    }
    place $pairs
    return [dict keys $texts]
}

# Moves each temporary file of PAIRS {temporary path ...} onto its path.
# A file already at a path is copied aside first, and when any move fails
# every path is put back as it was before the call.
proc ::undac::liberty::place {pairs} {
    set suffix .[pid].old
    set kept {}
    set placed {}
    set code [catch {
        foreach {temporary path} $pairs {
            if {[file exists $path]} {
                file copy -force $path $path$suffix
                lappend kept $path
            }
            file rename -force $temporary $path
            lappend placed $path
        }
    } message options]
    if {$code} {
        foreach path $placed {
            if {$path ni $kept} {
                catch {file delete -force $path}
            }
        }
        foreach path $kept {
            catch {file rename -force $path$suffix $path}
        }
        foreach {temporary path} $pairs {
            catch {file delete -force $temporary}
        }
        return -options $options $message
    }
    foreach path $kept {
        file delete -force $path$suffix
    }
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
        "    area : [format %.6g [::undac::kit::cell_area $cell]];"]
    set kit [::undac::kit::cell_attributes $cell $corner]
    foreach attribute {cell_footprint dont_touch dont_use} {
        if {[dict exists $kit $attribute]} {
            set value [dict get $kit $attribute]
            if {$attribute eq "cell_footprint"} {
                set value "\"$value\""
            }
            lappend lines "    $attribute : $value;"
        }
    }
    lappend lines "    cell_leakage_power : [format %.6g [expr {$total / ([llength $leakage] / 2)}]];"
    set gate [expr {[dict exists $description clock_gate] ? [dict get $description clock_gate] : {}}]
    if {[dict size $gate]} {
        if {![dict exists $results sequential clock_gating_integrated_cell]} {
            error "undac: results of $cell hold no clock_gating_integrated_cell read from its runs"
        }
        lappend lines "    clock_gating_integrated_cell : \"[dict get $results sequential clock_gating_integrated_cell]\";"
    }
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

    lappend lines {*}[sequential_lines $cell $description $results]

    # outputs
    foreach pin [dict get $description outputs] {
        # a clock gate's output follows its internal latch node
        set function [expr {[dict size $gate] && $pin eq [dict get $gate out] ? "state_function" : "function"}]
        lappend lines "    pin ($pin) \{" "      direction : output;"
        if {$function eq "state_function"} {
            lappend lines "      clock_gate_out_pin : true;"
        }
        lappend lines \
            "      $function : \"[dict get $description functions $pin]\";" \
            "      related_power_pin : $power;" \
            "      related_ground_pin : $ground;" \
            "      max_capacitance : [format %.6g [lindex $loads end]];"
        set energies {}
        dict for {arc tables} [dict get $results delay] {
            lassign $arc arc_pin related type
            if {$arc_pin ne $pin || [withheld $description $arc]} {
                continue
            }
            set entry [::undac::characterise::arc_entry $description $arc]
            lappend lines \
                "      timing () \{" \
                "        related_pin : \"$related\";" \
                {*}[condition_lines $entry] \
                "        timing_sense : [dict get $entry sense];" \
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
            set when [expr {[dict exists $entry when] ? [dict get $entry when] : ""}]
            lappend energies $related $when $power_lines
        }
        foreach {related when power_lines} $energies {
            lappend lines \
                "      internal_power () \{" \
                "        related_pin : \"$related\";"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            lappend lines \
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
        foreach {role attribute} {clock clock_gate_clock_pin enable clock_gate_enable_pin test clock_gate_test_pin} {
            if {[dict exists $gate $role] && [dict get $gate $role] eq $pin} {
                lappend lines "      $attribute : true;"
            }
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
            if {$arc_pin ne $pin || [withheld $description $arc]} {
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
        lappend lines "      internal_power () \{"
        if {[dict exists $passive when] && [dict get $passive when] ne ""} {
            lappend lines "        when : \"[dict get $passive when]\";"
        }
        lappend lines \
            "        related_pg_pin : $power;" \
            {*}[table_lines "        " rise_power [dict get $templates passive] [dict get $passive rise_power]] \
            {*}[table_lines "        " fall_power [dict get $templates passive] [dict get $passive fall_power]] \
            "      \}" \
            "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# The ff or latch group of a cell: its clock or enable, next state or
# data, clear and preset, and the levels with clear and preset both
# asserted as the session's run read them.
proc ::undac::liberty::sequential_lines {cell description results} {
    set sequential [dict get $description sequential]
    set group [dict get $sequential group]
    if {$group eq "statetable"} {
        return [statetable_lines $cell $description]
    }
    if {$group ni {ff latch}} {
        error "undac: $cell: the writer has no $group group"
    }
    set lines [list "    $group ([join [dict get $sequential states] {, }]) \{"]
    foreach attribute {clocked_on next_state enable data_in clear preset} {
        if {[dict exists $sequential $attribute]} {
            lappend lines "      $attribute : \"[dict get $sequential $attribute]\";"
        }
    }
    foreach {attribute value} [clear_preset $cell $description $results] {
        lappend lines "      $attribute : \"$value\";"
    }
    lappend lines "    \}"
    return $lines
}

# The statetable of a clock gate and its internal pin, from the latch of
# its storage entry (open at one level of its enable, taking data_in): a
# row for each level of the other inputs while the latch is open, and one
# that holds the node (N) while it is closed.
proc ::undac::liberty::statetable_lines {cell description} {
    set sequential [dict get $description sequential]
    set inputs [dict get $sequential inputs]
    set node [dict get $sequential internal]
    set storage [dict get $description storage]
    if {![regexp {^(!?)(\w+)$} [dict get $storage enable] -> inverted enable] || $enable ni $inputs} {
        error "undac: $cell: the latch enable '[dict get $storage enable]' is not an input of the statetable"
    }
    set open [expr {$inverted eq "" ? "H" : "L"}]
    set closed [expr {$open eq "H" ? "L" : "H"}]
    set others [lsearch -all -inline -not -exact $inputs $enable]
    set rows {}
    set count [llength $others]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels [dict create]
        # the first of the other inputs is the most significant
        foreach pin $others index [lsearch -all $others *] {
            dict set levels $pin [expr {($code >> ($count - 1 - $index)) & 1}]
        }
        set value [expr {[::undac::duty::evaluate [dict get $storage data_in] $levels] ? "H" : "L"}]
        set row [lmap pin $inputs {
            expr {$pin eq $enable ? $open : ([dict get $levels $pin] ? "H" : "L")}
        }]
        lappend rows "[join $row { }] : - : $value"
    }
    lappend rows "[join [lmap pin $inputs {expr {$pin eq $enable ? $closed : "-"}}] { }] : - : N"
    set lines [list "    statetable (\"[join $inputs { }]\", \"$node\") \{"]
    lappend lines "      table : \"[join $rows ",\\\n               "]\";" "    \}" \
        "    pin ($node) \{" \
        "      direction : internal;" \
        "      internal_node : \"$node\";" \
        "    \}"
    return $lines
}

# when and sdf_cond lines of an arc entry that has them.
proc ::undac::liberty::condition_lines {entry} {
    set lines {}
    foreach attribute {when sdf_cond} {
        if {[dict exists $entry $attribute] && [dict get $entry $attribute] ne ""} {
            lappend lines "        $attribute : \"[dict get $entry $attribute]\";"
        }
    }
    return $lines
}

# clear_preset_var1 and 2 of a cell with clear and preset, from the
# results' sequential section, which must agree with the description
# (the duty walk reads the description's). Empty for other cells.
proc ::undac::liberty::clear_preset {cell description results} {
    set sequential [dict get $description sequential]
    if {![dict exists $sequential clear] || ![dict exists $sequential preset]} {
        return {}
    }
    set pairs {}
    foreach attribute {clear_preset_var1 clear_preset_var2} {
        if {![dict exists $results sequential $attribute]} {
            error "undac: results of $cell hold no $attribute read with clear and preset both asserted"
        }
        set measured [dict get $results sequential $attribute]
        if {![dict exists $sequential $attribute] || [dict get $sequential $attribute] ne $measured} {
            error "undac: $cell $attribute read from the run is '$measured', the description gives\
                   '[expr {[dict exists $sequential $attribute] ? [dict get $sequential $attribute] : {}}]'"
        }
        lappend pairs $attribute $measured
    }
    return $pairs
}

# Whether the arc of results key KEY is withheld from the written library:
# the description runs it, but lists it under `withheld` with the reason,
# because its tables miss a bound.
proc ::undac::liberty::withheld {description key} {
    return [expr {[dict exists $description withheld] && [dict exists [dict get $description withheld] $key]}]
}

# Withheld arcs of CELLS as {cell key reason}, in the order of each
# description, with the reason on one line. A withheld key must name a
# described arc and give a reason.
proc ::undac::liberty::withheld_arcs {cells} {
    set arcs {}
    foreach cell $cells {
        set description [::undac::cell::get $cell]
        if {![dict exists $description withheld]} {
            continue
        }
        set withheld [dict get $description withheld]
        if {[catch {dict size $withheld}]} {
            error "undac: the description of $cell has a garbled withheld list"
        }
        set keys [lmap arc [dict get $description arcs] {::undac::characterise::arc_key $arc}]
        dict for {key reason} $withheld {
            if {$key ni $keys} {
                error "undac: the description of $cell withholds arc '[join $key]', which it does not describe"
            }
            set reason [regsub -all {\s+} [string trim $reason] " "]
            if {$reason eq ""} {
                error "undac: the description of $cell withholds arc '[join $key]' without a reason"
            }
            lappend arcs [list $cell $key $reason]
        }
    }
    return $arcs
}

# Arc set of a written cell as sorted {pin related_pin timing_type
# timing_sense when}, for comparison with the kit's. Withheld arcs are not
# written, so they are left out.
proc ::undac::liberty::arcs {cell} {
    set description [::undac::cell::get $cell]
    set arcs {}
    foreach arc [dict get $description arcs] {
        if {[withheld $description [::undac::characterise::arc_key $arc]]} {
            continue
        }
        set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
        lappend arcs [list [dict get $arc pin] [dict get $arc related] \
                          [dict get $arc type] [dict get $arc sense] $when]
    }
    return [lsort -unique $arcs]
}

# ------------------------------------------------------------------
# Inputs digest
# ------------------------------------------------------------------

# Digest of what a library's tables were made from: the netlist of every
# cell at the corner and condition, the cell descriptions, the session
# deck template and the kit's model files. A committed library carries it
# in its header, so tables that no longer match the netlists written
# afresh are found, as sign-off simulates only a few points per table.
proc ::undac::liberty::inputs_digest {corner condition cells root} {
    set paths {}
    foreach cell $cells {
        lappend paths [::undac::flow::netlist_path $root $corner $condition $cell] \
            [file join $::undac::root cells $cell.tcl]
    }
    lappend paths [file join $::undac::root decks session.sp] {*}[::undac::digest::kit_files]
    set parts {}
    foreach path $paths {
        if {![file isfile $path]} {
            error "undac: input $path of the library digest is missing"
        }
    }
    dict for {path hex} [::undac::digest::files $paths] {
        lappend parts "[file tail [file dirname $path]]/[file tail $path] $hex"
    }
    return [::undac::digest::text [join $parts \n]]
}

# ------------------------------------------------------------------
# Measurement sources
# ------------------------------------------------------------------

# The package files that the results of every cell were measured by, as
# one dict of name and digest, from SOURCES (cell to the sources of its
# results' meta). Two cells measured by two versions of one file are an
# error, because one library cannot name both.
proc ::undac::liberty::merged_sources {sources} {
    set merged [dict create]
    set first [dict create]
    dict for {cell files} $sources {
        dict for {name hex} $files {
            if {[dict exists $merged $name] && [dict get $merged $name] ne $hex} {
                error "undac: the results of [dict get $first $name] and $cell were measured by two versions\
                       of undac/$name; run characterize_cells for both again"
            }
            dict set merged $name $hex
            if {![dict exists $first $name]} {
                dict set first $name $cell
            }
        }
    }
    return $merged
}

# The header line of the measurement sources: one digest over the package
# files that the tables were measured by, and their names.
proc ::undac::liberty::sources_line {sources} {
    set names [lsort [dict keys $sources]]
    return "/* sources [::undac::characterise::files_digest $sources $names] : measurement code\
            [join [lmap name $names {set name undac/$name}] {, }] */"
}

# The sources digest that the checkout gives for a library of CELLS: the
# package files under ROOT (the checkout when not given) that the units
# of the cells' descriptions read.
proc ::undac::liberty::checkout_sources {cells {root ""}} {
    set digests [::undac::characterise::source_digests $root]
    set files {}
    foreach cell $cells {
        lappend files {*}[::undac::characterise::measurement_files [::undac::cell::get $cell]]
    }
    return [::undac::characterise::files_digest $digests $files]
}

# The sources digest in the header of a written library, or "" for a
# library written before its header held one. A sources line that does
# not hold a digest is an error.
proc ::undac::liberty::stored_sources {path} {
    set head [library_head $path]
    if {![regexp {/\* sources ([^\n]*)} $head -> line]} {
        return ""
    }
    if {![regexp {^([0-9a-f]{64}) : measurement code } $line -> digest]} {
        error "undac: library $path has a garbled sources line '/* sources $line'"
    }
    return $digest
}

# Cells of a written library, in the order of the file. A library without
# a cell group is an error.
proc ::undac::liberty::library_cells {path} {
    if {![file isfile $path]} {
        error "undac: library $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cells [lmap {- name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{} $text] {
        set name
    }]
    if {![llength $cells]} {
        error "undac: library $path holds no cell group"
    }
    return $cells
}

# Committed libraries under FOLDER (one folder per corner, or sample),
# each as {corner path stored current}: the sources digest of its header
# ("" where it has none) and the one that the checkout under ROOT gives
# for its cells. A corner folder without a library is an error, and so is
# a FOLDER without a corner.
proc ::undac::liberty::committed_sources {folder {root ""}} {
    set corners [lsort [glob -nocomplain -types d -directory $folder *]]
    if {![llength $corners]} {
        error "undac: no corner folder of committed libraries under $folder"
    }
    set rows {}
    foreach corner $corners {
        set paths [lsort [glob -nocomplain -directory $corner *.lib]]
        if {![llength $paths]} {
            error "undac: corner folder $corner holds no library"
        }
        foreach path $paths {
            lappend rows [list [file tail $corner] $path [stored_sources $path] \
                              [checkout_sources [library_cells $path] $root]]
        }
    }
    return $rows
}

# What is wrong with ROWS (as committed_sources gives them) against the
# pending rows PENDING (key and reason): every stale corner, one whose
# library's sources digest differs from the checkout's, must stand as
# stale:CORNER, and a stale:CORNER row of a corner that is not stale must
# go. Returns {stale problems}: the stale corners and a line per problem.
proc ::undac::liberty::stale_verdict {rows pending} {
    set stale {}
    foreach row $rows {
        lassign $row corner path stored current
        if {$stored ne $current && $corner ni $stale} {
            lappend stale $corner
        }
    }
    set listed {}
    foreach {key reason} $pending {
        if {[regexp {^stale:(.+)$} $key -> corner]} {
            lappend listed $corner
        }
    }
    set problems {}
    foreach corner $stale {
        if {$corner ni $listed} {
            lappend problems "corner $corner is stale and has no stale:$corner row in the pending list"
        }
    }
    set corners [lsort -unique [lmap row $rows {lindex $row 0}]]
    foreach corner $listed {
        if {$corner ni $corners} {
            lappend problems "row stale:$corner names no committed corner"
        } elseif {$corner ni $stale} {
            lappend problems "row stale:$corner stands, but every library of $corner matches the checkout's measurement code; remove the row"
        }
    }
    return [list $stale $problems]
}

# The first 4 kB of a written library, which hold its header lines.
proc ::undac::liberty::library_head {path} {
    if {![file isfile $path]} {
        error "undac: library $path is missing"
    }
    set handle [open $path r]
    set head [read $handle 4096]
    close $handle
    return $head
}

# The inputs digest of a written library.
proc ::undac::liberty::stored_inputs {path} {
    set head [library_head $path]
    if {![regexp {/\* inputs ([0-9a-f]{64}) : } $head -> digest]} {
        error "undac: library $path has no inputs digest in its header"
    }
    return $digest
}

# A committed library must carry the digest of the inputs written afresh.
proc ::undac::liberty::check_inputs {path corner condition cells root} {
    set stored [stored_inputs $path]
    set fresh [inputs_digest $corner $condition $cells $root]
    if {$stored ne $fresh} {
        error "undac: library $path was made from other inputs: its header holds $stored, the netlists, descriptions, deck template and kit files under $root give $fresh"
    }
    return $fresh
}
