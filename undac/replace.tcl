# ------------------------------------------------------------------
# replace.tcl : clear and preset groups written again
# ------------------------------------------------------------------
namespace eval ::undac::liberty {}

# ------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------

# Keys of the when-less clear and preset arcs of CELL that its
# description does not withhold, in the order of the description.
proc ::undac::liberty::asynchronous_keys {cell} {
    set description [::undac::cell::get $cell]
    set keys {}
    foreach arc [dict get $description arcs] {
        set key [::undac::characterise::arc_key $arc]
        if {[dict get $arc type] in {clear preset} && [llength $key] == 3 && ![withheld $description $key]} {
            lappend keys $key
        }
    }
    return $keys
}

# Keys of the arcs that a session of the asynchronous arcs of CELL leaves
# out: every other arc that its description does not withhold, but the
# resting arc, whose side the passive and leakage runs hold. A cell
# without a when-less clear or preset arc is an error.
proc ::undac::liberty::other_keys {cell} {
    set asynchronous [asynchronous_keys $cell]
    if {![llength $asynchronous]} {
        error "undac: $cell has no when-less clear or preset arc"
    }
    set description [::undac::cell::get $cell]
    set resting [::undac::characterise::arc_key [::undac::characterise::resting_arc $description]]
    set keys {}
    foreach arc [dict get $description arcs] {
        set key [::undac::characterise::arc_key $arc]
        if {$key ni $asynchronous && $key ne $resting && ![withheld $description $key]} {
            lappend keys $key
        }
    }
    return $keys
}

# ------------------------------------------------------------------
# Groups of a written library
# ------------------------------------------------------------------

# Index of the line that closes the group opened on line START of LINES,
# by counting braces. A group that is not closed is an error.
proc ::undac::liberty::group_end {lines start what} {
    set depth 0
    for {set index $start} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$depth == 0} {
            return $index
        }
        if {$depth < 0} {
            break
        }
    }
    error "undac: $what: the group opened on line [expr {$start + 1}] is not closed"
}

# The first and last line of the group of CELL in LINES. A cell that is
# missing or written twice is an error.
proc ::undac::liberty::cell_range {lines cell what} {
    set starts [lsearch -all -exact $lines "  cell ($cell) \{"]
    if {[llength $starts] != 1} {
        error "undac: $what holds [llength $starts] groups of cell $cell, not one"
    }
    set start [lindex $starts 0]
    return [list $start [group_end $lines $start $what]]
}

