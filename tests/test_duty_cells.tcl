# ------------------------------------------------------------------
# test_duty_cells.tcl : hand duties of every described cell
# ------------------------------------------------------------------
namespace eval ::test_duty_cells {
    variable corner typ_1p20V_25C
    variable folder [file join $::undac::root build test duty_cells]

    proc cell_duty {cell device probabilities} {
        variable corner
        variable folder
        return [dict get [::undac::duty::pmos_duty $cell $corner [file join $folder $cell] \
                              $probabilities] $device]
    }
}

# data pMOS XP1 (Db D VDD) is stressed while D is low
test duty_hand_dfrbp_2 {::test_duty_cells::cell_duty sg13g2_dfrbp_2 XP1 {D 0.2}} -within {0.8 1e-9}

# Q driver XP16 is stressed while Q is high: P(D) P(RESET_B) = 0.2 * 0.9
test duty_hand_dfrbp_2_output {
    ::test_duty_cells::cell_duty sg13g2_dfrbp_2 XP16 {D 0.2 RESET_B 0.9}
} -within {0.18 1e-9}

# Q driver XP23 is stressed while Q is high: 0.25*0.8 + 0.75*0.2 = 0.35
test duty_hand_sdfbbp_1 {
    ::test_duty_cells::cell_duty sg13g2_sdfbbp_1 XP23 {SCE 0.25 SCD 0.8 D 0.2}
} -within {0.35 1e-9}

# scan data pMOS XP4 (net2 SCD VDD) is stressed while SCD is low
test duty_hand_sdfbbp_1_scan {
    ::test_duty_cells::cell_duty sg13g2_sdfbbp_1 XP4 {SCE 0.25 SCD 0.8 D 0.2}
} -within {0.2 1e-9}

# Q driver XP8 is stressed while Q is high, which is P(D) open or closed
test duty_hand_dlhq_1 {::test_duty_cells::cell_duty sg13g2_dlhq_1 XP8 {D 0.2 GATE 0.3}} -within {0.2 1e-9}

# clear pMOS XP8 (gate RESET_B) and Q driver XP9: 0.9 * 0.2
test duty_hand_dllrq_1 {
    set probabilities {D 0.2 GATE_N 0.5 RESET_B 0.9}
    list [format %.9f [::test_duty_cells::cell_duty sg13g2_dllrq_1 XP8 $probabilities]] \
        [format %.9f [::test_duty_cells::cell_duty sg13g2_dllrq_1 XP9 $probabilities]]
} {0.100000000 0.180000000}

# GCLK driver XP10 is stressed while GCLK is high: 0.5 * (1 - 0.8*0.9)
test duty_hand_slgcp_1 {
    ::test_duty_cells::cell_duty sg13g2_slgcp_1 XP10 {CLK 0.5 GATE 0.2 SCE 0.1}
} -within {0.14 1e-9}

# two unequal probabilities in both orders: D drives XP2 (Db D VDD), GATE
# drives XP0 (GATE_B GATE VDD)
test duty_unequal_data_first {
    set duties [::undac::duty::pmos_duty sg13g2_dlhq_1 $::test_duty_cells::corner \
                    [file join $::test_duty_cells::folder sg13g2_dlhq_1] {D 0.2 GATE 0.7}]
    format "%.4f %.4f" [dict get $duties XP2] [dict get $duties XP0]
} {0.8000 0.3000}

test duty_unequal_data_second {
    set duties [::undac::duty::pmos_duty sg13g2_dlhq_1 $::test_duty_cells::corner \
                    [file join $::test_duty_cells::folder sg13g2_dlhq_1] {D 0.7 GATE 0.2}]
    format "%.4f %.4f" [dict get $duties XP2] [dict get $duties XP0]
} {0.3000 0.8000}

# In the clock gate's input NOR, XP3 (gate GATE) sits below XP2 (gate SCE).
# With SCE high its source node is pulled down through it, so it is
# stressed only while both are low: 0.8 * 0.3 in both orders.
test duty_stack_clock_gate {
    set first [::undac::duty::pmos_duty sg13g2_slgcp_1 $::test_duty_cells::corner \
                   [file join $::test_duty_cells::folder sg13g2_slgcp_1] {GATE 0.2 SCE 0.7}]
    set second [::undac::duty::pmos_duty sg13g2_slgcp_1 $::test_duty_cells::corner \
                    [file join $::test_duty_cells::folder sg13g2_slgcp_1] {GATE 0.7 SCE 0.2}]
    format "%.4f %.4f %.4f %.4f" [dict get $first XP3] [dict get $first XP2] \
        [dict get $second XP3] [dict get $second XP2]
} {0.2400 0.3000 0.2400 0.8000}
