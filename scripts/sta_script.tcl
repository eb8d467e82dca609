# ------------------------------------------------------------------
# sta_script.tcl : flow script for sta from command words
# ------------------------------------------------------------------
# sta passes no arguments to a script, so the Makefile writes each call
# into a file that sta runs with -exit. Commands are separated by a ';'
# word and written as Tcl lists, so a value with spaces stays one word.
set root [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: tclsh scripts/sta_script.tcl script.tcl command ?word ...? ?\\; command ...?"

if {[llength $argv] < 2} {
    puts stderr $usage
    exit 2
}
set argv [lassign $argv path]

# commands
set commands {}
set words {}
foreach word [concat $argv [list ";"]] {
    if {$word ne ";"} {
        lappend words $word
        continue
    }
    if {[llength $words]} {
        lappend commands $words
    }
    set words {}
}
if {![llength $commands]} {
    puts stderr "scripts/sta_script.tcl: no command for $path\n$usage"
    exit 2
}

# script
set lines [list [list lappend auto_path $root] "package require undac"]
foreach command $commands {
    lappend lines $command
}
file mkdir [file dirname $path]
set handle [open $path.tmp w]
puts $handle [join $lines \n]
close $handle
file rename -force $path.tmp $path
