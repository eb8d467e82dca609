# ------------------------------------------------------------------
# test_flow.tcl : conditions and settings
# ------------------------------------------------------------------
namespace eval ::test_flow {
    namespace import ::harness::test
    set cell sg13g2_dfrbp_1

    test fresh_label {dict get [::undac::flow::condition $cell typ_1p20V_25C fresh] label} fresh
    test aged_mission {
        dict get [::undac::flow::condition $cell typ_1p20V_25C aged10y] mission
    } {years 10 vdd 1.20 temp 125.0}
    test view_fresh {::undac::flow::view typ_1p20V_25C fresh} typ_1p20V_25C
    test view_aged {::undac::flow::view typ_1p20V_25C aged10y} typ_1p20V_25C_aged10y

    # agedNy is stressed at the nominal supply of the corner's domain
    foreach {corner supply} {
        slow_1p08V_125C 1.20  typ_1p20V_25C 1.20  fast_1p32V_m40C 1.20
        slow_1p35V_125C 1.50  typ_1p50V_25C 1.50  fast_1p65V_m40C 1.50
    } {
        test domain_supply_$corner {
            dict get [::undac::flow::condition $cell $corner aged5y] mission vdd
        } $supply
    }
    test domain_tags {
        list [::undac::flow::domain_tag slow_1p08V_125C] [::undac::flow::domain_tag fast_1p65V_m40C]
    } {1p20V 1p50V}

