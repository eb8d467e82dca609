# ------------------------------------------------------------------
# duty.tcl : pMOS stress duty from a state walk
# ------------------------------------------------------------------
namespace eval ::undac::duty {
    variable deck [file join $::undac::root decks state_walk.sp]

    # Walk timing, s. Floating stack nodes keep charging by subthreshold
    # current for tens of nanoseconds, so the hold is long enough for them
    # to pass the settle limit as well.
    variable timing {
        step      0.5e-9
        ramp      50e-12
        hold      20e-9
        gap       0.2e-9
        max_step  100e-12
    }

    # settle limits: distance from a rail as a fraction of VDD, and the
    # largest change between the two samples of a hold, V
    variable margin 0.10
    variable drift  1e-3

    # walk results by {cell corner vdd}
    variable walks [dict create]
}

# ------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------

# Liberty Boolean expression as a Tcl expression over pin levels: pins,
# 0 and 1, ! for not, * or & for and, + or | for or, ^ for xor, and
# parentheses. Returns {tcl pins}.
proc ::undac::duty::expression {text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!*&+|^()]|\S} $text]
    set tcl ""
    set pins {}
    foreach token $tokens {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                append tcl " \$level($token)"
                if {$token ni $pins} {
                    lappend pins $token
                }
            }
            {^[01]$}    { append tcl " $token" }
            {^!$}       { append tcl " !" }
            {^[*&]$}    { append tcl " &&" }
            {^[+|]$}    { append tcl " ||" }
            {^\^$}      { append tcl " ^" }
            {^[()]$}    { append tcl " $token" }
            default {
                error "undac: expression '$text' has '$token', which is no pin or operator"
            }
        }
    }
    if {[llength $tokens] == 0} {
        error "undac: expression '$text' is empty"
    }
    array set level {}
    foreach pin $pins {
        set level($pin) 0
    }
    if {[catch {expr $tcl} message]} {
        error "undac: expression '$text' is garbled ($message)"
    }
    return [list $tcl $pins]
}

# Value 0 or 1 of an expression for LEVELS ({pin level ...}).
proc ::undac::duty::evaluate {text levels} {
    lassign [expression $text] tcl pins
    array set level {}
    foreach pin $pins {
        if {![dict exists $levels $pin]} {
            error "undac: expression '$text' needs the level of $pin"
        }
        set level($pin) [dict get $levels $pin]
    }
    # the translated text is evaluated as an expression of its own
    return [expr "($tcl) ? 1 : 0"]
}

# Probability that an expression is 1, for independent inputs with the
# probabilities CHANCE ({pin p ...}).
proc ::undac::duty::chance_of {text chance} {
    lassign [expression $text] tcl pins
    set total 0.0
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels [dict create]
        set weight 1.0
        set index 0
        foreach pin $pins {
            set bit [expr {($code >> $index) & 1}]
            incr index
            set p [dict get $chance $pin]
            set weight [expr {$weight * ($bit ? $p : 1.0 - $p)}]
            dict set levels $pin $bit
        }
        if {[evaluate $text $levels]} {
            set total [expr {$total + $weight}]
        }
    }
    return $total
}

# ------------------------------------------------------------------
# Storage
# ------------------------------------------------------------------

# Storage element of a cell: kind (ff or latch), control {pin active}
# (the clock edge or the enable level), data (the next_state or data_in
# expression), clear and preset {pin asserted}, and both (the stored
# value while clear and preset are both asserted, or ""). A description
# whose sequential group is no ff or latch gives the element as storage.
proc ::undac::duty::storage {cell} {
    set description [::undac::cell::get $cell]
    set spec [dict get $description sequential]
    if {[dict exists $description storage]} {
        set spec [dict get $description storage]
    }
    if {[catch {dict size $spec}]} {
        error "undac: cell $cell: storage '$spec' is not a list of keys and values"
    }
    set inputs [dict get $description inputs]
    set group [expr {[dict exists $spec group] ? [dict get $spec group] : ""}]
    switch -- $group {
        ff      { set keys {clocked_on next_state} }
        latch   { set keys {enable data_in} }
        default {
            error "undac: cell $cell: the state walk needs an ff or latch storage element, not '$group'"
        }
    }
    foreach key $keys {
        if {![dict exists $spec $key]} {
            error "undac: cell $cell: the $group group lacks $key"
        }
    }
    lassign $keys control_key data_key
    set result [dict create kind $group both ""]
    dict set result control [pin_level $cell $control_key [dict get $spec $control_key] $inputs]
    set data [dict get $spec $data_key]
    foreach pin [lindex [expression $data] 1] {
        if {$pin ni $inputs} {
            error "undac: cell $cell: $data_key '$data' names '$pin', which is not an input"
        }
    }
    dict set result data $data

    foreach key {clear preset} {
        if {[dict exists $spec $key]} {
            dict set result $key [pin_level $cell $key [dict get $spec $key] $inputs]
        }
    }
    if {[dict exists $spec clear_preset_var1]} {
        set value [dict get $spec clear_preset_var1]
        if {$value ni {H L}} {
            error "undac: cell $cell: clear_preset_var1 '$value' is not H or L"
        }
        dict set result both [expr {$value eq "H" ? 1 : 0}]
    }
    return $result
}

