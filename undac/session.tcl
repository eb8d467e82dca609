# ------------------------------------------------------------------
# session.tcl : units of a session and their store
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Units of work
# ------------------------------------------------------------------

namespace eval ::undac::characterise {
    # Runs per table point of each kind of unit, for the plan that
    # progress lines count against: the delay, passive and leakage kinds
    # from the benchmark sessions of sg13g2_dfrbp_1 at typ_1p20V_25C
    # (2,750 fresh and 2,115 aged runs), the constraint kinds from its
    # fresh recovery and removal (463 and 601 runs) and aged recovery (325
    # runs) searched to 0.05 ps, of 80 points each. Seeded kinds are those
    # of an aged session.
    variable runs_per_point {
        clocked 1.7 async 2.8 constraint 6.6 pulse 14.4 passive 1.0 leakage 1.0
        constraint_seeded 4.1 pulse_seeded 8.8
    }

    # a progress line every so many runs inside a unit
    variable tick 100
}

# The units of a session in the order they run: the levels with clear
# and preset both asserted where the cell has both, every delay arc,
# every constraint arc, every pulse width, the input pins, the leakage
# states.
proc ::undac::characterise::units {description} {
    variable constraint_kinds
    set groups [dict create delay {} constraint {} pulse {}]
    foreach arc [dict get $description arcs] {
        set type [dict get $arc type]
        set name [arc_name $arc]
        if {$type in {rising_edge falling_edge clear preset combinational}} {
            dict lappend groups delay [dict create name $name kind delay arc $arc]
        } elseif {[dict exists $constraint_kinds $type]} {
            dict lappend groups constraint [dict create name $name kind constraint arc $arc]
        } elseif {$type eq "min_pulse_width"} {
            dict lappend groups pulse [dict create name $name kind pulse arc $arc]
        } else {
            error "undac: [dict get $description name]: no session plan for timing type $type"
        }
    }
    set first {}
    if {[dict get [element $description] kind] eq "gate"} {
        set first [list [dict create name gating kind gating]]
    } elseif {[dict size [asynchronous $description]] == 2} {
        set first [list [dict create name sequential kind sequential]]
    }
    set units [concat $first [dict get $groups delay] [dict get $groups constraint] [dict get $groups pulse] \
                   [list [dict create name passive kind passive] [dict create name leakage kind leakage]]]
    return [lmap unit $units {
        dict set unit files [unit_files $description [dict get $unit kind]]
    }]
}

# The unit of DESCRIPTION that runs the arc of KEY.
proc ::undac::characterise::arc_unit {description key} {
    foreach unit [units $description] {
        if {[dict exists $unit arc] && [arc_key [dict get $unit arc]] eq $key} {
            return $unit
        }
    }
    error "undac: [dict get $description name] has no unit for arc '[join $key { }]'"
}

# ------------------------------------------------------------------
# Package files that a unit's runs read
# ------------------------------------------------------------------

namespace eval ::undac::characterise {
    # Read by the runs of every unit: the shared run code and the session,
    # the ngspice session, the kit's header and the cell description, and
    # the netlist writer, the model and the duty walk that make the aged
    # netlist (whose own digest is an input as well).
    variable common_files {characterise.tcl session.tcl spice.tcl kit.tcl cell.tcl netlist.tcl model.tcl duty.tcl}
    # Read by the runs of one kind of unit.
    variable kind_files {
        sequential {nonseq.tcl}
        gating     {gate.tcl}
        delay      {delay.tcl}
        constraint {search.tcl constraint.tcl}
        pulse      {search.tcl pulse.tcl}
        passive    {passive.tcl}
        leakage    {leakage.tcl}
    }
    # Read by every unit of a cell whose storage element is of this kind,
    # because the runs of each kind of unit turn to them there.
    variable element_files {
        ff    {}
        latch {latch.tcl}
        gate  {gate.tcl}
    }
}

