# ------------------------------------------------------------------
# stand_in_worker.tcl : worker of the session pool tests
# ------------------------------------------------------------------
# tclsh stand_in_worker.tcl STATUS ?LINE ...? prints each LINE, then
# exits with STATUS, or with STATUS "wait" sleeps until it is killed.
set status [lindex $argv 0]
foreach line [lrange $argv 1 end] {
    puts $line
}
flush stdout
if {$status eq "wait"} {
    after 60000
    exit 0
}
exit $status
