# ------------------------------------------------------------------
# convergence.tcl : constraint values against time step and resolution
# ------------------------------------------------------------------
# -point N searches one point of the study at every setting in its own
# run folder and stores the values; -assemble writes the report from the
# stored points. -list prints the point numbers.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require undac

set option [::undac::script_options $argv {
    {point       ""              "number of the point to search"}
    {list        0               "1: print the point numbers and stop"}
    {assemble    0               "1: write the report from the stored points"}
    {steps       {5 10 20}       "steps per edge of the constraint runs, each searched at the finest resolution"}
    {resolutions {1 0.1 0.02}    "search resolutions (ps), each searched at the first step"}
    {root        build           "build folder"}
    {out         ""              "report file"}
    {run         "make convergence" "command named in the report"}
} scripts/convergence.tcl]

# ------------------------------------------------------------------
# Points of the study
# ------------------------------------------------------------------
# cell, arc, table, constrained or pulse slew (ns), related slew (ns, ""
# for a pulse width), and why the point is in the study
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

set root [dict get $option root]
set store [file join $root convergence $corner]
proc point_path {store number} {
    return [file join $store point_$number.tcl]
}

# ------------------------------------------------------------------
# One search
# ------------------------------------------------------------------

# Value (ns) and runs of POINT at PER_EDGE steps per edge and RESOLUTION
# (s), searched from SEED (ns, "" for a scan) in a session of its own,
# so that no reference run is shared between settings.
proc search {point netlist folder per_edge resolution seed} {
    lassign $point cell key table constrained related
    set context [::undac::characterise::open_context $cell $::corner $::condition $netlist $folder]
    set saved [list $::undac::characterise::constraint_steps_per_edge $::undac::characterise::resolution]
    set ::undac::characterise::constraint_steps_per_edge $per_edge
    set ::undac::characterise::resolution $resolution
    set code [catch {
        set arc [::undac::characterise::arc_entry [dict get $context description] $key]
        set edge [lindex [split $table _] 0]
        set type [dict get $arc type]
        if {$type eq "min_pulse_width"} {
            set run_context [::undac::characterise::with_roles $context $arc]
            set pin [dict get $arc pin]
            set level [dict get [::undac::characterise::pulse_plan $run_context $pin] $table]
            set value ""
            foreach side [::undac::characterise::pulse_sides $run_context $pin] {
                set found [::undac::characterise::pulse_point $run_context $pin $level $side \
                               $constrained $seed 2e-12]
                if {$value eq "" || $found > $value} {
                    set value $found
                }
            }
        } else {
            set kind [lindex [dict get $::undac::characterise::constraint_kinds $type] 0]
            set value ""
            foreach side [::undac::characterise::arc_sides $arc] {
                set run_context [::undac::characterise::with_roles $context $arc $side]
                set found [::undac::characterise::constraint_point $run_context $kind $edge \
                               $constrained $related $seed 2e-12]
                if {$value eq "" || $found > $value} {
                    set value $found
                }
            }
        }
        set runs [::undac::spice::runs [dict get $context id]]
    } message options]
    lassign $saved ::undac::characterise::constraint_steps_per_edge ::undac::characterise::resolution
    ::undac::spice::close_session [dict get $context id]
    if {$code} {
        return -options $options $message
    }
    return [list $value $runs]
}

