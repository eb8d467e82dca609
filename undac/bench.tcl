# ------------------------------------------------------------------
# bench.tcl : constant-current pMOS threshold benches
# ------------------------------------------------------------------
namespace eval ::undac::bench {
    variable deck [file join $::undac::root decks threshold.sp]

    # threshold current per square, A, and gate sweep step, V
    variable current_per_square 100e-9
    variable sweep_step         0.001

    # results table, thresholds in millivolts
    variable columns {bench w_um l_um vds_v gate_mv delvto_mv vth_mv}

    # kit wrapper and the name of its run-time copy
    variable wrapper      sg13_lv_pmos
    variable wrapper_copy undac_lv_pmos_delvto
}

# ------------------------------------------------------------------
# Bench list
# ------------------------------------------------------------------

# A bench is a dict: name, w and l (um), vds (V, magnitude), and either
# gate (V, a source in series with the gate, positive at the device) or
# delvto (V, passed to the PSP instance through a wrapper copy).
proc ::undac::bench::check {benches} {
    if {[llength $benches] == 0} {
        error "undac: threshold bench list is empty"
    }
    set names {}
    set checked {}
    foreach bench $benches {
        if {[catch {dict size $bench}]} {
            error "undac: threshold bench '$bench' is not a dict"
        }
        foreach key {name w l vds} {
            if {![dict exists $bench $key]} {
                error "undac: threshold bench '$bench' lacks $key"
            }
        }
        set name [dict get $bench name]
        if {![regexp {^\w+$} $name]} {
            error "undac: threshold bench name '$name' is not a plain word"
        }
        if {$name in $names} {
            error "undac: threshold bench $name is given twice"
        }
        lappend names $name
        if {[catch {
            ::undac::model::check_geometry [dict get $bench w] [dict get $bench l]
            ::undac::model::check_positive Vds [dict get $bench vds] V
        } message]} {
            regsub {^undac: } $message {} message
            error "undac: threshold bench $name: $message"
        }
        foreach key {gate delvto} {
            if {![dict exists $bench $key]} {
                dict set bench $key 0.0
            }
            dict set bench $key [::undac::model::real "$key of bench $name" [dict get $bench $key]]
        }
        if {[dict get $bench gate] != 0.0 && [dict get $bench delvto] != 0.0} {
            error "undac: threshold bench $name has both a gate source and delvto"
        }
        lappend checked $bench
    }
    return $checked
}

proc ::undac::bench::target_current {bench} {
    variable current_per_square
    return [expr {$current_per_square * [dict get $bench w] / [dict get $bench l]}]
}

# ------------------------------------------------------------------
# Wrapper copy with delvto
# ------------------------------------------------------------------

# The kit wrapper passes delvto=0 to the PSP instance and holds its model
# card locally, so a copy that passes the parameter through is written to
# the run folder. Every instance line of the kit wrapper must carry the
# constant, or the copy would shift only some of its branches. SOURCE
# replaces the kit file, for tests.
proc ::undac::bench::write_wrapper {folder {source ""}} {
    variable wrapper
    variable wrapper_copy
    set path $source
    if {$path eq ""} {
        set path [::undac::kit::model_path sg13g2_moslv_mod.lib]
    }
    set text [::undac::kit::read_text $path "pMOS model"]
    if {![regexp -line -indices "^\\.subckt\\s+$wrapper\\s" $text start]} {
        error "undac: subckt $wrapper not found in $path"
    }
    set begin [lindex $start 0]
    if {![regexp -line -indices -start $begin {^\.ends\M} $text end]} {
        error "undac: subckt $wrapper in $path has no .ends"
    }
    set body [string range $text $begin [lindex $end 1]]

    set instances [regexp -all -line {^\s*N\S+\s} $body]
    set constants [regexp -all -line {^\s*\+\s*delvto\s*=\s*0\s*$} $body]
    if {$instances == 0 || $constants != $instances} {
        error "undac: subckt $wrapper in $path has $instances PSP instances and $constants delvto=0 lines, so no copy with delvto is made"
    }
    regsub -line -all {^(\s*\+\s*)delvto\s*=\s*0\s*$} $body {\1delvto=delvto} body
    regsub "^\\.subckt\\s+$wrapper\\s" $body ".subckt $wrapper_copy " body

    # the parameter line after the header gets the default
    set lines [split $body \n]
    set index 1
    while {$index < [llength $lines] && [string index [lindex $lines $index] 0] eq "+"} {
        incr index
    }
    if {$index == 1} {
        error "undac: subckt $wrapper in $path has no parameter line"
    }
    lset lines [expr {$index - 1}] "[lindex $lines [expr {$index - 1}]] delvto=0"

    set copy [file join $folder $wrapper_copy.lib]
    write_atomic $copy [join [list \
        "* $wrapper_copy : copy of $wrapper from $path" \
        "* written by the undac threshold bench, with delvto passed through" \
        [join $lines \n] ""] \n]
    return $copy
}

