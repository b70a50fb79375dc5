# Pin access of a LEF abstract in OpenROAD

namespace eval ::drainshift::pins {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # A run that takes longer than this many seconds is killed and fails
    variable limit 600
}

# Run layout/pin_access.tcl in OpenROAD on one abstract
#
# Return the script's tagged lines and OpenROAD's own error lines.
# OpenROAD's log stays in pins.log in the run folder.
proc ::drainshift::pins::run {lef cell ports folder} {
    variable root
    variable limit
    if {[auto_execok openroad] eq ""} {
        error "openroad is not on the path"
    }
    file mkdir $folder
    set log [file join $folder pins.log]
    set ::env(DRAINSHIFT_LEF) [file normalize $lef]
    set ::env(DRAINSHIFT_CELL) $cell
    set ::env(DRAINSHIFT_PORTS) $ports
    set ::env(DRAINSHIFT_PINS_OUT) [file normalize $folder]
    set script [file join $root layout pin_access.tcl]
    set code [catch {exec timeout $limit openroad -exit -no_init -threads 1 $script < /dev/null > $log 2>@1}]
    set channel [open $log r]
    set text [split [read $channel] \n]
    close $channel
    set lines [lsearch -all -inline $text {pins: *}]
    if {$code && ![llength $lines]} {
        error "OpenROAD failed before it tested a pin (its output is in $log)"
    }
    return [list $lines [lsearch -all -inline $text {\[ERROR *}]]
}

# Judge a run's tagged lines against the cell's ports
#
# Every port needs a line that names it, a passing run a line that says
# the signals were routed, and the run a last line of pass or fail. Return a dict of passed, the lines of each port and the
# failures. A line that the run does not write, an error line, a port
# without a line or a missing verdict is an error.
proc ::drainshift::pins::judge {lines ports} {
    set verdict ""
    set routed 0
    set failures {}
    set found {}
    foreach line $lines {
        if {$verdict ne ""} {
            error "the run printed '$line' after its verdict"
        }
        if {[regexp {^pins: (pass|fail)$} $line -> verdict]} {
            continue
        }
        if {[regexp {^pins: error (.*)$} $line -> message]} {
            error "the pin test stopped: $message"
        }
        if {[regexp {^pins: (access|grid|no access|unconnected) u0/(\S+): (.+)$} $line -> kind port text]} {
            if {$port ni $ports} {
                error "the run names u0/$port, which is not a port ([join $ports])"
            }
            dict lappend found $port $line
            if {$kind in {{no access} unconnected}} {
                lappend failures "$port: $text"
            }
            continue
        }
        if {[regexp {^pins: (no access|unconnected|no route): (.+)$} $line -> kind text]} {
            lappend failures $text
            continue
        }
        if {[regexp {^pins: routed: .+$} $line]} {
            set routed 1
            continue
        }
        error "the run printed a line that cannot be read: '$line'"
    }
    if {$verdict eq ""} {
        error "the run ended without a verdict"
    }
    foreach port $ports {
        if {![dict exists $found $port]} {
            error "the run printed no line for the port $port"
        }
    }
    set passed [expr {$verdict eq "pass"}]
    if {$passed && !$routed} {
        error "the run says pass, but does not say that the signals were routed"
    }
    if {$passed && [llength $failures]} {
        error "the run says pass, but reports [join $failures {; }]"
    }
    if {!$passed && ![llength $failures]} {
        error "the run says fail, but reports no failure"
    }
    return [dict create passed $passed ports $found failures $failures]
}