# {pin active} of an expression that is a pin or an inverted pin.
proc ::undac::duty::pin_level {cell key text inputs} {
    if {[regexp {^!(\w+)$} $text -> pin]} {
        set active 0
    } elseif {[regexp {^\w+$} $text]} {
        set pin $text
        set active 1
    } else {
        error "undac: cell $cell: $key '$text' is not a pin or an inverted pin"
    }
    if {$pin ni $inputs} {
        error "undac: cell $cell: $key pin '$pin' is not an input"
    }
    return [list $pin $active]
}

# ------------------------------------------------------------------
# States
# ------------------------------------------------------------------

# Default probabilities of the description with the user's values laid
# over them. Every value is checked, the user's and the defaults. A pin
# given twice is refused, because a dict would keep the last value
# without a word.
proc ::undac::duty::probabilities {cell {user {}}} {
    set description [::undac::cell::get $cell]
    set inputs [dict get $description inputs]
    set defaults [dict get $description probabilities]
    if {[catch {llength $user} count] || $count % 2 != 0} {
        error "undac: cell $cell: probabilities '$user' are not pin and value pairs"
    }
    set named {}
    foreach {pin value} $user {
        if {$pin in $named} {
            error "undac: cell $cell: probabilities '$user' name $pin twice"
        }
        lappend named $pin
    }
    foreach pin $inputs {
        if {![dict exists $defaults $pin]} {
            error "undac: cell $cell: the description gives no probability for input $pin"
        }
    }
    foreach {pin value} $defaults {
        if {$pin ni $inputs} {
            error "undac: cell $cell: the description gives a probability for '$pin', which is not an input"
        }
    }

    set result [dict create]
    foreach {source values} [list description $defaults user $user] {
        foreach {pin value} $values {
            if {$pin ni $inputs} {
                error "undac: cell $cell: unknown pin '$pin' in the probabilities (inputs: [join $inputs {, }])"
            }
            if {![::undac::model::decimal $value]} {
                error "undac: cell $cell: probability of $pin '$value' is not a number\
                       (a decimal such as 0.5 or 5e-1)"
            }
            if {!($value >= 0.0 && $value <= 1.0)} {
                error "undac: cell $cell: probability of $pin $value is outside 0 to 1"
            }
            dict set result $pin [expr {double($value)}]
        }
    }
    return $result
}

# State key: the input levels in description order, then the stored one.
proc ::undac::duty::key {levels} {
    set words {}
    foreach {pin level} $levels {
        lappend words $pin=$level
    }
    return [join $words " "]
}

proc ::undac::duty::levels {key} {
    set levels [dict create]
    foreach word $key {
        if {![regexp {^(\w+)=([01])$} $word -> pin level]} {
            error "undac: state key '$key' has a garbled word '$word'"
        }
        dict set levels $pin $level
    }
    return $levels
}

# Returns state key -> probability over every combination of input levels
# and stored value. A combination whose clear, preset or open latch forces
# the stored value has one state; any other has two, weighted by the
# probability of the data expression.
proc ::undac::duty::states {cell {probabilities {}}} {
    set description [::undac::cell::get $cell]
    set inputs [dict get $description inputs]
    set chance [probabilities $cell $probabilities]
    set element [storage $cell]
    set stored [dict get $description stored]
    set stored_one [chance_of [dict get $element data] $chance]

    set combinations {{}}
    foreach pin $inputs {
        set grown {}
        foreach combination $combinations {
            lappend grown [concat $combination [list $pin 0]] [concat $combination [list $pin 1]]
        }
        set combinations $grown
    }

    set states [dict create]
    foreach combination $combinations {
        set weight 1.0
        foreach {pin level} $combination {
            set p [dict get $chance $pin]
            set weight [expr {$weight * ($level ? $p : 1.0 - $p)}]
        }
        set forced [forced_value $cell $element $combination]
        if {$forced ne ""} {
            dict set states [key [concat $combination [list $stored $forced]]] $weight
            continue
        }
        dict set states [key [concat $combination [list $stored 0]]] [expr {$weight * (1.0 - $stored_one)}]
        dict set states [key [concat $combination [list $stored 1]]] [expr {$weight * $stored_one}]
    }
    return $states
}

