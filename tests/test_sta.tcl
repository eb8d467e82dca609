# ------------------------------------------------------------------
# test_sta.tcl : Undac commands inside OpenSTA
# ------------------------------------------------------------------
source [file join [file dirname [info script]] synthetic.tcl]

namespace eval ::test_sta {
    namespace import ::harness::test
    variable folder   [file join $::undac::root build test sta]
    variable root     [file join $folder root]
    variable cases    [file join $::undac::root tests cases]
    variable cell     sg13g2_dfrbp_1
    variable corner   typ_1p20V_25C
    variable commands {set_nbti_model set_nbti_mission report_nbti_model report_stress_duty
                       characterize_cells write_aged_liberty}
    variable case_name
    variable case_body
    variable case_error
    file delete -force $folder
    file mkdir $folder

    # The package is loaded ahead of BODY.
    proc run_sta {name body} {
        variable folder
        ::harness::run_sta $folder $name "[list lappend auto_path $::undac::root]\npackage require undac\n$body"
    }
    proc rejected {name body} {
        variable folder
        ::harness::rejected $folder $name "[list lappend auto_path $::undac::root]\npackage require undac\n$body"
    }
    proc section {output start end} {
        ::harness::section $output $start $end
    }

    proc stress_row {text device} {
        if {![regexp -line "^$device\\s+(.*)$" $text -> numbers]} {
            error "no row $device"
        }
        return $numbers
    }
}

namespace eval ::test_sta {

# ------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------
test tclsh_has_no_commands {
    llength [concat [info commands ::sta::*nbti*] [info commands ::report_stress_duty]]
} 0

# ------------------------------------------------------------------
# Reports, one run
# ------------------------------------------------------------------
set body {
    foreach command {@COMMANDS@} {
        puts "origin $command [namespace origin $command]"
        help $command
    }
    set_nbti_model -A 800 -B 300
    puts "== model"
    report_nbti_model -duty 0.5 -W 0.42 -L 0.13 -root {@ROOT@}
    puts "== low"
    report_stress_duty -cell @CELL@ -probabilities {D 0.2} -root {@ROOT@}
    puts "== high"
    report_stress_duty -cell @CELL@ -corner @CORNER@ -condition aged10y \
        -probabilities {D 0.8} -root {@ROOT@}
    puts "== end"
}
lassign [run_sta reports [string map [list @COMMANDS@ $commands @ROOT@ $root \
                                          @CELL@ $cell @CORNER@ $corner] $body]] status output
set model [section $output "== model" "== low"]
set low   [section $output "== low" "== high"]
set high  [section $output "== high" "== end"]

test reports_exit_zero {set status} 0
foreach command $commands {
    test defined_$command {
        regexp -line "^origin $command ::sta::$command\$" $output
    } 1
    test help_$command {
        regexp -line "^$command \\\[?-" $output
    } 1
}
test help_lists_keys {
    list [string match {*-EF_s0 eV*} $output] [string match {*-probabilities \{pin probability ...\}*} $output]
} {1 1}

# model report
test equations_exact {
    expr {[string first [string trim [::undac::model::equations] \n] $model] >= 0}
} 1
test parameter_status {
    list [regexp -line {^A\s.*um\^-2\s+800\s+example} $model] \
        [regexp -line {^Ea\s.*eV\s+0\.10\s+default$} $model]
} {1 1}
test mission_in_force {
    regexp -line {^stress temperature\s+125\.0 C$} $model
} 1

# Hand value with the integral of the package and the oxide of the model
# card: 34.4 mV.
test worked_point_dvth {
    set oxide [::undac::kit::pmos_oxide $corner]
    set cox [expr {8.8541878128e-12*[dict get $oxide epsrox]/[dict get $oxide tox]}]
    set eta [expr {1.602176634e-19/($cox*0.42e-6*0.13e-6)}]
    set open [expr {exp(-0.525/0.2) - exp(-0.90/0.2) - exp((0.525 - 1.12)/0.2) + exp((0.90 - 1.12)/0.2)}]
    set full [expr {exp(-0.15/0.2) - exp(-0.90/0.2) - exp((0.15 - 1.12)/0.2) + exp((0.90 - 1.12)/0.2)}]
    set integral [::undac::model::kinetic_integral [expr {10*365.25*86400.0}] 125 \
                      [::undac::model::parameters {A 800 B 300}]]
    set nmean [expr {0.42*0.13*$open/$full*(800 + 300*$integral)}]
    regexp -line {^dVth\s+(\S+)\s+mV} $model -> printed
    list [format %.1f [expr {$eta*$nmean*1e3}]] [expr {abs($printed - $eta*$nmean*1e3) < 0.05}]
} {34.4 1}
test worked_point_closed_form {
    regexp -line {^I\(t,T\)\s+(\S+)} $model -> integral
    regexp -line {^ln\(t/tc_min\)\+0\.5772\s+(\S+)\s+closed form, I\(t,T\) differs by (\S+) %} \
        $model -> closed difference
    expr {abs($difference - 100.0*($integral - $closed)/$closed) < 0.01}
} 1
test worked_point_units {
    list [regexp -line {^T\s+398\.15\s+K$} $model] [regexp -line {^Vth0_min\s+\S+\s+mV} $model] \
        [regexp -line {^sigma_Vth0\s+\S+\s+mV\s+\(M8\)$} $model]
} {1 1 1}

# stress report
test stress_title {
    string match "*Stress of $cell at $corner aged10y, 10 years at 1.200 V and 125.0 C,\
                  probabilities CLK 0.5 D 0.2 RESET_B 1.0*" $low
} 1
test stress_header_units {
    regexp -line {^device\s+W \(um\)\s+L \(um\)\s+duty\s+Nmean\s+dVth \(mV\)\s+sigma_dVth \(mV\)\s+sigma_Vth0 \(mV\)$} $low
} 1
test stress_title_order {
    regexp -line {^Stress of .*, devices in netlist order$} $low
} 1

# The rows follow the pMOS devices of the kit's subcircuit, whose order
# (XP11 first, XP4 fifth) is neither string nor dictionary order.
proc netlist_pmos {cell} {
    set names {}
    foreach device [dict get [::undac::kit::subckt $cell] devices] {
        if {[dict get $device kind] eq "pmos"} {
            lappend names [dict get $device name]
        }
    }
    return $names
}
proc printed_devices {text} {
    lmap {line name} [regexp -all -inline -line {^(XP\d+)\s} $text] {set name}
}
test stress_netlist_order_unsorted {
    set expected [netlist_pmos $cell]
    list [expr {$expected ne [lsort $expected]}] [expr {$expected ne [lsort -dictionary $expected]}]
} {1 1}
test stress_rows_in_netlist_order {
    set printed [printed_devices $low]
    list [llength $printed] [expr {$printed eq [netlist_pmos $cell]}]
} {17 1}
test stress_rows_high {
    regexp -all -line {^XP\d+\s} $high
} 17

# XP1 Db D VDD VDD: stressed while D is low.
test duty_XP1_data_low {lindex [stress_row $low XP1] 2} 0.800
test duty_XP1_data_high {lindex [stress_row $high XP1] 2} 0.200

test sigma_by_hand {
    set oxide [::undac::kit::pmos_oxide $corner]
    set cox [expr {8.8541878128e-12*[dict get $oxide epsrox]/[dict get $oxide tox]}]
    set result {}
    foreach device {XP1 XP14} {
        lassign [stress_row $low $device] W L duty nmean dvth sigma
        set eta [expr {1.602176634e-19/($cox*$W*1e-6*$L*1e-6)}]
        lappend result [expr {abs($sigma - $eta*sqrt($nmean)*1e3) < 2e-4}] \
            [expr {abs($dvth - $eta*$nmean*1e3) < 2e-3}]
    }
    set result
} {1 1 1 1}

# ------------------------------------------------------------------
# Instances, one run
# ------------------------------------------------------------------
# two_flops.sdc holds rst_n at 1 by case analysis. The last pin cases
# call the activity reader directly with made-up values.
set body {
    read_liberty {@LIBERTY@}
    read_verilog {@CASES@/two_flops.v}
    link_design two_flops
    read_sdc {@CASES@/two_flops.sdc}
    set_power_activity -input_ports [get_ports d] -density 0.1 -duty 0.2
    puts "== low"
    report_stress_duty -instance first -root {@ROOT@}
    puts "== cell"
    report_stress_duty -cell sg13g2_dfrbp_1 -probabilities {CLK 0.5 D 0.2 RESET_B 1.0} -root {@ROOT@}
    puts "== high"
    set_power_activity -input_ports [get_ports d] -density 0.1 -duty 0.8
    report_stress_duty -inst first -root {@ROOT@}
    puts "== user"
    report_stress_duty -instance first -probabilities {D 0.3} -root {@ROOT@}
    puts "== held"
    unset_case_analysis [get_ports rst_n]
    set_power_activity -input_ports [get_ports rst_n] -density 0 -duty 1
    report_stress_duty -instance first -root {@ROOT@}
    puts "== released"
    set_power_activity -input_ports [get_ports rst_n] -density 0.1 -duty 0.5
    report_stress_duty -instance first -root {@ROOT@}
    puts "== pins"
    foreach {name pin activity level clocks} {
        duty_one           D        {1e8 1.0 propagated}     X  {}
        duty_zero          D        {1e8 0.0 user}           X  {}
        duty_above         D        {1e8 1.001 propagated}   X  {}
        duty_below         D        {1e8 -0.001 propagated}  X  {}
        duty_word          D        {1e8 abc propagated}     X  {}
        duty_nan           D        {1e8 NaN propagated}     X  {}
        garbled            D        {1e8 0.5}                X  {}
        unknown            D        {0 0 unknown}            X  {}
        constant_no_level  D        {0 0 constant}           X  {}
        constant_one       RESET_B  {0 0 constant}           1  {}
        case_zero          RESET_B  {1e8 0.5 propagated}     0  {}
        case_rising        D        {1e8 0.3 propagated}     ^  {}
        clock              CLK      {4e8 0.5 clock}          X  clk
        clock_missing      CLK      {1e8 0.5 propagated}     X  {}
        clock_user         CLK      {1e8 0.5 user}           X  {}
        clock_origin_only  CLK      {4e8 0.5 clock}          X  {}
        clock_gated        CLK      {2.1e8 0.25 propagated}  X  clk
        clock_gated_two    CLK      {2.1e8 0.25 propagated}  X  {clk fast}
        clock_user_reached CLK      {1e8 0.7 user}           X  clk
        clock_gated_above  CLK      {2.1e8 1.001 propagated} X  clk
        clock_gated_word   CLK      {2.1e8 abc propagated}   X  clk
        clock_gated_off    CLK      {2.1e8 0.25 propagated}  0  {}
        clock_held_high    CLK      {0 0 constant}           1  {}
        clock_no_level     CLK      {0 0 constant}           X  {}
        clock_unknown      CLK      {0 0 unknown}            X  clk
        data_reached       D        {1e8 0.3 propagated}     X  clk
    } {
        catch {::undac::sta::pin_probability report_stress_duty first $pin $activity $level CLK $clocks} result
        puts "pin $name: $result"
    }
    puts "== end"
}
lassign [run_sta instances [string map [list @LIBERTY@ [::undac::kit::liberty_path $corner] \
                                            @CASES@ $cases @ROOT@ $root] $body]] status output
set instance_low      [section $output "== low" "== cell"]
set instance_cell     [section $output "== cell" "== high"]
set instance_high     [section $output "== high" "== user"]
set instance_user     [section $output "== user" "== held"]
set instance_held     [section $output "== held" "== released"]
set instance_released [section $output "== released" "== pins"]
set instance_pins     [section $output "== pins" "== end"]

proc duties {text devices} {
    lmap device $devices {lindex [stress_row $text $device] 2}
}
proc pin_case {text name} {
    if {![regexp -line "^pin $name: (.*)$" $text -> result]} {
        error "no pin case $name"
    }
    return $result
}

test instances_exit_zero {set status} 0
test instance_title {
    string match "*Stress of instance first ($cell) at $corner aged10y, 10 years at 1.200 V and 125.0 C,\
                  probabilities CLK 0.5 D 0.2 RESET_B 1.0 (activity: CLK clock, D propagated;\
                  logic constant: RESET_B; user: none)*" $instance_low
} 1
test instance_title_user {
    string match "*probabilities CLK 0.5 D 0.3 RESET_B 1.0 (activity: CLK clock;\
                  logic constant: RESET_B; user: D)*" $instance_user
} 1

# XP1 Db D VDD VDD is stressed while D is low: 1 - 0.2 and 1 - 0.8.
test instance_XP1_data_low  {duties $instance_low XP1} 0.800
test instance_XP1_data_high {duties $instance_high XP1} 0.200
test instance_XP1_user      {duties $instance_user XP1} 0.700

# XP0, XP7 and XP13 have RESET_B at their gates.
test instance_clear_case     {duties $instance_low {XP0 XP7 XP13}} {0.000 0.000 0.000}
test instance_clear_activity {duties $instance_held {XP0 XP7 XP13}} {0.000 0.000 0.000}
test instance_clear_half     {duties $instance_released {XP0 XP7 XP13}} {0.500 0.500 0.500}
test instance_held_from_activity {
    string match "*RESET_B 1.0 (activity: CLK clock, D propagated, RESET_B propagated;\
                  logic constant: none; user: none)*" $instance_held
} 1

test instance_title_order {
    regexp -line {^Stress of instance first .*\), devices in netlist order$} $instance_low
} 1
test instance_rows_in_netlist_order {
    expr {[printed_devices $instance_low] eq [netlist_pmos $cell]}
} 1

