# ------------------------------------------------------------------
# study.tcl : drain-current study of the shift mechanism
# ------------------------------------------------------------------
namespace eval ::undac::study {
    variable cells {
        sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1
        sg13g2_dlhq_1  sg13g2_dllrq_1 sg13g2_slgcp_1
    }

    # applied shifts (mV), linear |Vds| (V) and the gate-series bound (mV)
    variable shifts_mv  {10 30 100}
    variable linear_vds 0.05
    variable limit_mv   0.1

    variable deck_name drain_current
}

# ------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------

# Distinct pMOS sizes {W L} (um) of the cells, read from the kit netlist,
# in order of W then L.
proc ::undac::study::sizes {{cells ""} {path ""}} {
    if {$cells eq ""} {
        set cells $::undac::study::cells
    }
    set sizes {}
    foreach cell $cells {
        set found 0
        foreach device [dict get [::undac::kit::subckt $cell $path] devices] {
            if {[dict get $device kind] ne "pmos"} {
                continue
            }
            incr found
            set size [list [format %.6g [dict get $device w]] [format %.6g [dict get $device l]]]
            if {$size ni $sizes} {
                lappend sizes $size
            }
        }
        if {$found == 0} {
            error "undac: subckt $cell has no pMOS, so it gives no size to the study"
        }
    }
    return [lsort -real -index 0 [lsort -real -index 1 $sizes]]
}

# ------------------------------------------------------------------
# Plan and benches
# ------------------------------------------------------------------

# One row per bench: name, w, l, vds, variant (none, gate or delvto) and
# applied shift in mV. Names run p1, p2 .. by size, with lin for the
# first |Vds| and sat for the second.
proc ::undac::study::plan {sizes vds_list {shifts ""}} {
    variable shifts_mv
    if {$shifts eq ""} {
        set shifts $shifts_mv
    }
    if {[llength $sizes] == 0} {
        error "undac: drain-current study has no device size"
    }
    if {[llength $vds_list] == 0 || [llength $vds_list] > 2} {
        error "undac: drain-current study takes one or two values of |Vds|, not '$vds_list'"
    }
    foreach shift $shifts {
        ::undac::model::check_positive "study shift" $shift mV
    }

    set rows {}
    set number 0
    foreach size $sizes {
        incr number
        lassign $size w l
        foreach vds $vds_list region [lrange {lin sat} 0 [llength $vds_list]-1] {
            set stem p${number}_$region
            set common [dict create w $w l $l vds $vds]
            lappend rows [dict merge $common [dict create name ${stem}_none variant none applied_mv 0]]
            foreach variant {gate delvto} {
                foreach shift $shifts {
                    set label [string map {. p} [format %g $shift]]
                    lappend rows [dict merge $common \
                        [dict create name ${stem}_$variant$label variant $variant applied_mv $shift]]
                }
            }
        }
    }
    return $rows
}

proc ::undac::study::benches {plan} {
    set benches {}
    foreach row $plan {
        set bench [dict create name [dict get $row name] w [dict get $row w] \
                       l [dict get $row l] vds [dict get $row vds]]
        if {[dict get $row variant] ne "none"} {
            dict set bench [dict get $row variant] [expr {[dict get $row applied_mv] * 1e-3}]
        }
        lappend benches $bench
    }
    return $benches
}

# ------------------------------------------------------------------
# Measured shifts
# ------------------------------------------------------------------

# Reads the threshold table at PATH and returns the plan rows with
# measured_mv and error_mv added. The measured shift is the threshold
# less that of the unshifted bench of the same size and |Vds|.
proc ::undac::study::measure {plan path} {
    set table [::undac::bench::read_thresholds $path]

    # rows of the table against the plan
    foreach row $plan {
        set name [dict get $row name]
        if {![dict exists $table $name]} {
            error "undac: threshold table $path has no row for bench $name"
        }
        set listed [dict get $table $name]
        set expected [dict create w_um [dict get $row w] l_um [dict get $row l] vds_v [dict get $row vds] \
                          gate_mv 0.0 delvto_mv 0.0]
        if {[dict get $row variant] ne "none"} {
            dict set expected [dict get $row variant]_mv [dict get $row applied_mv]
        }
        dict for {column value} $expected {
            if {abs([dict get $listed $column] - $value) > 1e-6 * max(1.0, abs($value))} {
                error "undac: threshold table $path gives bench $name $column [dict get $listed $column], the study planned $value"
            }
        }
    }

    # shifts against the unshifted bench
    set base [dict create]
    foreach row $plan {
        if {[dict get $row variant] eq "none"} {
            dict set base [list [dict get $row w] [dict get $row l] [dict get $row vds]] \
                [dict get $table [dict get $row name] vth_mv]
        }
    }
    set rows {}
    foreach row $plan {
        if {[dict get $row variant] eq "none"} {
            continue
        }
        set key [list [dict get $row w] [dict get $row l] [dict get $row vds]]
        if {![dict exists $base $key]} {
            error "undac: drain-current study plan has no unshifted bench for bench [dict get $row name]"
        }
        set measured [expr {[dict get $table [dict get $row name] vth_mv] - [dict get $base $key]}]
        dict set row measured_mv $measured
        dict set row error_mv [expr {$measured - [dict get $row applied_mv]}]
        lappend rows $row
    }
    return $rows
}

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

# Row of VARIANT with the largest error magnitude; the first is kept on
# a tie.
proc ::undac::study::worst {rows variant} {
    set worst ""
    foreach row $rows {
        if {[dict get $row variant] ne $variant} {
            continue
        }
        set error [::undac::model::real "error of bench [dict get $row name]" [dict get $row error_mv]]
        if {$worst eq "" || abs($error) > abs([dict get $worst error_mv])} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        error "undac: drain-current study has no $variant rows"
    }
    return $worst
}

proc ::undac::study::describe {row} {
    return [format "W %s um L %s um, |Vds| %s V, applied %s mV, measured %.4f mV" \
                [dict get $row w] [dict get $row l] [dict get $row vds] \
                [dict get $row applied_mv] [dict get $row measured_mv]]
}

# The gate-series source must return every applied shift within LIMIT
# (mV). Returns the worst row.
proc ::undac::study::check {rows {limit ""}} {
    variable limit_mv
    if {$limit eq ""} {
        set limit $limit_mv
    }
    set worst [worst $rows gate]
    set misses 0
    set count 0
    foreach row $rows {
        if {[dict get $row variant] eq "gate"} {
            incr count
            if {abs([dict get $row error_mv]) > $limit} {
                incr misses
            }
        }
    }
    if {$misses > 0} {
        error [format "undac: gate-series source missed the applied shift by more than %s mV at %d of %d points, worst at %s (error %+.4f mV)" \
                   $limit $misses $count [describe $worst] [dict get $worst error_mv]]
    }
    return $worst
}

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

# All benches of CORNER in one deck in FOLDER. Returns the sizes, the
# values of |Vds|, the table path and the measured rows; the gate-series
# check is left to the caller.
proc ::undac::study::run {corner folder {sizes ""}} {
    variable linear_vds
    variable deck_name
    set vdd [dict get [::undac::corner $corner] vdd]
    if {$sizes eq ""} {
        set sizes [sizes]
    }
    set vds_list [list $linear_vds $vdd]
    set plan [plan $sizes $vds_list]
    set path [::undac::bench::run $folder $deck_name $corner [benches $plan]]
    return [dict create corner $corner sizes $sizes vds $vds_list table $path \
                rows [measure $plan $path]]
}