    # labels
    foreach {case_name label pattern} {
        aged_zero       aged0y     {*condition aged0y has no stress time*}
        aged_zero_point aged0.0y   {*condition aged0.0y has no stress time*}
        upper_case      Aged10y    {*unknown condition 'Aged10y'*}
        spaced          {aged 1}   {*unknown condition 'aged 1'*}
        path            ../aged    {*unknown condition '../aged'*}
        too_long        abbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbb {*unknown condition 'ab*}
        own_no_years    hot        {*condition hot is no agedNy label, so its years must be set*}
        aged_zero_range aged0y     {*condition aged0y has no stress time; agedNy needs N greater than zero and at most 100 years*}
        aged_past_top   aged100.0001y {*condition aged100.0001y is 100.0001 years; agedNy needs N greater than zero and at most 100 years*}
        aged_million    aged1000000y  {*condition aged1000000y is 1000000 years; agedNy needs N greater than zero and at most 100 years*}
        aged_leading    aged010y   {*condition aged010y writes N with a leading zero; write aged10y*}
        aged_leading_point aged00.5y {*condition aged00.5y writes N with a leading zero; write aged0.5y*}
    } {
        test label_$case_name [list ::undac::flow::condition $cell typ_1p20V_25C $label] -error $pattern
    }
    test label_longest_accepted {::undac::flow::check_label a[string repeat b 31]} a[string repeat b 31]
    test label_top_years {
        dict get [::undac::flow::condition $cell typ_1p20V_25C aged100y] mission years
    } 100
    test label_small_years {
        dict get [::undac::flow::condition $cell typ_1p20V_25C aged0.5y] mission years
    } 0.5

    # a mission that differs from an agedNy label needs a label of its own
    ::undac::flow::set_mission {years 5}
    test mission_contradicts_label {
        ::undac::flow::condition $cell typ_1p20V_25C aged10y
    } -error {*condition aged10y is 10 years at 1.20 V and 125 C with the default probabilities, and the mission in force sets years 5*}
    test mission_agrees_with_label {
        dict get [::undac::flow::condition $cell typ_1p20V_25C aged5y] mission years
    } 5
    ::undac::flow::set_mission {years 10 vdd 1.32}
    test mission_corner_supply_refused {
        ::undac::flow::condition $cell fast_1p32V_m40C aged10y
    } -error {*condition aged10y is 10 years at 1.20 V*mission in force sets vdd 1.32*label of its own*}
    test mission_own_label {
        dict get [::undac::flow::condition $cell fast_1p32V_m40C hot_supply] mission
    } {vdd 1.32 temp 125.0 years 10}
    ::undac::flow::set_mission {years 10 temp 100}
    test mission_temp_refused {
        ::undac::flow::condition $cell typ_1p20V_25C aged10y
    } -error {*mission in force sets temp 100*}
    set ::undac::flow::mission ""
    test mission_hot {::undac::flow::set_mission {temp 125.1}} -error {*mission temp 125.1 C is outside*}
    test mission_cold {::undac::flow::set_mission {temp -40.1}} -error {*mission temp -40.1 C is outside*}
    test mission_edge {::undac::flow::set_mission {temp 125}} {temp 125}
    set ::undac::flow::mission ""
    test mission_key {::undac::flow::set_mission {hours 5}} -error {*unknown mission key 'hours'*}
    test mission_odd {::undac::flow::set_mission {years}} -error {*mission 'years' is not key value pairs*}
    test mission_years_zero {::undac::flow::set_mission {years 0}} -error {*mission years 0 must be greater than zero*}
    test mission_years_negative {::undac::flow::set_mission {years -1}} -error {*mission years -1 must be greater than zero*}
    test mission_years_word {::undac::flow::set_mission {years ten}} -error {*mission years 'ten' is not a number*}
    test mission_years_small {::undac::flow::set_mission {years 0.01}} {years 0.01}
    test mission_years_abc {::undac::flow::set_mission {years abc}} -error {*mission years 'abc' is not a number*}
    test mission_vdd_zero {::undac::flow::set_mission {vdd 0}} -error {*mission vdd 0 V is outside 1.08 to 1.65 V*}
    test mission_vdd_twelve {::undac::flow::set_mission {vdd 12}} -error {*mission vdd 12 V is outside 1.08 to 1.65 V*}
    test mission_vdd_low {::undac::flow::set_mission {vdd 1.079}} -error {*mission vdd 1.079 V is outside 1.08 to 1.65 V*}
    test mission_vdd_high {::undac::flow::set_mission {vdd 1.651}} -error {*mission vdd 1.651 V is outside 1.08 to 1.65 V*}
    test mission_vdd_word {::undac::flow::set_mission {vdd high}} -error {*mission vdd 'high' is not a number*}
    test mission_vdd_edges {
        list [::undac::flow::set_mission {vdd 1.08}] [::undac::flow::set_mission {vdd 1.65}]
    } {{vdd 1.08} {vdd 1.65}}
    test mission_cold_edge {::undac::flow::set_mission {temp -40}} {temp -40}

    # years above 0 and at most 100, decimal numbers only
    test mission_years_top {::undac::flow::set_mission {years 100}} {years 100}
    test mission_years_top_exponent {::undac::flow::set_mission {years 1e2}} {years 1e2}
    test mission_years_past_top {
        ::undac::flow::set_mission {years 100.0001}
    } -error {*mission years 100.0001 must be greater than zero and at most 100 years*}
    test mission_years_million {
        ::undac::flow::set_mission {years 1e6}
    } -error {*mission years 1e6 must be greater than zero and at most 100 years*}
    test mission_years_zero_range {
        ::undac::flow::set_mission {years 0}
    } -error {*mission years 0 must be greater than zero and at most 100 years*}
    test mission_years_hex {::undac::flow::set_mission {years 0x1}} -error {*mission years '0x1' is not a number*}
    test mission_vdd_hex {::undac::flow::set_mission {vdd 0x1}} -error {*mission vdd '0x1' is not a number*}
    test mission_temp_hex {::undac::flow::set_mission {temp 0x1}} -error {*mission temp '0x1' is not a number*}
    test mission_temp_octal {::undac::flow::set_mission {temp 010}} -error {*mission temp '010' is not a number*}
    test mission_kept_after_range {set ::undac::flow::mission} {years 1e2}
    set ::undac::flow::mission ""

    # a rejected mission leaves the one in force
    ::undac::flow::set_mission {years 10 vdd 1.2}
    catch {::undac::flow::set_mission {years 10 vdd 1.7}}
    test mission_kept_after_error {set ::undac::flow::mission} {years 10 vdd 1.2}
    set ::undac::flow::mission ""

    # probabilities go with an own label, and agedNy keeps the defaults
    ::undac::flow::set_probabilities $cell {D 0.2}
    ::undac::flow::set_mission {years 10}
    test probabilities_stored {
        dict get [::undac::flow::condition $cell typ_1p20V_25C d_low] probabilities D
    } 0.2
    test probabilities_refused_under_aged {
        ::undac::flow::condition $cell typ_1p20V_25C aged10y
    } -error {*condition aged10y is 10 years*and the probability of sg13g2_dfrbp_1 D is 0.2, not 0.5*label of their own*}
    ::undac::flow::set_probabilities $cell {D 0.5}
    test probabilities_default_value_accepted {
        dict get [::undac::flow::condition $cell typ_1p20V_25C aged10y] probabilities D
    } 0.5
    set ::undac::flow::mission ""
    set ::undac::flow::probabilities [dict create]
    test probability_range {::undac::flow::set_probabilities $cell {D 1.1}} -error {*outside 0 to 1*}

    test jobs_checked {::undac::flow::characterize {} {} {} build/none 0} -error {*-jobs '0'*}
    # every value is checked before anything is written or simulated
    set root [file join build test flow request]
    file delete -force $root
    foreach {case_name case_args case_error} {
        corner_late       {sg13g2_dfrbp_1 {typ_1p20V_25C nokit_corner} fresh}  "*unknown corner 'nokit_corner'*"
        cell_unknown      {{sg13g2_dfrbp_1 nokit_dff} typ_1p20V_25C fresh}     "*no cell description for 'nokit_dff'*"
        cell_not_plain    {{sg13g2_dfrbp_1 ../x} typ_1p20V_25C fresh}           "*cell name '../x' is not a plain cell name*"
        cells_empty       {{} typ_1p20V_25C fresh}                              "*-cells '' names nothing*"
        corners_empty     {sg13g2_dfrbp_1 {} fresh}                             "*-corners '' names nothing*"
        conditions_empty  {sg13g2_dfrbp_1 typ_1p20V_25C {}}                     "*-conditions '' names nothing*"
        conditions_twice  {sg13g2_dfrbp_1 typ_1p20V_25C {fresh fresh}}          "*-conditions 'fresh fresh' repeats fresh*"
        cells_twice       {{sg13g2_dfrbp_1 sg13g2_dfrbp_1} typ_1p20V_25C fresh} "*-cells*repeats sg13g2_dfrbp_1*"
        corners_twice     {sg13g2_dfrbp_1 {typ_1p20V_25C typ_1p20V_25C} fresh}  "*-corners*repeats typ_1p20V_25C*"
        condition_unknown {sg13g2_dfrbp_1 typ_1p20V_25C {fresh Aged}}           "*unknown condition 'Aged'*"
        condition_zero    {sg13g2_dfrbp_1 typ_1p20V_25C {fresh aged0y}}         "*condition aged0y has no stress time*"
        condition_million {sg13g2_dfrbp_1 typ_1p20V_25C {fresh aged1000000y}}   "*condition aged1000000y is 1000000 years; agedNy needs N greater than zero and at most 100 years*"
    } {
        test request_$case_name [list ::undac::flow::characterize {*}$case_args $root 1] -error $case_error
    }
    test request_cells_garbled {
        ::undac::flow::characterize "sg13g2_dfrbp_1 \{" typ_1p20V_25C fresh $root 1
    } -error {*-cells 'sg13g2_dfrbp_1 \{' is not a list*}
    test request_wrote_nothing {file exists $root} 0

    ::undac::flow::set_mission {years 5}
    test request_mission_label {
        ::undac::flow::characterize sg13g2_dfrbp_1 typ_1p20V_25C {fresh aged10y} $root 1
    } -error {*aged10y is 10 years at 1.20 V and 125 C*mission in force sets years 5*}
    set ::undac::flow::mission ""
    test request_mission_wrote_nothing {file exists $root} 0

    test request_root_is_file {
        file mkdir build/test/flow
        close [open build/test/flow/plain w]
        ::undac::flow::characterize sg13g2_dfrbp_1 typ_1p20V_25C fresh build/test/flow/plain 1
    } -error {*-root build/test/flow/plain is a file, not a folder*}

    # every described cell has arcs, so one is taken without them here
    test cell_without_arcs {
        set kept [::undac::cell::get sg13g2_slgcp_1]
        dict set ::undac::cell::cells sg13g2_slgcp_1 arcs {}
        set code [catch {::undac::flow::characterize sg13g2_slgcp_1 typ_1p20V_25C fresh build/test/none 1} message]
        dict set ::undac::cell::cells sg13g2_slgcp_1 $kept
        list $code [string match "*cell sg13g2_slgcp_1 has no arcs in its description*" $message]
    } {1 1}
    test cell_without_arcs_writes_nothing {file exists build/test/none} 0
}

# ------------------------------------------------------------------
# Condition bindings under a root
# ------------------------------------------------------------------
namespace eval ::test_flow {
    set root [file join $::undac::root build test flow bindings]
    file delete -force $root
    set saved [::undac::flow::parameters]