# ------------------------------------------------------------------
# One point at every setting
# ------------------------------------------------------------------
set number [dict get $option point]
if {$number ne ""} {
    if {![string is integer -strict $number] || $number < 0 || $number >= [llength $points]} {
        fail "-point '$number' is not a point number (0 to [expr {[llength $points] - 1}])"
    }
    set steps [dict get $option steps]
    set resolutions [dict get $option resolutions]
    foreach value [concat $steps $resolutions] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "setting '$value' is not a positive number"
        }
    }
    set point [lindex $points $number]
    if {[catch {
        set cell [lindex $point 0]
        set netlist [lindex [::undac::flow::write_netlist $cell $corner $condition \
                                 [file join $root convergence netlist_$number]] 0]
        set folder [file join $root run convergence $corner point_$number]

        # a first search at the coarsest setting seeds the others
        set first_step [lindex $steps 0]
        lassign [search $point $netlist $folder/seed $first_step 1e-12 ""] seed
        set values {}
        foreach per_edge $steps {
            set resolution [expr {[lindex [lsort -real $resolutions] 0] * 1e-12}]
            lassign [search $point $netlist $folder/step_$per_edge $per_edge $resolution $seed] value runs
            lappend values [list $per_edge [lindex [lsort -real $resolutions] 0] $value $runs]
            puts "point $number: $per_edge steps per edge: [format %.4f [expr {$value * 1e3}]] ps in $runs runs"
        }
        foreach resolution $resolutions {
            lassign [search $point $netlist $folder/resolution_$resolution $first_step \
                         [expr {$resolution * 1e-12}] $seed] value runs
            lappend values [list $first_step $resolution $value $runs]
            puts "point $number: $resolution ps: [format %.4f [expr {$value * 1e3}]] ps in $runs runs"
        }
        ::undac::characterise::write_dict [point_path $store $number] "convergence point $number" \
            [dict create point $point values $values]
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

# value (ps) at STEP and RESOLUTION of a stored point
proc stored {values per_edge resolution} {
    foreach entry $values {
        lassign $entry found_step found_resolution value
        if {$found_step == $per_edge && $found_resolution == $resolution} {
            return [expr {$value * 1e3}]
        }
    }
    error "undac: no value at $per_edge steps per edge and $resolution ps"
}

set steps [dict get $option steps]
set resolutions [dict get $option resolutions]
set finest [lindex [lsort -real $resolutions] 0]
set first_step [lindex $steps 0]
set lines {}
if {[catch {
    foreach point $points number [lsearch -all $points *] {
        set path [point_path $store $number]
        ::undac::need file "convergence point" $path "make convergence"
        set data [::undac::characterise::read_dict $path "convergence point" {point values} ""]
        if {[dict get $data point] ne $point} {
            error "undac: $path holds another point than number $number"
        }
        set values [dict get $data values]
        lassign $point cell key table constrained related why
        set where [expr {$related eq "" ? $constrained : "$constrained / $related"}]
        set row [list $cell [join $key] $table $where $why]
        foreach per_edge $steps {
            lappend row [format %.3f [stored $values $per_edge $finest]]
        }
        foreach resolution $resolutions {
            if {$resolution != $finest} {
                lappend row [format %.3f [stored $values $first_step $resolution]]
            }
        }
        set moves {}
        foreach coarse [lrange $steps 0 end-1] fine [lrange $steps 1 end] {
            lappend moves [expr {[stored $values $fine $finest] - [stored $values $coarse $finest]}]
        }
        set ordered [lsort -real -decreasing $resolutions]
        foreach coarse [lrange $ordered 0 end-1] fine [lrange $ordered 1 end] {
            lappend moves [expr {[stored $values $first_step $fine] - [stored $values $first_step $coarse]}]
        }
        foreach move $moves {
            lappend row [format %+.3f $move]
        }
        lappend lines "| [join $row { | }] |"
    }
} message]} {
    fail $message
}

set header [list cell arc table "slews (ns)" kind]
foreach per_edge $steps {
    lappend header "$per_edge per edge, $finest ps"
}
foreach resolution $resolutions {
    if {$resolution != $finest} {
        lappend header "$first_step per edge, $resolution ps"
    }
}
foreach coarse [lrange $steps 0 end-1] fine [lrange $steps 1 end] {
    lappend header "step $coarse to $fine"
}
set ordered [lsort -real -decreasing $resolutions]
foreach coarse [lrange $ordered 0 end-1] fine [lrange $ordered 1 end] {
    lappend header "$coarse to $fine ps"
}
set text "# Constraint values against time step and resolution, $corner $condition\n\n"
append text "Written by scripts/convergence.tcl from the run `[dict get $option run]`\
             ([clock format [clock seconds] -format %Y-%m-%d -gmt 1], [::undac::report::source_state [list $out]]).\
             Each value (ps) was searched in a session of its own, from a seed found at\
             $first_step steps per edge and 1 ps. The moves are the later value less the earlier one.\n\n"
append text "| [join $header { | }] |\n"
append text "|[string repeat ---| [llength $header]]\n"
append text [join $lines \n] \n
::undac::characterise::write_file $out.partial $text
file rename -force $out.partial $out
puts "wrote $out"
