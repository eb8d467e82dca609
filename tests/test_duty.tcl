# ------------------------------------------------------------------
# test_duty.tcl : state walk and pMOS stress duty tests
# ------------------------------------------------------------------
namespace eval ::test_duty {
    variable cell   sg13g2_dfrbp_1
    variable corner typ_1p20V_25C
    variable folder [file join $::undac::root build test duty]
    variable walk   {}

    proc total {states} {
        set sum 0.0
        foreach {key weight} $states {
            set sum [expr {$sum + $weight}]
        }
        return $sum
    }

    proc duty_of {device probabilities} {
        variable cell
        variable walk
        return [dict get [::undac::duty::from_walk $cell $walk $probabilities] $device]
    }

    # crafted samples: every node at a rail and still
    proc samples {changes} {
        set samples [dict create]
        foreach {node volts} {Q 1.2 Q_N 0.0 net5 1.2 net3 0.38} {
            dict set samples $node [dict create a $volts b $volts]
        }
        foreach {node a b} $changes {
            dict set samples $node [dict create a $a b $b]
        }
        return $samples
    }

    proc check {changes {expected {Q 1}}} {
        variable cell
        return [::undac::duty::check_state $cell {CLK=1 D=0 RESET_B=1 Q=1} 1.2 \
                    $expected [samples $changes] {Q Q_N net5}]
    }

    proc decide {drain source gate} {
        variable cell
        set device {name XP9 drain net4 gate clkneg source net5 kind pmos}
        return [::undac::duty::check_decisions $cell {CLK=0 D=1 RESET_B=1 Q=0} 1.2 \
                    [dict create net4 $drain net5 $source clkneg $gate] [list $device]]
    }
}

# ------------------------------------------------------------------
# States
# ------------------------------------------------------------------
test states_count {
    dict size [::undac::duty::states sg13g2_dfrbp_1]
} 12

test states_sum_default {
    ::test_duty::total [::undac::duty::states sg13g2_dfrbp_1]
} -within {1.0 1e-12}

test states_sum_data_clock {
    ::test_duty::total [::undac::duty::states sg13g2_dfrbp_1 {D 0.2 CLK 0.3}]
} -within {1.0 1e-12}

test states_sum_clear_used {
    ::test_duty::total [::undac::duty::states sg13g2_dfrbp_1 {D 0.2 CLK 0.3 RESET_B 0.6}]
} -within {1.0 1e-12}

# clear asserted: Q forced low, and the whole weight on that state
test states_clear_forces_low {
    set states [::undac::duty::states sg13g2_dfrbp_1 {RESET_B 0.6 D 0.2 CLK 0.3}]
    list [dict exists $states {CLK=1 D=1 RESET_B=0 Q=1}] \
        [format %.12f [dict get $states {CLK=1 D=1 RESET_B=0 Q=0}]]
} {0 0.024000000000}

# hand calculation: 0.3 * 0.2 * 0.6 * 0.2 = 0.0072
test states_weight {
    dict get [::undac::duty::states sg13g2_dfrbp_1 {RESET_B 0.6 D 0.2 CLK 0.3}] \
        {CLK=1 D=1 RESET_B=1 Q=1}
} -within {0.0072 1e-12}

test states_limits_inside {
    ::test_duty::total [::undac::duty::states sg13g2_dfrbp_1 {D 0 CLK 1 RESET_B 0}]
} -within {1.0 1e-12}

test probability_below_zero {
    ::undac::duty::states sg13g2_dfrbp_1 {D -0.1}
} -error "*probability of D -0.1 is outside 0 to 1*"

test probability_above_one {
    ::undac::duty::states sg13g2_dfrbp_1 {CLK 1.1}
} -error "*probability of CLK 1.1 is outside 0 to 1*"

test probability_not_a_number {
    ::undac::duty::states sg13g2_dfrbp_1 {RESET_B high}
} -error "*probability of RESET_B 'high' is not a number*"

