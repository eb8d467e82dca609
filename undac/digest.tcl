# ------------------------------------------------------------------
# digest.tcl : content digests of the inputs of a run
# ------------------------------------------------------------------
namespace eval ::undac::digest {
    variable ngspice_version ""
}

# tcllib's sha256 hashes about 250 kB a second, and the kit's compiled
# models alone are 2 MB, so coreutils' sha256sum does the work.
proc ::undac::digest::files {paths} {
    set result [dict create]
    if {[llength $paths] == 0} {
        return $result
    }
    foreach path $paths {
        if {![file isfile $path]} {
            error "undac: digest of $path: the file is missing"
        }
    }
    set tool [auto_execok sha256sum]
    if {$tool eq ""} {
        error "undac: sha256sum is not on PATH"
    }
    set lines [split [string trim [exec {*}$tool -- {*}$paths]] \n]
    if {[llength $lines] != [llength $paths]} {
        error "undac: sha256sum gave [llength $lines] lines for [llength $paths] files"
    }
    foreach path $paths line $lines {
        if {![regexp {^\\?([0-9a-f]{64})\s} $line -> hex]} {
            error "undac: sha256sum line '$line' for $path is garbled"
        }
        dict set result $path $hex
    }
    return $result
}

proc ::undac::digest::single {path} {
    return [dict get [files [list $path]] $path]
}

proc ::undac::digest::text {text} {
    set tool [auto_execok sha256sum]
    if {$tool eq ""} {
        error "undac: sha256sum is not on PATH"
    }
    set line [exec {*}$tool << $text]
    if {![regexp {^([0-9a-f]{64})\s} $line -> hex]} {
        error "undac: sha256sum line '$line' is garbled"
    }
    return $hex
}

# Digest of several files as one value, over their names and contents.
proc ::undac::digest::combined {paths} {
    set parts {}
    dict for {path hex} [files [lsort $paths]] {
        lappend parts "[file tail $path] $hex"
    }
    return [text [join $parts \n]]
}

# ------------------------------------------------------------------
# Kit files that a deck reads
# ------------------------------------------------------------------

# The start-up file, the compiled models it loads and the model corner
# file with every file that it includes, followed to the end.
proc ::undac::digest::kit_files {} {
    set root [::undac::kit_root]
    set models [file join $root libs.tech ngspice models]
    set found [list [file join $root libs.tech ngspice .spiceinit]]
    lappend found {*}[lsort [glob -nocomplain -directory [file join $root libs.tech ngspice osdi] *.osdi]]

    set queue [list [file join $models cornerMOSlv.lib]]
    while {[llength $queue]} {
        set queue [lassign $queue path]
        if {$path in $found} {
            continue
        }
        lappend found $path
        foreach line [split [::undac::kit::read_text $path "model"] \n] {
            if {[regexp -nocase {^\s*\.(?:include|inc)\s+['"]?([^'"\s]+)} $line -> name]
                || [regexp -nocase {^\s*\.lib\s+['"]?([^'"\s]+)['"]?\s+\S+} $line -> name]} {
                set next [file join $models $name]
                if {![file isfile $next]} {
                    error "undac: $path includes $name, which is not in $models"
                }
                if {$next ni $found && $next ni $queue} {
                    lappend queue $next
                }
            }
        }
    }
    return $found
}

proc ::undac::digest::ngspice_version {} {
    variable ngspice_version
    if {$ngspice_version eq ""} {
        set text [exec [::undac::spice::executable] -v 2>@1]
        if {![regexp {ngspice-\S+} $text version]} {
            error "undac: ngspice -v printed no version: [string range $text 0 200]"
        }
        set ngspice_version $version
    }
    return $ngspice_version
}
