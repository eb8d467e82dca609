# ------------------------------------------------------------------
# test_kit.tcl : kit reader tests
# ------------------------------------------------------------------
set cases [file join $::undac::root tests cases]
set typ   typ_1p20V_25C

# ------------------------------------------------------------------
# Liberty header
# ------------------------------------------------------------------
set header [::undac::kit::header $typ]

test kit.header.library {dict get $header library} sg13g2_stdcell_$typ
test kit.header.delay_model {dict get $header delay_model} table_lookup
test kit.header.time_unit {dict get $header time_unit} {1 ns}
test kit.header.capacitive_load_unit {dict get $header capacitive_load_unit} {1 pf}
test kit.header.voltage_unit {dict get $header voltage_unit} {1 V}
test kit.header.slew_lower {
    list [dict get $header slew_lower_threshold_pct_rise] [dict get $header slew_lower_threshold_pct_fall]
} {20 20}
test kit.header.slew_upper {
    list [dict get $header slew_upper_threshold_pct_rise] [dict get $header slew_upper_threshold_pct_fall]
} {80 80}
test kit.header.thresholds {
    lmap name {input_threshold_pct_rise input_threshold_pct_fall
               output_threshold_pct_rise output_threshold_pct_fall} {dict get $header $name}
} {50 50 50 50}
test kit.header.nom_voltage {dict get $header nom_voltage} 1.2
test kit.header.operating_temperature {dict get $header operating_conditions temperature} 25
test kit.header.operating_name {dict get $header operating_conditions name} sg13g2_stdcell_$typ

# every corner agrees with its own header
test kit.header.all_corners {
    set voltages {}
    foreach corner [dict keys $::undac::corners] {
        lappend voltages [dict get [::undac::kit::header $corner] operating_conditions voltage]
    }
    set voltages
} {1.2 1.5 1.08 1.35 1.32 1.65}

# project header file, then faults
test kit.header.case_file {
    dict get [::undac::kit::header $typ [file join $cases header_typ.lib]] default_max_transition
} 2.5
test kit.header.missing_file {
    ::undac::kit::header $typ [file join $cases nokit_missing.lib]
} -error "*Liberty file *nokit_missing.lib not found*"
test kit.header.garbled_line {
    ::undac::kit::header $typ [file join $cases garbled_header.lib]
} -error "*garbled_header.lib line 10: garbled header line*time_unit*"
test kit.header.missing_attribute {
    ::undac::kit::header $typ [file join $cases header_no_voltage.lib]
} -error "*header_no_voltage.lib: header lacks attribute nom_voltage"
test kit.header.unbalanced {
    ::undac::kit::header $typ [file join $cases header_unbalanced.lib]
} -error "*header_unbalanced.lib line *: unbalanced group*"
test kit.header.voltage_mismatch {
    ::undac::kit::header typ_1p50V_25C [::undac::kit::liberty_path $typ]
} -error "*nom_voltage 1.2 V does not match corner typ_1p50V_25C (1.50 V)"
test kit.header.unknown_corner {
    ::undac::kit::header nokit_typ
} -error "*unknown corner 'nokit_typ'*"

