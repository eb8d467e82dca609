# ------------------------------------------------------------------
# convergence.tcl : constraint values against time step and resolution
# ------------------------------------------------------------------
# -point N searches one point of the study at every setting in its own
# run folder and stores the values, unless they are stored already from
# the same settings and measurement code; -assemble writes the report
# from the stored points and fails when a value moves by the limit or
# more. -list prints the point numbers.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

set option [::undac::script_options $argv {
    {point       ""                 "number of the point to search"}
    {list        0                  "1: print the point numbers and stop"}
    {assemble    0                  "1: write the report from the stored points"}
    {factors     {1 2}              "step factors (1: the step rule, 2: half its steps), each at the finest resolution"}
    {resolutions {0.05 0.025}       "search resolutions (ps), each at the step rule"}
    {limit       0.1                "largest move (ps) of a value that the report passes, exclusive"}
    {root        build              "build folder"}
    {out         ""                 "report file"}
    {run         "make convergence" "command named in the report"}
} scripts/convergence.tcl]

# ------------------------------------------------------------------
# Points of the study
# ------------------------------------------------------------------
# cell, arc, table, constrained or pulse slew (ns), related slew (ns, ""
# for a pulse width), and the kind of check
set points {
    {sg13g2_dfrbp_1  {D CLK hold_rising}                  fall_constraint 0.703  1.885  "DR22 miss"}
    {sg13g2_sdfbbp_1 {D CLK setup_rising}                 fall_constraint 0.0593 0.703  "DR22 miss"}
    {sg13g2_dllrq_1  {D GATE_N setup_rising}              rise_constraint 0.1    0.703  "DR22 miss"}
    {sg13g2_dfrbp_1  {D CLK setup_rising}                 fall_constraint 0.2    0.703  "DR22 miss"}
    {sg13g2_dfrbp_1  {D CLK setup_rising}                 rise_constraint 2.5074 2.5074 "flip-flop setup"}
    {sg13g2_dfrbp_1  {D CLK setup_rising}                 fall_constraint 2.5074 2.5074 "flip-flop setup"}
    {sg13g2_dfrbp_1  {D CLK hold_rising}                  rise_constraint 2.5074 2.5074 "flip-flop hold"}
    {sg13g2_dfrbp_1  {D CLK hold_rising}                  fall_constraint 2.5074 2.5074 "flip-flop hold"}
    {sg13g2_dfrbp_1  {RESET_B CLK recovery_rising}        rise_constraint 2.5074 2.5074 "recovery"}
    {sg13g2_dfrbp_1  {RESET_B CLK removal_rising}         rise_constraint 2.5074 2.5074 "removal"}
    {sg13g2_sdfbbp_1 {SET_B RESET_B non_seq_setup_rising} rise_constraint 2.5074 2.5074 "non-sequential setup"}
    {sg13g2_sdfbbp_1 {SET_B RESET_B non_seq_hold_rising}  rise_constraint 2.5074 2.5074 "non-sequential hold"}
    {sg13g2_dlhq_1   {D GATE setup_falling}               fall_constraint 2.5074 2.5074 "latch setup"}
    {sg13g2_dlhq_1   {D GATE hold_falling}                fall_constraint 2.5074 2.5074 "latch hold"}
    {sg13g2_slgcp_1  {GATE CLK setup_rising}              rise_constraint 2.5074 2.5074 "clock-gate setup"}
    {sg13g2_slgcp_1  {GATE CLK hold_rising}               rise_constraint 2.5074 2.5074 "clock-gate hold"}
    {sg13g2_dfrbp_1  {CLK CLK min_pulse_width}            rise_constraint 2.5074 ""     "clock pulse width"}
    {sg13g2_dfrbp_1  {RESET_B RESET_B min_pulse_width}    fall_constraint 2.5074 ""     "clear pulse width"}
}
set corner    typ_1p20V_25C
set condition fresh

proc fail {message} {
    puts stderr "convergence FAILED: [regsub {^undac: } $message {}]"
    exit 1
}

if {[dict get $option list]} {
    puts [join [lsearch -all $points *] \n]
    exit 0
}

set factors [dict get $option factors]
set resolutions [dict get $option resolutions]
foreach value [concat $factors $resolutions [dict get $option limit]] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "setting '$value' is not a positive number"
    }
}
set finest [lindex [lsort -real $resolutions] 0]
set root [dict get $option root]
set store [file join $root convergence $corner]
proc point_path {store number} {
    return [file join $store point_$number.tcl]
}

