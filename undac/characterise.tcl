# ------------------------------------------------------------------
# characterise.tcl : runs shared by every kind of unit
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
    variable window_steps_per_edge 10
    variable level_steps_per_edge 20
    variable prep_ramp        31e-12
    variable constraint_load  0.001
    variable push_out         0.10
    variable rail_margin      0.10
    variable resolution       0.05e-12
    variable capacitance_slew 0.0966

    # The fine step of a constraint or pulse run is held by the truncation
    # error of a sine on a 1 pF guard node, switched on from the start of
    # the window: ngspice then takes about this many radians of the sine
    # per step. A train of breakpoints would cost more, because ngspice
    # cuts the step to a tenth after every breakpoint.
    variable guard_radians    0.3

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

# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------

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

    # step guard, off until a run opens its window
    lappend sources \
        "VUNDAC_WINDOW undac_window 0 PWL(0 0 1 0)" \
        "VUNDAC_RATE undac_rate 0 DC 0" \
        "BUNDAC_SINE undac_sine 0 V = v(undac_window) * sin(v(undac_rate) * time)" \
        "CUNDAC_SINE undac_sine 0 1p" \
        "BUNDAC_COSINE undac_cosine 0 V = v(undac_window) * cos(v(undac_rate) * time)" \
        "CUNDAC_COSINE undac_cosine 0 1p"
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
# LOADS gives each output its capacitance in pF. STEP is the largest time
# step, or {coarse fine from until} for a run whose step is held to FINE
# from time FROM to time UNTIL. MEASURES is a list of {name spec optional}; a failed
# measurement that is not optional raises an error. Returns a dict of
# measured values.
proc ::undac::characterise::run {context points loads tstop step measures} {
    variable guard_radians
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

    lassign $step tmax fine from until
    set window {0 0 1 0}
    set rate 0
    if {$fine ne ""} {
        foreach value [list $fine $from $until] {
            if {![string is double -strict $value]} {
                error "undac: run step '$step' is not {coarse fine from until}"
            }
        }
        if {$fine <= 0 || $until <= $from} {
            error "undac: run step '$step' has no fine step or an empty window"
        }
        if {$from < $tstop} {
            set window [list 0 0 $from 0 [expr {$from + 1e-12}] 1]
            if {$until < $tstop} {
                lappend window $until 1 [expr {$until + 1e-12}] 0 [expr {2.0 * $tstop + 1e-9}] 0
            } else {
                lappend window [expr {2.0 * $tstop + 1e-9}] 1
            }
            set rate [expr {$guard_radians / $fine}]
        }
    }
    ::undac::spice::command $id "alter @vundac_window\[pwl\] = \[ [join [lmap value $window {format %.6g $value}]] \]"
    ::undac::spice::command $id [format "alter vundac_rate dc = %.6g" $rate]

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

# Measures of a delay run of OUTPUT. Each of EDGES is {which from
# from_edge to_edge begin end}: the delay from the FROM_EDGE of pin FROM
# to the TO_EDGE of OUTPUT and that edge's slew, both after BEGIN, and the
# supply charge from BEGIN to END, as delay_WHICH, slew_WHICH and
# charge_WHICH. The supply current at time STATIC, where the cell rests,
# is current_static.
proc ::undac::characterise::delay_measures {context output edges static} {
    set measures {}
    foreach edge $edges {
        lassign $edge which from from_edge to_edge begin
        lappend measures [list delay_$which [delay_spec $context $from $from_edge $output $to_edge $begin]] \
            [list slew_$which [slew_spec $context $output $to_edge $begin]]
    }
    foreach edge $edges {
        lassign $edge which - - - begin end
        lappend measures [list charge_$which [charge_spec $context $begin $end]]
    }
    set power [string tolower [dict get $context description power]]
    lappend measures [list current_static [format "find i(v%s) at=%.6g" $power $static]]
    return $measures
}

# ------------------------------------------------------------------
# Step rule
# ------------------------------------------------------------------

# Largest time step: a twentieth of the fastest input ramp or expected
# output edge, whichever is shorter, or a PER_EDGE-th.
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

# Steps of a constraint or pulse run, {coarse fine}: a fifth of the
# fastest input ramp or output edge outside the run's window and a tenth
# inside it. The window starts at the 50% point of the earlier input edge
# of the check, and a value found with a step of a fifth everywhere moved
# by 0.33 ps when the step was halved. A run judged by an output that
# must keep its level and a pulse run (LEVEL 1) take a twentieth inside
# the window: a peak is read at the time points, where an edge's crossing
# is interpolated between them, and a pulse moved by 0.11 ps on halving a
# tenth. A level run's window closes early (window_step).
proc ::undac::characterise::run_steps {ramps output_edge {level 0}} {
    variable constraint_steps_per_edge
    variable window_steps_per_edge
    variable level_steps_per_edge
    set per_edge [expr {$level ? $level_steps_per_edge : $window_steps_per_edge}]
    return [list [max_step $ramps $output_edge $constraint_steps_per_edge] \
                [max_step $ramps $output_edge $per_edge]]
}

# Step of one constraint or pulse run, {coarse fine from until}, from
# STEPS ({coarse fine}, or {coarse fine span}) and EDGES, the 50% points
# of the two input edges of the check: the window opens at the earlier
# edge and closes SPAN after the later one, or at STOP without a span.
proc ::undac::characterise::window_step {steps edges stop} {
    lassign $steps coarse fine span
    set first [tcl::mathfunc::min {*}$edges]
    set last [tcl::mathfunc::max {*}$edges]
    set until [expr {$span eq "" ? $stop : min($stop, $last + $span)}]
    return [list $coarse $fine $first $until]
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
        lassign [::undac::duty::pin_level $name enable [dict get $storage enable] \
                     [dict get $description inputs]] pin open
        if {$open} {
            error "undac: $name: the latch of a clock gate must be open while its clock is low"
        }
        return [dict create kind gate clock $pin active 1 next [dict get $storage data_in]]
    }
    switch -- [dict get $sequential group] {
        ff {
            set key clocked_on
            set next [dict get $sequential next_state]
        }
        latch {
            set key enable
            set next [dict get $sequential data_in]
        }
        default {
            error "undac: $name: sessions run an ff or latch group, not '[dict get $sequential group]'"
        }
    }
    set control [dict get $sequential $key]
    lassign [::undac::duty::pin_level $name $key $control [dict get $description inputs]] pin active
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
        lassign [::undac::duty::pin_level [dict get $description name] $key $text \
                     [dict get $description inputs]] pin active
        if {$active} {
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
# Tables
# ------------------------------------------------------------------

# A table of ROWS by COLUMNS points, none found yet.
proc ::undac::characterise::empty_table {rows columns} {
    return [lrepeat $rows [lrepeat $columns ""]]
}
