# ------------------------------------------------------------------
# test_make.tcl : kit settings of make and inputs of the make scripts
# ------------------------------------------------------------------
namespace eval ::test_make {
    namespace import ::harness::test
    variable kit_root [file dirname [::undac::kit_root]]
    variable checkout [file join $::undac::root build test make checkout]
    variable empty    [file join build test make empty]

    # Runs make with ARGS in FOLDER, with the make and kit variables of
    # the calling environment removed and SETTINGS set, and returns
    # {exit_status output}. A make that runs past a minute is stopped.
    proc run_make {folder settings args} {
        set names {PDK PDK_ROOT MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES}
        set kept [array get ::env]
        try {
            foreach name $names {
                unset -nocomplain ::env($name)
            }
            foreach {name value} $settings {
                set ::env($name) $value
            }
            set status 0
            if {[catch {exec timeout 60 make --no-print-directory -C $folder {*}$args 2>@1} output options]} {
                if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                    error "make did not run: $output"
                }
                set status [lindex [dict get $options -errorcode] 2]
                regsub {\s*child process exited abnormally\s*$} $output {} output
            }
        } finally {
            # the whole env array is never unset, which would end its
            # link to the process environment
            foreach name $names {
                unset -nocomplain ::env($name)
                if {[dict exists $kept $name]} {
                    set ::env($name) [dict get $kept $name]
                }
            }
        }
        return [list $status [string trim $output]]
    }

    # make deps in the checkout. Without tcllib deps would install it, so
    # it is not run then.
    proc deps {settings args} {
        if {[catch {exec dpkg -s tcllib} message]} {
            error "tcllib is not installed, so make deps would install it: $message"
        }
        return [run_make $::undac::root $settings deps {*}$args]
    }

    # ------------------------------------------------------------------
    # Copy of the checkout
    # ------------------------------------------------------------------
    # Every file of the checkout, tracked or not ignored, is copied with
    # its time set to 2000-01-01, so that a file that make writes shows a
    # new time even within the second.
    proc copy_checkout {} {
        variable checkout
        file delete -force $checkout
        foreach path [split [string trimright [exec git -C $::undac::root ls-files -z --cached --others \
                                                  --exclude-standard] \0] \0] {
            set from [file join $::undac::root $path]
            if {![file isfile $from]} {
                continue
            }
            set to [file join $checkout $path]
            file mkdir [file dirname $to]
            file copy $from $to
            file mtime $to 946684800
        }
    }

    # Runs make with ARGS in the copy and returns {exit_status matched
    # written}: whether the output matches PATTERN, and "nothing" or the
    # first entries that make added or changed.
    proc copy_make {settings pattern args} {
        variable checkout
        set before [::harness::listing $checkout]
        lassign [run_make $checkout $settings {*}$args] status output
        set after [::harness::listing $checkout]
        set written [lmap row $after {expr {$row in $before ? [continue] : [lindex $row 0]}}]
        set removed [lmap row $before {expr {$row in $after ? [continue] : [lindex $row 0]}}]
        set change [expr {[llength $written] || [llength $removed]
                          ? "written [lrange $written 0 4] removed [lrange $removed 0 4]" : "nothing"}]
        return [list $status [string match $pattern $output] $change]
    }

    # ------------------------------------------------------------------
    # Scripts
    # ------------------------------------------------------------------
    # Runs scripts/NAME.tcl with ARGS in the checkout, the environment
    # changed by SETTINGS, and returns {exit_status matched trace}:
    # whether the output matches PATTERN and whether it holds a Tcl
    # stack trace.
    proc script {settings name pattern args} {
        set kept [array get ::env]
        try {
            foreach {key value} $settings {
                set ::env($key) $value
            }
            set status 0
            if {[catch {exec [info nameofexecutable] [file join $::undac::root scripts $name.tcl] {*}$args 2>@1} \
                     output options]} {
                if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                    error "scripts/$name.tcl did not run: $output"
                }
                set status [lindex [dict get $options -errorcode] 2]
                regsub {\s*child process exited abnormally\s*$} $output {} output
            }
        } finally {
            foreach {key value} $settings {
                unset -nocomplain ::env($key)
                if {[dict exists $kept $key]} {
                    set ::env($key) [dict get $kept $key]
                }
            }
        }
        return [list $status [string match $pattern [string trim $output]] \
                    [expr {[string first "while executing" $output] >= 0 ? "trace" : "no trace"}]]
    }
}