# Files of undac/ (names without the folder) that the runs of a unit of
# KIND read for DESCRIPTION. A cell with both a clear and a preset also
# reads the runs between their releases in every unit.
proc ::undac::characterise::unit_files {description kind} {
    variable common_files
    variable kind_files
    variable element_files
    if {![dict exists $kind_files $kind]} {
        error "undac: no package files are listed for a unit of kind '$kind'"
    }
    set files [concat $common_files [dict get $kind_files $kind] \
                   [dict get $element_files [dict get [element $description] kind]]]
    if {[dict size [asynchronous $description]] == 2} {
        lappend files nonseq.tcl
    }
    return [lsort -unique $files]
}

# Files of undac/ that any unit of DESCRIPTION reads: those that a
# library's tables of the cell were measured by.
proc ::undac::characterise::measurement_files {description} {
    set files {}
    foreach unit [units $description] {
        lappend files {*}[dict get $unit files]
    }
    return [lsort -unique $files]
}

# Digests of the package files of measurement_files, by name: what the
# results of a session of DESCRIPTION were measured by.
proc ::undac::characterise::measurement_sources {description {root ""}} {
    set digests [source_digests $root]
    set found [dict create]
    foreach name [measurement_files $description] {
        if {![dict exists $digests $name]} {
            error "undac: package file undac/$name is missing"
        }
        dict set found $name [dict get $digests $name]
    }
    return $found
}

# Digests of the package files under ROOT (the checkout when not given),
# by name without the folder.
proc ::undac::characterise::source_digests {{root ""}} {
    if {$root eq ""} {
        set root $::undac::root
    }
    set paths [lsort [glob -nocomplain -directory [file join $root undac] *.tcl]]
    if {![llength $paths]} {
        error "undac: no package files under [file join $root undac]"
    }
    set digests [dict create]
    dict for {path hex} [::undac::digest::files $paths] {
        dict set digests [file tail $path] $hex
    }
    return $digests
}

# One digest over FILES, names of undac/, from DIGESTS (as source_digests
# gives them); a file that DIGESTS lacks is an error.
proc ::undac::characterise::files_digest {digests files} {
    set lines {}
    foreach name [lsort -unique $files] {
        if {![dict exists $digests $name]} {
            error "undac: package file undac/$name has no digest"
        }
        lappend lines "undac/$name [dict get $digests $name]"
    }
    return [::undac::digest::text [join $lines \n]]
}

namespace eval ::undac::characterise {
    # Search kind and constrained edges of each constraint timing type.
    variable constraint_kinds {
        setup_rising         {setup {rise fall}}
        hold_rising          {hold {rise fall}}
        recovery_rising      {recovery {rise}}
        removal_rising       {removal {rise}}
        non_seq_setup_rising {nonseq_setup {rise}}
        non_seq_hold_rising  {nonseq_hold {rise}}
        setup_falling        {setup {rise fall}}
        hold_falling         {hold {rise fall}}
    }
}

# Runs that a unit is planned to take.
proc ::undac::characterise::planned_runs {description unit {seeded 0}} {
    variable slews
    variable loads
    variable constraints
    variable related_slews
    variable runs_per_point
    variable constraint_kinds
    switch -- [dict get $unit kind] {
        delay {
            set rate [expr {[dict get $unit arc type] in {clear preset} ? "async" : "clocked"}]
            set points [expr {[llength $slews] * [llength $loads]}]
        }
        constraint {
            set rate constraint
            set edges [llength [lindex [dict get $constraint_kinds [dict get $unit arc type]] 1]]
            set sides [llength [arc_sides [dict get $unit arc]]]
            set points [expr {$edges * $sides * [llength $constraints] * [llength $related_slews]}]
        }
        pulse {
            set rate pulse
            set element [element $description]
            set edges [expr {[dict get $unit arc pin] eq [dict get $element clock]
                             && [dict get $element kind] eq "ff" ? 2 : 1}]
            set points [expr {$edges * [llength $constraints]}]
        }
        passive {
            set rate passive
            set points [expr {[llength [dict get $description inputs]] * [llength $slews]}]
        }
        leakage {
            set rate leakage
            set points 12
        }
        sequential {
            set rate leakage
            set points 1
        }
        gating {
            set rate leakage
            set points 3
        }
    }
    if {$seeded && [dict exists $runs_per_point ${rate}_seeded]} {
        append rate _seeded
    }
    return [expr {int(ceil($points * [dict get $runs_per_point $rate]))}]
}

