# ------------------------------------------------------------------
# montecarlo.tcl : sign-off bench of the threshold spread
# ------------------------------------------------------------------
# Runs under sta as the command of a sign-off bench, which passes the
# view in SIGNOFF_CORNER, the run folder in SIGNOFF_DIR, the netlist under
# check in SIGNOFF_NETLIST and the corner's models in SIGNOFF_HEADER.
# UNDAC_CELL names the cell.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER UNDAC_CELL} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "montecarlo: $name is not set"
    }
}
set cell $::env(UNDAC_CELL)
::undac::cell::get $cell
lassign [::undac::flow::parse_view $::env(SIGNOFF_CORNER)] corner label
foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER} {
    if {![file isfile $::env($name)]} {
        error "montecarlo: $name $::env($name) is not a file"
    }
}
set folder [file normalize $::env(SIGNOFF_DIR)]

proc progress {text} {
    puts stderr "montecarlo: $text"
}

set result [::undac::montecarlo::run $cell $corner $label $folder $::env(SIGNOFF_NETLIST) \
                ".include \"[file normalize $::env(SIGNOFF_HEADER)]\"" progress]

# per-device table beside the figures
set table [file join $folder montecarlo.txt]
set handle [open $table.partial w]
puts $handle "# Monte Carlo spread of $cell at $corner $label, [dict get $result samples] samples, mV"
puts $handle "# Vth0_min [format %.4f [dict get $result vth0_min_mv]] mV"
puts $handle [::undac::montecarlo::table $result]
close $handle
file rename -force $table.partial $table

puts "samples = [dict get $result samples]"
dict for {key value} [dict get $result worst] {
    lassign $value figure device
    puts [format "%s = %.6g" $key $figure]
    puts stderr "montecarlo: worst $key on $device"
}