    test bind_first {
        ::undac::flow::bind [list $cell] typ_1p20V_25C {fresh aged10y} $root
        set binding [::undac::flow::binding $root typ_1p20V_25C aged10y]
        list [file exists [file join $root conditions 1p20V aged10y.tcl]] \
            [dict get $binding mission] [dict keys [dict get $binding probabilities]]
    } [list 1 {years 10 vdd 1.20 temp 125.0} $cell]
    test bind_fresh_unbound {file exists [file join $root conditions 1p20V fresh.tcl]} 0
    test bind_same_again {
        ::undac::flow::bind [list $cell sg13g2_dlhq_1] {typ_1p20V_25C slow_1p08V_125C} aged10y $root
        dict keys [dict get [::undac::flow::binding $root slow_1p08V_125C aged10y] probabilities]
    } [list $cell sg13g2_dlhq_1]

    # a second parameter set under one label and domain is refused, naming both
    ::undac::flow::set_parameters [dict replace $saved A 900]
    test bind_second_model_refused {
        ::undac::flow::bind [list $cell] fast_1p32V_m40C aged10y $root
    } -error {*condition aged10y of the 1.20 V domain under * is bound to mission 10 years at 1.200 V and 125.0 C, model A 800 um^-2, B 300 um^-2*this request gives sg13g2_dfrbp_1 mission 10 years at 1.200 V and 125.0 C, model A 900 um^-2, B 300 um^-2*label of its own*}
    test bind_other_domain_free {
        ::undac::flow::bind [list $cell] typ_1p50V_25C aged10y $root
        dict get [::undac::flow::binding $root typ_1p50V_25C aged10y] parameters A
    } 900
    ::undac::flow::set_parameters $saved
    test bind_refused_wrote_nothing {
        dict get [::undac::flow::binding $root typ_1p20V_25C aged10y] parameters A
    } 800