# Runs one unit and returns its results as {section key value ...}.
proc ::undac::characterise::run_unit {context unit} {
    set description [dict get $context description]
    switch -- [dict get $unit kind] {
        sequential {
            return [list sequential {} [clear_preset_levels $context]]
        }
        gating {
            set pins [dict get $description clock_gate]
            return [list sequential {} [dict create clock_gating_integrated_cell \
                [gate_kind $context [dict get $pins enable] [dict get $pins test]]]]
        }
        delay      { return [delay_unit $context [dict get $unit arc]] }
        constraint { return [constraint_unit $context $unit] }
        pulse      { return [pulse_unit $context $unit] }
        passive    { return [passive_unit $context] }
        leakage    { return [leakage_unit $context] }
    }
    error "undac: unit [dict get $unit name] has no kind of work"
}

# ------------------------------------------------------------------
# Unit store
# ------------------------------------------------------------------

# Digests of everything a session's decks read or are made from, by name,
# with the digest of every package file under `code`. A unit's inputs
# (unit_inputs) take one digest over the package files that its runs read
# (unit_files) as `sources`, so a change to the Liberty writer, a report
# or a command reruns no unit, and a change to the runs of one kind reruns
# the units of that kind. A unit also depends on its own arc entry, so a
# corrected side state reruns that arc alone.
proc ::undac::characterise::session_inputs {context netlist spec} {
    variable ramp_per_slew
    variable steps_per_edge
    variable constraint_steps_per_edge
    variable window_steps_per_edge
    variable level_steps_per_edge
    variable guard_radians
    variable prep_ramp
    variable constraint_load
    variable push_out
    variable rail_margin
    variable resolution
    variable capacitance_slew
    variable runs_per_point
    set cell [dict get $context cell]
    set corner [dict get $context corner]
    set root $::undac::root
    # The withheld list names the arcs that the Liberty writer leaves out,
    # not what a session runs, so a change to it reruns no unit.
    set description [dict remove [dict get $context description] arcs withheld]

    set method [list ramp_per_slew $ramp_per_slew steps_per_edge $steps_per_edge \
                    constraint_steps_per_edge $constraint_steps_per_edge \
                    window_steps_per_edge $window_steps_per_edge level_steps_per_edge $level_steps_per_edge \
                    guard_radians $guard_radians prep_ramp $prep_ramp \
                    constraint_load $constraint_load push_out $push_out rail_margin $rail_margin \
                    resolution $resolution capacitance_slew $capacitance_slew]
    set header [dict remove [::undac::kit::header $corner] path]
    return [dict create \
        netlist     [::undac::digest::single $netlist] \
        kit         [::undac::digest::combined [::undac::digest::kit_files]] \
        ngspice     [::undac::digest::ngspice_version] \
        description [::undac::digest::text $description] \
        templates   [::undac::digest::single [file join $root decks session.sp]] \
        code        [source_digests $root] \
        corner      [::undac::digest::text [list $corner [::undac::corner $corner] $header]] \
        spec        [::undac::digest::text $spec] \
        grid        [::undac::digest::text [grid]] \
        method      [::undac::digest::text $method]]
}

proc ::undac::characterise::unit_inputs {session unit {seed ""}} {
    set entry [expr {[dict exists $unit arc] ? [dict get $unit arc] : [dict get $unit name]}]
    set inputs [dict remove $session code]
    dict set inputs sources [files_digest [dict get $session code] [dict get $unit files]]
    dict set inputs arc [::undac::digest::text $entry]
    if {$seed ne ""} {
        dict set inputs seed $seed
    }
    return $inputs
}

