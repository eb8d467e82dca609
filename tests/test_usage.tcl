# ------------------------------------------------------------------
# test_usage.tcl : usage recipes and check_undac_reads
# ------------------------------------------------------------------
source [file join [file dirname [info script]] liberty_read.tcl]

namespace eval ::test_usage {
    namespace import ::harness::test
    variable folder   [file join $::undac::root build test usage]
    variable cases    [file join $::undac::root tests cases]
    variable document [file join $::undac::root doc usage.rst]
    variable typical  [file join $::undac::root liberty typ_1p20V_25C]
    variable kit      [::undac::kit::liberty_path typ_1p20V_25C]
    variable fresh    [file join $typical undac_typ_1p20V_25C_fresh.lib]
    variable aged     [file join $typical undac_typ_1p20V_25C_aged10y.lib]
    file delete -force $folder
    file mkdir $folder

    proc run_sta {name body} {
        variable folder
        ::harness::run_sta $folder $name $body
    }

    # The package and the kit's Liberty ahead of BODY.
    proc package_lines {} {
        return "[list lappend auto_path $::undac::root]\npackage require undac\n"
    }

    proc rejected {name body} {
        variable folder
        ::harness::rejected $folder $name $body
    }
    proc section {output start end} {
        ::harness::section $output $start $end
    }

    # ------------------------------------------------------------------
    # Recipes of the usage document
    # ------------------------------------------------------------------
    # The indented lines of the code block named NAME.
    proc recipe {name} {
        variable document
        set handle [open $document]
        set lines [split [read $handle] \n]
        close $handle
        set start [lsearch -regexp $lines "^\\s+:name: $name\$"]
        if {$start < 0} {
            error "usage document has no code block $name"
        }
        set block {}
        foreach line [lrange $lines [expr {$start + 1}] end] {
            if {$line ne "" && ![string match "   *" $line]} {
                break
            }
            lappend block [string range $line 3 end]
        }
        set text [string trim [join $block \n] \n]
        if {$text eq ""} {
            error "code block $name of the usage document is empty"
        }
        return $text
    }

    # A recipe with the checkout, kit and design of this test.
    proc localised {name design} {
        variable cases
        variable folder
        string map [list \
            /path/to/undac                $::undac::root \
            {$env(PDK_ROOT)/ihp-sg13g2}   [::undac::kit_root] \
            liberty/typ_1p20V_25C/        [file join $::undac::root liberty typ_1p20V_25C]/ \
            {link_design design}          "link_design $design" \
            {synth -top design}           "synth -top $design" \
            design_rtl.v                  [file join $cases ${design}_rtl.v] \
            {write_verilog -noattr design.v} "write_verilog -noattr [file join $folder mapped.v]" \
            design.v                      [file join $cases $design.v] \
            design.sdc                    [file join $cases $design.sdc] \
            design.spef                   [file join $cases $design.spef]] [recipe $name]
    }

    # Reads of one corner as a script, the libraries in the order given.
    proc reads {paths {design usage_mixed}} {
        variable cases
        set text [package_lines]
        foreach path $paths {
            append text "read_liberty {$path}\n"
        }
        append text "read_verilog {$cases/$design.v}\nlink_design $design\ncheck_undac_reads\n"
    }

    # A copy of the Liberty file PATH as NAME in the test folder, with the
    # pairs of MAP replaced. A text that does not occur is an error.
    proc edited {path name map} {
        variable folder
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach {from to} $map {
            if {[string first $from $text] < 0} {
                error "$path holds no '$from'"
            }
        }
        set copy [file join $folder $name]
        set handle [open $copy w]
        puts -nonewline $handle [string map $map $text]
        close $handle
        return $copy
    }

    # ------------------------------------------------------------------
    # Liberty tables and report_dcalc
    # ------------------------------------------------------------------
    # Entry of the TABLE of the timing group of PIN related to RELATED
    # with TYPE in CELL, at the index values SLEW and LOAD.
    proc table_entry {path cell pin related type table slew load} {
        lassign [::liberty_read::table $path $cell $pin $related $type $table] slews loads rows
        set row    [lsearch -exact -real $slews $slew]
        set column [lsearch -exact -real $loads $load]
        if {$row < 0 || $column < 0} {
            error "$path: $slew ns or $load pF is not a grid point of $table ($slews; $loads)"
        }
        set entry [lindex $rows $row $column]
        if {![string is double -strict $entry]} {
            error "$path: $table entry ($row, $column) is '$entry'"
        }
        return $entry
    }