# Stored value forced by an asserted clear or preset or by an open latch,
# or "".
proc ::undac::duty::forced_value {cell element levels} {
    set asserted {}
    foreach {key value} {clear 0 preset 1} {
        if {[dict exists $element $key]} {
            lassign [dict get $element $key] pin active
            if {[dict get $levels $pin] == $active} {
                lappend asserted $key $value
            }
        }
    }
    if {[llength $asserted] == 4} {
        if {[dict get $element both] eq ""} {
            error "undac: cell $cell: clear and preset both asserted in [key $levels], and the description gives no clear_preset_var1"
        }
        return [dict get $element both]
    }
    if {[llength $asserted] == 2} {
        return [lindex $asserted 1]
    }
    if {[dict get $element kind] eq "latch"} {
        lassign [dict get $element control] pin active
        if {[dict get $levels $pin] == $active} {
            return [evaluate [dict get $element data] $levels]
        }
    }
    return ""
}

# Input moves {pin level} that bring the cell from any state to LEVELS
# with VALUE stored. The element is closed and every other input set to
# its level. A free state then writes VALUE through the data expression,
# flipping the fewest data inputs that make it equal VALUE: a flip-flop
# takes a capture edge, a latch opens and closes. The flipped inputs
# return to their levels only after the element has closed, and the
# clock or enable goes to its own level last.
proc ::undac::duty::moves {cell element inputs levels value forced} {
    lassign [dict get $element control] control active
    set asynchronous {}
    foreach key {clear preset} {
        if {[dict exists $element $key]} {
            lappend asynchronous [lindex [dict get $element $key] 0]
        }
    }
    set moves [list [list $control [expr {!$active}]]]
    foreach pin $inputs {
        if {$pin ne $control} {
            lappend moves [list $pin [dict get $levels $pin]]
        }
    }

    if {!$forced} {
        set flipped [flips $cell $element $inputs $levels $value $asynchronous]
        foreach pin $flipped {
            lappend moves [list $pin [expr {![dict get $levels $pin]}]]
        }

        # a flip-flop goes to its clock level from the capture edge, so
        # that a high clock gives no second edge
        lappend moves [list $control $active]
        if {[dict get $element kind] eq "ff"} {
            lappend moves [list $control [dict get $levels $control]]
        } else {
            lappend moves [list $control [expr {!$active}]]
        }
        foreach pin $flipped {
            lappend moves [list $pin [dict get $levels $pin]]
        }
    }
    lappend moves [list $control [dict get $levels $control]]
    return $moves
}

# Fewest data inputs to flip from LEVELS so that the data expression
# gives VALUE, the first such set in the description's input order, so a
# scan flip-flop writes through D or SCD before it moves SCE. The clock or
# enable and the clear and preset are never flipped.
proc ::undac::duty::flips {cell element inputs levels value fixed} {
    set data [dict get $element data]
    set used [lindex [expression $data] 1]
    set candidates {}
    foreach pin $inputs {
        if {$pin in $used && $pin ne [lindex [dict get $element control] 0] && $pin ni $fixed} {
            lappend candidates $pin
        }
    }
    set count [llength $candidates]
    for {set size 0} {$size <= $count} {incr size} {
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set chosen {}
            for {set bit 0} {$bit < $count} {incr bit} {
                if {($code >> $bit) & 1} {
                    lappend chosen [lindex $candidates $bit]
                }
            }
            if {[llength $chosen] != $size} {
                continue
            }
            set trial $levels
            foreach pin $chosen {
                dict set trial $pin [expr {![dict get $levels $pin]}]
            }
            if {[evaluate $data $trial] == $value} {
                return $chosen
            }
        }
    }
    error "undac: cell $cell: no setting of the data inputs stores $value in state [key $levels]"
}

