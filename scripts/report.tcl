# ------------------------------------------------------------------
# report.tcl : short report of the CI sample
# ------------------------------------------------------------------
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

array set option [::undac::script_options $argv {
    {cells   sg13g2_dfrbp_1                  "cells"}
    {corner  typ_1p20V_25C                   "corner"}
    {aged    aged10y                         "aged condition"}
    {root    build                           "build folder"}
    {signoff build/signoff/undac/report.json "sign-off report"}
    {out     build/reports/sample.md         "report file"}
    {run     "make check"                    "command that made the run"}
} scripts/report.tcl]

proc fail {message} {
    puts stderr "report FAILED: [regsub {^undac: } $message {}]"
    exit 1
}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
set made_by [::undac::results_command $option(cells) $option(corner) [list fresh $option(aged)] $option(root)]
set results [dict create]
set units [dict create]
if {[catch {
    ::undac::flow::check_label $option(aged)
    foreach cell $option(cells) {
        foreach condition [list fresh $option(aged)] {
            set path [::undac::characterise::results_path $option(root) $option(corner) $condition $cell]
            ::undac::need file "results file" $path $made_by
            dict set results $cell $condition [::undac::characterise::load_results $path]
            set folder [file join $option(root) run [::undac::flow::view $option(corner) $condition] $cell units]
            ::undac::need folder "unit folder" $folder $made_by
            dict set units $cell $condition [::undac::report::unit_totals $folder]
        }
    }
    set source [::undac::report::source_state]
} message]} {
    fail $message
}
set lines [list "# CI sample report" "" \
    "Written by scripts/report.tcl. Run: `$option(run)` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], $source." ""]

# ------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------
lappend lines "## 1. Sessions" "" \
    "The runs and minutes are sums over the units stored in the session's run folder, so a resumed\
     session counts the work of its earlier runs. A unit run again because its inputs changed counts\
     its last run only. Each session is one ngspice process on one core, so its time is also its core\
     time." "" \
    "| cell | corner | condition | runs | minutes |" "|---|---|---|---|---|"
foreach cell $option(cells) {
    foreach condition [list fresh $option(aged)] {
        set totals [dict get $units $cell $condition]
        lappend lines [format "| %s | %s | %s | %d | %.1f |" $cell $option(corner) $condition \
                           [dict get $totals runs] [expr {[dict get $totals seconds] / 60.0}]]
    }
}
lappend lines ""

# model of the aged results, as stored with them
set parameters [dict get $results [lindex $option(cells) 0] $option(aged) meta spec parameters]
set model "Model parameters of $option(aged): [::undac::flow::model_text $parameters]"
if {[::undac::liberty::example_densities $parameters]} {
    append model ", the example values, which are illustrative and not fitted to SG13G2 silicon"
}
set lines [linsert $lines 3 "$model." ""]

# ------------------------------------------------------------------
# Shifts
# ------------------------------------------------------------------
lappend lines "## 2. Shifts applied ($option(aged))" "" \
    "Mean threshold shift of every pMOS in netlist order, from its stress duty and (M1) to (M7)." ""
foreach cell $option(cells) {
    set meta [dict get $results $cell $option(aged) meta]
    set mission [dict get $meta spec mission]
    lappend lines [format "%s, %s years at %.2f V and %.0f C:" $cell [dict get $mission years] \
                       [dict get $mission vdd] [dict get $mission temp]] "" \
        "| device | duty | shift (mV) | sigma (mV) |" "|---|---|---|---|"
    foreach device [dict keys [dict get $meta shifts]] {
        set shift [dict get $meta shifts $device]
        lappend lines [format "| %s | %.3f | %.2f | %.2f |" $device [dict get $shift duty] \
                           [expr {[dict get $shift dvth] * 1e3}] [expr {[dict get $shift sigma] * 1e3}]]
    }
    lappend lines ""
}

# ------------------------------------------------------------------
# Ageing of clock to output
# ------------------------------------------------------------------
lappend lines "## 3. Aged over fresh delay, CLK to Q and Q_N" "" \
    "Rows are input slews (ns), columns output loads (pF)." ""
set slews $::undac::characterise::slews
set loads $::undac::characterise::loads
set faster {}
foreach cell $option(cells) {
    foreach output {Q Q_N} {
        foreach table {cell_rise cell_fall} {
            set fresh [dict get $results $cell fresh delay [list $output CLK rising_edge] $table]
            set aged [dict get $results $cell $option(aged) delay [list $output CLK rising_edge] $table]
            lappend lines "$cell $output $table:" "" \
                "| slew \\ load | [join $loads { | }] |" "|[string repeat ---| [expr {[llength $loads] + 1}]]"
            foreach slew $slews fresh_row $fresh aged_row $aged {
                set ratios {}
                foreach load $loads old $fresh_row new $aged_row {
                    set ratio [expr {$new / $old}]
                    lappend ratios [format %.4f $ratio]
                    if {$ratio < 1.0} {
                        lappend faster [format "%s %s %s at %s ns, %s pF: %.4f" \
                                            $cell $output $table $slew $load $ratio]
                    }
                }
                lappend lines "| $slew | [join $ratios { | }] |"
            }
            lappend lines ""
        }
    }
}
if {[llength $faster]} {
    lappend lines "Points where ageing makes the cell faster:" ""
    foreach point $faster {
        lappend lines "- $point"
    }
} else {
    lappend lines "No CLK to output point is faster after ageing."
}
lappend lines ""

# ------------------------------------------------------------------
# Sign-off figures
# ------------------------------------------------------------------
lappend lines "## 4. Sign-off figures" ""
set newest 0
foreach cell $option(cells) {
    foreach condition [list fresh $option(aged)] {
        set path [::undac::characterise::results_path $option(root) $option(corner) $condition $cell]
        set newest [expr {max($newest, [file mtime $path])}]
    }
}
if {![file exists $option(signoff)]} {
    lappend lines "Sign-off was not run in this job, so the kit median and the arc errors are not given."
} elseif {[file mtime $option(signoff)] < $newest} {
    lappend lines "The sign-off report is older than these results, so its figures are not given."
} else {
    if {[catch {
        package require json
        set handle [open $option(signoff) r]
        set report [::json::json2dict [read $handle]]
        close $handle
        lappend lines {*}[::undac::report::signoff_lines $report]
    } message]} {
        fail "sign-off report $option(signoff): $message"
    }
}

file mkdir [file dirname $option(out)]
if {[catch {::undac::bench::write_atomic $option(out) "[join $lines \n]\n"} message]} {
    fail "cannot write $option(out): $message"
}
puts "wrote $option(out)"
