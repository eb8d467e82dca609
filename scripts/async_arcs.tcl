# ------------------------------------------------------------------
# async_arcs.tcl : clear and preset groups written again
# ------------------------------------------------------------------
# -cells alone prints those of the cells with a when-less clear or preset
# arc, -others the arcs that a session of such arcs alone leaves out, and
# -replace puts the groups written under -from (a folder per cell) in
# place of those of every library of its folder.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

set option [::undac::script_options $argv {
    {cells   ""  "cells"}
    {others  ""  "cell: print the arcs to leave out, as characterize_cells -leave takes them"}
    {replace ""  "folder of the committed libraries whose groups are written again"}
    {from    ""  "folder of the new libraries, one folder per cell"}
    {run     ""  "run that wrote the new libraries, for the header line"}
} scripts/async_arcs.tcl]

if {[catch {
    if {[dict get $option replace] ne ""} {
        foreach name {from cells run} {
            if {[dict get $option $name] eq ""} {
                error "-replace needs -$name"
            }
        }
        foreach path [::undac::liberty::replace_folder [dict get $option replace] [dict get $option from] \
                          [dict get $option cells] [dict get $option run]] {
            puts "async arcs: groups of $path written again"
        }
    } elseif {[dict get $option others] ne ""} {
        puts [::undac::liberty::other_keys [dict get $option others]]
    } elseif {[dict get $option cells] ne ""} {
        puts [join [lmap cell [dict get $option cells] {
            expr {[llength [::undac::liberty::asynchronous_keys $cell]] ? $cell : [continue]}
        }] " "]
    } else {
        error "give -cells, -others or -replace"
    }
} message]} {
    puts stderr "async arcs FAILED: [regsub {^undac: } $message {}]"
    exit 1
}
