# ------------------------------------------------------------------
# test_netlist.tcl : netlist writer tests
# ------------------------------------------------------------------
set cases  [file join $::undac::root tests cases]
set cell   sg13g2_dfrbp_1
set shifts {XP1 0.1 XP16 0.0789 XP9 -0.02}
set label  "condition  aged10y at typ_1p20V_25C"

set kit   [::undac::kit::subckt $cell]
set aged  [::undac::netlist::text $cell $shifts [list $label]]
set fresh [::undac::netlist::text $cell]
set aged_lines  [split $aged \n]
set fresh_lines [split $fresh \n]

proc lines_matching {lines pattern} {
    lsearch -all -inline -regexp $lines $pattern
}

proc kit_lines {subckt kind} {
    set lines {}
    foreach device [dict get $subckt devices] {
        if {[dict get $device kind] eq $kind} {
            lappend lines [dict get $device line]
        }
    }
    return $lines
}

# ------------------------------------------------------------------
# Aged text
# ------------------------------------------------------------------
test netlist.aged.sources {lines_matching $aged_lines {^VAGE_}} \
    {{VAGE_XP1 XP1_gate D DC 0.1} {VAGE_XP9 XP9_gate clkneg DC -0.02} {VAGE_XP16 XP16_gate net1 DC 0.0789}}
test netlist.aged.gates_moved {
    lmap name {XP1 XP16 XP9} {
        lrange [regexp -inline -all {\S+} [lindex [lines_matching $aged_lines "^$name "] 0]] 0 4
    }
} {{XP1 Db XP1_gate VDD VDD} {XP16 Q XP16_gate VDD VDD} {XP9 net4 XP9_gate net5 VDD}}
test netlist.aged.sources_on_pmos_only {
    set kinds {}
    foreach line [lines_matching $aged_lines {^VAGE_}] {
        set device [string range [lindex $line 0] 5 end]
        foreach entry [dict get $kit devices] {
            if {[dict get $entry name] eq $device} {
                lappend kinds [dict get $entry kind]
            }
        }
    }
    set kinds
} {pmos pmos pmos}
test netlist.aged.nmos_unchanged {
    expr {[lines_matching $aged_lines {^XN}] eq [kit_lines $kit nmos]}
} -true 1
test netlist.aged.other_pmos_unchanged {
    set kept [lines_matching $aged_lines {^XP(?!1 |16 |9 )}]
    set expected [lsearch -all -inline -not -regexp [kit_lines $kit pmos] {^XP(1|16|9) }]
    expr {[llength $kept] == 14 && $kept eq $expected}
} -true 1
test netlist.aged.ports {lindex [lines_matching $aged_lines {^\.subckt}] 0} \
    ".subckt $cell Q Q_N CLK D RESET_B VDD VSS"
test netlist.aged.one_block {
    list [llength [lines_matching $aged_lines {^\.subckt}]] [llength [lines_matching $aged_lines {^\.ends}]] \
        [llength [lines_matching $aged_lines {^\.(lib|include|model)}]]
} {1 1 0}
test netlist.aged.comment_after_each_x {
    set bad {}
    foreach index [lsearch -all -regexp $aged_lines {^X}] {
        set model [lindex [regexp -inline -all {\S+} [lindex $aged_lines $index]] 5]
        if {[lindex $aged_lines [expr {$index + 1}]] ne "* $model in $cell"} {
            lappend bad [lindex $aged_lines $index]
        }
    }
    list [llength [lsearch -all -regexp $aged_lines {^X}]] $bad
} {34 {}}
test netlist.aged.header {
    list [lindex $aged_lines 1] [expr {"* $label" in $aged_lines}] \
        [llength [lines_matching $aged_lines {^\* device +shift \(V\) +shift \(mV\)$}]]
} [list "* $cell : written by the undac netlist writer" 1 1]
test netlist.aged.shift_table {
    lmap line [lines_matching $aged_lines {^\* XP[0-9]+ }] {regexp -inline -all {\S+} $line}
} {{* XP1 0.1 100} {* XP9 -0.02 -20} {* XP16 0.0789 78.9}}
test netlist.aged.sign_comment {
    llength [lines_matching $aged_lines {^\*.*\|Vth\| grows by the shift}]
} 1

# ------------------------------------------------------------------
# Fresh text
# ------------------------------------------------------------------
test netlist.fresh.no_sources {llength [lines_matching $fresh_lines {^V}]} 0
test netlist.fresh.same_devices {
    expr {[lines_matching $fresh_lines {^X}] eq [lmap device [dict get $kit devices] {dict get $device line}]}
} -true 1
test netlist.fresh.header {llength [lines_matching $fresh_lines {^\* shifts +none \(fresh\)$}]} 1

