# ------------------------------------------------------------------
# test_model.tcl : NBTI device model tests
# ------------------------------------------------------------------
namespace eval ::test_model {
    variable here    [file dirname [file normalize [info script]]]
    variable example [file join $::undac::root undac nbti_example.tcl]
    variable oxide   {tox 1.9704e-9 epsrox 3.9}
    variable user    {A 800 B 300}
    variable mission {years 10 vdd 1.2 temp 125}
    variable ten_years [expr {10*365.25*86400.0}]
    variable case_name
    variable case_body
    variable case_error

    proc shift_of {duty {W 0.42} {L 0.13} {mission {}} {user {}}} {
        variable oxide
        if {$mission eq ""} {
            set mission $::test_model::mission
        }
        if {$user eq ""} {
            set user $::test_model::user
        }
        return [::undac::model::shift $duty $W $L $mission $user $oxide]
    }

    proc dvth_of {duty} {
        return [dict get [shift_of $duty] dvth]
    }

    proc with_mission {key value} {
        variable mission
        return [dict replace $mission $key $value]
    }

    proc with_user {key value} {
        variable user
        return [dict replace $user $key $value]
    }
}

namespace eval ::test_model {

# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------
test defaults_table {
    set table [::undac::model::defaults]
    list [dict exists $table A] [dict exists $table B] \
        [dict get $table tc_min] [dict get $table tc_max] \
        [dict get $table te_min] [dict get $table te_max] \
        [dict get $table Ea] [dict get $table Ew] [dict get $table Eg] \
        [dict get $table EF_s0] [dict get $table EF_r] \
        [dict get $table beta] [dict get $table V0]
} -result {0 0 1e-6 1e12 1e-3 1e15 0.10 0.20 1.12 0.15 0.90 0.20 1.20}

test parameters_merge {
    set params [::undac::model::parameters [with_user Ew 0.25]]
    list [dict get $params A] [dict get $params Ew] [dict get $params Eg]
} -result {800 0.25 1.12}

test parameters_missing_A {
    ::undac::model::parameters {B 300}
} -error "*parameter A*missing*"

test parameters_missing_B {
    ::undac::model::parameters {A 800}
} -error "*parameter B*missing*"

test parameters_not_numeric {
    ::undac::model::parameters {A 800 B lots}
} -error "*parameter B 'lots'*not a number*"

test parameters_nan {
    ::undac::model::parameters {A NaN B 300}
} -error "*parameter A 'NaN'*not a number*"

# Tcl reads all of these as numbers, so each is refused by form
foreach {case_name case_value} {
    hex       0x1
    binary    0b1
    octal     0o7
    leading   010
    infinite  Inf
    spaced    { 800}
    trailing  800x
    bare_e    8e
} {
    test real_refuses_$case_name [list ::undac::model::real A $case_value] -error "*A '$case_value' is not a number*"
}
test parameters_hex {
    ::undac::model::parameters {A 0x320 B 300}
} -error "*parameter A '0x320'*not a number*"
test real_exponent_taken {::undac::model::real A 8e2} 800.0
test real_forms_taken {
    list [::undac::model::real x .5] [::undac::model::real x 5.] [::undac::model::real x -0.5] \
        [::undac::model::real x +5E-1] [::undac::model::real x 0]
} {0.5 5.0 -0.5 0.5 0.0}
test real_overflow {::undac::model::real A 1e999} -error "*A '1e999' is not a number*"

# ------------------------------------------------------------------
# Capture window (M2)
# ------------------------------------------------------------------
test tc_at_reference_temperature {
    set window [::undac::model::tc_at 25 [::undac::model::parameters $user]]
    expr {abs([lindex $window 0]/1e-6 - 1.0) < 1e-12
          && abs([lindex $window 1]/1e12 - 1.0) < 1e-12}
} -result 1

test tc_at_125C_hand {
    set factor [expr {exp(0.10/8.617333262e-5*(1.0/398.15 - 1.0/298.15))}]
    set window [::undac::model::tc_at 125 [::undac::model::parameters $user]]
    expr {[lindex $window 0]/(1e-6*$factor)}
} -within {1.0 1e-9}

# ------------------------------------------------------------------
# Kinetic integral (M1)
# ------------------------------------------------------------------
test integral_against_closed_form {
    set params [::undac::model::parameters [with_user te_min 1e12]]
    set integral [::undac::model::kinetic_integral $ten_years 125 $params]
    set closed   [::undac::model::kinetic_closed_form $ten_years 125 $params]
    expr {$integral/$closed}
} -within {1.0 0.001}

test closed_form_hand {
    set tc_min [expr {1e-6*exp(0.10/8.617333262e-5*(1.0/398.15 - 1.0/298.15))}]
    set closed [::undac::model::kinetic_closed_form $ten_years 125 \
                    [::undac::model::parameters $user]]
    expr {$closed/(log($ten_years/$tc_min) + 0.5772156649)}
} -within {1.0 1e-9}

test integral_default_window {
    ::undac::model::kinetic_integral $ten_years 125 [::undac::model::parameters $user]
} -within {26.1 0.1}

test closed_form_default_window {
    ::undac::model::kinetic_closed_form $ten_years 125 [::undac::model::parameters $user]
} -within {34.9 0.1}

test integral_finer_quadrature {
    set params [::undac::model::parameters $user]
    set fine [::undac::model::kinetic_integral $ten_years 125 $params 0.5 8]
    expr {[::undac::model::kinetic_integral $ten_years 125 $params]/$fine}
} -within {1.0 1e-5}

test integral_short_stress_finer_quadrature {
    set params [::undac::model::parameters $user]
    set fine [::undac::model::kinetic_integral 1e-3 -40 $params 0.5 8]
    expr {[::undac::model::kinetic_integral 1e-3 -40 $params]/$fine}
} -within {1.0 1e-5}

test integral_cache_per_mission {
    ::undac::model::clear_cache
    shift_of 1.0 0.42 0.13
    shift_of 0.3 1.0 0.5
    set first [::undac::model::cache_size]
    shift_of 0.3 1.0 0.5 [with_mission temp 25]
    list $first [::undac::model::cache_size]
} -result {1 2}

# ------------------------------------------------------------------
# Trap share (M3, M4)
# ------------------------------------------------------------------
test share_dc_reference_supply {
    ::undac::model::trap_fraction 1 1.20 [::undac::model::parameters $user]
} -within {1.0 1e-12}

test share_relaxed_low_supply {
    ::undac::model::trap_fraction 0 0.8 [::undac::model::parameters $user]
} -within {0.0 1e-12}

test share_relaxed_high_supply {
    ::undac::model::trap_fraction 0 1.65 [::undac::model::parameters $user]
} -within {0.0 1e-12}

# EF_eff = 0.5*0.15 + 0.5*0.90 = 0.525 eV. Ew and the constant terms of
# G cancel in the ratio.
test share_half_duty_hand {
    set open [expr {exp(-0.525/0.2) - exp(-0.90/0.2)
                    - exp((0.525 - 1.12)/0.2) + exp((0.90 - 1.12)/0.2)}]
    set full [expr {exp(-0.15/0.2) - exp(-0.90/0.2)
                    - exp((0.15 - 1.12)/0.2) + exp((0.90 - 1.12)/0.2)}]
    set share [::undac::model::trap_fraction 0.5 1.2 [::undac::model::parameters $user]]
    list [expr {abs($share - $open/$full) < 1e-12}] [format %.4f $share]
} -result {1 0.4364}

# ------------------------------------------------------------------
# Single-trap shift and mean shift (M6, M7)
# ------------------------------------------------------------------
namespace eval hand {
    variable cox  [expr {8.8541878128e-12*3.9/1.9704e-9}]
    variable eta  [expr {1.602176634e-19/($cox*0.42e-6*0.13e-6)}]
    variable open [expr {exp(-0.525/0.2) - exp(-0.90/0.2)
                         - exp((0.525 - 1.12)/0.2) + exp((0.90 - 1.12)/0.2)}]
    variable full [expr {exp(-0.15/0.2) - exp(-0.90/0.2)
                         - exp((0.15 - 1.12)/0.2) + exp((0.90 - 1.12)/0.2)}]
}

test eta_hand {
    expr {[::undac::model::eta 0.42 0.13 $oxide]/$hand::eta}
} -within {1.0 0.001}

test dvth_dc_hand {
    set result [shift_of 1.0]
    set nmean [expr {0.42*0.13*1.0*(800 + 300*[dict get $result integral])}]
    expr {[dict get $result dvth]/($hand::eta*$nmean)}
} -within {1.0 0.001}

test dvth_dc_volts {
    dict get [shift_of 1.0] dvth
} -within {0.0789 0.0005}

test dvth_half_duty_hand {
    set result [shift_of 0.5]
    set share [expr {$hand::open/$hand::full}]
    set nmean [expr {0.42*0.13*$share*(800 + 300*[dict get $result integral])}]
    expr {[dict get $result dvth]/($hand::eta*$nmean)}
} -within {1.0 0.001}

test dvth_half_duty_volts {
    dict get [shift_of 0.5] dvth
} -within {0.0344 0.0005}

test sigma_dc_hand {
    set result [shift_of 1.0]
    set nmean [expr {0.42*0.13*1.0*(800 + 300*[dict get $result integral])}]
    expr {[dict get $result sigma]/($hand::eta*sqrt($nmean))}
} -within {1.0 0.001}

test sigma_half_duty_volts {
    dict get [shift_of 0.5] sigma
} -within {0.0024007 0.000001}

# ------------------------------------------------------------------
# Initial threshold spread (M8)
# ------------------------------------------------------------------
test m8_hand {
    ::undac::model::initial_sigma 0.42 0.13 0.4427
} -within [list [expr {0.10*0.4427*sqrt(0.15*0.13/(0.42*0.13))}] 1e-12]

test m8_minimum_device {
    ::undac::model::initial_sigma 0.15 0.13 -0.4427
} -within {0.04427 1e-12}

foreach {case_name case_body case_error} {
    W_below    {::undac::model::initial_sigma 0.149 0.13 0.44}  "*W 0.149*"
    L_below    {::undac::model::initial_sigma 0.42 0.129 0.44}  "*L 0.129*"
    vth0_word  {::undac::model::initial_sigma 0.42 0.13 low}    "*Vth0_min 'low'*"
    vth0_zero  {::undac::model::initial_sigma 0.42 0.13 0}      "*Vth0_min 0 V*"
} {
    test m8_reject_$case_name $case_body -error $case_error
}

# The bench writes millivolts; the test reads its table and converts.
namespace eval measured {
    variable folder [file join $::undac::root build test model vth0]
    file delete -force $folder
    variable volts [::undac::model::vth0_min typ_1p20V_25C $folder]
    variable table [::undac::bench::read_thresholds [file join $folder vth0_min.txt]]
    variable hand  [expr {[dict get $table minimum vth_mv]/1000.0}]
}

test vth0_min_measured_volts {
    expr {$measured::volts/$measured::hand}
} -within {1.0 1e-9}

test vth0_min_plausible {
    expr {$measured::hand > 0.3 && $measured::hand < 0.6}
} -result 1

test m8_hand_measured {
    set sigma [::undac::model::initial_sigma 0.42 0.13 [::undac::model::vth0_min typ_1p20V_25C $measured::folder]]
    expr {$sigma/(0.10*$measured::hand*sqrt(0.15/0.42))}
} -within {1.0 1e-9}

test vth0_min_corner_unknown {
    ::undac::model::vth0_min nokit_corner $measured::folder
} -error "*unknown corner 'nokit_corner'*"

test shift_keys {
    lsort [dict keys [shift_of 1.0]]
} -result {duty dvth eta f integral nmean sigma}

test larger_duty_larger_shift {
    expr {[dvth_of 0.3] < [dvth_of 0.7]}
} -result 1

test larger_duty_larger_shift_reversed {
    expr {[dvth_of 0.7] > [dvth_of 0.3]}
} -result 1

# ------------------------------------------------------------------
# Entry checks, just past each limit
# ------------------------------------------------------------------
foreach {case_name case_body case_error} {
    duty_above        {shift_of 1.001}                          "*duty 1.001*"
    duty_below        {shift_of -0.001}                         "*duty -0.001*"
    duty_word         {shift_of half}                           "*duty 'half'*"
    temp_above        {shift_of 1 0.42 0.13 [with_mission temp 125.1]} "*temp 125.1*"
    temp_below        {shift_of 1 0.42 0.13 [with_mission temp -40.1]} "*temp -40.1*"
    W_below           {shift_of 1 0.149 0.13}                   "*W 0.149*"
    W_above           {shift_of 1 10.001 0.13}                  "*W 10.001*"
    L_below           {shift_of 1 0.42 0.129}                   "*L 0.129*"
    L_above           {shift_of 1 0.42 10.001}                  "*L 10.001*"
    years_zero        {shift_of 1 0.42 0.13 [with_mission years 0]}  "*years 0*"
    years_negative    {shift_of 1 0.42 0.13 [with_mission years -1]} "*years -1*"
    years_missing     {shift_of 1 0.42 0.13 {vdd 1.2 temp 125}} "*years*missing*"
    vdd_zero          {shift_of 1 0.42 0.13 [with_mission vdd 0]}    "*vdd 0*"
    A_negative        {shift_of 1 0.42 0.13 {} [with_user A -1]}     "*parameter A -1*"
    B_negative        {shift_of 1 0.42 0.13 {} [with_user B -1]}     "*parameter B -1*"
    te_window_equal   {shift_of 1 0.42 0.13 {} [with_user te_min 1e15]} "*te_min 1e15*te_max*"
    te_window_above   {shift_of 1 0.42 0.13 {} [with_user te_min 2e15]} "*te_min 2e15*te_max*"
    tc_window_equal   {shift_of 1 0.42 0.13 {} [with_user tc_min 1e12]} "*tc_min 1e12*tc_max*"
    tc_window_above   {shift_of 1 0.42 0.13 {} [with_user tc_max 1e-7]} "*tc_min*tc_max 1e-7*"
    tc_min_zero       {shift_of 1 0.42 0.13 {} [with_user tc_min 0]}    "*tc_min 0*"
    te_max_negative   {shift_of 1 0.42 0.13 {} [with_user te_max -1]}   "*te_max -1*"
    unknown_key       {shift_of 1 0.42 0.13 {} [with_user Eb 0.3]}     "*unknown*Eb*"
    A_per_cm2         {shift_of 1 0.42 0.13 {} [with_user A 8e10]}     "*parameter A 8e10 um^-2 is outside 0 to 1e5 um^-2 (a density per cm^2 is 1e8 times*"
    B_per_cm2         {shift_of 1 0.42 0.13 {} [with_user B 3e10]}     "*parameter B 3e10 um^-2 is outside 0 to 1e5*"
    A_above           {shift_of 1 0.42 0.13 {} [with_user A 100001]}   "*parameter A 100001 um^-2 is outside*"
    V0_millivolts     {shift_of 1 0.42 0.13 {} [with_user V0 1200]}    "*parameter V0 1200 V is outside 0.5 to 2.0 V (a value in mV is 1000 times*"
    V0_below          {shift_of 1 0.42 0.13 {} [with_user V0 0.499]}   "*parameter V0 0.499 V is outside 0.5 to 2.0 V"
    V0_above          {shift_of 1 0.42 0.13 {} [with_user V0 2.001]}   "*parameter V0 2.001 V is outside*"
    Ea_above          {shift_of 1 0.42 0.13 {} [with_user Ea 1.501]}   "*parameter Ea 1.501 eV is outside 0 to 1.5 eV"
    Ew_below          {shift_of 1 0.42 0.13 {} [with_user Ew 0.0099]}  "*parameter Ew 0.0099 eV is outside 0.01 to 1.0 eV"
    Ew_above          {shift_of 1 0.42 0.13 {} [with_user Ew 1.001]}   "*parameter Ew 1.001 eV is outside*"
    Eg_below          {shift_of 1 0.42 0.13 {} [with_user Eg 0.499]}   "*parameter Eg 0.499 eV is outside 0.5 to 2.0 eV"
    Eg_above          {shift_of 1 0.42 0.13 {} [with_user Eg 2.001]}   "*parameter Eg 2.001 eV is outside*"
    beta_negative     {shift_of 1 0.42 0.13 {} [with_user beta -0.001]} "*parameter beta -0.001 eV/V is outside 0 to 2.0 eV/V"
    beta_above        {shift_of 1 0.42 0.13 {} [with_user beta 2.001]} "*parameter beta 2.001 eV/V is outside*"
    tc_min_below      {shift_of 1 0.42 0.13 {} [with_user tc_min 9e-13]} "*parameter tc_min 9e-13 s is outside 1e-12 to 1e20 s"
    te_max_above      {shift_of 1 0.42 0.13 {} [with_user te_max 1.1e20]} "*parameter te_max 1.1e20 s is outside*"
    Ew_zero           {shift_of 1 0.42 0.13 {} [with_user Ew 0]}       "*Ew 0*"
    Ea_negative       {shift_of 1 0.42 0.13 {} [with_user Ea -0.01]}   "*Ea -0.01*"
    fermi_inverted    {shift_of 1 0.42 0.13 {} [with_user EF_s0 0.9]}  "*EF_s0 0.9*EF_r*"
    oxide_nanometres  {::undac::model::eta 0.42 0.13 {tox 1.9704 epsrox 3.9}} "*tox 1.9704*"
    oxide_missing     {::undac::model::eta 0.42 0.13 {tox 1.9704e-9}} "*epsrox*missing*"
    stress_time_zero  {::undac::model::kinetic_integral 0 125 [::undac::model::parameters $user]} "*time 0*"
} {
    test reject_$case_name $case_body -error $case_error
}

# ------------------------------------------------------------------
# Entry checks, limits accepted
# ------------------------------------------------------------------
test accept_duty_zero {
    dict get [shift_of 0] dvth
} -within {0.0 1e-15}

test accept_duty_one {
    expr {[dict get [shift_of 1] dvth] > 0.0}
} -result 1

foreach {case_name case_body} {
    temp_high {shift_of 1 0.42 0.13 [with_mission temp 125]}
    temp_low  {shift_of 1 0.42 0.13 [with_mission temp -40]}
    W_low     {shift_of 1 0.15 0.13}
    W_high    {shift_of 1 10 0.13}
    L_low     {shift_of 1 0.42 0.13}
    L_high    {shift_of 1 0.42 10}
    A_high    {shift_of 1 0.42 0.13 {} [with_user A 1e5]}
    B_high    {shift_of 1 0.42 0.13 {} [with_user B 1e5]}
    V0_low    {shift_of 1 0.42 0.13 {} [with_user V0 0.5]}
    V0_high   {shift_of 1 0.42 0.13 {} [with_user V0 2.0]}
    Ew_low    {shift_of 1 0.42 0.13 {} [with_user Ew 0.01]}
    Eg_high   {shift_of 1 0.42 0.13 {} [with_user Eg 2.0]}
    beta_high {shift_of 1 0.42 0.13 {} [with_user beta 2.0]}
    Ea_high   {shift_of 1 0.42 0.13 {} [with_user Ea 1.5]}
} {
    test accept_$case_name "expr {\[dict get \[$case_body\] dvth\] > 0.0}" -result 1
}

# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------
test load_missing_file {
    ::undac::model::load_parameters [file join $here cases nbti_missing.tcl]
} -error "*nbti_missing.tcl*"

test load_garbled_line {
    ::undac::model::load_parameters [file join $here cases nbti_garbled.tcl]
} -error "*nbti_garbled.tcl line 5*"

test load_not_numeric {
    ::undac::model::load_parameters [file join $here cases nbti_not_numeric.tcl]
} -error "*nbti_not_numeric.tcl line 5*three_hundred*"

test load_example {
    set params [::undac::model::load_parameters $example]
    list [expr {[dict get $params A] == 800}] [expr {[dict get $params B] == 300}] \
        [dict get $params te_min]
} -result {1 1 1e-3}

}
