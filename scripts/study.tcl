# ------------------------------------------------------------------
# study.tcl : drain-current study of the shift mechanism
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

# ------------------------------------------------------------------
# Options
# ------------------------------------------------------------------
set option [::undac::script_options $argv {
    {corner typ_1p20V_25C "corner"}
    {root   build         "build folder"}
    {out    ""            "report file, reports/drain_current_CORNER.md under the root when not given"}
    {run    ""            "command named as the run, this command line when not given"}
} scripts/study.tcl]
if {[dict get $option run] eq ""} {
    dict set option run [join [list tclsh scripts/study.tcl {*}$argv]]
}

proc fail {message} {
    puts stderr "study: $message"
    exit 2
}

if {[catch {::undac::corner [dict get $option corner]} message]} {
    fail [regsub {^undac: } $message {}]
}
set corner [dict get $option corner]
set out    [dict get $option out]
if {$out eq ""} {
    set out [file join [dict get $option root] reports drain_current_$corner.md]
}
set folder [file join [dict get $option root] run study $corner]

# ------------------------------------------------------------------
# Study and Vth0_min
# ------------------------------------------------------------------
if {[catch {::undac::study::run $corner $folder} result]} {
    puts stderr "drain-current study FAILED at $corner: [regsub {^undac: } $result {}]"
    exit 1
}
set rows [dict get $result rows]
if {[catch {::undac::study::check $rows} gate_worst]} {
    puts stderr "drain-current study FAILED at $corner: [regsub {^undac: } $gate_worst {}]"
    puts stderr "table: [dict get $result table]"
    exit 1
}
if {[catch {::undac::model::vth0_min $corner $folder} vth0_min]} {
    puts stderr "drain-current study FAILED at $corner: [regsub {^undac: } $vth0_min {}]"
    exit 1
}

# ------------------------------------------------------------------
# Run identity
# ------------------------------------------------------------------
if {[catch {::undac::report::source_state [list [string map [list $::undac::root/ {}] [file normalize $out]]]} source]} {
    fail [regsub {^undac: } $source {}]
}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

# signed millivolts, with no minus sign on a value that rounds to zero
proc signed {value} {
    set text [format %+.4f $value]
    if {$text eq "-0.0000"} {
        set text +0.0000
    }
    return $text
}

proc point {row} {
    return [string map {| \\|} [::undac::study::describe $row]]
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
set vdd [dict get [::undac::corner $corner] vdd]
set sizes [dict get $result sizes]
set lines [list "# Drain-current study, $corner" "" \
    "Written by scripts/study.tcl. Run: `[dict get $option run]` on $date, $source." \
    "" \
    "Each pMOS size of the six studied cells is swept in one ngspice deck\
     ($::undac::study::deck_name.sp in $folder),\
     gate from 0 V to -$vdd V in 1 mV steps, source and bulk at 0 V and drain at -|Vds|. The threshold\
     is the magnitude of the gate voltage at which the drain current reaches 100 nA times W/L,\
     interpolated linearly between sweep points. The measured shift is the\
     threshold less that of the unshifted device of the same size and |Vds|. The gate-series source\
     is placed in series with the gate of the kit device, and delvto is passed to the PSP instance\
     by a copy of the kit wrapper written to the run folder." \
    "" \
    "Cells: [join $::undac::study::cells {, }]. Their pMOS sizes (W/L in um, read from the kit netlist):\
     [join [lmap size $sizes {format %.2f/%.2f {*}$size}] {, }]." ""]

set section 0
foreach vds [dict get $result vds] {
    incr section
    lappend lines "## $section. |Vds| [format %.2f $vds] V" "" \
        "Applied and measured shifts in mV, with the error (measured less applied)." "" \
        "| W (um) | L (um) | applied | gate-series | error | delvto | error |" \
        "|---|---|---|---|---|---|---|"
    foreach size $sizes {
        lassign $size w l
        foreach applied $::undac::study::shifts_mv {
            set cells [list [format %.2f $w] [format %.2f $l] $applied]
            foreach variant {gate delvto} {
                foreach row $rows {
                    if {[dict get $row variant] eq $variant && [dict get $row w] == $w
                        && [dict get $row l] == $l && [dict get $row vds] == $vds
                        && [dict get $row applied_mv] == $applied} {
                        lappend cells [format %.4f [dict get $row measured_mv]] \
                            [signed [dict get $row error_mv]]
                    }
                }
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    lappend lines ""
}

incr section
set delvto_worst [::undac::study::worst $rows delvto]
lappend lines "## $section. Figures" "" \
    "| figure | point | value | bound |" "|---|---|---|---|" \
    "| worst gate-series error | [point $gate_worst] | [signed [dict get $gate_worst error_mv]] mV | 0.1 mV |"
foreach vds [dict get $result vds] {
    set subset [lmap row $rows {expr {[dict get $row vds] == $vds ? $row : [continue]}}]
    set worst [::undac::study::worst $subset delvto]
    lappend lines "| worst delvto error at \\|Vds\\| [format %.2f $vds] V | [point $worst] |\
                   [signed [dict get $worst error_mv]] mV | none |"
}
lappend lines [format "| Vth0_min (vth0_min.sp) | W 0.15 um L 0.13 um, \\|Vds\\| 0.05 V | %.4f mV | none |" \
                   [expr {$vth0_min * 1e3}]] ""

# ------------------------------------------------------------------
# Write
# ------------------------------------------------------------------
file mkdir [file dirname $out]
::undac::bench::write_atomic $out "[join $lines \n]\n"
puts "wrote $out"
puts "worst gate-series error [signed [dict get $gate_worst error_mv]] mV ([::undac::study::describe $gate_worst])"
puts "worst delvto error [signed [dict get $delvto_worst error_mv]] mV ([::undac::study::describe $delvto_worst])"
puts [format "Vth0_min at %s: %.4f mV" $corner [expr {$vth0_min * 1e3}]]