# ------------------------------------------------------------------
# Rejected shifts
# ------------------------------------------------------------------
test netlist.reject.nmos {
    ::undac::netlist::text $cell {XN0 0.1}
} -error "*shift on XN0 of sg13g2_dfrbp_1, a nmos device; only pMOS devices take a shift"
test netlist.reject.unknown_device {
    ::undac::netlist::text $cell {XP99 0.1}
} -error "*shift names device XP99, which sg13g2_dfrbp_1 does not contain"
test netlist.reject.not_a_number {
    ::undac::netlist::text $cell {XP1 80mV}
} -error "*shift of XP1 in sg13g2_dfrbp_1 is '80mV', not a number of volts"
test netlist.reject.odd_dict {
    ::undac::netlist::text $cell {XP1 0.1 XP2}
} -error "*shifts for sg13g2_dfrbp_1 are not a device-to-volts dict*"
test netlist.reject.repeated_device {
    ::undac::netlist::text $cell {XP1 0.1 XP1 0.2}
} -error "*shifts for sg13g2_dfrbp_1 are not a device-to-volts dict with one entry per device*"
test netlist.reject.unknown_cell {
    ::undac::netlist::text nokit_dff
} -error "*cell nokit_dff not found in SPICE file*"
test netlist.reject.node_clash {
    set clash [::undac::kit::subckt nokit_clash [file join $cases kit_cells.spice]]
    ::undac::netlist::subckt_text $clash {XP0 0.05} {}
} -error "*node XP0_gate for the shift of XP0 clashes with a net of nokit_clash"
test netlist.reject.source_clash {
    set clash [::undac::kit::subckt nokit_source_clash [file join $cases kit_cells.spice]]
    ::undac::netlist::subckt_text $clash {XP0 0.05} {}
} -error "*source VAGE_XP0 for the shift of XP0 clashes with a device of nokit_source_clash"
test netlist.case_file.other_device_kept {
    set clash [::undac::kit::subckt nokit_source_clash [file join $cases kit_cells.spice]]
    lindex [split [::undac::netlist::subckt_text $clash {} {}] \n] end-2
} {VAGE_XP0 A VSS DC 0}

# ------------------------------------------------------------------
# Written files
# ------------------------------------------------------------------
set run [file join /tmp undac-test-netlist-[pid]]
file delete -force $run
file mkdir $run

