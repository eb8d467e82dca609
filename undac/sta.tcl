# ------------------------------------------------------------------
# sta.tcl : NBTI model, flow and Liberty commands of OpenSTA
# ------------------------------------------------------------------
# The parameter table and the example file are read by the report
# scripts in plain tclsh as well. The commands exist only inside sta, so tclsh stops reading after
# the table.
namespace eval ::undac::sta {
    variable parameter_table {
        A       um^-2   {density of traps charged at the start of stress}
        B       um^-2   {trap density per e-fold of capture time}
        tc_min  s       {capture time window at T0, lower end}
        tc_max  s       {capture time window at T0, upper end}
        te_min  s       {emission time window, lower end}
        te_max  s       {emission time window, upper end}
        Ea      eV      {capture activation energy}
        Ew      eV      {width of the U-shaped density}
        Eg      eV      {band gap}
        EF_s0   eV      {Fermi level in stress at V0, above the valence band edge}
        EF_r    eV      {Fermi level in relaxation}
        beta    eV/V    {Fermi level shift per volt of stress supply}
        V0      V       {reference stress supply}
    }
    variable example_file [file join $::undac::root undac nbti_example.tcl]
}

if {[info commands ::sta::define_cmd_args] eq ""} {
    return
}

namespace eval ::undac::sta {
    # Error ids start at 9100, above the ids of OpenSTA's own Tcl
    # commands (up to 2518 in OpenSTA 3.1.0).
    variable ids {
        ambiguous    9100
        not_number   9101
        model        9102
        mission      9103
        worked       9104
        stress       9105
        no_cell      9106
        no_stress    9107
        both_cells   9108
        instance     9109
        activity     9110
        needs        9111
        characterize 9112
        liberty      9113
        netlist      9114
    }

    # worked point and stress report defaults
    variable defaults {
        corner    typ_1p20V_25C
        condition aged10y
        duty      0.5
        W         0.42
        L         0.13
        root      build
    }
}

# ------------------------------------------------------------------
# Argument helpers
# ------------------------------------------------------------------
# The message does not start with "Error", so OpenSTA's script reader
# puts the file and line of the failing command in front of it.
# sta_error is not used, because it names the line of the last SDC
# command read instead, and returns quietly for a suppressed id.
proc ::undac::sta::fail {kind message} {
    variable ids
    error "Undac [dict get $ids $kind]: $message"
}

# parse_key_args takes the first key that starts with a word it does not
# know, so -E would set Ea silently. Each prefix is widened here to its
# key, and a prefix of several keys is an error.
proc ::undac::sta::whole_keys {command words keys} {
    set result {}
    set index 0
    while {$index < [llength $words]} {
        set word [lindex $words $index]
        incr index
        if {![::sta::is_keyword_arg $word]} {
            lappend result $word
            continue
        }
        if {$word ni $keys} {
            set matches {}
            foreach key $keys {
                if {[string first $word $key] == 0} {
                    lappend matches $key
                }
            }
            if {[llength $matches] > 1} {
                fail ambiguous "$command $word is ambiguous ([join $matches {, }])."
            }
            if {[llength $matches] == 0} {
                lappend result $word
                continue
            }
            set word [lindex $matches 0]
        }
        lappend result $word
        if {$index < [llength $words]} {
            lappend result [lindex $words $index]
            incr index
        }
    }
    return $result
}

proc ::undac::sta::number {command key value} {
    if {[catch {::undac::model::real $key $value}]} {
        fail not_number "$command $key '$value' is not a number."
    }
    return $value
}

# Runs SCRIPT in the caller. A package error is raised again under the
# command's name.
proc ::undac::sta::checked {command kind script} {
    set code [catch {uplevel 1 $script} result options]
    if {$code == 1 && [regsub {^undac: } $result {} message]} {
        fail $kind "$command: [string trimright $message .]."
    }
    if {$code} {
        dict incr options -level
        return -options $options $result
    }
    return $result
}

proc ::undac::sta::option {keys_name key} {
    variable defaults
    upvar 1 $keys_name keys
    if {[info exists keys(-$key)]} {
        return $keys(-$key)
    }
    return [dict get $defaults $key]
}

