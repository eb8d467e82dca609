# ------------------------------------------------------------------
# test_make.tcl : kit settings checked by make deps
# ------------------------------------------------------------------
namespace eval ::test_make {
    namespace import ::harness::test
    variable kit_root [file dirname [::undac::kit_root]]

    # Runs make deps in the checkout with the make and kit variables of
    # the calling environment removed and SETTINGS set, and returns
    # {exit_status output}. Without tcllib deps would install it, so it
    # is not run then.
    proc deps {settings args} {
        if {[catch {exec dpkg -s tcllib} message]} {
            error "tcllib is not installed, so make deps would install it: $message"
        }
        set names {PDK PDK_ROOT MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES}
        set kept [array get ::env]
        try {
            foreach name $names {
                unset -nocomplain ::env($name)
            }
            foreach {name value} $settings {
                set ::env($name) $value
            }
            set status 0
            if {[catch {exec make --no-print-directory -C $::undac::root deps {*}$args 2>@1} output options]} {
                if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                    error "make deps did not run: $output"
                }
                set status [lindex [dict get $options -errorcode] 2]
                regsub {\s*child process exited abnormally\s*$} $output {} output
            }
        } finally {
            # the whole env array is never unset, which would end its
            # link to the process environment
            foreach name $names {
                unset -nocomplain ::env($name)
                if {[dict exists $kept $name]} {
                    set ::env($name) [dict get $kept $name]
                }
            }
        }
        return [list $status [string trim $output]]
    }
}

namespace eval ::test_make {

# ------------------------------------------------------------------
# PDK
# ------------------------------------------------------------------
test deps_plain {deps [list PDK_ROOT $kit_root]} {0 {}}
test pdk_kit_from_environment {deps [list PDK ihp-sg13g2 PDK_ROOT $kit_root]} {0 {}}
test pdk_replaced_from_environment {
    deps [list PDK nokit PDK_ROOT $kit_root]
} {0 {note: PDK 'nokit' from the environment is replaced by ihp-sg13g2}}
test pdk_empty_in_environment {
    deps [list PDK "" PDK_ROOT $kit_root]
} {0 {note: PDK '' from the environment is replaced by ihp-sg13g2}}
test pdk_kit_on_command_line {deps [list PDK nokit PDK_ROOT $kit_root] PDK=ihp-sg13g2} {0 {}}
test pdk_refused_on_command_line {
    lassign [deps [list PDK_ROOT $kit_root] PDK=nokit] status output
    list $status [string match "*PDK 'nokit' (command line) names a kit other than ihp-sg13g2,\
                                the only kit that Undac reads.  Stop." $output]
} {2 1}
test pdk_refused_over_environment {
    lassign [deps [list PDK ihp-sg13g2 PDK_ROOT $kit_root] PDK=nokit] status output
    list $status [string match "*PDK 'nokit' (command line)*" $output]
} {2 1}
test pdk_empty_on_command_line {
    lassign [deps [list PDK_ROOT $kit_root] PDK=] status output
    list $status [string match "*PDK '' (command line) names a kit other than ihp-sg13g2*" $output]
} {2 1}
test pdk_near_kit_name {
    lassign [deps [list PDK_ROOT $kit_root] PDK=ihp-sg13g2x] status output
    list $status [string match "*PDK 'ihp-sg13g2x' (command line)*" $output]
} {2 1}

# ------------------------------------------------------------------
# PDK_ROOT
# ------------------------------------------------------------------
test root_empty_in_environment {
    lassign [deps {PDK_ROOT ""}] status output
    list $status [string match "*PDK_ROOT is set but empty, set it to the folder that holds ihp-sg13g2\
                                or unset it for /opt/pdk.  Stop." $output]
} {2 1}
test root_blank_in_environment {
    lassign [deps {PDK_ROOT "  "}] status output
    list $status [string match "*PDK_ROOT is set but empty*" $output]
} {2 1}
test root_empty_on_command_line {
    lassign [deps {} PDK_ROOT=] status output
    list $status [string match "*PDK_ROOT is set but empty*" $output]
} {2 1}
test root_without_kit {
    set root [file join $::undac::root build test make nokit]
    file mkdir $root
    lassign [deps [list PDK_ROOT $root]] status output
    list $status [string match "missing kit: $root/ihp-sg13g2*" $output]
} {2 1}
test root_with_space {
    set root [file join $::undac::root build test make "sp ace"]
    file delete -force $root
    file mkdir $root
    file link -symbolic [file join $root ihp-sg13g2] [::undac::kit_root]
    deps [list PDK_ROOT $root]
} {0 {}}
}