    # an own label: a second mission and second probabilities are refused
    ::undac::flow::set_mission {years 3 temp 100}
    ::undac::flow::set_probabilities $cell {D 0.9}
    test bind_own_label {
        ::undac::flow::bind [list $cell] typ_1p20V_25C warm3y $root
        dict get [::undac::flow::binding $root typ_1p20V_25C warm3y] probabilities $cell D
    } 0.9
    ::undac::flow::set_probabilities $cell {D 0.1}
    test bind_second_probabilities_refused {
        ::undac::flow::bind [list $cell] typ_1p20V_25C warm3y $root
    } -error {*warm3y*bound to*probabilities CLK 0.5 D 0.9 RESET_B 1.0*gives sg13g2_dfrbp_1*probabilities CLK 0.5 D 0.1 RESET_B 1.0*}
    ::undac::flow::set_probabilities $cell {D 0.9}
    ::undac::flow::set_mission {years 3 temp 90}
    test bind_second_mission_refused {
        ::undac::flow::bind [list $cell] typ_1p20V_25C warm3y $root
    } -error {*warm3y*bound to mission 3 years at 1.200 V and 100.0 C*gives*mission 3 years at 1.200 V and 90.0 C*}
    set ::undac::flow::mission ""
    set ::undac::flow::probabilities [dict create]

    # stored spec of a results file against the binding
    test bound_spec_passes {
        ::undac::flow::check_bound $cell typ_1p20V_25C aged10y $root \
            [::undac::flow::condition $cell typ_1p20V_25C aged10y] results
    } {}
    test bound_spec_other_model {
        set spec [::undac::flow::condition $cell typ_1p20V_25C aged10y]
        dict set spec parameters B 301
        ::undac::flow::check_bound $cell typ_1p20V_25C aged10y $root $spec results
    } -error {*results was made with*B 301 um^-2*but condition aged10y is bound to*B 300 um^-2*}
    test bound_cell_missing {
        ::undac::flow::check_bound sg13g2_slgcp_1 typ_1p20V_25C aged10y $root \
            [::undac::flow::condition sg13g2_slgcp_1 typ_1p20V_25C aged10y] results
    } -error {*results has no binding of condition aged10y for sg13g2_slgcp_1*}
    test bound_fresh_with_stress {
        ::undac::flow::check_bound $cell typ_1p20V_25C fresh $root {label fresh mission {years 1}} results
    } -error {*results was made with the settings*not those of fresh*}

    # a garbled binding is an error, never an empty one
    test binding_garbled {
        set path [file join $root conditions 1p20V garbled.tcl]
        set handle [open $path w]
        puts $handle "label garbled mission \{"
        close $handle
        ::undac::flow::binding $root typ_1p20V_25C garbled
    } -error {*condition binding *garbled.tcl is garbled*}

    # the bindings of a request are written only when every one agrees
    test bind_all_or_none {
        ::undac::flow::set_parameters [dict replace $saved A 900]
        set code [catch {::undac::flow::bind [list $cell] {typ_1p50V_25C typ_1p20V_25C} {aged20y aged10y} $root}]
        ::undac::flow::set_parameters $saved
        list $code [file exists [file join $root conditions 1p50V aged20y.tcl]]
    } {1 0}
}

# ------------------------------------------------------------------
# Shift bound, root and kit checks of a request
# ------------------------------------------------------------------
namespace eval ::test_flow {
    set saved [::undac::flow::parameters]
    set spec [::undac::flow::condition $cell typ_1p20V_25C aged10y]

    # B at which the DC-stress shift reaches the supply, from one unit of B
    ::undac::flow::set_parameters [dict merge $saved {A 0 B 1}]
    set unit [::undac::flow::check_shift_bound typ_1p20V_25C [::undac::flow::condition $cell typ_1p20V_25C aged10y]]
    set limit [expr {1.2 / $unit}]
    test shift_bound_below {
        ::undac::flow::set_parameters [dict merge $saved [list A 0 B [expr {0.99 * $limit}]]]
        ::undac::flow::check_shift_bound typ_1p20V_25C [::undac::flow::condition $cell typ_1p20V_25C aged10y]
    } -within {1.188 0.0001}
    test shift_bound_above {
        ::undac::flow::set_parameters [dict merge $saved [list A 0 B [expr {1.01 * $limit}]]]
        ::undac::flow::check_shift_bound typ_1p20V_25C [::undac::flow::condition $cell typ_1p20V_25C aged10y]
    } -error {*condition aged10y at typ_1p20V_25C: the model (A 0 um^-2, B * um^-2) gives a DC-stress shift of 1.212 V, not below the 1.20 V supply*}
    test shift_bound_request {
        ::undac::flow::set_parameters [dict merge $saved {A 1e4 B 1e4}]
        set folder [file join $::undac::root build test flow huge]
        file delete -force $folder
        set code [catch {::undac::flow::write_netlists [list $cell] typ_1p20V_25C aged10y $folder} message]
        list $code [string match "*DC-stress shift of*not below the 1.20 V supply*" $message] [file exists $folder]
    } {1 1 0}
    ::undac::flow::set_parameters $saved