# The value of KEY as given, or FALLBACK. A value passed through expr
# would lose its form (expr turns 0x1 into 1 and 010 into 8), so the
# checks would never see it.
proc ::undac::sta::given {keys_name key fallback} {
    upvar 1 $keys_name keys
    if {[info exists keys($key)]} {
        return $keys($key)
    }
    return $fallback
}

proc ::undac::sta::required {command keys_name names} {
    upvar 1 $keys_name keys
    foreach name $names {
        if {![info exists keys($name)]} {
            fail needs "$command needs $name."
        }
    }
}

# A value that must name exactly one corner or condition, because a
# list would make the writer produce several libraries.
proc ::undac::sta::single {command key value} {
    if {[catch {llength $value} count] || $count != 1 || [lindex $value 0] ne $value} {
        fail liberty "$command $key '$value' is not a single name."
    }
    return $value
}

# ------------------------------------------------------------------
# Worked point
# ------------------------------------------------------------------
# Every value comes from the model procedures, except T and the stress
# time, which are printed for reading and feed nothing.
proc ::undac::sta::worked_point {spec corner duty W L root} {
    set mission [dict get $spec mission]
    set params  [dict get $spec parameters]
    set temp    [dict get $mission temp]
    set seconds [expr {[dict get $mission years]*$::undac::model::year}]
    set oxide   [::undac::kit::pmos_oxide $corner]

    # model chain, checked before the bench runs
    set result [::undac::model::shift $duty $W $L $mission $params $oxide]
    lassign [::undac::model::tc_at $temp $params] tc_low tc_high
    set closed [::undac::model::kinetic_closed_form $seconds $temp $params]
    set level  [::undac::model::fermi_level $duty [dict get $mission vdd] $params]
    set single [::undac::model::eta $W $L $oxide]

    # minimum pMOS threshold by ngspice
    set vth0_min [::undac::model::vth0_min $corner [file join $root run vth0 $corner]]
    set initial  [::undac::model::initial_sigma $W $L $vth0_min]

    set integral [dict get $result integral]
    set cox [::undac::model::cox $oxide]
    return [dict create \
        t          $seconds \
        T          [expr {$temp + 273.15}] \
        tc_min     $tc_low \
        tc_max     $tc_high \
        integral   $integral \
        closed     $closed \
        difference [expr {100.0*($integral - $closed)/$closed}] \
        EF_eff     $level \
        f          [dict get $result f] \
        Nmean      [dict get $result nmean] \
        tox        [dict get $oxide tox] \
        epsrox     [dict get $oxide epsrox] \
        Cox        $cox \
        eta        $single \
        dVth       [dict get $result dvth] \
        sigma_dVth [dict get $result sigma] \
        Vth0_min   $vth0_min \
        sigma_Vth0 $initial]
}

# ------------------------------------------------------------------
# Instance activity
# ------------------------------------------------------------------
# Probability of one input pin from its activity {density duty origin},
# its simulated logic value and the names of the clocks that reach it,
# returned as {probability source}. A pin held at 0 or 1 by case analysis
# or a tie takes that level, because OpenSTA 3.1.0 leaves such a pin at
# the input default duty of 0.5 in its activity. A clock pin behind a
# clock gate has the origin propagated, so the clocks that reach it decide
# whether it is clocked, and its duty is the propagated one.
proc ::undac::sta::pin_probability {command instance pin activity level clock clocks} {
    set where "$command -instance $instance"
    if {[llength $activity] != 3} {
        fail activity "$where: pin $pin has the activity '$activity', not density, duty and origin."
    }
    lassign $activity density duty origin
    if {$level in {0 1}} {
        return [list [expr {double($level)}] constant]
    }
    if {$pin eq $clock && $origin ne "clock" && [llength $clocks] == 0} {
        fail activity "$where: pin $pin has no clock (activity origin $origin);\
                       define it with create_clock."
    }
    if {$origin in {unknown constant}} {
        fail activity "$where: pin $pin has no duty to read (activity origin $origin,\
                       logic value $level)."
    }
    if {![string is double -strict $duty] || !($duty >= 0.0 && $duty <= 1.0)} {
        fail activity "$where: pin $pin has the activity duty '$duty', not a number within 0 to 1."
    }
    if {$pin eq $clock && $origin ne "clock"} {
        set origin "$origin ([expr {[llength $clocks] == 1 ? "clock" : "clocks"}] [join $clocks])"
    }
    return [list [expr {double($duty)}] $origin]
}

