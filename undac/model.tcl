# ------------------------------------------------------------------
# model.tcl : trapping-detrapping NBTI device model
# ------------------------------------------------------------------
namespace eval ::undac::model {
    # physical constants
    variable boltzmann   8.617333262e-5
    variable charge      1.602176634e-19
    variable eps0        8.8541878128e-12
    variable euler_gamma 0.5772156649
    variable T0          298.15
    variable year        [expr {365.25*86400.0}]

    # model defaults, times at T0
    variable defaults {
        tc_min  1e-6
        tc_max  1e12
        te_min  1e-3
        te_max  1e15
        Ea      0.10
        Ew      0.20
        Eg      1.12
        EF_s0   0.15
        EF_r    0.90
        beta    0.20
        V0      1.20
    }
    variable required {A B}

    # Physical range of each parameter, so that a value in another unit
    # (A in cm^-2, V0 in mV) is refused by name. EF_s0 and EF_r lie
    # between the valence band edge and Eg.
    variable ranges {
        A       {0      1e5    um^-2}
        B       {0      1e5    um^-2}
        tc_min  {1e-12  1e20   s}
        tc_max  {1e-12  1e20   s}
        te_min  {1e-12  1e20   s}
        te_max  {1e-12  1e20   s}
        Ea      {0      1.5    eV}
        Ew      {0.01   1.0    eV}
        Eg      {0.5    2.0    eV}
        beta    {0      2.0    eV/V}
        V0      {0.5    2.0    V}
    }

    # kit range of the pMOS, um
    variable width_range  {0.15 10.0}
    variable length_range {0.13 10.0}

    # Panel width (e-folds of time) and Gauss-Legendre order of the
    # kinetic integral.
    variable panel_width 1.0
    variable panel_order 6

    # minimum pMOS and the initial threshold sigma at that size
    variable minimum_device {0.15 0.13}
    variable initial_share  0.10

    variable integral_cache [dict create]
    variable legendre_rules [dict create]
    variable thresholds     [dict create]
}

# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------
# A plain decimal, with an exponent or not (0.5, 5e-1). Tcl also reads
# 0x1, 0b1, 010 (octal 8 in Tcl 8.6), Inf and padded text as numbers, so
# these are refused here before expr sees them.
proc ::undac::model::decimal {value} {
    return [regexp {^[+-]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $value]
}

proc ::undac::model::real {name value} {
    if {![decimal $value]
        || [catch {expr {double($value)}} number]
        || [catch {expr {$number*0.0}}]} {
        error "undac: $name '$value' is not a number"
    }
    return $number
}

proc ::undac::model::check_range {name value low high {unit {}}} {
    set number [real $name $value]
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    if {$number < $low || $number > $high} {
        error "undac: $name $value$unit is outside $low to $high$unit"
    }
    return $number
}

proc ::undac::model::check_positive {name value {unit {}}} {
    set number [real $name $value]
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    if {$number <= 0.0} {
        error "undac: $name $value$unit must be greater than zero"
    }
    return $number
}

proc ::undac::model::check_duty {duty} {
    return [check_range duty $duty 0.0 1.0]
}

proc ::undac::model::check_geometry {W L} {
    variable width_range
    variable length_range
    check_range W $W {*}$width_range um
    check_range L $L {*}$length_range um
    return
}

proc ::undac::model::defaults {} {
    variable defaults
    return $defaults
}

proc ::undac::model::parameters {{user {}}} {
    variable defaults
    variable required
    if {[catch {dict size $user}]} {
        error "undac: model parameters '$user' are not key-value pairs"
    }

    # names and numbers
    set known [concat $required [dict keys $defaults]]
    dict for {key value} $user {
        if {$key ni $known} {
            error "undac: unknown model parameter '$key' (value '$value')"
        }
        real "model parameter $key" $value
    }
    foreach key $required {
        if {![dict exists $user $key]} {
            error "undac: model parameter $key is missing (it has no default)"
        }
    }
    set params [dict merge $defaults $user]
    dict with params {}

    # trap densities
    foreach key $required {
        if {[set $key] < 0.0} {
            error "undac: model parameter $key [set $key] um^-2 is negative"
        }
    }

    # physical ranges
    variable ranges
    dict for {key range} $ranges {
        lassign $range low high unit
        set value [set $key]
        if {$value < $low || $value > $high} {
            set hint ""
            if {$unit eq "um^-2" && $value > $high} {
                set hint " (a density per cm^2 is 1e8 times the one per um^2)"
            } elseif {$unit eq "V" && $value > $high} {
                set hint " (a value in mV is 1000 times the one in V)"
            }
            error "undac: model parameter $key $value $unit is outside $low to $high $unit$hint"
        }
    }

    # time windows
    foreach {low high} {tc_min tc_max te_min te_max} {
        if {[set $low] >= [set $high]} {
            error "undac: model parameter $low [set $low] s is not below $high [set $high] s"
        }
    }

    # Fermi levels
    check_range "model parameter EF_s0" $EF_s0 0.0 $Eg eV
    check_range "model parameter EF_r" $EF_r 0.0 $Eg eV
    if {$EF_s0 >= $EF_r} {
        error "undac: model parameter EF_s0 $EF_s0 eV is not below EF_r $EF_r eV"
    }
    return $params
}

# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------
# Lines hold key value pairs. Comments take a whole line (#) or close
# one (;#).
proc ::undac::model::load_parameters {path} {
    variable defaults
    variable required
    if {![file isfile $path] || ![file readable $path]} {
        error "undac: parameter file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set known [concat $required [dict keys $defaults]]
    set user [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set body [string trim $line]
        set cut [string first ";#" $body]
        if {$cut >= 0} {
            set body [string trim [string range $body 0 [expr {$cut - 1}]]]
        }
        if {$body eq "" || [string index $body 0] eq "#"} {
            continue
        }
        set where "parameter file $path line $number"
        if {[catch {llength $body} count] || $count % 2 != 0} {
            error "undac: $where is not key value pairs: $line"
        }
        foreach {key value} $body {
            if {$key ni $known} {
                error "undac: $where sets unknown model parameter '$key'"
            }
            if {[dict exists $user $key]} {
                error "undac: $where sets $key a second time"
            }
            if {[catch {real $key $value}]} {
                error "undac: $where gives $key the value '$value', which is not a number"
            }
            dict set user $key $value
        }
    }

    if {[catch {parameters $user} params]} {
        regsub {^undac: } $params {} params
        error "undac: parameter file $path: $params"
    }
    return $params
}

# ------------------------------------------------------------------
# Capture window at temperature (M2)
# ------------------------------------------------------------------
proc ::undac::model::tc_at {temp params} {
    variable boltzmann
    variable T0
    ::undac::check_temperature temperature $temp
    set kelvin [expr {$temp + 273.15}]
    set factor [expr {exp([dict get $params Ea]/$boltzmann*(1.0/$kelvin - 1.0/$T0))}]
    return [list [expr {[dict get $params tc_min]*$factor}] \
                 [expr {[dict get $params tc_max]*$factor}]]
}

# ------------------------------------------------------------------
# Kinetic integral (M1)
# ------------------------------------------------------------------
# Nodes and weights on [-1, 1], by Newton iteration on P_n.
proc ::undac::model::legendre_rule {order} {
    variable legendre_rules
    if {[dict exists $legendre_rules $order]} {
        return [dict get $legendre_rules $order]
    }
    set pi [expr {acos(-1.0)}]
    set rule {}
    for {set i 1} {$i <= $order} {incr i} {
        set x [expr {cos($pi*($i - 0.25)/($order + 0.5))}]
        for {set step 0} {$step < 100} {incr step} {
            set p0 1.0
            set p1 $x
            for {set j 2} {$j <= $order} {incr j} {
                set p2 [expr {((2*$j - 1)*$x*$p1 - ($j - 1)*$p0)/$j}]
                set p0 $p1
                set p1 $p2
            }
            set slope [expr {$order*($x*$p1 - $p0)/($x*$x - 1.0)}]
            set dx [expr {$p1/$slope}]
            set x [expr {$x - $dx}]
            if {abs($dx) < 1e-15} {
                break
            }
        }
        lappend rule $x [expr {2.0/((1.0 - $x*$x)*$slope*$slope)}]
    }
    dict set legendre_rules $order $rule
    return $rule
}

# Composite rule over [low, high], with panel edges at each break.
proc ::undac::model::panel_nodes {low high breaks width order} {
    set edges [list $low]
    foreach edge [lsort -real $breaks] {
        if {$edge > $low && $edge < $high} {
            lappend edges $edge
        }
    }
    lappend edges $high

    set rule [legendre_rule $order]
    set nodes {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set count [expr {max(1, int(ceil(($end - $start)/$width)))}]
        set half [expr {0.5*($end - $start)/$count}]
        for {set panel 0} {$panel < $count} {incr panel} {
            set middle [expr {$start + (2*$panel + 1)*$half}]
            foreach {x w} $rule {
                lappend nodes [expr {$middle + $half*$x}] [expr {$half*$w}]
            }
        }
    }
    return $nodes
}

# The integrand steps near tc ~ t, te ~ t and tc ~ te, each about one
# e-fold wide, so panels stay one e-fold wide and both axes break at
# ln t.
proc ::undac::model::kinetic_integral {t temp params {width {}} {order {}}} {
    variable integral_cache
    variable panel_width
    variable panel_order
    if {$width eq ""} {
        set width $panel_width
    }
    if {$order eq ""} {
        set order $panel_order
    }
    set t [check_positive "stress time" $t s]
    lassign [tc_at $temp $params] tc_low tc_high
    set te_low  [dict get $params te_min]
    set te_high [dict get $params te_max]

    set key [list $t $tc_low $tc_high $te_low $te_high $width $order]
    if {[dict exists $integral_cache $key]} {
        return [dict get $integral_cache $key]
    }

    # capture axis
    set log_t [expr {log($t)}]
    set capture {}
    foreach {x w} [panel_nodes [expr {log($tc_low)}] [expr {log($tc_high)}] \
                       [list $log_t] $width $order] {
        set tc [expr {exp($x)}]
        lappend capture $tc $w [expr {exp(-$t/$tc)}]
    }

    # emission axis
    set total 0.0
    foreach {y v} [panel_nodes [expr {log($te_low)}] [expr {log($te_high)}] \
                       [list $log_t] $width $order] {
        set te [expr {exp($y)}]
        set hold [expr {exp(-$t/$te)}]
        set inner 0.0
        foreach {tc w charge} $capture {
            set inner [expr {$inner + $w*$te/($tc + $te)*(1.0 - $charge*$hold)}]
        }
        set total [expr {$total + $v*$inner}]
    }

    set integral [expr {$total/log($te_high/$te_low)}]
    dict set integral_cache $key $integral
    return $integral
}

proc ::undac::model::clear_cache {} {
    variable integral_cache
    set integral_cache [dict create]
    return
}

proc ::undac::model::cache_size {} {
    variable integral_cache
    return [dict size $integral_cache]
}

# Limit of (M1) for tc_min << t << tc_max and te_min >> t.
proc ::undac::model::kinetic_closed_form {t temp params} {
    variable euler_gamma
    set t [check_positive "stress time" $t s]
    set tc_low [lindex [tc_at $temp $params] 0]
    return [expr {log($t/$tc_low) + $euler_gamma}]
}

# ------------------------------------------------------------------
# Fermi level and trap share (M3, M4)
# ------------------------------------------------------------------
proc ::undac::model::fermi_level {duty vdd params} {
    set duty [check_duty $duty]
    set vdd [check_positive "stress supply vdd" $vdd V]
    dict with params {}
    set stress [expr {$EF_s0 - $beta*($vdd - $V0)}]
    return [expr {$duty*$stress + (1.0 - $duty)*$EF_r}]
}

# U-shaped density D(E) = exp(-E/Ew) + exp((E-Eg)/Ew), integrated from
# x to the conduction band edge:
#   G(x) = Ew*(exp(-x/Ew) - exp(-Eg/Ew)) + Ew*(1 - exp((x-Eg)/Ew))
proc ::undac::model::density_integral {x params} {
    set Ew [dict get $params Ew]
    set Eg [dict get $params Eg]
    return [expr {$Ew*(exp(-$x/$Ew) - exp(-$Eg/$Ew)) + $Ew*(1.0 - exp(($x - $Eg)/$Ew))}]
}

proc ::undac::model::trap_fraction {duty vdd params} {
    set level [fermi_level $duty $vdd $params]
    set relaxed   [density_integral [dict get $params EF_r] $params]
    set reference [density_integral [dict get $params EF_s0] $params]
    return [expr {([density_integral $level $params] - $relaxed)/($reference - $relaxed)}]
}

# ------------------------------------------------------------------
# Trap count and single-trap shift (M5, M6)
# ------------------------------------------------------------------
proc ::undac::model::trap_count {fraction W L integral params} {
    return [expr {$W*$L*$fraction*([dict get $params A] + [dict get $params B]*$integral)}]
}

# Oxide from the pMOS model card, tox in metres. W and L in um, result
# in volts.
proc ::undac::model::eta {W L oxide} {
    variable charge
    check_geometry $W $L
    if {[catch {dict size $oxide}]} {
        error "undac: oxide '$oxide' is not key value pairs"
    }
    foreach key {tox epsrox} {
        if {![dict exists $oxide $key]} {
            error "undac: oxide $key is missing"
        }
        check_positive "oxide $key" [dict get $oxide $key]
    }
    set tox [dict get $oxide tox]
    if {$tox >= 1e-6} {
        error "undac: oxide tox $tox is too thick for metres"
    }
    return [expr {$charge/([cox $oxide]*$W*1e-6*$L*1e-6)}]
}

# Oxide capacitance per area, F/m^2.
proc ::undac::model::cox {oxide} {
    variable eps0
    return [expr {$eps0*[dict get $oxide epsrox]/[dict get $oxide tox]}]
}

# ------------------------------------------------------------------
# Mean shift and spread (M7)
# ------------------------------------------------------------------
# Mission holds years, vdd (V) and temp (C). Shifts are in volts.
proc ::undac::model::shift {duty W L mission params oxide} {
    variable year

    # entry checks
    check_duty $duty
    check_geometry $W $L
    if {[catch {dict size $mission}]} {
        error "undac: mission '$mission' is not key value pairs"
    }
    foreach key {years vdd temp} {
        if {![dict exists $mission $key]} {
            error "undac: mission $key is missing"
        }
    }
    set years [check_positive "mission years" [dict get $mission years]]
    set vdd   [check_positive "mission vdd" [dict get $mission vdd] V]
    set temp  [dict get $mission temp]
    ::undac::check_temperature "mission temp" $temp
    set params [parameters $params]

    # model chain
    set integral [kinetic_integral [expr {$years*$year}] $temp $params]
    set fraction [trap_fraction $duty $vdd $params]
    set nmean    [trap_count $fraction $W $L $integral $params]
    set single   [eta $W $L $oxide]
    return [dict create \
        duty     $duty \
        f        $fraction \
        integral $integral \
        nmean    $nmean \
        eta      $single \
        dvth     [expr {$single*$nmean}] \
        sigma    [expr {$single*sqrt($nmean)}]]
}

# ------------------------------------------------------------------
# Initial threshold spread (M8)
# ------------------------------------------------------------------
# Volts. VTH0_MIN is the threshold of the minimum pMOS at the corner.
proc ::undac::model::initial_sigma {W L vth0_min} {
    variable minimum_device
    variable initial_share
    check_geometry $W $L
    set vth0_min [real "Vth0_min" $vth0_min]
    if {$vth0_min == 0.0} {
        error "undac: Vth0_min 0 V gives no initial spread"
    }
    lassign $minimum_device W_min L_min
    return [expr {$initial_share*abs($vth0_min)*sqrt($W_min*$L_min/($W*$L))}]
}

# Threshold of the minimum pMOS at |Vds| 0.05 V, by the constant-current
# bench, in volts. The bench writes millivolts. Measured once per corner
# in a process; a failed bench is an error, never a default.
proc ::undac::model::vth0_min {corner folder} {
    variable minimum_device
    variable thresholds
    ::undac::corner $corner
    if {[dict exists $thresholds $corner]} {
        return [dict get $thresholds $corner]
    }
    lassign $minimum_device W_min L_min
    set bench [dict create name minimum w $W_min l $L_min vds 0.05]
    set table [::undac::bench::read_thresholds \
                   [::undac::bench::run $folder vth0_min $corner [list $bench]]]
    set millivolts [dict get $table minimum vth_mv]
    set vdd [dict get [::undac::corner $corner] vdd]
    if {!($millivolts > 0.0 && $millivolts < 1e3*$vdd)} {
        error "undac: Vth0_min at $corner is $millivolts mV, outside 0 to $vdd V"
    }
    set volts [expr {$millivolts*1e-3}]
    dict set thresholds $corner $volts
    return $volts
}

# ------------------------------------------------------------------
# Equations as evaluated
# ------------------------------------------------------------------
# The constants of (M2) and (M8) are filled in from the ones in use.
proc ::undac::model::equations {} {
    variable T0
    variable minimum_device
    variable initial_share
    lassign $minimum_device W_min L_min
    return [string map [list @T0@ $T0 @SHARE@ [format %.2f $initial_share] \
                            @W_MIN@ $W_min @L_MIN@ $L_min] {
(M1) I(t,T) = (1/Le) * Int[ln te_min .. ln te_max] Int[ln tc_min(T) .. ln tc_max(T)]
              te/(tc+te) * (1 - exp(-t*(1/tc + 1/te))) d(ln tc) d(ln te)
     Le     = ln(te_max/te_min)
(M2) tc_x(T) = tc_x(T0) * exp((Ea/k) * (1/T - 1/T0)),  T0 = @T0@ K,  T = temp + 273.15 K
(M3) EF_eff = a*EF_s(V) + (1-a)*EF_r,  EF_s(V) = EF_s0 - beta*(V - V0)
(M4) D(E) = exp(-E/Ew) + exp((E-Eg)/Ew)
     G(x) = Int[x .. Eg] D(E) dE = Ew*(exp(-x/Ew) - exp(-Eg/Ew)) + Ew*(1 - exp((x-Eg)/Ew))
     f(a,V) = (G(EF_eff) - G(EF_r)) / (G(EF_s0) - G(EF_r))
(M5) Nmean = W*L * f * (A + B*I(t,T)),  W and L in um
(M6) eta = q / (Cox*W*L),  Cox = eps0*epsroxo/toxo  (pMOS model card of the corner)
(M7) dVth = eta*Nmean,  sigma_dVth = eta*sqrt(Nmean)
(M8) sigma_Vth0 = @SHARE@ * |Vth0_min| * sqrt(W_min*L_min / (W*L)),  W_min = @W_MIN@ um, L_min = @L_MIN@ um}]
}
