# ------------------------------------------------------------------
# montecarlo.tcl : threshold spread check by sampled decks
# ------------------------------------------------------------------
namespace eval ::undac::montecarlo {
    variable samples    100
    variable first_seed 1

    # drain bias of the threshold benches, V
    variable vds 0.05
}

# ------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------

# Offsets (V) and trap counts of one sample, by device. Sample N uses the
# seed FIRST_SEED + N - 1, and devices draw in row order, so every sample
# is repeatable alone.
proc ::undac::montecarlo::draw {rows sample} {
    variable first_seed

    # Above a mean of 20 random-poisson calls ::math::ln_Gamma. Inside sta
    # the unknown handler evaluates an autoloaded proc's result as a
    # command, so the proc is loaded before the first draw.
    package require math
    package require math::statistics
    if {[info commands ::math::ln_Gamma] eq "" && ![auto_load ::math::ln_Gamma]} {
        error "undac: tcllib's ::math::ln_Gamma cannot be loaded"
    }
    expr {srand($first_seed + $sample - 1)}
    set draws [dict create]
    foreach row $rows {
        set offset [::math::statistics::random-normal 0.0 [dict get $row sigma_vth0] 1]
        set nmean [dict get $row nmean]
        set count [expr {$nmean > 0.0 ? [::math::statistics::random-poisson $nmean 1] : 0}]
        dict set draws [dict get $row name] [list $offset $count]
    }
    return $draws
}

# A fresh copy (offset only) and an aged copy (offset plus eta times the
# count) of every pMOS, as threshold benches.
proc ::undac::montecarlo::benches {rows draws} {
    variable vds
    set benches {}
    foreach row $rows {
        set name [dict get $row name]
        lassign [dict get $draws $name] offset count
        set common [dict create w [dict get $row W] l [dict get $row L] vds $vds]
        lappend benches [dict merge $common [dict create name fresh_$name gate $offset]]
        lappend benches [dict merge $common [dict create name aged_$name \
            gate [expr {$offset + [dict get $row eta] * $count}]]]
    }
    return $benches
}

# ------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------

proc ::undac::montecarlo::mean {values} {
    if {[llength $values] == 0} {
        error "undac: mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation, n - 1 in the denominator.
proc ::undac::montecarlo::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "undac: standard deviation of $count values"
    }
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Per-device figures from THRESHOLDS (sample -> bench -> vth_mv), with the
# reported shift and sigma of each row and the initial sigma from
# VTH0_MIN_MV by (M8), all in mV. Returns {figures devices}.
proc ::undac::montecarlo::figures {rows thresholds vth0_min_mv} {
    if {!($vth0_min_mv > 0.0)} {
        error "undac: Vth0_min '$vth0_min_mv' mV is not a positive threshold"
    }
    set count [dict size $thresholds]
    if {$count < 2} {
        error "undac: $count samples give no spread"
    }
    set devices {}
    set worst [dict create sigma_error_mv {0.0 {}} mean_error_se {0.0 {}} fresh_sigma_error_se {0.0 {}}]
    foreach row $rows {
        set name [dict get $row name]
        set fresh {}
        set shift {}
        dict for {sample table} $thresholds {
            foreach kind {fresh aged} {
                if {![dict exists $table ${kind}_$name vth_mv]} {
                    error "undac: sample $sample has no threshold of ${kind}_$name"
                }
            }
            set before [dict get $table fresh_$name vth_mv]
            lappend fresh $before
            lappend shift [expr {[dict get $table aged_$name vth_mv] - $before}]
        }

        # aged minus fresh against (M7)
        set reported_mean  [expr {1e3 * [dict get $row dvth]}]
        set reported_sigma [expr {1e3 * [dict get $row sigma]}]
        set centre [mean $shift]
        set spread [deviation $shift]
        set standard_error [expr {$spread / sqrt($count)}]
        set miss [expr {abs($centre - $reported_mean)}]
        if {$standard_error > 0.0} {
            set mean_error [expr {$miss / $standard_error}]
        } elseif {$miss == 0.0} {
            set mean_error 0.0
        } else {
            error [format "undac: %s shifts by exactly %.6f mV in every sample, against %.6f mV reported, so the mean has no standard error" \
                       $name $centre $reported_mean]
        }
        set sigma_error [expr {abs($spread - $reported_sigma)}]

        # fresh spread against (M8) from the measured Vth0_min
        set W [dict get $row W]
        set L [dict get $row L]
        set expected [expr {0.10 * $vth0_min_mv * sqrt(0.15 * 0.13 / ($W * $L))}]
        set fresh_spread [deviation $fresh]
        set fresh_error [expr {abs($fresh_spread - $expected) / ($expected / sqrt(2.0 * ($count - 1)))}]

        set device [dict create name $name W $W L $L \
            reported_mean_mv $reported_mean sample_mean_mv $centre mean_error_se $mean_error \
            reported_sigma_mv $reported_sigma sample_sigma_mv $spread sigma_error_mv $sigma_error \
            initial_sigma_mv $expected fresh_sigma_mv $fresh_spread fresh_sigma_error_se $fresh_error]
        lappend devices $device
        foreach key {sigma_error_mv mean_error_se fresh_sigma_error_se} {
            if {[dict get $device $key] > [lindex [dict get $worst $key] 0]} {
                dict set worst $key [list [dict get $device $key] $name]
            }
        }
    }
    return [list $worst $devices]
}

# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

# Runs every sample of CELL at a corner and aged condition in FOLDER.
# NETLIST is the aged netlist under check; its VAGE sources must hold the
# reported mean shifts. MODEL_LINES, when given, replaces the corner's
# model lines in every deck.
proc ::undac::montecarlo::run {cell corner label folder netlist {model_lines ""} {progress ""}} {
    variable samples
    lassign [::undac::flow::stress_rows $cell $corner $label $folder] spec rows
    check_netlist $cell $netlist $rows

    # minimum pMOS, measured apart from the model's own bench
    set minimum [dict create name minimum w 0.15 l 0.13 vds 0.05]
    set table [::undac::bench::read_thresholds \
                   [::undac::bench::run [file join $folder samples] nominal $corner [list $minimum] $model_lines]]
    set vth0_min_mv [dict get $table minimum vth_mv]

    set thresholds [dict create]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set name [format sample%03d $sample]
        set benches [benches $rows [draw $rows $sample]]
        set path [::undac::bench::run [file join $folder samples] $name $corner $benches $model_lines]
        dict set thresholds $sample [::undac::bench::read_thresholds $path]
        if {$progress ne "" && $sample % 20 == 0} {
            {*}$progress "$sample of $samples samples"
        }
    }
    lassign [figures $rows $thresholds $vth0_min_mv] worst devices
    return [dict create spec $spec worst $worst devices $devices samples $samples \
                vth0_min_mv $vth0_min_mv]
}