# Variants of the project header, written at run time, just past the
# corner match on temperature and on the operating conditions voltage.
set scratch [file join /tmp undac-test-kit-[pid]]
file mkdir $scratch
proc header_variant {name from to} {
    global cases scratch
    set channel [open [file join $cases header_typ.lib]]
    set text [read $channel]
    close $channel
    set path [file join $scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}
test kit.header.temperature_past_limit {
    ::undac::kit::header $typ [header_variant temperature "nom_temperature : 25;" "nom_temperature : 25.001;"]
} -error "*nom_temperature 25.001 C does not match corner typ_1p20V_25C (25 C)"
test kit.header.operating_voltage_past_limit {
    ::undac::kit::header $typ [header_variant voltage "    voltage : 1.2;" "    voltage : 1.2001;"]
} -error "*operating_conditions voltage 1.2001 V does not match corner*"
test kit.header.unit_garbled {
    ::undac::kit::header $typ [header_variant unit {time_unit : "1ns";} {time_unit : "ns";}]
} -error "*line 10: time_unit 'ns' is not a number and unit"
test kit.header.extra_close {
    ::undac::kit::header $typ [header_variant close "    voltage : 1.2;\n  \}" "    voltage : 1.2;\n  \}\n  \}\n  \}"]
} -error "*line 32: unbalanced group, '\}' closes no group"
test kit.header.open_comment {
    ::undac::kit::header $typ [header_variant comment "  nom_process : 1;" "  /* nom_process : 1;"]
} -error "*line 16: comment is never closed"
file delete -force $scratch

# ------------------------------------------------------------------
# LEF area
# ------------------------------------------------------------------

# The kit Liberty gives area 52.6176 um2 for sg13g2_dfrbp_1.
test kit.area.dfrbp_1 {::undac::kit::cell_area sg13g2_dfrbp_1} -within {52.6176 1e-4}
test kit.area.case_file {
    ::undac::kit::cell_area nokit_inv [file join $cases kit_cells.lef]
} -within {5.4432 1e-9}
test kit.area.unknown_cell {
    ::undac::kit::cell_area nokit_dff
} -error "*cell nokit_dff not found in LEF file *sg13g2_stdcell.lef"
test kit.area.no_size {
    ::undac::kit::cell_area nokit_nosize [file join $cases kit_cells.lef]
} -error "*kit_cells.lef line 15: MACRO nokit_nosize has no SIZE"
test kit.area.garbled_size {
    ::undac::kit::cell_area nokit_badsize [file join $cases kit_cells.lef]
} -error "*kit_cells.lef line 23: garbled SIZE line*"
test kit.area.missing_file {
    ::undac::kit::cell_area nokit_inv [file join $cases nokit_missing.lef]
} -error "*LEF file *nokit_missing.lef not found"

# ------------------------------------------------------------------
# SPICE subcircuit
# ------------------------------------------------------------------
set subckt  [::undac::kit::subckt sg13g2_dfrbp_1]
set devices [dict get $subckt devices]
proc device_named {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

test kit.subckt.ports {dict get $subckt ports} {Q Q_N CLK D RESET_B VDD VSS}
test kit.subckt.xp1 {
    set device [device_named $devices XP1]
    list [dict get $device gate] [dict get $device source] [dict get $device drain] \
        [dict get $device bulk] [dict get $device kind] [dict get $device model]
} {D VDD Db VDD pmos sg13_lv_pmos}
test kit.subckt.xp1_size {
    set device [device_named $devices XP1]
    expr {[dict get $device w] == 0.42 && [dict get $device l] == 0.13}
} -true 1
test kit.subckt.xp16_width {dict get [device_named $devices XP16] w} -within {1.12 1e-12}
test kit.subckt.xp1_line {
    string match "XP1 Db D VDD VDD sg13_lv_pmos w=420.00n *" [dict get [device_named $devices XP1] line]
} 1
test kit.subckt.counts {
    set count [dict create pmos 0 nmos 0 other 0]
    foreach device $devices {
        dict incr count [dict get $device kind]
    }
    set count
} {pmos 17 nmos 17 other 0}

# devices kept in the order of the kit file, read here line by line
test kit.subckt.file_order {
    set handle [open [::undac::kit::spice_path]]
    set inside 0
    set listed {}
    foreach line [split [read $handle] \n] {
        set first [lindex [regexp -inline {\S+} $line] 0]
        if {[string equal -nocase $first .subckt]} {
            set inside [expr {[lindex $line 1] eq "sg13g2_dfrbp_1"}]
        } elseif {[string equal -nocase $first .ends]} {
            set inside 0
        } elseif {$inside && [string match -nocase {[XM]*} $first]} {
            lappend listed $first
        }
    }
    close $handle
    list [llength $listed] [expr {$listed eq [lmap device $devices {dict get $device name}]}]
} {34 1}

test kit.subckt.continuation {
    set inv [::undac::kit::subckt nokit_inv [file join $cases kit_cells.spice]]
    set xp0 [device_named [dict get $inv devices] XP0]
    set xn0 [device_named [dict get $inv devices] XN0]
    list [dict get $inv ports] [dict get $xp0 gate] [dict get $xp0 w] [dict get $xp0 l] \
        [dict get $xn0 params m] [llength [split [dict get $xn0 line] \n]]
} {{Y A VDD VSS} A 1.12 0.13 1 2}
test kit.subckt.antenna_diodes {
    lmap device [dict get [::undac::kit::subckt sg13g2_antennanp] devices] {dict get $device kind}
} {other other}
test kit.subckt.unknown_cell {
    ::undac::kit::subckt nokit_dff
} -error "*cell nokit_dff not found in SPICE file *sg13g2_stdcell.spice"
test kit.subckt.no_ends {
    ::undac::kit::subckt nokit_open [file join $cases kit_cells.spice]
} -error "*kit_cells.spice line 23: subckt nokit_open has no .ends"
test kit.subckt.garbled_width {
    ::undac::kit::subckt nokit_badwidth [file join $cases kit_cells.spice]
} -error "*kit_cells.spice line 20: length '1.12q'*"
test kit.subckt.missing_file {
    ::undac::kit::subckt nokit_inv [file join $cases nokit_missing.spice]
} -error "*SPICE file *nokit_missing.spice not found"

# ------------------------------------------------------------------
# pMOS oxide
# ------------------------------------------------------------------
set oxide [::undac::kit::pmos_oxide $typ]
test kit.oxide.tox_typ {dict get $oxide tox} -within {1.9704e-9 1e-13}
test kit.oxide.epsrox {dict get $oxide epsrox} 3.9

# sg13g2_lv_pmos_toxo is 1.04 in mos_ss and 0.96 in mos_ff
test kit.oxide.tox_slow {
    dict get [::undac::kit::pmos_oxide slow_1p08V_125C] tox
} -within [list [expr {1.9704e-9 * 1.04}] 1e-13]
test kit.oxide.tox_fast {
    dict get [::undac::kit::pmos_oxide fast_1p65V_m40C] tox
} -within [list [expr {1.9704e-9 * 0.96}] 1e-13]
test kit.oxide.plain_value {
    ::undac::kit::pmos_oxide $typ [file join $cases pmos_card_plain.lib]
} {tox 2e-9 epsrox 4.1}
test kit.oxide.missing_parameter {
    ::undac::kit::pmos_oxide $typ [file join $cases pmos_card_no_toxo.lib]
} -error "*parameter toxo not found in the model card of *pmos_card_no_toxo.lib"
test kit.oxide.expression {
    ::undac::kit::pmos_oxide $typ [file join $cases pmos_card_expression.lib]
} -error "*parameter toxo in *pmos_card_expression.lib is '1.9704e-09*sg13g2_lv_pmos_toxo+1e-10', not a number or number\\*name"
test kit.oxide.corner_parameter_missing {
    ::undac::kit::pmos_oxide $typ "" [file join $cases corner_no_toxo.lib]
} -error "*parameter sg13g2_lv_pmos_toxo not found in section mos_tt of *corner_no_toxo.lib"
test kit.oxide.corner_parameter_other_section {
    dict get [::undac::kit::pmos_oxide slow_1p08V_125C "" [file join $cases corner_no_toxo.lib]] tox
} -within [list [expr {1.9704e-9 * 1.04}] 1e-13]
test kit.oxide.missing_file {
    ::undac::kit::pmos_oxide $typ [file join $cases nokit_missing.lib]
} -error "*model parameter file *nokit_missing.lib not found"
test kit.oxide.missing_corner_file {
    ::undac::kit::pmos_oxide $typ "" [file join $cases nokit_missing.lib]
} -error "*model corner file *nokit_missing.lib not found"

# ------------------------------------------------------------------
# Liberty cells and arcs
# ------------------------------------------------------------------
test kit.liberty.cell_present {::undac::kit::cell_in_liberty sg13g2_dfrbp_1 $typ} 1
test kit.liberty.brief_cells {
    lmap cell {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1
               sg13g2_dllrq_1 sg13g2_slgcp_1} {::undac::kit::cell_in_liberty $cell $typ}
} {1 1 1 1 1 1}
test kit.liberty.unknown_cell {
    ::undac::kit::cell_in_liberty nokit_dff $typ
} -error "*cell nokit_dff not found in Liberty file *sg13g2_stdcell_typ_1p20V_25C.lib"
test kit.liberty.arcs_unknown_cell {
    ::undac::kit::liberty_arcs nokit_dff $typ
} -error "*cell nokit_dff not found in Liberty file *"
test kit.liberty.arcs_dfrbp_1 {
    ::undac::kit::liberty_arcs sg13g2_dfrbp_1 $typ
} {{CLK CLK min_pulse_width {} {}} {D CLK hold_rising {} {}} {D CLK setup_rising {} {}} {Q CLK rising_edge non_unate {}} {Q RESET_B clear positive_unate {}} {Q_N CLK rising_edge non_unate {}} {Q_N RESET_B preset negative_unate {}} {RESET_B CLK recovery_rising {} {}} {RESET_B CLK removal_rising {} {}} {RESET_B RESET_B min_pulse_width {} {}}}
test kit.liberty.arcs_defaults {
    ::undac::kit::liberty_arcs nokit_dff $typ [file join $cases header_typ.lib]
} {{Q CK combinational {} {}}}
test kit.liberty.arcs_unclosed_cell {
    ::undac::kit::liberty_arcs nokit_open $typ [file join $cases header_typ.lib]
} -error "*header_typ.lib line 58: unbalanced group, cell nokit_open is never closed"
test kit.liberty.arcs_unparsed_line {
    ::undac::kit::liberty_arcs nokit_oneline $typ [file join $cases header_typ.lib]
} -error "*header_typ.lib line 56: unparsed group line*nokit_oneline"

# when is part of an arc's key, as OpenSTA pairs arcs by it
test kit.liberty.arcs_when {
    lsearch -all -inline [::undac::kit::liberty_arcs sg13g2_sdfbbp_1 $typ] {Q CLK rising_edge *}
} {{Q CLK rising_edge non_unate SCE} {Q CLK rising_edge non_unate {}}}

# ------------------------------------------------------------------
# Liberty cell attributes
# ------------------------------------------------------------------
set attributes [file join $cases kit_attributes.lib]

test kit.attributes.marked {
    ::undac::kit::cell_attributes nokit_marked $typ $attributes
} {cell_footprint marked dont_touch true dont_use true}
test kit.attributes.none {::undac::kit::cell_attributes nokit_plain $typ $attributes} {}
test kit.attributes.unquoted_false {
    ::undac::kit::cell_attributes nokit_kept $typ $attributes
} {cell_footprint kept dont_use false}
test kit.attributes.not_boolean {
    ::undac::kit::cell_attributes nokit_maybe $typ $attributes
} -error "undac: *kit_attributes.lib line 30: cell nokit_maybe has dont_use 'maybe', not true or false"
test kit.attributes.footprint_words {
    ::undac::kit::cell_attributes nokit_footprint $typ $attributes
} -error "undac: *kit_attributes.lib line 34: cell nokit_footprint has cell_footprint '\"two words\"', not a plain name"
test kit.attributes.footprint_half_quoted {
    ::undac::kit::cell_attributes nokit_half_quoted $typ $attributes
} -error "*line 38: cell nokit_half_quoted has cell_footprint '\"marked', not a plain name"
test kit.attributes.twice {
    ::undac::kit::cell_attributes nokit_twice $typ $attributes
} -error "undac: *kit_attributes.lib line 43: cell nokit_twice gives dont_touch twice"
test kit.attributes.no_semicolon {
    ::undac::kit::cell_attributes nokit_unended $typ $attributes
} -error "undac: *kit_attributes.lib line 47: garbled dont_use line 'dont_use : true' in cell nokit_unended"
test kit.attributes.unclosed_cell {
    ::undac::kit::cell_attributes nokit_open $typ $attributes
} -error "undac: *kit_attributes.lib line 49: unbalanced group, cell nokit_open is never closed"
test kit.attributes.unknown_cell {
    ::undac::kit::cell_attributes nokit_dff $typ $attributes
} -error "undac: cell nokit_dff not found in Liberty file *kit_attributes.lib"
test kit.attributes.missing_file {
    ::undac::kit::cell_attributes nokit_marked $typ [file join $cases nokit_missing.lib]
} -error "undac: Liberty file *nokit_missing.lib not found"

# the six cells in the kit's typical Liberty
test kit.attributes.six_cells {
    lmap cell {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_slgcp_1} {
        ::undac::kit::cell_attributes $cell $typ
    }
} {{cell_footprint dfrbp} {cell_footprint dfrbp} {cell_footprint dlhq} {cell_footprint dllrq} {cell_footprint sdfbbp dont_touch true dont_use true} {cell_footprint slgcp dont_touch true dont_use true}}