namespace eval ::test_make {

# ------------------------------------------------------------------
# PDK
# ------------------------------------------------------------------
test deps_plain {deps [list PDK_ROOT $kit_root]} {0 {}}
test pdk_kit_from_environment {deps [list PDK ihp-sg13g2 PDK_ROOT $kit_root]} {0 {}}
test pdk_replaced_from_environment {
    deps [list PDK nokit PDK_ROOT $kit_root]
} {0 {note: PDK 'nokit' from the environment is replaced by ihp-sg13g2}}
test pdk_empty_in_environment {
    deps [list PDK "" PDK_ROOT $kit_root]
} {0 {note: PDK '' from the environment is replaced by ihp-sg13g2}}
test pdk_kit_on_command_line {deps [list PDK nokit PDK_ROOT $kit_root] PDK=ihp-sg13g2} {0 {}}
test pdk_refused_on_command_line {
    lassign [deps [list PDK_ROOT $kit_root] PDK=nokit] status output
    list $status [string match "*PDK 'nokit' (command line) names a kit other than ihp-sg13g2,\
                                the only kit that Undac reads.  Stop." $output]
} {2 1}
test pdk_refused_over_environment {
    lassign [deps [list PDK ihp-sg13g2 PDK_ROOT $kit_root] PDK=nokit] status output
    list $status [string match "*PDK 'nokit' (command line)*" $output]
} {2 1}
test pdk_empty_on_command_line {
    lassign [deps [list PDK_ROOT $kit_root] PDK=] status output
    list $status [string match "*PDK '' (command line) names a kit other than ihp-sg13g2*" $output]
} {2 1}
test pdk_near_kit_name {
    lassign [deps [list PDK_ROOT $kit_root] PDK=ihp-sg13g2x] status output
    list $status [string match "*PDK 'ihp-sg13g2x' (command line)*" $output]
} {2 1}

# ------------------------------------------------------------------
# PDK_ROOT
# ------------------------------------------------------------------
test root_empty_in_environment {
    lassign [deps {PDK_ROOT ""}] status output
    list $status [string match "*PDK_ROOT is set but empty, set it to the folder that holds ihp-sg13g2\
                                or unset it for /opt/pdk.  Stop." $output]
} {2 1}
test root_blank_in_environment {
    lassign [deps {PDK_ROOT "  "}] status output
    list $status [string match "*PDK_ROOT is set but empty*" $output]
} {2 1}
test root_empty_on_command_line {
    lassign [deps {} PDK_ROOT=] status output
    list $status [string match "*PDK_ROOT is set but empty*" $output]
} {2 1}
test root_without_kit {
    set root [file join $::undac::root build test make nokit]
    file mkdir $root
    lassign [deps [list PDK_ROOT $root]] status output
    list $status [string match "*missing kit: $root/ihp-sg13g2.  Stop." $output]
} {2 1}
test root_with_space {
    set root [file join $::undac::root build test make "sp ace"]
    file delete -force $root
    file mkdir $root
    file link -symbolic [file join $root ihp-sg13g2] [::undac::kit_root]
    deps [list PDK_ROOT $root]
} {0 {}}

# ------------------------------------------------------------------
# Kit settings of every goal
# ------------------------------------------------------------------
# Each goal is run in a copy of the checkout, which has no build folder,
# so a goal that ran would write one there or change a committed report.
copy_checkout
set goals {{} deps test sample liberty map offgrid signoff report study duty side-states
           library library-check check}
foreach goal $goals {
    set name [expr {$goal eq "" ? "default" : [string map {- _} $goal]}]
    test stop_pdk_$name {
        copy_make [list PDK_ROOT $kit_root] "*PDK 'nokit' (command line) names a kit other than ihp-sg13g2,\
                                             the only kit that Undac reads.  Stop." {*}$goal PDK=nokit
    } {2 1 nothing}
    test stop_pdk_root_empty_$name {
        copy_make {PDK_ROOT ""} "*PDK_ROOT is set but empty, set it to the folder that holds ihp-sg13g2\
                                 or unset it for /opt/pdk.  Stop." {*}$goal
    } {2 1 nothing}
    test stop_missing_kit_$name {
        copy_make {PDK_ROOT /nonexistent/nokit} "*missing kit: /nonexistent/nokit/ihp-sg13g2.  Stop." {*}$goal
    } {2 1 nothing}
}
test stop_pdk_root_on_command_line {
    copy_make {} "*PDK_ROOT is set but empty*" duty PDK_ROOT=
} {2 1 nothing}
test stop_pdk_with_clean {
    copy_make [list PDK_ROOT $kit_root] "*PDK 'nokit' (command line)*" clean duty PDK=nokit
} {2 1 nothing}
test stop_pdk_over_environment {
    copy_make [list PDK ihp-sg13g2 PDK_ROOT $kit_root] "*PDK 'nokit' (command line)*" duty PDK=nokit
} {2 1 nothing}
test clean_with_foreign_pdk {
    copy_make [list PDK_ROOT $kit_root] "rm -rf build" clean PDK=nokit
} {0 1 nothing}

# a PDK from the environment is replaced once, also through the sample's
# own make of the libraries and the report
test duty_pdk_replaced_from_environment {
    copy_make [list PDK nokit PDK_ROOT $kit_root] \
        "note: PDK 'nokit' from the environment is replaced by ihp-sg13g2\ntclsh scripts/duty_report.tcl*" -n duty
} {0 1 nothing}
test sample_pdk_replaced_from_environment {
    lassign [run_make $checkout [list PDK nokit PDK_ROOT $kit_root] -n sample] status output
    list $status [regexp -all {note: PDK} $output] [string match "*build/liberty.tcl*scripts/report.tcl*" $output]
} {0 1 1}
test sample_pdk_on_command_line {
    lassign [run_make $checkout [list PDK nokit PDK_ROOT $kit_root] -n sample PDK=ihp-sg13g2] status output
    list $status [regexp -all {note: PDK} $output] [string match "*scripts/report.tcl*" $output]
} {0 0 1}
test copy_left_as_made {
    set changed [lmap row [::harness::listing $checkout] {
        expr {[lindex $row 1] eq "folder" || [lindex $row 2] == 946684800 ? [continue] : [lindex $row 0]}
    }]
    list [file exists [file join $checkout build]] $changed
} {0 {}}

# ------------------------------------------------------------------
# Goals without results
# ------------------------------------------------------------------
file delete -force [file join $::undac::root $empty]
file mkdir [file join $::undac::root $empty]
test report_without_results {
    lassign [run_make $::undac::root [list PDK_ROOT $kit_root] report BUILD=$empty] status output
    list $status [string match "*report FAILED: results file $empty/results/typ_1p20V_25C/fresh/sg13g2_dfrbp_1.tcl\
                                is missing, made by `make sample BUILD=$empty`*" $output] \
        [string first "while executing" $output] [glob -nocomplain -directory [file join $::undac::root $empty] *]
} {2 1 -1 {}}
test map_without_libraries {
    lassign [run_make $::undac::root [list PDK_ROOT $kit_root] map BUILD=$empty] status output
    list $status [regexp -all "mapping FAILED: library $empty/liberty/sample/undac_typ_1p20V_25C_(fresh|aged10y).lib\
                               is missing, made by `make sample BUILD=$empty`" $output] \
        [string first "while executing" $output]
} {2 2 -1}

# the folder of the logs is made, as by the first goal in a fresh clone
test offgrid_without_results {
    set none [file join build test make none]
    file delete -force [file join $::undac::root $none]
    lassign [run_make $::undac::root [list PDK_ROOT $kit_root] offgrid BUILD=$none] status output
    list $status [regexp -all "off-grid check FAILED: results file $none/results/typ_1p20V_25C/(fresh|aged10y)/sg13g2_dfrbp_1.tcl\
                               is missing, made by `make sample BUILD=$none`" $output] \
        [string first "while executing" $output] [string first "Directory nonexistent" $output]
} {2 2 -1 -1}

# ------------------------------------------------------------------
# Scripts on an empty root
# ------------------------------------------------------------------
test script_report_empty {
    script {} report "report FAILED: results file $empty/results/typ_1p20V_25C/fresh/sg13g2_dfrbp_1.tcl\
                      is missing, made by `make sample BUILD=$empty`" -root $empty -out $empty/reports/sample.md
} {1 1 {no trace}}
test script_report_default_root {
    script {} report "report FAILED: results file $empty/results/typ_1p20V_25C/fresh/sg13g2_dlhq_1.tcl\
                      is missing, made by `make library CORNER=typ_1p20V_25C BUILD=$empty`" \
        -cells sg13g2_dlhq_1 -root $empty -out $empty/reports/sample.md
} {1 1 {no trace}}
test script_report_garbled_condition {
    script {} report "report FAILED: *unknown condition 'Aged'*" -aged Aged -root $empty -out $empty/sample.md
} {1 1 {no trace}}
test script_async_cells {
    script {} async_arcs "sg13g2_dfrbp_1 sg13g2_sdfbbp_1" -cells "sg13g2_dlhq_1 sg13g2_dfrbp_1 sg13g2_sdfbbp_1"
} {0 1 {no trace}}
test script_async_others_none {
    script {} async_arcs "async arcs FAILED: sg13g2_dlhq_1 has no when-less clear or preset arc" -others sg13g2_dlhq_1
} {1 1 {no trace}}
test script_async_no_mode {
    script {} async_arcs "async arcs FAILED: give -cells, -others or -replace"
} {1 1 {no trace}}
test script_async_replace_incomplete {
    script {} async_arcs "async arcs FAILED: -replace needs -from" -replace $empty -cells sg13g2_dfrbp_1
} {1 1 {no trace}}
test script_async_replace_empty {
    script {} async_arcs "async arcs FAILED: $empty holds no library" \
        -replace $empty -from $empty -cells sg13g2_dfrbp_1 -run "make async-arcs"
} {1 1 {no trace}}
test script_offgrid_empty {
    script {} offgrid "off-grid check FAILED: results file $empty/results/typ_1p20V_25C/aged10y/sg13g2_dfrbp_1.tcl\
                       is missing, made by `make sample BUILD=$empty`" -condition aged10y -root $empty
} {1 1 {no trace}}
test script_offgrid_part_empty {
    script {} offgrid "off-grid check FAILED: results file $empty/results/typ_1p20V_25C/fresh/sg13g2_sdfbbp_1.tcl\
                       is missing, made by `make library CORNER=typ_1p20V_25C BUILD=$empty`" \
        -cell sg13g2_sdfbbp_1 -part 1/3 -root $empty
} {1 1 {no trace}}
test script_offgrid_assemble_empty {
    script {} offgrid "off-grid check FAILED: results file $empty/results/typ_1p20V_25C/aged10y/sg13g2_sdfbbp_1.tcl\
                       is missing, made by `make library CORNER=typ_1p20V_25C BUILD=$empty`" \
        -cell sg13g2_sdfbbp_1 -condition aged10y -assemble 1 -root $empty
} {1 1 {no trace}}
test script_offgrid_own_label {
    script {} offgrid "off-grid check FAILED: results file $empty/results/typ_1p20V_25C/hot/sg13g2_dfrbp_1.tcl\
                       is missing, made by `characterize_cells -cells sg13g2_dfrbp_1 -corners typ_1p20V_25C\
                       -conditions hot -root $empty (in sta)`" -condition hot -root $empty
} {1 1 {no trace}}
# Fresh results of sg13g2_dfrbp_1 without tables under a new ROOT, on
# GRID, with a placeholder netlist; returns the results file.
proc empty_results {root grid} {
    file delete -force $root
    set results [file join $root results typ_1p20V_25C fresh sg13g2_dfrbp_1.tcl]
    set netlist [::undac::flow::netlist_path $root typ_1p20V_25C fresh sg13g2_dfrbp_1]
    file mkdir [file dirname $results] [file dirname $netlist]
    set handle [open $netlist w]
    puts $handle "* placeholder netlist"
    close $handle
    ::undac::characterise::write_dict $results "results" [dict create \
        meta [dict create cell sg13g2_dfrbp_1 corner typ_1p20V_25C condition fresh spec {label fresh} \
                  netlist $netlist netlist_digest [::undac::digest::single $netlist] grid $grid \
                  sources [::undac::characterise::measurement_sources [::undac::cell::get sg13g2_dfrbp_1]]] \
        delay {} constraint {} capacitance {} passive {} leakage {}]
    return $results
}

# results made on the constraint index before 0.8897 ns was added are
# refused before any run, naming the grid
test script_offgrid_other_grid {
    set root [file join $::undac::root build test make other_grid]
    set results [empty_results $root [dict replace [::undac::characterise::grid] \
                                         constraints {0.0186 0.1 0.2 0.3 0.51636 1.263 2.5074}]]
    script {} offgrid "off-grid check FAILED: results file $results was made for grid constraints\
                       '0.0186 0.1 0.2 0.3 0.51636 1.263 2.5074', not '*'" -root $root
} {1 1 {no trace}}
# results of a session that skipped the withheld arcs hold nothing to
# measure, and the message says why
test script_offgrid_withheld_skipped {
    set root [file join $::undac::root build test make withheld_skipped]
    set results [empty_results $root [::undac::characterise::grid]]
    script {} offgrid "off-grid check FAILED: results file $results holds none of the arcs that sg13g2_dfrbp_1\
                       withholds, because its sessions left them out (characterize_cells -withheld skip, as make\
                       sample does); characterize_cells without -withheld skip, or make library, runs them"\
        -withheld only -root $root
} {1 1 {no trace}}
test script_offgrid_withheld_garbled {
    script {} offgrid "off-grid check FAILED: -withheld 'all' is not skip or only" -withheld all -root $empty
} {1 1 {no trace}}
test script_offgrid_withheld_part {
    script {} offgrid "off-grid check FAILED: -withheld only searches every withheld arc in one run,\
                       without -part or -assemble" -withheld only -part 0/2 -root $empty
} {1 1 {no trace}}
test script_offgrid_part_garbled {
    script {} offgrid "off-grid check FAILED: -part '3/3' is not K/N with K below N" -part 3/3 -root $empty
} {1 1 {no trace}}
test script_offgrid_no_cell {
    script {} offgrid "off-grid check FAILED: no cell description for 'nocell'*" -cell nocell -root $empty
} {1 1 {no trace}}
test script_offgrid_plan_no_cell {
    script {} offgrid "off-grid plan FAILED: no cell description for 'nocell'*" -plan nocell
} {1 1 {no trace}}
test script_library_report_empty {
    script {} library_report "library report FAILED: sign-off report $empty/signoff/report.json is missing,\
                              made by `make library CORNER=typ_1p20V_25C`" \
        -root $empty -signoff $empty/signoff -out $empty/library.md
} {1 1 {no trace}}
test script_conditions_empty {
    script {} conditions "conditions: results file $empty/results/typ_1p20V_25C/aged10y/sg13g2_dfrbp_1.tcl\
                          is missing, made by `make sample BUILD=$empty`" -cell sg13g2_dfrbp_1 -other aged5y \
        -arcs {{Q CLK rising_edge}} -root $empty -out $empty/conditions.md -run "make sample"
} {2 1 {no trace}}
test script_map_empty {
    script {} map "mapping FAILED: library $empty/liberty/sample/undac_typ_1p20V_25C_fresh.lib is missing,\
                   made by `make sample`" -made "make sample" $empty/liberty/sample/undac_typ_1p20V_25C_fresh.lib
} {1 1 {no trace}}
test script_map_plain {
    script {} map "mapping FAILED: library $empty/undac.lib is missing, made by `write_aged_liberty`" $empty/undac.lib
} {1 1 {no trace}}
test script_map_no_library {
    script {} map "usage: tclsh scripts/map.tcl ?-made COMMAND? LIBERTY ..." -made "make sample"
} {2 1 {no trace}}
test script_side_states_no_cell {
    script {} side_states "side_states: no cell description for 'nocell'*" -cells nocell -root $empty \
        -out $empty/side_states.md
} {2 1 {no trace}}
foreach {name status pattern} {
    side_states 2 "side_states: kit ihp-sg13g2 is not found under PDK_ROOT /nonexistent/nokit*"
    duty_report 2 "duty_report: kit ihp-sg13g2 is not found under PDK_ROOT /nonexistent/nokit*"
    study       1 "drain-current study FAILED at typ_1p20V_25C: kit ihp-sg13g2 is not found under PDK_ROOT*"
} {
    test script_${name}_missing_kit {
        script {PDK_ROOT /nonexistent/nokit} $name $pattern -root $empty -out $empty/$name.md
    } [list $status 1 {no trace}]
}
test empty_root_left_empty {
    glob -nocomplain -directory [file join $::undac::root $empty] *
} {}
}