# ------------------------------------------------------------------
# Fresh seeds of an aged session
# ------------------------------------------------------------------

# An aged session seeds its constraint and pulse searches from the fresh
# session of the same cell and corner. The context then holds seed_store
# (the fresh session's unit folder), seed_end (a file that the flow writes
# when that session has ended) and seed_wait (1 while that session runs in
# the same request).
proc ::undac::characterise::seeded {context unit} {
    return [expr {[dict exists $context seed_store] && [dict get $unit kind] in {constraint pulse}}]
}

# A fresh unit is a seed only when it was made from the same inputs as
# this session, less the netlist and the condition's settings.
proc ::undac::characterise::same_source {stored session unit} {
    set wanted [dict remove [unit_inputs $session $unit] netlist spec seed]
    set found [dict remove [dict get $stored inputs] netlist spec seed]
    if {[dict size $wanted] != [dict size $found]} {
        return 0
    }
    dict for {name digest} $wanted {
        if {![dict exists $found $name] || [dict get $found $name] ne $digest} {
            return 0
        }
    }
    return 1
}

# The fresh unit's result that seeds UNIT, or "" when there is none to
# be had. While the fresh session runs, this waits for its unit.
proc ::undac::characterise::seed_unit {context session unit {wait 1}} {
    set path [unit_path [dict get $context seed_store] $unit]
    while {1} {
        set ended [expr {!$wait || ![dict get $context seed_wait] || [file exists [dict get $context seed_end]]}]
        set stored [load_unit $path]
        if {$stored ne "" && [same_source $stored $session $unit]} {
            return [dict get $stored result]
        }
        if {$ended} {
            return ""
        }
        after 1000
    }
}

proc ::undac::characterise::seed_digest {pieces} {
    return [expr {$pieces eq "" ? "none" : [::undac::digest::text $pieces]}]
}

proc ::undac::characterise::unit_path {store unit} {
    return [file join $store [string map {" " _} [dict get $unit name]].tcl]
}

# A stored unit is {name inputs result runs seconds}, or "" when there is
# none. A file that cannot be read as one is an error, because every
# unit file is written whole.
proc ::undac::characterise::load_unit {path} {
    if {![file exists $path]} {
        return ""
    }
    return [read_dict $path "stored unit" {name inputs result runs seconds} ""]
}

proc ::undac::characterise::save_unit {path data} {
    return [write_dict $path "undac stored unit" $data]
}

# Which stored units can be used again: returns {unit action reason}
# rows, action reuse or run, with the changed inputs as the reason.
proc ::undac::characterise::plan_units {context session store} {
    set rows {}
    foreach unit [units [dict get $context description]] {
        set stored [load_unit [unit_path $store $unit]]
        if {$stored eq ""} {
            lappend rows [list $unit run "not stored"]
            continue
        }
        set seed ""
        if {[seeded $context $unit]} {
            set pieces [seed_unit $context $session $unit 0]
            if {$pieces eq "" && [dict get $context seed_wait]} {
                lappend rows [list $unit run "fresh seed pending"]
                continue
            }
            set seed [seed_digest $pieces]
        }
        set inputs [unit_inputs $session $unit $seed]
        set changed {}
        dict for {name digest} $inputs {
            if {![dict exists $stored inputs $name] || [dict get $stored inputs $name] ne $digest} {
                lappend changed $name
            }
        }
        if {[llength $changed]} {
            lappend rows [list $unit run "[join $changed {, }] changed"]
        } else {
            lappend rows [list $unit reuse $stored]
        }
    }
    return $rows
}

# ------------------------------------------------------------------
# Whole session
# ------------------------------------------------------------------