test instance_rows_equal_cell {
    set pattern {^(?:XP\d+\s.*|Vth0_min .*)$}
    set rows [regexp -all -inline -line $pattern $instance_low]
    list [llength $rows] [expr {$rows eq [regexp -all -inline -line $pattern $instance_cell]}]
} {18 1}

# activity reader
test pin_duty_one      {pin_case $instance_pins duty_one} {1.0 propagated}
test pin_duty_zero     {pin_case $instance_pins duty_zero} {0.0 user}
test pin_duty_above {
    string match "*report_stress_duty -instance first: pin D has the activity duty '1.001',\
                  not a number within 0 to 1." \
        [pin_case $instance_pins duty_above]
} 1
foreach {case_name case_duty} {duty_below -0.001 duty_word abc duty_nan NaN} {
    test pin_$case_name {
        string match "*pin D has the activity duty '$case_duty', not a number*" \
            [pin_case $instance_pins $case_name]
    } 1
}
test pin_garbled {
    string match "*report_stress_duty -instance first: pin D has the activity '1e8 0.5',\
                  not density, duty and origin." \
        [pin_case $instance_pins garbled]
} 1
test pin_unknown {
    string match "*pin D has no duty to read (activity origin unknown, logic value X).*" \
        [pin_case $instance_pins unknown]
} 1
test pin_constant_no_level {
    string match "*pin D has no duty to read (activity origin constant, logic value X).*" \
        [pin_case $instance_pins constant_no_level]
} 1
test pin_constant_one  {pin_case $instance_pins constant_one} {1.0 constant}
test pin_case_zero     {pin_case $instance_pins case_zero} {0.0 constant}
test pin_case_rising   {pin_case $instance_pins case_rising} {0.3 propagated}
test pin_clock         {pin_case $instance_pins clock} {0.5 clock}
test pin_clock_missing {
    string match "*report_stress_duty -instance first: pin CLK has no clock (activity origin propagated);\
                  define it with create_clock." \
        [pin_case $instance_pins clock_missing]
} 1
test pin_clock_user {
    string match "*pin CLK has no clock (activity origin user)*" [pin_case $instance_pins clock_user]
} 1
test pin_clock_origin_only {pin_case $instance_pins clock_origin_only} {0.5 clock}
test pin_clock_gated       {pin_case $instance_pins clock_gated} {0.25 {propagated (clock clk)}}
test pin_clock_gated_two   {pin_case $instance_pins clock_gated_two} {0.25 {propagated (clocks clk fast)}}
test pin_clock_user_reached {pin_case $instance_pins clock_user_reached} {0.7 {user (clock clk)}}
test pin_clock_gated_above {
    string match "*pin CLK has the activity duty '1.001', not a number within 0 to 1." \
        [pin_case $instance_pins clock_gated_above]
} 1
test pin_clock_gated_word {
    string match "*pin CLK has the activity duty 'abc', not a number*" \
        [pin_case $instance_pins clock_gated_word]
} 1
test pin_clock_gated_off   {pin_case $instance_pins clock_gated_off} {0.0 constant}
test pin_clock_held_high   {pin_case $instance_pins clock_held_high} {1.0 constant}
test pin_clock_no_level {
    string match "*pin CLK has no clock (activity origin constant);*" \
        [pin_case $instance_pins clock_no_level]
} 1
test pin_clock_unknown {
    string match "*pin CLK has no duty to read (activity origin unknown, logic value X).*" \
        [pin_case $instance_pins clock_unknown]
} 1
test pin_data_reached      {pin_case $instance_pins data_reached} {0.3 propagated}