    # the example model under ten years of DC stress at 1.2 V and 125 C
    # gives 78.9 mV, the design review's figure
    test shift_bound_example {
        ::undac::flow::check_shift_bound typ_1p20V_25C $spec
    } -within {0.0789 0.0001}

    # a root that cannot be made
    test root_under_file {
        file mkdir build/test/flow
        close [open build/test/flow/plain w]
        ::undac::flow::check_root build/test/flow/plain/sub
    } -error {*cannot make the folder build/test/flow/plain/sub for -root, because */build/test/flow/plain is a file, not a folder*}
    test root_make_fails {
        ::undac::flow::make_folder /proc/nokit_undac "-root"
    } -error {*cannot make the folder /proc/nokit_undac for -root: *}

    # kit root from PDK_ROOT
    proc with_pdk_root {value {script ::undac::kit_root}} {
        set kept [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "\0"}]
        if {$value eq "\0"} {
            unset -nocomplain ::env(PDK_ROOT)
        } else {
            set ::env(PDK_ROOT) $value
        }
        set code [catch {uplevel 1 $script} result]
        if {$kept eq "\0"} {
            unset -nocomplain ::env(PDK_ROOT)
        } else {
            set ::env(PDK_ROOT) $kept
        }
        return -code $code $result
    }
    test kit_root_empty {with_pdk_root ""} -error {*PDK_ROOT is set but empty*}
    test kit_root_blank {with_pdk_root "  "} -error {*PDK_ROOT is set but empty*}
    test kit_root_missing {with_pdk_root /nokit_root} -error {*kit ihp-sg13g2 is not found under PDK_ROOT /nokit_root*}
    test kit_root_unset {with_pdk_root "\0"} /opt/pdk/ihp-sg13g2

