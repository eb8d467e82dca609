# ------------------------------------------------------------------
# leakage.tcl : leakage in every static state
# ------------------------------------------------------------------
namespace eval ::undac::characterise {}

# ------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------

# Supply current (A, negative when drawn) of the static state that POINTS
# bring about, averaged over two windows late in a 500 ns run, because
# the trapezoidal rule rings around the nanoampere level step to step.
# The later window is returned; windows more than 5% apart are an error
# that names the state by STATE.
proc ::undac::characterise::settled_current {context points state} {
    set power [string tolower [dict get $context description power]]
    set measures [list \
        [list early [format "avg i(v%s) from=400e-9 to=450e-9" $power]] \
        [list late  [format "avg i(v%s) from=450e-9 to=500e-9" $power]]]
    set values [run $context $points {} 500.01e-9 2e-9 $measures]
    set early [dict get $values early]
    set late [dict get $values late]
    if {abs($late - $early) > 0.05 * abs($late) + 1e-12} {
        error "undac: [dict get $context cell] leakage has not settled ($state: $early A, then $late A)"
    }
    return $late
}

# Supply leakage (pW) in every static state of clock, data, reset and
# stored value, with the other inputs at their held levels. Each state's
# when condition names every input and output.
proc ::undac::characterise::leakage_states {context} {
    variable prep_ramp
    set roles [dict get $context roles]
    lassign [run_pins $context] clock data clear
    set flip [expr {[dict get $roles forced] ^ [dict get $roles invert]}]
    set vdd [dict get $context vdd]
    set outputs [dict get $context description outputs]

    set latch [expr {[dict get $roles kind] eq "latch"}]
    set results {}
    foreach clear_level [expr {$clear eq "" ? {1} : {0 1}}] {
        foreach clock_level {0 1} {
            foreach data_level {0 1} {
                foreach stored {0 1} {
                    # a clear holds 0, an open latch its data
                    if {(!$clear_level && $stored)
                        || ($latch && $clear_level && $clock_level && $stored != $data_level)} {
                        continue
                    }
                    set starts [dict create $clear 0 $data $stored $clock 0]
                    set edges [dict create $clear {} $data {} $clock {}]
                    if {$clear_level} {
                        dict set edges $clear [list [list 0.1e-9 $prep_ramp 1]]
                        dict set edges $clock [list [list 0.3e-9 $prep_ramp 1]]
                        if {!$clock_level} {
                            dict lappend edges $clock [list 0.6e-9 $prep_ramp 0]
                        }
                        dict set edges $data [list [list 0.9e-9 $prep_ramp $data_level]]
                    } else {
                        dict set starts $data $data_level
                        dict set starts $clock $clock_level
                    }
                    set late [settled_current $context [physical_points $context $starts $edges] \
                                  "clear $clear_level clock $clock_level data $data_level stored $stored"]
                    set levels [dict merge [dict get $roles held] [dict create \
                        $clock [expr {$clock_level ^ ![dict get $roles active]}] \
                        $data [expr {$data_level ^ $flip}] $clear $clear_level]]
                    set terms {}
                    foreach input [dict get $context description inputs] {
                        set high [dict get $levels $input]
                        lappend terms [expr {$high ? $input : "!$input"}]
                    }
                    set state [expr {$stored ^ [dict get $roles forced]}]
                    foreach output $outputs {
                        set high [expr {[follows_state $context $output] ? $state : !$state}]
                        lappend terms [expr {$high ? $output : "!$output"}]
                    }
                    lappend results [join $terms &] [expr {-$late * $vdd * 1e12}]
                }
            }
        }
    }
    return $results
}

# ------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------

# Leakage of every static state, with the other inputs at the levels of
# the cell's resting arc.
proc ::undac::characterise::leakage_unit {context} {
    set description [dict get $context description]
    set context [with_roles $context [resting_arc $description]]
    if {[dict get $context roles kind] eq "gate"} {
        return [list leakage {} [gate_leakage_states $context]]
    }
    return [list leakage {} [leakage_states $context]]
}