# ------------------------------------------------------------------
# Walk
# ------------------------------------------------------------------

proc ::undac::duty::supply {corner mission_vdd} {
    set vdd [dict get [::undac::corner $corner] vdd]
    if {$mission_vdd ne ""} {
        if {![string is double -strict $mission_vdd] || !($mission_vdd > 0.0)} {
            error "undac: mission VDD '$mission_vdd' is not a positive number"
        }
        set vdd $mission_vdd
    }
    return [expr {double($vdd)}]
}

# Every net of the subcircuit with its name in the walk deck: ports as
# top-level nets, internal nodes inside X1.
proc ::undac::duty::nodes {subckt} {
    set nodes [dict create]
    foreach port [dict get $subckt ports] {
        dict set nodes $port $port
    }
    foreach device [dict get $subckt devices] {
        if {[dict get $device kind] ni {pmos nmos}} {
            continue
        }
        foreach terminal {drain gate source bulk} {
            set node [dict get $device $terminal]
            if {![dict exists $nodes $node]} {
                dict set nodes $node x1.$node
            }
        }
    }
    return $nodes
}

# Input edges of the walk: the moves of each state one step apart, then a
# hold, with two samples at the end of the hold.
proc ::undac::duty::schedule {cell states vdd} {
    variable timing
    set description [::undac::cell::get $cell]
    set inputs [dict get $description inputs]
    set element [storage $cell]
    set stored [dict get $description stored]
    set step [dict get $timing step]
    set ramp [dict get $timing ramp]
    set hold [dict get $timing hold]
    set gap  [dict get $timing gap]

    # start with the clear asserted and every other input low
    set start [dict create]
    foreach pin $inputs {
        dict set start $pin 0
    }
    if {[dict exists $element clear]} {
        lassign [dict get $element clear] pin active
        dict set start $pin $active
    }
    set edges [dict create]
    foreach pin $inputs {
        dict set edges $pin {}
    }

    set slots {}
    set time 0.0
    foreach key $states {
        set levels [levels $key]
        set value [dict get $levels $stored]
        dict unset levels $stored
        set forced [expr {[forced_value $cell $element $levels] ne ""}]
        set moves [moves $cell $element $inputs $levels $value $forced]
        set number 0
        foreach move $moves {
            lassign $move pin level
            incr number
            dict lappend edges $pin [list [expr {$time + $number * $step}] $ramp [expr {$level * $vdd}]]
        }
        set late [expr {$time + [llength $moves] * $step + $hold}]
        lappend slots [list $key [expr {$late - $gap}] $late]
        set time $late
    }

    set stimulus [dict create]
    foreach pin $inputs {
        dict set stimulus $pin [::undac::spice::pwl [expr {[dict get $start $pin] * $vdd}] [dict get $edges $pin]]
    }
    return [dict create stimulus $stimulus slots $slots stop [expr {$time + $step}]]
}