    # A kit fault reaches the user alone, not inside the message of a
    # cell description. The description is read afresh, because one read
    # before is kept.
    proc fresh_cell {cell} {
        set kept $::undac::cell::cells
        dict unset ::undac::cell::cells $cell
        try {
            ::undac::cell::get $cell
        } finally {
            set ::undac::cell::cells $kept
        }
    }
    set kitless [file join $::undac::root build test flow kitless]
    file delete -force $kitless
    file mkdir [file join $kitless ihp-sg13g2]
    test cell_root_empty {
        with_pdk_root "" {fresh_cell sg13g2_dlhq_1}
    } -error {undac: PDK_ROOT is set but empty; set it to the folder that holds ihp-sg13g2, or unset it for /opt/pdk}
    test cell_root_missing {
        with_pdk_root /nonexistent/nokit {fresh_cell sg13g2_dlhq_1}
    } -error {undac: kit ihp-sg13g2 is not found under PDK_ROOT /nonexistent/nokit (no folder /nonexistent/nokit/ihp-sg13g2)}
    test cell_kit_without_netlist {
        with_pdk_root $kitless {fresh_cell sg13g2_dlhq_1}
    } -error "undac: the kit netlist $kitless/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice is missing"
    test cell_kit_without_liberty {
        set spice [file join $kitless ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
        file mkdir [file dirname $spice]
        file link -symbolic $spice [::undac::kit::spice_path]
        try {
            with_pdk_root $kitless {fresh_cell sg13g2_dlhq_1}
        } finally {
            file delete $spice
        }
    } -error "undac: the kit Liberty $kitless/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib is missing"
    test cell_after_kit_fault {dict get [fresh_cell sg13g2_dlhq_1] name} sg13g2_dlhq_1
    test cell_kept_after_kit_fault {
        catch {with_pdk_root "" {::undac::cell::get sg13g2_dfrbp_1}}
        dict get [with_pdk_root "" {::undac::cell::get sg13g2_dfrbp_1}] name
    } sg13g2_dfrbp_1

    # the same through the commands in sta, which name themselves first;
    # none makes its -root
    set sta_folder [file join $::undac::root build test flow kit_sta]
    file delete -force $sta_folder
    file mkdir $sta_folder
    foreach {name root command} {
        netlist_root_empty   ""                 {write_aged_netlist -cells sg13g2_dlhq_1 -corners typ_1p20V_25C -conditions fresh}
        netlist_root_missing /nonexistent/nokit {write_aged_netlist -cells sg13g2_dlhq_1 -corners typ_1p20V_25C -conditions fresh}
        session_root_empty   ""                 {characterize_cells -cells sg13g2_dlhq_1 -corners typ_1p20V_25C -conditions fresh}
        session_root_missing /nonexistent/nokit {characterize_cells -cells sg13g2_dfrbp_1 -corners typ_1p20V_25C -conditions aged10y}
        duty_root_empty      ""                 {report_stress_duty -cell sg13g2_dlhq_1 -corner typ_1p20V_25C -condition aged10y}
        duty_root_missing    /nonexistent/nokit {report_stress_duty -cell sg13g2_dlhq_1 -corner typ_1p20V_25C -condition aged10y}
    } {
        set cause [expr {$root eq "" ? "PDK_ROOT is set but empty; set it to the folder that holds ihp-sg13g2"
                                     : "kit ihp-sg13g2 is not found under PDK_ROOT $root"}]
        test sta_$name {
            set text "lappend auto_path [list $::undac::root]\npackage require undac\n$command"
            if {[lindex $command 0] ne "report_stress_duty"} {
                append text " -root [list [file join $sta_folder $name]]"
            }
            lassign [with_pdk_root $root {::harness::run_sta $sta_folder $name $text}] status output
            list $status [string match "Error: $name.tcl, 3 Undac 91*: [lindex $command 0]: $cause*" $output] \
                [string first "cell description" $output] [file exists [file join $sta_folder $name]]
        } {1 1 -1 0}
    }
}

# ------------------------------------------------------------------
# Worker placement
# ------------------------------------------------------------------
namespace eval ::test_flow {
    test cpus_ranges {::undac::flow::allowed_cpus "0-3,6"} {0 1 2 3 6}
    test cpus_single {::undac::flow::allowed_cpus "5"} {5}
    test cpus_unsorted {::undac::flow::allowed_cpus "6,0-1,1"} {0 1 6}
    test cpus_garbled {::undac::flow::allowed_cpus "0-a"} -error {*CPU list '0-a' has the part '0-a'*}
    test cpus_inverted {::undac::flow::allowed_cpus "3-1"} -error {*has the part '3-1'*}
    test cpus_this_process {expr {[llength [::undac::flow::allowed_cpus]] >= 1}} 1
    test free_cpu_first {::undac::flow::free_cpu {0 1} {}} 0
    test free_cpu_other {::undac::flow::free_cpu {0 1} {0}} 1
    test free_cpu_other_order {::undac::flow::free_cpu {0 1} {1}} 0
    test free_cpu_least {::undac::flow::free_cpu {4 5} {4 5 4}} 5
    test free_cpu_least_order {::undac::flow::free_cpu {4 5} {5 4 5}} 4
}

# ------------------------------------------------------------------
# Folder checks
# ------------------------------------------------------------------
# Root may write into any folder, so the checks of a folder that may not
# be written run as user nobody: locked may be entered but not written,
# blind may be written but not entered, open allows both.
namespace eval ::test_flow {
    variable scratch [::harness::nobody_folder flow]
    foreach {name mode} {locked 0555 blind 0666 open 0777} {
        file mkdir [file join $scratch $name]
        file attributes [file join $scratch $name] -permissions $mode
    }
    close [open [file join $scratch plain] w]

    proc nobody {name command} {
        variable scratch
        ::harness::nobody_eval $scratch $name $command
    }

    test folder_as_nobody {nobody uid {exec id -u}} 65534
    test folder_locked_below {
        nobody locked_below [list ::undac::flow::check_folder [file join $scratch locked sub] "-root"]
    } -error "undac: cannot make the folder [file join $scratch locked sub] for -root, because\
              [file join $scratch locked] is not writable"
    test folder_locked_deep {
        nobody locked_deep [list ::undac::flow::check_folder [file join $scratch locked a b] "-root"]
    } -error "*folder [file join $scratch locked a b] for -root, because [file join $scratch locked] is not writable"
    test folder_locked_itself {
        nobody locked_itself [list ::undac::flow::check_folder [file join $scratch locked] "-root"]
    } -error "undac: cannot make the folder [file join $scratch locked] for -root, because\
              [file join $scratch locked] is not writable"
    test folder_blind_below {
        nobody blind_below [list ::undac::flow::check_folder [file join $scratch blind sub] "-root"]
    } -error "undac: cannot make the folder [file join $scratch blind sub] for -root, because\
              [file join $scratch blind] cannot be entered"
    test folder_open_below {
        nobody open_below [list ::undac::flow::check_folder [file join $scratch open sub] "-root"]
    } {}
    test folder_locked_as_root {::undac::flow::check_folder [file join $scratch locked sub] "-root"} {}

    # a request is refused before anything is written
    test folder_locked_request {
        nobody locked_request [list ::undac::flow::write_netlists $cell typ_1p20V_25C fresh \
                                   [file join $scratch locked root]]
    } -error "*cannot make the folder [file join $scratch locked root] for -root, because\
              [file join $scratch locked] is not writable"
    test folder_locked_request_nothing {glob -nocomplain -directory [file join $scratch locked] *} {}