    # Delay of the arc FROM_EDGE -> TO_EDGE in a report_dcalc output,
    # with the slew and load that it was looked up at.
    proc dcalc {output arc} {
        set start [string first "$arc\n" $output]
        if {$start < 0} {
            error "no arc '$arc' in: $output"
        }
        set block [string range $output $start [string first "....." $output $start]]
        if {![regexp {input_net_transition = (\S+)} $block -> slew]
            || ![regexp {total_output_net_capacitance = (\S+)} $block -> load]
            || ![regexp -line {^Delay = (\S+)$} $block -> delay]} {
            error "arc '$arc' without slew, load or delay: $block"
        }
        return [list $delay $slew $load]
    }

    proc library_line {output} {
        if {![regexp -line {^Library: (\S+)$} $output -> library]} {
            error "no Library line in: $output"
        }
        return $library
    }

    # 1111 warnings of CELL of the kit against an Undac library, as
    # {related pin group}, each once.
    proc unpaired {output cell} {
        set arcs {}
        foreach {line related pin group} [regexp -all -inline -line \
                "^Warning 1111: cell sg13g2_stdcell_\\S+/$cell (\\S+) -> (\\S+) timing group (\\S+) not found in cell undac_\\S+\\.$" \
                $output] {
            lappend arcs [list $related $pin $group]
        }
        lsort -unique $arcs
    }
}

