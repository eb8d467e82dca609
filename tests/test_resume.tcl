# ------------------------------------------------------------------
# test_resume.tcl : stored units and resumed sessions
# ------------------------------------------------------------------
namespace eval ::test_resume {
    namespace import ::harness::test
    variable cell   sg13g2_dfrbp_1
    variable corner typ_1p20V_25C
    variable folder [file join $::undac::root build test resume]
    variable lines  {}
    file delete -force $folder

    # reduced grid, restored at the end of the file
    variable grid_in_force [::undac::characterise::grid]
    set ::undac::characterise::slews         {0.0186 0.0966}
    set ::undac::characterise::loads         {0.001 0.0234}
    set ::undac::characterise::constraints   {0.0186 0.51636}
    set ::undac::characterise::related_slews {0.0186 0.51636}

    proc collect {text} {
        variable lines
        lappend lines $text
    }

    proc without_counts {results} {
        return [dict remove $results runs seconds reused from_parts]
    }

    # one delay, one constraint and one pulse-width arc of the cell
    variable arcs {}
    foreach arc [dict get [::undac::cell::get $cell] arcs] {
        if {[dict get $arc type] in {rising_edge setup_rising} && [dict get $arc pin] in {Q D}
            || ([dict get $arc type] eq "min_pulse_width" && [dict get $arc pin] eq "RESET_B")} {
            lappend arcs $arc
        }
    }

    lassign [::undac::flow::write_netlist $cell $corner fresh [file join $folder root]] netlist shifts spec
    variable context [::undac::characterise::open_context $cell $corner fresh $netlist \
                          [file join $folder run]]
    dict set context description arcs $arcs
    variable session [::undac::characterise::session_inputs $context $netlist $spec]
    variable store [file join $folder run units]
}