# Runs every unit of the cell in one open session and returns the
# results dict. With a STORE folder, each finished unit is kept there
# with the digests of its inputs, and a unit whose inputs are unchanged
# is taken from it. PROGRESS is a command prefix called with a line of
# text.
proc ::undac::characterise::cell_tables {context {progress ""} {store ""} {session ""}} {
    set description [dict get $context description]
    set started [clock milliseconds]
    set results [dict create sequential {} delay {} constraint {} sides {} capacitance {} passive {} leakage {}]

    if {$store ne ""} {
        set plan [plan_units $context $session $store]
    } else {
        set plan [lmap unit [units $description] {list $unit run "no store"}]
    }

    # plan and reuse
    set planned 0
    set reused {}
    set reasons [dict create]
    foreach row $plan {
        lassign $row unit action reason
        if {$action eq "run"} {
            incr planned [planned_runs $description $unit [seeded $context $unit]]
            if {$store ne "" && $reason ne "not stored"} {
                dict lappend reasons $reason [dict get $unit name]
            }
        } else {
            lappend reused [dict get $unit name]
        }
    }
    dict for {reason names} $reasons {
        report $progress "rerun ($reason): [join $names {, }]"
    }
    # A session may run as several parts, each its own ngspice process on
    # the same store: a part runs the units it claims first, and part 0
    # waits for the others' units and alone returns the whole results.
    # Each part's progress counts against its share of the planned runs.
    set part [expr {[dict exists $context part] ? [dict get $context part] : 0}]
    set parts [expr {[dict exists $context parts] ? [dict get $context parts] : 1}]
    set found [dict create]
    set deferred {}
    if {$store ne ""} {
        set text "reused [llength $reused] of [llength $plan] units, [expr {[llength $plan] - [llength $reused]}] to run, about $planned runs"
        if {$parts > 1} {
            set planned [expr {int(ceil(double($planned) / $parts))}]
            append text " in $parts parts, about $planned in this one"
        }
        report $progress $text
    }

    set id [dict get $context id]
    set first [::undac::spice::runs $id]
    dict set context tick [list ::undac::characterise::tick $progress $started $first $planned]
    foreach row $plan {
        lassign $row unit action stored
        if {$action eq "reuse"} {
            set pieces [dict get $stored result]
        } elseif {$parts > 1 && ![claim $store $unit $part]} {
            lappend deferred $unit
            continue
        } else {
            set seed ""
            if {[seeded $context $unit]} {
                set fresh [seed_unit $context $session $unit]
                set seed [seed_digest $fresh]
                if {$fresh ne ""} {
                    dict set context fresh [dict get $unit name] $fresh
                } else {
                    report $progress "[dict get $unit name]: no fresh unit of the same inputs, searched unseeded"
                }
            }
            set unit_start [clock milliseconds]
            set unit_runs [::undac::spice::runs $id]
            dict set context unit [dict get $unit name]
            set pieces [run_unit $context $unit]
            if {$store ne ""} {
                save_unit [unit_path $store $unit] [dict create \
                    name    [dict get $unit name] \
                    inputs  [unit_inputs $session $unit $seed] \
                    result  $pieces \
                    runs    [expr {[::undac::spice::runs $id] - $unit_runs}] \
                    seconds [expr {([clock milliseconds] - $unit_start) / 1000.0}]]
            }
            report $progress "[dict get $unit name] done, [status $started [expr {[::undac::spice::runs $id] - $first}] $planned]"
        }
        dict set found [dict get $unit name] $pieces
    }
    if {$part == 0} {
        foreach unit $deferred {
            report $progress "[dict get $unit name]: waiting for another part"
            dict set found [dict get $unit name] [dict get [wait_unit $context $session $store $unit] result]
        }
        # merged in the order of the plan, as one whole session would
        foreach row $plan {
            foreach {section key value} [dict get $found [dict get [lindex $row 0] name]] {
                if {$key eq ""} {
                    dict set results $section [dict merge [dict get $results $section] $value]
                } else {
                    dict set results $section $key $value
                }
            }
        }
    }

    dict set results runs [expr {[::undac::spice::runs $id] - $first}]
    dict set results reused $reused
    dict set results from_parts [lmap unit $deferred {dict get $unit name}]
    dict set results seconds [expr {([clock milliseconds] - $started) / 1000}]
    return $results
}

