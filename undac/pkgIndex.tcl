# ------------------------------------------------------------------
# pkgIndex.tcl : package index for undac
# ------------------------------------------------------------------
package ifneeded undac 0.1 [list source [file join $dir undac.tcl]]
