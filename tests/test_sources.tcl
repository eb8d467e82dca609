# ------------------------------------------------------------------
# test_sources.tcl : package files of a unit, and stale corners
# ------------------------------------------------------------------
namespace eval ::test_sources {
    namespace import ::harness::test
    variable folder [file join $::undac::root build test sources]
    file delete -force $folder
    file mkdir $folder

    proc read_text {path} {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        return $text
    }

    proc write_text {path text} {
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }

    # ------------------------------------------------------------------
    # Calls between the package's procedures, read from its files
    # ------------------------------------------------------------------
    # A procedure calls another where the other's full name stands
    # anywhere in its body (a command prefix is built that way), or its
    # name within the namespace stands first in a command (after a line
    # start, a bracket, a brace or a semicolon).
    variable owner [dict create]
    foreach path [glob -directory [file join $::undac::root undac] *.tcl] {
        foreach {- name} [regexp -all -inline -line {^proc\s+(::undac::\S+)} [read_text $path]] {
            dict set owner $name [file tail $path]
        }
    }

    proc callees {name} {
        variable owner
        set body [info body $name]
        set space [namespace qualifiers $name]
        set found {}
        foreach {- word} [regexp -all -inline {(::undac::[\w:]+)} $body] {
            if {[dict exists $owner $word]} {
                lappend found $word
            }
        }
        foreach {- word} [regexp -all -inline -line {(?:^|[\[\{;])\s*([A-Za-z_][\w:]*)} $body] {
            if {[dict exists $owner ${space}::$word]} {
                lappend found ${space}::$word
            }
        }
        return [lsort -unique $found]
    }

    # Files of every procedure that NAME reaches.
    proc reached_files {name} {
        variable owner
        set seen [dict create $name 1]
        set queue [list $name]
        while {[llength $queue]} {
            set queue [lassign $queue next]
            foreach callee [callees $next] {
                if {![dict exists $seen $callee]} {
                    dict set seen $callee 1
                    lappend queue $callee
                }
            }
        }
        return [lsort -unique [lmap reached [dict keys $seen] {dict get $owner $reached}]]
    }
}

namespace eval ::test_sources {

# ------------------------------------------------------------------
# Package files of a unit
# ------------------------------------------------------------------
variable common {cell.tcl characterise.tcl duty.tcl kit.tcl model.tcl netlist.tcl session.tcl spice.tcl}
variable flop [::undac::cell::get sg13g2_dfrbp_1]

test files_flop_delay {
    ::undac::characterise::unit_files $flop delay
} [lsort [concat $common delay.tcl]]
test files_flop_constraint {
    ::undac::characterise::unit_files $flop constraint
} [lsort [concat $common constraint.tcl search.tcl]]
test files_latch_delay {
    ::undac::characterise::unit_files [::undac::cell::get sg13g2_dlhq_1] delay
} [lsort [concat $common delay.tcl latch.tcl]]
test files_gate_leakage {
    ::undac::characterise::unit_files [::undac::cell::get sg13g2_slgcp_1] leakage
} [lsort [concat $common gate.tcl leakage.tcl]]
# clear and preset: the runs between their releases in every unit
test files_both_asynchronous_pulse {
    ::undac::characterise::unit_files [::undac::cell::get sg13g2_sdfbbp_1] pulse
} [lsort [concat $common nonseq.tcl pulse.tcl search.tcl]]
test files_unknown_kind {
    ::undac::characterise::unit_files $flop nokind
} -error {undac: no package files are listed for a unit of kind 'nokind'}

# every unit carries its files
test units_carry_files {
    lsort -unique [lmap unit [::undac::characterise::units $flop] {
        expr {[dict get $unit files] eq [::undac::characterise::unit_files $flop [dict get $unit kind]]}
    }]
} 1

test measurement_files_flop {
    ::undac::characterise::measurement_files $flop
} [lsort [concat $common constraint.tcl delay.tcl leakage.tcl passive.tcl pulse.tcl search.tcl]]
test measurement_files_gate {
    ::undac::characterise::measurement_files [::undac::cell::get sg13g2_slgcp_1]
} [lsort [concat $common constraint.tcl delay.tcl gate.tcl leakage.tcl passive.tcl pulse.tcl search.tcl]]

# The procedures that each kind of unit reaches lie in its own files, the
# shared ones, or the files of a kind of storage element (whose runs a
# description of that element turns to). The Liberty writer, the reports,
# the commands and the off-grid check are reached by none.
foreach {kind entry} {
    delay      ::undac::characterise::delay_unit
    constraint ::undac::characterise::constraint_unit
    pulse      ::undac::characterise::pulse_unit
    passive    ::undac::characterise::passive_unit
    leakage    ::undac::characterise::leakage_unit
    sequential ::undac::characterise::clear_preset_levels
    gating     ::undac::characterise::gate_kind
} {
    test reached_$kind {
        set allowed [concat $common [dict get $::undac::characterise::kind_files $kind] \
                         latch.tcl gate.tcl nonseq.tcl]
        lmap file [reached_files $entry] {expr {$file in $allowed ? [continue] : $file}}
    } {}
}
# the session reaches every kind through run_unit, and no writer or report;
# it reaches digest.tcl for the digests that decide which units run again,
# which no run reads
test reached_session {
    set reached [reached_files ::undac::characterise::cell_tables]
    list [lsort [lmap file $reached {expr {$file in $common ? [continue] : $file}}]] \
        [lmap file {liberty.tcl report.tcl sta.tcl flow.tcl offgrid.tcl} {expr {$file in $reached}}]
} {{constraint.tcl delay.tcl digest.tcl gate.tcl latch.tcl leakage.tcl nonseq.tcl passive.tcl pulse.tcl search.tcl} {0 0 0 0 0}}
# the reading of calls, on a procedure whose calls are known
test callees_known {
    callees ::undac::characterise::clocked_point
} {::undac::characterise::clocked_build ::undac::characterise::edge_point}

# ------------------------------------------------------------------
# Digests of the files
# ------------------------------------------------------------------
test files_digest_missing {
    ::undac::characterise::files_digest {delay.tcl 1} {delay.tcl search.tcl}
} -error {undac: package file undac/search.tcl has no digest}
# one digest over names and contents, in any order of the names
test files_digest_order {
    expr {[::undac::characterise::files_digest {a.tcl 1 b.tcl 2} {a.tcl b.tcl}]
          eq [::undac::characterise::files_digest {b.tcl 2 a.tcl 1} {b.tcl a.tcl}]}
} 1
test files_digest_content {
    expr {[::undac::characterise::files_digest {a.tcl 1 b.tcl 2} {a.tcl b.tcl}]
          eq [::undac::characterise::files_digest {a.tcl 1 b.tcl 3} {a.tcl b.tcl}]}
} 0
# the same value from sha256sum given the two lines "undac/a.tcl 1" and
# "undac/b.tcl 2" directly
test files_digest_hand {
    ::undac::characterise::files_digest {b.tcl 2 a.tcl 1} {a.tcl b.tcl}
} [lindex [exec sha256sum << "undac/a.tcl 1\nundac/b.tcl 2"] 0]
test source_digests_empty {
    file mkdir [file join $folder empty undac]
    ::undac::characterise::source_digests [file join $folder empty]
} -error "undac: no package files under [file join $folder empty undac]"
test source_digests_every_file {
    lsort [dict keys [::undac::characterise::source_digests]]
} [lsort [lmap path [glob -directory [file join $::undac::root undac] *.tcl] {file tail $path}]]
test measurement_sources_keys {
    dict keys [::undac::characterise::measurement_sources $flop]
} [::undac::characterise::measurement_files $flop]

# ------------------------------------------------------------------
# Sources of a library
# ------------------------------------------------------------------
variable one {a.tcl 1111 b.tcl 2222}
test merged_sources_shared {
    ::undac::liberty::merged_sources [dict create c1 $one c2 {b.tcl 2222 c.tcl 3333}]
} {a.tcl 1111 b.tcl 2222 c.tcl 3333}
# two versions of a file, in both orders of the cells
test merged_sources_two_versions {
    ::undac::liberty::merged_sources [dict create c1 $one c2 {b.tcl 2223}]
} -error {undac: the results of c1 and c2 were measured by two versions of undac/b.tcl; run characterize_cells for both again}
test merged_sources_two_versions_swapped {
    ::undac::liberty::merged_sources [dict create c2 {b.tcl 2223} c1 $one]
} -error {undac: the results of c2 and c1 were measured by two versions of undac/b.tcl; run characterize_cells for both again}
test sources_line_form {
    ::undac::liberty::sources_line {b.tcl 2 a.tcl 1}
} "/* sources [::undac::characterise::files_digest {a.tcl 1 b.tcl 2} {a.tcl b.tcl}] : measurement code undac/a.tcl, undac/b.tcl */"

# a header with, without and with a garbled sources line
variable hex [string repeat ab 32]
variable with [file join $folder with.lib]
write_text $with "/* with.lib : written */\n/* inputs $hex : netlists */\n/* sources $hex : measurement code undac/a.tcl */\nlibrary (with) \{\n  cell (c1) \{\n  \}\n  cell (\"c2\") \{\n  \}\n\}\n"
variable without [file join $folder without.lib]
write_text $without "/* without.lib : written */\n/* inputs $hex : netlists */\nlibrary (without) \{\n\}\n"
variable garbled [file join $folder garbled.lib]
write_text $garbled "/* garbled.lib : written */\n/* sources [string range $hex 0 62] : measurement code */\nlibrary (garbled) \{\n\}\n"
test stored_sources_found {::undac::liberty::stored_sources $with} $hex
test stored_sources_none {::undac::liberty::stored_sources $without} {}
test stored_sources_garbled {
    ::undac::liberty::stored_sources $garbled
} -error "undac: library $garbled has a garbled sources line '/* sources [string range $hex 0 62] : measurement code */'"
test stored_sources_missing {
    ::undac::liberty::stored_sources [file join $folder nofile.lib]
} -error "undac: library [file join $folder nofile.lib] is missing"
test library_cells_found {::undac::liberty::library_cells $with} {c1 c2}
test library_cells_none {
    ::undac::liberty::library_cells $without
} -error "undac: library $without holds no cell group"

# ------------------------------------------------------------------
# Stale corners
# ------------------------------------------------------------------
# rows {corner path stored current}: a corner is stale where one of its
# libraries differs, in either order of its libraries
variable same   {typ a.lib d1 d1}
variable other  {typ b.lib d0 d1}
variable never  {slow c.lib {} d2}
test verdict_none_stale {
    ::undac::liberty::stale_verdict [list $same] {}
} {{} {}}
test verdict_stale_unlisted {
    ::undac::liberty::stale_verdict [list $same $other] {plan:x y}
} {typ {{corner typ is stale and has no stale:typ row in the pending list}}}
test verdict_stale_unlisted_swapped {
    ::undac::liberty::stale_verdict [list $other $same] {}
} {typ {{corner typ is stale and has no stale:typ row in the pending list}}}
test verdict_stale_listed {
    ::undac::liberty::stale_verdict [list $same $other $never] {stale:typ reason stale:slow reason}
} {{typ slow} {}}
test verdict_row_not_stale {
    ::undac::liberty::stale_verdict [list $same] {stale:typ reason}
} {{} {{row stale:typ stands, but every library of typ matches the checkout's measurement code; remove the row}}}
test verdict_row_no_corner {
    ::undac::liberty::stale_verdict [list $same] {stale:nokit reason}
} {{} {{row stale:nokit names no committed corner}}}

test committed_no_corner {
    file mkdir [file join $folder no_corner]
    ::undac::liberty::committed_sources [file join $folder no_corner]
} -error "undac: no corner folder of committed libraries under [file join $folder no_corner]"
test committed_empty_corner {
    file mkdir [file join $folder empty_corner typ]
    ::undac::liberty::committed_sources [file join $folder empty_corner]
} -error "undac: corner folder [file join $folder empty_corner typ] holds no library"

# ------------------------------------------------------------------
# The stale check on a copy of the project (design review DR18)
# ------------------------------------------------------------------
# The committed sample's header holds the checkout's digest. In a copy, a
# line appended to the constraint runs makes both committed corners
# stale; the check fails until each stands in the pending list, and fails
# again on a stale row once the library matches.
variable copy [file join $folder copy]
file mkdir $copy
foreach part {undac cells decks scripts liberty} {
    file copy [file join $::undac::root $part] [file join $copy $part]
}
variable typ_row "stale:typ_1p20V_25C   measured before the split of the measurement code"
variable sample_row "stale:sample          measured before a line was appended to constraint.tcl"
write_text [file join $copy pending] "plan:x   y\n$typ_row\n"

proc stale_run {args} {
    variable copy
    set code [catch {exec [info nameofexecutable] [file join $copy scripts stale.tcl] \
                         -folder [file join $copy liberty] -pending [file join $copy pending] {*}$args} output]
    return [list $code [lsort [regexp -all -inline -line {^stale corners.*$} $output]]]
}

test copy_sample_matches {
    lindex [stale_run] 0
} 0
set handle [open [file join $copy undac constraint.tcl] a]
puts $handle "# a line appended by test_sources"
close $handle
test copy_changed_source_fails {
    stale_run
} {1 {{stale corners FAILED: corner sample is stale and has no stale:sample row in the pending list} {stale corners: sample, typ_1p20V_25C}}}
test copy_listed_passes {
    write_text [file join $copy pending] "plan:x   y\n$typ_row\n$sample_row\n"
    stale_run
} {0 {{stale corners: sample, typ_1p20V_25C}}}
# a release counts no row: every stale corner fails
test copy_release_fails {
    stale_run -release 1
} {1 {{stale corners FAILED: corner sample is stale and has no stale:sample row in the pending list} {stale corners FAILED: corner typ_1p20V_25C is stale and has no stale:typ_1p20V_25C row in the pending list} {stale corners: sample, typ_1p20V_25C}}}
test copy_release_garbled {
    stale_run -release yes
} {1 {{stale corners FAILED: -release 'yes' is not 0 or 1}}}
# a change that no unit reads leaves the sample as it was
test copy_writer_change_not_stale {
    file copy -force [file join $::undac::root undac constraint.tcl] [file join $copy undac constraint.tcl]
    set handle [open [file join $copy undac liberty.tcl] a]
    puts $handle "# a line appended by test_sources"
    close $handle
    stale_run
} {1 {{stale corners FAILED: row stale:sample stands, but every library of sample matches the checkout's measurement code; remove the row} {stale corners: typ_1p20V_25C}}}
test copy_pending_missing {
    file delete [file join $copy pending]
    stale_run
} [list 1 [list "stale corners FAILED: undac: pending list [file join $copy pending] is missing"]]

}
