# ------------------------------------------------------------------
# test_study.tcl : drain-current study of the shift mechanism
# ------------------------------------------------------------------
namespace eval ::test_study {
    namespace import ::harness::test
    variable cases  [file join $::undac::root tests cases]
    variable folder [file join $::undac::root build test study]
    variable small  [::undac::study::plan {{0.42 0.13}} 0.05]
    file delete -force $folder

    # gate-series rows with the given errors, in mV
    proc gate_rows {args} {
        set rows {}
        set number 0
        foreach error $args {
            incr number
            if {[catch {expr {10 + $error}} measured]} {
                set measured $error
            }
            lappend rows [dict create name p${number}_lin_gate10 w 0.42 l 0.13 vds 0.05 \
                              variant gate applied_mv 10 measured_mv $measured error_mv $error]
        }
        return $rows
    }

    proc measured {rows name} {
        foreach row $rows {
            if {[dict get $row name] eq $name} {
                return [format %.4f [dict get $row measured_mv]]
            }
        }
        error "no row $name"
    }

    proc script {args} {
        set code [catch {exec tclsh [file join $::undac::root scripts study.tcl] {*}$args} message]
        return [list $code $message]
    }
}

namespace eval ::test_study {

# ------------------------------------------------------------------
# Sizes and plan
# ------------------------------------------------------------------
test sizes_from_kit {
    ::undac::study::sizes
} -result {{0.42 0.13} {0.64 0.13} {0.84 0.13} {1 0.13} {1.12 0.13} {2.24 0.13}}

test sizes_unknown_cell {
    ::undac::study::sizes nokit_dff_1
} -error "*cell nokit_dff_1 not found*"

test plan_names {
    lmap row $small {dict get $row name}
} -result {p1_lin_none p1_lin_gate10 p1_lin_gate30 p1_lin_gate100 p1_lin_delvto10 p1_lin_delvto30 p1_lin_delvto100}

test plan_benches_in_volts {
    lmap bench [::undac::study::benches $small] {
        list [expr {[dict exists $bench gate] ? [dict get $bench gate] : "-"}] \
             [expr {[dict exists $bench delvto] ? [dict get $bench delvto] : "-"}]
    }
} -result {{- -} {0.01 -} {0.03 -} {0.1 -} {- 0.01} {- 0.03} {- 0.1}}

test plan_no_sizes {
    ::undac::study::plan {} 0.05
} -error "*no device size*"

# ------------------------------------------------------------------
# Measured shift against a hand calculation
# ------------------------------------------------------------------
# Unshifted 450.0 mV: gate 10 reads 460.0002 and gate 100 reads 549.999,
# delvto 30 reads 480.125.
namespace eval hand {
    variable rows [::undac::study::measure $::test_study::small \
                       [file join $::test_study::cases study_small.txt]]
}

test measured_gate10 {measured $hand::rows p1_lin_gate10} -result 10.0002
test measured_gate100 {measured $hand::rows p1_lin_gate100} -result 99.9990
test measured_delvto30 {measured $hand::rows p1_lin_delvto30} -result 30.1250

test measured_errors {
    lmap row $hand::rows {format %+.4f [dict get $row error_mv]}
} -result {+0.0002 +0.0000 -0.0010 +0.0400 +0.1250 +0.4300}

test measured_row_count {llength $hand::rows} -result 6

test measure_missing_row {
    ::undac::study::measure $small [file join $cases study_missing_row.txt]
} -error "*study_missing_row.txt has no row for bench p1_lin_delvto30*"

test measure_wrong_shift {
    ::undac::study::measure $small [file join $cases study_wrong_shift.txt]
} -error "*study_wrong_shift.txt gives bench p1_lin_gate30 gate_mv 20.000000, the study planned 30*"

test measure_garbled_table {
    ::undac::study::measure $small [file join $cases bench_not_numeric.txt]
} -error "*bench_not_numeric.txt line 4*"

test measure_missing_table {
    ::undac::study::measure $small [file join $cases no_such_table.txt]
} -error "*no_such_table.txt not found*"

# ------------------------------------------------------------------
# Gate-series check
# ------------------------------------------------------------------
test check_just_inside {
    dict get [::undac::study::check [gate_rows 0.0999]] error_mv
} -result 0.0999

test check_just_outside {
    ::undac::study::check [gate_rows 0.1001]
} -error "*more than 0.1 mV at 1 of 1 points, worst at W 0.42 um L 0.13 um, |Vds| 0.05 V, applied 10 mV*"

test check_just_outside_negative {
    ::undac::study::check [gate_rows -0.1001]
} -error "*more than 0.1 mV*error -0.1001 mV*"

test check_worst_second {
    dict get [::undac::study::check [gate_rows 0.02 -0.05]] name
} -result p2_lin_gate10

test check_worst_first {
    dict get [::undac::study::check [gate_rows -0.05 0.02]] name
} -result p1_lin_gate10

test check_miss_named_among_passes {
    ::undac::study::check [gate_rows 0.01 0.1001 0.02]
} -error "*at 1 of 3 points*error +0.1001 mV*"

test check_no_gate_rows {
    ::undac::study::check {}
} -error "*no gate rows*"

test check_error_not_numeric {
    ::undac::study::check [gate_rows NaN]
} -error "*error of bench p1_lin_gate10 'NaN'*"

test worst_delvto_both_orders {
    set rows [lrange $hand::rows 3 end]
    list [dict get [::undac::study::worst $rows delvto] name] \
         [dict get [::undac::study::worst [lreverse $rows] delvto] name]
} -result {p1_lin_delvto100 p1_lin_delvto100}

# ------------------------------------------------------------------
# Study at typ_1p20V_25C
# ------------------------------------------------------------------
namespace eval typical {
    variable result [::undac::study::run typ_1p20V_25C $::test_study::folder]
    variable rows [dict get $result rows]
}

test typical_one_deck {
    list [dict get $typical::result vds] [llength [glob -directory $folder *.sp]] [llength $typical::rows]
} -result {{0.05 1.20} 1 72}

test typical_gate_series_within_limit {
    dict get [::undac::study::check $typical::rows] error_mv
} -within {0.0 0.1}

test typical_every_size_checked {
    set checked {}
    foreach row $typical::rows {
        if {[dict get $row variant] eq "gate" && abs([dict get $row error_mv]) <= 0.1} {
            lappend checked [list [dict get $row w] [dict get $row l] [dict get $row vds] [dict get $row applied_mv]]
        }
    }
    llength [lsort -unique $checked]
} -result 36

test typical_delvto_same_sign {
    set signs {}
    foreach row $typical::rows {
        if {[dict get $row variant] eq "delvto"} {
            lappend signs [expr {[dict get $row measured_mv] > 0}]
        }
    }
    lsort -unique $signs
} -result 1

# ------------------------------------------------------------------
# Script options, rejected before any run folder is made
# ------------------------------------------------------------------
foreach {case_name case_args case_error} {
    unknown_option {-bogus 1}       "*unknown option '-bogus'*"
    unknown_corner {-corner nokit}  "*unknown corner 'nokit'*"
    missing_value  {-corner}        "*option -corner needs a value*"
    empty_value    {-out {}}        "*option -out has an empty value*"
} {
    test script_rejects_$case_name {
        set root [file join $folder options]
        lassign [script -root $root {*}$case_args] code message
        list $code [string match $case_error $message] [file exists $root]
    } -result {1 1 0}
}

}