namespace eval ::test_usage {

# ------------------------------------------------------------------
# One corner, the document's recipe and the reverse order
# ------------------------------------------------------------------
# GATE_N falls at 0.0966 ns into a 0.0234 pF load (usage_mixed.sdc),
# a grid point of both libraries' delay tables.
set point {0.0966 0.0234}
set probe {
    puts "== dcalc"
    report_dcalc -from latch/GATE_N -to latch/Q -digits 6
    puts "== end"
}
set right [localised recipe-one-corner usage_mixed]
lassign [run_sta one_corner "$right\n$probe"] status output

foreach {name edge table} {rise ^ cell_rise fall v cell_fall} {
    set undac_entry($name) [table_entry $aged sg13g2_dllrq_1 Q GATE_N falling_edge $table {*}$point]
    set kit_entry($name) [table_entry $kit sg13g2_dllrq_1 Q GATE_N falling_edge $table {*}$point]
    set right_dcalc($name) [dcalc [section $output "== dcalc" "== end"] "GATE_N v -> Q $edge"]
}
test one_corner_exit_zero {set status} 0
test one_corner_check_passes {
    list [regexp -line {^Undac libraries: undac_typ_1p20V_25C_aged10y$} $output] \
        [regexp -line {^Instances of Undac cells checked: 2$} $output] \
        [regexp -line {^Parasitics: one corner, nothing to compare$} $output]
} {1 1 1}
test one_corner_names_library {
    regexp -line {^Corner default: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_aged10y beside sg13g2_stdcell_typ_1p20V_25C$} $output
} 1
test one_corner_grid_point {
    lrange $right_dcalc(rise) 1 2
} {0.096600 0.023400}
test one_corner_library_line_names_kit {
    library_line [section $output "== dcalc" "== end"]
} sg13g2_stdcell_typ_1p20V_25C
test one_corner_undac_rise {lindex $right_dcalc(rise) 0} [format %.6f $undac_entry(rise)]
test one_corner_undac_fall {lindex $right_dcalc(fall) 0} [format %.6f $undac_entry(fall)]
test kit_entries_differ {
    list [expr {$undac_entry(rise) != $kit_entry(rise)}] [expr {$undac_entry(fall) != $kit_entry(fall)}]
} {1 1}

# the two read_liberty lines swapped
set lines [split $right \n]
set reads [lsearch -all -regexp $lines {^read_liberty }]
test recipe_reads_two_libraries {llength $reads} 2
lassign $reads first second
set wrong [join [lreplace [lreplace $lines $first $first [lindex $lines $second]] \
                     $second $second [lindex $lines $first]] \n]
set wrong [string map [list check_undac_reads "$probe\ncheck_undac_reads\nputs {run went on}"] $wrong]
lassign [run_sta wrong_order $wrong] wrong_status wrong_output
set wrong_dcalc [dcalc [section $wrong_output "== dcalc" "== end"] "GATE_N v -> Q ^"]

test wrong_order_library_line_names_undac {
    library_line [section $wrong_output "== dcalc" "== end"]
} undac_typ_1p20V_25C_aged10y
test wrong_order_kit_value {
    list [lindex $wrong_dcalc 0] [lrange $wrong_dcalc 1 2]
} [list [format %.6f $kit_entry(rise)] {0.096600 0.023400}]
test wrong_order_check_fails {
    list [expr {$wrong_status != 0}] [string match "*run went on*" $wrong_output]
} {1 0}
test wrong_order_names_instances_and_libraries {
    list [regexp {Undac 9121: check_undac_reads found 2 problems} $wrong_output] \
        [regexp {instance latch \(sg13g2_dllrq_1\) is named by undac_typ_1p20V_25C_aged10y, which is read before sg13g2_stdcell_typ_1p20V_25C} $wrong_output] \
        [regexp {instance flop \(sg13g2_dfrbp_1\) is named by undac_typ_1p20V_25C_aged10y} $wrong_output]
} {1 1 1}

# ------------------------------------------------------------------
# One corner, other reads
# ------------------------------------------------------------------
set design_lines "read_verilog {$cases/usage_mixed.v}\nlink_design usage_mixed\nread_sdc {$cases/usage_mixed.sdc}\n"

test no_undac_cells_passes {
    lassign [run_sta no_undac_cells "[package_lines]
        read_liberty {$kit}
        read_liberty {$aged}
        read_verilog {$cases/usage_gates.v}
        link_design usage_gates
        check_undac_reads"] status output
    list $status [regexp -line {^Instances of Undac cells checked: 0$} $output]
} {0 1}
test no_undac_library_passes {
    lassign [run_sta no_undac_library "[package_lines]
        read_liberty {$kit}
        $design_lines
        check_undac_reads"] status output
    list $status [regexp -line {^Undac libraries: none$} $output]
} {0 1}
test no_design_fails {
    rejected no_design "[package_lines]
        read_liberty {$kit}
        read_liberty {$aged}
        check_undac_reads"
} -error "*Undac 9120: check_undac_reads: no design is linked*"
test arguments_refused {
    rejected arguments "[package_lines]
        read_liberty {$kit}
        read_liberty {$aged}
        $design_lines
        check_undac_reads -corner aged"
} -error "*check_undac_reads positional arguments not supported*"

# aged file read after the fresh one into the only corner
test two_undac_one_corner_fails {
    rejected two_undac_one_corner "[package_lines]
        read_liberty {$kit}
        read_liberty {$fresh}
        read_liberty {$aged}
        $design_lines
        check_undac_reads"
} -error "*Undac 9122:*instance latch (sg13g2_dllrq_1) is timed with none of the numbers of\
          undac_typ_1p20V_25C_fresh: corner default takes them from undac_typ_1p20V_25C_aged10y,\
          read after it.*"
test kit_after_undac_one_corner_fails {
    rejected kit_after_undac "[package_lines]
        read_liberty {$kit}
        read_liberty {$aged}
        read_liberty {$kit}
        $design_lines
        check_undac_reads"
} -error "*Undac 9122:*instance flop (sg13g2_dfrbp_1) is timed with none of the numbers of\
          undac_typ_1p20V_25C_aged10y: corner default takes them from sg13g2_stdcell_typ_1p20V_25C,\
          read after it.*"

# Without the kit's Liberty the kit gates are linked as black boxes.
test kit_not_read_fails {
    rejected kit_not_read [reads [list $aged]]
} -error "*Undac 9127: check_undac_reads found 2 problems:\n  cell sg13g2_nand2_1 is defined by no\
          library read, so its instance (gate) is a black box without timing; read the Liberty that\
          defines sg13g2_nand2_1, the kit's for a kit cell.\n  cell sg13g2_xor2_1 *(mix) is a black box*"
test black_boxes_counted {
    rejected black_boxes [reads [list $kit $aged] usage_black_boxes]
} -error "*Undac 9127: check_undac_reads found 1 problem:\n  cell usage_box is defined by no library\
          read, so its 4 instances (box1, box2, box3 and 1 more) are black boxes without timing;*"
test black_boxes_without_undac_cells_fail {
    rejected gates_unread [reads [list $aged] usage_gates]
} -error "*Undac 9127: check_undac_reads found 2 problems:*sg13g2_nand2_1*sg13g2_xor2_1*"

# ------------------------------------------------------------------
# Two corners
# ------------------------------------------------------------------
set probe {
    foreach corner {fresh aged} {
        puts "== $corner"
        report_dcalc -corner $corner -from latch/GATE_N -to latch/Q -digits 6
    }
    puts "== end"
}
set two [localised recipe-two-corners usage_mixed]
lassign [run_sta two_corners "$two\n$probe"] status output
set fresh_entry [table_entry $fresh sg13g2_dllrq_1 Q GATE_N falling_edge cell_rise {*}$point]

test two_corners_exit_zero {set status} 0
test two_corners_check_passes {
    list [regexp -line {^Corners: fresh, aged$} $output] \
        [regexp -line {^Parasitics: the same drivers annotated in every corner$} $output] \
        [regexp -line {^Instances of Undac cells checked: 2$} $output]
} {1 1 1}
test two_corners_name_libraries {
    list [regexp -line {^Corner fresh: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_fresh beside sg13g2_stdcell_typ_1p20V_25C$} $output] \
        [regexp -line {^Corner aged: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_aged10y beside sg13g2_stdcell_typ_1p20V_25C$} $output]
} {1 1}
test two_corners_fresh_value {
    lindex [dcalc [section $output "== fresh" "== aged"] "GATE_N v -> Q ^"] 0
} [format %.6f $fresh_entry]
test two_corners_aged_value {
    lindex [dcalc [section $output "== aged" "== end"] "GATE_N v -> Q ^"] 0
} [format %.6f $undac_entry(rise)]
test fresh_and_aged_entries_differ {expr {$fresh_entry != $undac_entry(rise)}} 1

# A corner's reads as a script, each {library corner}.
proc corner_reads {reads spef {design usage_mixed}} {
    variable cases
    set text "[package_lines]define_corners fresh aged\n"
    foreach {path corner} $reads {
        append text "read_liberty -corner $corner {$path}\n"
    }
    append text "read_verilog {$cases/$design.v}\nlink_design $design\nread_sdc {$cases/$design.sdc}\n"
    foreach corner $spef {
        append text "read_spef -corner $corner {$cases/usage_mixed.spef}\n"
    }
    append text "check_undac_reads\n"
}

test corner_by_corner_passes {
    lassign [run_sta corner_by_corner [corner_reads [list $kit fresh $fresh fresh $kit aged $aged aged] \
                                           {fresh aged}]] status output
    list $status [regexp -line {^Instances of Undac cells checked: 2$} $output]
} {0 1}
test kit_after_undac_aged_fails {
    rejected kit_after_undac_aged [corner_reads [list $kit fresh $fresh fresh $aged aged $kit aged] {fresh aged}]
} -error "*Undac 9122:*instance latch (sg13g2_dllrq_1) is timed with none of the numbers of\
          undac_typ_1p20V_25C_aged10y: corner fresh takes them from undac_typ_1p20V_25C_fresh;\
          corner aged takes them from sg13g2_stdcell_typ_1p20V_25C.*"
test undac_first_two_corners_fails {
    rejected undac_first_two_corners [corner_reads [list $fresh fresh $kit fresh $kit aged $aged aged] {fresh aged}]
} -error "*Undac 9121:*instance flop (sg13g2_dfrbp_1) is named by undac_typ_1p20V_25C_fresh,\
          which is read before sg13g2_stdcell_typ_1p20V_25C*"

# both Undac files into one corner, in both orders
test both_undac_in_fresh_fails {
    rejected both_in_fresh [corner_reads [list $kit fresh $kit aged $fresh fresh $aged fresh] {fresh aged}]
} -error "*Undac 9122:*numbers of undac_typ_1p20V_25C_fresh: corner fresh takes them from\
          undac_typ_1p20V_25C_aged10y; corner aged takes them from sg13g2_stdcell_typ_1p20V_25C.*"
test both_undac_in_aged_fails {
    rejected both_in_aged [corner_reads [list $kit fresh $kit aged $aged aged $fresh aged] {fresh aged}]
} -error "*Undac 9122:*numbers of undac_typ_1p20V_25C_aged10y: corner fresh takes them from\
          sg13g2_stdcell_typ_1p20V_25C; corner aged takes them from undac_typ_1p20V_25C_fresh.*"

# ------------------------------------------------------------------
# One library read into several corners
# ------------------------------------------------------------------
# OpenSTA 3.1.0 keeps a library object for every read of a file, each
# with the library name and the file name of the file.
lassign [run_sta read_twice "define_corners fresh aged
    read_liberty -corner fresh {$aged}
    read_liberty -corner aged {$aged}
    set iterator \[sta::liberty_library_iterator\]
    while {\[\$iterator has_next\]} {
        set library \[\$iterator next\]
        puts \"library \$library \[\$library name\] \[sta::get_property \$library filename\]\"
    }"] status output
set objects [regexp -all -inline -line {^library \S+ \S+ \S+$} $output]
test read_twice_two_objects {
    list $status [llength $objects] [llength [lsort -unique [lmap line $objects {lindex $line 1}]]] \
        [lsort -unique [lmap line $objects {lrange $line 2 end}]]
} [list 0 2 2 [list [list undac_typ_1p20V_25C_aged10y $aged]]]

test aged_in_both_corners_after_kit_passes {
    lassign [run_sta aged_both_after_kit [corner_reads [list $kit fresh $kit aged $aged fresh $aged aged] \
                                              {fresh aged}]] status output
    list $status [regexp -line {^Undac libraries: undac_typ_1p20V_25C_aged10y$} $output] \
        [regexp -line {^Corner fresh: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_aged10y beside sg13g2_stdcell_typ_1p20V_25C$} $output] \
        [regexp -line {^Corner aged: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_aged10y beside sg13g2_stdcell_typ_1p20V_25C$} $output]
} {0 1 1 1}
test aged_in_both_corners_alone_passes {
    lassign [run_sta aged_both_alone [corner_reads [list $aged fresh $aged aged] {} usage_latch]] status output
    list $status [regexp -line {^Instances of Undac cells checked: 1$} $output] \
        [regexp -line {^Corner fresh: sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_aged10y, beside no kit library$} $output] \
        [regexp -line {^Corner aged: sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_aged10y, beside no kit library$} $output]
} {0 1 1 1}
test kit_read_again_reported_once {
    rejected kit_read_again [corner_reads [list $kit fresh $kit aged $aged fresh $aged aged $kit fresh $kit aged] \
                                 {fresh aged}]
} -error "*Undac 9122: check_undac_reads found 2 problems:\n  instance flop (sg13g2_dfrbp_1) is timed with\
          none of the numbers of undac_typ_1p20V_25C_aged10y: corner fresh takes them from\
          sg13g2_stdcell_typ_1p20V_25C; corner aged takes them from sg13g2_stdcell_typ_1p20V_25C.\n  instance\
          latch (sg13g2_dllrq_1) is timed with none of the numbers of undac_typ_1p20V_25C_aged10y:*"

# An Undac library in one corner of two is named in the report.
test aged_in_one_corner_named {
    lassign [run_sta aged_one_corner [corner_reads [list $kit fresh $kit aged $aged aged] {fresh aged}]] status output
    list $status \
        [regexp -line {^Corner fresh: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with sg13g2_stdcell_typ_1p20V_25C, no Undac library$} $output] \
        [regexp -line {^Corner aged: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_aged10y beside sg13g2_stdcell_typ_1p20V_25C$} $output]
} {0 1 1}
test fresh_in_one_corner_named {
    lassign [run_sta fresh_one_corner [corner_reads [list $kit fresh $fresh fresh $kit aged] {fresh aged}]] status output
    list $status \
        [regexp -line {^Corner fresh: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_fresh beside sg13g2_stdcell_typ_1p20V_25C$} $output] \
        [regexp -line {^Corner aged: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with sg13g2_stdcell_typ_1p20V_25C, no Undac library$} $output]
} {0 1 1}

# A copy of the aged file under another library name has the same
# capacitances, so the check cannot tell which one times the aged corner.
set handle [open $aged]
set text [read $handle]
close $handle
set copy [file join $folder undac_copy.lib]
set handle [open $copy w]
puts -nonewline $handle [string map {undac_typ_1p20V_25C_aged10y undac_typ_1p20V_25C_copy} $text]
close $handle
test equal_capacitances_fail {
    rejected equal_capacitances [corner_reads [list $kit fresh $kit aged $copy fresh $aged aged] {fresh aged}]
} -error "*Undac 9123: check_undac_reads found 2 problems:*instance latch (sg13g2_dllrq_1): the input\
          capacitances of undac_typ_1p20V_25C_copy equal those of undac_typ_1p20V_25C_aged10y, so the corner\
          that times it with undac_typ_1p20V_25C_copy cannot be told."
test equal_capacitances_both_corners_once {
    rejected equal_both_corners [corner_reads [list $kit fresh $kit aged $copy fresh $copy aged \
                                                    $aged fresh $aged aged] {fresh aged}]
} -error "*Undac 9123: check_undac_reads found 2 problems:\n  instance flop (sg13g2_dfrbp_1): the input\
          capacitances of undac_typ_1p20V_25C_copy equal those of undac_typ_1p20V_25C_aged10y,*\n  instance\
          latch (sg13g2_dllrq_1): the input capacitances of undac_typ_1p20V_25C_copy equal*"

# parasitics
test spef_fresh_only_fails {
    rejected spef_fresh_only [corner_reads [list $kit fresh $kit aged $fresh fresh $aged aged] fresh]
} -error "*Undac 9124:*corner aged has no parasitics where corner fresh has them, at flop/Q,\
          flop/Q_N, mix/X;*"
test spef_aged_only_fails {
    rejected spef_aged_only [corner_reads [list $kit fresh $kit aged $fresh fresh $aged aged] aged]
} -error "*Undac 9124:*corner fresh has no parasitics where corner aged has them, at flop/Q,\
          flop/Q_N, mix/X;*"

# What the two forms of read_spef annotate in OpenSTA 3.1.0, by the wire
# capacitance of net q1 (6 fF in usage_mixed.spef) in each corner.
proc wire_q1 {name spef_line} {
    variable kit
    variable cases
    lassign [run_sta $name "define_corners fresh aged
        read_liberty -corner fresh {$kit}
        read_liberty -corner aged {$kit}
        read_verilog {$cases/usage_mixed.v}
        link_design usage_mixed
        $spef_line
        foreach corner {fresh aged} {
            puts \"wire \$corner \[format %.4f \[expr {\[\[get_nets q1\] wire_capacitance \[sta::find_scene \$corner\] max\]*1e12}\]\]\"
        }"] status output
    if {$status} {
        error $output
    }
    regexp -all -inline -line {^wire \S+ \S+$} $output
}
test read_spef_corner_annotates_its_corner {
    wire_q1 spef_corner "read_spef -corner fresh {$cases/usage_mixed.spef}"
} {{wire fresh 0.0060} {wire aged 0.0000}}
test plain_read_spef_annotates_both_corners {
    wire_q1 spef_plain "read_spef {$cases/usage_mixed.spef}"
} {{wire fresh 0.0060} {wire aged 0.0060}}

# report_parasitic_annotation text, read by the check's parser
set texts {
    good      "Found 2 unannotated drivers.\n a\n flop/Q_N\nFound 1 partially unannotated drivers.\n flop/Q\n  gate/A\n"
    none      "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    garbled   "Found 2 unannotated drivers.\n a\nflop/Q_N\nFound 0 partially unannotated drivers.\n"
    short     "Found 3 unannotated drivers.\n a\n b\nFound 0 partially unannotated drivers.\n"
    one_part  "Found 1 unannotated drivers.\n a\n"
    empty     ""
}
set body "[package_lines]\n"
foreach {name text} $texts {
    append body "catch {::undac::usage::parse_unannotated [list $text] fresh} result\n"
    append body "puts \"parse $name: \$result\"\n"
}
lassign [run_sta parser $body] status output
proc parsed {output name} {
    if {![regexp -line "^parse $name: (.*)\$" $output -> result]} {
        error "no parse case $name in: $output"
    }
    return $result
}
test parser_good     {parsed $output good} {a {flop/Q (load gate/A)} flop/Q_N}
test parser_none     {parsed $output none} {}
test parser_garbled  {string match "Undac 9125:*unexpected line*'flop/Q_N'*" [parsed $output garbled]} 1
test parser_short    {string match "Undac 9125:*unexpected line*'Found 0 partially*" [parsed $output short]} 1
test parser_one_part {string match "Undac 9125:*lacks a section*" [parsed $output one_part]} 1
test parser_empty    {string match "Undac 9125:*lacks a section*" [parsed $output empty]} 1

# ------------------------------------------------------------------
# Corner of the Undac library
# ------------------------------------------------------------------
set slow [::undac::kit::liberty_path slow_1p08V_125C]
set typical_aged "undac_typ_1p20V_25C_aged10y (typ_1p20V_25C: process 1, 1.2 V, 25 C)"
set typical_fresh "undac_typ_1p20V_25C_fresh (typ_1p20V_25C: process 1, 1.2 V, 25 C)"
set slow_kit "sg13g2_stdcell_slow_1p08V_125C (slow_1p08V_125C: process 1, 1.08 V, 125 C)"

# one corner, both orders
test slow_kit_then_typical_fails {
    rejected slow_then_typical [reads [list $slow $aged]]
} -error "*Undac 9126: check_undac_reads found 1 problem:\n  corner default: $typical_aged is read\
          beside $slow_kit; read the Undac library of the kit's corner."
test typical_then_slow_kit_fails {
    rejected typical_then_slow [reads [list $aged $slow]]
} -error "*Undac 9121: check_undac_reads found 3 problems:\n  instance flop (sg13g2_dfrbp_1) is named by\
          undac_typ_1p20V_25C_aged10y, which is read before sg13g2_stdcell_slow_1p08V_125C;*\n  corner\
          default: $typical_aged is read beside $slow_kit; read the Undac library of the kit's corner."

# two corners, the slow kit in either, read first or last
test slow_kit_in_aged_fails {
    rejected slow_in_aged [corner_reads [list $kit fresh $fresh fresh $slow aged $aged aged] {fresh aged}]
} -error "*Undac 9126: check_undac_reads found 1 problem:\n  corner aged: $typical_aged is read beside\
          $slow_kit; read the Undac library of the kit's corner."
test slow_kit_in_aged_read_first_fails {
    rejected slow_in_aged_first [corner_reads [list $slow aged $aged aged $kit fresh $fresh fresh] {fresh aged}]
} -error "*Undac 9126: check_undac_reads found 1 problem:\n  corner aged: $typical_aged is read beside\
          $slow_kit; read the Undac library of the kit's corner."
test slow_kit_in_fresh_fails {
    rejected slow_in_fresh [corner_reads [list $slow fresh $fresh fresh $kit aged $aged aged] {fresh aged}]
} -error "*Undac 9126: check_undac_reads found 1 problem:\n  corner fresh: $typical_fresh is read beside\
          $slow_kit; read the Undac library of the kit's corner."
test slow_kit_in_both_fails {
    rejected slow_in_both [corner_reads [list $slow fresh $slow aged $aged fresh $aged aged] {fresh aged}]
} -error "*Undac 9126: check_undac_reads found 1 problem:\n  corners fresh, aged: $typical_aged is read\
          beside $slow_kit; read the Undac library of the kit's corner."

# Without another kit cell in the design the kit library of a corner is
# not seen. Kit libraries of one corner pass, of two corners fail.
test kit_unseen_one_corner_passes {
    lassign [run_sta unseen_typical [corner_reads [list $kit fresh $fresh fresh $kit aged $aged aged] {} \
                                         usage_latch]] status output
    list $status [regexp -line {^Corner aged: sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_aged10y, the kit library of the corner not seen$} $output]
} {0 1}
test kit_unseen_two_corners_fails {
    rejected unseen_slow [corner_reads [list $kit fresh $fresh fresh $slow aged $aged aged] {} usage_latch]
} -error "*Undac 9126: check_undac_reads found 2 problems:\n  corner fresh: $typical_fresh times its\
          cells, and $slow_kit defines them too. The design has no instance of a kit cell that the check\
          can follow, so it cannot tell which kit library is read into the corner.\n  corner aged:\
          $typical_aged times its cells, and $slow_kit defines them too.*"

# Kit cells whose libraries have equal capacitances do not show the
# kit library of a corner.
set kit_copy [edited $kit kit_copy.lib {sg13g2_stdcell_typ_1p20V_25C sg13g2_copy_typ_1p20V_25C}]
test kit_copies_not_told_apart {
    lassign [run_sta kit_copies [corner_reads [list $kit fresh $fresh fresh $kit_copy aged $aged aged] \
                                     {fresh aged}]] status output
    list $status [regexp -line {^Corner aged: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_aged10y, the kit library of the corner not seen$} $output]
} {0 1}

# operating conditions of the Undac library
set undac_no_default [edited $aged undac_no_default.lib \
                          [list "  default_operating_conditions : undac_typ_1p20V_25C_aged10y;\n" ""]]
test undac_without_conditions_fails {
    rejected undac_no_default [reads [list $kit $undac_no_default]]
} -error "*Undac 9126: check_undac_reads found 1 problem:\n  undac_typ_1p20V_25C_aged10y has no default\
          operating_conditions, so its corner cannot be compared with the kit's."
set undac_garbled [edited $aged undac_garbled.lib {"    voltage : 1.2;" "    voltage : 1.2x;"}]
test undac_garbled_voltage_fails {
    rejected undac_garbled [reads [list $kit $undac_garbled]]
} -error "*Undac 9126: check_undac_reads found 1 problem:\n  the default operating_conditions of\
          undac_typ_1p20V_25C_aged10y (typ_1p20V_25C: process 1, 0 V, 25 C) do not match the corner of its\
          name (1.2 V, 25 C)."
set undac_within [edited $aged undac_within.lib {"    voltage : 1.2;" "    voltage : 1.2009;"}]
test undac_voltage_within_limit_passes {
    lindex [run_sta undac_within [reads [list $kit $undac_within]]] 0
} 0
set undac_past [edited $aged undac_past.lib {"    voltage : 1.2;" "    voltage : 1.2011;"}]
test undac_voltage_past_limit_fails {
    rejected undac_past [reads [list $kit $undac_past]]
} -error "*Undac 9126:*of undac_typ_1p20V_25C_aged10y (typ_1p20V_25C: process 1, 1.2011 V, 25 C) do not\
          match the corner of its name (1.2 V, 25 C)."
set nameless [edited $aged undac_mine.lib {undac_typ_1p20V_25C_aged10y undac_mine_aged10y}]
test undac_name_without_corner_fails {
    rejected undac_nameless [reads [list $kit $nameless]]
} -error "*Undac 9126: check_undac_reads found 1 problem:\n  the name of undac_mine_aged10y holds none of\
          the kit's corners (typ_1p20V_25C, *), so its corner cannot be compared with the kit's."

# operating conditions of the kit's Liberty
set kit_no_default [edited $kit kit_no_default.lib \
                        [list "  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;\n" ""]]
test kit_without_conditions_fails {
    rejected kit_no_default [reads [list $kit_no_default $aged]]
} -error "*Undac 9126: check_undac_reads found 1 problem:\n  corner default: sg13g2_stdcell_typ_1p20V_25C\
          has no default operating_conditions, so the corner of undac_typ_1p20V_25C_aged10y read beside it\
          cannot be compared."
foreach {name from to} {
    temperature "    temperature : 25;" 25.009
    process     "    process : 1;"      1.0009
} {
    set within [edited $kit kit_${name}_within.lib [list $from "[lindex $from 0] : $to;"]]
    test kit_${name}_within_limit_passes {
        lindex [run_sta kit_${name}_within [reads [list $within $aged]]] 0
    } 0
}
set past [edited $kit kit_temperature_past.lib {"    temperature : 25;" "    temperature : 25.011;"}]
test kit_temperature_past_limit_fails {
    rejected kit_temperature_past [reads [list $past $aged]]
} -error "*Undac 9126:*corner default: $typical_aged is read beside sg13g2_stdcell_typ_1p20V_25C\
          (typ_1p20V_25C: process 1, 1.2 V, 25.011 C);*"
set past [edited $kit kit_process_past.lib {"    process : 1;" "    process : 1.0011;"}]
test kit_process_past_limit_fails {
    rejected kit_process_past [reads [list $past $aged]]
} -error "*Undac 9126:*corner default: $typical_aged is read beside sg13g2_stdcell_typ_1p20V_25C\
          (typ_1p20V_25C: process 1.0011, 1.2 V, 25 C);*"

# A second file under the kit's library name is named with its file.
test same_name_named_with_file {
    rejected same_name [reads [list $kit $past $aged]]
} -error "*Undac 9126: check_undac_reads found 1 problem:\n  corner default: $typical_aged is read beside\
          sg13g2_stdcell_typ_1p20V_25C ($past) (typ_1p20V_25C: process 1.0011, 1.2 V, 25 C);*"

# ------------------------------------------------------------------
# Withheld arcs
# ------------------------------------------------------------------
# The RESET_B recovery of sg13g2_dllrq_1 is withheld from the typical
# libraries. Alone, the Undac library leaves the path unconstrained;
# after the kit's Liberty, the kit's table times it.
proc recovery {name reads {options -unconstrained}} {
    variable cases
    set text ""
    foreach path $reads {
        append text "read_liberty {$path}\n"
    }
    append text "read_verilog {$cases/usage_latch.v}\nlink_design usage_latch\nread_sdc {$cases/usage_latch.sdc}\n"
    append text "report_checks -to latch/RESET_B $options -digits 6\n"
    run_sta $name $text
}
set withheld [lmap entry [dict keys [dict get [::undac::cell::get sg13g2_dllrq_1] withheld]] {
    lassign $entry pin related type
    list $related $pin [dict get {recovery_rising recovery removal_rising removal min_pulse_width width
                                  setup_rising setup hold_rising hold} $type]
}]
lassign [recovery undac_alone [list $aged]] alone_status alone
lassign [recovery undac_alone_plain [list $aged] {}] plain_status plain
lassign [recovery kit_then_undac [list $kit $aged]] mixed_status mixed
lassign [recovery kit_alone [list $kit]] kit_status kit_only

test withheld_recovery_listed {
    expr {[list GATE_N RESET_B recovery] in $withheld}
} 1
test undac_alone_unconstrained {
    list $alone_status [string match "*(Path is unconstrained)*" $alone] [string match "*recovery*" $alone]
} {0 1 0}
test undac_alone_plain_no_paths {
    list $plain_status [string trim $plain] [string match "*recovery*" $plain]
} {0 {No paths found.} 0}
test kit_then_undac_unpaired_are_withheld {
    list $mixed_status [unpaired $mixed sg13g2_dllrq_1]
} [list 0 [lsort -unique $withheld]]
test kit_then_undac_kit_recovery {
    regexp -line {^\s+(\S+)\s+\S+\s+library recovery time$} $mixed -> with_undac
    regexp -line {^\s+(\S+)\s+\S+\s+library recovery time$} $kit_only -> with_kit
    list [info exists with_undac] [expr {[info exists with_kit] && $with_undac eq $with_kit}]
} {1 1}

# ------------------------------------------------------------------
# Yosys
# ------------------------------------------------------------------
set script [file join $folder yosys.tcl]
set handle [open $script w]
puts $handle [localised recipe-yosys usage_mixed]
close $handle
set mapped [file join $folder mapped.v]
set code [catch {exec yosys -q -c $script 2>@1} yosys_output]
test yosys_exit_zero {list $code [regexp -nocase {error} $yosys_output]} {0 0}
test yosys_cells {
    set handle [open $mapped]
    set netlist [read $handle]
    close $handle
    set cells [lsort [lmap {line cell} [regexp -all -inline -line {^\s*(\S+)\s+\S+\s+\($} $netlist] {set cell}]]
    list $cells [regexp {\$_} $netlist]
} {{sg13g2_dfrbp_1 sg13g2_dllrq_1 sg13g2_nand2_1 sg13g2_xor2_1} 0}

}
