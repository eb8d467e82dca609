# ------------------------------------------------------------------
# test_cell.tcl : cell descriptions against the kit
# ------------------------------------------------------------------
namespace eval ::test_cell {
    namespace import ::harness::test

    # a description laid over a known one, then the known one restored
    proc confirm_with {name changes} {
        set saved $::undac::cell::cells
        set description [dict merge [::undac::cell::get sg13g2_dfrbp_1] $changes]
        dict set ::undac::cell::cells $name $description
        set code [catch {::undac::cell::confirm $name} message]
        set ::undac::cell::cells $saved
        return -code $code $message
    }

    test every_cell_described {
        ::undac::cell::names
    } {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_slgcp_1}

    test every_cell_in_kit {
        lmap name [::undac::cell::names] {::undac::cell::get $name; ::undac::cell::confirm $name}
    } {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_slgcp_1}

    test unknown_cell {::undac::cell::get nokit_dff} -error {*no cell description for 'nokit_dff'*}
    test not_in_netlist {confirm_with nokit_dff {}} -error {*nokit_dff names no cell of the kit netlist*}
    test ports_differ {
        confirm_with sg13g2_dfrbp_1 {ports {Q Q_N D CLK RESET_B VDD VSS}}
    } -error {*gives ports 'Q Q_N D CLK RESET_B VDD VSS', the kit netlist 'Q Q_N CLK D RESET_B VDD VSS'*}
}

# The described arcs of every cell that has them equal the kit's, when
# included, unless a difference is listed with its reason.
namespace eval ::test_cell {
    foreach name [::undac::cell::names] {
        set listed [dict get [::undac::cell::get $name] kit_differences]
        # a withheld arc is a listed difference of the written cell
        set description [::undac::cell::get $name]
        if {[dict exists $description withheld]} {
            foreach kit_arc [::undac::kit::liberty_arcs $name typ_1p20V_25C] {
                set key [lrange $kit_arc 0 2]
                if {[lindex $kit_arc 4] ne ""} {
                    lappend key [lindex $kit_arc 4]
                }
                if {[::undac::liberty::withheld $description $key]} {
                    dict set listed $kit_arc [dict get $description withheld $key]
                }
            }
        }
        if {[llength [dict get [::undac::cell::get $name] arcs]] == 0} {
            continue
        }
        test arc_keys_$name {
            set described [::undac::liberty::arcs $name]
            set kit [::undac::kit::liberty_arcs $name typ_1p20V_25C]
            set unlisted {}
            foreach arc [concat $kit $described] {
                if {($arc ni $kit || $arc ni $described) && ![dict exists $listed $arc]} {
                    lappend unlisted $arc
                }
            }
            set unlisted
        } {}
    }
}

# the typical library's sign-off names exactly the cells that have arcs
namespace eval ::test_cell {
    test library_signoff_cells {
        set handle [open [file join $::undac::root signoff undac_typ_1p20V_25C.toml] r]
        set text [read $handle]
        close $handle
        if {![regexp -line {^cells\s*=\s*\[(.*)\]\s*$} $text -> listed]} {
            error "no cells line in signoff/undac_typ_1p20V_25C.toml"
        }
        expr {[lsort [string map {\" "" , " "} $listed]] eq [lsort [::undac::cell::characterised]]}
    } 1
    test characterised_cells {::undac::cell::characterised} {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_slgcp_1}
}
