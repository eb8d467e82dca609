# ------------------------------------------------------------------
# test_bench.tcl : constant-current threshold bench
# ------------------------------------------------------------------
namespace eval ::test_bench {
    namespace import ::harness::test
    variable cases  [file join $::undac::root tests cases]
    variable folder [file join $::undac::root build test bench]
    file delete -force $folder

    proc bench {args} {
        return [dict merge {name one w 0.42 l 0.13 vds 0.05} $args]
    }
}

namespace eval ::test_bench {

# ------------------------------------------------------------------
# Bench list
# ------------------------------------------------------------------
test check_defaults {
    set checked [lindex [::undac::bench::check [list [bench]]] 0]
    list [dict get $checked gate] [dict get $checked delvto]
} -result {0.0 0.0}

foreach {case_name case_list case_error} [list \
    empty        {}                                              "*bench list is empty*" \
    repeated     [list [bench] [bench w 1.12]]                   "*bench one is given twice*" \
    W_below      [list [bench w 0.149]]                          "*bench one: W 0.149 um*" \
    L_below      [list [bench l 0.129]]                          "*bench one: L 0.129 um*" \
    gate_delvto  [list [bench gate 0.01 delvto 0.01]]            "*bench one has both a gate source and delvto*" \
    no_vds       [list {name one w 0.42 l 0.13}]                 "*lacks vds*" \
    no_name      [list {w 0.42 l 0.13 vds 0.05}]                 "*lacks name*" \
    vds_zero     [list [bench vds 0]]                            "*bench one: Vds 0 V*" \
    gate_word    [list [bench gate high]]                        "*gate of bench one 'high'*" \
] {
    test check_rejects_$case_name [list ::undac::bench::check $case_list] -error $case_error
}

test deck_text_checks_benches {
    ::undac::bench::deck_text probe typ_1p20V_25C [list [bench w 0.149]]
} -error "*bench one: W 0.149 um*"

# ------------------------------------------------------------------
# Wrapper copy
# ------------------------------------------------------------------
test wrapper_without_constant {
    ::undac::bench::write_wrapper $folder [file join $cases wrapper_no_delvto.lib]
} -error "*wrapper_no_delvto.lib has 2 PSP instances and 0 delvto=0 lines*"

test wrapper_partial_constant {
    ::undac::bench::write_wrapper $folder [file join $cases wrapper_partial_delvto.lib]
} -error "*wrapper_partial_delvto.lib has 2 PSP instances and 1 delvto=0 lines*"

test wrapper_source_missing {
    ::undac::bench::write_wrapper $folder [file join $cases no_such_wrapper.lib]
} -error "*no_such_wrapper.lib not found*"

# One delvto bench makes the copy in its run folder, which git ignores.
namespace eval copy {
    variable table [::undac::bench::run $::test_bench::folder copy typ_1p20V_25C \
                        [list [::test_bench::bench delvto 0.01]]]
    variable path [file join $::test_bench::folder $::undac::bench::wrapper_copy.lib]
}

test wrapper_copy_in_run_folder {
    list [file isfile $copy::path] [file dirname $copy::path] \
        [catch {exec git -C $::undac::root check-ignore -q $copy::path}]
} -result [list 1 [file normalize $folder] 0]

test wrapper_copy_passes_delvto {
    set text [::undac::kit::read_text $copy::path copy]
    list [regexp -all -line {^\s*\+\s*delvto=delvto\s*$} $text] \
        [regexp -all -line {^\s*\+\s*delvto\s*=\s*0\s*$} $text]
} -result {6 0}

# A copy is a file holding the kit wrapper's parameter line or a subckt
# of the copy's name. Untracked files count, ignored ones (build/) do not.
test repository_holds_no_wrapper_copy {
    set kit [::undac::kit::read_text [::undac::kit::model_path sg13g2_moslv_mod.lib] "pMOS model"]
    regexp -line "^\\.subckt\\s+$::undac::bench::wrapper\\s.*\\n(\\+.*)\$" $kit -> parameter_line
    set files [split [exec git -C $::undac::root ls-files --cached --others --exclude-standard] \n]
    set copies {}
    foreach name $files {
        set path [file join $::undac::root $name]
        if {![file isfile $path]} {
            continue
        }
        set text [::undac::kit::read_text $path repository]
        if {[string first [string trim $parameter_line] $text] >= 0
            || [regexp -nocase -line "^\\s*\\.subckt\\s+$::undac::bench::wrapper_copy\\M" $text]} {
            lappend copies $name
        }
    }
    list [expr {[llength $files] > 50}] [expr {[string length [string trim $parameter_line]] > 20}] $copies
} -result {1 1 {}}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
test delvto_bench_measured {
    set table [::undac::bench::read_thresholds $copy::table]
    list [dict keys $table] [dict get $table one delvto_mv] \
        [expr {[dict get $table one vth_mv] > 300 && [dict get $table one vth_mv] < 700}]
} -result {one 10.000000 1}

test threshold_never_crossed {
    ::undac::bench::run $folder never typ_1p20V_25C \
        [list [bench] [bench name off gate 2.0]]
} -error "*never.sp: bench off (*A) did not cross its threshold current*"

# ------------------------------------------------------------------
# Threshold tables
# ------------------------------------------------------------------
foreach {case_name case_file case_error} {
    not_numeric   bench_not_numeric.txt   "*bench_not_numeric.txt line 4: vth_mv of large is 'low'*"
    wrong_columns bench_wrong_columns.txt "*bench_wrong_columns.txt line 2: columns*"
    field_count   bench_field_count.txt   "*bench_field_count.txt line 4: 6 fields, expected 7*"
    missing_file  no_such_table.txt       "*no_such_table.txt not found*"
} {
    test table_rejects_$case_name [list ::undac::bench::read_thresholds [file join $cases $case_file]] \
        -error $case_error
}

}