# The timing and internal_power groups of the asynchronous arcs of CELL
# in LINES, as a list of {first last head}, in the order of the file. HEAD
# is the output pin and the group's attributes ahead of its first table
# (related_pin, timing_sense, timing_type, when). A timing group is one
# of a clear or preset arc without a when; an internal_power group is one
# of an output pin whose related_pin is the related pin of such an arc of
# that pin. The timing groups must be those of KEYS, once each.
proc ::undac::liberty::asynchronous_groups {lines cell keys what} {
    lassign [cell_range $lines $cell $what] first last
    set related [dict create]
    foreach key $keys {
        lassign $key pin from
        dict lappend related $pin $from
    }
    set groups {}
    set timed {}
    for {set index $first} {$index < $last} {incr index} {
        if {![regexp {^    pin \((\w+)\) \{$} [lindex $lines $index] -> pin]} {
            continue
        }
        set pin_end [group_end $lines $index $what]
        for {set child [expr {$index + 1}]} {$child < $pin_end} {incr child} {
            if {![regexp {^      (timing|internal_power) \(\) \{$} [lindex $lines $child] -> kind]} {
                continue
            }
            set child_end [group_end $lines $child $what]
            set head [list pin $pin group $kind]
            for {set line $child} {$line < $child_end} {incr line} {
                if {[regexp {^        (related_pin|timing_sense|timing_type|when) : (.*);$} \
                         [lindex $lines $line] -> name value]} {
                    dict set head $name [string trim $value \"]
                }
            }
            set chosen 0
            if {$kind eq "timing"} {
                if {[dict exists $head timing_type] && [dict get $head timing_type] in {clear preset}
                    && ![dict exists $head when]} {
                    if {![dict exists $head related_pin]} {
                        error "undac: $what: a $kind group of $cell pin $pin on line [expr {$child + 1}]\
                               has no related_pin"
                    }
                    lappend timed [list $pin [dict get $head related_pin] [dict get $head timing_type]]
                    set chosen 1
                }
            } elseif {[dict exists $head related_pin] && [dict exists $related $pin]
                      && [dict get $head related_pin] in [dict get $related $pin]} {
                set chosen 1
            }
            if {$chosen} {
                lappend groups [list $child $child_end $head]
            }
            set child $child_end
        }
        set index $pin_end
    }
    if {[lsort $timed] ne [lsort $keys] || [llength $timed] != [llength [lsort -unique $timed]]} {
        error "undac: $what: the when-less clear and preset timing groups of $cell are\
               {[join $timed {, }]}, its description gives {[join $keys {, }]}"
    }
    return $groups
}

# OLD, the text of a library, with the asynchronous groups of CELL taken
# from NEW, the text of a library of the same corner and condition. The
# groups of both must have the same heads in the same order; every other
# line of OLD is kept.
proc ::undac::liberty::replace_groups {old new cell old_what new_what} {
    set keys [asynchronous_keys $cell]
    set old_lines [split $old \n]
    set new_lines [split $new \n]
    set old_groups [asynchronous_groups $old_lines $cell $keys $old_what]
    set new_groups [asynchronous_groups $new_lines $cell $keys $new_what]
    if {[llength $old_groups] != [llength $new_groups]} {
        error "undac: $old_what holds [llength $old_groups] groups of the asynchronous arcs of $cell,\
               $new_what [llength $new_groups]"
    }
    foreach old_group $old_groups new_group $new_groups {
        if {[lindex $old_group 2] ne [lindex $new_group 2]} {
            error "undac: the asynchronous groups of $cell differ in order or kind: {[lindex $old_group 2]}\
                   in $old_what, {[lindex $new_group 2]} in $new_what"
        }
    }
    # from the last group up, so the line numbers of earlier ones hold
    foreach old_group [lreverse $old_groups] new_group [lreverse $new_groups] {
        lassign $old_group first last
        lassign $new_group new_first new_last
        set old_lines [lreplace $old_lines $first $last {*}[lrange $new_lines $new_first $new_last]]
    }
    return [join $old_lines \n]
}

# ------------------------------------------------------------------
# Header line
# ------------------------------------------------------------------

# The header line of a library whose asynchronous groups of CELLS were
# written again by RUN from results measured by SOURCES (name to digest).
proc ::undac::liberty::replaced_line {cells run sources} {
    set names [lsort [dict keys $sources]]
    set listed [join [lrange $cells 0 end-1] ", "]
    if {[llength $cells] > 1} {
        append listed " and "
    }
    append listed [lindex $cells end]
    return "/* replaced groups : the timing and internal_power groups of the when-less clear and preset\
            arcs of $listed are written again from $run, measured by code\
            [::undac::characterise::files_digest $sources $names] ([join [lmap name $names {set name undac/$name}] {, }]);\
            every other group comes from the run of the first line */"
}

# TEXT with LINE as its replaced-groups line: in place of one it holds
# already, else after the inputs line and the sources line where it has
# one.
proc ::undac::liberty::with_replaced_line {text line what} {
    set lines [split $text \n]
    set found [lsearch -all -glob $lines "/\\* replaced groups : *"]
    if {[llength $found] > 1} {
        error "undac: $what holds [llength $found] replaced-groups lines"
    }
    if {[llength $found]} {
        return [join [lreplace $lines [lindex $found 0] [lindex $found 0] $line] \n]
    }
    set inputs [lsearch -glob $lines "/\\* inputs *"]
    if {$inputs < 0 || $inputs > 2} {
        error "undac: $what has no inputs line at its head"
    }
    set after $inputs
    if {[string match "/\\* sources *" [lindex $lines $after+1]]} {
        incr after
    }
    return [join [linsert $lines $after+1 $line] \n]
}

# ------------------------------------------------------------------
# Committed libraries
# ------------------------------------------------------------------

# Every library of FOLDER, which is named after its corner as the
# committed folders are, with the asynchronous groups of CELLS taken from
# the library of the same name under FROM/CELL/liberty, written by RUN.
# The libraries under FROM must match the netlists, descriptions and kit
# files under FROM/CELL and be measured by the checkout's code; every
# file is read and checked before any is written, and all are written or
# none. Returns the paths written.
proc ::undac::liberty::replace_folder {folder from cells run} {
    check_run $run
    if {![llength $cells]} {
        error "undac: no cell whose asynchronous groups to write again"
    }
    set paths [lsort [glob -nocomplain -directory $folder *.lib]]
    if {![llength $paths]} {
        error "undac: $folder holds no library"
    }
    set corner [file tail [file normalize $folder]]
    ::undac::corner $corner
    set texts [dict create]
    foreach path $paths {
        set name [file rootname [file tail $path]]
        set condition [string range $name [string length "undac_${corner}_"] end]
        if {![string match "undac_${corner}_?*" $name] || [catch {::undac::flow::check_label $condition}]} {
            error "undac: library $path is not named undac_${corner}_CONDITION.lib"
        }
        set text [::undac::kit::read_text $path library]
        set sources [dict create]
        foreach cell $cells {
            set root [file join $from $cell]
            set new_path [file join $root liberty [file tail $path]]
            if {![file isfile $new_path]} {
                error "undac: library $new_path is missing; make async-arcs writes it"
            }
            set measured [stored_sources $new_path]
            set checkout [checkout_sources [list $cell]]
            if {$measured ne $checkout} {
                error "undac: library $new_path was measured by code other than the checkout's\
                       (sources [expr {$measured eq "" ? "none" : $measured}], checkout $checkout)"
            }
            set stored [stored_inputs $new_path]
            set current [inputs_digest $corner $condition [list $cell] $root]
            if {$stored ne $current} {
                error "undac: library $new_path was made from other inputs than those under $root"
            }
            set results [stored_results $root $corner $condition $cell]
            dict set sources $cell [dict get $results meta sources]
            set text [replace_groups $text [::undac::kit::read_text $new_path library] $cell $path $new_path]
        }
        dict set texts $path [with_replaced_line $text [replaced_line $cells $run [merged_sources $sources]] $path]
    }
    return [write_files $texts]
}