proc ::undac::duty::pwl_lines {name node points} {
    set lines [list "V$name $node 0 PWL("]
    set line "+"
    set count 0
    foreach {time value} $points {
        append line [format " %.9g %.9g" $time $value]
        if {[incr count] % 6 == 0} {
            lappend lines $line
            set line "+"
        }
    }
    if {$line ne "+"} {
        lappend lines $line
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Runs one transient through every state of CELL and returns state key ->
# {node volts ...}, the late sample of each hold. A state whose stored
# value is not reached, a node that still moves, a port or gate node off
# the rails or a stress decision close to VDD/2 raises an error.
proc ::undac::duty::walk {cell corner folder {mission_vdd ""}} {
    variable deck
    variable timing
    variable walks
    set vdd [supply $corner $mission_vdd]
    set description [::undac::cell::get $cell]
    set power  [dict get $description power]
    set ground [dict get $description ground]
    set stored [dict get $description stored]

    set subckt [::undac::kit::subckt $cell]
    set ports [dict get $subckt ports]
    foreach pin [dict get $description ports] {
        if {$pin ni $ports} {
            error "undac: cell $cell: port $pin of the description is not a port of the kit subcircuit"
        }
    }
    set nodes [nodes $subckt]
    if {![dict exists $nodes $stored]} {
        error "undac: cell $cell: stored $stored is not a node of the kit subcircuit"
    }
    set states [dict keys [states $cell]]
    set plan [schedule $cell $states $vdd]

    # deck
    set folder [::undac::spice::run_folder $folder]
    set stimulus {}
    foreach {pin points} [dict get $plan stimulus] {
        lappend stimulus [pwl_lines $pin $pin $points]
    }
    set samples {}
    set names [dict create]
    set index 0
    foreach slot [dict get $plan slots] {
        lassign $slot key early late
        set number 0
        foreach {node net} $nodes {
            foreach which {a b} time [list $early $late] {
                set name s${index}${which}$number
                lappend samples [format ".meas tran %s find v(%s) at=%.9g" $name $net $time]
                dict set names $name [list $key $node $which]
            }
            incr number
        }
        incr index
    }
    set handle [open $deck r]
    set template [read $handle]
    close $handle
    set text [string map [list \
        @CELL@         $cell \
        @CORNER@       $corner \
        @VDD@          [format %.4g $vdd] \
        @CORNER_LINES@ [join [::undac::spice::corner_lines $corner] \n] \
        @KIT_SPICE@    [::undac::kit::spice_path] \
        @SUPPLIES@     [format "VVDD %s 0 %.6g\nVVSS %s 0 0" $power $vdd $ground] \
        @STIMULUS@     [join $stimulus \n] \
        @PORTS@        [join $ports " "] \
        @STEP@         [format %.9g [dict get $timing max_step]] \
        @STOP@         [format %.9g [dict get $plan stop]] \
        @SAMPLES@      [join $samples \n]] $template]
    set path [file join $folder state_walk.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle

    # samples
    set log [::undac::spice::batch $folder $path]
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(s\d+[ab]\d+)\s*=\s*(\S+)} $line -> name value]
            && [dict exists $names $name]} {
            if {![string is double -strict $value]} {
                error "undac: state walk of $cell: sample $name is '$value' (log [file join $folder state_walk.log])"
            }
            lassign [dict get $names $name] key node which
            dict set found $key $node $which $value
        }
    }
    foreach {name where} $names {
        lassign $where key node which
        if {![dict exists $found $key $node $which]} {
            error "undac: state walk of $cell: no sample of $node in state {$key} (log [file join $folder state_walk.log])"
        }
    }

    # node table, then the checks, so a failed walk can still be traced
    set result [dict create]
    set handle [open [file join $folder state_walk_nodes.txt] w]
    puts $handle "# state walk of $cell, corner $corner, VDD [format %.4g $vdd] V"
    puts $handle "state\tnode\tvolts"
    foreach key $states {
        foreach node [dict keys $nodes] {
            set volts [dict get $found $key $node b]
            puts $handle [format "%s\t%s\t%.6f" $key $node $volts]
            dict set result $key $node $volts
        }
    }
    close $handle

    set restored [restored $subckt]
    set devices [pmos_devices $subckt]
    foreach key $states {
        set expected [dict create $stored [dict get [levels $key] $stored]]
        check_state $cell $key $vdd $expected [dict get $found $key] $restored
        check_decisions $cell $key $vdd [dict get $result $key] $devices
    }

    dict set walks [list $cell $corner [format %.6g $vdd]] $result
    return $result
}

# Nodes that must settle near a rail: the ports and every node that
# drives a gate. A series-stack node drives no gate and can float at a
# threshold drop, or above VDD after a coupled edge, so it is held to
# the settle limit and, through the devices it feeds, to the stress
# decision margin instead.
proc ::undac::duty::restored {subckt} {
    set nodes [dict get $subckt ports]
    foreach device [dict get $subckt devices] {
        if {[dict get $device kind] in {pmos nmos}} {
            set gate [dict get $device gate]
            if {$gate ni $nodes} {
                lappend nodes $gate
            }
        }
    }
    return $nodes
}

proc ::undac::duty::pmos_devices {subckt} {
    set devices {}
    foreach device [dict get $subckt devices] {
        if {[dict get $device kind] eq "pmos"} {
            lappend devices $device
        }
    }
    return $devices
}

