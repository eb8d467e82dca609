# ------------------------------------------------------------------
# liberty_read.tcl : timing tables read from Liberty text
# ------------------------------------------------------------------
namespace eval ::liberty_read {

    # Body of the group whose opening brace ends at index OPEN of TEXT.
    proc group_body {text open} {
        set depth 0
        set length [string length $text]
        for {set index $open} {$index < $length} {incr index} {
            switch -- [string index $text $index] {
                "\{" {incr depth}
                "\}" {
                    incr depth -1
                    if {$depth == 0} {
                        return [string range $text [expr {$open + 1}] [expr {$index - 1}]]
                    }
                }
            }
        }
        error "group at $open is not closed"
    }

    # Bodies of every group HEAD (a regexp up to the opening brace).
    proc groups {text head} {
        set bodies {}
        foreach match [regexp -all -inline -indices "$head\\s*\\\{" $text] {
            lappend bodies [group_body $text [lindex $match 1]]
        }
        return $bodies
    }

    proc index_values {text name} {
        if {![regexp "$name\\s*\\(\\s*\"(\[^\"\]*)\"" $text -> list]} {
            return {}
        }
        lmap value [split $list ,] {string trim $value}
    }

    # {index_1 index_2 rows} of the TABLE of the timing group of PIN
    # related to RELATED with TYPE in CELL. The indexes come from the
    # table or from its template.
    proc table {path cell pin related type table} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set cells [groups $text "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)"]
        if {[llength $cells] != 1} {
            error "$path holds [llength $cells] cells $cell"
        }
        set pins [groups [lindex $cells 0] "\\n\\s*pin\\s*\\(\\s*\"?$pin\"?\\s*\\)"]
        set found {}
        foreach pin_body $pins {
            foreach timing [groups $pin_body "timing\\s*\\(\\s*\\)"] {
                if {[regexp "related_pin\\s*:\\s*\"$related\"" $timing]
                    && [regexp "timing_type\\s*:\\s*$type\\s*;" $timing]} {
                    lappend found $timing
                }
            }
        }
        if {[llength $found] != 1} {
            error "$path: $cell $pin has [llength $found] timing groups of $related $type"
        }
        set heads [regexp -all -inline -indices "$table\\s*\\(\\s*(\\w+)\\s*\\)\\s*\\\{" [lindex $found 0]]
        if {[llength $heads] != 2} {
            error "$path: $cell $pin $related $type has no single $table"
        }
        set template [string range [lindex $found 0] {*}[lindex $heads 1]]
        set body [group_body [lindex $found 0] [lindex $heads 0 1]]

        set slews [index_values $body index_1]
        set loads [index_values $body index_2]
        if {![llength $slews]} {
            set templates [groups $text "lu_table_template\\s*\\(\\s*$template\\s*\\)"]
            if {[llength $templates] != 1} {
                error "$path: no template $template"
            }
            set slews [index_values [lindex $templates 0] index_1]
            set loads [index_values [lindex $templates 0] index_2]
        }
        if {![regexp {values\s*\(([^;]*)\)\s*;} $body -> values]} {
            error "$path: $table has no values"
        }
        set rows [lmap {all quoted} [regexp -all -inline {"([^"]*)"} $values] {
            lmap value [split $quoted ,] {string trim $value}
        }]
        return [list $slews $loads $rows]
    }
}
