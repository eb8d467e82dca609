# ------------------------------------------------------------------
# test_space.tcl : run folders whose path holds a space
# ------------------------------------------------------------------
namespace eval ::test_space {
    namespace import ::harness::test
    variable folder [file join $::undac::root build test "sp ace"]
    file delete -force $folder
    file mkdir $folder

    # aged netlist written into the folder and read back by a session
    set netlist [file join $folder "net list" sg13g2_dfrbp_1.sp]
    ::undac::netlist::write sg13g2_dfrbp_1 $netlist {XP1 0.05}
    set context [::undac::characterise::open_context sg13g2_dfrbp_1 typ_1p20V_25C aged10y $netlist \
                     [file join $folder session]]
    set arc [::undac::characterise::arc_entry [dict get $context description] {Q CLK rising_edge}]
    set point [::undac::characterise::clocked_point [::undac::characterise::with_roles $context $arc] Q 0.0966 0.0066]
    ::undac::spice::close_session [dict get $context id]
    test session_include_quoted {
        set handle [open [file join $folder session session.sp] r]
        set text [read $handle]
        close $handle
        regexp -line "^\\.include \"[string map {. \\.} $netlist]\"\$" $text
    } 1
    test session_runs {
        expr {[dict get $point cell_rise] > 0.05 && [dict get $point cell_rise] < 1.0}
    } 1

    # delvto bench, whose wrapper copy is included from the run folder
    set bench [dict create name minimum w 0.15 l 0.13 vds 0.05 delvto 0.01 gate 0.0]
    test bench_include_quoted {
        set table [::undac::bench::run [file join $folder bench] spaced typ_1p20V_25C [list $bench]]
        dict get [::undac::bench::read_thresholds $table] minimum vth_mv
    } -within {453 15}

    # state walk of the stress duty
    test duty_walk_runs {
        set duties [::undac::duty::pmos_duty sg13g2_dfrbp_1 typ_1p20V_25C [file join $folder duty]]
        dict get $duties XP1
    } -within {0.5 1e-9}
}