namespace eval ::test_resume {

test units_in_order {
    lmap unit [::undac::characterise::units [dict get $context description]] {dict get $unit name}
} {{Q CLK rising_edge} {D CLK setup_rising} {RESET_B RESET_B min_pulse_width} passive leakage}

test session_inputs_named {
    lsort [dict keys $session]
} {code corner description grid kit method netlist ngspice spec templates}

# the withheld list names what the Liberty writer leaves out, so a change
# to it reruns no unit; a change to another entry does
test session_inputs_without_withheld {
    set withheld $context
    dict set withheld description withheld {{D CLK setup_rising} {a reason}}
    expr {[::undac::characterise::session_inputs $withheld $netlist $spec] eq $session}
} 1
# a session that leaves the withheld arcs out has the same inputs, so its
# units serve a session of every arc and the other way round
test session_inputs_skip {
    set skipped $context
    dict set skipped description [::undac::flow::session_description [dict get $context description] skip]
    expr {[::undac::characterise::session_inputs $skipped $netlist $spec] eq $session}
} 1
test session_inputs_other_entry {
    set other $context
    dict set other description power VDDX
    expr {[dict get [::undac::characterise::session_inputs $other $netlist $spec] description]
          ne [dict get $session description]}
} 1

# ------------------------------------------------------------------
# Whole session, then one unit lost
# ------------------------------------------------------------------
variable full [::undac::characterise::cell_tables $context ::test_resume::collect $store $session]

test stored_every_unit {
    lsort [glob -tails -directory $store *.tcl]
} {D_CLK_setup_rising.tcl Q_CLK_rising_edge.tcl RESET_B_RESET_B_min_pulse_width.tcl leakage.tcl passive.tcl}

test progress_line_form {
    regexp {^Q CLK rising_edge done, [0-9.]+ min, [0-9]+ of [0-9]+ runs(, about [0-9.]+ min left|, past the plan)$} \
        [lsearch -inline $lines {Q CLK rising_edge done*}]
} 1

test first_run_reuses_nothing {
    lsearch -inline $lines {reused*}
} {reused 0 of 5 units, 5 to run, about 107 runs}

variable stored_runs 0
foreach path [glob -directory $store *.tcl] {
    incr stored_runs [dict get [::undac::characterise::load_unit $path] runs]
}
file delete [file join $store D_CLK_setup_rising.tcl]
set lines {}
variable resumed [::undac::characterise::cell_tables $context ::test_resume::collect $store $session]

test resumed_equals_whole {
    expr {[without_counts $resumed] eq [without_counts $full]}
} 1

test resumed_says_reused {
    lsearch -inline $lines {reused*}
} {reused 4 of 5 units, 1 to run, about 53 runs}

test resumed_ran_one_unit {
    list [dict get $resumed reused] [expr {[dict get $resumed runs] > 0}] \
        [expr {[dict get $resumed runs] < [dict get $full runs]}]
} {{{Q CLK rising_edge} {RESET_B RESET_B min_pulse_width} passive leakage} 1 1}

# each session's count is the sum of what its units stored
test runs_counted {
    set setup [::undac::characterise::load_unit [file join $store D_CLK_setup_rising.tcl]]
    list [expr {$stored_runs == [dict get $full runs]}] [expr {[dict get $setup runs] == [dict get $resumed runs]}]
} {1 1}

# ------------------------------------------------------------------
# A session run as two parts on one store
# ------------------------------------------------------------------
# Two units are lost; part 0 is taken to hold the claim of the leakage
# unit. Part 1 then runs the pulse width alone and returns no tables, and
# part 0 runs the leakage and assembles results equal to the whole.
variable pulse_path [file join $store RESET_B_RESET_B_min_pulse_width.tcl]
variable leakage_path [file join $store leakage.tcl]
file delete $pulse_path $leakage_path
set handle [open $leakage_path.claim w]
puts $handle 0
close $handle
variable part_one [::undac::characterise::cell_tables [dict replace $context part 1 parts 2] "" $store $session]
test part_runs_unclaimed {
    list [file exists $pulse_path] [file exists $leakage_path] [dict get $part_one constraint] \
        [expr {[dict get $part_one runs] > 0}]
} {1 0 {} 1}
test part_claim_held {
    ::undac::characterise::claim $store {name {RESET_B RESET_B min_pulse_width}} 0
} 0
variable part_zero [::undac::characterise::cell_tables [dict replace $context part 0 parts 2] "" $store $session]
test parts_equal_whole {
    expr {[without_counts $part_zero] eq [without_counts $full]}
} 1
test part_zero_ran_own_claim {file exists $leakage_path} 1

# a unit left to a part that failed ends the wait with an error
test part_failed_ends_wait {
    file delete $leakage_path
    set handle [open $leakage_path.claim w]
    puts $handle 1
    close $handle
    set failed [file join $folder part.failed]
    close [open $failed w]
    set code [catch {
        ::undac::characterise::cell_tables [dict replace $context part 0 parts 2 part_failed $failed] \
            "" $store $session
    } message]
    file delete $leakage_path.claim $failed
    ::undac::characterise::cell_tables $context "" $store $session
    list $code $message
} {1 {undac: unit leakage was left to a part of the session that failed}}

# ------------------------------------------------------------------
# Changed inputs
# ------------------------------------------------------------------
proc actions {context session} {
    variable store
    lmap row [::undac::characterise::plan_units $context $session $store] {
        lassign $row unit action reason
        list [dict get $unit name] $action [expr {$action eq "run" ? $reason : ""}]
    }
}

test unchanged_reuses_all {
    lsort -unique [lmap row [actions $context $session] {lindex $row 1}]
} reuse

# a corrected side state reruns that arc alone
test side_state_reruns_arc {
    set changed $context
    set arcs [dict get $changed description arcs]
    lset arcs 1 [dict replace [lindex $arcs 1] side {RESET_B 1 CLK 0}]
    dict set changed description arcs $arcs
    actions $changed $session
} {{{Q CLK rising_edge} reuse {}} {{D CLK setup_rising} run {arc changed}} {{RESET_B RESET_B min_pulse_width} reuse {}} {passive reuse {}} {leakage reuse {}}}

test netlist_change_reruns_all {
    set changed [dict replace $session netlist [string repeat 0 64]]
    lsort -unique [lmap row [actions $context $changed] {lrange $row 1 2}]
} {{run {netlist changed}}}

test two_inputs_named {
    set changed [dict replace $session grid [string repeat 1 64] \
                     code [dict replace [dict get $session code] delay.tcl [string repeat 2 64]]]
    lindex [actions $context $changed] 0 2
} {grid, sources changed}

# A copy of the package files with one file changed: a comment line
# appended to it.
proc changed_code {name} {
    variable folder
    set copy [file join $folder code_$name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::undac::root undac] [file join $copy undac]
    set handle [open [file join $copy undac $name] a]
    puts $handle "# a line appended by test_resume"
    close $handle
    return [::undac::characterise::source_digests $copy]
}

# a change to the Liberty writer, a report or a command reruns no unit
foreach name {liberty.tcl report.tcl sta.tcl flow.tcl offgrid.tcl} {
    test code_${name}_reruns_none {
        lsort -unique [lmap row [actions $context [dict replace $session code [changed_code $name]]] {
            lindex $row 1
        }]
    } reuse
}
# a change to the search of constraints and pulse widths reruns both and
# no delay unit; a change to the runs of one kind reruns that kind
foreach {name reruns} {
    search.tcl     {{D CLK setup_rising} {RESET_B RESET_B min_pulse_width}}
    constraint.tcl {{D CLK setup_rising}}
    pulse.tcl      {{RESET_B RESET_B min_pulse_width}}
    delay.tcl      {{Q CLK rising_edge}}
    passive.tcl    passive
    leakage.tcl    leakage
    latch.tcl      {}
    gate.tcl       {}
    nonseq.tcl     {}
} {
    test code_${name}_reruns_kind {
        lmap row [actions $context [dict replace $session code [changed_code $name]]] {
            lassign $row unit action reason
            if {$action eq "reuse"} continue
            list $unit $reason
        }
    } [lmap unit $reruns {list $unit {sources changed}}]
}
# shared run code and the session rerun every unit
foreach name {characterise.tcl session.tcl spice.tcl netlist.tcl model.tcl duty.tcl} {
    test code_${name}_reruns_all {
        lsort -unique [lmap row [actions $context [dict replace $session code [changed_code $name]]] {
            lrange $row 1 2
        }]
    } {{run {sources changed}}}
}

test partial_file_ignored {
    set handle [open [file join $store passive.tcl.partial] w]
    puts -nonewline $handle "name passive inputs \{netl"
    close $handle
    lindex [actions $context $session] 3 1
} reuse

test garbled_unit {
    set path [file join $store leakage.tcl]
    file copy -force $path $path.keep
    set handle [open $path w]
    puts $handle "name leakage inputs \{"
    close $handle
    set code [catch {actions $context $session} message]
    file rename -force $path.keep $path
    list $code [string match "*stored unit $path is garbled*" $message]
} {1 1}

test unit_without_field {
    set path [file join $store leakage.tcl]
    set kept [::undac::characterise::load_unit $path]
    ::undac::characterise::save_unit $path [dict remove $kept inputs]
    set code [catch {actions $context $session} message]
    ::undac::characterise::save_unit $path $kept
    list $code [string match "*stored unit $path has no 'inputs'*" $message]
} {1 1}

# ------------------------------------------------------------------
# Progress text
# ------------------------------------------------------------------
test status_left {
    regexp {^[0-9.]+ min, 50 of 200 runs, about [0-9.]+ min left$} \
        [::undac::characterise::status [expr {[clock milliseconds] - 60000}] 50 200]
} 1

test status_left_hand {
    ::undac::characterise::status [expr {[clock milliseconds] - 60000}] 50 200
} {1.0 min, 50 of 200 runs, about 3.0 min left}

test status_past_plan {
    ::undac::characterise::status [expr {[clock milliseconds] - 60000}] 210 200
} {1.0 min, 210 of 200 runs, past the plan}

test status_nothing_done {
    ::undac::characterise::status [clock milliseconds] 0 200
} {0.0 min, 0 of 200 runs}

# ------------------------------------------------------------------
# Off-grid check resumed arc by arc
# ------------------------------------------------------------------
# The setup arc alone, on the reduced grid (one cell per table, searched
# in full): a second check on the same store runs nothing and returns
# the same rows, counts and time; a changed table value searches again.
variable offgrid_store [file join $folder offgrid arcs]
variable setup_only [dict create constraint [dict create {D CLK setup_rising} \
    [dict get $full constraint {D CLK setup_rising}]]]
variable first_check [::undac::characterise::off_grid_check $context $setup_only $offgrid_store $session]
variable runs_now [::undac::spice::runs [dict get $context id]]
variable second_check [::undac::characterise::off_grid_check $context $setup_only $offgrid_store $session]
test offgrid_first_searched {
    list [llength [dict get $first_check rows]] [expr {[dict get $first_check runs] > 0}]
} {2 1}
test offgrid_resumed_runs_nothing {
    list [expr {[::undac::spice::runs [dict get $context id]] - $runs_now}] \
        [expr {$second_check eq $first_check}]
} {0 1}
test offgrid_changed_table_searched {
    set changed $setup_only
    set table [dict get $changed constraint {D CLK setup_rising} rise_constraint]
    lset table 0 0 [expr {[lindex $table 0 0] + 0.004}]
    dict set changed constraint {D CLK setup_rising} rise_constraint $table
    set before [::undac::spice::runs [dict get $context id]]
    ::undac::characterise::off_grid_check $context $changed $offgrid_store $session
    expr {[::undac::spice::runs [dict get $context id]] > $before}
} 1
test offgrid_stored_garbled {
    set path [file join $offgrid_store D_CLK_setup_rising.tcl]
    set handle [open $path w]
    puts $handle "digest \{unclosed"
    close $handle
    list [catch {::undac::characterise::off_grid_check $context $setup_only $offgrid_store $session} message] \
        [string match "*off-grid arc $path is garbled*" $message]
} {1 1}

::undac::spice::close_session [dict get $context id]
set ::undac::characterise::slews         [dict get $grid_in_force slews]
set ::undac::characterise::loads         [dict get $grid_in_force loads]
set ::undac::characterise::constraints   [dict get $grid_in_force constraints]
set ::undac::characterise::related_slews [dict get $grid_in_force related_slews]
}
