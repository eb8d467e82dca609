# ------------------------------------------------------------------
# test_gate.tcl : runs, criteria and Liberty of the clock gate
# ------------------------------------------------------------------
source [file join [file dirname [info script]] synthetic.tcl]

namespace eval ::test_gate {
    namespace import ::harness::test
    namespace import ::synthetic::*
    variable cell sg13g2_slgcp_1
    variable corner typ_1p20V_25C
    variable spice [file join [::undac::kit_root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    variable root [file join $::undac::root build test gate]
    variable description [::undac::cell::get $cell]
    file delete -force $root

    proc entry {key} {
        variable description
        return [::undac::characterise::arc_entry $description $key]
    }

    test element_gate {::undac::characterise::element $description} {kind gate clock CLK active 1 next GATE+SCE}
    test roles_level_missing {
        ::undac::characterise::roles [dict create cell $cell description $description] \
            {pin GATE related CLK type setup_rising side {}}
    } -error {*'GATE CLK setup_rising' gives no level of SCE*}
    test units_gate {
        lmap unit [::undac::characterise::units $description] {dict get $unit name}
    } {gating {GCLK CLK combinational} {GATE CLK setup_rising} {GATE CLK hold_rising} {SCE CLK setup_rising} {SCE CLK hold_rising} {CLK CLK min_pulse_width} passive leakage}

    # the statetable as the latch of the description gives it
    test statetable_text {
        join [lrange [::undac::liberty::statetable_lines $cell $description] 0 1] |
    } "    statetable (\"CLK GATE SCE\", \"int_GATE\") \{|      table : \"L L L : - : L,\\\n               L L H : - : H,\\\n               L H L : - : H,\\\n               L H H : - : H,\\\n               H - - : - : N\";"
    test statetable_enable_not_input {
        ::undac::liberty::statetable_lines nokit_gate [dict replace $description storage \
            {group latch enable !CK data_in GATE+SCE}]
    } -error {*the latch enable '!CK' is not an input of the statetable*}
}

# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------
namespace eval ::test_gate {
    variable session
    variable ramp
    variable context
    variable setup
    variable reference
    variable step
    variable edge
    variable far
    set session [::undac::characterise::open_context $cell $corner fresh $spice [file join $root run]]
    set ramp [::undac::characterise::ramp 0.0186]

    test gating_kind {::undac::characterise::gate_kind $session GATE SCE} latch_posedge_precontrol

    # GCLK over one run read directly, with the step of the criterion's
    # runs: its highest level and its level at the end, in volts
    proc gclk {context kind edge separation} {
        variable ramp
        variable step
        lassign [::undac::characterise::constraint_build $context $kind $edge $separation $ramp $ramp ""] \
            points loads stop - - - edges
        set values [::undac::characterise::run $context $points $loads $stop \
                        [::undac::characterise::window_step $step $edges $stop] [list \
            [list peak [format "max v(GCLK) from=0 to=%.6g" [expr {$stop - 10e-12}]]] \
            [list final [::undac::characterise::find_spec GCLK [expr {$stop - 10e-12}]]]]]
        return [list [dict get $values peak] [dict get $values final]]
    }

    # GATE falling before CLK rises: the gate must stay shut. Just past
    # the found setup it does, and 3 ps short of it the criterion fails.
    # Stepping down from the found value in 0.5 ps steps, the first
    # separation that fails shows, in a direct run, the runt that the
    # latch cuts: GCLK above the 10% margin but below the 90% one, and
    # low at the end.
    set context [::undac::characterise::with_roles $session [entry {GATE CLK setup_rising}]]
    lassign [::undac::characterise::constraint_reference $context setup rise $ramp $ramp] reference step
    set setup [::undac::characterise::constraint_point $context setup fall 0.0186 0.0186 ""]
    test setup_fall_inside {
        ::undac::characterise::constraint_pass $context setup fall $ramp $ramp $step "" "" \
            [expr {($setup + 0.001) * 1e-9}]
    } 1
    test setup_fall_outside {
        ::undac::characterise::constraint_pass $context setup fall $ramp $ramp $step "" "" \
            [expr {($setup - 0.003) * 1e-9}]
    } 0
    variable runt ""
    for {set count 1} {$count <= 8 && $runt eq ""} {incr count} {
        set separation [expr {($setup - 0.0005 * $count) * 1e-9}]
        if {![::undac::characterise::constraint_pass $context setup fall $ramp $ramp $step "" "" $separation]} {
            set runt [gclk $context setup fall $separation]
        }
    }
    test runt_seen {
        lassign $runt peak final
        expr {$peak > 0.12 && $peak < 1.08 && $final < 0.12}
    } -true
    test quiet_far {lindex [gclk $context setup fall 1e-9] 0} -within {0.0 0.12}

    # GATE rising before CLK: the full pulse, with at most 10% push-out
    set setup [::undac::characterise::constraint_point $context setup rise 0.0186 0.0186 ""]
    lassign [::undac::characterise::constraint_reference $context setup rise $ramp $ramp] reference step - edge
    set tail [expr {$::undac::characterise::delay_share * $reference + $edge}]
    test setup_rise_inside {
        ::undac::characterise::constraint_pass $context setup rise $ramp $ramp $step $reference $tail \
            [expr {($setup + 0.001) * 1e-9}]
    } 1
    test setup_rise_outside {
        ::undac::characterise::constraint_pass $context setup rise $ramp $ramp $step $reference $tail \
            [expr {($setup - 0.003) * 1e-9}]
    } 0
    test pulse_full_far {expr {[lindex [gclk $context setup rise 1e-9] 0] > 1.08}} -true

    # a CLK pulse far too narrow for the full swing fails; a wide one
    # passes
    set context [::undac::characterise::with_roles $session [entry {CLK CLK min_pulse_width}]]
    test pulse_narrow {
        ::undac::characterise::pulse_pass $context CLK 1 0 $ramp {1e-12 1e-12} "" "" 20e-12
    } 0
    test pulse_wide {
        ::undac::characterise::pulse_pass $context CLK 1 0 $ramp {1e-12 1e-12} "" "" 500e-12
    } 1
    ::undac::spice::close_session [dict get $session id]
}

# ------------------------------------------------------------------
# The written cell, read back by OpenSTA and Yosys
# ------------------------------------------------------------------
namespace eval ::test_gate {
    variable path [file join $root out gate.lib]
    save $root $cell $corner fresh [described $cell $corner fresh {clock_gating_integrated_cell latch_posedge_precontrol}]
    ::undac::liberty::write $corner fresh [list $cell] $root $path "test run"
    set handle [open $path r]
    variable text [read $handle]
    close $handle
    test gating_attribute {regexp {clock_gating_integrated_cell : "latch_posedge_precontrol";} $text} -true
    test out_pin {regexp {pin \(GCLK\) \{\s*direction : output;\s*clock_gate_out_pin : true;\s*state_function : "CLK \* int_GATE";} $text} -true
    test enable_pin {regexp {pin \(GATE\) \{\s*direction : input;\s*clock_gate_enable_pin : true;} $text} -true
    test test_pin {regexp {pin \(SCE\) \{\s*direction : input;\s*clock_gate_test_pin : true;} $text} -true
    test clock_pin {regexp {pin \(CLK\) \{\s*direction : input;\s*clock : true;\s*clock_gate_clock_pin : true;} $text} -true
    test internal_pin {regexp {pin \(int_GATE\) \{\s*direction : internal;\s*internal_node : "int_GATE";} $text} -true
    test no_gating_read {
        save $root $cell $corner fresh [described $cell $corner fresh {}]
        ::undac::liberty::write $corner fresh [list $cell] $root [file join $root out none.lib] "test run"
    } -error {*results of sg13g2_slgcp_1 hold no clock_gating_integrated_cell read from its runs*}

    # OpenSTA and Yosys read it without a warning
    test read_back {read_back $path $root} {1 0 0}
}
