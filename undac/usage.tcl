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
    dict set ids corner      9126
    dict set ids black_box   9127
}

namespace eval ::undac::usage {
    variable command check_undac_reads
    variable labels  {}

    # agreement of operating conditions
    variable tolerance {process 1e-3 voltage 1e-3 temperature 1e-2}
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

# Every library in the order it was read, each file once. OpenSTA 3.1.0
# makes a library object of its own for every read of a file, under the
# same name, so a file read into several corners would be compared with
# itself. The first read of a file stands for all of them.
proc ::undac::usage::libraries {} {
    variable last_read
    set result {}
    set files {}
    set last_read {}
    set index 0
    set iterator [::sta::liberty_library_iterator]
    while {[$iterator has_next]} {
        set library [$iterator next]
        set path [file normalize [::sta::get_property $library filename]]
        set position [lsearch -exact $files $path]
        if {$position < 0} {
            lappend files $path
            lappend result $library
        } else {
            set library [lindex $result $position]
        }
        dict set last_read $library $index
        incr index
    }
    $iterator finish
    return $result
}

# Whether the last read of LATER comes after the last read of EARLIER.
proc ::undac::usage::read_after {later earlier} {
    variable last_read
    expr {[dict get $last_read $later] > [dict get $last_read $earlier]}
}

# Names in messages, with the file added where two files share a name.
proc ::undac::usage::set_labels {libraries} {
    variable labels
    set labels {}
    set names [lmap library $libraries {$library name}]
    foreach library $libraries name $names {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            dict set labels $library "$name ([::sta::get_property $library filename])"
        } else {
            dict set labels $library $name
        }
    }
}

proc ::undac::usage::label {library} {
    variable labels
    if {[dict exists $labels $library]} {
        return [dict get $labels $library]
    }
    $library name
}