# Claims UNIT of STORE for PART: 1 when the claim is made (or was made by
# this part before), 0 when another part holds it. A claim is a file
# created only if it does not exist, so two parts never both make it.
proc ::undac::characterise::claim {store unit part} {
    set path [unit_path $store $unit].claim
    file mkdir $store
    if {![catch {open $path {WRONLY CREAT EXCL}} handle]} {
        puts $handle $part
        close $handle
        return 1
    }
    return [expr {[string trim [read_file $path]] eq $part}]
}

# The stored unit that another part of the session runs, once it is
# there with this session's inputs. A part of the session that failed
# (the flow then writes the file part_failed names) ends the wait with an
# error.
proc ::undac::characterise::wait_unit {context session store unit} {
    set path [unit_path $store $unit]
    set wanted [dict remove [unit_inputs $session $unit] seed]
    while {1} {
        set stored [load_unit $path]
        if {$stored ne "" && [dict remove [dict get $stored inputs] seed] eq $wanted} {
            return $stored
        }
        if {[dict exists $context part_failed] && [file exists [dict get $context part_failed]]} {
            error "undac: unit [dict get $unit name] was left to a part of the session that failed"
        }
        after 1000
    }
}

# Elapsed time, runs done over runs planned, and time left at the rate so
# far.
proc ::undac::characterise::status {started done planned} {
    set elapsed [expr {([clock milliseconds] - $started) / 60000.0}]
    set text [format "%.1f min, %d of %d runs" $elapsed $done $planned]
    if {$done > 0 && $planned > $done} {
        append text [format ", about %.1f min left" [expr {$elapsed / $done * ($planned - $done)}]]
    } elseif {$done > 0} {
        append text ", past the plan"
    }
    return $text
}

proc ::undac::characterise::tick {progress started first planned context} {
    variable tick
    set done [expr {[::undac::spice::runs [dict get $context id]] - $first}]
    if {$done > 0 && $done % $tick == 0} {
        report $progress "[dict get $context unit]: [status $started $done $planned]"
    }
}

proc ::undac::characterise::report {progress text} {
    if {$progress ne ""} {
        {*}$progress $text
    }
}

# ------------------------------------------------------------------
# Results files
# ------------------------------------------------------------------

proc ::undac::characterise::results_path {root corner condition cell} {
    return [file join $root results $corner $condition $cell.tcl]
}

proc ::undac::characterise::save_results {path meta results} {
    return [write_dict $path "undac characterisation results" [dict merge [dict create meta $meta] $results]]
}

proc ::undac::characterise::load_results {path} {
    if {![file exists $path]} {
        error "undac: results file $path is missing"
    }
    return [read_dict $path "results file" {meta delay constraint capacitance passive leakage} " section"]
}

# ------------------------------------------------------------------
# Dict files
# ------------------------------------------------------------------

# A file of key and value lines under comment lines, as the results and
# stored units are kept. It is written under a temporary name and renamed
# when complete.
proc ::undac::characterise::write_dict {path title data} {
    file mkdir [file dirname $path]
    set text "# $title, written by undac::characterise\n"
    dict for {key value} $data {
        append text [list $key $value] \n
    }
    write_file $path.partial $text
    file rename -force $path.partial $path
    return $path
}

# Reads such a file; WHAT names it in errors, and every key of KEYS must
# be present.
proc ::undac::characterise::read_dict {path what keys suffix} {
    set lines [lmap line [split [read_file $path] \n] {
        if {[regexp {^\s*#} $line]} continue
        set line
    }]
    set data [join $lines \n]
    if {[catch {dict size $data}]} {
        error "undac: $what $path is garbled"
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "undac: $what $path has no '$key'$suffix"
        }
    }
    return $data
}
