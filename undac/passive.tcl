# ------------------------------------------------------------------
# passive.tcl : pin capacitance and passive energy
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Pin capacitance and passive energy
# ------------------------------------------------------------------

# PIN rises and falls once with the table ramp while the other inputs hold
# a state that leaves the outputs still. Returns rise and fall energy (pJ)
# and the charge taken by the pin on each edge as capacitance (pF).
proc ::undac::characterise::passive_point {context pin slew} {
    variable prep_ramp
    lassign [run_pins $context] clock data clear
    set ramp [ramp $slew]
    set vdd [dict get $context vdd]

    set rise [expr {0.5e-9 + $ramp / 2.0}]
    set fall [expr {$rise + $ramp + 1.0e-9}]
    set stop [expr {$fall + $ramp / 2.0 + 1.0e-9}]
    set starts [dict create $clear 0 $data 0 $clock 0]
    set edges [dict create $clear {} $data {} $clock {}]
    if {$pin ne $clear} {
        dict set edges $clear [list [list 0.1e-9 $prep_ramp 1]]
    }
    # The pin itself starts low and rises first whatever its role; a held
    # asynchronous pin then starts asserted, on the state it forces. A
    # clock gate holds every other input low.
    if {[dict get $context roles kind] eq "gate"} {
        set starts [gate_passive_levels $context $pin]
        set edges [dict map {input level} $starts {list}]
    } else {
        lassign [physical $context $starts $edges] starts edges
    }
    set moves [list [list $rise $ramp 1] [list $fall $ramp 0]]
    if {[dict exists $edges $pin] && [llength [dict get $edges $pin]]} {
        # the enable of a latch without a clear keeps the edges that
        # store its first state, and must have closed low
        if {[lindex [dict get $edges $pin] end 2] != 0} {
            error "undac: [dict get $context cell] $pin is high after the start, and its passive run rises first"
        }
        dict lappend edges $pin {*}$moves
    } else {
        dict set starts $pin 0
        dict set edges $pin $moves
    }
    set points [stimulus $context $starts $edges]

    set rise_begin [expr {$rise - $ramp / 2.0}]
    set fall_begin [expr {$fall - $ramp / 2.0}]
    set power [string tolower [dict get $context description power]]
    set source v[string tolower $pin]
    set measures [list \
        [list charge_rise [charge_spec $context $rise_begin $fall_begin]] \
        [list charge_fall [charge_spec $context $fall_begin $stop]] \
        [list pin_rise [format "integ i(%s) from=%.6g to=%.6g" $source $rise_begin $fall_begin]] \
        [list pin_fall [format "integ i(%s) from=%.6g to=%.6g" $source $fall_begin $stop]] \
        [list current_static [format "find i(v%s) at=%.6g" $power [expr {$rise_begin - 1e-12}]]]]
    set step [max_step [list $ramp]]
    set values [run $context $points {} [expr {$stop + 10e-12}] $step $measures]

    set static [dict get $values current_static]
    set results [dict create]
    foreach edge {rise fall} duration [list [expr {$fall_begin - $rise_begin}] [expr {$stop - $fall_begin}]] {
        set energy [expr {-$vdd * ([dict get $values charge_$edge] - $static * $duration)}]
        dict set results ${edge}_power [expr {$energy * 1e12}]
        dict set results ${edge}_capacitance [expr {abs([dict get $values pin_$edge]) / $vdd * 1e12}]
    }
    return $results
}

# when condition of a passive run of PIN: the levels of the other inputs
# while it moves (clock low, the reset released, data low, held pins).
proc ::undac::characterise::passive_when {context pin} {
    set roles [dict get $context roles]
    if {[dict get $roles kind] eq "gate"} {
        return [join [lmap {input level} [gate_passive_levels $context $pin] {
            expr {$level ? $input : "!$input"}
        }] &]
    }
    set flip [expr {[dict get $roles forced] ^ [dict get $roles invert]}]
    set levels [dict merge [dict get $roles held] [dict create \
        [dict get $roles clock] [expr {![dict get $roles active]}] [dict get $roles reset] 1 \
        [dict get $roles data] $flip]]
    set terms {}
    foreach input [dict get $context description inputs] {
        if {$input eq $pin} {
            continue
        }
        lappend terms [expr {[dict get $levels $input] ? $input : "!$input"}]
    }
    return [join $terms &]
}

# ------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------

# Pin capacitance at the capacitance slew and passive energy at every
# slew of the grid, for each input pin.
proc ::undac::characterise::passive_unit {context} {
    variable slews
    variable capacitance_slew
    set description [dict get $context description]
    set capacitance [dict create]
    set passive [dict create]
    foreach pin [dict get $description inputs] {
        set rise_power {}
        set fall_power {}
        set pin_context [with_roles $context [passive_arc $description $pin]]
        foreach slew $slews {
            set point [passive_point $pin_context $pin $slew]
            lappend rise_power [dict get $point rise_power]
            lappend fall_power [dict get $point fall_power]
            if {$slew == $capacitance_slew} {
                dict set capacitance $pin [list \
                    rise [dict get $point rise_capacitance] fall [dict get $point fall_capacitance]]
            }
        }
        dict set passive $pin [list rise_power $rise_power fall_power $fall_power \
                                   when [passive_when $pin_context $pin]]
    }
    if {[dict size $capacitance] != [llength [dict get $description inputs]]} {
        error "undac: capacitance slew $capacitance_slew is not on the slew grid"
    }
    return [list capacitance {} $capacitance passive {} $passive]
}
