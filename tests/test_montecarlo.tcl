# ------------------------------------------------------------------
# test_montecarlo.tcl : spread check by sampled decks
# ------------------------------------------------------------------
namespace eval ::test_montecarlo {
    namespace import ::harness::test
    variable cases [file join $::undac::root tests cases]
    variable folder [file join $::undac::root build test montecarlo]
    file delete -force $folder

    # Two made-up devices. Sample thresholds are built so that each figure
    # is known: the shift list {s1 s2 s3} has mean s2 when evenly spaced.
    proc row {name W L dvth sigma} {
        return [dict create name $name W $W L $L dvth $dvth sigma $sigma \
                    eta 1e-4 nmean 100.0 sigma_vth0 0.02]
    }

    # THRESHOLDS from per-device {fresh list} {shift list}, in mV
    proc samples {devices} {
        set thresholds [dict create]
        foreach {name fresh shift} $devices {
            set sample 0
            foreach before $fresh step $shift {
                incr sample
                dict set thresholds $sample fresh_$name vth_mv $before
                dict set thresholds $sample aged_$name vth_mv [expr {$before + $step}]
            }
        }
        return $thresholds
    }

    proc worst {rows devices} {
        lassign [::undac::montecarlo::figures $rows [samples $devices] 442.0] worst
        return [dict map {key value} $worst {
            list [format %.4f [lindex $value 0]] [lindex $value 1]
        }]
    }
}