test probability_nan {
    ::undac::duty::states sg13g2_dfrbp_1 {D NaN}
} -error "*probability of D*"

# a pin named twice, whether its values differ or not
test probability_pin_twice {
    ::undac::duty::probabilities sg13g2_dfrbp_1 {D 0.5 D 0.7}
} -error "*cell sg13g2_dfrbp_1: probabilities 'D 0.5 D 0.7' name D twice*"
test probability_pin_twice_same {
    ::undac::duty::probabilities sg13g2_dfrbp_1 {D 0.7 CLK 0.5 D 0.7}
} -error "*name D twice*"

# only a plain decimal, with an exponent or not
foreach {case_name case_value} {
    hex      0x1
    binary   0b1
    octal    0o1
    leading  01
    infinite Inf
    nan      NaN
    spaced   { 0.5}
    junk     0.5x
    comma    0,5
} {
    test probability_form_$case_name [list ::undac::duty::probabilities sg13g2_dfrbp_1 [list D $case_value]] \
        -error "*probability of D '$case_value' is not a number (a decimal such as 0.5 or 5e-1)*"
}
test probability_exponent_values {
    set chances [::undac::duty::probabilities sg13g2_dfrbp_1 {D 5e-1 CLK 1E0 RESET_B .25}]
    list [dict get $chances D] [dict get $chances CLK] [dict get $chances RESET_B]
} {0.5 1.0 0.25}
test probability_garbled_list {
    ::undac::duty::probabilities sg13g2_dfrbp_1 "D \{0.5"
} -error "*probabilities 'D \{0.5' are not pin and value pairs*"

test probability_unknown_pin {
    ::undac::duty::states sg13g2_dfrbp_1 {nokit_pin 0.5}
} -error "*unknown pin 'nokit_pin'*"

test probability_stored_pin {
    ::undac::duty::states sg13g2_dfrbp_1 {Q 0.5}
} -error "*unknown pin 'Q'*"

test probability_odd_list {
    ::undac::duty::states sg13g2_dfrbp_1 {D 0.2 CLK}
} -error "*'D 0.2 CLK' are not pin and value pairs*"

test states_unknown_cell {
    ::undac::duty::states nokit_dff
} -error "*nokit_dff*"

# ------------------------------------------------------------------
# Stress condition
# ------------------------------------------------------------------
test stressed_drain_high {
    ::undac::duty::stressed 1.2 0.0 0.0 1.2
} 1

test stressed_source_high {
    ::undac::duty::stressed 0.0 1.2 0.0 1.2
} 1

test stressed_at_half {
    ::undac::duty::stressed 1.2 0.0 0.6 1.2
} 0

test stressed_past_half {
    ::undac::duty::stressed 0.0 1.2 0.599 1.2
} 1

test stressed_gate_high {
    ::undac::duty::stressed 1.2 1.2 1.2 1.2
} 0

# ------------------------------------------------------------------
# Walk checks on crafted samples
# ------------------------------------------------------------------
test check_state_passes {
    ::test_duty::check {}
} {CLK=1 D=0 RESET_B=1 Q=1}

test check_reached_inside {
    ::test_duty::check {Q 1.081 1.081}
} {CLK=1 D=0 RESET_B=1 Q=1}

test check_not_reached {
    ::test_duty::check {Q 0.05 0.05}
} -error "*state {CLK=1 D=0 RESET_B=1 Q=1} not reached: Q is 0.0500 V*"

test check_not_reached_past_margin {
    ::test_duty::check {Q 1.079 1.079}
} -error "*state {CLK=1 D=0 RESET_B=1 Q=1} not reached*"

test check_low_not_reached {
    ::test_duty::check {Q 0.121 0.121} {Q 0}
} -error "*state {CLK=1 D=0 RESET_B=1 Q=1} not reached: Q is 0.1210 V, expected 0.0000 V*"

test check_mid_rail {
    ::test_duty::check {net5 0.6 0.6}
} -error "*state {CLK=1 D=0 RESET_B=1 Q=1}: net5 settled at 0.6000 V, not within 0.1200 V of a rail*"

