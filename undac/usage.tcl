# ------------------------------------------------------------------
# usage.tcl : read-order and parasitics check of mixed designs
# ------------------------------------------------------------------
if {[info commands ::sta::define_cmd_args] eq ""} {
    return
}

namespace eval ::undac::sta {
    variable ids
    dict set ids no_design   9120
    dict set ids read_first  9121
    dict set ids overridden  9122
    dict set ids indistinct  9123
    dict set ids parasitics  9124
    dict set ids unparsed    9125
}

namespace eval ::undac::usage {
    variable command check_undac_reads
}

# ------------------------------------------------------------------
# Libraries and cells
# ------------------------------------------------------------------
proc ::undac::usage::is_undac {library} {
    string match undac_* [$library name]
}

proc ::undac::usage::undac_only {libraries} {
    lmap library $libraries {expr {[is_undac $library] ? $library : [continue]}}
}

# Every library in the order it was read.
proc ::undac::usage::libraries {} {
    set result {}
    set iterator [::sta::liberty_library_iterator]
    while {[$iterator has_next]} {
        lappend result [$iterator next]
    }
    $iterator finish
    return $result
}

proc ::undac::usage::input_ports {cell} {
    set names {}
    set iterator [$cell liberty_port_iterator]
    while {[$iterator has_next]} {
        set port [$iterator next]
        if {[::sta::liberty_port_direction $port] eq "input" && ![$port is_pwr_gnd]} {
            lappend names [$port name]
        }
    }
    $iterator finish
    return [lsort $names]
}

# Capacitance of each named input port of CELL in a scene. OpenSTA 3.1.0
# gives the link cell's value from the cell that the scene times it with,
# and any other cell's value from that cell itself.
proc ::undac::usage::capacitances {cell ports scene min_max} {
    lmap name $ports {
        set port [$cell find_liberty_port $name]
        if {$port eq "NULL"} {
            string cat missing
        } else {
            $port capacitance $scene $min_max
        }
    }
}

# The same from get_property, which reads a port's own value at the
# precision of the report units, whichever cell the port belongs to.
proc ::undac::usage::own_capacitances {cell ports} {
    lmap name $ports {
        set port [$cell find_liberty_port $name]
        if {$port eq "NULL"} {
            string cat missing
        } else {
            ::sta::get_property $port capacitance
        }
    }
}

# ------------------------------------------------------------------
# Read order of one cell
# ------------------------------------------------------------------
# Problems of the instances of the cell NAME, given the libraries that
# define it in read order and the library that names its instances. Each
# problem is {kind text}.
proc ::undac::usage::cell_problems {name instances definers link scenes} {
    set label [lmap instance $instances {::sta::get_full_name $instance}]
    set single [expr {[llength $scenes] == 1}]
    set problems {}

    # named by an Undac library
    if {[is_undac $link] && [llength $definers] > 1} {
        set later [lrange $definers 1 end]
        set kit [lmap library $later {expr {[is_undac $library] ? [continue] : $library}}]
        if {$single || [llength $kit]} {
            set timing [expr {$single ? [lindex $later end] : [lindex $kit 0]}]
            foreach instance $label {
                lappend problems [list read_first "instance $instance ($name) is named by [$link name],\
                    which is read before [$timing name]; [$timing name] gives its numbers,\
                    so the Undac library must be read after every other library that defines $name."]
            }
        }
    }

    # Undac libraries read after the link library
    set link_cell [$link find_liberty_cell $name]
    set ports [input_ports $link_cell]
    foreach library $definers {
        if {$library eq $link || ![is_undac $library]} {
            continue
        }
        set cell [$library find_liberty_cell $name]
        set rounded [own_capacitances $cell $ports]
        set clean {}
        set shared {}
        set elsewhere {}
        foreach scene $scenes {
            foreach min_max {max min} {
                set used [capacitances $link_cell $ports $scene $min_max]
                if {$used ne [capacitances $cell $ports $scene $min_max]} {
                    if {$min_max eq "max"} {
                        lappend elsewhere $scene [source_of $name $used $definers $link $scene]
                    }
                    continue
                }
                set alike {}
                foreach other $definers {
                    if {$other eq $library} {
                        continue
                    }
                    set other_cell [$other find_liberty_cell $name]
                    if {$other eq $link} {
                        set same [expr {[own_capacitances $other_cell $ports] eq $rounded}]
                    } else {
                        set same [expr {[capacitances $other_cell $ports $scene $min_max] eq $used}]
                    }
                    if {$same} {
                        lappend alike [$other name]
                    }
                }
                if {[llength $alike]} {
                    lappend shared [lsort -unique $alike]
                } else {
                    lappend clean $scene
                }
            }
        }

        if {[llength $clean]} {
            continue
        }
        if {[llength $shared]} {
            foreach instance $label {
                lappend problems [list indistinct "instance $instance ($name): the input capacitances of\
                    [$library name] equal those of [join [lsort -unique [concat {*}$shared]] {, }],\
                    so the corner that times it with [$library name] cannot be told."]
            }
            continue
        }
        set places {}
        foreach {scene source} $elsewhere {
            set text "corner $scene takes them from [$source name]"
            if {$single && [lsearch -exact $definers $source] > [lsearch -exact $definers $library]} {
                append text ", read after it"
            }
            lappend places $text
        }
        foreach instance $label {
            lappend problems [list overridden "instance $instance ($name) is timed with none of the\
                numbers of [$library name]: [join $places {; }]."]
        }
    }
    return $problems
}