# Cell of an instance of the linked design and {probability source} of
# every input pin of its description. The pins of USER take the user's
# value, and their activity is not read.
proc ::undac::sta::instance_inputs {command name user} {
    if {![::sta::network_is_linked]} {
        fail instance "$command -instance $name: no design is linked."
    }
    set found [::sta::get_cells -quiet $name]
    if {[llength $found] == 0} {
        fail instance "$command -instance $name: no such instance in the linked design."
    }
    if {[llength $found] > 1} {
        fail instance "$command -instance $name matches [llength $found] instances."
    }
    set instance [lindex $found 0]
    set cell [::sta::get_property $instance ref_name]
    set description [checked $command stress {::undac::cell::get $cell}]
    if {![dict exists $description clock]} {
        fail stress "$command: the description of $cell names no clock pin."
    }
    set clock [dict get $description clock]

    # user probabilities, before any activity
    set chances [checked $command stress {::undac::duty::probabilities $cell $user}]

    set inputs [dict create]
    foreach pin [dict get $description inputs] {
        set object [$instance find_pin $pin]
        if {$object eq "NULL"} {
            fail instance "$command -instance $name: the instance has no pin $pin of $cell."
        }
        if {[dict exists $user $pin]} {
            dict set inputs $pin [list [dict get $chances $pin] user]
            continue
        }
        set clocks [lmap source [::sta::get_property $object clocks] {
            ::sta::get_property $source name
        }]
        dict set inputs $pin [pin_probability $command $name $pin \
                                  [::sta::get_property $object activity] \
                                  [::sta::pin_sim_logic_value $object] $clock $clocks]
    }
    return [list $cell $inputs]
}

# Where each probability of an instance came from, for the title line.
proc ::undac::sta::source_text {inputs user} {
    set groups [dict create activity {} "logic constant" {} user {}]
    foreach {pin entry} $inputs {
        lassign $entry probability origin
        if {[dict exists $user $pin]} {
            dict lappend groups user $pin
        } elseif {$origin eq "constant"} {
            dict lappend groups "logic constant" $pin
        } else {
            dict lappend groups activity "$pin $origin"
        }
    }
    set parts {}
    foreach {group pins} $groups {
        lappend parts "$group: [expr {[llength $pins] ? [join $pins {, }] : {none}}]"
    }
    return [join $parts "; "]
}