proc run_tool {args} {
    set timeout [auto_execok timeout]
    if {$timeout eq ""} {
        error "timeout command not found"
    }
    set code 0
    if {[catch {exec {*}$timeout 60 {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0] did not run: $output"
        }
        set code [lindex $status 2]
    }
    return [list $code $output]
}

set aged_path [file join $run $cell.aged.sp]
test netlist.write.path {
    ::undac::netlist::write $cell $aged_path $shifts [list $label]
} $aged_path
test netlist.write.same_text {
    set channel [open $aged_path]
    set text [read $channel]
    close $channel
    expr {$text eq $aged}
} -true 1
test netlist.write.reads_back {
    set back [::undac::kit::subckt $cell $aged_path]
    set sources [lmap device [dict get $back devices] {
        if {![string match VAGE_* [dict get $device name]]} continue
        dict get $device name
    }]
    list [dict get $back ports] $sources
} {{Q Q_N CLK D RESET_B VDD VSS} {VAGE_XP1 VAGE_XP9 VAGE_XP16}}

# ------------------------------------------------------------------
# ngspice drain current
# ------------------------------------------------------------------

# ngspice runs in the run folder, beside its copy of the kit's .spiceinit
proc run_ngspice {run deck} {
    set settings [list PDK ihp-sg13g2 PDK_ROOT [file dirname [::undac::kit_root]] OMP_NUM_THREADS 1]
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $run
    set failed [catch {run_tool ngspice -b $deck} result]
    cd $here
    foreach {name value} $settings {
        unset ::env($name)
    }
    array set ::env $saved
    if {$failed} {
        error $result
    }
    return $result
}

# The inverter's pMOS is the only device on VDD, so the supply current
# with Y held at 0.6 V is that pMOS's drain current. A gate-series shift
# of 0.1 V must give the current of a fresh run with the gate raised by
# 0.1 V, which is lower than the fresh current at A = 0.
proc inverter_current {run netlist gates} {
    set channel [open [file join $run inverter.cir] w]
    puts $channel "* inverter pMOS drain current"
    puts $channel ".lib cornerMOSlv.lib mos_tt"
    puts $channel ".include $netlist"
    puts $channel ".temp 25"
    puts $channel "VDD vdd 0 1.2"
    puts $channel "VSS vss 0 0"
    puts $channel "VA  a   0 [lindex $gates 0]"
    puts $channel "VY  y   0 0.6"
    puts $channel "XDUT y a vdd vss sg13g2_inv_1"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set numdgt=12"
    foreach gate $gates {
        puts $channel "alter va dc = $gate"
        puts $channel "op"
        puts $channel "let current = -i(vdd)"
        puts $channel "print current"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    lassign [run_ngspice $run inverter.cir] code output
    set currents [regexp -all -inline -line {^current = (\S+)$} $output]
    if {$code != 0 || [llength $currents] != 2 * [llength $gates]} {
        error "ngspice run in $run failed (exit $code):\n$output"
    }
    return [lmap {line value} $currents {set value}]
}

file copy -force [file join [::undac::kit_root] libs.tech ngspice .spiceinit] $run
::undac::netlist::write sg13g2_inv_1 [file join $run inv_aged.sp] {XP0 0.1}
::undac::netlist::write sg13g2_inv_1 [file join $run inv_fresh.sp]

test netlist.ngspice.shift_lowers_current {
    set ::aged_current [lindex [inverter_current $run inv_aged.sp 0] 0]
    lassign [inverter_current $run inv_fresh.sp {0 0.1}] ::fresh_current ::raised_current
    expr {$::aged_current > 0 && $::aged_current < 0.95 * $::fresh_current}
} -true 1
test netlist.ngspice.shift_equals_gate_raise {
    expr {abs($::aged_current - $::raised_current) / $::raised_current}
} -within {0 1e-9}

# aged flip-flop held in reset
test netlist.ngspice.aged_flop_reset {
    set channel [open [file join $run flop.cir] w]
    puts $channel "* aged sg13g2_dfrbp_1 held in reset"
    puts $channel ".lib cornerMOSlv.lib mos_tt"
    puts $channel ".include [file tail $aged_path]"
    puts $channel ".temp 25"
    puts $channel "VDD vdd 0 1.2"
    puts $channel "VSS vss 0 0"
    puts $channel "VCLK clk 0 0"
    puts $channel "VD d 0 1.2"
    puts $channel "VRST rst 0 0"
    puts $channel "XDUT q qn clk d rst vdd vss $cell"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "echo levels \$&v(q) \$&v(qn)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    lassign [run_ngspice $run flop.cir] code output
    if {$code != 0 || ![regexp -line {^levels (\S+) (\S+)$} $output -> q qn]} {
        error "ngspice run in $run failed (exit $code):\n$output"
    }
    expr {$q < 0.05 && $qn > 1.15}
} -true 1

# ------------------------------------------------------------------
# write_path_spice on a written aged netlist
# ------------------------------------------------------------------
proc path_spice {run name subckt_file} {
    global cases
    set folder [file join $run $name]
    file mkdir $folder
    set model [file join $folder models.sp]
    set channel [open $model w]
    puts $channel ".lib cornerMOSlv.lib mos_tt"
    close $channel

    set script [file join $folder path.tcl]
    set channel [open $script w]
    puts $channel [list read_liberty [::undac::kit::liberty_path typ_1p20V_25C]]
    puts $channel [list read_verilog [file join $cases two_flops.v]]
    puts $channel [list link_design two_flops]
    puts $channel [list read_sdc [file join $cases two_flops.sdc]]
    puts $channel [list write_path_spice -path_args {-from first/CLK -to second/D} \
                       -spice_file [file join $folder path] -lib_subckt_file $subckt_file \
                       -model_file $model -power VDD -ground VSS]
    close $channel

    lassign [run_tool sta -no_init -exit $script] code output
    set deck [file join $folder path_1.sp]
    set size [expr {[file exists $deck] ? [file size $deck] : 0}]
    return [list $code [regexp {\m1605\M} $output] $size $output]
}

test netlist.path_spice.aged_netlist {
    lassign [path_spice $run aged $aged_path] code error_1605 size output
    set copied [file join $run aged path_1.subckt]
    set channel [open $copied]
    set subckts [read $channel]
    close $channel
    list $code $error_1605 [expr {$size > 0}] [regexp {\nVAGE_XP1 XP1_gate D DC 0.1\n} $subckts]
} {0 0 1 1}

# The kit's own netlist, without the comment lines, must stop
# write_path_spice with error 1605, so the test above can see it.
test netlist.path_spice.kit_netlist_fails {
    lassign [path_spice $run kit [::undac::kit::spice_path]] code error_1605 size output
    list [expr {$code != 0}] $error_1605 $size
} {1 1 0}

file delete -force $run