# Library whose cell gives the capacitances USED in a scene: a library
# read after the link library whose own values match, else the link
# library, whose cell times the scene when no later one is read into it.
proc ::undac::usage::source_of {name used definers link scene} {
    set ports [input_ports [$link find_liberty_cell $name]]
    foreach library [lreverse $definers] {
        if {$library eq $link} {
            continue
        }
        if {[capacitances [$library find_liberty_cell $name] $ports $scene max] eq $used} {
            return $library
        }
    }
    return $link
}

# ------------------------------------------------------------------
# Parasitics of each corner
# ------------------------------------------------------------------
# Driver pins without parasitics in a scene, from
# report_parasitic_annotation with the scene as the command scene.
proc ::undac::usage::unannotated {scene} {
    variable command
    set saved [::sta::cmd_scene]
    ::sta::set_cmd_scene [::sta::find_scene $scene]
    ::sta::redirect_string_begin
    set code [catch {::sta::report_parasitic_annotation -report_unannotated} message]
    set text [::sta::redirect_string_end]
    ::sta::set_cmd_scene [::sta::find_scene $saved]
    if {$code} {
        ::undac::sta::fail unparsed "$command: report_parasitic_annotation failed in corner $scene: $message"
    }
    parse_unannotated $text $scene
}

# The report counts drivers in two sections. A partly annotated driver
# is followed by its loads without parasitics, indented one step more,
# and is kept as "DRIVER (load LOAD)".
proc ::undac::usage::parse_unannotated {text scene} {
    variable command
    set pins {}
    set sections {}
    set remaining 0
    set driver ""
    foreach line [split [string trimright $text \n] \n] {
        set partial [expr {[lindex $sections end] eq "partial"}]
        if {$remaining == 0 && [regexp {^Found (\d+) (partially )?unannotated drivers\.$} $line -> count kind]} {
            lappend sections [expr {$kind eq "" ? "full" : "partial"}]
            set remaining $count
            set driver ""
        } elseif {$remaining > 0 && [regexp {^ (\S+)$} $line -> driver]} {
            if {!$partial} {
                lappend pins $driver
            }
            incr remaining -1
        } elseif {$partial && $driver ne "" && [regexp {^  (\S+)$} $line -> load]} {
            lappend pins "$driver (load $load)"
        } else {
            ::undac::sta::fail unparsed "$command: unexpected line in report_parasitic_annotation\
                of corner $scene: '$line'."
        }
    }
    if {$sections ne {full partial} || $remaining != 0} {
        ::undac::sta::fail unparsed "$command: report_parasitic_annotation of corner $scene lacks a\
            section or lists fewer drivers than it counts:\n$text"
    }
    return [lsort -unique $pins]
}

proc ::undac::usage::parasitic_problems {scenes} {
    set first [lindex $scenes 0]
    set reference [unannotated $first]
    set problems {}
    foreach scene [lrange $scenes 1 end] {
        set pins [unannotated $scene]
        foreach {has lacks missing present} [list $first $scene $pins $reference $scene $first $reference $pins] {
            set only [lmap pin $missing {expr {$pin in $present ? [continue] : $pin}}]
            if {[llength $only]} {
                lappend problems [list parasitics "corner $lacks has no parasitics where corner $has\
                    has them, at [join $only {, }]; give each corner its own read_spef -corner."]
            }
        }
    }
    return $problems
}

# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------
namespace eval ::sta {

define_cmd_args "check_undac_reads" {}

proc_redirect check_undac_reads {
    set command $::undac::usage::command
    check_argc_eq0 $command $args
    if {![::sta::network_is_linked]} {
        ::undac::sta::fail no_design "$command: no design is linked; read the libraries and\
            link the design first."
    }
    set scenes [::sta::scenes]
    set libraries [::undac::usage::libraries]
    set undac [::undac::usage::undac_only $libraries]

    # instances by cell
    set cells [dict create]
    foreach instance [::sta::network_leaf_instances] {
        set cell [::sta::Instance_liberty_cell $instance]
        if {$cell ne "NULL"} {
            dict lappend cells [$cell name] $instance
        }
    }

    set problems {}
    set checked 0
    foreach name [lsort [dict keys $cells]] {
        set definers [lmap library $libraries {
            expr {[$library find_liberty_cell $name] eq "NULL" ? [continue] : $library}
        }]
        if {![llength [::undac::usage::undac_only $definers]]} {
            continue
        }
        set instances [dict get $cells $name]
        set link [[::sta::Instance_liberty_cell [lindex $instances 0]] liberty_library]
        incr checked [llength $instances]
        lappend problems {*}[::undac::usage::cell_problems $name $instances $definers $link $scenes]
    }
    if {[llength $scenes] > 1} {
        lappend problems {*}[::undac::usage::parasitic_problems $scenes]
    }

    if {[llength $problems]} {
        set kind [lindex $problems 0 0]
        ::undac::sta::fail $kind "$command found [llength $problems]\
            [expr {[llength $problems] == 1 ? "problem" : "problems"}]:\n[join [lmap problem $problems {
                string cat "  " [lindex $problem 1]
            }] \n]"
    }
    set names [lmap library $undac {$library name}]
    report_line "Undac libraries: [expr {[llength $names] ? [join $names {, }] : {none}}]"
    report_line "Instances of Undac cells checked: $checked"
    report_line "Corners: [join $scenes {, }]"
    if {[llength $scenes] > 1} {
        report_line "Parasitics: the same drivers annotated in every corner"
    } else {
        report_line "Parasitics: one corner, nothing to compare"
    }
    return
}

}

namespace eval :: {
    namespace import ::sta::check_undac_reads
}
