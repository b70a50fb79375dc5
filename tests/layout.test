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

# The eight-bit tile's area per bit, set against the one-bit cell's
proc tile_area {bit_layout folder} {
    global root
    puts "  tiling shifter8 against [file tail $bit_layout]"
    return [drainshift layout [file join $root build shifter8 record.tcl] -out $folder -bit $bit_layout]
}

test layout-tile-area-per-bit "the tiler prints the area per bit against the one-bit cell's own figure" -body {
    set folder [scratch layout-tile-area]
    lassign [tile_area [file join $root build shifter shifter.mag] $folder] code output
    if {![regexp {bits: wrote \S+, 8 bits, \S+ x \S+ um, (\S+) um2, (\S+) um2 per bit} $output -> total per_bit]
        || ![regexp {bits: (\S+) um2 per bit against (\S+) um2 for the one-bit cell shifter.mag, (\S+) of it} $output -> again single share]} {
        error "the tiler printed no area lines: $output"
    }

    # Read the one-bit tiler's own figure for its cell
    set channel [open [file join $root build shifter tile.log] r]
    set log [read $channel]
    close $channel
    if {![regexp {tile: wrote \S+, \S+ x \S+ um, (\S+) um2} $log -> own]} {
        error "build/shifter/tile.log gives no area"
    }
    list $code [expr {abs($total / 8.0 - $per_bit) < 0.1}] [expr {$again == $per_bit}] [expr {$single == $own}] \
        [expr {abs($per_bit / $single - $share) < 0.01}] [expr {$per_bit < $single}]
} -result {0 1 1 1 1 1}

test layout-tile-bit-missing "a missing one-bit layout fails" -body {
    lassign [tile_area [file join $cases no_such_layout.mag] [scratch layout-tile-missing]] code output
    list $code $output
} -match glob -result {1 {drainshift: the one-bit layout * cannot be read}}

test layout-tile-bit-garbled "a one-bit layout that is not a Magic file fails" -body {
    lassign [tile_area [file join $cases tap_ring_garbled.mag] [scratch layout-tile-garbled]] code output
    list $code [regexp {the one-bit layout \S+ is not a Magic file} $output]
} -result {1 1}

test layout-tile-bit-empty "an empty one-bit layout fails" -body {
    lassign [tile_area [file join $cases tap_ring_empty.mag] [scratch layout-tile-empty]] code output
    list $code [regexp {the one-bit layout \S+ draws less than 1 um2} $output]
} -result {1 1}

test layout-bit-on-one-bit "-bit on a one-bit record is refused" -body {
    set folder [scratch layout-bit-one]
    lassign [drainshift layout [file join $root build shifter record.tcl] -out $folder -bit [file join $root build shifter shifter.mag]] code output
    list $code [regexp {has one bit} $output] [glob -nocomplain -directory $folder *.mag]
} -result {1 1 {}}

# Write the tile's sized record with another RBB into a folder
proc tile_record {folder rbb} {
    global root
    set channel [open [file join $root build shifter8 record.tcl] r]
    set text [read $channel]
    close $channel
    if {![regsub -line {^resistor RBB .*$} $text "resistor RBB $rbb" text]} {
        error "the tile's record gives no RBB"
    }
    set path [file join $folder record.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test layout-tile-rbb-segments "a tile's RBB of two segments is refused and nothing is written" -body {
    set folder [scratch layout-tile-segments]
    lassign [tile [tile_record $folder "res_xhigh_po_0p35 -l 2.21 -segments 2"] $folder] code output
    list $code [regexp {RBB has 2 segments, but the tiler draws it as one} $output] [glob -nocomplain -directory $folder *.mag]
} -result {1 1 {}}

test layout-tile-rbb-short "a tile's RBB just shorter than the sizing's least is refused" -body {
    set folder [scratch layout-tile-short]
    lassign [tile [tile_record $folder "res_xhigh_po_0p35 -l 0.49 -segments 1"] $folder] code output
    list $code [regexp {RBB has l = 0.49 um, shorter than the 0.5 um} $output] [glob -nocomplain -directory $folder *.mag]
} -result {1 1 {}}

test layout-tile-rbb-least "a tile's RBB at the sizing's least is drawn" -body {
    set folder [scratch layout-tile-least]
    lassign [tile [tile_record $folder "res_xhigh_po_0p35 -l 0.5 -segments 1"] $folder] code output
    list $code [file exists [file join $folder shifter8.mag]]
} -result {0 1}

cleanupTests