# ------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------
namespace eval ::sta {

define_cmd_args "set_nbti_model" {[-file parameter_file] [-A um^-2] [-B um^-2]\
    [-tc_min s] [-tc_max s] [-te_min s] [-te_max s] [-Ea eV] [-Ew eV] [-Eg eV]\
    [-EF_s0 eV] [-EF_r eV] [-beta eV/V] [-V0 V]}

# A parameter file is a whole set that must give A and B, so a constant
# it leaves out returns to its default. Keys are laid over it.
proc set_nbti_model { args } {
    set symbols [lmap {symbol unit meaning} $::undac::sta::parameter_table {set symbol}]
    set names [concat -file [lmap symbol $symbols {string cat - $symbol}]]
    set args [::undac::sta::whole_keys "set_nbti_model" $args $names]
    parse_key_args "set_nbti_model" args keys $names flags {}
    check_argc_eq0 "set_nbti_model" $args

    set values [dict create]
    foreach symbol $symbols {
        if {[info exists keys(-$symbol)]} {
            dict set values $symbol \
                [::undac::sta::number "set_nbti_model" -$symbol $keys(-$symbol)]
        }
    }

    ::undac::sta::checked "set_nbti_model" model {
        set params [::undac::flow::parameters]
        if {[info exists keys(-file)]} {
            set params [::undac::model::load_parameters $keys(-file)]
        }
        ::undac::flow::set_parameters [dict merge $params $values]
    }
    return
}

define_cmd_args "set_nbti_mission" {[-years years] [-vdd volts] [-temperature celsius]}

# Keys left out take the condition's own values: the years of its label,
# the nominal supply of the corner's domain and 125 C. An agedNy label
# accepts only a mission equal to its own, so another mission needs a
# label of its own.
proc set_nbti_mission { args } {
    set names {-years -vdd -temperature}
    set args [::undac::sta::whole_keys "set_nbti_mission" $args $names]
    parse_key_args "set_nbti_mission" args keys $names flags {}
    check_argc_eq0 "set_nbti_mission" $args

    set mission [dict create]
    foreach {name key} {-years years -vdd vdd -temperature temp} {
        if {[info exists keys($name)]} {
            dict set mission $key [::undac::sta::number "set_nbti_mission" $name $keys($name)]
        }
    }
    ::undac::sta::checked "set_nbti_mission" mission {
        ::undac::flow::set_mission $mission
    }
    return
}

define_cmd_args "report_nbti_model" {[-corner corner] [-condition agedNy] [-duty duty]\
    [-W um] [-L um] [-root folder]}

proc_redirect report_nbti_model {
    set names {-corner -condition -duty -W -L -root}
    set args [::undac::sta::whole_keys "report_nbti_model" $args $names]
    parse_key_args "report_nbti_model" args keys $names flags {}
    check_argc_eq0 "report_nbti_model" $args

    set corner [::undac::sta::option keys corner]
    set label  [::undac::sta::option keys condition]
    set root   [::undac::sta::option keys root]
    foreach key {duty W L} {
        set $key [::undac::sta::number "report_nbti_model" -$key \
                      [::undac::sta::option keys $key]]
    }

    # The condition takes a cell only for its probabilities, which the
    # worked point does not use, so any described cell will do.
    ::undac::sta::checked "report_nbti_model" worked {
        ::undac::corner $corner
        set cell [lindex [::undac::cell::names] 0]
        if {$cell eq ""} {
            error "undac: no cell description is found under [file join $::undac::root cells]"
        }
        set spec [::undac::flow::condition $cell $corner $label]
    }
    if {![dict exists $spec mission]} {
        ::undac::sta::fail no_stress \
            "report_nbti_model -condition $label has no stress (give agedNy)."
    }
    set point [::undac::sta::checked "report_nbti_model" worked {
        ::undac::sta::worked_point $spec $corner $duty $W $L $root
    }]

    # equations
    report_line "NBTI model"
    report_line ""
    report_line "Equations"
    report_line [string trim [::undac::model::equations] \n]

    # parameters
    set params   [dict get $spec parameters]
    set defaults [::undac::model::defaults]
    set example  [::undac::model::load_parameters $::undac::sta::example_file]
    set columns  "%-7s %-56s %-6s %10s  %s"
    report_line ""
    report_line "Parameters"
    report_line [format $columns symbol meaning unit value status]
    foreach {symbol unit meaning} $::undac::sta::parameter_table {
        set value [dict get $params $symbol]
        if {[dict exists $defaults $symbol]} {
            set status [expr {$value == [dict get $defaults $symbol] ? "default" : "set"}]
        } else {
            set status [expr {$value == [dict get $example $symbol]
                              ? "example, not fitted to SG13G2 silicon" : "set"}]
        }
        report_line [format $columns $symbol $meaning $unit $value $status]
    }

    # mission in force
    set mission $::undac::flow::mission
    set years  [expr {[dict exists $mission years] ? [dict get $mission years] : "from the condition label"}]
    set supply [expr {[dict exists $mission vdd] ? "[dict get $mission vdd] V" : "the nominal supply of the corner's domain"}]
    set temp   [expr {[dict exists $mission temp] ? [dict get $mission temp] : $::undac::flow::stress_temp}]
    report_line ""
    report_line "Mission in force"
    report_line [format "%-20s %s" years $years]
    report_line [format "%-20s %s" "stress supply" $supply]
    report_line [format "%-20s %s C" "stress temperature" $temp]

    # worked point
    set columns "%-22s %14s  %-8s %s"
    report_line ""
    report_line "Worked point at $corner $label\
                 ([::undac::flow::mission_text [dict get $spec mission]])"
    report_line [format $columns quantity value unit source]
    set difference [format "closed form, I(t,T) differs by %+.2f %%" [dict get $point difference]]
    set card "pMOS model card"
    set rows [list \
        duty                $duty                                    ""      "" \
        W                   $W                                       um      "" \
        L                   $L                                       um      "" \
        t                   [dict get $point t]                      s       "" \
        T                   [dict get $point T]                      K       "" \
        tc_min(T)           [dict get $point tc_min]                 s       (M2) \
        tc_max(T)           [dict get $point tc_max]                 s       (M2) \
        I(t,T)              [dict get $point integral]               ""      (M1) \
        ln(t/tc_min)+0.5772 [dict get $point closed]                 ""      $difference \
        EF_eff              [dict get $point EF_eff]                 eV      (M3) \
        f                   [dict get $point f]                      ""      (M4) \
        Nmean               [dict get $point Nmean]                  traps   (M5) \
        tox                 [expr {[dict get $point tox]*1e9}]        nm      $card \
        epsrox              [dict get $point epsrox]                 ""      $card \
        Cox                 [expr {[dict get $point Cox]*1e3}]        fF/um^2 (M6) \
        eta                 [expr {[dict get $point eta]*1e3}]        mV      (M6) \
        dVth                [expr {[dict get $point dVth]*1e3}]       mV      (M7) \
        sigma_dVth          [expr {[dict get $point sigma_dVth]*1e3}] mV      (M7) \
        Vth0_min            [expr {[dict get $point Vth0_min]*1e3}]   mV      "minimum pMOS, ngspice" \
        sigma_Vth0          [expr {[dict get $point sigma_Vth0]*1e3}] mV      (M8)]
    foreach {name value unit note} $rows {
        report_line [string trimright [format $columns $name [format %.6g $value] $unit $note]]
    }
    return
}

define_cmd_args "report_stress_duty" {-cell cell | -instance instance [-corner corner]\
    [-condition agedNy] [-probabilities {pin probability ...} (with -instance, over the activity)]\
    [-root folder]}

# With -instance the probabilities are the duties of the pins' activity in
# the linked design, and -probabilities replaces single pins.
proc_redirect report_stress_duty {
    set names {-cell -instance -corner -condition -probabilities -root}
    set args [::undac::sta::whole_keys "report_stress_duty" $args $names]
    parse_key_args "report_stress_duty" args keys $names flags {}
    check_argc_eq0 "report_stress_duty" $args

    set given [expr {[info exists keys(-cell)] + [info exists keys(-instance)]}]
    if {$given == 0} {
        ::undac::sta::fail no_cell "report_stress_duty needs -cell or -instance."
    }
    if {$given == 2} {
        ::undac::sta::fail both_cells "report_stress_duty takes -cell or -instance, not both."
    }
    set corner [::undac::sta::option keys corner]
    set label  [::undac::sta::option keys condition]
    set root   [::undac::sta::option keys root]
    set user   [::undac::sta::given keys -probabilities ""]
    if {[catch {llength $user}]} {
        ::undac::sta::fail stress "report_stress_duty -probabilities '$user' is not a list\
                                   of pin and probability pairs."
    }
    set probabilities $user
    set sources ""

    # probabilities of an instance
    if {[info exists keys(-instance)]} {
        set instance $keys(-instance)
        lassign [::undac::sta::instance_inputs "report_stress_duty" $instance $user] cell inputs
        set probabilities [dict map {pin entry} $inputs {lindex $entry 0}]
        set subject "instance $instance ($cell)"
        set sources " ([::undac::sta::source_text $inputs $user])"
    } else {
        set cell $keys(-cell)
        set subject $cell
    }

    lassign [::undac::sta::checked "report_stress_duty" stress {
        ::undac::corner $corner
        ::undac::flow::stress_rows $cell $corner $label $root $probabilities
    }] spec rows

    set columns "%-8s %8s %8s %7s %9s %10s %16s %16s"
    report_line "Stress of $subject at $corner $label,\
                 [::undac::flow::mission_text [dict get $spec mission]],\
                 probabilities [dict get $spec probabilities]$sources, devices in netlist order"
    report_line [format $columns device {W (um)} {L (um)} duty Nmean {dVth (mV)} \
                     {sigma_dVth (mV)} {sigma_Vth0 (mV)}]
    foreach row $rows {
        report_line [format $columns [dict get $row name] \
                         [format %.3f [dict get $row W]] \
                         [format %.3f [dict get $row L]] \
                         [format %.3f [dict get $row duty]] \
                         [format %.2f [dict get $row nmean]] \
                         [format %.3f [expr {[dict get $row dvth]*1e3}]] \
                         [format %.4f [expr {[dict get $row sigma]*1e3}]] \
                         [format %.3f [expr {[dict get $row sigma_vth0]*1e3}]]]
    }
    if {[llength $rows]} {
        report_line [format "Vth0_min %.2f mV (minimum pMOS at %s)" \
                         [expr {[dict get [lindex $rows 0] vth0_min]*1e3}] $corner]
    }
    return
}

define_cmd_args "write_aged_netlist" {-cells cells -corners corners -conditions conditions\
    [-probabilities {pin probability ...}] [-root folder]}

# The fresh or aged subcircuit of every cell, corner and condition, as the
# sessions and sign-off read them under ROOT/netlist.
proc write_aged_netlist { args } {
    set names {-cells -corners -conditions -probabilities -root}
    set args [::undac::sta::whole_keys "write_aged_netlist" $args $names]
    parse_key_args "write_aged_netlist" args keys $names flags {}
    check_argc_eq0 "write_aged_netlist" $args
    ::undac::sta::required "write_aged_netlist" keys {-cells -corners -conditions}

    set root [::undac::sta::option keys root]
    set user [::undac::sta::given keys -probabilities ""]
    set paths [::undac::sta::checked "write_aged_netlist" netlist {
        ::undac::flow::with_probabilities $keys(-cells) $keys(-conditions) $user {
            ::undac::flow::write_netlists $keys(-cells) $keys(-corners) $keys(-conditions) $root
        }
    }]
    foreach path $paths {
        puts "wrote $path"
    }
    return
}

define_cmd_args "characterize_cells" {-cells cells -corners corners -conditions conditions\
    [-probabilities {pin probability ...}] [-jobs count] [-root folder] [-withheld run|skip]\
    [-leave {arc ...}]}

# The whole request is checked by the flow before a netlist is written or
# a session is started. Probabilities apply to every cell of the request,
# so each pin must be an input of each cell. -jobs is at most, and by
# default, the number of CPUs that the process may use. -withheld skip
# leaves the arcs that the descriptions withhold out of the sessions, and
# -leave, with it, the arcs it names (each {pin related_pin timing_type},
# an arc of every cell), which the libraries then withhold.
proc characterize_cells { args } {
    set names {-cells -corners -conditions -probabilities -jobs -root -withheld -leave}
    set args [::undac::sta::whole_keys "characterize_cells" $args $names]
    parse_key_args "characterize_cells" args keys $names flags {}
    check_argc_eq0 "characterize_cells" $args
    ::undac::sta::required "characterize_cells" keys {-cells -corners -conditions}

    set root [::undac::sta::option keys root]
    set user [::undac::sta::given keys -probabilities ""]
    set started [clock seconds]
    set sessions [::undac::sta::checked "characterize_cells" characterize {
        set jobs [::undac::sta::given keys -jobs [::undac::flow::cpu_count]]
        set withheld [::undac::sta::given keys -withheld run]
        ::undac::flow::check_withheld $withheld
        ::undac::flow::leave $keys(-cells) [::undac::sta::given keys -leave {}] $withheld
        ::undac::flow::with_probabilities $keys(-cells) $keys(-conditions) $user {
            ::undac::flow::characterize $keys(-cells) $keys(-corners) $keys(-conditions) $root $jobs $withheld
        }
    }]
    puts [format "characterised in %.1f min: %d %s under %s (cells %s, corners %s, conditions %s)" \
              [expr {([clock seconds] - $started) / 60.0}] $sessions \
              [expr {$sessions == 1 ? "session" : "sessions"}] $root \
              $keys(-cells) $keys(-corners) $keys(-conditions)]
    return
}

define_cmd_args "write_aged_liberty" {-corner corner -condition conditions -cells cells\
    [-file path | -folder folder] [-root folder] [-run text] [-leave {arc ...}]}

# The libraries are written through the writer of whole sets, so no file
# is replaced until every library of the call has been made, and a fresh
# and aged pair written together always comes from one call. A name is
# fixed by the corner and condition, so -file (one condition only) just
# chooses the folder. Without -run the first comment gives the commands
# that made the results, from the settings stored with them. The arcs
# that the descriptions withhold are printed after the libraries, as
# every library of the call leaves them out. -leave names the arcs that
# the sessions left out (characterize_cells -leave), which are withheld.
proc write_aged_liberty { args } {
    set names {-corner -condition -cells -file -folder -root -run -leave}
    set args [::undac::sta::whole_keys "write_aged_liberty" $args $names]
    parse_key_args "write_aged_liberty" args keys $names flags {}
    check_argc_eq0 "write_aged_liberty" $args
    ::undac::sta::required "write_aged_liberty" keys {-corner -condition -cells}

    set corner     [::undac::sta::single "write_aged_liberty" -corner $keys(-corner)]
    set conditions $keys(-condition)
    set cells      $keys(-cells)
    set root       [::undac::sta::option keys root]
    ::undac::sta::checked "write_aged_liberty" liberty {
        if {[info exists keys(-run)]} {
            ::undac::liberty::check_run $keys(-run)
        }
        ::undac::liberty::check_lists $cells [list $corner] $conditions
        ::undac::corner $corner
        foreach cell $cells {
            ::undac::kit::check_name cell $cell
            ::undac::cell::get $cell
        }
        ::undac::flow::leave $cells [::undac::sta::given keys -leave {}] skip
    }

    if {[info exists keys(-file)] && [info exists keys(-folder)]} {
        ::undac::sta::fail liberty "write_aged_liberty takes -file or -folder, not both."
    }
    if {[info exists keys(-file)]} {
        if {[llength $conditions] != 1} {
            ::undac::sta::fail liberty "write_aged_liberty -file names one library, and -condition gives\
                                        [llength $conditions]; use -folder."
        }
        set name [::undac::liberty::library_name $corner $conditions].lib
        if {[file tail $keys(-file)] ne $name} {
            ::undac::sta::fail liberty "write_aged_liberty -file $keys(-file) must be named $name,\
                                        the library of $corner $conditions."
        }
        set folder [file dirname $keys(-file)]
    } elseif {[info exists keys(-folder)]} {
        set folder $keys(-folder)
    } else {
        set folder [file join $root liberty $corner]
    }
    if {[info exists keys(-run)]} {
        set run $keys(-run)
    } else {
        set run [::undac::sta::checked "write_aged_liberty" liberty {
            foreach condition $conditions {
                ::undac::flow::check_label $condition
            }
            ::undac::flow::check_folder $folder "the library"
            ::undac::liberty::run_text $cells $corner $conditions $root
        }]
    }

    set paths [::undac::sta::checked "write_aged_liberty" liberty {
        ::undac::liberty::write_libraries $cells [list $corner] $conditions $root $folder $run
    }]
    foreach path $paths condition $conditions {
        puts "wrote $path: [join $cells {, }] at $corner $condition from $root"
    }
    foreach arc [::undac::liberty::withheld_arcs $cells] {
        lassign $arc cell key reason
        puts "withheld $cell [join $key]: $reason"
    }
    return
}

}

namespace eval :: {
    namespace import ::sta::set_nbti_model ::sta::set_nbti_mission \
        ::sta::report_nbti_model ::sta::report_stress_duty \
        ::sta::characterize_cells ::sta::write_aged_liberty ::sta::write_aged_netlist
}
