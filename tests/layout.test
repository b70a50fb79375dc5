# Layout tiler tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Tile a record into a folder and return the exit code and the output
proc tile {record folder} {
    puts "  tiling [file tail $record]"
    return [drainshift layout $record -out $folder]
}

test layout-default "the default record tiles into a layout" -body {
    set folder [scratch layout-default]
    lassign [tile [file join $root targets shifter.tcl] $folder] code output
    list $code [file exists [file join $folder shifter.mag]]
} -result {0 1}

test layout-leaf-mismatch "a finger wider than its leaf is refused and nothing is written" -body {
    set folder [scratch layout-mismatch]

    # Widen the default target's pull-down fingers past their leaf
    set channel [open [file join $root targets shifter.tcl] r]
    set text [read $channel]
    close $channel
    set count [regsub -line {^(device MN1 nfet_01v8_lvt -w) 1.0 } $text {\1 2.0 } text]
    set record [file join $folder record.tcl]
    set channel [open $record w]
    puts -nonewline $channel $text
    close $channel

    lassign [tile $record $folder] code output
    list $count $code [regexp {MN1 has w = 2.0 um} $output] [glob -nocomplain -directory $folder *.mag]
} -result {1 1 1 {}}

test layout-bypassed "a record with bypassed limiters is refused and nothing is written" -body {
    set folder [scratch layout-bypassed]
    lassign [tile [file join $root targets attempts keyed_probe.tcl] $folder] code output
    list $code [regexp {has bypassed loads, but the tiler draws only limited loads} $output] \
        [llength [split [string trim $output] \n]] [glob -nocomplain -directory $folder *.mag]
} -result {1 1 1 {}}

test layout-bad-record "a bad record never reaches Magic" -body {
    set folder [scratch layout-bad]
    lassign [tile [file join $cases record_vddh_high.tcl] $folder] code output
    list $code $output [glob -nocomplain -directory $folder *]
} -result {1 {drainshift: vddh range 1.62 to 1.981 V lies outside the specification's 1.62 to 1.98 V} {}}

cleanupTests
