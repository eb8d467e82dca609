# ------------------------------------------------------------------
# characterise.tcl : delay, constraint and power sweeps
# ------------------------------------------------------------------
namespace eval ::undac::characterise {

    # ------------------------------------------------------------------
    # Grids (ns, pF)
    # ------------------------------------------------------------------
    variable slews       {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    # Two loads are added to the kit's index in its first interval, where
    # the Q_N edges bend too sharply for 5% between points.
    variable loads       {0.001 0.0066 0.0122 0.0234 0.039 0.0648 0.108 0.18 0.3}
    # Three slews are added to the kit's constraint index in its first
    # interval, where setup and hold bend too sharply for 5% or 2 ps
    # between points, and 0.8897 ns between 0.51636 and 1.263 ns, where
    # the off-grid check of every cell found the setup and hold
    # fall_constraint of sg13g2_dfrbp_1 up to 8.75 ps off (design review
    # DR21).
    variable constraints {0.0186 0.1 0.2 0.3 0.51636 0.8897 1.263 2.5074}
    # The related (clock) pin also gets 1.885 ns in the last interval, where
    # setup against a slow clock and a fast data edge bends too sharply,
    # and, after the same check, 0.8897 ns (setup, hold, recovery and
    # removal up to 6.25 ps off between 0.51636 and 1.263 ns) and
    # 0.0593 ns (the aged hold rise_constraint 2.50 ps off against 2 ps
    # between 0.0186 and 0.1 ns).
    variable related_slews {0.0186 0.0593 0.1 0.2 0.3 0.51636 0.8897 1.263 1.885 2.5074}

    # ------------------------------------------------------------------
    # Method constants
    # ------------------------------------------------------------------
    # a straight ramp spans the slew over the threshold share (20-80 %: slew / 0.6),
    # set from the corner's header when a session opens
    variable ramp_per_slew    [expr {1.0 / 0.6}]
    variable steps_per_edge   20
    variable constraint_steps_per_edge 5
    variable prep_ramp        31e-12
    variable constraint_load  0.001
    variable push_out         0.10
    variable rail_margin      0.10
    variable resolution       1e-12
    variable capacitance_slew 0.0966

    # Run windows of constraint and pulse runs: the first edge of a point
    # comes this far into the run, and the run ends at the later input
    # edge plus this share of the point's reference delay plus one output
    # edge. Reference runs keep a fixed tail.
    variable window_start     0.3e-9
    variable delay_share      1.1
    variable reference_tail   0.5e-9

    # Bracket half-widths of a seeded search: the first seeded point of its
    # class in a table takes the widest, later points one and a half times
    # the median seed error of their class so far, but no less than half
    # the resolution.
    variable bracket_widest   10e-12
    variable bracket_share    1.5
}

# Grid of the tables, as stored with the results.
proc ::undac::characterise::grid {} {
    variable slews
    variable loads
    variable constraints
    variable related_slews
    return [dict create slews $slews loads $loads constraints $constraints \
                related_slews $related_slews]
}

# ------------------------------------------------------------------
# Session context
# ------------------------------------------------------------------

proc ::undac::characterise::open_context {cell corner condition netlist folder} {
    set description [::undac::cell::get $cell]
    set values [::undac::corner $corner]
    set vdd [dict get $values vdd]
    set folder [::undac::spice::run_folder $folder]

    set sources {}
    foreach pin [dict get $description inputs] {
        lappend sources "V$pin $pin 0 PWL(0 0 1 0)"
    }
    set loads {}
    foreach pin [dict get $description outputs] {
        lappend loads "C$pin $pin 0 1f"
    }
    set template [read_file [file join $::undac::root decks session.sp]]
    set deck [string map [list \
        @CELL@         $cell \
        @CORNER@       $corner \
        @CONDITION@    $condition \
        @CORNER_LINES@ [join [::undac::spice::corner_lines $corner] \n] \
        @NETLIST@      [file normalize $netlist] \
        @POWER@        [dict get $description power] \
        @GROUND@       [dict get $description ground] \
        @VDD@          $vdd \
        @SOURCES@      [join $sources \n] \
        @PORTS@        [dict get $description ports] \
        @LOADS@        [join $loads \n]] $template]
    write_file [file join $folder session.sp] $deck

    # thresholds of the shipped header; a straight input ramp spans the
    # slew divided by the share between the slew thresholds
    set header [::undac::kit::header $corner]
    set thresholds [dict create]
    foreach edge {rise fall} {
        dict set thresholds input_$edge [expr {[dict get $header input_threshold_pct_$edge] / 100.0}]
        dict set thresholds output_$edge [expr {[dict get $header output_threshold_pct_$edge] / 100.0}]
        dict set thresholds low_$edge [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        dict set thresholds high_$edge [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    }
    set share [expr {[dict get $thresholds high_rise] - [dict get $thresholds low_rise]}]
    if {$share != [dict get $thresholds high_fall] - [dict get $thresholds low_fall]} {
        error "undac: $corner has unequal rise and fall slew thresholds"
    }
    variable ramp_per_slew [expr {[dict get $header slew_derate_from_library] / $share}]

    set id [::undac::spice::open_session $folder session.sp]
    return [dict create id $id cell $cell corner $corner condition $condition \
                description $description vdd $vdd folder $folder thresholds $thresholds]
}

proc ::undac::characterise::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::undac::characterise::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------
# One transient
# ------------------------------------------------------------------

# LEVELS gives each input a start level in volts and a list of PWL points;
# LOADS gives each output its capacitance in pF. MEASURES is a list of
# {name spec optional}; a failed measurement that is not optional raises
# an error. Returns a dict of measured values.
proc ::undac::characterise::run {context points loads tstop tmax measures} {
    set id [dict get $context id]
    set description [dict get $context description]

    foreach pin [dict get $description inputs] {
        if {![dict exists $points $pin]} {
            error "undac: run has no stimulus for input $pin"
        }
        # a PWL that ends inside the run can stall the step control there,
        # so every waveform is held to well past the stop time
        set values [dict get $points $pin]
        lappend values [expr {2.0 * $tstop + 1e-9}] [lindex $values end]
        set list [join [lmap value $values {format %.6g $value}]]
        ::undac::spice::command $id "alter @v[string tolower $pin]\[pwl\] = \[ $list \]"
    }
    foreach pin [dict get $description outputs] {
        set value 1e-18
        if {[dict exists $loads $pin]} {
            set value [expr {max(1e-18, [dict get $loads $pin] * 1e-12)}]
        }
        ::undac::spice::command $id [format "alter c%s = %.6g" [string tolower $pin] $value]
    }

    # A PWL corner that lands on a step boundary can stall ngspice's step
    # control ("timestep too small"). The run is repeated once with a step
    # 3% shorter, and a second failure is an error.
    if {[catch {::undac::spice::tran $id $tmax $tstop $tmax} message]} {
        if {![string match -nocase "*timestep too small*" $message]} {
            error $message
        }
        ::undac::spice::command $id "destroy all" 0
        set tmax [expr {$tmax * 0.97}]
        ::undac::spice::tran $id $tmax $tstop $tmax
    }
    if {[dict exists $context tick]} {
        {*}[dict get $context tick] $context
    }

    set results [dict create]
    foreach measure $measures {
        lassign $measure name spec optional
        if {[catch {::undac::spice::measure $id $name $spec} value]} {
            if {$optional ne "" && $optional} {
                continue
            }
            ::undac::spice::command $id "destroy all" 0
            error "undac: [dict get $context cell] [dict get $context corner]\
                   [dict get $context condition]: $value ($spec)"
        }
        dict set results $name $value
    }
    ::undac::spice::command $id "destroy all" 0
    return $results
}

# ------------------------------------------------------------------
# Measurement specs
# ------------------------------------------------------------------

proc ::undac::characterise::level {context share} {
    return [format %.6g [expr {[dict get $context vdd] * $share}]]
}

proc ::undac::characterise::threshold {context name} {
    return [dict get $context thresholds $name]
}

proc ::undac::characterise::delay_spec {context from from_edge to to_edge after} {
    set in [level $context [threshold $context input_$from_edge]]
    set out [level $context [threshold $context output_$to_edge]]
    return "trig v($from) val=$in $from_edge=1 td=$after targ v($to) val=$out $to_edge=1 td=$after"
}

proc ::undac::characterise::slew_spec {context pin edge after} {
    set low [level $context [threshold $context low_$edge]]
    set high [level $context [threshold $context high_$edge]]
    if {$edge eq "rise"} {
        return "trig v($pin) val=$low rise=1 td=$after targ v($pin) val=$high rise=1 td=$after"
    }
    return "trig v($pin) val=$high fall=1 td=$after targ v($pin) val=$low fall=1 td=$after"
}

# Supply charge between two times; energy is -vdd times this.
proc ::undac::characterise::charge_spec {context from to} {
    set power [string tolower [dict get $context description power]]
    return [format "integ i(v%s) from=%.6g to=%.6g" $power $from $to]
}

proc ::undac::characterise::find_spec {pin time} {
    return [format "find v(%s) at=%.6g" $pin $time]
}

# ------------------------------------------------------------------
# Step rule
# ------------------------------------------------------------------

# Largest time step: a twentieth of the fastest input ramp or expected
# output edge, whichever is shorter. Constraint and pulse runs judge a
# separation to 1 ps and not an edge's shape, so they pass PER_EDGE 5 and
# take a fifth; ngspice still shortens its steps at every corner of the
# input ramps.
proc ::undac::characterise::max_step {ramps {output_edge ""} {per_edge ""}} {
    variable steps_per_edge
    if {$per_edge eq ""} {
        set per_edge $steps_per_edge
    }
    set shortest [tcl::mathfunc::min {*}$ramps]
    if {$shortest <= 0} {
        error "undac: step rule given a ramp of $shortest s"
    }
    if {$output_edge ne ""} {
        if {$output_edge <= 0} {
            error "undac: step rule given an output edge of $output_edge s"
        }
        set shortest [expr {min($shortest, $output_edge)}]
    }
    return [expr {$shortest / $per_edge}]
}

proc ::undac::characterise::ramp {slew_ns} {
    variable ramp_per_slew
    return [expr {$slew_ns * 1e-9 * $ramp_per_slew}]
}

# Time by which an output edge driving LOAD pF has settled after its
# input edge has ended, for the first run of a point.
proc ::undac::characterise::settle_guess {load_pf} {
    return [expr {0.8e-9 + $load_pf * 16e-9}]
}

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

# Builds PWL points for every input from a start level (0 or 1) and a list
# of edges {time50 ramp level}; a pulse item {pulse time50 ramp width}
# toggles the pin and returns it.
proc ::undac::characterise::stimulus {context starts edges} {
    set vdd [dict get $context vdd]
    set points [dict create]
    foreach pin [dict keys $starts] {
        set level [dict get $starts $pin]
        set items [lmap item [dict get $edges $pin] {
            if {[lindex $item 0] eq "pulse"} {
                set item
            } else {
                lassign $item time ramp target
                list $time $ramp [expr {$target * $vdd}]
            }
        }]
        if {[catch {::undac::spice::pwl [expr {$level * $vdd}] $items [list 0.0 $vdd]} list]} {
            error "undac: $pin: [regsub {^undac: } $list {}]"
        }
        dict set points $pin $list
    }
    return $points
}

# ------------------------------------------------------------------
# Pins of a run
# ------------------------------------------------------------------

# Key of an arc entry in the results and its unit name: pin, related pin,
# timing type, and the when condition where the entry has one.
proc ::undac::characterise::arc_key {arc} {
    set key [list [dict get $arc pin] [dict get $arc related] [dict get $arc type]]
    if {[dict exists $arc when] && [dict get $arc when] ne ""} {
        lappend key [dict get $arc when]
    }
    return $key
}

proc ::undac::characterise::arc_name {arc} {
    return [join [arc_key $arc] " "]
}

# The description entry of an arc key.
proc ::undac::characterise::arc_entry {description key} {
    foreach arc [dict get $description arcs] {
        if {[arc_key $arc] eq $key} {
            return $arc
        }
    }
    error "undac: [dict get $description name] has no arc '[join $key { }]'"
}

# Side states of an arc entry: the list under `sides`, else its one
# `side`.
proc ::undac::characterise::arc_sides {arc} {
    if {[dict exists $arc sides]} {
        return [dict get $arc sides]
    }
    return [list [expr {[dict exists $arc side] ? [dict get $arc side] : {}}]]
}

# The arc whose side the passive and leakage runs hold: the first clocked
# delay arc without a when condition.
proc ::undac::characterise::resting_arc {description} {
    foreach types {{rising_edge falling_edge} combinational} {
        foreach arc [dict get $description arcs] {
            if {[dict get $arc type] in $types
                && (![dict exists $arc when] || [dict get $arc when] eq "")} {
                return $arc
            }
        }
    }
    error "undac: [dict get $description name] has no clocked arc without a when condition"
}

# The arc whose roles a passive run of PIN takes: for a data input, its
# first constraint arc, so that the mux selects it as the cell's tables
# are measured; else the resting arc.
proc ::undac::characterise::passive_arc {description pin} {
    if {$pin ne [dict get [element $description] clock]
        && ![dict exists [asynchronous $description] $pin]} {
        foreach arc [dict get $description arcs] {
            if {[dict get $arc pin] eq $pin && [dict get $arc type] in {setup_rising hold_rising}} {
                return $arc
            }
        }
    }
    return [resting_arc $description]
}

# Storage element of a description: kind (ff or latch), the clock or
# enable pin with the level at which it acts (active: 1 for a rising
# clock or an enable open high, 0 for an enable open low), and the next
# state (next_state or data_in).
proc ::undac::characterise::element {description} {
    set sequential [dict get $description sequential]
    set name [dict get $description name]
    # a clock gate: GCLK follows CLK while the latch ahead of it, open
    # while CLK is low, holds 1
    if {[dict get $sequential group] eq "statetable" && [dict exists $description storage]} {
        set storage [dict get $description storage]
        if {![regexp {^!(\w+)$} [dict get $storage enable] -> pin]} {
            error "undac: $name: the latch of a clock gate must be open while its clock is low"
        }
        return [dict create kind gate clock $pin active 1 next [dict get $storage data_in]]
    }
    switch -- [dict get $sequential group] {
        ff {
            set control [dict get $sequential clocked_on]
            set next [dict get $sequential next_state]
        }
        latch {
            set control [dict get $sequential enable]
            set next [dict get $sequential data_in]
        }
        default {
            error "undac: $name: sessions run an ff or latch group, not '[dict get $sequential group]'"
        }
    }
    if {[regexp {^!(\w+)$} $control -> pin]} {
        set active 0
    } elseif {[regexp {^\w+$} $control]} {
        set pin $control
        set active 1
    } else {
        error "undac: $name: clock or enable '$control' is not a pin or an inverted pin"
    }
    if {[dict get $sequential group] eq "ff" && !$active} {
        error "undac: $name: clocked_on '$control' is not a rising clock"
    }
    return [dict create kind [dict get $sequential group] clock $pin active $active next $next]
}

# Asynchronous pins of the ff group as {pin forced ...}, forced being the
# state that the pin sets while asserted (clear 0, preset 1). Both must be
# active low.
proc ::undac::characterise::asynchronous {description} {
    set sequential [dict get $description sequential]
    set found [dict create]
    foreach {key forced} {clear 0 preset 1} {
        if {![dict exists $sequential $key]} {
            continue
        }
        set text [dict get $sequential $key]
        if {![regexp {^!(\w+)$} $text -> pin]} {
            error "undac: $key '$text' of [dict get $description name] is not an active-low pin"
        }
        dict set found $pin $forced
    }
    return $found
}

# Roles of the pins in a run of ARC, a description entry: the clock; the
# asynchronous pin that starts the run (reset) and the state it forces;
# the data pin that the run moves, and whether it inverts the next state;
# and every other input held at a level. The reset is the arc's own
# asynchronous pin, else the clear, else the preset. The data pin is the
# entry's `data`, else its constrained pin when that is neither the clock
# nor asynchronous, else the next state when that is one pin. Held levels
# come from SIDE (the entry's side when not given); an asynchronous pin
# left out is held inactive, and any other input left out is an error.
#
# The run builders write levels of the stored state (logical levels):
# `physical` inverts the data pin where the state it stores is inverted,
# and `output_edge` turns a logical output edge into the pin's own.
proc ::undac::characterise::roles {context arc {side ""}} {
    set description [dict get $context description]
    set cell [dict get $context cell]
    set element [element $description]
    set clock [dict get $element clock]
    set next [dict get $element next]
    set asyncs [asynchronous $description]
    set name [arc_name $arc]
    if {[dict get $element kind] eq "gate"} {
        return [gate_roles $context $arc $side $element]
    }
    if {[dict size $asyncs] == 0 && [dict get $element kind] ne "latch"} {
        error "undac: $cell has no clear or preset to start a run from"
    }
    if {$side eq ""} {
        set side [lindex [arc_sides $arc] 0]
    }
    set reset ""
    foreach key {related pin} {
        if {[dict exists $asyncs [dict get $arc $key]]} {
            set reset [dict get $arc $key]
            break
        }
    }
    if {$reset eq "" && [dict size $asyncs]} {
        set reset [lindex [dict keys $asyncs] 0]
    }

    set inputs [dict get $description inputs]
    set pin [dict get $arc pin]
    if {[dict exists $arc data]} {
        set data [dict get $arc data]
    } elseif {$pin in $inputs && $pin ne $clock && ![dict exists $asyncs $pin]} {
        set data $pin
    } elseif {[regexp {^\w+$} $next]} {
        set data $next
    } else {
        error "undac: $cell arc '$name' needs a data pin, because the next state is '$next'"
    }
    if {$data ni $inputs || $data eq $clock || [dict exists $asyncs $data]} {
        error "undac: $cell arc '$name' names '$data' as its data pin, which is no data input"
    }

    set held [dict create]
    foreach input $inputs {
        if {$input in [list $clock $reset $data]} {
            continue
        }
        if {[dict exists $side $input]} {
            dict set held $input [dict get $side $input]
        } elseif {[dict exists $asyncs $input]} {
            dict set held $input 1
        } else {
            error "undac: $cell arc '$name' gives no level of $input"
        }
    }
    set low [::undac::duty::evaluate $next [dict merge $held [dict create $data 0]]]
    set high [::undac::duty::evaluate $next [dict merge $held [dict create $data 1]]]
    if {$low == $high} {
        error "undac: $cell arc '$name': with $held the next state does not follow $data"
    }
    set forced [expr {$reset eq "" ? 0 : [dict get $asyncs $reset]}]
    return [dict create kind [dict get $element kind] pin $pin related [dict get $arc related] \
                clock $clock active [dict get $element active] reset $reset forced $forced \
                data $data invert [expr {$low > $high}] held $held]
}

# Clock, data pin and starting asynchronous pin of a run's roles.
proc ::undac::characterise::run_pins {context} {
    set roles [dict get $context roles]
    return [list [dict get $roles clock] [dict get $roles data] [dict get $roles reset]]
}

# The context of a run of ARC under SIDE.
proc ::undac::characterise::with_roles {context arc {side ""}} {
    dict set context roles [roles $context $arc $side]
    return $context
}

# Physical starts and edges from logical ones: the data pin's levels are
# inverted when the reset forces a 1 or the pin inverts the next state,
# and held pins that the run does not drive keep their level.
proc ::undac::characterise::physical {context starts edges} {
    variable prep_ramp
    set roles [dict get $context roles]
    set data [dict get $roles data]
    set clock [dict get $roles clock]

    # A latch without a clear starts open on data 0, which stores 0, and
    # closes at 0.1 ns; data that the run starts at 1 rises at 0.2 ns. The
    # runs move their clock or enable and data only after 0.25 ns.
    dict unset starts ""
    dict unset edges ""
    if {[dict get $roles reset] eq "" && [dict get $roles kind] eq "latch"} {
        if {[dict exists $starts $clock] && [dict get $starts $clock] == 0} {
            dict set starts $clock 1
            dict set edges $clock [linsert [dict get $edges $clock] 0 [list 0.1e-9 $prep_ramp 0]]
            if {[dict exists $starts $data] && [dict get $starts $data] == 1} {
                dict set starts $data 0
                dict set edges $data [linsert [dict get $edges $data] 0 [list 0.2e-9 $prep_ramp 1]]
            }
        }
    }
    set flips [dict create $data [expr {[dict get $roles forced] ^ [dict get $roles invert]}] \
                   $clock [expr {![dict get $roles active]}]]
    dict for {pin flip} $flips {
        if {!$flip} {
            continue
        }
        if {[dict exists $starts $pin]} {
            dict set starts $pin [expr {1 - [dict get $starts $pin]}]
        }
        if {[dict exists $edges $pin]} {
            dict set edges $pin [lmap item [dict get $edges $pin] {
                if {[lindex $item 0] ne "pulse"} {
                    lset item 2 [expr {1 - [lindex $item 2]}]
                }
                set item
            }]
        }
    }
    dict for {pin level} [dict get $roles held] {
        if {![dict exists $starts $pin]} {
            dict set starts $pin $level
            dict set edges $pin {}
        }
    }
    return [list $starts $edges]
}

proc ::undac::characterise::physical_points {context starts edges} {
    return [stimulus $context {*}[physical $context $starts $edges]]
}

# The clock's or enable's own edge for a logical one (rise: it acts or
# opens).
proc ::undac::characterise::clock_edge {context logical} {
    if {[dict get $context roles active]} {
        return $logical
    }
    return [dict get {rise fall fall rise} $logical]
}

# OUTPUT's own edge (rise, fall) or level (0, 1) for a logical one.
proc ::undac::characterise::output_edge {context output logical} {
    set flip [expr {[dict get $context roles forced] ^ ![follows_state $context $output]}]
    if {!$flip} {
        return $logical
    }
    return [dict get {rise fall fall rise 0 1 1 0} $logical]
}

# Sense of an output against the stored state: 1 for IQ, 0 for IQN.
proc ::undac::characterise::follows_state {context output} {
    set function [dict get $context description functions $output]
    set states [dict get $context description sequential states]
    if {$function eq [lindex $states 0]} {
        return 1
    }
    if {$function eq [lindex $states 1]} {
        return 0
    }
    error "undac: output $output has function $function, not a state of the ff group"
}

# ------------------------------------------------------------------
# Clocked and asynchronous delay arcs
# ------------------------------------------------------------------

# Runs one delay point with the coarse step, then again with the step of
# the expected output edge when that edge is faster than the input ramp.
# BUILD is a command prefix that takes the step and the coarse values (or
# "") and returns {points loads tstop measures info}. Returns {values info}.
proc ::undac::characterise::stepped_point {context build ramp} {
    variable ramp_per_slew
    set step [max_step [list $ramp]]
    lassign [{*}$build ""] points loads tstop measures info
    set coarse [run $context $points $loads $tstop $step $measures]

    set slews [lmap name [dict keys $coarse] {
        if {![string match slew_* $name]} continue
        dict get $coarse $name
    }]
    set edge [expr {[tcl::mathfunc::min {*}$slews] * $ramp_per_slew}]
    if {$edge >= $ramp} {
        return [list $coarse $info]
    }
    set step [max_step [list $ramp] $edge]
    lassign [{*}$build $coarse] points loads tstop measures info
    return [list [run $context $points $loads $tstop $step $measures] $info]
}

# CLK to OUTPUT: the first clock edge stores 1 and the second stores 0.
proc ::undac::characterise::clocked_build {context output slew load previous} {
    variable prep_ramp
    lassign [run_pins $context] clock data clear
    set ramp [ramp $slew]

    # clear released 0.4 ns before the first clock edge, data moved 0.4 ns
    # before the second, both well outside the setup and recovery windows
    set first [expr {0.5e-9 + $ramp / 2.0}]
    set fall [expr {$first + $ramp / 2.0 + [settle_guess $load] + $prep_ramp / 2.0}]
    set second [expr {$fall + 0.5e-9 + $ramp / 2.0}]
    set stop [expr {$second + $ramp / 2.0 + [settle_guess $load]}]
    if {$previous ne ""} {
        # last measured event plus one output edge
        set edge [expr {[dict get $previous slew_second] * $::undac::characterise::ramp_per_slew}]
        set stop [expr {max($second + [dict get $previous delay_second] + 2.0 * $edge,
                            $second + $ramp / 2.0)}]
    }

    set starts [dict create $clear 0 $data 1 $clock 0]
    set edges [dict create \
        $clear [list [list 0.1e-9 $prep_ramp 1]] \
        $data  [list [list [expr {$fall + 0.1e-9}] $prep_ramp 0]] \
        $clock [list [list $first $ramp 1] [list $fall $prep_ramp 0] [list $second $ramp 1]]]
    set points [physical_points $context $starts $edges]

    set edge_first [output_edge $context $output rise]
    set edge_second [output_edge $context $output fall]
    set begin_first [expr {$first - $ramp / 2.0}]
    set begin_second [expr {$second - $ramp / 2.0}]
    set end_first [expr {$fall - $prep_ramp / 2.0}]
    set measures [list \
        [list delay_first  [delay_spec $context $clock [clock_edge $context rise] $output $edge_first $begin_first]] \
        [list slew_first   [slew_spec $context $output $edge_first $begin_first]] \
        [list delay_second [delay_spec $context $clock [clock_edge $context rise] $output $edge_second $begin_second]] \
        [list slew_second  [slew_spec $context $output $edge_second $begin_second]] \
        [list charge_first  [charge_spec $context $begin_first $end_first]] \
        [list charge_second [charge_spec $context $begin_second $stop]] \
        [list current_static [format "find i(v%s) at=%.6g" \
            [string tolower [dict get $context description power]] $end_first]]]
    return [list $points [dict create $output $load] $stop $measures \
                [list $edge_first $edge_second [expr {$end_first - $begin_first}] \
                     [expr {$stop - $begin_second}]]]
}

# Converts a run of clocked_build or async_build into the rise and fall
# delay, slew and internal energy of the output (ns, pJ).
proc ::undac::characterise::edge_results {context values load edges durations} {
    set vdd [dict get $context vdd]
    set static [dict get $values current_static]
    set results [dict create]
    foreach which {first second} edge $edges duration $durations {
        if {$edge eq ""} {
            continue
        }
        set delay [expr {[dict get $values delay_$which] * 1e9}]
        set slew [expr {[dict get $values slew_$which] * 1e9}]
        set energy [expr {-$vdd * ([dict get $values charge_$which] - $static * $duration)}]
        if {$edge eq "rise"} {
            # the load's own charge is switching power, not internal
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            dict set results cell_rise $delay
            dict set results rise_transition $slew
            dict set results rise_power [expr {$energy * 1e12}]
        } else {
            dict set results cell_fall $delay
            dict set results fall_transition $slew
            dict set results fall_power [expr {$energy * 1e12}]
        }
    }
    return $results
}

proc ::undac::characterise::clocked_point {context output slew load} {
    set build [list ::undac::characterise::clocked_build $context $output $slew $load]
    lassign [stepped_point $context $build [ramp $slew]] values info
    lassign $info first second duration_first duration_second
    return [edge_results $context $values $load [list $first $second] \
                [list $duration_first $duration_second]]
}

# One point of a delay arc: clocked (the clock's or enable's edge),
# asynchronous, or combinational through an open latch.
proc ::undac::characterise::delay_point {context arc slew load} {
    set pin [dict get $arc pin]
    switch -- [dict get $arc type] {
        clear - preset {
            return [async_point $context $pin $slew $load [dict get $arc type]]
        }
        combinational {
            if {[dict get $context roles kind] eq "gate"} {
                return [gate_delay_point $context $pin $slew $load]
            }
            return [transparent_point $context $pin $slew $load]
        }
        rising_edge - falling_edge {
            return [clocked_point $context $pin $slew $load]
        }
    }
    error "undac: no delay run for timing type [dict get $arc type]"
}

# Data to OUTPUT through a latch held open (or closed, with OPEN 0, where
# no output edge comes and the measurement fails): data rises with the
# table ramp and then falls.
proc ::undac::characterise::transparent_build {context output slew load open previous} {
    set roles [dict get $context roles]
    lassign [run_pins $context] clock data clear
    set ramp [ramp $slew]
    if {[dict get $roles kind] ne "latch"} {
        error "undac: [dict get $context cell]: a data to output arc needs a latch"
    }
    set first [expr {0.5e-9 + $ramp / 2.0}]
    set second [expr {$first + $ramp + [settle_guess $load] + 0.2e-9}]
    set stop [expr {$second + $ramp / 2.0 + [settle_guess $load]}]
    if {$previous ne ""} {
        set edge [expr {[dict get $previous slew_second] * $::undac::characterise::ramp_per_slew}]
        set stop [expr {max($second + [dict get $previous delay_second] + 2.0 * $edge,
                            $second + $ramp / 2.0)}]
    }
    set starts [dict create $clear 0 $data 0 $clock $open]
    set edges [dict create $clear [list [list 0.1e-9 $::undac::characterise::prep_ramp 1]] \
                   $data [list [list $first $ramp 1] [list $second $ramp 0]] $clock {}]
    set points [physical_points $context $starts $edges]

    set edge_first [output_edge $context $output rise]
    set edge_second [output_edge $context $output fall]
    set begin_first [expr {$first - $ramp / 2.0}]
    set begin_second [expr {$second - $ramp / 2.0}]
    set flip [expr {[dict get $roles forced] ^ [dict get $roles invert]}]
    set data_first [expr {$flip ? "fall" : "rise"}]
    set data_second [expr {$flip ? "rise" : "fall"}]
    set power [string tolower [dict get $context description power]]
    set measures [list \
        [list delay_first  [delay_spec $context $data $data_first $output $edge_first $begin_first]] \
        [list slew_first   [slew_spec $context $output $edge_first $begin_first]] \
        [list delay_second [delay_spec $context $data $data_second $output $edge_second $begin_second]] \
        [list slew_second  [slew_spec $context $output $edge_second $begin_second]] \
        [list charge_first  [charge_spec $context $begin_first $begin_second]] \
        [list charge_second [charge_spec $context $begin_second $stop]] \
        [list current_static [format "find i(v%s) at=%.6g" $power [expr {$begin_first - 1e-12}]]]]
    return [list $points [dict create $output $load] $stop $measures \
                [list $edge_first $edge_second [expr {$begin_second - $begin_first}] \
                     [expr {$stop - $begin_second}]]]
}

proc ::undac::characterise::transparent_point {context output slew load {open 1}} {
    set build [list ::undac::characterise::transparent_build $context $output $slew $load $open]
    lassign [stepped_point $context $build [ramp $slew]] values info
    lassign $info first second duration_first duration_second
    return [edge_results $context $values $load [list $first $second] \
                [list $duration_first $duration_second]]
}

# Asynchronous input to OUTPUT: the state the pin does not force is
# stored with fast edges, then the pin is asserted with the table ramp
# while the clock is held at SIDE.
proc ::undac::characterise::async_build {context output side slew load previous} {
    variable prep_ramp
    lassign [run_pins $context] clock data clear
    set ramp [ramp $slew]
    if {$side eq "release"} {
        return [release_build $context $output $slew $load $previous]
    }

    set capture 0.5e-9
    set assert [expr {$capture + [settle_guess $load] + 0.5e-9 + $ramp / 2.0}]
    set stop [expr {$assert + $ramp / 2.0 + [settle_guess $load]}]
    if {$previous ne ""} {
        set edge [expr {[dict get $previous slew_first] * $::undac::characterise::ramp_per_slew}]
        set stop [expr {max($assert + [dict get $previous delay_first] + 2.0 * $edge,
                            $assert + $ramp / 2.0)}]
    }
    set clock_edges [list [list $capture $prep_ramp 1]]
    if {!$side} {
        lappend clock_edges [list [expr {$assert - $ramp / 2.0 - 0.4e-9}] $prep_ramp 0]
    }
    set starts [dict create $clear 0 $data 1 $clock 0]
    set edges [dict create \
        $clear [list [list 0.1e-9 $prep_ramp 1] [list $assert $ramp 0]] \
        $data  {} \
        $clock $clock_edges]
    set points [physical_points $context $starts $edges]

    set edge [output_edge $context $output fall]
    set begin [expr {$assert - $ramp / 2.0}]
    set power [string tolower [dict get $context description power]]
    set measures [list \
        [list delay_first  [delay_spec $context $clear fall $output $edge $begin]] \
        [list slew_first   [slew_spec $context $output $edge $begin]] \
        [list charge_first [charge_spec $context $begin $stop]] \
        [list current_static [format "find i(v%s) at=%.6g" $power [expr {$begin - 1e-12}]]]]
    return [list $points [dict create $output $load] $stop $measures \
                [list $edge "" [expr {$stop - $begin}] 0]]
}

# Release of a latch's clear with the enable open on data 1, which lets
# the 1 through: the arc that Liberty gives as the clear pin's preset.
proc ::undac::characterise::release_build {context output slew load previous} {
    set roles [dict get $context roles]
    lassign [run_pins $context] clock data clear
    set ramp [ramp $slew]
    if {[dict get $roles kind] ne "latch" || $clear eq ""} {
        error "undac: [dict get $context cell]: a release arc needs a latch with a clear"
    }
    set release [expr {0.5e-9 + $ramp / 2.0}]
    set stop [expr {$release + $ramp / 2.0 + [settle_guess $load]}]
    if {$previous ne ""} {
        set edge [expr {[dict get $previous slew_first] * $::undac::characterise::ramp_per_slew}]
        set stop [expr {max($release + [dict get $previous delay_first] + 2.0 * $edge,
                            $release + $ramp / 2.0)}]
    }
    set starts [dict create $clear 0 $data 1 $clock 1]
    set edges [dict create $clear [list [list $release $ramp 1]] $data {} $clock {}]
    set points [physical_points $context $starts $edges]

    set edge [output_edge $context $output rise]
    set begin [expr {$release - $ramp / 2.0}]
    set power [string tolower [dict get $context description power]]
    set measures [list \
        [list delay_first  [delay_spec $context $clear rise $output $edge $begin]] \
        [list slew_first   [slew_spec $context $output $edge $begin]] \
        [list charge_first [charge_spec $context $begin $stop]] \
        [list current_static [format "find i(v%s) at=%.6g" [string tolower [dict get $context description power]] \
                                  [expr {$begin - 1e-12}]]]]
    return [list $points [dict create $output $load] $stop $measures \
                [list $edge "" [expr {$stop - $begin}] 0]]
}

# Whether an asynchronous arc of OUTPUT with timing type TYPE is timed on
# the pin's release: its output edge is not the one that asserting the
# pin gives (Liberty names an arc by the edge it makes: clear falls,
# preset rises).
proc ::undac::characterise::release_arc {context output type} {
    set asserted [output_edge $context $output fall]
    set named [dict get {clear fall preset rise} $type]
    return [expr {$asserted ne $named}]
}

# The slower of the two clock levels is kept, because the arc has no when
# condition and must hold for either. The coarse runs pick the side, and
# both sides get the fine step when their coarse delays lie within 2%. A
# release arc has the one side of an open latch.
proc ::undac::characterise::async_point {context output slew load {type ""}} {
    variable ramp_per_slew
    set ramp [ramp $slew]
    set coarse_step [max_step [list $ramp]]
    set coarse [dict create]
    set all {0 1}
    if {$type ne "" && [release_arc $context $output $type]} {
        set all {release}
    }
    foreach side $all {
        lassign [async_build $context $output $side $slew $load ""] points loads stop measures
        dict set coarse $side [run $context $points $loads $stop $coarse_step $measures]
    }
    set delays [lmap side $all {dict get $coarse $side delay_first}]
    if {[llength $all] == 1} {
        set sides $all
    } else {
        set sides [expr {[lindex $delays 1] > [lindex $delays 0] ? 1 : 0}]
        if {abs([lindex $delays 1] - [lindex $delays 0]) <= 0.02 * [tcl::mathfunc::max {*}$delays]} {
            set sides {0 1}
        }
    }

    set kept ""
    foreach side $sides {
        set values [dict get $coarse $side]
        set edge [expr {[dict get $values slew_first] * $ramp_per_slew}]
        lassign [async_build $context $output $side $slew $load ""] - - - - info
        if {$edge < $ramp} {
            set step [max_step [list $ramp] $edge]
            lassign [async_build $context $output $side $slew $load $values] points loads stop measures info
            set values [run $context $points $loads $stop $step $measures]
        }
        lassign $info direction - duration
        set results [edge_results $context $values $load [list $direction ""] [list $duration 0]]
        set key [expr {$direction eq "rise" ? "cell_rise" : "cell_fall"}]
        if {$kept eq "" || [dict get $results $key] > [dict get $kept $key]} {
            set kept $results
        }
    }
    return $kept
}

# ------------------------------------------------------------------
# Side states of delay arcs
# ------------------------------------------------------------------

# Legal side states of a delay arc as {data side} pairs: every data input
# that the run can move, with every level of the other data inputs at
# which the next state follows it and the arc's when condition holds
# whatever the moved pin does. Asynchronous pins other than the run's are
# held inactive, and the clock level of an asynchronous arc is searched
# by the arc's own runs.
proc ::undac::characterise::side_candidates {description arc} {
    set element [element $description]
    set clock [dict get $element clock]
    set next [dict get $element next]
    set asyncs [asynchronous $description]
    set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
    set reset [expr {[dict exists $asyncs [dict get $arc related]] ? [dict get $arc related] : [lindex [dict keys $asyncs] 0]}]
    set inactive [dict create]
    dict for {pin forced} $asyncs {
        if {$pin ne $reset} {
            dict set inactive $pin 1
        }
    }
    set free [lmap pin [dict get $description inputs] {
        if {$pin eq $clock || [dict exists $asyncs $pin]} continue
        set pin
    }]
    set candidates {}
    foreach data $free {
        set others [lsearch -all -inline -not -exact $free $data]
        for {set code 0} {$code < (1 << [llength $others])} {incr code} {
            set side $inactive
            foreach pin $others bit [lsearch -all $others *] {
                dict set side $pin [expr {($code >> $bit) & 1}]
            }
            set values {}
            set allowed 1
            foreach level {0 1} {
                set levels [dict merge $side [dict create $data $level $reset 1 $clock 0]]
                lappend values [::undac::duty::evaluate $next $levels]
                if {$when ne "" && ![::undac::duty::evaluate $when $levels]} {
                    set allowed 0
                }
            }
            if {$allowed && [lindex $values 0] != [lindex $values 1]} {
                lappend candidates [list $data $side]
            }
        }
    }
    return $candidates
}

# The slowest of ROWS, {candidate delay} pairs: the first of the largest
# delay. An empty list is an error.
proc ::undac::characterise::slowest_side {rows} {
    if {[llength $rows] == 0} {
        error "undac: no side state to choose from"
    }
    set kept [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 1] > [lindex $kept 1]} {
            set kept $row
        }
    }
    return $kept
}

# Delays (ns) of every legal side state of a delay arc at one grid point,
# as {candidate tables} pairs, tables holding cell_rise and or cell_fall.
proc ::undac::characterise::side_delays {context arc slew load} {
    set rows {}
    foreach candidate [side_candidates [dict get $context description] $arc] {
        lassign $candidate data side
        set entry [dict replace $arc data $data side $side]
        set point [delay_point [with_roles $context $entry] $arc $slew $load]
        set delays [dict create]
        foreach name {cell_rise cell_fall} {
            if {[dict exists $point $name]} {
                dict set delays $name [dict get $point $name]
            }
        }
        lappend rows [list $candidate $delays]
    }
    return $rows
}

# ------------------------------------------------------------------
# Bracketed searches
# ------------------------------------------------------------------

# Smallest x in [LOW, HIGH] at which PREDICATE (a command prefix taking x
# and returning 1 for pass) passes, to within RESOLUTION. The two ends must
# give opposite results. The iteration limit is the count that shrinks the
# bracket to RESOLUTION, plus two.
proc ::undac::characterise::bisect {predicate low high resolution {known {}}} {
    if {$high <= $low} {
        error "undac: search bracket \[$low, $high\] is empty"
    }
    set high_pass [expr {[dict exists $known $high] ? [dict get $known $high] : [{*}$predicate $high]}]
    set low_pass [expr {[dict exists $known $low] ? [dict get $known $low] : [{*}$predicate $low]}]
    if {!$high_pass || $low_pass} {
        error "undac: search does not bracket: pass at $low is $low_pass, at $high is $high_pass"
    }
    set limit [expr {int(ceil(log(($high - $low) / $resolution) / log(2))) + 2}]
    set count 0
    while {$high - $low > $resolution} {
        if {[incr count] > $limit} {
            error "undac: search ran out of $limit iterations in \[$low, $high\]"
        }
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$predicate $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# Brackets the answer around SEED, from SEED + WIDTH up and then SEED -
# WIDTH down. An end that does not hold is moved out by a doubling step,
# as often as it takes to reach SPAN from the seed (at least six times),
# and the search fails when no bracket is found. A failing upper end is
# the lower end of the bracket, so the lower one is then not run.
proc ::undac::characterise::seeded_search {predicate seed width resolution {span 1.3e-9}} {
    set known [dict create]
    set tries [expr {max(6, int(ceil(log($span / $width) / log(2.0))))}]
    set failing ""
    set high [expr {$seed + $width}]
    set step $width
    for {set count 0} {1} {incr count} {
        set pass [{*}$predicate $high]
        dict set known $high $pass
        if {$pass} break
        set failing $high
        if {$count == $tries} {
            error "undac: no passing point up to $high from seed $seed"
        }
        set step [expr {2.0 * $step}]
        set high [expr {$high + $step}]
    }
    if {$failing ne ""} {
        return [bisect $predicate $failing $high $resolution $known]
    }
    set low [expr {$seed - $width}]
    set step $width
    for {set count 0} {1} {incr count} {
        set pass [{*}$predicate $low]
        dict set known $low $pass
        if {!$pass} break
        if {$count == $tries} {
            error "undac: no failing point down to $low from seed $seed"
        }
        set high $low
        set step [expr {2.0 * $step}]
        set low [expr {$low - $step}]
    }
    return [bisect $predicate $low $high $resolution $known]
}

# Steps down from START (which must pass) by STEP until a point fails,
# then bisects. Used for the first point of a table.
proc ::undac::characterise::scan_search {predicate start step count resolution} {
    set known [dict create]
    set high $start
    if {![{*}$predicate $high]} {
        error "undac: scan start $start does not pass"
    }
    dict set known $high 1
    for {set index 1} {$index <= $count} {incr index} {
        set low [expr {$start - $index * $step}]
        set pass [{*}$predicate $low]
        dict set known $low $pass
        if {!$pass} {
            return [bisect $predicate $low $high $resolution $known]
        }
        set high $low
    }
    error "undac: scan from $start found no failing point in $count steps of $step"
}

# ------------------------------------------------------------------
# Setup, hold, recovery and removal
# ------------------------------------------------------------------

# One constraint run. KIND is setup, hold, recovery, removal, nonseq_setup
# or nonseq_hold, EDGE the direction of the constrained pin, SEPARATION
# the time from the earlier pin's 50% point to the later one's, positive
# when the pins come in the order the check protects. Returns {points
# loads stop measures output_edge targets}: output_edge is the edge of
# the first output to time, 0 or 1 for a level it must keep, or band for
# the outputs' final levels in TARGETS.
proc ::undac::characterise::constraint_build {context kind edge separation constrained_ramp clock_ramp {tail ""}} {
    variable prep_ramp
    variable window_start
    variable reference_tail
    variable rail_margin
    if {[string match nonseq_* $kind]} {
        return [nonseq_build $context $kind $edge $separation $constrained_ramp $clock_ramp]
    }
    if {[dict get $context roles kind] eq "latch"} {
        return [latch_constraint_build $context $kind $edge $separation $constrained_ramp $clock_ramp $tail]
    }
    if {[dict get $context roles kind] eq "gate"} {
        return [gate_constraint_build $context $kind $edge $separation $constrained_ramp $clock_ramp $tail]
    }
    set roles [dict get $context roles]
    lassign [run_pins $context] clock data clear
    set half_constrained [expr {$constrained_ramp / 2.0}]
    set half_clock [expr {$clock_ramp / 2.0}]

    # the stored state moves as the data pin does, or against it
    set logical $edge
    if {$kind in {setup hold} && [dict get $roles forced] ^ [dict get $roles invert]} {
        set logical [dict get {rise fall fall rise} $edge]
    }

    set clock_edges {}
    set data_edges {}
    set clear_edges [list [list 0.1e-9 $prep_ramp 1]]
    set data_start 1
    set store_one [list [list 0.3e-9 $prep_ramp 1] [list 0.6e-9 $prep_ramp 0]]

    switch -- $kind/$logical {
        setup/rise {
            set data_start 0
            set constrained_time [expr {$window_start + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp 1]
            set output_edge rise
        }
        setup/fall {
            set clock_edges $store_one
            set constrained_time [expr {0.9e-9 + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp 0]
            set output_edge fall
        }
        hold/rise {
            set clock_edges $store_one
            lappend data_edges [list 0.7e-9 $prep_ramp 0]
            set clock_time [expr {1.0e-9 + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp 1]
            set output_edge fall
        }
        hold/fall {
            # The capturing edge comes 0.4 ns after the clear release, as
            # in the first tables: 0.2 ns moved this hold by 3 ps.
            set clock_time [expr {0.5e-9 + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp 0]
            set output_edge rise
        }
        recovery/rise {
            set constrained_time [expr {$window_start + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            set clear_edges [list [list $constrained_time $constrained_ramp 1]]
            set output_edge rise
        }
        removal/rise {
            set clock_time [expr {$window_start + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            set clear_edges [list [list $constrained_time $constrained_ramp 1]]
            set output_edge 0
        }
        default {
            error "undac: no constraint run for $kind with a $edge edge"
        }
    }
    lappend clock_edges [list $clock_time $clock_ramp 1]

    set starts [dict create $clear 0 $data $data_start $clock 0]
    set edges [dict create $clear $clear_edges $data $data_edges $clock $clock_edges]
    set points [physical_points $context $starts $edges]

    set output [lindex [dict get $context description outputs] 0]
    set output_edge [output_edge $context $output $output_edge]
    set begin [expr {$clock_time - $half_clock}]
    # A reference run ends its tail after both ramps; a judged run ends it
    # after the later 50% point, because the rest of a slow ramp moves
    # nothing once the cell has switched.
    if {$tail eq ""} {
        set stop [expr {max($constrained_time + $half_constrained, $clock_time + $half_clock) + $reference_tail}]
    } else {
        set stop [expr {max($constrained_time, $clock_time) + $tail}]
    }
    set measures [list [list final [find_spec $output $stop]]]
    set stop [expr {$stop + 10e-12}]
    if {$output_edge in {0 1}} {
        set extreme [expr {$output_edge ? "min" : "max"}]
        lappend measures [list peak [format "%s v(%s) from=%.6g to=%.6g" $extreme $output 0 $stop]]
    } else {
        lappend measures \
            [list delay [delay_spec $context $clock [clock_edge $context rise] $output $output_edge $begin] 1] \
            [list slew [slew_spec $context $output $output_edge $begin] 1]
    }
    return [list $points [dict create $output $::undac::characterise::constraint_load] \
                $stop $measures $output_edge {}]
}

# One constraint run of a latch against the closing edge of its enable,
# which opens at 0.3 ns. Setup moves the data (recovery releases the
# clear) SEPARATION before the closing edge and times the output edge from
# that move; hold moves the data (removal releases the clear) SEPARATION
# after it, and the output must keep the level latched at the close.
# Returns as constraint_build.
proc ::undac::characterise::latch_constraint_build {context kind edge separation constrained_ramp clock_ramp tail} {
    variable prep_ramp
    variable reference_tail
    set roles [dict get $context roles]
    lassign [run_pins $context] clock data clear
    set half_constrained [expr {$constrained_ramp / 2.0}]
    set half_clock [expr {$clock_ramp / 2.0}]
    set base 0.6e-9
    set flip [expr {[dict get $roles forced] ^ [dict get $roles invert]}]
    set logical $edge
    if {$kind in {setup hold} && $flip} {
        set logical [dict get {rise fall fall rise} $edge]
    }
    set clear_edges [list [list 0.1e-9 $prep_ramp 1]]
    set data_edges {}
    switch -- $kind/$logical {
        setup/rise - setup/fall {
            set data_start [expr {$logical eq "rise" ? 0 : 1}]
            set constrained_time [expr {$base + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp [expr {1 - $data_start}]]
            set output_edge $logical
            set trigger $data
            set trigger_edge $edge
        }
        hold/rise - hold/fall {
            set data_start [expr {$logical eq "rise" ? 0 : 1}]
            set clock_time [expr {$base + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            lappend data_edges [list $constrained_time $constrained_ramp [expr {1 - $data_start}]]
            set output_edge $data_start
        }
        recovery/rise {
            set data_start 1
            set constrained_time [expr {$base + max($half_constrained, $half_clock - $separation)}]
            set clock_time [expr {$constrained_time + $separation}]
            set clear_edges [list [list $constrained_time $constrained_ramp 1]]
            set output_edge rise
            set trigger $clear
            set trigger_edge rise
        }
        removal/rise {
            set data_start 1
            set clock_time [expr {$base + max($half_clock, $half_constrained - $separation)}]
            set constrained_time [expr {$clock_time + $separation}]
            set clear_edges [list [list $constrained_time $constrained_ramp 1]]
            set output_edge 0
        }
        default {
            error "undac: no latch constraint run for $kind with a $edge edge"
        }
    }
    if {$kind in {recovery removal} && $clear eq ""} {
        error "undac: [dict get $context cell] has no clear for a $kind run"
    }
    set starts [dict create $clear 0 $data $data_start $clock 0]
    set edges [dict create $clear $clear_edges $data $data_edges \
                   $clock [list [list 0.3e-9 $prep_ramp 1] [list $clock_time $clock_ramp 0]]]
    set points [physical_points $context $starts $edges]

    set output [lindex [dict get $context description outputs] 0]
    set output_edge [output_edge $context $output $output_edge]
    if {$tail eq ""} {
        set stop [expr {max($constrained_time + $half_constrained, $clock_time + $half_clock) + $reference_tail}]
    } else {
        set stop [expr {max($constrained_time, $clock_time) + $tail}]
    }
    set measures [list [list final [find_spec $output $stop]]]
    set stop [expr {$stop + 10e-12}]
    if {$output_edge in {0 1}} {
        set extreme [expr {$output_edge ? "min" : "max"}]
        lappend measures [list peak [format "%s v(%s) from=%.6g to=%.6g" $extreme $output $base $stop]]
    } else {
        set begin [expr {$constrained_time - $half_constrained}]
        lappend measures \
            [list delay [delay_spec $context $trigger $trigger_edge $output $output_edge $begin] 1] \
            [list slew [slew_spec $context $output $output_edge $begin] 1]
    }
    return [list $points [dict create $output $::undac::characterise::constraint_load] \
                $stop $measures $output_edge {}]
}

# One run between the releases of the two asynchronous pins, both
# asserted at the start. nonseq_setup releases the constrained pin
# SEPARATION before the related one, nonseq_hold releases it SEPARATION
# after. Each output must end at the level that the pin released last
# leaves, the state its asserted partner forced in the setup run and its
# own in the hold run, and must never leave the rail margin of that level
# once inside it: a moving output crosses the margin's edge once, a still
# one never.
proc ::undac::characterise::nonseq_build {context kind edge separation constrained_ramp related_ramp} {
    variable window_start
    variable reference_tail
    variable rail_margin
    set description [dict get $context description]
    set roles [dict get $context roles]
    set pin [dict get $roles pin]
    set related [dict get $roles related]
    set asyncs [asynchronous $description]
    if {$edge ne "rise" || ![dict exists $asyncs $pin] || ![dict exists $asyncs $related]} {
        error "undac: no run between the releases of $pin ($edge) and $related"
    }
    set half_constrained [expr {$constrained_ramp / 2.0}]
    set half_related [expr {$related_ramp / 2.0}]
    switch -- $kind {
        nonseq_setup {
            set constrained_time [expr {$window_start + max($half_constrained, $half_related - $separation)}]
            set related_time [expr {$constrained_time + $separation}]
            set state [dict get $asyncs $related]
        }
        nonseq_hold {
            set related_time [expr {$window_start + max($half_related, $half_constrained - $separation)}]
            set constrained_time [expr {$related_time + $separation}]
            set state [dict get $asyncs $pin]
        }
        default {
            error "undac: no run between asynchronous pins for $kind"
        }
    }
    set both [both_asserted $description]
    set vdd [dict get $context vdd]
    set stop [expr {max($constrained_time + $half_constrained, $related_time + $half_related) + $reference_tail}]
    set measures {}
    set targets [dict create]
    foreach output [dict get $description outputs] {
        set target [expr {[follows_state $context $output] ? $state : 1 - $state}]
        set start [dict get $both $output]
        set band [expr {($target ? 1.0 - $rail_margin : $rail_margin) * $vdd}]
        set crossings [expr {$target == $start ? 1 : 2}]
        dict set targets $output $target
        lappend measures [list final_$output [find_spec $output $stop]] \
            [list cross_$output [format "when v(%s)=%.6g cross=%d" $output $band $crossings] 1]
    }
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set starts [dict create $pin 0 $related 0 $clock 0 $data 0]
    set edges [dict create $pin [list [list $constrained_time $constrained_ramp 1]] \
                   $related [list [list $related_time $related_ramp 1]] $clock {} $data {}]
    set points [physical_points $context $starts $edges]
    set loads [dict create]
    foreach output [dict get $description outputs] {
        dict set loads $output $::undac::characterise::constraint_load
    }
    return [list $points $loads [expr {$stop + 10e-12}] $measures band $targets]
}

# Output levels of DESCRIPTION with clear and preset both asserted, from
# its clear_preset_var1 and clear_preset_var2, which the sequential unit
# measures and the writer compares.
proc ::undac::characterise::both_asserted {description} {
    set sequential [dict get $description sequential]
    set levels [dict create]
    foreach output [dict get $description outputs] {
        set function [dict get $description functions $output]
        set index [lsearch -exact [dict get $sequential states] $function]
        set key clear_preset_var[expr {$index + 1}]
        if {$index < 0 || ![dict exists $sequential $key]} {
            error "undac: [dict get $description name] gives no $key for output $output"
        }
        set value [dict get $sequential $key]
        if {$value ni {H L}} {
            error "undac: [dict get $description name] $key is '$value', not H or L"
        }
        dict set levels $output [expr {$value eq "H" ? 1 : 0}]
    }
    return $levels
}

# Runs one separation and judges it: the output reaches the right level
# and its clock-to-output delay is at most 10% above the reference; where
# the output must keep a level, it never leaves its rail margin; in a run
# between asynchronous releases, every output ends in the margin of its
# level and never leaves it once inside.
proc ::undac::characterise::constraint_pass {context kind edge constrained_ramp clock_ramp step reference tail separation} {
    variable push_out
    variable rail_margin
    lassign [constraint_build $context $kind $edge $separation $constrained_ramp $clock_ramp $tail] \
        points loads stop measures output_edge targets
    set values [run $context $points $loads $stop $step $measures]
    set vdd [dict get $context vdd]
    if {$output_edge in {pulse quiet}} {
        return [gate_pass $context $values $output_edge $reference]
    }
    if {$output_edge eq "band"} {
        dict for {output target} $targets {
            set final [dict get $values final_$output]
            if {$target ? $final <= (1.0 - $rail_margin) * $vdd : $final >= $rail_margin * $vdd} {
                return 0
            }
            if {[dict exists $values cross_$output]} {
                return 0
            }
        }
        return 1
    }
    set final [dict get $values final]
    switch -- $output_edge {
        0 {
            return [expr {[dict get $values peak] < $rail_margin * $vdd
                          && $final < $rail_margin * $vdd}]
        }
        1 {
            return [expr {[dict get $values peak] > (1.0 - $rail_margin) * $vdd
                          && $final > (1.0 - $rail_margin) * $vdd}]
        }
        rise {
            set settled [expr {$final > (1.0 - $rail_margin) * $vdd}]
        }
        fall {
            set settled [expr {$final < $rail_margin * $vdd}]
        }
    }
    if {!$settled || ![dict exists $values delay]} {
        return 0
    }
    return [expr {[dict get $values delay] <= (1.0 + $push_out) * $reference}]
}

# Reference delay and step at a separation far outside the window. With
# the pins 1 ns apart the clock-to-output delay and the output edge no
# longer depend on the constrained pin's ramp, so both are kept per
# session, kind, edge and clock ramp and are run once for each column of a
# table. A latch's delay runs from the constrained pin, so there they are
# kept per point. The step is taken afresh from the ramps of each point.
proc ::undac::characterise::constraint_reference {context kind edge constrained_ramp clock_ramp} {
    variable references
    variable constraint_steps_per_edge
    # A latch's setup and recovery are timed from the constrained pin, so
    # its reference depends on that pin's ramp too.
    set key [list [dict get $context id] $kind $edge [dict get $context roles] $clock_ramp]
    if {[dict get $context roles kind] eq "latch"} {
        lappend key $constrained_ramp
    }
    set far [expr {($constrained_ramp + $clock_ramp) / 2.0 + 1.0e-9}]
    if {![info exists references] || ![dict exists $references $key]} {
        # the output edge of a column already run sets the step at once
        set hint ""
        if {[info exists references]} {
            dict for {other found} $references {
                if {[lrange $other 0 3] eq [lrange $key 0 3]} {
                    set hint [lindex $found 1]
                }
            }
        }
        dict set references $key [constraint_reference_run $context $kind $edge \
                                      $constrained_ramp $clock_ramp $hint]
    }
    lassign [dict get $references $key] reference edge_time
    set ramps [list $constrained_ramp $clock_ramp]
    if {$edge_time eq ""} {
        return [list "" [max_step $ramps "" $constraint_steps_per_edge] $far ""]
    }
    return [list $reference [max_step $ramps $edge_time $constraint_steps_per_edge] $far $edge_time]
}

# Returns {delay output_edge}, both empty for a run whose output keeps a
# level or that is judged by final levels alone. A first run with a step from the input ramps alone measures the
# output edge for the step of the second, unless HINT, the output edge of
# another column, gives it at once.
proc ::undac::characterise::constraint_reference_run {context kind edge constrained_ramp clock_ramp {hint ""}} {
    variable constraint_steps_per_edge
    set far [expr {($constrained_ramp + $clock_ramp) / 2.0 + 1.0e-9}]
    set ramps [list $constrained_ramp $clock_ramp]
    lassign [constraint_build $context $kind $edge $far $constrained_ramp $clock_ramp] \
        points loads stop measures output_edge
    if {$output_edge in {0 1 band quiet}} {
        return [list "" ""]
    }
    if {$hint eq ""} {
        set values [run $context $points $loads $stop [max_step $ramps "" $constraint_steps_per_edge] $measures]
        foreach name {delay slew} {
            if {![dict exists $values $name]} {
                error "undac: [dict get $context cell] $kind $edge reference run has no output edge"
            }
        }
        set hint [expr {[dict get $values slew] * $::undac::characterise::ramp_per_slew}]
    }
    set step [max_step $ramps $hint $constraint_steps_per_edge]
    set values [run $context $points $loads $stop $step $measures]
    foreach name {delay slew} {
        if {![dict exists $values $name]} {
            error "undac: [dict get $context cell] $kind $edge reference run has no output edge"
        }
    }
    set edge_time [expr {[dict get $values slew] * $::undac::characterise::ramp_per_slew}]
    return [list [dict get $values delay] $edge_time]
}

# Predicate of one constraint point: a command prefix that takes a
# separation in seconds and returns 1 where the run passes, with the
# reference run and step of the point already taken.
proc ::undac::characterise::constraint_predicate {context kind edge constrained_slew clock_slew} {
    variable delay_share
    set constrained_ramp [ramp $constrained_slew]
    set clock_ramp [ramp $clock_slew]
    lassign [constraint_reference $context $kind $edge $constrained_ramp $clock_ramp] \
        reference step far edge_time
    if {$reference eq ""} {
        # removal, a latch's hold and the runs between asynchronous
        # releases time no output edge of their own: the step of the
        # matching recovery or setup point's output edge is used
        if {[dict get $context roles kind] eq "gate"} {
            set other {setup rise}
        } else {
            set other [expr {$kind eq "hold" ? [list setup $edge] : {recovery rise}}]
        }
        lassign [constraint_reference $context {*}$other $constrained_ramp $clock_ramp] - step
    }
    # Removal is judged by the peak of an output that must not move, and a
    # late release can still flip the latch well after a clock delay, so
    # removal runs keep the reference tail (a tail of 1.1 delays and an
    # edge moved its table by 3 to 4 ps). A latch's hold and the runs
    # between asynchronous releases keep it too, having no delay to scale
    # a tail by.
    set tail ""
    if {$reference ne ""} {
        set tail [expr {$delay_share * $reference + $edge_time}]
    }
    return [list ::undac::characterise::constraint_pass $context $kind $edge \
                $constrained_ramp $clock_ramp $step $reference $tail]
}

# Constraint value in ns for one point. SEED (ns) comes from the
# neighbouring points or the fresh table, and WIDTH (s) is the half-width
# of its bracket; without a seed the point is found by a scan.
proc ::undac::characterise::constraint_point {context kind edge constrained_slew clock_slew seed {width ""}} {
    variable resolution
    variable bracket_widest
    set predicate [constraint_predicate $context $kind $edge $constrained_slew $clock_slew]
    if {$seed eq ""} {
        set constrained_ramp [ramp $constrained_slew]
        set clock_ramp [ramp $clock_slew]
        set start [expr {($constrained_ramp + $clock_ramp) / 2.0 + 0.3e-9}]
        set span [expr {2.0 * $start + 1.0e-9}]
        set value [scan_search $predicate $start 100e-12 [expr {int(ceil($span / 100e-12))}] $resolution]
    } else {
        if {$width eq ""} {
            set width $bracket_widest
        }
        set value [seeded_search $predicate [expr {$seed * 1e-9}] $width $resolution]
    }
    return [expr {$value * 1e9}]
}

# ------------------------------------------------------------------
# Minimum pulse width
# ------------------------------------------------------------------

# One pulse run: PIN (the clock or the run's asynchronous pin) gets a
# pulse of WIDTH between its 50% points. LEVEL is the pulse level (1 high,
# 0 low); SIDE the clock level during an asynchronous pulse. Returns
# {points loads stop measures edge}.
proc ::undac::characterise::pulse_build {context pin level side width ramp {tail ""}} {
    variable prep_ramp
    variable reference_tail
    set roles [dict get $context roles]
    if {[dict get $roles kind] eq "gate"} {
        return [gate_pulse_build $context $width $ramp $tail]
    }
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles reset]
    set output [lindex [dict get $context description outputs] 0]

    if {$pin eq $clock && $level == 1} {
        # acting pulse (a clock's high pulse, an enable's open one) stores
        # a 1
        set time [expr {0.5e-9 + $ramp / 2.0}]
        set starts [dict create $clear 0 $data 1 $clock 0]
        set edges [dict create $clear [list [list 0.1e-9 $prep_ramp 1]] $data {} \
                       $clock [list [list pulse $time $ramp $width]]]
        set trigger $time
        set trigger_edge [clock_edge $context rise]
        set output_edge rise
    } elseif {$pin eq $clock && [dict get $roles kind] eq "ff"} {
        # low pulse between two rising edges; the second stores a 1 (all
        # levels here are of the stored state)
        set time [expr {0.6e-9 + $ramp / 2.0}]
        set starts [dict create $clear 0 $data 0 $clock 0]
        set edges [dict create $clear [list [list 0.1e-9 $prep_ramp 1]] \
                       $data [list [list 0.45e-9 $prep_ramp 1]] \
                       $clock [list [list 0.3e-9 $prep_ramp 1] [list pulse $time $ramp $width]]]
        set trigger [expr {$time + $width}]
        set trigger_edge rise
        set output_edge rise
    } elseif {$pin eq $clear && $level == 0} {
        # low pulse on the asynchronous pin after the other state was stored
        set time [expr {1.0e-9 + $ramp / 2.0}]
        set clock_edges [list [list 0.3e-9 $prep_ramp 1]]
        if {!$side} {
            lappend clock_edges [list 0.6e-9 $prep_ramp 0]
        }
        set starts [dict create $clear 0 $data 1 $clock 0]
        set edges [dict create $clear [list [list 0.1e-9 $prep_ramp 1] [list pulse $time $ramp $width]] \
                       $data {} $clock $clock_edges]
        set trigger $time
        set trigger_edge fall
        set output_edge fall
    } else {
        error "undac: no pulse run for $pin at level $level"
    }
    set points [physical_points $context $starts $edges]
    set output_edge [output_edge $context $output $output_edge]
    if {$tail eq ""} {
        set stop [expr {$time + $width + $ramp / 2.0 + $reference_tail}]
    } else {
        set stop [expr {$time + $width + $tail}]
    }
    set begin [expr {$trigger - $ramp / 2.0 - 1e-12}]
    set measures [list \
        [list final [find_spec $output $stop]] \
        [list delay [delay_spec $context $pin $trigger_edge $output $output_edge $begin] 1] \
        [list slew [slew_spec $context $output $output_edge $begin] 1]]
    return [list $points [dict create $output $::undac::characterise::constraint_load] \
                [expr {$stop + 10e-12}] $measures $output_edge]
}

proc ::undac::characterise::pulse_pass {context pin level side ramp step reference tail width} {
    variable push_out
    variable rail_margin
    lassign [pulse_build $context $pin $level $side $width $ramp $tail] points loads stop measures edge
    set values [run $context $points $loads $stop $step $measures]
    set vdd [dict get $context vdd]
    if {$edge eq "pulse"} {
        return [gate_pass $context $values pulse $reference]
    }
    set final [dict get $values final]
    if {$edge eq "rise"} {
        set settled [expr {$final > (1.0 - $rail_margin) * $vdd}]
    } else {
        set settled [expr {$final < $rail_margin * $vdd}]
    }
    if {!$settled || ![dict exists $values delay]} {
        return 0
    }
    return [expr {[dict get $values delay] <= (1.0 + $push_out) * $reference}]
}

# Tables of a pulse width of PIN as {table level ...}, LEVEL 1 for the
# pulse at which the clock acts or the enable opens: a clock has a high
# and a low pulse, an enable its open pulse, and an asynchronous pin its
# asserted (low) pulse.
proc ::undac::characterise::pulse_plan {context pin} {
    set roles [dict get $context roles]
    if {$pin eq [dict get $roles clock]} {
        if {[dict get $roles kind] eq "ff"} {
            return {rise_constraint 1 fall_constraint 0}
        }
        if {[dict get $roles kind] eq "gate"} {
            return {rise_constraint 1}
        }
        return [list [expr {[dict get $roles active] ? "rise_constraint" : "fall_constraint"}] 1]
    }
    if {$pin eq [dict get $roles reset]} {
        return {fall_constraint 0}
    }
    error "undac: no pulse width plan for pin $pin"
}

# Clock levels under which an asynchronous pulse of PIN is searched: a
# flip-flop's clock low and high, a latch's enable closed only, because
# an open latch takes its data again once the pulse ends.
proc ::undac::characterise::pulse_sides {context pin} {
    set roles [dict get $context roles]
    if {$pin ne [dict get $roles reset]} {
        return {0}
    }
    return [expr {[dict get $roles kind] eq "ff" ? {0 1} : {0}}]
}

# Predicate of one pulse point: a command prefix that takes a width in
# seconds and returns 1 where the run passes, after the reference run of
# the point.
proc ::undac::characterise::pulse_predicate {context pin level side slew} {
    variable constraint_steps_per_edge
    variable delay_share
    variable pulse_edges
    set ramp [ramp $slew]
    set wide [expr {$ramp + 1.0e-9}]
    lassign [pulse_build $context $pin $level $side $wide $ramp] points loads stop measures

    # reference run, its step from the output edge of the last point of
    # the same pulse, or from a first run at the first point
    set key [list [dict get $context id] $pin $level $side [dict get $context roles]]
    if {[info exists pulse_edges] && [dict exists $pulse_edges $key]} {
        set hint [dict get $pulse_edges $key]
    } else {
        set values [run $context $points $loads $stop [max_step [list $ramp] "" $constraint_steps_per_edge] \
                        $measures]
        if {![dict exists $values slew] || ![dict exists $values delay]} {
            error "undac: [dict get $context cell] $pin pulse reference run has no output edge"
        }
        set hint [expr {[dict get $values slew] * $::undac::characterise::ramp_per_slew}]
    }
    set step [max_step [list $ramp] $hint $constraint_steps_per_edge]
    set values [run $context $points $loads $stop $step $measures]
    if {![dict exists $values slew] || ![dict exists $values delay]} {
        error "undac: [dict get $context cell] $pin pulse reference run has no output edge"
    }
    set reference [dict get $values delay]
    set edge_time [expr {[dict get $values slew] * $::undac::characterise::ramp_per_slew}]
    dict set pulse_edges $key $edge_time
    set tail [expr {$delay_share * $reference + $edge_time}]
    return [list ::undac::characterise::pulse_pass $context $pin $level $side $ramp $step \
                $reference $tail]
}

# Smallest pulse width in ns at one slew and clock level.
proc ::undac::characterise::pulse_point {context pin level side slew seed {width ""}} {
    variable resolution
    variable bracket_widest
    set ramp [ramp $slew]
    set predicate [pulse_predicate $context $pin $level $side $slew]
    if {$seed eq ""} {
        set value [scan_search $predicate [expr {$ramp + 0.3e-9}] 50e-12 \
                       [expr {int(ceil(($ramp + 0.3e-9) / 50e-12))}] $resolution]
    } else {
        if {$width eq ""} {
            set width $bracket_widest
        }
        set value [seeded_search $predicate [expr {$seed * 1e-9}] $width $resolution]
    }
    return [expr {$value * 1e9}]
}

# ------------------------------------------------------------------
# Pin capacitance and passive energy
# ------------------------------------------------------------------

# PIN rises and falls once with the table ramp while the other inputs hold
# a state that leaves the outputs still. Returns rise and fall energy (pJ)
# and the charge taken by the pin on each edge as capacitance (pF).
proc ::undac::characterise::passive_point {context pin slew} {
    variable prep_ramp
    lassign [run_pins $context] clock data clear
    set ramp [ramp $slew]
    set vdd [dict get $context vdd]

    set rise [expr {0.5e-9 + $ramp / 2.0}]
    set fall [expr {$rise + $ramp + 1.0e-9}]
    set stop [expr {$fall + $ramp / 2.0 + 1.0e-9}]
    set starts [dict create $clear 0 $data 0 $clock 0]
    set edges [dict create $clear {} $data {} $clock {}]
    if {$pin ne $clear} {
        dict set edges $clear [list [list 0.1e-9 $prep_ramp 1]]
    }
    # The pin itself starts low and rises first whatever its role; a held
    # asynchronous pin then starts asserted, on the state it forces. A
    # clock gate holds every other input low.
    if {[dict get $context roles kind] eq "gate"} {
        set starts [gate_passive_levels $context $pin]
        set edges [dict map {input level} $starts {list}]
    } else {
        lassign [physical $context $starts $edges] starts edges
    }
    set moves [list [list $rise $ramp 1] [list $fall $ramp 0]]
    if {[dict exists $edges $pin] && [llength [dict get $edges $pin]]} {
        # the enable of a latch without a clear keeps the edges that
        # store its first state, and must have closed low
        if {[lindex [dict get $edges $pin] end 2] != 0} {
            error "undac: [dict get $context cell] $pin is high after the start, and its passive run rises first"
        }
        dict lappend edges $pin {*}$moves
    } else {
        dict set starts $pin 0
        dict set edges $pin $moves
    }
    set points [stimulus $context $starts $edges]

    set rise_begin [expr {$rise - $ramp / 2.0}]
    set fall_begin [expr {$fall - $ramp / 2.0}]
    set power [string tolower [dict get $context description power]]
    set source v[string tolower $pin]
    set measures [list \
        [list charge_rise [charge_spec $context $rise_begin $fall_begin]] \
        [list charge_fall [charge_spec $context $fall_begin $stop]] \
        [list pin_rise [format "integ i(%s) from=%.6g to=%.6g" $source $rise_begin $fall_begin]] \
        [list pin_fall [format "integ i(%s) from=%.6g to=%.6g" $source $fall_begin $stop]] \
        [list current_static [format "find i(v%s) at=%.6g" $power [expr {$rise_begin - 1e-12}]]]]
    set step [max_step [list $ramp]]
    set values [run $context $points {} [expr {$stop + 10e-12}] $step $measures]

    set static [dict get $values current_static]
    set results [dict create]
    foreach edge {rise fall} duration [list [expr {$fall_begin - $rise_begin}] [expr {$stop - $fall_begin}]] {
        set energy [expr {-$vdd * ([dict get $values charge_$edge] - $static * $duration)}]
        dict set results ${edge}_power [expr {$energy * 1e12}]
        dict set results ${edge}_capacitance [expr {abs([dict get $values pin_$edge]) / $vdd * 1e12}]
    }
    return $results
}

# when condition of a passive run of PIN: the levels of the other inputs
# while it moves (clock low, the reset released, data low, held pins).
proc ::undac::characterise::passive_when {context pin} {
    set roles [dict get $context roles]
    if {[dict get $roles kind] eq "gate"} {
        return [join [lmap {input level} [gate_passive_levels $context $pin] {
            expr {$level ? $input : "!$input"}
        }] &]
    }
    set flip [expr {[dict get $roles forced] ^ [dict get $roles invert]}]
    set levels [dict merge [dict get $roles held] [dict create \
        [dict get $roles clock] [expr {![dict get $roles active]}] [dict get $roles reset] 1 \
        [dict get $roles data] $flip]]
    set terms {}
    foreach input [dict get $context description inputs] {
        if {$input eq $pin} {
            continue
        }
        lappend terms [expr {[dict get $levels $input] ? $input : "!$input"}]
    }
    return [join $terms &]
}

# ------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------

# Supply leakage (pW) in every static state of clock, data, reset and
# stored value, with the other inputs at their held levels. Each state's
# when condition names every input and output.
proc ::undac::characterise::leakage_states {context} {
    variable prep_ramp
    set roles [dict get $context roles]
    lassign [run_pins $context] clock data clear
    set flip [expr {[dict get $roles forced] ^ [dict get $roles invert]}]
    set vdd [dict get $context vdd]
    set power [string tolower [dict get $context description power]]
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
                    set points [physical_points $context $starts $edges]
                    # averages over two windows, because the trapezoidal
                    # rule rings around the nanoampere level step to step
                    set measures [list \
                        [list early [format "avg i(v%s) from=400e-9 to=450e-9" $power]] \
                        [list late  [format "avg i(v%s) from=450e-9 to=500e-9" $power]]]
                    set values [run $context $points {} 500.01e-9 2e-9 $measures]
                    set early [dict get $values early]
                    set late [dict get $values late]
                    if {abs($late - $early) > 0.05 * abs($late) + 1e-12} {
                        error "undac: [dict get $context cell] leakage has not settled\
                               (clear $clear_level clock $clock_level data $data_level\
                               stored $stored: $early A, then $late A)"
                    }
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
# Whole session
# ------------------------------------------------------------------

proc ::undac::characterise::seed {table row column} {
    set left [expr {$column > 0 ? [lindex $table $row $column-1] : ""}]
    set up [expr {$row > 0 ? [lindex $table $row-1 $column] : ""}]
    set corner [expr {$row > 0 && $column > 0 ? [lindex $table $row-1 $column-1] : ""}]
    if {$left ne "" && $up ne "" && $corner ne ""} {
        return [expr {$left + $up - $corner}]
    }
    if {$left ne ""} {
        return $left
    }
    return $up
}

proc ::undac::characterise::empty_table {rows columns} {
    return [lrepeat $rows [lrepeat $columns ""]]
}

# Value predicted at ROW, COLUMN of TABLE from the points found so far
# ("" where not found): left plus up less their corner inside the table;
# along the first row or column a straight line through the two points
# before, on the index values ROWS or COLUMNS; else the one neighbour.
proc ::undac::characterise::extrapolate {table row column rows columns} {
    set seed [seed $table $row $column]
    if {$row > 0 && $column > 0 && $seed ne ""} {
        return $seed
    }
    foreach {first second index position} [list \
        [expr {$column > 1 ? [lindex $table $row $column-1] : ""}] \
        [expr {$column > 1 ? [lindex $table $row $column-2] : ""}] $columns $column \
        [expr {$row > 1 ? [lindex $table $row-1 $column] : ""}] \
        [expr {$row > 1 ? [lindex $table $row-2 $column] : ""}] $rows $row] {
        if {$first ne "" && $second ne ""} {
            set near [lindex $index $position-1]
            set far [lindex $index $position-2]
            return [expr {$first + ($first - $second) * ([lindex $index $position] - $near) / ($near - $far)}]
        }
    }
    return $seed
}

# Seed (ns), bracket half-width (s) and point class of ROW, COLUMN of
# TABLE, whose found points hold values and the others "". FRESH is the
# same table of the fresh session, or "": an aged seed is the fresh value
# plus the aged shift that the found points predict. ERRORS holds the seed
# errors (ns) found so far in this table by class, edge (first row or
# column) or inner, whose errors differ by a factor of twenty.
proc ::undac::characterise::point_seed {table row column fresh errors rows columns} {
    variable bracket_widest
    variable bracket_share
    variable resolution
    set class [expr {$row > 0 && $column > 0 ? "inner" : "edge"}]
    if {$fresh ne ""} {
        set shifts [lmap values $table base $fresh {
            lmap value $values reference $base {
                expr {$value eq "" ? "" : $value - $reference}
            }
        }]
        set shift [extrapolate $shifts $row $column $rows $columns]
        set value [expr {[lindex $fresh $row $column] + ($shift eq "" ? 0.0 : $shift)}]
    } else {
        set value [extrapolate $table $row $column $rows $columns]
    }
    set found [expr {[dict exists $errors $class] ? [dict get $errors $class] : {}}]
    if {[llength $found] == 0} {
        return [list $value $bracket_widest $class]
    }
    set sizes [lsort -real [lmap error $found {expr {abs($error)}}]]
    set median [lindex $sizes [expr {[llength $sizes] / 2}]]
    return [list $value [expr {max($resolution / 2.0, $bracket_share * $median * 1e-9)}] $class]
}

# Tables of SECTION of the same unit in the fresh session, when the
# context holds them, else an empty dict. A fresh unit without its
# constraint tables is an error; one without the pulse rows of each clock
# level (sides) gives none.
proc ::undac::characterise::fresh_tables {context unit key {section constraint}} {
    if {![dict exists $context fresh [dict get $unit name]]} {
        return [dict create]
    }
    foreach {found_section found tables} [dict get $context fresh [dict get $unit name]] {
        if {$found_section eq $section && $found eq $key} {
            return $tables
        }
    }
    if {$section ne "constraint"} {
        return [dict create]
    }
    error "undac: the fresh unit [dict get $unit name] holds no constraint tables of [join $key { }]"
}

# ------------------------------------------------------------------
# Units of work
# ------------------------------------------------------------------

namespace eval ::undac::characterise {
    # Runs per table point of each kind of unit, taken from the benchmark
    # sessions of sg13g2_dfrbp_1 at typ_1p20V_25C (2,750 fresh and 2,115
    # aged runs), for the plan that progress lines count against. Seeded
    # kinds are those of an aged session.
    variable runs_per_point {
        clocked 1.7 async 2.8 constraint 5.5 pulse 14.4 passive 1.0 leakage 1.0
        constraint_seeded 4.0 pulse_seeded 8.8
    }

    # a progress line every so many runs inside a unit
    variable tick 100
}

# The units of a session in the order they run: the levels with clear
# and preset both asserted where the cell has both, every delay arc,
# every constraint arc, every pulse width, the input pins, the leakage
# states.
proc ::undac::characterise::units {description} {
    variable constraint_kinds
    set groups [dict create delay {} constraint {} pulse {}]
    foreach arc [dict get $description arcs] {
        set type [dict get $arc type]
        set name [arc_name $arc]
        if {$type in {rising_edge falling_edge clear preset combinational}} {
            dict lappend groups delay [dict create name $name kind delay arc $arc]
        } elseif {[dict exists $constraint_kinds $type]} {
            dict lappend groups constraint [dict create name $name kind constraint arc $arc]
        } elseif {$type eq "min_pulse_width"} {
            dict lappend groups pulse [dict create name $name kind pulse arc $arc]
        } else {
            error "undac: [dict get $description name]: no session plan for timing type $type"
        }
    }
    set first {}
    if {[dict get [element $description] kind] eq "gate"} {
        set first [list [dict create name gating kind gating]]
    } elseif {[dict size [asynchronous $description]] == 2} {
        set first [list [dict create name sequential kind sequential]]
    }
    return [concat $first [dict get $groups delay] [dict get $groups constraint] [dict get $groups pulse] \
                [list [dict create name passive kind passive] [dict create name leakage kind leakage]]]
}

namespace eval ::undac::characterise {
    # Search kind and constrained edges of each constraint timing type.
    variable constraint_kinds {
        setup_rising         {setup {rise fall}}
        hold_rising          {hold {rise fall}}
        recovery_rising      {recovery {rise}}
        removal_rising       {removal {rise}}
        non_seq_setup_rising {nonseq_setup {rise}}
        non_seq_hold_rising  {nonseq_hold {rise}}
        setup_falling        {setup {rise fall}}
        hold_falling         {hold {rise fall}}
    }
}

# Runs that a unit is planned to take.
proc ::undac::characterise::planned_runs {description unit {seeded 0}} {
    variable slews
    variable loads
    variable constraints
    variable related_slews
    variable runs_per_point
    variable constraint_kinds
    switch -- [dict get $unit kind] {
        delay {
            set rate [expr {[dict get $unit arc type] in {clear preset} ? "async" : "clocked"}]
            set points [expr {[llength $slews] * [llength $loads]}]
        }
        constraint {
            set rate constraint
            set edges [llength [lindex [dict get $constraint_kinds [dict get $unit arc type]] 1]]
            set sides [llength [arc_sides [dict get $unit arc]]]
            set points [expr {$edges * $sides * [llength $constraints] * [llength $related_slews]}]
        }
        pulse {
            set rate pulse
            set element [element $description]
            set edges [expr {[dict get $unit arc pin] eq [dict get $element clock]
                             && [dict get $element kind] eq "ff" ? 2 : 1}]
            set points [expr {$edges * [llength $constraints]}]
        }
        passive {
            set rate passive
            set points [expr {[llength [dict get $description inputs]] * [llength $slews]}]
        }
        leakage {
            set rate leakage
            set points 12
        }
        sequential {
            set rate leakage
            set points 1
        }
        gating {
            set rate leakage
            set points 3
        }
    }
    if {$seeded && [dict exists $runs_per_point ${rate}_seeded]} {
        append rate _seeded
    }
    return [expr {int(ceil($points * [dict get $runs_per_point $rate]))}]
}

# Levels of the outputs with clear and preset both asserted, read from one
# run, as the ff group's clear_preset_var1 and clear_preset_var2 (H or L).
# An output between the rail margins is an error.
proc ::undac::characterise::clear_preset_levels {context} {
    variable rail_margin
    set description [dict get $context description]
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set starts [dict create]
    set edges [dict create]
    foreach pin [dict get $description inputs] {
        dict set starts $pin 0
        dict set edges $pin {}
    }
    set points [stimulus $context $starts $edges]
    set measures [lmap output [dict get $description outputs] {
        list $output [find_spec $output 1.9e-9]
    }]
    set values [run $context $points {} 2e-9 10e-12 $measures]
    set states [dict get $description sequential states]
    set levels [dict create]
    foreach output [dict get $description outputs] {
        set value [dict get $values $output]
        if {$value > (1.0 - $rail_margin) * $vdd} {
            set level H
        } elseif {$value < $rail_margin * $vdd} {
            set level L
        } else {
            error "undac: $cell $output is at $value V with clear and preset both asserted, between the rail margins"
        }
        set index [lsearch -exact $states [dict get $description functions $output]]
        if {$index < 0} {
            error "undac: $cell output $output is not a state of the ff group"
        }
        dict set levels clear_preset_var[expr {$index + 1}] $level
    }
    return $levels
}

# Larger of two tables point by point; either may be "".
proc ::undac::characterise::table_max {first second} {
    if {$first eq ""} {
        return $second
    }
    return [lmap one $first two $second {
        lmap a $one b $two {expr {max($a, $b)}}
    }]
}

# Runs one unit and returns its results as {section key value ...}.
proc ::undac::characterise::run_unit {context unit} {
    variable slews
    variable loads
    variable constraints
    variable related_slews
    variable capacitance_slew
    variable constraint_kinds
    set description [dict get $context description]

    switch -- [dict get $unit kind] {
        sequential {
            return [list sequential {} [clear_preset_levels $context]]
        }
        gating {
            set pins [dict get $description clock_gate]
            return [list sequential {} [dict create clock_gating_integrated_cell \
                [gate_kind $context [dict get $pins enable] [dict get $pins test]]]]
        }
        delay {
            set arc [dict get $unit arc]
            set context [with_roles $context $arc]
            set type [dict get $arc type]
            set pin [dict get $arc pin]
            set tables [dict create]
            foreach slew $slews row [lsearch -all $slews *] {
                foreach load $loads column [lsearch -all $loads *] {
                    set point [delay_point $context $arc $slew $load]
                    dict for {name value} $point {
                        if {![dict exists $tables $name]} {
                            dict set tables $name [empty_table [llength $slews] [llength $loads]]
                        }
                        set table [dict get $tables $name]
                        lset table $row $column $value
                        dict set tables $name $table
                    }
                }
            }
            return [list delay [arc_key $arc] $tables]
        }
        constraint {
            # Each side state of the arc gets its own tables, seeds and
            # errors, and the table kept is the larger value point by
            # point. With more than one side, the tables of each are kept
            # beside it, so that the aged session seeds each side from its
            # own fresh tables.
            set arc [dict get $unit arc]
            lassign [dict get $constraint_kinds [dict get $arc type]] kind edges
            set key [arc_key $arc]
            set fresh [fresh_tables $context $unit $key]
            set fresh_sides [fresh_tables $context $unit $key sides]
            set sides [arc_sides $arc]
            set tables [dict create]
            set per_side [dict create]
            foreach side $sides index [lsearch -all $sides *] {
                set run_context [with_roles $context $arc $side]
                foreach edge $edges {
                    set name ${edge}_constraint
                    set table [empty_table [llength $constraints] [llength $related_slews]]
                    if {[dict exists $fresh_sides $index $name]} {
                        set base [dict get $fresh_sides $index $name]
                    } elseif {[dict exists $fresh $name]} {
                        set base [dict get $fresh $name]
                    } else {
                        set base ""
                    }
                    set errors [dict create]
                    foreach constrained $constraints row [lsearch -all $constraints *] {
                        foreach related_slew $related_slews column [lsearch -all $related_slews *] {
                            lassign [point_seed $table $row $column $base $errors $constraints $related_slews] \
                                seed width class
                            set value [constraint_point $run_context $kind $edge $constrained $related_slew \
                                           $seed $width]
                            if {$seed ne ""} {
                                dict lappend errors $class [expr {$value - $seed}]
                            }
                            lset table $row $column $value
                        }
                    }
                    dict set per_side $index $name $table
                    dict set tables $name [table_max [expr {[dict exists $tables $name] ? [dict get $tables $name] : ""}] $table]
                }
            }
            if {[llength $sides] > 1} {
                return [list constraint $key $tables sides $key $per_side]
            }
            return [list constraint $key $tables]
        }
        pulse {
            set arc [dict get $unit arc]
            set context [with_roles $context $arc]
            set roles [dict get $context roles]
            set pin [dict get $arc pin]
            set plan [pulse_plan $context $pin]
            # An asynchronous pulse is searched with the clock low and high
            # and the wider kept. Each clock level keeps its own row, seeds
            # and errors, and the rows are stored beside the table, so that
            # the aged session seeds each level from its own fresh row.
            set key [arc_key $arc]
            set fresh [fresh_tables $context $unit $key]
            set fresh_sides [fresh_tables $context $unit $key sides]
            set sides [pulse_sides $context $pin]
            set tables [dict create]
            set rows [dict create]
            dict for {name level} $plan {
                set widest [lrepeat [llength $constraints] ""]
                foreach side $sides {
                    set row [lrepeat [llength $constraints] ""]
                    if {[dict exists $fresh_sides $name $side]} {
                        set base [list [dict get $fresh_sides $name $side]]
                    } elseif {[dict exists $fresh $name]} {
                        set base [list [dict get $fresh $name]]
                    } else {
                        set base ""
                    }
                    set errors [dict create]
                    foreach slew $constraints column [lsearch -all $constraints *] {
                        lassign [point_seed [list $row] 0 $column $base $errors {0} $constraints] \
                            seed width class
                        set value [pulse_point $context $pin $level $side $slew $seed $width]
                        if {$seed ne ""} {
                            dict lappend errors $class [expr {$value - $seed}]
                        }
                        lset row $column $value
                        if {[lindex $widest $column] eq "" || $value > [lindex $widest $column]} {
                            lset widest $column $value
                        }
                    }
                    dict set rows $name $side $row
                }
                dict set tables $name $widest
            }
            return [list constraint $key $tables sides $key $rows]
        }
        passive {
            set capacitance [dict create]
            set passive [dict create]
            foreach pin [dict get $description inputs] {
                set rise_power {}
                set fall_power {}
                set pin_context [with_roles $context [passive_arc $description $pin]]
                foreach slew $slews {
                    set point [passive_point $pin_context $pin $slew]
                    lappend rise_power [dict get $point rise_power]
                    lappend fall_power [dict get $point fall_power]
                    if {$slew == $capacitance_slew} {
                        dict set capacitance $pin [list \
                            rise [dict get $point rise_capacitance] fall [dict get $point fall_capacitance]]
                    }
                }
                dict set passive $pin [list rise_power $rise_power fall_power $fall_power \
                                           when [passive_when $pin_context $pin]]
            }
            if {[dict size $capacitance] != [llength [dict get $description inputs]]} {
                error "undac: capacitance slew $capacitance_slew is not on the slew grid"
            }
            return [list capacitance {} $capacitance passive {} $passive]
        }
        leakage {
            set context [with_roles $context [resting_arc $description]]
            if {[dict get $context roles kind] eq "gate"} {
                return [list leakage {} [gate_leakage_states $context]]
            }
            return [list leakage {} [leakage_states $context]]
        }
    }
    error "undac: unit [dict get $unit name] has no kind of work"
}

# ------------------------------------------------------------------
# Unit store
# ------------------------------------------------------------------

# Digests of everything a session's decks read or are made from, by name.
# A unit also depends on its own arc entry, so a corrected side state
# reruns that arc alone.
proc ::undac::characterise::session_inputs {context netlist spec} {
    variable ramp_per_slew
    variable steps_per_edge
    variable constraint_steps_per_edge
    variable prep_ramp
    variable constraint_load
    variable push_out
    variable rail_margin
    variable resolution
    variable capacitance_slew
    variable runs_per_point
    set cell [dict get $context cell]
    set corner [dict get $context corner]
    set root $::undac::root
    # The withheld list names the arcs that the Liberty writer leaves out,
    # not what a session runs, so a change to it reruns no unit.
    set description [dict remove [dict get $context description] arcs withheld]

    set method [list ramp_per_slew $ramp_per_slew steps_per_edge $steps_per_edge \
                    constraint_steps_per_edge $constraint_steps_per_edge prep_ramp $prep_ramp \
                    constraint_load $constraint_load push_out $push_out rail_margin $rail_margin \
                    resolution $resolution capacitance_slew $capacitance_slew]
    set header [dict remove [::undac::kit::header $corner] path]
    return [dict create \
        netlist     [::undac::digest::single $netlist] \
        kit         [::undac::digest::combined [::undac::digest::kit_files]] \
        ngspice     [::undac::digest::ngspice_version] \
        description [::undac::digest::text $description] \
        templates   [::undac::digest::single [file join $root decks session.sp]] \
        sources     [::undac::digest::combined [glob -directory [file join $root undac] *.tcl]] \
        corner      [::undac::digest::text [list $corner [::undac::corner $corner] $header]] \
        spec        [::undac::digest::text $spec] \
        grid        [::undac::digest::text [grid]] \
        method      [::undac::digest::text $method]]
}

proc ::undac::characterise::unit_inputs {session unit {seed ""}} {
    set entry [expr {[dict exists $unit arc] ? [dict get $unit arc] : [dict get $unit name]}]
    set inputs [dict merge $session [dict create arc [::undac::digest::text $entry]]]
    if {$seed ne ""} {
        dict set inputs seed $seed
    }
    return $inputs
}

# ------------------------------------------------------------------
# Fresh seeds of an aged session
# ------------------------------------------------------------------

# An aged session seeds its constraint and pulse searches from the fresh
# session of the same cell and corner. The context then holds seed_store
# (the fresh session's unit folder), seed_end (a file that the flow writes
# when that session has ended) and seed_wait (1 while that session runs in
# the same request).
proc ::undac::characterise::seeded {context unit} {
    return [expr {[dict exists $context seed_store] && [dict get $unit kind] in {constraint pulse}}]
}

# A fresh unit is a seed only when it was made from the same inputs as
# this session, less the netlist and the condition's settings.
proc ::undac::characterise::same_source {stored session unit} {
    set wanted [dict remove [unit_inputs $session $unit] netlist spec seed]
    set found [dict remove [dict get $stored inputs] netlist spec seed]
    if {[dict size $wanted] != [dict size $found]} {
        return 0
    }
    dict for {name digest} $wanted {
        if {![dict exists $found $name] || [dict get $found $name] ne $digest} {
            return 0
        }
    }
    return 1
}

# The fresh unit's result that seeds UNIT, or "" when there is none to
# be had. While the fresh session runs, this waits for its unit.
proc ::undac::characterise::seed_unit {context session unit {wait 1}} {
    set path [unit_path [dict get $context seed_store] $unit]
    while {1} {
        set ended [expr {!$wait || ![dict get $context seed_wait] || [file exists [dict get $context seed_end]]}]
        set stored [load_unit $path]
        if {$stored ne "" && [same_source $stored $session $unit]} {
            return [dict get $stored result]
        }
        if {$ended} {
            return ""
        }
        after 1000
    }
}

proc ::undac::characterise::seed_digest {pieces} {
    return [expr {$pieces eq "" ? "none" : [::undac::digest::text $pieces]}]
}

proc ::undac::characterise::unit_path {store unit} {
    return [file join $store [string map {" " _} [dict get $unit name]].tcl]
}

# A stored unit is {name inputs result runs seconds}, or "" when there is
# none. A file that cannot be read as one is an error, because every
# unit file is written whole.
proc ::undac::characterise::load_unit {path} {
    if {![file exists $path]} {
        return ""
    }
    return [read_dict $path "stored unit" {name inputs result runs seconds} ""]
}

proc ::undac::characterise::save_unit {path data} {
    return [write_dict $path "undac stored unit" $data]
}

# Which stored units can be used again: returns {unit action reason}
# rows, action reuse or run, with the changed inputs as the reason.
proc ::undac::characterise::plan_units {context session store} {
    set rows {}
    foreach unit [units [dict get $context description]] {
        set stored [load_unit [unit_path $store $unit]]
        if {$stored eq ""} {
            lappend rows [list $unit run "not stored"]
            continue
        }
        set seed ""
        if {[seeded $context $unit]} {
            set pieces [seed_unit $context $session $unit 0]
            if {$pieces eq "" && [dict get $context seed_wait]} {
                lappend rows [list $unit run "fresh seed pending"]
                continue
            }
            set seed [seed_digest $pieces]
        }
        set inputs [unit_inputs $session $unit $seed]
        set changed {}
        dict for {name digest} $inputs {
            if {![dict exists $stored inputs $name] || [dict get $stored inputs $name] ne $digest} {
                lappend changed $name
            }
        }
        if {[llength $changed]} {
            lappend rows [list $unit run "[join $changed {, }] changed"]
        } else {
            lappend rows [list $unit reuse $stored]
        }
    }
    return $rows
}

# ------------------------------------------------------------------
# Whole session
# ------------------------------------------------------------------

# Runs every unit of the cell in one open session and returns the
# results dict. With a STORE folder, each finished unit is kept there
# with the digests of its inputs, and a unit whose inputs are unchanged
# is taken from it. PROGRESS is a command prefix called with a line of
# text.
proc ::undac::characterise::cell_tables {context {progress ""} {store ""} {session ""}} {
    set description [dict get $context description]
    set started [clock milliseconds]
    set results [dict create sequential {} delay {} constraint {} sides {} capacitance {} passive {} leakage {}]

    if {$store ne ""} {
        set plan [plan_units $context $session $store]
    } else {
        set plan [lmap unit [units $description] {list $unit run "no store"}]
    }

    # plan and reuse
    set planned 0
    set reused {}
    set reasons [dict create]
    foreach row $plan {
        lassign $row unit action reason
        if {$action eq "run"} {
            incr planned [planned_runs $description $unit [seeded $context $unit]]
            if {$store ne "" && $reason ne "not stored"} {
                dict lappend reasons $reason [dict get $unit name]
            }
        } else {
            lappend reused [dict get $unit name]
        }
    }
    dict for {reason names} $reasons {
        report $progress "rerun ($reason): [join $names {, }]"
    }
    # A session may run as several parts, each its own ngspice process on
    # the same store: a part runs the units it claims first, and part 0
    # waits for the others' units and alone returns the whole results.
    # Each part's progress counts against its share of the planned runs.
    set part [expr {[dict exists $context part] ? [dict get $context part] : 0}]
    set parts [expr {[dict exists $context parts] ? [dict get $context parts] : 1}]
    set found [dict create]
    set deferred {}
    if {$store ne ""} {
        set text "reused [llength $reused] of [llength $plan] units, [expr {[llength $plan] - [llength $reused]}] to run, about $planned runs"
        if {$parts > 1} {
            set planned [expr {int(ceil(double($planned) / $parts))}]
            append text " in $parts parts, about $planned in this one"
        }
        report $progress $text
    }

    set id [dict get $context id]
    set first [::undac::spice::runs $id]
    dict set context tick [list ::undac::characterise::tick $progress $started $first $planned]
    foreach row $plan {
        lassign $row unit action stored
        if {$action eq "reuse"} {
            set pieces [dict get $stored result]
        } elseif {$parts > 1 && ![claim $store $unit $part]} {
            lappend deferred $unit
            continue
        } else {
            set seed ""
            if {[seeded $context $unit]} {
                set fresh [seed_unit $context $session $unit]
                set seed [seed_digest $fresh]
                if {$fresh ne ""} {
                    dict set context fresh [dict get $unit name] $fresh
                } else {
                    report $progress "[dict get $unit name]: no fresh unit of the same inputs, searched unseeded"
                }
            }
            set unit_start [clock milliseconds]
            set unit_runs [::undac::spice::runs $id]
            dict set context unit [dict get $unit name]
            set pieces [run_unit $context $unit]
            if {$store ne ""} {
                save_unit [unit_path $store $unit] [dict create \
                    name    [dict get $unit name] \
                    inputs  [unit_inputs $session $unit $seed] \
                    result  $pieces \
                    runs    [expr {[::undac::spice::runs $id] - $unit_runs}] \
                    seconds [expr {([clock milliseconds] - $unit_start) / 1000.0}]]
            }
            report $progress "[dict get $unit name] done, [status $started [expr {[::undac::spice::runs $id] - $first}] $planned]"
        }
        dict set found [dict get $unit name] $pieces
    }
    if {$part == 0} {
        foreach unit $deferred {
            report $progress "[dict get $unit name]: waiting for another part"
            dict set found [dict get $unit name] [dict get [wait_unit $context $session $store $unit] result]
        }
        # merged in the order of the plan, as one whole session would
        foreach row $plan {
            foreach {section key value} [dict get $found [dict get [lindex $row 0] name]] {
                if {$key eq ""} {
                    dict set results $section [dict merge [dict get $results $section] $value]
                } else {
                    dict set results $section $key $value
                }
            }
        }
    }

    dict set results runs [expr {[::undac::spice::runs $id] - $first}]
    dict set results reused $reused
    dict set results from_parts [lmap unit $deferred {dict get $unit name}]
    dict set results seconds [expr {([clock milliseconds] - $started) / 1000}]
    return $results
}

# Claims UNIT of STORE for PART: 1 when the claim is made (or was made by
# this part before), 0 when another part holds it. A claim is a file
# created only if it does not exist, so two parts never both make it.
proc ::undac::characterise::claim {store unit part} {
    set path [unit_path $store $unit].claim
    file mkdir $store
    if {![catch {open $path {WRONLY CREAT EXCL}} handle]} {
        puts $handle $part
        close $handle
        return 1
    }
    return [expr {[string trim [read_file $path]] eq $part}]
}

# The stored unit that another part of the session runs, once it is
# there with this session's inputs. A part of the session that failed
# (the flow then writes the file part_failed names) ends the wait with an
# error.
proc ::undac::characterise::wait_unit {context session store unit} {
    set path [unit_path $store $unit]
    set wanted [dict remove [unit_inputs $session $unit] seed]
    while {1} {
        set stored [load_unit $path]
        if {$stored ne "" && [dict remove [dict get $stored inputs] seed] eq $wanted} {
            return $stored
        }
        if {[dict exists $context part_failed] && [file exists [dict get $context part_failed]]} {
            error "undac: unit [dict get $unit name] was left to a part of the session that failed"
        }
        after 1000
    }
}

# Elapsed time, runs done over runs planned, and time left at the rate so
# far.
proc ::undac::characterise::status {started done planned} {
    set elapsed [expr {([clock milliseconds] - $started) / 60000.0}]
    set text [format "%.1f min, %d of %d runs" $elapsed $done $planned]
    if {$done > 0 && $planned > $done} {
        append text [format ", about %.1f min left" [expr {$elapsed / $done * ($planned - $done)}]]
    } elseif {$done > 0} {
        append text ", past the plan"
    }
    return $text
}

proc ::undac::characterise::tick {progress started first planned context} {
    variable tick
    set done [expr {[::undac::spice::runs [dict get $context id]] - $first}]
    if {$done > 0 && $done % $tick == 0} {
        report $progress "[dict get $context unit]: [status $started $done $planned]"
    }
}

proc ::undac::characterise::report {progress text} {
    if {$progress ne ""} {
        {*}$progress $text
    }
}

# ------------------------------------------------------------------
# Results files
# ------------------------------------------------------------------

proc ::undac::characterise::results_path {root corner condition cell} {
    return [file join $root results $corner $condition $cell.tcl]
}

proc ::undac::characterise::save_results {path meta results} {
    return [write_dict $path "undac characterisation results" [dict merge [dict create meta $meta] $results]]
}

proc ::undac::characterise::load_results {path} {
    if {![file exists $path]} {
        error "undac: results file $path is missing"
    }
    return [read_dict $path "results file" {meta delay constraint capacitance passive leakage} " section"]
}

# ------------------------------------------------------------------
# Dict files
# ------------------------------------------------------------------

# A file of key and value lines under comment lines, as the results and
# stored units are kept. It is written under a temporary name and renamed
# when complete.
proc ::undac::characterise::write_dict {path title data} {
    file mkdir [file dirname $path]
    set text "# $title, written by undac::characterise\n"
    dict for {key value} $data {
        append text [list $key $value] \n
    }
    write_file $path.partial $text
    file rename -force $path.partial $path
    return $path
}

# Reads such a file; WHAT names it in errors, and every key of KEYS must
# be present.
proc ::undac::characterise::read_dict {path what keys suffix} {
    set lines [lmap line [split [read_file $path] \n] {
        if {[regexp {^\s*#} $line]} continue
        set line
    }]
    set data [join $lines \n]
    if {[catch {dict size $data}]} {
        error "undac: $what $path is garbled"
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "undac: $what $path has no '$key'$suffix"
        }
    }
    return $data
}

# ------------------------------------------------------------------
# Constraints between grid points
# ------------------------------------------------------------------

# Bilinear interpolation of TABLE (rows on INDEX_1, columns on INDEX_2) at
# X, Y. A point outside the index is an error, because extrapolation is
# not what the check is about.
proc ::undac::characterise::interpolate {index_1 index_2 table x y} {
    if {[llength $table] != [llength $index_1]} {
        error "undac: table has [llength $table] rows for [llength $index_1] index points"
    }
    set located {}
    foreach index [list $index_1 $index_2] value [list $x $y] {
        if {$value < [lindex $index 0] || $value > [lindex $index end]} {
            error "undac: $value lies outside the index [lindex $index 0] to [lindex $index end]"
        }
        set position [expr {[llength $index] - 2}]
        for {set at 0} {$at < [llength $index] - 1} {incr at} {
            if {$value <= [lindex $index $at+1]} {
                set position $at
                break
            }
        }
        set low [lindex $index $position]
        set high [lindex $index $position+1]
        lappend located $position [expr {($value - $low) / ($high - $low)}]
    }
    lassign $located row u column v
    foreach line $table {
        if {[llength $line] != [llength $index_2]} {
            error "undac: table row has [llength $line] values for [llength $index_2] index points"
        }
    }
    set a [lindex $table $row $column]
    set b [lindex $table $row $column+1]
    set c [lindex $table $row+1 $column]
    set d [lindex $table $row+1 $column+1]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# ------------------------------------------------------------------
# Where a cell's interpolation errs most
# ------------------------------------------------------------------

# Second difference of VALUES on INDEX at interior node AT: the second
# derivative of the parabola through the node and its two neighbours.
proc ::undac::characterise::second_difference {index values at} {
    if {$at < 1 || $at > [llength $index] - 2} {
        error "undac: node $at of an index of [llength $index] points has no second difference"
    }
    lassign [lrange $index $at-1 $at+1] x0 x1 x2
    lassign [lrange $values $at-1 $at+1] f0 f1 f2
    return [expr {2.0 * (($f2 - $f1) / ($x2 - $x1) - ($f1 - $f0) / ($x1 - $x0)) / ($x2 - $x0)}]
}

# Bend of VALUES over interval AT of INDEX: the mean of the second
# differences at its two ends where the end is an interior node, so that
# at the first and last interval the neighbouring interval's stands in.
# An index of two points has no bend.
proc ::undac::characterise::interval_bend {index values at} {
    set found {}
    foreach node [list $at [expr {$at + 1}]] {
        if {$node >= 1 && $node <= [llength $index] - 2} {
            lappend found [second_difference $index $values $node]
        }
    }
    if {![llength $found]} {
        return 0.0
    }
    return [expr {[tcl::mathop::+ {*}$found] / double([llength $found])}]
}

# The point of cell ROW, COLUMN of TABLE (rows on INDEX_1, columns on
# INDEX_2) where bilinear interpolation errs most if the table bends as
# its second differences say. Near a quadratic the error is a u(1-u) +
# b v(1-v) over the cell's unit square, with a and b from the bends of the
# two axes times the squared interval: when they have the same sign it is
# largest at the centre, otherwise at the middle of the edge across the
# axis whose term is larger, on the side (row or column) where that axis
# bends more. Returns {x y}.
proc ::undac::characterise::cell_point {index_1 index_2 table row column} {
    if {[llength $table] != [llength $index_1]} {
        error "undac: table has [llength $table] rows for [llength $index_1] index points"
    }
    foreach line $table {
        if {[llength $line] != [llength $index_2]} {
            error "undac: table row has [llength $line] values for [llength $index_2] index points"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "undac: table value '$value' is not a number"
            }
        }
    }
    if {$row < 0 || $row > [llength $index_1] - 2 || $column < 0 || $column > [llength $index_2] - 2} {
        error "undac: cell $row $column lies outside a table of [llength $index_1] by [llength $index_2] points"
    }
    set x_low [lindex $index_1 $row]
    set x_high [lindex $index_1 $row+1]
    set y_low [lindex $index_2 $column]
    set y_high [lindex $index_2 $column+1]
    set centre [list [expr {($x_low + $x_high) / 2.0}] [expr {($y_low + $y_high) / 2.0}]]
    # bends along the first axis at the cell's two columns, along the
    # second at its two rows
    set along_1 [lmap at [list $column [expr {$column + 1}]] {
        interval_bend $index_1 [lmap line $table {lindex $line $at}] $row
    }]
    set along_2 [lmap at [list $row [expr {$row + 1}]] {
        interval_bend $index_2 [lindex $table $at] $column
    }]
    set a [expr {([lindex $along_1 0] + [lindex $along_1 1]) / 2.0 * ($x_high - $x_low) ** 2}]
    set b [expr {([lindex $along_2 0] + [lindex $along_2 1]) / 2.0 * ($y_high - $y_low) ** 2}]
    if {$a * $b >= 0.0} {
        return $centre
    }
    if {abs($a) >= abs($b)} {
        set y [expr {abs([lindex $along_1 1]) > abs([lindex $along_1 0]) ? $y_high : $y_low}]
        return [list [lindex $centre 0] $y]
    }
    set x [expr {abs([lindex $along_2 1]) > abs([lindex $along_2 0]) ? $x_high : $x_low}]
    return [list $x [lindex $centre 1]]
}

# Cells {row column} of a ROWS by COLUMNS table that are searched in full
# for the error histogram: every cell on the diagonal (the last cell of
# the longer side pairs with the last of the shorter), and the two far
# corner cells.
proc ::undac::characterise::full_cells {rows columns} {
    set count [expr {min($rows, $columns)}]
    if {$count < 1} {
        error "undac: a table of $rows by $columns cells has no cell"
    }
    set cells {}
    for {set at 0} {$at < $count - 1} {incr at} {
        lappend cells [list $at $at]
    }
    foreach cell [list [list [expr {$rows - 1}] [expr {$columns - 1}]] \
                      [list 0 [expr {$columns - 1}]] [list [expr {$rows - 1}] 0]] {
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
    return $cells
}

# ------------------------------------------------------------------
# Two runs for a cell
# ------------------------------------------------------------------

# Direct values (ns) that lie within the bound of TABLE_VALUE (ns): 5% of
# the direct value or 2 ps, whichever is larger, as row reports it. The
# 5% part holds for d where |t - d| <= 0.05 |d|, which is t/1.05 to t/0.95
# for a positive t. Returns {low high}.
proc ::undac::characterise::bound_interval {table_value} {
    set floor 0.002
    set t $table_value
    if {$t > 0} {
        set low [expr {min($t - $floor, $t / 1.05)}]
        set high [expr {max($t + $floor, $t / 0.95)}]
    } else {
        set low [expr {min($t - $floor, $t / 0.95)}]
        set high [expr {max($t + $floor, $t / 1.05)}]
    }
    return [list $low $high]
}

# Whether the value of a table made as the largest over side states lies
# within LOW to HIGH (ns): every side passes at HIGH, and some side fails
# at LOW. PREDICATES holds one command prefix per side, each taking a
# separation or width in seconds and returning 1 for a pass. Returns
# {within runs}; the first side that decides ends the runs.
proc ::undac::characterise::bracket_within {predicates low high} {
    if {![llength $predicates]} {
        error "undac: a bracket decision needs at least one side state"
    }
    if {![string is double -strict $low] || ![string is double -strict $high] || $high <= $low} {
        error "undac: bracket \[$low, $high\] is no interval"
    }
    set runs 0
    foreach predicate $predicates {
        incr runs
        if {![{*}$predicate [expr {$high * 1e-9}]]} {
            return [list 0 $runs]
        }
    }
    foreach predicate $predicates {
        incr runs
        if {![{*}$predicate [expr {$low * 1e-9}]]} {
            return [list 1 $runs]
        }
    }
    return [list 0 $runs]
}

# The largest over side states of the smallest passing value (ns), each
# side searched afresh from SEED (ns) with the widest bracket, as a
# session searches a point.
proc ::undac::characterise::sides_search {predicates seed} {
    variable bracket_widest
    variable resolution
    set direct ""
    foreach predicate $predicates {
        set value [expr {[seeded_search $predicate [expr {$seed * 1e-9}] $bracket_widest $resolution] * 1e9}]
        if {$direct eq "" || $value > $direct} {
            set direct $value
        }
    }
    return $direct
}

# The largest over side states of the smallest passing value (ns),
# searched in full from the bound around TABLE_VALUE: each side runs at the
# upper end, then at the lower end, and each side that passes above and
# fails below is bisected between them to the resolution without running
# the two ends again. Where a side fails at the upper end, or no side
# fails at the lower end, the value lies outside the bound and every side
# is searched afresh (sides_search). Returns {direct within}, within as
# the two end runs decided it.
proc ::undac::characterise::bounded_search {predicates table_value} {
    variable resolution
    if {![llength $predicates]} {
        error "undac: a search needs at least one side state"
    }
    lassign [bound_interval $table_value] low high
    foreach predicate $predicates {
        if {![{*}$predicate [expr {$high * 1e-9}]]} {
            return [list [sides_search $predicates $table_value] 0]
        }
    }
    set failing {}
    foreach predicate $predicates {
        if {![{*}$predicate [expr {$low * 1e-9}]]} {
            lappend failing $predicate
        }
    }
    if {![llength $failing]} {
        return [list [sides_search $predicates $table_value] 0]
    }
    set direct ""
    foreach predicate $failing {
        set known [dict create [expr {$high * 1e-9}] 1 [expr {$low * 1e-9}] 0]
        set value [expr {[bisect $predicate [expr {$low * 1e-9}] [expr {$high * 1e-9}] $resolution $known] * 1e9}]
        if {$direct eq "" || $value > $direct} {
            set direct $value
        }
    }
    return [list $direct 1]
}

# Searches every cell of every constraint table of RESULTS between grid
# points and every interval of every pulse table. A constraint cell is
# decided at cell_point by two runs at the ends of the bound around the
# table value, under every side state of the arc as the table was made;
# a cell that fails is searched in full (sides_search), and the cells of
# full_cells are searched in full from those two runs (bounded_search),
# the largest over the side states kept as the table was. Pulse tables
# are searched in full at the centre of each interval, under each clock
# level of the pulse, as bounded_search does. Returns a dict of rows (a
# list of {arc table constrained related direct interpolated error_ps
# bound_ps method}, where method is full, bracket (direct and error empty)
# or searched, after a failed bracket), runs and seconds. With STORE, the rows of each arc are kept
# there under a digest of INPUTS (the session's inputs) and the arc's
# tables, and an arc whose digest is unchanged is not searched again, so
# an interrupted check resumes arc by arc, and its runs and seconds count
# as they were stored.
proc ::undac::characterise::off_grid_check {context results {store ""} {inputs ""}} {
    variable constraints
    variable related_slews
    variable constraint_kinds
    set description [dict get $context description]
    set rows {}
    set runs 0
    set seconds 0.0
    dict for {key tables} [dict get $results constraint] {
        # an arc checked before on the same tables and inputs is taken
        # from the store, with the runs and time it took then
        if {$store ne ""} {
            set digest [::undac::digest::text [list inputs $inputs arc $key tables $tables]]
            set path [file join $store [string map {" " _} $key].tcl]
            if {[file exists $path]} {
                set stored [read_dict $path "off-grid arc" {digest rows runs seconds} ""]
                if {[dict get $stored digest] eq $digest} {
                    lappend rows {*}[dict get $stored rows]
                    incr runs [dict get $stored runs]
                    set seconds [expr {$seconds + [dict get $stored seconds]}]
                    continue
                }
            }
        }
        set first [llength $rows]
        set runs_before [::undac::spice::runs [dict get $context id]]
        set began [clock milliseconds]
        set arc [arc_entry $description $key]
        set pin [dict get $arc pin]
        set type [dict get $arc type]
        dict for {name table} $tables {
            set edge [lindex [split $name _] 0]
            if {$type eq "min_pulse_width"} {
                set run_context [with_roles $context $arc]
                set level [dict get [pulse_plan $run_context $pin] $name]
                set columns [lmap value $table {list $value $value}]
                for {set at 0} {$at < [llength $constraints] - 1} {incr at} {
                    set slew [expr {([lindex $constraints $at] + [lindex $constraints $at+1]) / 2.0}]
                    set expected [interpolate $constraints {0 1} $columns $slew 0.5]
                    set predicates [lmap side [pulse_sides $run_context $pin] {
                        pulse_predicate $run_context $pin $level $side $slew
                    }]
                    lassign [bounded_search $predicates $expected] direct
                    lappend rows [row $key $name $slew "" $direct $expected full]
                }
                continue
            }
            set kind [lindex [dict get $constraint_kinds $type] 0]
            set contexts [lmap side [arc_sides $arc] {with_roles $context $arc $side}]
            set full [full_cells [expr {[llength $constraints] - 1}] [expr {[llength $related_slews] - 1}]]
            for {set row 0} {$row < [llength $constraints] - 1} {incr row} {
                for {set column 0} {$column < [llength $related_slews] - 1} {incr column} {
                    lassign [cell_point $constraints $related_slews $table $row $column] constrained clock_slew
                    set expected [interpolate $constraints $related_slews $table $constrained $clock_slew]
                    set predicates [lmap run_context $contexts {
                        constraint_predicate $run_context $kind $edge $constrained $clock_slew
                    }]
                    if {[list $row $column] in $full} {
                        lassign [bounded_search $predicates $expected] direct
                        lappend rows [row $key $name $constrained $clock_slew $direct $expected full]
                        continue
                    }
                    lassign [bracket_within $predicates {*}[bound_interval $expected]] within
                    if {$within} {
                        lappend rows [row $key $name $constrained $clock_slew "" $expected bracket]
                        continue
                    }
                    set direct [sides_search $predicates $expected]
                    lappend rows [row $key $name $constrained $clock_slew $direct $expected searched]
                }
            }
        }
        set arc_runs [expr {[::undac::spice::runs [dict get $context id]] - $runs_before}]
        set arc_seconds [expr {([clock milliseconds] - $began) / 1000.0}]
        incr runs $arc_runs
        set seconds [expr {$seconds + $arc_seconds}]
        if {$store ne ""} {
            write_dict $path "off-grid rows of [join $key]" \
                [dict create digest $digest rows [lrange $rows $first end] runs $arc_runs seconds $arc_seconds]
        }
    }
    return [dict create rows $rows runs $runs seconds $seconds]
}

# A row of the off-grid report. DIRECT is empty for a cell that two runs
# put within the bound; its bound is then the one at the table value.
proc ::undac::characterise::row {arc name constrained related direct expected {method full}} {
    if {$method ni {full bracket searched}} {
        error "undac: off-grid method '$method' is not full, bracket or searched"
    }
    if {$direct eq ""} {
        if {$method ne "bracket"} {
            error "undac: a $method row needs a direct value"
        }
        set bound_ps [expr {max(2.0, 0.05 * abs($expected) * 1e3)}]
        return [list $arc $name $constrained $related "" $expected "" $bound_ps $method]
    }
    set error_ps [expr {($expected - $direct) * 1e3}]
    set bound_ps [expr {max(2.0, 0.05 * abs($direct) * 1e3)}]
    return [list $arc $name $constrained $related $direct $expected $error_ps $bound_ps $method]
}

# Per table of ROWS (as off_grid_check returns them): {arc table cells
# full worst_ps bound_ps misses}, in the order of first appearance, where
# full counts the cells searched in full and worst is the error of a full
# search that uses the largest share of its bound (empty if none).
proc ::undac::characterise::off_grid_summary {rows} {
    set tables [dict create]
    foreach row $rows {
        if {[llength $row] != 9} {
            error "undac: off-grid row '$row' does not have 9 fields"
        }
        lassign $row arc name - - direct - error_ps bound_ps method
        set key [list $arc $name]
        if {![dict exists $tables $key]} {
            dict set tables $key [dict create cells 0 full 0 worst "" share -1.0 bound "" misses 0]
        }
        dict with tables $key {
            incr cells
            if {$method ne "bracket"} {
                incr full
                set used [expr {abs($error_ps) / $bound_ps}]
                if {$used > $share} {
                    set share $used
                    set worst $error_ps
                    set bound $bound_ps
                }
                if {abs($error_ps) > $bound_ps} {
                    incr misses
                }
            }
        }
    }
    set summary {}
    dict for {key entry} $tables {
        lappend summary [list {*}$key [dict get $entry cells] [dict get $entry full] \
                             [dict get $entry worst] [dict get $entry bound] [dict get $entry misses]]
    }
    return $summary
}

# The worst of SUMMARY (as off_grid_summary returns it): {arc table
# error_ps bound_ps} of the table whose worst full search uses the largest
# share of its bound, or empty when no table was searched in full.
proc ::undac::characterise::off_grid_worst {summary} {
    set worst {}
    set share -1.0
    foreach entry $summary {
        if {[llength $entry] != 7} {
            error "undac: off-grid summary entry '$entry' does not have 7 fields"
        }
        lassign $entry arc table - - error_ps bound_ps
        if {$error_ps eq ""} {
            continue
        }
        set used [expr {abs($error_ps) / $bound_ps}]
        if {$used > $share} {
            set share $used
            set worst [list $arc $table $error_ps $bound_ps]
        }
    }
    return $worst
}
