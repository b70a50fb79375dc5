# Command-line help and option tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set target [file join $root targets shifter.tcl]

# Read each command's block of lines from the usage text
# This reads the text on its own rather than through the front end's lookup,
# so that a fault in that lookup shows here.
proc usage_blocks {} {
    set blocks {}
    set command ""
    foreach line [split $::drainshift::cli::usage \n] {
        if {[regexp {^  (\S+)} $line -> command]} {
            dict set blocks $command [list $line]
        } elseif {$command ne "" && [regexp {^   } $line]} {
            dict lappend blocks $command $line
        }
    }
    return $blocks
}

# List the commands that main dispatches, from its switch on the command
proc dispatched {} {
    set body [info body ::drainshift::cli::main]
    set head "switch -- \$command "
    set start [string first "$head\{" $body]
    if {$start < 0} {
        error "main holds no switch on the command"
    }
    incr start [string length $head]

    # Find the brace that closes the switch's cases
    set end $start
    while {1} {
        set end [string first "\}" $body $end+1]
        if {$end < 0} {
            error "the switch in main never closes"
        }
        if {[info complete [string range $body $start $end]]} {
            break
        }
    }
    set names {}
    foreach {pattern action} [lindex [string range $body $start $end] 0] {
        if {$pattern ni {"" -h --help default}} {
            lappend names $pattern
        }
    }
    return $names
}

set blocks [usage_blocks]
set commands [dict keys $blocks]
puts "  usage text lists [llength $commands] commands: [join $commands]"
puts "  main dispatches [llength [dispatched]]: [join [dispatched]]"

test cli-commands-listed "the usage text lists every command that main dispatches" -body {
    set missing {}
    foreach name [dispatched] {
        if {$name ni $commands} {
            lappend missing $name
        }
    }
    list [expr {[llength $commands] > 0}] [expr {[llength $commands] >= [llength [dispatched]]}] $missing
} -result {1 1 {}}

# Each command's help, after both flags
foreach command $commands {
    set expected [join [concat [list "usage: drainshift"] [dict get $blocks $command]] \n]
    foreach flag {--help -h} {
        test cli-help-$command$flag "$command $flag prints that command's usage and no other's" -body {
            lassign [drainshift $command $flag] code output
            set others [lsearch -all -inline -not -exact [regexp -all -inline -line {^  \S+} $output] "  $command"]
            list $code [expr {$output eq $expected}] $others
        } -result {0 1 {}}
    }
}

test cli-help-after-words "--help after a command's other words gives help" -body {
    lassign [drainshift size $target --help] code output
    list $code [lindex [split $output \n] 1]
} -result [list 0 [lindex [dict get $blocks size] 0]]

test cli-help-among-options "-h between options gives help and runs nothing" -body {
    set folder [file join $root build tests cli-help-among-options]
    file delete -force $folder
    lassign [drainshift netlist $target -out $folder -h] code output
    list $code [lindex [split $output \n] 1] [file exists $folder]
} -result [list 0 [lindex [dict get $blocks netlist] 0] 0]

# Each command still refuses an unknown option
foreach command [lsearch -all -inline -not -exact $commands help] {
    foreach option {--helpme -bogus} {
        test cli-unknown-$command$option "$command refuses $option" -body {
            drainshift $command $target $option x
        } -result [list 1 "drainshift: unknown option $option"]
    }
}

test cli-unknown-command "an unknown command with --help is still refused" -body {
    drainshift tile --help
} -result {1 {drainshift: unknown command tile (try drainshift help)}}

test cli-no-command "no command prints the whole usage and exits 2" -body {
    drainshift
} -result [list 2 $::drainshift::cli::usage]

test cli-whole-usage "help, -h and --help alone print the whole usage" -body {
    lmap word {help -h --help} {
        lassign [drainshift $word] code output
        list $code [expr {$output eq $::drainshift::cli::usage}]
    }
} -result {{0 1} {0 1} {0 1}}

cleanupTests
