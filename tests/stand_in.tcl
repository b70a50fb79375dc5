# Benches on ideal stand-in cells: shared set-up of the bench tests

# Stand-in parameters, changed per case
# The late delays and the switch time let the second edge of a kind differ
# from the first. Every bench has its first edges before 700 ns. The tile's
# parameters pick one slow bit and one bit with an output offset, and set
# the p-well's resistor, its capacitance and each input's coupling into it.
set defaults {
    vdd 1.8 vddl 0.5 cload 20f
    rise_delay 10n fall_delay 10n late_rise_delay 10n late_fall_delay 10n
    delay_switch 700n offset 0 offset_start 0 offset_width 1n
    vddl_threshold 0 abort_time 1
    supply_high_resistance 1e9 supply_low_resistance 1e9
    body_high_resistance 1e9 body_low_resistance 1e9
    charge_capacitance 100f supply_resistance 1e15 core_resistance 1e15
    body_resistance 1e15 abar_low_share 0 abar_high_share 0
    settle_resistance 1e15 settle_capacitance 1f
    slow_bit -1 slow_rise_delay 1p slow_fall_delay 1p
    offset_bit -1 bit_offset 0 bit_offset_start 0 bit_offset_width 1n
    well_resistance 1k well_capacitance 1p kick_capacitance 1a
    kick_rise_extra 0 kick_fall_extra 0
}

# Write the operating points once, as the netlist writer makes them
set benchroot [scratch bench_root]
foreach {cell record} [list shifter [file join $root targets shifter.tcl] shifter8 [file join $root build shifter8 record.tcl]] {
    file mkdir [file join $benchroot build $cell]
    lassign [drainshift netlist $record -out [file join $benchroot build $cell]] code output
    if {$code != 0} {
        puts "bench tests: the netlist writer failed on $record: $output"
    }
}

# Run one bench on stand-ins and return its output
# deck is the bench's path under benches/ without .sp, and standins names
# the stand-in files, standin_NAME.sp, that the copy includes after the
# follower. The copy keeps the deck's title line first, adds the
# parameters and the stand-ins, and resolves $ROOT to a folder that holds
# the operating points.
proc bench {case deck standins args} {
    global root cases defaults benchroot
    set parameters [dict merge $defaults $args]
    set folder [scratch bench_$case]

    set channel [open [file join $root benches $deck.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list {$ROOT} $benchroot] $text]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]

    set header {}
    dict for {name value} $parameters {
        lappend header ".param $name = $value"
    }
    lappend header ".include [file join $cases standin_follower.sp]"
    foreach standin $standins {
        lappend header ".include [file join $cases standin_$standin.sp]"
    }

    set channel [open [file join $folder run.sp] w]
    puts $channel $title
    puts $channel [join $header \n]
    puts $channel $body
    close $channel

    puts "  $case: ngspice on benches/$deck.sp with [join [lmap standin $standins {string cat standin_ $standin .sp}] {, }]"
    set output [spice $folder]

    # Report what the deck printed
    foreach line [split $output \n] {
        if {[regexp {^\s*[a-z_]+ = \S+\s*$} $line] || [regexp {^(delay|convert|static|energy|vmin|ramp): } $line]} {
            puts "    [string trim $line]"
        }
    }
    return $output
}

# Read the figures that a bench printed
# A line that looks like a figure but does not hold a number is an error.
proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z_]+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unreadable figure: $line"
            }
            dict set found $name $value
        }
    }
    return $found
}

# Compare a figure with its expected value
proc near {found name expected tolerance} {
    if {![dict exists $found $name]} {
        return "$name missing"
    }
    set value [dict get $found $name]
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        return "$name = $value, expected $expected"
    }
    return ok
}

# Report which of the names a bench printed
proc printed {found names} {
    set present {}
    foreach name $names {
        if {[dict exists $found $name]} {
            lappend present $name
        }
    }
    return $present
}
