# ------------------------------------------------------------------
# cells.tcl : described cells that have arcs
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

puts [join [::undac::cell::characterised] " "]
