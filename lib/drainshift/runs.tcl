# Parallel ngspice runs and batch Magic runs

namespace eval ::drainshift::runs {
    # A run that takes longer than this many seconds is killed and fails
    variable limit 1200
    variable finished {}
}

# Start one run in its folder, with its output in run.log
proc ::drainshift::runs::Start {folder} {
    variable limit
    set script "cd '$folder' && timeout $limit ngspice -b run.sp > run.log 2>&1; echo \$?"
    set channel [open |[list sh -c $script] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::drainshift::runs::Read $channel $folder]
}

# Collect a run's exit status once its pipe closes
proc ::drainshift::runs::Read {channel folder} {
    variable finished
    variable status
    append status($folder) [read $channel]
    if {[eof $channel]} {
        catch {close $channel}
        lappend finished $folder [string trim $status($folder)]
        unset status($folder)
    }
}

# Run ngspice on every folder's run.sp, at most jobs at once
# Each run is one process on one thread, as the decks set. The loop waits
# once per run, so it ends after as many waits as there are folders.
proc ::drainshift::runs::parallel {folders jobs {label run}} {
    variable finished
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not $jobs"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set finished {}
    set queue $folders
    set running 0
    set failed {}
    set total [llength $folders]
    for {set done 0} {$done < $total} {incr done} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue folder]
            Start $folder
            incr running
        }
        set count [expr {[llength $finished] / 2}]
        while {[expr {[llength $finished] / 2}] == $count} {
            vwait ::drainshift::runs::finished
        }
        incr running -1
        lassign [lrange $finished end-1 end] folder code
        puts "$label [expr {$done + 1}] of $total: [file tail $folder] (exit $code)"
        if {$code ne "0"} {
            lappend failed "[file tail $folder] exited $code, see [file join $folder run.log]"
        }
    }
    if {[llength $failed]} {
        error "ngspice failed: [join $failed {; }]"
    }
}

# Tell whether a printed value is a finite number
# ngspice prints nan and inf, which Tcl reads as doubles.
proc ::drainshift::runs::finite {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Read a run's log and fail on any error that ngspice reported
proc ::drainshift::runs::log {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} {
        error "no ngspice log in $folder"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        # Skip a bench's figure line, such as a count of conversion errors
        if {[regexp {^\w+ = \S+\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice reported '[string trim $line]' in $path"
        }
    }
    return $text
}

# Run a Magic Tcl script in batch mode and return its lines that start with a tag
# Magic exits 0 even when it cannot read the script, so the caller judges
# the run by the tagged lines and by the files it expects.
proc ::drainshift::runs::magic {script log tag} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file mkdir [file dirname $log]
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1}]
    set channel [open $log r]
    set lines [lsearch -all -inline [split [read $channel] \n] $tag:*]
    close $channel
    return [list $failed $lines]
}