# Checks one state from SAMPLES ({node {a VOLTS b VOLTS} ...}). Every
# node of EXPECTED ({node level ...}) must be at its logic level, every
# sampled node must be still between the two samples, and every node of
# RESTORED must be near a rail.
proc ::undac::duty::check_state {cell key vdd expected samples restored} {
    variable margin
    variable drift
    set band [expr {$margin * $vdd}]
    foreach {node level} $expected {
        if {![dict exists $samples $node b]} {
            error "undac: state walk of $cell, state {$key}: no sample of $node"
        }
        set volts [dict get $samples $node b]
        if {!(abs($volts - $level * $vdd) <= $band)} {
            error [format "undac: state walk of %s, state {%s} not reached: %s is %.4f V, expected %.4f V within %.4f V" \
                       $cell $key $node $volts [expr {$level * $vdd}] $band]
        }
    }
    foreach {node sample} $samples {
        if {![dict exists $sample a] || ![dict exists $sample b]} {
            error "undac: state walk of $cell, state {$key}: $node lacks one of its two samples"
        }
        set early [dict get $sample a]
        set late  [dict get $sample b]
        if {!(abs($late - $early) <= $drift)} {
            error [format "undac: state walk of %s, state {%s}: %s has not settled, it moved %.2f mV between the samples (limit %.2f mV)" \
                       $cell $key $node [expr {1e3 * ($late - $early)}] [expr {1e3 * $drift}]]
        }
    }
    foreach node $restored {
        if {![dict exists $samples $node b]} {
            error "undac: state walk of $cell, state {$key}: no sample of $node"
        }
        set volts [dict get $samples $node b]
        if {!(abs($volts) <= $band || abs($volts - $vdd) <= $band)} {
            error [format "undac: state walk of %s, state {%s}: %s settled at %.4f V, not within %.4f V of a rail" \
                       $cell $key $node $volts $band]
        }
    }
    return $key
}

# Every pMOS stress decision of one state must clear VDD/2 by the rail
# margin. VOLTS is {node volts ...}.
proc ::undac::duty::check_decisions {cell key vdd volts devices} {
    variable margin
    set band [expr {$margin * $vdd}]
    foreach device $devices {
        set name [dict get $device name]
        foreach terminal {drain source gate} {
            set node [dict get $device $terminal]
            if {![dict exists $volts $node]} {
                error "undac: state walk of $cell, state {$key}: no sample of $node ($terminal of $name)"
            }
            set level($terminal) [dict get $volts $node]
        }
        set overdrive [expr {max($level(drain), $level(source)) - $level(gate)}]
        if {!(abs($overdrive - $vdd / 2.0) >= $band)} {
            error [format "undac: state walk of %s, state {%s}: %s has %.4f V from its higher channel terminal to its gate, within %.4f V of VDD/2" \
                       $cell $key $name $overdrive $band]
        }
    }
    return $key
}

# ------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------

# A pMOS is stressed while its higher channel terminal is more than VDD/2
# above its gate.
proc ::undac::duty::stressed {drain source gate vdd} {
    set high [expr {max($drain, $source)}]
    return [expr {$high - $gate > $vdd / 2.0}]
}

# Duty of every pMOS from a walk result: the weighted sum of its stress
# condition over the states.
proc ::undac::duty::from_walk {cell walk {probabilities {}}} {
    set description [::undac::cell::get $cell]
    set power [dict get $description power]
    set states [states $cell $probabilities]
    set subckt [::undac::kit::subckt $cell]
    set duties [dict create]
    foreach device [pmos_devices $subckt] {
        set name [dict get $device name]
        set duty 0.0
        foreach {key weight} $states {
            if {![dict exists $walk $key]} {
                error "undac: cell $cell: the walk has no state {$key}"
            }
            set volts [dict get $walk $key]
            foreach terminal {drain source gate} {
                set node [dict get $device $terminal]
                if {![dict exists $volts $node]} {
                    error "undac: cell $cell: the walk has no sample of $node ($terminal of $name) in state {$key}"
                }
                set level($terminal) [dict get $volts $node]
            }
            if {![dict exists $volts $power]} {
                error "undac: cell $cell: the walk has no sample of $power in state {$key}"
            }
            if {[stressed $level(drain) $level(source) $level(gate) [dict get $volts $power]]} {
                set duty [expr {$duty + $weight}]
            }
        }
        dict set duties $name $duty
    }
    return $duties
}

# Duty of every pMOS of CELL. The walk is run once per cell, corner and
# supply in a process and reused for any probabilities.
proc ::undac::duty::pmos_duty {cell corner folder {probabilities {}} {mission_vdd ""}} {
    variable walks
    states $cell $probabilities
    set vdd [supply $corner $mission_vdd]
    set cache [list $cell $corner [format %.6g $vdd]]
    if {[dict exists $walks $cache]} {
        set walk [dict get $walks $cache]
    } else {
        set walk [walk $cell $corner $folder $mission_vdd]
    }
    return [from_walk $cell $walk $probabilities]
}