test check_rail_inside {
    ::test_duty::check {Q_N 0.119 0.119}
} {CLK=1 D=0 RESET_B=1 Q=1}

test check_rail_past_margin {
    ::test_duty::check {Q_N 0.121 0.121}
} -error "*state {CLK=1 D=0 RESET_B=1 Q=1}: Q_N settled at 0.1210 V*"

# a stack node off the rails passes while it is still
test check_stack_node_off_rail {
    ::test_duty::check {net3 0.5 0.5}
} {CLK=1 D=0 RESET_B=1 Q=1}

test check_drift_inside {
    ::test_duty::check {net3 0.3800 0.3809}
} {CLK=1 D=0 RESET_B=1 Q=1}

test check_drift_rising {
    ::test_duty::check {net3 0.3800 0.3811}
} -error "*state {CLK=1 D=0 RESET_B=1 Q=1}: net3 has not settled, it moved 1.10 mV*"

test check_drift_falling {
    ::test_duty::check {net3 0.3811 0.3800}
} -error "*state {CLK=1 D=0 RESET_B=1 Q=1}: net3 has not settled, it moved -1.10 mV*"

test check_missing_sample {
    ::undac::duty::check_state sg13g2_dfrbp_1 {CLK=0 D=0 RESET_B=1 Q=0} 1.2 {Q 0} \
        {Q {a 0 b 0} net5 {b 0}} {Q}
} -error "*state {CLK=0 D=0 RESET_B=1 Q=0}: net5 lacks one of its two samples*"

test decision_clear {
    ::test_duty::decide 1.2 0.0 0.0
} {CLK=0 D=1 RESET_B=1 Q=0}

test decision_near_half_drain {
    ::test_duty::decide 0.7 0.0 0.0
} -error "*state {CLK=0 D=1 RESET_B=1 Q=0}: XP9 has 0.7000 V*within 0.1200 V of VDD/2*"

test decision_near_half_source {
    ::test_duty::decide 0.0 0.7 0.0
} -error "*state {CLK=0 D=1 RESET_B=1 Q=0}: XP9 has 0.7000 V*"

test decision_inside_margin {
    ::test_duty::decide 0.0 0.721 0.0
} {CLK=0 D=1 RESET_B=1 Q=0}

test decision_past_margin {
    ::test_duty::decide 0.0 0.719 0.0
} -error "*XP9 has 0.7190 V*"

# ------------------------------------------------------------------
# Walk
# ------------------------------------------------------------------
file delete -force $::test_duty::folder

test walk_runs {
    set ::test_duty::walk [::undac::duty::walk $::test_duty::cell $::test_duty::corner \
                               $::test_duty::folder]
    lsort [dict keys $::test_duty::walk]
} [lsort [dict keys [::undac::duty::states sg13g2_dfrbp_1]]]

test walk_one_run {
    lsort [glob -nocomplain -directory $::test_duty::folder -tails *.sp *.log]
} {state_walk.log state_walk.sp}

test walk_supplies {
    set volts [dict get $::test_duty::walk {CLK=1 D=0 RESET_B=1 Q=1}]
    format "%.3f %.3f %.3f %.3f %.3f" [dict get $volts VDD] [dict get $volts VSS] \
        [dict get $volts CLK] [dict get $volts D] [dict get $volts RESET_B]
} {1.200 0.000 1.200 0.000 1.200}

test walk_stored_high_clock_high {
    dict get $::test_duty::walk {CLK=1 D=0 RESET_B=1 Q=1} Q
} -within {1.2 0.12}

test walk_stored_low_clock_low {
    dict get $::test_duty::walk {CLK=0 D=1 RESET_B=1 Q=0} Q
} -within {0.0 0.12}

test walk_internal_node {
    dict get $::test_duty::walk {CLK=0 D=1 RESET_B=1 Q=0} Db
} -within {0.0 0.12}