    # a file in the way
    test folder_file_below {
        ::undac::flow::check_folder [file join $scratch plain sub] "-root"
    } -error "undac: cannot make the folder [file join $scratch plain sub] for -root, because\
              [file join $scratch plain] is a file, not a folder"
    test folder_file_itself {
        ::undac::flow::check_folder [file join $scratch plain] "-root"
    } -error "*folder [file join $scratch plain] for -root, because [file join $scratch plain] is a file, not a folder"

    file delete -force $scratch
}

# ------------------------------------------------------------------
# Jobs and CPUs
# ------------------------------------------------------------------
namespace eval ::test_flow {
    test cpu_count_given {::undac::flow::cpu_count "0-1"} 2
    test cpu_count_gaps {::undac::flow::cpu_count "0,2-3"} 3
    test cpu_count_garbled {::undac::flow::cpu_count "0-"} -error {*CPU list '0-' has the part '0-'*}
    test cpu_count_this_process {
        expr {[::undac::flow::cpu_count] == [llength [::undac::flow::allowed_cpus]]}
    } 1

    # The count of a process placed on one allowed CPU, as CI places make
    # on two, and not the count of the machine.
    test cpu_count_under_taskset {
        set script [file join $::undac::root build test flow cpus.tcl]
        file mkdir [file dirname $script]
        set handle [open $script w]
        puts $handle "[list lappend auto_path $::undac::root]\npackage require undac\nputs \[::undac::flow::cpu_count\]"
        close $handle
        exec taskset -c [lindex [::undac::flow::allowed_cpus] 0] [info nameofexecutable] $script
    } 1

    test jobs_at_count {::undac::flow::check_jobs 2 "0-1"} 2
    test jobs_past_count {
        ::undac::flow::check_jobs 3 "0-1"
    } -error {*-jobs 3 is above the number of CPUs that this process may use, 2*}
    test jobs_one_cpu {::undac::flow::check_jobs 1 "5"} 1
    test jobs_past_one_cpu {
        ::undac::flow::check_jobs 2 "5"
    } -error {*-jobs 2 is above the number of CPUs that this process may use, 1*}
    foreach {case_name case_value} {zero 0 hex 0x2 leading 02 spaced { 2} fraction 1.0 word two negative -1} {
        test jobs_$case_name [list ::undac::flow::check_jobs $case_value "0-3"] \
            -error "*-jobs '$case_value' must be a whole number of at least 1*"
    }

    # the request of this process: its count taken, one more refused
    # before anything is written
    set root [file join $::undac::root build test flow jobs]
    file delete -force $root
    set count [::undac::flow::cpu_count]
    test request_jobs_at_count {
        ::undac::flow::check_request [list $cell] typ_1p20V_25C fresh $root $count
    } {}
    test request_jobs_past_count {
        ::undac::flow::characterize [list $cell] typ_1p20V_25C fresh $root [expr {$count + 1}]
    } -error "*-jobs [expr {$count + 1}] is above the number of CPUs that this process may use, $count*"
    test request_jobs_wrote_nothing {file exists $root} 0
}

# ------------------------------------------------------------------
# Probabilities of a request
# ------------------------------------------------------------------
namespace eval ::test_flow {
    set ::undac::flow::probabilities [dict create]
    set ::undac::flow::mission ""

    proc laid {cells labels user} {
        ::undac::flow::with_probabilities $cells $labels $user {set ::undac::flow::probabilities}
    }

    test request_laid {laid $cell d_high {D 0.9}} {sg13g2_dfrbp_1 {D 0.9}}
    test request_put_back {set ::undac::flow::probabilities} {}

    # a pin of the first cell that the second lacks changes nothing
    test request_second_cell_refused {
        laid [list $cell sg13g2_dlhq_1] aged10y {CLK 0.2}
    } -error "*-probabilities names CLK, which is no input of sg13g2_dlhq_1*"
    test request_second_cell_nothing_laid {set ::undac::flow::probabilities} {}
    test request_default_after_refusal {
        dict get [::undac::flow::condition $cell typ_1p20V_25C aged10y] probabilities CLK
    } 0.5
    test request_first_cell_refused {
        laid [list sg13g2_dlhq_1 $cell] aged10y {CLK 0.2}
    } -error "*-probabilities names CLK, which is no input of sg13g2_dlhq_1*"
    test request_first_cell_nothing_laid {set ::undac::flow::probabilities} {}

    # probabilities set before stay as they were
    ::undac::flow::set_probabilities $cell {D 0.2}
    test request_refused_keeps_set {
        catch {laid [list $cell sg13g2_dlhq_1] d_low {CLK 0.2}}
        set ::undac::flow::probabilities
    } {sg13g2_dfrbp_1 {D 0.2}}
    test request_laid_over_set {laid $cell d_low {CLK 0.2}} {sg13g2_dfrbp_1 {D 0.2 CLK 0.2}}
    test request_set_put_back {set ::undac::flow::probabilities} {sg13g2_dfrbp_1 {D 0.2}}
    set ::undac::flow::probabilities [dict create]