proc ::undac::usage::labels {libraries} {
    join [lmap library $libraries {label $library}] {, }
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
    set instance_names [lmap instance $instances {::sta::get_full_name $instance}]
    set single [expr {[llength $scenes] == 1}]
    set problems {}

    # named by an Undac library
    if {[is_undac $link] && [llength $definers] > 1} {
        set later [lrange $definers 1 end]
        set kit [kit_only $later]
        if {$single || [llength $kit]} {
            set timing [expr {$single ? [lindex $later end] : [lindex $kit 0]}]
            foreach instance $instance_names {
                lappend problems [list read_first "instance $instance ($name) is named by [label $link],\
                    which is read before [label $timing]; [label $timing] gives its numbers,\
                    so the Undac library must be read after every other library that defines $name."]
            }
        }
    }

    # Undac libraries read after the link library. Two libraries that
    # cannot be told apart are reported once, from the first of them.
    set indistinct {}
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
                        lappend alike $other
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
            set shared [concat {*}$shared]
            set alike [lmap other $definers {expr {$other in $shared ? $other : [continue]}}]
            set key [lsort [concat $library $alike]]
            if {$key in $indistinct} {
                continue
            }
            lappend indistinct $key
            foreach instance $instance_names {
                lappend problems [list indistinct "instance $instance ($name): the input capacitances of\
                    [label $library] equal those of [labels $alike],\
                    so the corner that times it with [label $library] cannot be told."]
            }
            continue
        }
        set places {}
        foreach {scene source} $elsewhere {
            set text "corner $scene takes them from [label $source]"
            if {$single && [read_after $source $library]} {
                append text ", read after it"
            }
            lappend places $text
        }
        foreach instance $instance_names {
            lappend problems [list overridden "instance $instance ($name) is timed with none of the\
                numbers of [label $library]: [join $places {; }]."]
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

# Libraries of LIBRARIES that define the cell NAME.
proc ::undac::usage::definers {name libraries} {
    lmap library $libraries {
        expr {[$library find_liberty_cell $name] eq "NULL" ? [continue] : $library}
    }
}

proc ::undac::usage::kit_only {libraries} {
    lmap library $libraries {expr {[is_undac $library] ? [continue] : $library}}
}

# Library that times the instances of NAME in a scene.
proc ::undac::usage::timing_library {name definers link scene} {
    set link_cell [$link find_liberty_cell $name]
    set used [capacitances $link_cell [input_ports $link_cell] $scene max]
    source_of $name $used $definers $link $scene
}

# ------------------------------------------------------------------
# Kit library of each corner
# ------------------------------------------------------------------
# Whether every two libraries that define NAME differ in the input
# capacitances of the cell. Against the link library the values of
# get_property are compared, as in cell_problems.
proc ::undac::usage::told_apart {name definers link} {
    set ports [input_ports [$link find_liberty_cell $name]]
    set scene [lindex [::sta::scenes] 0]
    set values {}
    foreach library $definers {
        set cell [$library find_liberty_cell $name]
        dict set values $library [list [own_capacitances $cell $ports] [capacitances $cell $ports $scene max]]
    }
    foreach first $definers {
        foreach second $definers {
            if {[lsearch -exact $definers $second] <= [lsearch -exact $definers $first]} {
                continue
            }
            set index [expr {$first eq $link || $second eq $link ? 0 : 1}]
            if {[lindex [dict get $values $first] $index] eq [lindex [dict get $values $second] $index]} {
                return 0
            }
        }
    }
    return 1
}

# Libraries other than Undac libraries that time the design's cells in
# each scene, as a dict of scene and libraries, from the cells that no
# Undac library defines. Only link cells of instances are asked, because
# OpenSTA 3.1.0 crashes on the capacitance of a link cell in a corner
# that no library of the cell was read into, and link_design refuses such
# an instance (error 1112). Cells whose libraries cannot be told apart
# are left out.
proc ::undac::usage::kit_by_scene {cells libraries scenes} {
    set found [dict create]
    foreach scene $scenes {
        dict set found $scene {}
    }
    dict for {name instances} $cells {
        set definers [definers $name $libraries]
        if {[llength [undac_only $definers]]} {
            continue
        }
        set link [[::sta::Instance_liberty_cell [lindex $instances 0]] liberty_library]
        if {![told_apart $name $definers $link]} {
            continue
        }
        foreach scene $scenes {
            dict lappend found $scene [timing_library $name $definers $link $scene]
        }
    }
    dict map {scene libraries} $found {lsort -unique $libraries}
}

# Kit libraries read beside the Undac library that times NAME in each
# scene, each as {undac kit scene seen}. With one corner every library is
# read into it. With more, the kit library of a corner is the one that
# times the design's other kit cells there (seen 1). Without such a cell
# every kit library that defines NAME is taken (seen 0).
proc ::undac::usage::beside {name definers link scenes kits} {
    set others [kit_only $definers]
    set pairs {}
    if {[llength $scenes] == 1} {
        foreach library [undac_only $definers] {
            foreach kit $others {
                lappend pairs [list $library $kit [lindex $scenes 0] 1]
            }
        }
        return $pairs
    }
    foreach scene $scenes {
        set timing [timing_library $name $definers $link $scene]
        if {![is_undac $timing]} {
            continue
        }
        set seen [dict get $kits $scene]
        foreach kit $others {
            if {![llength $seen]} {
                lappend pairs [list $timing $kit $scene 0]
            } elseif {$kit in $seen} {
                lappend pairs [list $timing $kit $scene 1]
            }
        }
    }
    return $pairs
}

# ------------------------------------------------------------------
# Corner of each library
# ------------------------------------------------------------------
# Process, voltage and temperature of the default operating conditions,
# or an empty dict for a library without them. OpenSTA 3.1.0 reads a
# missing or unparsed value as 0 without a message, and gives Tcl no
# nom_process, nom_voltage or nom_temperature.
proc ::undac::usage::conditions {library} {
    set conditions [$library default_operating_conditions]
    if {$conditions eq "NULL"} {
        return {}
    }
    dict create process     [$conditions process] \
                voltage     [$conditions voltage] \
                temperature [$conditions temperature]
}

# Shipped corner that the library name holds, or "".
proc ::undac::usage::named_corner {library} {
    set found {}
    foreach corner [dict keys $::undac::corners] {
        if {[regexp "(^|_)${corner}(_|\$)" [$library name]]} {
            lappend found $corner
        }
    }
    expr {[llength $found] == 1 ? [lindex $found 0] : ""}
}

proc ::undac::usage::describe {library} {
    set conditions [conditions $library]
    if {[dict size $conditions]} {
        set text [format "process %g, %g V, %g C" [dict get $conditions process] \
                      [dict get $conditions voltage] [dict get $conditions temperature]]
    } else {
        set text "no default operating_conditions"
    }
    set corner [named_corner $library]
    if {$corner ne ""} {
        set text "$corner: $text"
    }
    return "[label $library] ($text)"
}

# The corner of an Undac library is the one in its name, and its default
# operating conditions must agree with it. Returns the problem or "".
proc ::undac::usage::own_corner_problem {library} {
    variable tolerance
    set conditions [conditions $library]
    set corner [named_corner $library]
    if {![dict size $conditions]} {
        return "[label $library] has no default operating_conditions, so its corner cannot be\
            compared with the kit's."
    }
    if {$corner eq ""} {
        return "the name of [label $library] holds none of the kit's corners\
            ([join [dict keys $::undac::corners] {, }]), so its corner cannot be compared\
            with the kit's."
    }
    set expected [::undac::corner $corner]
    if {abs([dict get $conditions voltage] - [dict get $expected vdd]) > [dict get $tolerance voltage]
        || abs([dict get $conditions temperature] - [dict get $expected temp]) > [dict get $tolerance temperature]} {
        return "the default operating_conditions of [describe $library] do not match the corner\
            of its name ([format %g [dict get $expected vdd]] V, [format %g [dict get $expected temp]] C)."
    }
    return ""
}

proc ::undac::usage::corner_differs {undac kit} {
    variable tolerance
    set ours [conditions $undac]
    set theirs [conditions $kit]
    dict for {key limit} $tolerance {
        if {abs([dict get $ours $key] - [dict get $theirs $key]) > $limit} {
            return 1
        }
    }
    set corner [named_corner $kit]
    expr {$corner ne "" && $corner ne [named_corner $undac]}
}

# Problems of the Undac libraries UNDAC and of the PAIRS from beside, one
# for each pair of libraries.
proc ::undac::usage::corner_problems {undac pairs} {
    set problems {}
    set valid {}
    foreach library $undac {
        set text [own_corner_problem $library]
        if {$text eq ""} {
            lappend valid $library
        } else {
            lappend problems [list corner $text]
        }
    }

    set scenes [dict create]
    foreach pair $pairs {
        lassign $pair library kit scene seen
        set key [list $library $kit $seen]
        if {$library ni $valid || ([dict exists $scenes $key] && $scene in [dict get $scenes $key])} {
            continue
        }
        dict lappend scenes $key $scene
    }
    dict for {key names} $scenes {
        lassign $key library kit seen
        set where "[expr {[llength $names] == 1 ? "corner" : "corners"}] [join $names {, }]"
        if {![dict size [conditions $kit]]} {
            lappend problems [list corner "$where: [label $kit] has no default operating_conditions,\
                so the corner of [label $library] read beside it cannot be compared."]
        } elseif {![corner_differs $library $kit]} {
            continue
        } elseif {$seen} {
            lappend problems [list corner "$where: [describe $library] is read beside\
                [describe $kit]; read the Undac library of the kit's corner."]
        } else {
            lappend problems [list corner "$where: [describe $library] times its cells, and\
                [describe $kit] defines them too. The design has no instance of a kit cell\
                that the check can follow, so it cannot tell which kit library is read into\
                the corner."]
        }
    }
    return $problems
}

# ------------------------------------------------------------------
# Instances without a Liberty cell
# ------------------------------------------------------------------
# An instance whose cell no library defines is linked as a black box,
# which OpenSTA times as nothing.
proc ::undac::usage::black_box_problems {} {
    set boxes [dict create]
    foreach instance [::sta::network_leaf_instances] {
        if {[::sta::Instance_liberty_cell $instance] eq "NULL"} {
            dict lappend boxes [[::sta::Instance_cell $instance] name] [::sta::get_full_name $instance]
        }
    }
    set problems {}
    foreach name [lsort [dict keys $boxes]] {
        set names [lsort [dict get $boxes $name]]
        set count [llength $names]
        set shown [join [lrange $names 0 2] {, }]
        if {$count > 3} {
            append shown " and [expr {$count - 3}] more"
        }
        if {$count == 1} {
            set text "its instance ($shown) is a black box"
        } else {
            set text "its $count instances ($shown) are black boxes"
        }
        lappend problems [list black_box "cell $name is defined by no library read, so $text\
            without timing; read the Liberty that defines $name, the kit's for a kit cell."]
    }
    return $problems
}

# ------------------------------------------------------------------
# Report of a passing check
# ------------------------------------------------------------------
# One line for each corner and library that times Undac cells of the
# design, with the kit libraries beside it.
proc ::undac::usage::timing_lines {cells libraries scenes kits} {
    set lines {}
    foreach scene $scenes {
        set groups [dict create]
        foreach name [lsort [dict keys $cells]] {
            set definers [definers $name $libraries]
            if {![llength [undac_only $definers]]} {
                continue
            }
            set link [[::sta::Instance_liberty_cell [lindex [dict get $cells $name] 0]] liberty_library]
            set timing [timing_library $name $definers $link $scene]
            set others [kit_only $definers]
            if {![is_undac $timing]} {
                set text "timed with [label $timing], no Undac library"
            } elseif {![llength $others]} {
                set text "timed with [label $timing], beside no kit library"
            } elseif {[llength $scenes] == 1} {
                set text "timed with [label $timing] beside [labels $others]"
            } elseif {[llength [dict get $kits $scene]]} {
                set seen [lmap kit $others {expr {$kit in [dict get $kits $scene] ? $kit : [continue]}}]
                set text "timed with [label $timing] beside [expr {[llength $seen] ? [labels $seen] : "no kit library"}]"
            } else {
                set text "timed with [label $timing], the kit library of the corner not seen"
            }
            dict lappend groups $text $name
        }
        dict for {text names} $groups {
            lappend lines "Corner $scene: [join $names {, }] $text"
        }
    }
    return $lines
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
    ::undac::usage::set_labels $libraries
    set undac [::undac::usage::undac_only $libraries]

    # instances by cell
    set cells [dict create]
    foreach instance [::sta::network_leaf_instances] {
        set cell [::sta::Instance_liberty_cell $instance]
        if {$cell ne "NULL"} {
            dict lappend cells [$cell name] $instance
        }
    }

    # read order and corner of each cell
    set problems [::undac::usage::black_box_problems]
    set kits [::undac::usage::kit_by_scene $cells $libraries $scenes]
    set checked 0
    set used {}
    set pairs {}
    foreach name [lsort [dict keys $cells]] {
        set definers [::undac::usage::definers $name $libraries]
        if {![llength [::undac::usage::undac_only $definers]]} {
            continue
        }
        set instances [dict get $cells $name]
        set link [[::sta::Instance_liberty_cell [lindex $instances 0]] liberty_library]
        incr checked [llength $instances]
        lappend problems {*}[::undac::usage::cell_problems $name $instances $definers $link $scenes]
        lappend pairs {*}[::undac::usage::beside $name $definers $link $scenes $kits]
        foreach library [::undac::usage::undac_only $definers] {
            if {$library ni $used} {
                lappend used $library
            }
        }
    }
    lappend problems {*}[::undac::usage::corner_problems $used $pairs]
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
    set names [lmap library $undac {::undac::usage::label $library}]
    report_line "Undac libraries: [expr {[llength $names] ? [join $names {, }] : {none}}]"
    report_line "Instances of Undac cells checked: $checked"
    report_line "Corners: [join $scenes {, }]"
    foreach line [::undac::usage::timing_lines $cells $libraries $scenes $kits] {
        report_line $line
    }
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