namespace eval ::test_montecarlo {

# ------------------------------------------------------------------
# Statistics against hand values
# ------------------------------------------------------------------
test mean_hand      {::undac::montecarlo::mean {1 2 3 4}} 2.5
test deviation_hand {format %.6f [::undac::montecarlo::deviation {1 2 3 4}]} 1.290994
test deviation_one  {::undac::montecarlo::deviation {3}} -error {*standard deviation of 1 values*}
test mean_none      {::undac::montecarlo::mean {}} -error {*mean of no values*}

# Shifts {33 34 35} mV against a reported 34 mV and 2 mV: mean error 0,
# sample sigma 1, so 1 mV sigma error. Fresh {400 420 440}: sd 20 mV.
# (M8) worked out for W 0.42, L 0.13 at 442 mV: 0.1*442*sqrt(0.15/0.42) =
# 26.4146 mV; error (26.4146 - 20)/(26.4146/2) = 0.4857 SE.
test figures_hand {
    set rows [list [row XP1 0.42 0.13 0.034 0.002]]
    lassign [::undac::montecarlo::figures $rows [samples {XP1 {400 420 440} {33 34 35}}] 442.0] worst devices
    set device [lindex $devices 0]
    list [format %.4f [dict get $device mean_error_se]] [format %.4f [dict get $device sigma_error_mv]] \
        [format %.4f [dict get $device initial_sigma_mv]] [format %.4f [dict get $device fresh_sigma_error_se]]
} {0.0000 1.0000 26.4146 0.4857}

# mean 35 against 34 reported, sample sigma 1: error 1/(1/sqrt 3) = 1.7321 SE
test figures_mean_error_hand {
    set rows [list [row XP1 0.42 0.13 0.034 0.001]]
    lassign [::undac::montecarlo::figures $rows [samples {XP1 {400 420 440} {34 35 36}}] 442.0] worst devices
    format %.4f [dict get [lindex $devices 0] mean_error_se]
} 1.7321

# ------------------------------------------------------------------
# Worst device in both orders
# ------------------------------------------------------------------
# XP1 misses sigma by 1.5 mV, XP2 by 0.5 mV; XP2 has the larger mean
# error (1.7321 SE against 0) and the larger fresh error, since its (M8)
# sigma of 17.119 mV is missed by 7.119 mV (0.8317 SE).
test worst_first_order {
    worst [list [row XP1 0.42 0.13 0.034 0.0025] [row XP2 1.0 0.13 0.034 0.0005]] \
        {XP1 {400 420 440} {33 34 35} XP2 {400 410 420} {34 35 36}}
} {sigma_error_mv {1.5000 XP1} mean_error_se {1.7321 XP2} fresh_sigma_error_se {0.8317 XP2}}

test worst_second_order {
    worst [list [row XP2 1.0 0.13 0.034 0.0005] [row XP1 0.42 0.13 0.034 0.0025]] \
        {XP2 {400 410 420} {34 35 36} XP1 {400 420 440} {33 34 35}}
} {sigma_error_mv {1.5000 XP1} mean_error_se {1.7321 XP2} fresh_sigma_error_se {0.8317 XP2}}

# ------------------------------------------------------------------
# Missing and degenerate input
# ------------------------------------------------------------------
test figures_missing_bench {
    set thresholds [samples {XP1 {400 420 440} {33 34 35}}]
    dict unset thresholds 2 aged_XP1
    ::undac::montecarlo::figures [list [row XP1 0.42 0.13 0.034 0.001]] $thresholds 442.0
} -error {*sample 2 has no threshold of aged_XP1*}

test figures_one_sample {
    ::undac::montecarlo::figures [list [row XP1 0.42 0.13 0.034 0.001]] [samples {XP1 {400} {34}}] 442.0
} -error {*1 samples give no spread*}

test figures_no_vth0 {
    ::undac::montecarlo::figures [list [row XP1 0.42 0.13 0.034 0.001]] [samples {XP1 {400 420} {34 34}}] 0
} -error {*Vth0_min '0' mV*}

test figures_constant_shift_off {
    ::undac::montecarlo::figures [list [row XP1 0.42 0.13 0.034 0.0]] [samples {XP1 {400 420} {30 30}}] 442.0
} -error {*XP1 shifts by exactly 30.000000 mV in every sample, against 34.000000 mV*}

test figures_constant_shift_exact {
    set rows [list [row XP1 0.42 0.13 0.0 0.0]]
    lassign [::undac::montecarlo::figures $rows [samples {XP1 {400 420} {0 0}}] 442.0] worst devices
    dict get [lindex $devices 0] mean_error_se
} 0.0

# ------------------------------------------------------------------
# Draws and benches
# ------------------------------------------------------------------
test draw_repeatable {
    set rows [list [row XP1 0.42 0.13 0.034 0.002] [row XP2 1.0 0.13 0.034 0.001]]
    expr {[::undac::montecarlo::draw $rows 7] eq [::undac::montecarlo::draw $rows 7]
          && [::undac::montecarlo::draw $rows 7] ne [::undac::montecarlo::draw $rows 8]}
} -true

test draw_no_traps {
    set rows [list [dict replace [row XP1 0.42 0.13 0.0 0.0] nmean 0.0]]
    lindex [dict get [::undac::montecarlo::draw $rows 3] XP1] 1
} 0

test draw_count_spread {
    set rows [list [dict replace [row XP1 0.42 0.13 0.0 0.0] nmean 400.0]]
    set counts {}
    for {set sample 1} {$sample <= 400} {incr sample} {
        lappend counts [lindex [dict get [::undac::montecarlo::draw $rows $sample] XP1] 1]
    }
    # Poisson: sd sqrt(400) = 20, standard error of the sd about 0.7
    ::undac::montecarlo::deviation $counts
} -within {20.0 2.5}

test benches_hand {
    set rows [list [row XP1 0.42 0.13 0.034 0.002]]
    set benches [::undac::montecarlo::benches $rows {XP1 {0.01 250}}]
    list [dict get [lindex $benches 0] name] [dict get [lindex $benches 0] gate] \
        [dict get [lindex $benches 1] name] [format %.6f [dict get [lindex $benches 1] gate]]
} {fresh_XP1 0.01 aged_XP1 0.035000}

# ------------------------------------------------------------------
# Netlist under check
# ------------------------------------------------------------------
test netlist_shifts_match {
    set rows [list [row XP1 0.42 0.13 0.034 0.002] [row XP16 1.12 0.13 0.0789 0.001] [row XP0 0.42 0.13 0.0 0.0]]
    ::undac::montecarlo::check_netlist sg13g2_dfrbp_1 [file join $cases aged_include.sp] $rows
} 3

test netlist_shift_differs {
    set rows [list [row XP1 0.42 0.13 0.035 0.002] [row XP16 1.12 0.13 0.0789 0.001]]
    ::undac::montecarlo::check_netlist sg13g2_dfrbp_1 [file join $cases aged_include.sp] $rows
} -error {*XP1 carries 34.000000 mV, the model reports 35.000000 mV*}

test netlist_extra_source {
    set rows [list [row XP1 0.42 0.13 0.034 0.002]]
    ::undac::montecarlo::check_netlist sg13g2_dfrbp_1 [file join $cases aged_include.sp] $rows
} -error {*sources on XP16, which are no pMOS rows*}

test netlist_missing {
    ::undac::montecarlo::check_netlist sg13g2_dfrbp_1 [file join $cases nokit_missing.sp] {}
} -error {*nokit_missing.sp*}

test netlist_cell_absent {
    ::undac::montecarlo::check_netlist nokit_dff [file join $cases aged_include.sp] {}
} -error {*subckt nokit_dff not found*}

# ------------------------------------------------------------------
# View names
# ------------------------------------------------------------------
test view_fresh   {::undac::flow::parse_view typ_1p20V_25C} {typ_1p20V_25C fresh}
test view_aged    {::undac::flow::parse_view slow_1p08V_125C_aged10y} {slow_1p08V_125C aged10y}
test view_unknown {::undac::flow::parse_view nokit_corner_aged10y} -error {*'nokit_corner_aged10y' is no corner*}
test view_label   {::undac::flow::parse_view typ_1p20V_25C_aged} -error {*'typ_1p20V_25C_aged' is no corner*}

# ------------------------------------------------------------------
# Short run through ngspice
# ------------------------------------------------------------------
# Three samples exercise the decks and the table reader; the 100-sample
# figures come from the sign-off bench.
test short_run {
    set root [file join $folder root]
    lassign [::undac::flow::write_netlist sg13g2_dfrbp_1 typ_1p20V_25C aged10y $root] netlist
    set saved $::undac::montecarlo::samples
    set ::undac::montecarlo::samples 3
    set code [catch {::undac::montecarlo::run sg13g2_dfrbp_1 typ_1p20V_25C aged10y \
                         [file join $folder run] $netlist} result]
    set ::undac::montecarlo::samples $saved
    if {$code} {
        error $result
    }
    # a gate source adds exactly, so a duty-0 device shifts by nothing
    set devices [dict get $result devices]
    set XP0 [lsearch -inline -index 1 $devices XP0]
    list [llength $devices] [dict get $XP0 sample_mean_mv] [expr {[dict get $result vth0_min_mv] > 400.0}]
} {17 0.0 1}

}