# ------------------------------------------------------------------
# One point at every setting
# ------------------------------------------------------------------
set number [dict get $option point]
if {$number ne ""} {
    if {![string is integer -strict $number] || $number < 0 || $number >= [llength $points]} {
        fail "-point '$number' is not a point number (0 to [expr {[llength $points] - 1}])"
    }
    set point [lindex $points $number]
    set cell [lindex $point 0]
    set path [point_path $store $number]
    set sources [::undac::characterise::files_digest [::undac::characterise::source_digests] \
                     [::undac::characterise::measurement_files [::undac::cell::get $cell]]]
    set settings [list $factors $resolutions]
    if {[file exists $path] && ![catch {::undac::characterise::read_dict $path "convergence point" \
                                             {point settings sources values} ""} stored]
        && [dict get $stored point] eq $point && [dict get $stored settings] eq $settings
        && [dict get $stored sources] eq $sources} {
        puts "point $number: stored from the same settings and measurement code"
        exit 0
    }
    if {[catch {
        set netlist [lindex [::undac::flow::write_netlist [lindex $point 0] $corner $condition \
                                 [file join $root convergence netlist_$number]] 0]
        set folder [file join $root run convergence $corner point_$number]
        set search [list ::undac::characterise::point_value [lrange $point 0 4] $corner $condition $netlist]

        # a first search at the rule and 1 ps seeds the others
        lassign [{*}$search $folder/seed 1 1e-12 ""] seed
        set values {}
        foreach factor $factors {
            lassign [{*}$search $folder/factor_$factor $factor [expr {$finest * 1e-12}] $seed] value runs
            lappend values [list $factor $finest $value $runs]
            puts "point $number: steps times $factor, $finest ps: [format %.4f [expr {$value * 1e3}]] ps in $runs runs"
        }
        foreach resolution $resolutions {
            if {$resolution == $finest} {
                continue
            }
            lassign [{*}$search $folder/resolution_$resolution 1 [expr {$resolution * 1e-12}] $seed] value runs
            lappend values [list 1 $resolution $value $runs]
            puts "point $number: $resolution ps: [format %.4f [expr {$value * 1e3}]] ps in $runs runs"
        }
        ::undac::characterise::write_dict $path "convergence point $number" \
            [dict create point $point settings $settings sources $sources values $values]
    } message]} {
        fail "point $number: $message"
    }
    exit 0
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
if {![dict get $option assemble]} {
    fail "give -point N, -list 1 or -assemble 1"
}
set out [dict get $option out]
if {$out eq ""} {
    fail "-assemble needs -out"
}
set rule_resolution [lindex [lsort -real -decreasing $resolutions] 0]
set lines {}
set worst {}
if {[catch {
    foreach point $points number [lsearch -all $points *] {
        set path [point_path $store $number]
        ::undac::need file "convergence point" $path "make convergence"
        set data [::undac::characterise::read_dict $path "convergence point" {point settings values} ""]
        if {[dict get $data point] ne $point} {
            error "undac: $path holds another point than number $number"
        }
        if {[dict get $data settings] ne [list $factors $resolutions]} {
            error "undac: $path was searched at other settings ([dict get $data settings])"
        }
        set values [dict get $data values]
        lassign $point cell key table constrained related kind
        set where [expr {$related eq "" ? $constrained : "$constrained / $related"}]
        set row [list $cell [join $key] $table $where $kind]
        foreach factor $factors {
            lappend row [format %.3f [expr {1e3 * [::undac::characterise::stored_value $values $factor $finest]}]]
        }
        foreach resolution [lsort -real -decreasing $resolutions] {
            if {$resolution != $finest} {
                lappend row [format %.3f [expr {1e3 * [::undac::characterise::stored_value $values 1 $resolution]}]]
            }
        }
        set moves [::undac::characterise::setting_moves $values $factors $resolutions]
        foreach move $moves {
            lappend row [format %+.3f $move]
        }
        lappend row [lindex [::undac::characterise::stored_entry $values 1 $rule_resolution] 3]
        lappend lines "| [join $row { | }] |"
        lappend worst [list "$cell [join $key] $table at $where" [::undac::characterise::largest_move $moves]]
    }
} message]} {
    fail $message
}

set header [list cell arc table "slews (ns)" kind]
foreach factor $factors {
    lappend header [expr {$factor == 1 ? "rule, $finest ps" : "steps times $factor, $finest ps"}]
}
foreach resolution [lsort -real -decreasing $resolutions] {
    if {$resolution != $finest} {
        lappend header "rule, $resolution ps"
    }
}
foreach coarse [lrange $factors 0 end-1] fine [lrange $factors 1 end] {
    lappend header "steps times $coarse to $fine"
}
set ordered [lsort -real -decreasing $resolutions]
foreach coarse [lrange $ordered 0 end-1] fine [lrange $ordered 1 end] {
    lappend header "$coarse to $fine ps"
}
lappend header "runs at the rule, $rule_resolution ps"
lassign [::undac::characterise::worst_point $worst] where largest
set limit [dict get $option limit]
set text "# Constraint values against time step and resolution, $corner $condition\n\n"
append text "Written by scripts/convergence.tcl from the run `[dict get $option run]`\
             ([clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
             [::undac::report::source_state [list $out]]). Each value (ps) was searched\
             in a session of its own, from a seed found at the step rule and 1 ps. The\
             step rule takes a fifth of the fastest input ramp or output edge outside a\
             run's window and a tenth inside it (a twentieth for a run judged by a level and\
             for a pulse), and a factor of 2 halves both. The moves are the later value less the earlier\
             one, and the runs include the reference runs of the point.\n\n"
append text "| [join $header { | }] |\n"
append text "|[string repeat ---| [llength $header]]\n"
append text [join $lines \n] \n\n
append text [format "Largest move: %.3f ps, %s, against a limit of %s ps.\n" $largest $where $limit]
::undac::characterise::write_file $out.partial $text
file rename -force $out.partial $out
puts "wrote $out"
if {$largest >= $limit} {
    fail [format "%s moves by %.3f ps, not less than %s ps" $where $largest $limit]
}