# 12 states of 22 nodes under a title and a heading
test walk_table {
    set handle [open [file join $::test_duty::folder state_walk_nodes.txt] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [lindex $lines 1] [llength $lines] [lrange [split [lindex $lines 2] \t] 0 1]
} [list "state\tnode\tvolts" 266 {{CLK=0 D=0 RESET_B=0 Q=0} Q}]

test walk_mission_vdd {
    set walk [::undac::duty::walk $::test_duty::cell $::test_duty::corner \
                  [file join $::test_duty::folder mission] 1.1]
    set volts [dict get $walk {CLK=1 D=1 RESET_B=1 Q=1}]
    format "%.3f %.3f %.3f" [dict get $volts VDD] [dict get $volts Q] \
        [dict get [::undac::duty::from_walk $::test_duty::cell $walk {D 0.2}] XP1]
} {1.100 1.100 0.800}

test walk_bad_vdd {
    ::undac::duty::walk $::test_duty::cell $::test_duty::corner \
        [file join $::test_duty::folder bad] one
} -error "*mission VDD 'one' is not a positive number*"

test walk_zero_vdd {
    ::undac::duty::pmos_duty $::test_duty::cell $::test_duty::corner \
        [file join $::test_duty::folder bad] {} 0
} -error "*mission VDD '0' is not a positive number*"

# ------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------
test duty_data_pmos {
    dict get [::undac::duty::pmos_duty $::test_duty::cell $::test_duty::corner \
                  $::test_duty::folder {D 0.2}] XP1
} -within {0.8 1e-9}

test duty_clock_pmos {
    dict get [::undac::duty::pmos_duty $::test_duty::cell $::test_duty::corner \
                  $::test_duty::folder {D 0.2}] XP2
} -within {0.5 1e-9}

test duty_clear_pmos {
    set duties [::undac::duty::pmos_duty $::test_duty::cell $::test_duty::corner \
                    $::test_duty::folder {D 0.2}]
    list [dict get $duties XP0] [dict get $duties XP7] [dict get $duties XP13]
} {0.0 0.0 0.0}

test duty_every_pmos {
    llength [dict keys [::undac::duty::pmos_duty $::test_duty::cell $::test_duty::corner \
                            $::test_duty::folder {D 0.2}]]
} 17

# the cached walk is used, so this folder is never made
test duty_reuses_walk {
    set unused [file join $::test_duty::folder unused]
    ::undac::duty::pmos_duty $::test_duty::cell $::test_duty::corner $unused {D 0.2}
    file exists $unused
} 0

test duty_unequal_xp1_first {
    ::test_duty::duty_of XP1 {D 0.2 CLK 0.7}
} -within {0.8 1e-9}

test duty_unequal_xp2_first {
    ::test_duty::duty_of XP2 {D 0.2 CLK 0.7}
} -within {0.3 1e-9}

test duty_unequal_xp1_second {
    ::test_duty::duty_of XP1 {D 0.7 CLK 0.2}
} -within {0.3 1e-9}

test duty_unequal_xp2_second {
    ::test_duty::duty_of XP2 {D 0.7 CLK 0.2}
} -within {0.8 1e-9}

# hand calculation: clear asserted 10% of the time
test duty_clear_used {
    set duties [::undac::duty::from_walk $::test_duty::cell $::test_duty::walk {RESET_B 0.9}]
    format "%.9f %.9f %.9f" [dict get $duties XP0] [dict get $duties XP7] [dict get $duties XP13]
} {0.100000000 0.100000000 0.100000000}

# hand calculation: P(Q=1) = P(D) P(RESET_B) = 0.2 * 0.9 = 0.18, the Q
# driver pMOS is stressed while Q is high and the Q_N driver while Q is low
test duty_output_high {
    ::test_duty::duty_of XP16 {D 0.2 RESET_B 0.9}
} -within {0.18 1e-9}

test duty_output_low {
    ::test_duty::duty_of XP14 {D 0.2 RESET_B 0.9}
} -within {0.82 1e-9}

test duty_walk_lacks_state {
    set walk [dict remove $::test_duty::walk {CLK=0 D=1 RESET_B=1 Q=1}]
    ::undac::duty::from_walk $::test_duty::cell $walk {}
} -error "*the walk has no state {CLK=0 D=1 RESET_B=1 Q=1}*"

test duty_bad_probability {
    ::undac::duty::pmos_duty $::test_duty::cell $::test_duty::corner \
        $::test_duty::folder {D 1.1}
} -error "*probability of D 1.1 is outside 0 to 1*"

# ------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------
test expression_mux_select_high {
    ::undac::duty::evaluate {(SCE*SCD)+(!SCE*D)} {SCE 1 SCD 0 D 1}
} 0

test expression_mux_select_low {
    ::undac::duty::evaluate {(SCE*SCD)+(!SCE*D)} {SCE 0 SCD 0 D 1}
} 1

test expression_or_words {
    list [::undac::duty::evaluate {GATE+SCE} {GATE 0 SCE 0}] \
        [::undac::duty::evaluate {GATE | SCE} {GATE 0 SCE 1}] \
        [::undac::duty::evaluate {A & !B} {A 1 B 0}] \
        [::undac::duty::evaluate {A ^ B} {A 1 B 1}]
} {0 1 1 0}

test expression_pins {
    lindex [::undac::duty::expression {(SCE*SCD)+(!SCE*D)}] 1
} {SCE SCD D}

# hand: 0.25*0.8 + 0.75*0.2 = 0.35
test chance_mux_hand {
    ::undac::duty::chance_of {(SCE*SCD)+(!SCE*D)} {SCE 0.25 SCD 0.8 D 0.2}
} -within {0.35 1e-12}

# hand: 1 - 0.8*0.9 = 0.28
test chance_or_hand {
    ::undac::duty::chance_of {GATE+SCE} {GATE 0.2 SCE 0.1}
} -within {0.28 1e-12}

test expression_garbled {
    ::undac::duty::expression {(D*}
} -error "*expression '(D\\*' is garbled*"

test expression_bad_token {
    ::undac::duty::expression {D % Q}
} -error "*expression 'D % Q' has '%'*"

test expression_empty {
    ::undac::duty::expression { }
} -error "*expression ' ' is empty*"

test expression_missing_level {
    ::undac::duty::evaluate {SCE*SCD} {SCE 1}
} -error "*needs the level of SCD*"

# ------------------------------------------------------------------
# Storage of each cell
# ------------------------------------------------------------------
test storage_scan_flop {
    set element [::undac::duty::storage sg13g2_sdfbbp_1]
    list [dict get $element kind] [dict get $element control] [dict get $element clear] \
        [dict get $element preset] [dict get $element both]
} {ff {CLK 1} {RESET_B 0} {SET_B 0} 1}

test storage_latch_low_enable {
    set element [::undac::duty::storage sg13g2_dllrq_1]
    list [dict get $element kind] [dict get $element control] [dict get $element data] \
        [dict get $element clear]
} {latch {GATE_N 0} D {RESET_B 0}}

test storage_clock_gate {
    set element [::undac::duty::storage sg13g2_slgcp_1]
    list [dict get $element kind] [dict get $element control] [dict get $element data]
} {latch {CLK 0} GATE+SCE}

# ------------------------------------------------------------------
# States of every cell
# ------------------------------------------------------------------
foreach {case_name case_cell case_count} {
    dfrbp_1 sg13g2_dfrbp_1 12  dfrbp_2 sg13g2_dfrbp_2 12  sdfbbp_1 sg13g2_sdfbbp_1 80
    dlhq_1  sg13g2_dlhq_1  6   dllrq_1 sg13g2_dllrq_1 10  slgcp_1  sg13g2_slgcp_1 12
} {
    test states_count_$case_name [list dict size [list {*}[::undac::duty::states $case_cell]]] $case_count
    test states_sum_default_$case_name [list ::test_duty::total [::undac::duty::states $case_cell]] \
        -within {1.0 1e-12}
    set case_user {}
    set case_step 0.15
    foreach case_pin [dict get [::undac::cell::get $case_cell] inputs] {
        lappend case_user $case_pin $case_step
        set case_step [expr {$case_step + 0.17}]
    }
    test states_sum_unequal_$case_name \
        [list ::test_duty::total [::undac::duty::states $case_cell $case_user]] -within {1.0 1e-12}
    test probability_below_zero_$case_name \
        [list ::undac::duty::states $case_cell [list [dict get [::undac::cell::get $case_cell] clock] -0.1]] \
        -error "*probability of [dict get [::undac::cell::get $case_cell] clock] -0.1 is outside 0 to 1*"
    test probability_above_one_$case_name \
        [list ::undac::duty::states $case_cell [list [lindex [dict get [::undac::cell::get $case_cell] inputs] end] 1.1]] \
        -error "*probability of * 1.1 is outside 0 to 1*"
    test probability_unknown_pin_$case_name \
        [list ::undac::duty::states $case_cell {nokit_pin 0.5}] -error "*unknown pin 'nokit_pin'*"
}

# both asserted: the stored value of clear_preset_var1 (H)
test states_clear_and_preset {
    set states [::undac::duty::states sg13g2_sdfbbp_1 {RESET_B 0.5 SET_B 0.5}]
    list [dict exists $states {CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 SET_B=0 Q=1}] \
        [dict exists $states {CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 SET_B=0 Q=0}]
} {1 0}

# an open latch holds D, a closed one either value
test states_latch_open {
    set states [::undac::duty::states sg13g2_dlhq_1 {D 0.2 GATE 0.3}]
    list [dict exists $states {D=1 GATE=1 Q=0}] [format %.4f [dict get $states {D=1 GATE=1 Q=1}]] \
        [format %.4f [dict get $states {D=1 GATE=0 Q=0}]]
} {0 0.0600 0.1120}

# a description without the clock's probability
test probability_missing_clock {
    set saved $::undac::cell::cells
    set description [dict get $saved sg13g2_dfrbp_1]
    dict set ::undac::cell::cells sg13g2_dfrbp_1 probabilities {D 0.5 RESET_B 1.0}
    set code [catch {::undac::duty::states sg13g2_dfrbp_1} message]
    set ::undac::cell::cells $saved
    list $code $message
} {1 {undac: cell sg13g2_dfrbp_1: the description gives no probability for input CLK}}

# ------------------------------------------------------------------
# Moves of one state
# ------------------------------------------------------------------
# scan flop, SCE high: Q=1 is written through SCD, with one capture edge
test moves_scan_write {
    set element [::undac::duty::storage sg13g2_sdfbbp_1]
    ::undac::duty::moves sg13g2_sdfbbp_1 $element {CLK D RESET_B SCD SCE SET_B} \
        {CLK 1 D 1 RESET_B 1 SCD 0 SCE 1 SET_B 1} 1 0
} {{CLK 0} {D 1} {RESET_B 1} {SCD 0} {SCE 1} {SET_B 1} {SCD 1} {CLK 1} {CLK 1} {SCD 0} {CLK 1}}

# clock gate, CLK high: 0 needs both GATE and SCE low while the latch is open
test moves_gate_two_flips {
    set element [::undac::duty::storage sg13g2_slgcp_1]
    ::undac::duty::moves sg13g2_slgcp_1 $element {CLK GATE SCE} {CLK 1 GATE 1 SCE 1} 0 0
} {{CLK 1} {GATE 1} {SCE 1} {GATE 0} {SCE 0} {CLK 0} {CLK 1} {GATE 1} {SCE 1} {CLK 1}}

test moves_latch_forced {
    set element [::undac::duty::storage sg13g2_dllrq_1]
    ::undac::duty::moves sg13g2_dllrq_1 $element {D GATE_N RESET_B} {D 1 GATE_N 0 RESET_B 1} 1 1
} {{GATE_N 1} {D 1} {RESET_B 1} {GATE_N 0}}