proc ::undac::bench::write_atomic {path text} {
    set partial $path.partial
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $path
    return $path
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

# MODEL_LINES replaces the corner's model and temperature lines, for a
# caller that brings its own header.
proc ::undac::bench::deck_text {title corner benches {model_lines ""} {includes {}}} {
    variable deck
    variable sweep_step
    variable wrapper
    variable wrapper_copy
    set benches [check $benches]
    set vdd [dict get [::undac::corner $corner] vdd]
    if {$model_lines eq ""} {
        set model_lines [join [::undac::spice::corner_lines $corner] \n]
    }

    set lines {}
    set measures {}
    set index 0
    foreach bench $benches {
        incr index
        set w [format %.6gu [dict get $bench w]]
        set l [format %.6gu [dict get $bench l]]
        lappend lines "* [dict get $bench name]"
        lappend lines [format "VD%d d%d 0 %.6g" $index $index [expr {-[dict get $bench vds]}]]
        if {[dict get $bench delvto] != 0.0} {
            lappend lines [format "XM%d d%d g 0 0 %s w=%s l=%s delvto=%.9g" \
                               $index $index $wrapper_copy $w $l [dict get $bench delvto]]
        } else {
            lappend lines [format "XM%d d%d n%d 0 0 %s w=%s l=%s" $index $index $index $wrapper $w $l]
            lappend lines [format "VS%d n%d g DC %.9g" $index $index [dict get $bench gate]]
        }
        lappend measures [format "meas dc vth%d when i(vd%d)=%.9g" $index $index [target_current $bench]]
    }

    set text [::undac::kit::read_text $deck "deck template"]
    return [string map [list \
        @TITLE@       $title \
        @MODEL_LINES@ $model_lines \
        @INCLUDES@    [join [lmap path $includes {format {.include "%s"} $path}] \n] \
        @BENCHES@     [join $lines \n] \
        @STOP@        [format %.6g [expr {-$vdd}]] \
        @STEP@        [format %.6g [expr {-$sweep_step}]] \
        @MEASURES@    [join $measures \n]] $text]
}

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

# Runs the benches in FOLDER and writes NAME.txt, the thresholds in mV.
# Returns the path of that table. A bench whose current does not cross
# the threshold current within the sweep is an error.
proc ::undac::bench::run {folder name corner benches {model_lines ""}} {
    variable columns
    variable current_per_square
    set benches [check $benches]
    set folder [::undac::spice::run_folder $folder]

    set includes {}
    foreach bench $benches {
        if {[dict get $bench delvto] != 0.0} {
            lappend includes [write_wrapper $folder]
            break
        }
    }
    set deck [file join $folder $name.sp]
    write_atomic $deck [deck_text "$name at $corner" $corner $benches $model_lines $includes]
    # A measurement that never crosses is an error line in the ngspice
    # log, so each failed measurement is traced back to its bench.
    if {[catch {::undac::spice::batch $folder $deck} log options]} {
        set missed [unreached $folder $name $benches]
        if {$missed eq ""} {
            return -options $options $log
        }
        error "undac: threshold deck $name.sp: bench $missed did not cross its threshold\
               current in the gate sweep from 0 to [format %.6g [expr {-[dict get [::undac::corner $corner] vdd]}]] V\
               (log [file join $folder $name.log])"
    }

    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*vth(\d+)\s*=\s*(\S+)} $line -> index value]} {
            if {![string is double -strict $value]} {
                error "undac: threshold bench $name: vth$index is '$value' (log [file join $folder $name.log])"
            }
            dict set found $index $value
        }
    }

    set rows [list "# pMOS thresholds at [format %.3g $current_per_square] A times W/L, corner $corner, deck $name.sp" \
                  "# thresholds and gate sources in mV" [join $columns \t]]
    set index 0
    foreach bench $benches {
        incr index
        if {![dict exists $found $index]} {
            error "undac: threshold bench $name: [dict get $bench name] never reached [format %.4g [target_current $bench]] A (log [file join $folder $name.log])"
        }
        set volts [expr {-[dict get $found $index]}]
        lappend rows [format "%s\t%.6g\t%.6g\t%.6g\t%.6f\t%.6f\t%.6f" \
                          [dict get $bench name] [dict get $bench w] [dict get $bench l] [dict get $bench vds] \
                          [expr {1e3 * [dict get $bench gate]}] [expr {1e3 * [dict get $bench delvto]}] \
                          [expr {1e3 * $volts}]]
    }
    return [write_atomic [file join $folder $name.txt] "[join $rows \n]\n"]
}

# Names and currents of the benches whose measurement failed in the log.
proc ::undac::bench::unreached {folder name benches} {
    set path [file join $folder $name.log]
    if {![file isfile $path]} {
        return ""
    }
    set missed {}
    foreach line [split [::undac::kit::read_text $path "ngspice log"] \n] {
        if {[regexp -nocase {\mmeas\s+dc\s+vth(\d+)\M.*failed} $line -> index]
            && $index >= 1 && $index <= [llength $benches]} {
            set bench [lindex $benches [expr {$index - 1}]]
            set text [format "%s (%.4g A)" [dict get $bench name] [target_current $bench]]
            if {$text ni $missed} {
                lappend missed $text
            }
        }
    }
    return [join $missed {, }]
}

# Reads a table that run wrote: bench name -> {w_um .. vth_mv ..}, with
# every value as written (thresholds and gate sources in mV).
proc ::undac::bench::read_thresholds {path} {
    variable columns
    set text [::undac::kit::read_text $path "threshold table"]
    set table [dict create]
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} {
                error "undac: $path line $number: columns '$line' are not '[join $columns { }]'"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "undac: $path line $number: [llength $fields] fields, expected [llength $columns]: '$line'"
        }
        set name [lindex $fields 0]
        if {[dict exists $table $name]} {
            error "undac: $path line $number: bench $name is listed twice"
        }
        set row [dict create]
        foreach column [lrange $columns 1 end] value [lrange $fields 1 end] {
            if {![string is double -strict $value] || [catch {expr {$value * 0.0}}]} {
                error "undac: $path line $number: $column of $name is '$value', not a number"
            }
            dict set row $column $value
        }
        dict set table $name $row
    }
    if {!$header} {
        error "undac: $path has no column line"
    }
    if {[dict size $table] == 0} {
        error "undac: $path lists no bench"
    }
    return $table
}