# The netlist must be the aged netlist of CELL whose VAGE sources carry
# the reported mean shifts, so the spread is checked on the circuit that
# was characterised.
proc ::undac::montecarlo::check_netlist {cell path rows} {
    set subckt [find_subckt $cell $path]
    set sources [dict create]
    foreach device [dict get $subckt devices] {
        set words [regexp -inline -all {\S+} [dict get $device line]]
        if {[regexp {^VAGE_(\w+)$} [lindex $words 0] -> name]} {
            if {[llength $words] != 5 || [string toupper [lindex $words 3]] ne "DC"
                || ![string is double -strict [lindex $words 4]]} {
                error "undac: $path: source [lindex $words 0] is not 'VAGE_name node net DC volts'"
            }
            dict set sources $name [lindex $words 4]
        }
    }
    foreach row $rows {
        set name [dict get $row name]
        set expected [dict get $row dvth]
        set found [expr {[dict exists $sources $name] ? [dict get $sources $name] : 0.0}]
        if {abs($found - $expected) > 1e-9} {
            error [format "undac: %s: %s carries %.6f mV, the model reports %.6f mV" \
                       $path $name [expr {1e3 * $found}] [expr {1e3 * $expected}]]
        }
        dict unset sources $name
    }
    if {[dict size $sources]} {
        error "undac: $path: sources on [join [dict keys $sources] {, }], which are no pMOS rows"
    }
    return [llength $rows]
}

# The subckt of CELL in PATH or in a file that PATH includes.
proc ::undac::montecarlo::find_subckt {cell path} {
    if {![catch {::undac::kit::subckt $cell $path} subckt]} {
        return $subckt
    }
    set text [::undac::kit::read_text $path netlist]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+(?:"([^"]+)"|(\S+))} $line -> quoted plain]} {
            set included [expr {$quoted ne "" ? $quoted : $plain}]
            if {[file pathtype $included] eq "relative"} {
                set included [file join [file dirname $path] $included]
            }
            if {![catch {::undac::kit::subckt $cell $included} subckt]} {
                return $subckt
            }
        }
    }
    error "undac: subckt $cell not found in $path or the files it includes"
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

proc ::undac::montecarlo::table {result} {
    set lines [list [format "%-6s %6s %6s %10s %10s %8s %10s %10s %8s %10s %10s %8s" \
        device W_um L_um mean_mV model_mV err_se sigma_mV model_mV err_mV fresh_mV M8_mV err_se]]
    foreach device [dict get $result devices] {
        dict with device {}
        lappend lines [format "%-6s %6.3g %6.3g %10.4f %10.4f %8.3f %10.4f %10.4f %8.4f %10.4f %10.4f %8.3f" \
            $name $W $L $sample_mean_mv $reported_mean_mv $mean_error_se \
            $sample_sigma_mv $reported_sigma_mv $sigma_error_mv \
            $fresh_sigma_mv $initial_sigma_mv $fresh_sigma_error_se]
    }
    return [join $lines \n]
}