# ------------------------------------------------------------------
# Clock gate, one run
# ------------------------------------------------------------------
# gated is clocked through the sg13g2_slgcp_1 gate, direct by clk,
# buffered through a buffer, and no clock reaches stray. Each refused
# call has a root of its own, which must still be missing afterwards.
set refused [file join $folder refused]
set body {
    read_liberty {@LIBERTY@}
    read_verilog {@CASES@/clock_gate.v}
    link_design clock_gate
    read_sdc {@CASES@/clock_gate.sdc}
    set_power_activity -input_ports [get_ports en] -density 0.1 -duty 0.8
    set pin [get_pins gated/CLK]
    puts "gated CLK activity [get_property $pin activity]\
          clocks [lmap clock [get_property $pin clocks] {get_property $clock name}]"
    puts "== gated"
    report_stress_duty -instance gated -root {@ROOT@}
    puts "== cell"
    report_stress_duty -cell sg13g2_dfrbp_1 -probabilities {CLK 0.4 D 0.5 RESET_B 1.0} -root {@ROOT@}
    puts "== user"
    report_stress_duty -instance gated -probabilities {CLK 0.3} -root {@ROOT@}
    puts "== direct"
    report_stress_duty -instance direct -root {@ROOT@}
    puts "== buffered"
    report_stress_duty -instance buffered -root {@ROOT@}
    puts "== stray"
    report_stress_duty -instance stray -probabilities {CLK 0.3} -root {@ROOT@}
    puts "== before"
    report_stress_duty -cell sg13g2_dfrbp_1 -root {@ROOT@}
    puts "== refused"
    foreach {name options} {@REFUSALS@} {
        set code [catch {report_stress_duty {*}$options -root [file join {@REFUSED@} $name]} message]
        puts "refused $name $code: $message"
    }
    puts "== after"
    report_stress_duty -cell sg13g2_dfrbp_1 -root {@ROOT@}
    puts "== again"
    report_stress_duty -instance gated -root {@ROOT@}
    puts "== off"
    set_case_analysis 0 [get_ports en]
    report_stress_duty -instance gated -root {@ROOT@}
    puts "== scan"
    unset_case_analysis [get_ports en]
    set_case_analysis 1 [get_ports scan_en]
    puts "scan CLK activity [get_property $pin activity]"
    report_stress_duty -instance gated -root {@ROOT@}
    puts "== end"
}
set refusals {
    stray_no_clock    {-instance stray}
    stray_above       {-instance stray -probabilities {D 1.5}}
    stray_unknown_pin {-instance stray -probabilities {E 0.5}}
    stray_odd         {-instance stray -probabilities {D 0.5 CLK}}
    stray_garbled     {-instance stray -probabilities {D "0.5}}
    gated_above       {-instance gated -probabilities {CLK 1.5}}
    gated_word        {-instance gated -probabilities {CLK high}}
    cell_unknown_pin  {-cell sg13g2_dfrbp_1 -probabilities {CLK 0.2 E 0.5}}
    cell_fresh        {-cell sg13g2_dfrbp_1 -condition fresh -probabilities {CLK 0.2}}
    cell_corner       {-cell sg13g2_dfrbp_1 -corner nokit -probabilities {CLK 0.2}}
}
lassign [run_sta clock_gate [string map [list @LIBERTY@ [::undac::kit::liberty_path $corner] \
                                              @CASES@ $cases @ROOT@ $root @REFUSED@ $refused \
                                              @REFUSALS@ $refusals] $body]] status output
set gate_gated    [section $output "== gated" "== cell"]
set gate_cell     [section $output "== cell" "== user"]
set gate_user     [section $output "== user" "== direct"]
set gate_direct   [section $output "== direct" "== buffered"]
set gate_buffered [section $output "== buffered" "== stray"]
set gate_stray    [section $output "== stray" "== before"]
set gate_before   [section $output "== before" "== refused"]
set gate_refused  [section $output "== refused" "== after"]
set gate_after    [section $output "== after" "== again"]
set gate_again    [section $output "== again" "== off"]
set gate_off      [section $output "== off" "== scan"]
set gate_scan     [section $output "== scan" "== end"]

proc report_rows {text} {
    regexp -all -inline -line {^(?:Stress of .*|XP\d+\s.*|Vth0_min .*)$} $text
}
proc refusal {text name} {
    if {![regexp -line "^refused $name (\\d+): (.*)$" $text -> code message]} {
        error "no refusal $name"
    }
    return [list $code $message]
}

test gate_exit_zero {set status} 0

# OpenSTA propagates the clock's duty times the enable's, 0.5 x 0.8.
test gate_activity_propagated {
    regexp -line {^gated CLK activity 3\.70000e\+08 0\.400 propagated clocks clk$} $output
} 1
test gate_title {
    string match "*Stress of instance gated ($cell) at $corner aged10y, 10 years at 1.200 V and 125.0 C,\
                  probabilities CLK 0.4 D 0.5 RESET_B 1.0 (activity: CLK propagated (clock clk),\
                  D propagated; logic constant: RESET_B; user: none), devices in netlist order*" $gate_gated
} 1

# XP2 has CLK at its gate and XP3 the inverted clock.
test gate_clock_duties {duties $gate_gated {XP2 XP3}} {0.600 0.400}
test gate_rows_equal_cell {
    set pattern {^(?:XP\d+\s.*|Vth0_min .*)$}
    set rows [regexp -all -inline -line $pattern $gate_gated]
    list [llength $rows] [expr {$rows eq [regexp -all -inline -line $pattern $gate_cell]}]
} {18 1}
test gate_user_title {
    string match "*probabilities CLK 0.3 D 0.5 RESET_B 1.0 (activity: D propagated;\
                  logic constant: RESET_B; user: CLK)*" $gate_user
} 1
test gate_user_duties {duties $gate_user {XP2 XP3}} {0.700 0.300}
test gate_direct_title {
    string match "*probabilities CLK 0.5 D 0.5 RESET_B 1.0 (activity: CLK clock, D propagated;\
                  logic constant: RESET_B; user: none)*" $gate_direct
} 1
test gate_buffered_title {
    string match "*probabilities CLK 0.5 D 0.5 RESET_B 1.0 (activity: CLK clock, D propagated;\
                  logic constant: RESET_B; user: none)*" $gate_buffered
} 1
test gate_stray_user_clock {
    string match "*Stress of instance stray ($cell) *probabilities CLK 0.3 D 0.5 RESET_B 1.0\
                  (activity: D propagated; logic constant: RESET_B; user: CLK)*" $gate_stray
} 1
test gate_off_constant {
    string match "*probabilities CLK 0.0 D 0.5 RESET_B 1.0 (activity: D propagated;\
                  logic constant: CLK, RESET_B; user: none)*" $gate_off
} 1
test gate_off_duties {duties $gate_off {XP2 XP3}} {1.000 0.000}

# With SCE held high the gate passes every clock pulse, yet OpenSTA keeps
# the product of the clock and GATE duties.
test gate_scan_enable_left_out {
    list [regexp -line {^scan CLK activity \S+ 0\.400 propagated$} $gate_scan] \
        [string match "*probabilities CLK 0.4 D 0.5 RESET_B 1.0 (activity: CLK propagated (clock clk),*" \
             $gate_scan]
} {1 1}

# Refused calls. The probabilities are checked ahead of the clock, and
# the wording after the cell comes from the probabilities parser.
foreach {case_name case_error} {
    stray_no_clock    "Undac 9110: report_stress_duty -instance stray: pin CLK has no clock\
                       (activity origin propagated); define it with create_clock."
    stray_above       "Undac 9105: report_stress_duty: cell sg13g2_dfrbp_1: probability of D 1.5*"
    stray_unknown_pin "Undac 9105: report_stress_duty: cell sg13g2_dfrbp_1: unknown pin 'E'*"
    stray_odd         "Undac 9105: report_stress_duty: cell sg13g2_dfrbp_1: *'D 0.5 CLK'*pairs*"
    stray_garbled     "Undac 9105: report_stress_duty -probabilities 'D \"0.5' is not a list\
                       of pin and probability pairs."
    gated_above       "Undac 9105: report_stress_duty: cell sg13g2_dfrbp_1: probability of CLK 1.5*"
    gated_word        "Undac 9105: report_stress_duty: cell sg13g2_dfrbp_1: probability of CLK 'high'*"
    cell_unknown_pin  "Undac 9105: report_stress_duty: cell sg13g2_dfrbp_1: unknown pin 'E'*"
    cell_fresh        "Undac 9105: report_stress_duty: stress of sg13g2_dfrbp_1 needs an aged condition,\
                       not fresh."
    cell_corner       "Undac 9105: report_stress_duty: *nokit*"
} {
    test gate_refused_$case_name {
        lassign [refusal $gate_refused $case_name] code message
        list $code [string match $case_error $message]
    } {1 1}
}
test gate_refused_roots_missing {
    lmap {case_name options} $refusals {file exists [file join $refused $case_name]}
} {0 0 0 0 0 0 0 0 0 0}

# the same rows before and after the refusals
test gate_default_title {
    string match "*Stress of $cell at $corner aged10y, 10 years at 1.200 V and 125.0 C,\
                  probabilities CLK 0.5 D 0.5 RESET_B 1.0, devices*" $gate_after
} 1
test gate_default_after_refused {
    set rows [report_rows $gate_after]
    list [llength $rows] [expr {$rows eq [report_rows $gate_before]}]
} {19 1}
test gate_instance_after_refused {
    set rows [report_rows $gate_again]
    list [llength $rows] [expr {$rows eq [report_rows $gate_gated]}]
} {19 1}

# ------------------------------------------------------------------
# Rejected input
# ------------------------------------------------------------------
foreach {case_name case_body case_error} {
    model_word          {set_nbti_model -A abc}            "*set_nbti_model -A 'abc' is not a number.*"
    model_negative      {set_nbti_model -A -1}             "*set_nbti_model: model parameter A -1 um^-2 is negative.*"
    model_unknown_key   {set_nbti_model -Q 5}              "*set_nbti_model -Q is not a known keyword*"
    model_no_value      {set_nbti_model -A 800 -B}         "*set_nbti_model -B missing value.*"
    model_ambiguous     {set_nbti_model -E 0.1}            "*set_nbti_model -E is ambiguous (-Ea, -Ew, -Eg, -EF_s0, -EF_r).*"
    model_ambiguous_fermi {set_nbti_model -EF 0.3}         "*set_nbti_model -EF is ambiguous (-EF_s0, -EF_r).*"
    model_positional    {set_nbti_model 800}               "*set_nbti_model positional arguments*"
    model_V0_millivolts {set_nbti_model -V0 1200}          "*set_nbti_model: model parameter V0 1200 V is outside 0.5 to 2.0 V (a value in mV is 1000 times the one in V).*"
    model_per_cm2       {set_nbti_model -A 8e10 -B 3e10}   "*set_nbti_model: model parameter A 8e10 um^-2 is outside 0 to 1e5 um^-2 (a density per cm^2 is 1e8 times the one per um^2).*"
    model_garbled_file  {set_nbti_model -file @CASES@/nbti_garbled.tcl}
                        "*set_nbti_model: parameter file */nbti_garbled.tcl line 5 is not key value pairs*"
    model_missing_file  {set_nbti_model -file @CASES@/nokit_missing.tcl}
                        "*set_nbti_model: parameter file */nokit_missing.tcl is missing or unreadable.*"
    mission_years_zero  {set_nbti_mission -years 0}        "*set_nbti_mission: mission years 0 must be greater than zero and at most 100 years.*"
    mission_years_negative {set_nbti_mission -years -1}    "*set_nbti_mission: mission years -1 must be greater than zero and at most 100 years.*"
    mission_years_word  {set_nbti_mission -years abc}      "*set_nbti_mission -years 'abc' is not a number.*"
    mission_vdd_zero    {set_nbti_mission -vdd 0}          "*set_nbti_mission: mission vdd 0 V is outside 1.08 to 1.65 V.*"
    mission_vdd_twelve  {set_nbti_mission -vdd 12}         "*set_nbti_mission: mission vdd 12 V is outside*"
    mission_vdd_low     {set_nbti_mission -vdd 1.079}      "*set_nbti_mission: mission vdd 1.079 V is outside*"
    mission_vdd_high    {set_nbti_mission -vdd 1.651}      "*set_nbti_mission: mission vdd 1.651 V is outside*"
    mission_hot         {set_nbti_mission -temperature 125.1} "*set_nbti_mission: mission temp 125.1 C is outside*"
    mission_cold        {set_nbti_mission -temperature -40.1} "*set_nbti_mission: mission temp -40.1 C is outside*"
    stress_no_kit_cell  {report_stress_duty -cell nokit_dff}  "*report_stress_duty: no cell description for 'nokit_dff'*"
    stress_no_cell      {report_stress_duty -corner typ_1p20V_25C} "*report_stress_duty needs -cell or -instance.*"
    stress_both         {report_stress_duty -cell sg13g2_dfrbp_1 -instance first}
                        "*report_stress_duty takes -cell or -instance, not both.*"
    instance_no_design  {report_stress_duty -instance first} "*report_stress_duty -instance first: no design is linked.*"
    stress_above_one    {report_stress_duty -cell sg13g2_dfrbp_1 -probabilities {D 1.1}}
                        "*report_stress_duty: cell sg13g2_dfrbp_1: probability of D 1.1 is outside 0 to 1.*"
    stress_below_zero   {report_stress_duty -cell sg13g2_dfrbp_1 -probabilities {D -0.1}}
                        "*report_stress_duty: cell sg13g2_dfrbp_1: probability of D -0.1 is outside 0 to 1.*"
    stress_unknown_pin  {report_stress_duty -cell sg13g2_dfrbp_1 -probabilities {E 0.5}}
                        "*report_stress_duty: cell sg13g2_dfrbp_1: unknown pin 'E'*"
    stress_fresh        {report_stress_duty -cell sg13g2_dfrbp_1 -condition fresh}
                        "*report_stress_duty: stress of sg13g2_dfrbp_1 needs an aged condition, not fresh.*"
    stress_ambiguous    {report_stress_duty -c sg13g2_dfrbp_1}
                        "*report_stress_duty -c is ambiguous (-cell, -corner, -condition).*"
    worked_fresh        {report_nbti_model -condition fresh} "*report_nbti_model -condition fresh has no stress*"
    worked_duty         {report_nbti_model -duty 1.001}    "*report_nbti_model: duty 1.001 is outside*"
    model_hex           {set_nbti_model -A 0x320}          "*set_nbti_model -A '0x320' is not a number.*"
    model_octal         {set_nbti_model -B 0300}           "*set_nbti_model -B '0300' is not a number.*"
    mission_years_hex   {set_nbti_mission -years 0x1}      "*set_nbti_mission -years '0x1' is not a number.*"
    mission_temp_hex    {set_nbti_mission -temperature 0x19} "*set_nbti_mission -temperature '0x19' is not a number.*"
    mission_vdd_hex     {set_nbti_mission -vdd 0x1}        "*set_nbti_mission -vdd '0x1' is not a number.*"
    mission_years_million {set_nbti_mission -years 1e6}    "*set_nbti_mission: mission years 1e6 must be greater than zero and at most 100 years.*"
    mission_years_past_top {set_nbti_mission -years 100.0001}
                        "*set_nbti_mission: mission years 100.0001 must be greater than zero and at most 100 years.*"
    worked_duty_hex     {report_nbti_model -duty 0x1}      "*report_nbti_model -duty '0x1' is not a number.*"
    worked_million      {report_nbti_model -condition aged1000000y}
                        "*report_nbti_model: condition aged1000000y is 1000000 years; agedNy needs N greater than zero and at most 100 years.*"
    stress_pin_twice    {report_stress_duty -cell sg13g2_dfrbp_1 -probabilities {D 0.5 D 0.7}}
                        "*report_stress_duty: cell sg13g2_dfrbp_1: probabilities 'D 0.5 D 0.7' name D twice.*"
    stress_hex          {report_stress_duty -cell sg13g2_dfrbp_1 -probabilities {D 0x1}}
                        "*report_stress_duty: cell sg13g2_dfrbp_1: probability of D '0x1' is not a number (a decimal such as 0.5 or 5e-1).*"
    stress_infinite     {report_stress_duty -cell sg13g2_dfrbp_1 -probabilities {D Inf}}
                        "*probability of D 'Inf' is not a number*"
    stress_million      {report_stress_duty -cell sg13g2_dfrbp_1 -condition aged1000000y}
                        "*report_stress_duty: condition aged1000000y is 1000000 years; agedNy needs N greater than zero and at most 100 years.*"
} {
    test reject_$case_name {
        rejected $case_name [string map [list @CASES@ $cases] $case_body]
    } -error $case_error
}

# each with a linked design
set design {
    read_liberty {@LIBERTY@}
    read_verilog {@CASES@/@DESIGN@.v}
    link_design @DESIGN@
}
foreach {case_name case_body case_error} {
    instance_no_clock   {two_flops {report_stress_duty -instance first}}
                        "*report_stress_duty -instance first: pin CLK has no clock (activity origin propagated);\
                         define it with create_clock.*"
    instance_unknown    {two_flops {report_stress_duty -instance nokit_inst}}
                        "*report_stress_duty -instance nokit_inst: no such instance in the linked design.*"
    instance_several    {two_flops {report_stress_duty -instance *}}
                        "*report_stress_duty -instance \* matches 2 instances.*"
    instance_both       {two_flops {report_stress_duty -instance first -cell sg13g2_dfrbp_1}}
                        "*report_stress_duty takes -cell or -instance, not both.*"
    instance_neither    {two_flops {report_stress_duty -probabilities {D 0.2}}}
                        "*report_stress_duty needs -cell or -instance.*"
    instance_user_pin   {two_flops {create_clock -period 5 [get_ports clk]
                                    report_stress_duty -instance first -probabilities {E 0.5}}}
                        "*report_stress_duty: cell sg13g2_dfrbp_1: unknown pin 'E'*"
    instance_user_above {two_flops {create_clock -period 5 [get_ports clk]
                                    report_stress_duty -instance first -probabilities {D 1.1}}}
                        "*report_stress_duty: cell sg13g2_dfrbp_1: probability of D 1.1 is outside 0 to 1.*"
    instance_user_before_clock {two_flops {report_stress_duty -instance first -probabilities {D 1.5}}}
                        "*report_stress_duty: cell sg13g2_dfrbp_1: probability of D 1.5*"
    instance_user_twice {two_flops {create_clock -period 5 [get_ports clk]
                                    report_stress_duty -instance first -probabilities {D 0.2 D 0.3}}}
                        "*report_stress_duty: cell sg13g2_dfrbp_1: probabilities 'D 0.2 D 0.3' name D twice.*"
    instance_user_hex   {two_flops {create_clock -period 5 [get_ports clk]
                                    report_stress_duty -instance first -probabilities {D 0x1}}}
                        "*report_stress_duty: cell sg13g2_dfrbp_1: probability of D '0x1' is not a number*"
    instance_no_description {flop_inverter {create_clock -period 5 [get_ports clk]
                                            report_stress_duty -instance invert}}
                        "*report_stress_duty: no cell description for 'sg13g2_inv_1'*"
} {
    test reject_$case_name {
        lassign $case_body case_design case_command
        rejected $case_name "[string map [list @LIBERTY@ [::undac::kit::liberty_path $corner] \
                                              @CASES@ $cases @DESIGN@ $case_design] $design]\n$case_command"
    } -error $case_error
}

# ------------------------------------------------------------------
# Settings kept, limits accepted
# ------------------------------------------------------------------
set body {
    set_nbti_model -Ea 0.12
    set_nbti_model -bet 0.25
    catch {set_nbti_model -A 900 -B -1}
    puts "kept [dict get [::undac::flow::parameters] A] [dict get [::undac::flow::parameters] beta]"
    set_nbti_model -file {@CASES@/nbti_partial_fit.tcl} -B 200
    set params [::undac::flow::parameters]
    puts "file [dict get $params A] [dict get $params B] [dict get $params Ew] [dict get $params Ea]"
    foreach {key value} {-vdd 1.08 -vdd 1.65 -temperature 125 -temperature -40 -years 0.5 -years 100 -years 5e-1} {
        set_nbti_mission $key $value
        puts "mission $::undac::flow::mission"
    }
}
lassign [run_sta settings [string map [list @CASES@ $cases] $body]] status output
test settings_exit_zero {set status} 0
test model_rejected_keeps {regexp -line {^kept 800 0\.25$} $output} 1
test model_file_then_keys {regexp -line {^file 600 200 0\.25 0\.10$} $output} 1
test mission_limits_accepted {
    regexp -all -inline -line {^mission .*$} $output
} {{mission vdd 1.08} {mission vdd 1.65} {mission temp 125} {mission temp -40} {mission years 0.5}\
     {mission years 100} {mission years 5e-1}}

}

# ------------------------------------------------------------------
# Flow commands, rejected before any session
# ------------------------------------------------------------------
namespace eval ::test_sta {

test help_lists_flow_keys {
    lassign [run_sta flow_help {help characterize_cells; help write_aged_liberty}] status output
    list $status [string match {*-conditions conditions*\[-jobs count\] \[-root folder\]*} $output] \
        [string match {*-cells cells*\[-file path | -folder folder\]*\[-run text\]*} $output]
} {0 1 1}

# Each case has its own root, which must still be missing afterwards.
# jobs_one passes the -jobs check and stops at the cell.
set request "-corners $corner -conditions fresh"
foreach {case_name case_body case_error} [list \
    no_cells          "-corners $corner -conditions fresh" \
                      "*characterize_cells needs -cells.*" \
    no_corners        "-cells $cell -conditions fresh" \
                      "*characterize_cells needs -corners.*" \
    no_conditions     "-cells $cell -corners $corner" \
                      "*characterize_cells needs -conditions.*" \
    unknown_cell      "-cells {$cell nokit_dff} $request" \
                      "*characterize_cells: no cell description for 'nokit_dff'*" \
    unknown_corner    "-cells $cell -corners {$corner nokit_corner} -conditions fresh" \
                      "*characterize_cells: unknown corner 'nokit_corner'*" \
    repeated_condition "-cells $cell -corners $corner -conditions {fresh aged10y fresh}" \
                      "*characterize_cells: -conditions 'fresh aged10y fresh' repeats fresh.*" \
    unknown_condition "-cells $cell -corners $corner -conditions {fresh Aged}" \
                      "*characterize_cells: unknown condition 'Aged'*" \
    jobs_zero         "-cells $cell $request -jobs 0" \
                      "*characterize_cells: -jobs '0' must be a whole number of at least 1.*" \
    jobs_word         "-cells $cell $request -jobs two" \
                      "*characterize_cells: -jobs 'two' must be a whole number*" \
    jobs_one          "-cells nokit_dff $request -jobs 1" \
                      "*characterize_cells: no cell description for 'nokit_dff'*" \
    ambiguous         "-c $cell $request" \
                      "*characterize_cells -c is ambiguous (-cells, -corners, -conditions).*" \
    aged_zero         "-cells $cell -corners $corner -conditions {fresh aged0y}" \
                      "*characterize_cells: condition aged0y has no stress time*" \
    probability_pin   "-cells {$cell sg13g2_dlhq_1} -corners $corner -conditions fresh -probabilities {RESET_B 0.3}" \
                      "*characterize_cells: -probabilities names RESET_B, which is no input of sg13g2_dlhq_1*" \
    probability_high  "-cells $cell -corners $corner -conditions fresh -probabilities {D 1.01}" \
                      "*characterize_cells: cell $cell: probability of D 1.01 is outside 0 to 1.*" \
    probability_odd   "-cells $cell -corners $corner -conditions fresh -probabilities {D}" \
                      "*characterize_cells: -probabilities 'D' is not pin and probability pairs.*" \
    probability_aged  "-cells $cell -corners $corner -conditions aged10y -probabilities {D 1}" \
                      "*characterize_cells: condition aged10y is 10 years at 1.20 V and 125 C with the default probabilities, and the probability of $cell D is 1.0, not 0.5*" \
    probability_fresh "-cells $cell -corners $corner -conditions fresh -probabilities {D 1}" \
                      "*characterize_cells: -probabilities 'D 1' would be used by no condition of -conditions 'fresh',\
                       because fresh has no stress; give them with an aged condition or leave them out.*" \
    probability_twice "-cells $cell -corners $corner -conditions fresh -probabilities {D 0.5 D 0.7}" \
                      "*characterize_cells: cell $cell: probabilities 'D 0.5 D 0.7' name D twice.*" \
    probability_hex   "-cells $cell -corners $corner -conditions aged10y -probabilities {D 0x1}" \
                      "*characterize_cells: cell $cell: probability of D '0x1' is not a number*" \
    probability_octal "-cells $cell -corners $corner -conditions aged10y -probabilities {D 01}" \
                      "*characterize_cells: cell $cell: probability of D '01' is not a number*" \
    withheld_garbled  "-cells $cell $request -withheld none" \
                      "*characterize_cells: -withheld 'none' is not run or skip*" \
    leave_unknown_arc "-cells $cell $request -withheld skip -leave {{D CLK nokit_rising}}" \
                      "*characterize_cells: $cell has no arc 'D CLK nokit_rising' to leave out*" \
    leave_run         "-cells $cell $request -leave {{RESET_B CLK removal_rising}}" \
                      "*characterize_cells: -leave needs -withheld skip*" \
    jobs_hex          "-cells $cell $request -jobs 0x1" \
                      "*characterize_cells: -jobs '0x1' must be a whole number of at least 1.*" \
    jobs_past_count   "-cells $cell $request -jobs [expr {[::undac::flow::cpu_count] + 1}]" \
                      "*characterize_cells: -jobs [expr {[::undac::flow::cpu_count] + 1}] is above the number of CPUs\
                       that this process may use, [::undac::flow::cpu_count].*" \
    aged_million      "-cells $cell -corners $corner -conditions {fresh aged1000000y}" \
                      "*characterize_cells: condition aged1000000y is 1000000 years; agedNy needs N greater than zero\
                       and at most 100 years.*" \
    model_huge        "-cells $cell -corners $corner -conditions aged10y" \
                      "*characterize_cells: condition aged10y at $corner: the model (A 1e4 um^-2, B 1e4 um^-2) gives a DC-stress shift of 2.477 V, not below the 1.20 V supply.*" \
    positional        "$cell $request" \
                      "*characterize_cells positional arguments*" \
] {
    set case_root [file join $folder characterize $case_name]
    set preamble [expr {$case_name eq "model_huge" ? "set_nbti_model -A 1e4 -B 1e4\n" : ""}]
    test characterize_$case_name {
        rejected characterize_$case_name "${preamble}characterize_cells $case_body -root {$case_root}"
    } -error $case_error
    test characterize_${case_name}_writes_nothing {file exists $case_root} 0
}

# no results under this root
set liberty_root [file join $folder liberty_missing]
set out [file join $folder liberty_out]
set name undac_${corner}_fresh.lib
set plain [file join $folder plain]
close [open $plain w]
foreach {case_name case_body case_error} [list \
    no_corner         "-condition fresh -cells $cell" \
                      "*write_aged_liberty needs -corner.*" \
    no_condition      "-corner $corner -cells $cell" \
                      "*write_aged_liberty needs -condition.*" \
    no_cells          "-corner $corner -condition fresh" \
                      "*write_aged_liberty needs -cells.*" \
    unknown_corner    "-corner nokit_corner -condition fresh -cells $cell" \
                      "*write_aged_liberty: unknown corner 'nokit_corner'*" \
    two_corners       "-corner {$corner typ_1p50V_25C} -condition fresh -cells $cell" \
                      "*write_aged_liberty -corner '$corner typ_1p50V_25C' is not a single name.*" \
    two_conditions_file "-corner $corner -condition {fresh aged10y} -cells $cell -file {$out/$name}" \
                      "*write_aged_liberty -file names one library, and -condition gives 2; use -folder.*" \
    file_and_folder   "-corner $corner -condition fresh -cells $cell -file {$out/$name} -folder $out" \
                      "*write_aged_liberty takes -file or -folder, not both.*" \
    repeated_condition "-corner $corner -condition {fresh fresh} -cells $cell -folder $out" \
                      "*write_aged_liberty: -conditions 'fresh fresh' repeats fresh.*" \
    unknown_condition "-corner $corner -condition Aged -cells $cell" \
                      "*write_aged_liberty: unknown condition 'Aged'*" \
    unknown_cell      "-corner $corner -condition fresh -cells nokit_dff" \
                      "*write_aged_liberty: no cell description for 'nokit_dff'*" \
    repeated_cell     "-corner $corner -condition fresh -cells {$cell $cell}" \
                      "*write_aged_liberty: -cells '$cell $cell' repeats $cell.*" \
    cell_not_plain    "-corner $corner -condition fresh -cells ../x" \
                      "*write_aged_liberty: cell name '../x' is not a plain cell name.*" \
    cells_garbled     "-corner $corner -condition fresh -cells \"$cell \\\{\"" \
                      "*write_aged_liberty: -cells '$cell \{' is not a list*" \
    file_name         "-corner $corner -condition fresh -cells $cell -file {$out/nokit.lib}" \
                      "*write_aged_liberty -file */nokit.lib must be named $name, the library of $corner fresh.*" \
    file_other_condition "-corner $corner -condition aged10y -cells $cell -file {$out/$name}" \
                      "*write_aged_liberty -file */$name must be named undac_${corner}_aged10y.lib*" \
    missing_results   "-corner $corner -condition fresh -cells $cell -file {$out/$name}" \
                      "*write_aged_liberty: results file */results/$corner/fresh/$cell.tcl is missing, made by `make sample BUILD=*`.*" \
    missing_default   "-corner $corner -condition fresh -cells $cell" \
                      "*write_aged_liberty: results file */results/$corner/fresh/$cell.tcl is missing, made by `make sample BUILD=*`.*" \
    run_comment_end   "-corner $corner -condition fresh -cells $cell -folder $out -run {a */ b}" \
                      "*write_aged_liberty: -run 'a \\*/ b' holds '\\*/', which would break the header comment\
                       of the Liberty file; give a text without '/\\*' or '\\*/'.*" \
    run_comment_start "-corner $corner -condition fresh -cells $cell -folder $out -run {a /* b}" \
                      "*write_aged_liberty: -run 'a /\\* b' holds '/\\*', which would break*" \
    run_before_cells  "-corner $corner -condition fresh -cells nokit_dff -run {*/}" \
                      "*write_aged_liberty: -run '\\*/' holds '\\*/'*" \
    folder_under_file "-corner $corner -condition fresh -cells $cell -folder {[file join $plain sub]}" \
                      "*write_aged_liberty: cannot make the folder [file join $plain sub] for the library, because\
                       $plain is a file, not a folder.*" \
    folder_is_file    "-corner $corner -condition fresh -cells $cell -folder {$plain}" \
                      "*write_aged_liberty: cannot make the folder $plain for the library, because $plain is a file,\
                       not a folder.*" \
    file_under_file   "-corner $corner -condition fresh -cells $cell -file {[file join $plain $name]}" \
                      "*write_aged_liberty: cannot make the folder $plain for the library, because $plain is a file,\
                       not a folder.*" \
] {
    test liberty_$case_name {
        rejected liberty_$case_name "write_aged_liberty $case_body -root {$liberty_root}"
    } -error $case_error
}
test liberty_rejected_writes_nothing {
    list [file exists $out] [file exists [file join $liberty_root liberty]]
} {0 0}

# ------------------------------------------------------------------
# Flow scripts through sta
# ------------------------------------------------------------------
# A script from the Makefile's writer with a planted bad cell. The error
# stops the script in both runs, but only -exit makes sta exit non-zero.
# Without it the run ends with 0, which is why every flow call uses -exit.
variable planted [file join $folder planted.tcl]
variable planted_root [file join $folder planted]
exec [info nameofexecutable] [file join $::undac::root scripts sta_script.tcl] $planted \
    characterize_cells -cells nokit_dff -corners $corner -conditions {fresh aged10y} \
    -jobs 1 -root $planted_root {;} puts {run went on}

proc run_planted {args} {
    variable planted
    set code [catch {exec sta -no_init -no_splash {*}$args $planted << {} 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
    }
    list $status [string match "*Undac 9112:*characterize_cells: no cell description for 'nokit_dff'*" \
                      $output] [string match "*run went on*" $output]
}

# The failing command's own line is named, not that of the last SDC
# command read.
test planted_line_named {
    set code [catch {exec sta -no_init -no_splash -exit $planted 2>@1} output]
    regexp -inline {Error: \S+, \d+ Undac 9112} $output
} "{Error: [file tail $planted], 3 Undac 9112}"

test planted_script_text {
    set handle [open $planted r]
    set text [read $handle]
    close $handle
    lindex [split [string trim $text] \n] 2
} "characterize_cells -cells nokit_dff -corners $corner -conditions {fresh aged10y} -jobs 1 -root [list $planted_root]"
test script_writer_no_command {
    set empty [file join $folder empty.tcl]
    set code [catch {exec [info nameofexecutable] [file join $::undac::root scripts sta_script.tcl] \
                         $empty {;} 2>@1} output options]
    list [lindex [dict get $options -errorcode] end] [string match "*no command for*" $output] \
        [file exists $empty]
} {2 1 0}
test planted_with_exit    {run_planted -exit} {1 1 0}
test planted_without_exit {run_planted} {0 1 0}
test planted_writes_nothing {file exists $planted_root} 0

# The Makefile's own Liberty step on a root without results must fail
# and leave no library.
test make_liberty_fails {
    set build [file join $folder make_build]
    set code [catch {exec make -s -C $::undac::root liberty BUILD=$build 2>@1} output]
    list $code [string match "*write_aged_liberty: results file*is missing*" $output] \
        [file exists [file join $build liberty]]
} {1 1 0}
test make_sample_runs_sta {
    set output [exec make -n -C $::undac::root sample]
    list [regexp -line {^sta -no_init -no_splash -exit build/sample\.tcl$} $output] \
        [regexp -line {^sta -no_init -no_splash -exit build/liberty\.tcl$} $output] \
        [string match "*characterize_cells -cells '$cell' -corners $corner -conditions 'fresh aged10y'*" $output] \
        [string match "*scripts/characterise.tcl*" $output] [string match "*scripts/liberty.tcl*" $output]
} {1 1 1 0 0}

# ------------------------------------------------------------------
# Library from made-up results
# ------------------------------------------------------------------
# Fresh goes to the default folder under the root and aged10y to a given
# file. Both are read back in the same run.
variable written_root [file join $folder written]
foreach condition {fresh aged10y} {
    ::synthetic::save $written_root $cell $corner $condition \
        [::synthetic::synthetic $cell $corner $condition]
}
variable fresh_path [file join $written_root liberty $corner undac_${corner}_fresh.lib]
variable aged_path  [file join $folder aged_out undac_${corner}_aged10y.lib]
set body {
    write_aged_liberty -corner @CORNER@ -condition fresh -cells @CELL@ -root {@ROOT@}
    write_aged_liberty -corner @CORNER@ -condition aged10y -cells @CELL@ -root {@ROOT@} \
        -file {@AGED@} -run {made-up results}
    read_liberty {@FRESH@}
    read_liberty {@AGED@}
    puts "libraries [lsort [lmap library [get_libs *] {get_name $library}]]"
    puts "cells [llength [get_lib_cells */@CELL@]]"
}
lassign [run_sta written [string map [list @CORNER@ $corner @CELL@ $cell @ROOT@ $written_root \
                                          @AGED@ $aged_path @FRESH@ $fresh_path] $body]] status output

test written_exit_zero {set status} 0
test written_lines {
    regexp -all -inline -line {^wrote .*$} $output
} [list "wrote $fresh_path: $cell at $corner fresh from $written_root" \
       "wrote $aged_path: $cell at $corner aged10y from $written_root"]
test written_read_back {
    list [regexp -line "^libraries undac_${corner}_aged10y undac_${corner}_fresh\$" $output] \
        [regexp -line {^cells 2$} $output]
} {1 1}
test written_no_warning {regexp -nocase {warning|error} $output} 0
test written_run_comment {
    set handle [open $fresh_path r]
    set first [gets $handle]
    close $handle
    string match "*written by the undac Liberty writer from characterize_cells -cells $cell\
                  -corners $corner -conditions fresh -root $written_root \\*/" $first
} 1
test written_given_run {
    set handle [open $aged_path r]
    set first [gets $handle]
    close $handle
    string match "*from made-up results \\*/" $first
} 1
# each withheld arc of the description is printed once for each library
test written_withheld_lines {regexp -all -line {^withheld } $output} \
    [expr {2 * [dict size [dict get [::undac::cell::get $cell] withheld]]}]
test written_no_temporary {
    lsort [lmap path [concat [glob -directory [file dirname $fresh_path] *] \
                             [glob -directory [file dirname $aged_path] *]] {file tail $path}]
} [list undac_${corner}_aged10y.lib undac_${corner}_fresh.lib]


# A latch with two withheld arcs: each is printed after the wrote lines
# with its reason, and both libraries read back without a warning.
variable latch sg13g2_dlhq_1
variable latch_root [file join $folder latch]
foreach condition {fresh aged10y} {
    ::synthetic::save $latch_root $latch $corner $condition \
        [::synthetic::described $latch $corner $condition {}]
}
variable latch_out [file join $folder latch_out]
set body {
    write_aged_liberty -corner @CORNER@ -condition {fresh aged10y} -cells @CELL@ -root {@ROOT@} -folder {@OUT@}
    read_liberty {@OUT@/undac_@CORNER@_fresh.lib}
    read_liberty {@OUT@/undac_@CORNER@_aged10y.lib}
    puts "cells [llength [get_lib_cells */@CELL@]]"
}
lassign [run_sta latch [string map [list @CORNER@ $corner @CELL@ $latch @ROOT@ $latch_root \
                                        @OUT@ $latch_out] $body]] status output

test latch_exit_zero {set status} 0
test latch_withheld_printed {
    set expected [list "wrote $latch_out/undac_${corner}_fresh.lib: $latch at $corner fresh from $latch_root" \
                      "wrote $latch_out/undac_${corner}_aged10y.lib: $latch at $corner aged10y from $latch_root"]
    dict for {key reason} [dict get [::undac::cell::get $latch] withheld] {
        lappend expected "withheld $latch [join $key]: [regsub -all {\s+} [string trim $reason] { }]"
    }
    expr {[regexp -all -inline -line {^(?:wrote|withheld) .*$} $output] eq $expected && [llength $expected] == 4}
} 1
test latch_read_back {
    list [regexp -line {^cells 2$} $output] [regexp -nocase {warning|error} $output]
} {1 0}

}

# ------------------------------------------------------------------
# Probabilities of a request
# ------------------------------------------------------------------
namespace eval ::test_sta {

# write_aged_netlist under an own label with D held high: the netlist
# states the probabilities, and the data pMOS XP1 (gate D, stressed while
# D is low) is shifted less than at the default 0.5.
set probability_root [file join $folder probabilities]
lassign [run_sta probabilities "
set_nbti_mission -years 10
write_aged_netlist -cells $cell -corners $corner -conditions {aged10y d_high} -probabilities {D 1} -root {$probability_root}
"] probability_status probability_output
test probabilities_refused_under_aged10y {
    list $probability_status [string match "*write_aged_netlist: condition aged10y is 10 years*probability of $cell D is 1.0, not 0.5*" $probability_output] \
        [file exists $probability_root]
} {1 1 0}
lassign [run_sta probabilities_own "
set_nbti_mission -years 10
write_aged_netlist -cells $cell -corners $corner -conditions d_high -probabilities {D 1} -root {$probability_root}
write_aged_netlist -cells $cell -corners $corner -conditions aged10y -root {$probability_root}
"] probability_status probability_output
proc netlist_shift {root view device} {
    set handle [open [file join $root netlist $view sg13g2_dfrbp_1.sp] r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^VAGE_$device \\S+ \\S+ DC (\\S+)\$" $text -> volts]} {
        error "no source of $device"
    }
    list [regexp -line {^\* probabilities CLK 0.5 D 1.0 RESET_B 1.0$} $text] $volts
}
test probabilities_written {
    list $probability_status [lindex [netlist_shift $probability_root ${corner}_d_high XP1] 0]
} {0 1}
test probabilities_move_the_shift {
    set high [lindex [netlist_shift $probability_root ${corner}_d_high XP1] 1]
    set default [lindex [netlist_shift $probability_root ${corner}_aged10y XP1] 1]
    list [expr {$high < $default}] [format %.4f $default]
} {1 0.0344}
# a second set of probabilities under the same label is refused, naming both
lassign [run_sta probabilities_second "
set_nbti_mission -years 10
write_aged_netlist -cells $cell -corners $corner -conditions d_high -probabilities {D 0.9} -root {$probability_root}
"] probability_status probability_output
test probabilities_second_refused {
    list $probability_status [string match "*write_aged_netlist: condition d_high of the 1.20 V domain*bound to*probabilities CLK 0.5 D 1.0 RESET_B 1.0*this request gives $cell*probabilities CLK 0.5 D 0.9 RESET_B 1.0*" $probability_output]
} {1 1}

}

# ------------------------------------------------------------------
# Refused commands change nothing
# ------------------------------------------------------------------
namespace eval ::test_sta {

# write_aged_netlist, each case on a root of its own that must still be
# missing afterwards
foreach {case_name case_body case_error} [list \
    second_cell       "-cells {$cell sg13g2_dlhq_1} -corners $corner -conditions aged10y -probabilities {CLK 0.2}" \
                      "*write_aged_netlist: -probabilities names CLK, which is no input of sg13g2_dlhq_1*" \
    fresh_only        "-cells $cell -corners $corner -conditions fresh -probabilities {D 1}" \
                      "*write_aged_netlist: -probabilities 'D 1' would be used by no condition of -conditions 'fresh',\
                       because fresh has no stress*" \
    pin_twice         "-cells $cell -corners $corner -conditions aged10y -probabilities {D 0.5 D 0.7}" \
                      "*write_aged_netlist: cell $cell: probabilities 'D 0.5 D 0.7' name D twice.*" \
    hex               "-cells $cell -corners $corner -conditions aged10y -probabilities {D 0x1}" \
                      "*write_aged_netlist: cell $cell: probability of D '0x1' is not a number*" \
    million           "-cells $cell -corners $corner -conditions aged1000000y" \
                      "*write_aged_netlist: condition aged1000000y is 1000000 years; agedNy needs N greater than zero\
                       and at most 100 years.*" \
] {
    set case_root [file join $folder netlist_refused $case_name]
    test netlist_$case_name {
        rejected netlist_$case_name "write_aged_netlist $case_body -root {$case_root}"
    } -error $case_error
    test netlist_${case_name}_writes_nothing {file exists $case_root} 0
}

# One session: refused calls of every command that takes probabilities,
# a model or a mission, on a root that holds a fresh netlist, then the
# default calls. The default characterize_cells is not run here, as it
# would start the sessions; its own request check is called instead.
variable refused_root [file join $folder refused]
set body {
    proc listing {folder} {@LISTING@}
    write_aged_netlist -cells @CELL@ -corners @CORNER@ -conditions fresh -root {@ROOT@}
    set before [listing {@ROOT@}]
    set refused 0
    foreach call {
        {write_aged_netlist -cells {@CELL@ sg13g2_dlhq_1} -corners @CORNER@ -conditions aged10y -probabilities {CLK 0.2} -root {@ROOT@}}
        {characterize_cells -cells {@CELL@ sg13g2_dlhq_1} -corners @CORNER@ -conditions aged10y -probabilities {CLK 0.2} -jobs 1 -root {@ROOT@}}
        {write_aged_netlist -cells {sg13g2_dlhq_1 @CELL@} -corners @CORNER@ -conditions mine -probabilities {GATE 0.9} -root {@ROOT@}}
        {characterize_cells -cells {sg13g2_dlhq_1 @CELL@} -corners @CORNER@ -conditions mine -probabilities {GATE 0.9} -jobs 1 -root {@ROOT@}}
        {write_aged_netlist -cells @CELL@ -corners @CORNER@ -conditions fresh -probabilities {D 1} -root {@ROOT@}}
        {characterize_cells -cells @CELL@ -corners @CORNER@ -conditions fresh -probabilities {D 1} -jobs 1 -root {@ROOT@}}
        {characterize_cells -cells @CELL@ -corners @CORNER@ -conditions aged10y -jobs @PAST@ -root {@ROOT@}}
        {report_stress_duty -cell @CELL@ -probabilities {D 0.5 D 0.7} -root {@ROOT@}}
        {set_nbti_model -A 0x320}
        {set_nbti_model -A 900 -B -1}
        {set_nbti_model -file {@CASES@/nbti_garbled.tcl}}
        {set_nbti_mission -years 1e6}
        {set_nbti_mission -years 5 -vdd 1.7}
    } {
        if {[catch $call message]} {
            incr refused
        } else {
            puts "taken: $call"
        }
    }
    puts "refused $refused"
    puts "probabilities [list $::undac::flow::probabilities]"
    puts "mission [list $::undac::flow::mission]"
    puts "model [dict get [::undac::flow::parameters] A] [dict get [::undac::flow::parameters] B]"
    puts "unchanged [expr {[listing {@ROOT@}] eq $before}]"
    puts "check [list [::undac::flow::check_request {@CELL@} @CORNER@ aged10y {@ROOT@} 1]]"
    puts "== stress"
    report_stress_duty -cell @CELL@ -root {@ROOT@}
    puts "== netlist"
    write_aged_netlist -cells @CELL@ -corners @CORNER@ -conditions aged10y -root {@ROOT@}
    set_nbti_mission -years 10
    write_aged_netlist -cells sg13g2_dlhq_1 -corners @CORNER@ -conditions mine -root {@ROOT@}
    puts "bound [list [dict get [::undac::flow::binding {@ROOT@} @CORNER@ mine] probabilities]]"
    puts "== end"
}
lassign [run_sta refused [string map [list @LISTING@ [info body ::harness::listing] @CELL@ $cell @CORNER@ $corner @ROOT@ $refused_root @CASES@ $cases \
                                          @PAST@ [expr {[::undac::flow::cpu_count] + 1}]] $body]] status output

test refused_exit_zero {set status} 0
test refused_every_call {
    list [regexp -line {^refused 13$} $output] [regexp -line {^taken: } $output]
} {1 0}
test refused_session_kept {
    list [regexp -line {^probabilities \{\}$} $output] [regexp -line {^mission \{\}$} $output] \
        [regexp -line {^model 800 300$} $output]
} {1 1 1}
test refused_root_unchanged {regexp -line {^unchanged 1$} $output} 1
test refused_then_request_check {regexp -line {^check \{\}$} $output} 1
test refused_then_stress_default {
    string match "*Stress of $cell at $corner aged10y, 10 years at 1.200 V and 125.0 C,\
                  probabilities CLK 0.5 D 0.5 RESET_B 1.0, devices in netlist order*" \
        [section $output "== stress" "== netlist"]
} 1

# The aged10y netlist equals the one written in a session of its own
# under the probabilities root.
test refused_then_netlist_default {
    set texts {}
    foreach root [list $refused_root $probability_root] {
        set handle [open [file join $root netlist ${corner}_aged10y $cell.sp] r]
        lappend texts [read $handle]
        close $handle
    }
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] \
        [regexp -line {^\* probabilities CLK 0.5 D 0.5 RESET_B 1.0$} [lindex $texts 0]]
} {1 1}
test refused_then_label_defaults {
    regexp -line {^bound \{sg13g2_dlhq_1 \{D 0.5 GATE 0.5\}\}$} $output
} 1

# A session on one allowed CPU takes -jobs 1 and refuses 2 by that count,
# as make under taskset -c 0,1 is refused 3.
test jobs_under_taskset {
    set cpu [lindex [::undac::flow::allowed_cpus] 0]
    set root [file join $folder taskset]
    set script [file join $folder taskset.tcl]
    set handle [open $script w]
    puts $handle "[list lappend auto_path $::undac::root]\npackage require undac"
    puts $handle "puts \"count \[::undac::flow::cpu_count\]\""
    puts $handle "puts \"one \[list \[::undac::flow::check_request $cell $corner fresh [list $root] 1\]\]\""
    puts $handle "characterize_cells -cells $cell -corners $corner -conditions fresh -jobs 2 -root [list $root]"
    close $handle
    catch {exec taskset -c $cpu sta -no_init -no_splash -exit $script 2>@1} output
    list [regexp -line {^count 1$} $output] [regexp -line {^one \{\}$} $output] \
        [string match "*characterize_cells: -jobs 2 is above the number of CPUs that this process may use, 1.*" $output] \
        [file exists $root]
} {1 1 1 0}

}
