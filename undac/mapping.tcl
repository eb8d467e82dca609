# ------------------------------------------------------------------
# mapping.tcl : Yosys mapping of a small design
# ------------------------------------------------------------------
namespace eval ::undac::mapping {}

# Maps DESIGN (top TOP) onto the flip-flops of LIBERTY with Yosys and
# returns the count of each cell in the mapped netlist. Every cell must be
# a library cell: a generic cell left over, a Yosys error or a missing file
# is an error.
proc ::undac::mapping::map {liberty design top folder} {
    foreach path [list $liberty $design] {
        if {![file isfile $path]} {
            error "undac: mapping input $path is missing"
        }
    }
    if {[auto_execok yosys] eq ""} {
        error "undac: yosys is not on PATH"
    }
    file mkdir $folder
    set script [file join $folder map.ys]
    set log [file join $folder map.log]
    set handle [open $script w]
    puts $handle [join [list \
        "read_verilog [file normalize $design]" \
        "synth -top $top -flatten" \
        "dfflibmap -liberty [file normalize $liberty]" \
        "opt_clean" \
        "stat"] \n]
    close $handle
    set failed [catch {exec yosys -s $script > $log 2>@1}]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$failed} {
        set reason "no error line"
        regexp -line {^ERROR:\s*(.*)$} $text -> reason
        error "undac: yosys failed on $liberty: $reason (log $log)"
    }

    set start [string last "=== $top ===" $text]
    if {$start < 0} {
        error "undac: yosys printed no statistics for $top (log $log)"
    }
    set counts [dict create]
    set total ""
    foreach line [split [string range $text $start end] \n] {
        if {[regexp {^\s+(\d+)\s+cells$} $line -> number]} {
            set total $number
        } elseif {$total ne "" && [regexp {^\s+(\d+)\s+(\S+)$} $line -> number cell]} {
            dict set counts $cell $number
        } elseif {$total ne "" && [string trim $line] eq ""} {
            break
        }
    }
    if {$total eq ""} {
        error "undac: yosys statistics of $top have no cell count (log $log)"
    }
    set listed [tcl::mathop::+ 0 {*}[dict values $counts]]
    if {$listed != $total} {
        error "undac: yosys listed $listed of $total cells of $top (log $log)"
    }
    dict for {cell number} $counts {
        if {[string match {$*} $cell]} {
            error "undac: $number cells of $top stay unmapped as $cell with $liberty"
        }
    }
    return $counts
}