    test request_script_error {
        list [catch {::undac::flow::with_probabilities $cell d_high {D 0.9} {error "undac: planted"}} message] \
            $message $::undac::flow::probabilities
    } {1 {undac: planted} {}}

    # a pin twice and a number that is not decimal
    test request_pin_twice {laid $cell d_high {D 0.5 D 0.7}} -error "*probabilities 'D 0.5 D 0.7' name D twice*"
    test request_hex {laid $cell d_high {D 0x1}} -error "*probability of D '0x1' is not a number*"
    test request_exponent {laid $cell d_high {D 5e-1}} {sg13g2_dfrbp_1 {D 5e-1}}
    test request_garbled {laid $cell d_high "D \{"} -error "*-probabilities 'D \{' is not pin and probability pairs*"

    # probabilities that no condition takes
    test request_fresh_only {
        laid $cell fresh {D 1}
    } -error "*-probabilities 'D 1' would be used by no condition of -conditions 'fresh', because fresh has no stress*"
    test request_fresh_pin_first {laid $cell fresh {E 1}} -error "*names E, which is no input of $cell*"
    test request_fresh_and_own {laid $cell {fresh d_high} {D 1}} {sg13g2_dfrbp_1 {D 1}}
    test request_fresh_and_aged {laid $cell {aged10y fresh} {D 0.5}} {sg13g2_dfrbp_1 {D 0.5}}
    test request_fresh_nothing_laid {set ::undac::flow::probabilities} {}

    # A new label given no probabilities after a refused request binds the
    # defaults of the description, and no refusal writes under the root.
    set root [file join $::undac::root build test flow refused]
    file delete -force $root
    ::undac::flow::set_mission {years 10}
    test refused_binds_nothing {
        catch {::undac::flow::with_probabilities [list sg13g2_dlhq_1 $cell] mine {GATE 0.9} {
            ::undac::flow::bind [list sg13g2_dlhq_1 $cell] typ_1p20V_25C mine $root
        }}
        file exists $root
    } 0
    test label_after_refusal_defaults {
        ::undac::flow::bind sg13g2_dlhq_1 typ_1p20V_25C mine $root
        dict get [::undac::flow::binding $root typ_1p20V_25C mine] probabilities
    } {sg13g2_dlhq_1 {D 0.5 GATE 0.5}}
    test refused_requests_change_no_file {
        set before [::harness::listing $root]
        set matched {}
        foreach {cells labels user pattern} [list \
            [list sg13g2_dlhq_1 $cell] mine    {GATE 0.9}         "*names GATE, which is no input of $cell*" \
            sg13g2_dlhq_1              fresh   {GATE 0.9}         "*would be used by no condition*" \
            sg13g2_dlhq_1              mine    {GATE 0.9}         "*condition mine * is bound to*GATE 0.5;*" \
            sg13g2_dlhq_1              mine    {GATE 0.5 GATE 0.5} "*name GATE twice*" \
            sg13g2_dlhq_1              aged1000000y {}            "*aged1000000y is 1000000 years*" \
        ] {
            set code [catch {::undac::flow::with_probabilities $cells $labels $user {
                ::undac::flow::write_netlists $cells typ_1p20V_25C $labels $root
            }} message]
            lappend matched [expr {$code == 1 && [string match $pattern $message]}]
        }
        list $matched [expr {[::harness::listing $root] eq $before}] [llength $before] $::undac::flow::probabilities
} {{1 1 1 1 1} 1 3 {}}
    set ::undac::flow::mission ""
}

# ------------------------------------------------------------------
# Sessions that leave the withheld arcs out
# ------------------------------------------------------------------
namespace eval ::test_flow {
    # sg13g2_dfrbp_1 withholds its D setup and hold: skip leaves exactly
    # those out of the session, run keeps every arc, and the other
    # entries of the description are the same
    variable flop [::undac::cell::get sg13g2_dfrbp_1]
    variable kept_arcs [dict get [::undac::flow::session_description $flop skip] arcs]
    test skip_leaves_withheld_out {
        lsort [lmap arc [dict get $flop arcs] {
            expr {$arc in $kept_arcs ? [continue] : [::undac::characterise::arc_key $arc]}
        }]
    } [lsort [dict keys [dict get $flop withheld]]]
    test skip_keeps_the_rest {
        expr {[dict remove [::undac::flow::session_description $flop skip] arcs] eq [dict remove $flop arcs]}
    } 1
    test run_keeps_every_arc {::undac::flow::session_description $flop run} $flop
    test skip_without_withheld {
        ::undac::flow::session_description [dict remove $flop withheld] skip
    } [dict remove $flop withheld]
    test withheld_garbled {::undac::flow::session_description $flop all} -error "*-withheld 'all' is not run or skip*"
    # fewer planned runs, so no more parts than a session of every arc
    test skip_parts {
        expr {[::undac::flow::parts sg13g2_dfrbp_1 skip] < [::undac::flow::parts sg13g2_dfrbp_1 run]}
    } 1
}
