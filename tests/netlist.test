# Netlist writer tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set default [file join $root targets shifter.tcl]

# Count instances per kit device in a SPICE text
proc instances {text} {
    set counts {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s.*\s(sky130_fd_pr__\S+)\s} $line -> model]} {
            dict incr counts [string range $model 14 end]
        }
    }
    return $counts
}

test netlist-counts "the netlist holds exactly the kinds and counts of the record (DR4)" -body {
    set record [::drainshift::record::read $default]
    set expected {}
    dict for {name device} [dict get $record devices] {
        dict incr expected [dict get $device kind] [expr {[dict get $device fingers] * [dict get $device series]}]
    }
    dict for {name resistor} [dict get $record resistors] {
        dict incr expected [dict get $resistor kind] [dict get $resistor segments]
    }
    set found [instances [::drainshift::netlist::spice $record]]
    expr {[lsort -stride 2 $found] eq [lsort -stride 2 $expected] ? "equal" : "record $expected netlist $found"}
} -result equal

test netlist-ports "the subcircuit has the cell's ports in order" -body {
    set text [::drainshift::netlist::spice [::drainshift::record::read $default]]
    regexp -line {^\.subckt (.*)$} $text -> header
    set header
} -result {shifter A Y VDDL VDDH VBB VSS}

test netlist-no-multiplier "no instance carries m=" -body {
    set text [::drainshift::netlist::spice [::drainshift::record::read $default]]
    regexp -line -nocase {\sm=} $text
} -result 0

test netlist-pulldown-body "the pull-downs and MI2 sit in the p-well, MO2 in the substrate" -body {
    set text [::drainshift::netlist::spice [::drainshift::record::read $default]]
    set bodies {}
    foreach name {MN1_1 MN2_4 MI2_1 MO2_1} {
        regexp -line "^X$name \\S+ \\S+ \\S+ (\\S+) " $text -> body
        lappend bodies $body
    }
    set bodies
} -result {pwell pwell pwell VSS}

test netlist-resistor-chain "RBB runs from VBB to the p-well through every segment" -body {
    set text [::drainshift::netlist::spice [::drainshift::record::read $default]]
    set ends {}
    foreach line [split $text \n] {
        if {[regexp {^XRBB_(\d+) (\S+) (\S+) VSS } $line -> segment from to]} {
            lappend ends $from $to
        }
    }
    list [lindex $ends 0] [lindex $ends end] [expr {[llength $ends] / 2}]
} -result {VBB pwell 8}

test netlist-series "each limiter finger is a stack of its stages from its drain to VDDH" -body {
    set text [::drainshift::netlist::spice [::drainshift::record::read $default]]
    set stages {}
    foreach line [split $text \n] {
        if {[regexp {^XMP3_1_(\d+) (\S+) VSS (\S+) VDDH } $line -> stage drain source]} {
            lappend stages $stage $drain $source
        }
    }
    set stages
} -result {1 left_source mp3_1_1 2 mp3_1_1 VDDH}

# DR16: the drawn junctions
# A row of mirrored fingers shares every inner column, so an end finger has
# one whole column and one half, and an inner finger two halves.
test netlist-geometry-row "row ends get a whole column and shared columns half, in both orders of the first column" -body {
    set device [dict create w 1.0 fingers 3 series 1]
    list [::drainshift::netlist::geometry $device source] [::drainshift::netlist::geometry $device drain]
} -result [list \
    {{0.14 1.28 0.28 2.56} {0.14 1.28 0.14 1.28} {0.28 2.56 0.14 1.28}} \
    {{0.28 2.56 0.14 1.28} {0.14 1.28 0.14 1.28} {0.14 1.28 0.28 2.56}}]

test netlist-geometry-stack "the fingers and stages of a limiter share no column" -body {
    lmap sides [::drainshift::netlist::geometry [dict create w 0.42 fingers 2 series 2] drain 1] {
        lmap value $sides {::drainshift::netlist::Size $value}
    }
} -result {{0.1176 1.4 0.1176 1.4} {0.1176 1.4 0.1176 1.4}}

test netlist-series-refused "only the limiters may be stacks" -body {
    ::drainshift::netlist::spice [::drainshift::record::read [file join $cases record_series_pulldown.tcl]]
} -returnCodes error -result {device MN1 cannot be drawn as a series stack; only MP3 and MP4 can}

test netlist-bypassed "a bypassed record lists the bypasses and keying inverters of the load study" -body {
    set text [::drainshift::netlist::spice [::drainshift::record::read [file join $root targets attempts keyed_probe.tcl]]]
    set found {}
    foreach name {MB1_1 MB2_1 MY1_1 MY2_1 MD1_1 MD2_1} {
        regexp -line "^X$name (\\S+ \\S+ \\S+) " $text -> terminals
        lappend found $terminals
    }
    join $found \n
} -result [join {
    {left_source yb VDDH}
    {right_source yd VDDH}
    {yb Y VDDH}
    {yb Y VSS}
    {yd yb VDDH}
    {yd yb VSS}
} \n]

test netlist-operating-point "the operating point carries the record's body bias" -body {
    ::drainshift::netlist::operating_point [::drainshift::record::read $default]
} -match glob -result "*\n.param vbb = 0.4\n"

test netlist-command-writes "the command writes both files" -body {
    set folder [scratch netlist-good]
    lassign [drainshift netlist $default -out $folder] code output
    list $code [lsort [glob -tails -directory $folder *]]
} -result {0 {operating_point.spice shifter.spice}}

test netlist-command-refuses "a bad record exits non-zero and writes nothing" -body {
    set results {}
    foreach case {record_vbb_above.tcl record_garbled.tcl record_wrong_kind.tcl record_limits.tcl no_such_record.tcl} {
        set folder [scratch netlist-$case]
        lassign [drainshift netlist [file join $cases $case] -out $folder] code output
        lappend results [list $case $code [llength [glob -nocomplain -directory $folder *]]]
    }
    join $results \n
} -result [join {
    {record_vbb_above.tcl 1 0}
    {record_garbled.tcl 1 0}
    {record_wrong_kind.tcl 1 0}
    {record_limits.tcl 1 0}
    {no_such_record.tcl 1 0}
} \n]

test netlist-command-messages "refusals say why" -body {
    set messages {}
    foreach case {record_wrong_kind.tcl record_limits.tcl} {
        lappend messages [lindex [drainshift netlist [file join $cases $case] -out [scratch messages]] 1]
    }
    join $messages \n
} -result "drainshift: device MN1 must be nfet_01v8_lvt, not nfet_01v8\ndrainshift: record lacks device MI1"

# The eight-bit tile
# The tile's record is the default target with the tile's words, so these
# tests need no build.
proc tile_record {} {
    global default
    set record [::drainshift::record::read $default]
    dict set record cell shifter8
    dict set record bits 8
    dict set record resistors RBB [dict create kind res_xhigh_po_0p35 l 2.21 segments 1]
    return $record
}

# Return the lines of one subcircuit in a SPICE text
proc subcircuit {text cell} {
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $cell " $line]} {
            set inside 1
            continue
        }
        if {$line eq ".ends $cell"} {
            return $lines
        }
        if {$inside} {
            lappend lines $line
        }
    }
    error "no whole subcircuit $cell in the text"
}

test netlist-tile-ports "the tile's subcircuit has its ports in order, and the bit's its own" -body {
    set text [::drainshift::netlist::spice [tile_record]]
    list [::drainshift::netlist::order $text shifter8] [::drainshift::netlist::order $text shifter8_bit]
} -result {{A0 A1 A2 A3 A4 A5 A6 A7 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 VDDL VDDH VBB VSS} {A Y VDDL VDDH VSS pwell}}

test netlist-tile-bits "the tile holds eight bit instances with distinct A and Y nets on one p-well" -body {
    set inputs {}
    set outputs {}
    set shared {}
    foreach line [subcircuit [::drainshift::netlist::spice [tile_record]] shifter8] {
        if {[regexp {^Xbit(\d+) (\S+) (\S+) (\S+ \S+ \S+ \S+) (\S+)$} $line -> bit a y rest cell]} {
            lappend inputs $a
            lappend outputs $y
            lappend shared "$rest $cell"
        }
    }
    list [llength $inputs] [llength [lsort -unique $inputs]] [llength [lsort -unique $outputs]] \
        [lsort -unique $shared] [expr {[llength [lsort -unique [concat $inputs $outputs]]] == 16}]
} -result {8 8 8 {{VDDL VDDH VSS pwell shifter8_bit}} 1}

test netlist-tile-resistor "the tile holds one RBB of one segment from VBB to the p-well" -body {
    set found {}
    foreach line [subcircuit [::drainshift::netlist::spice [tile_record]] shifter8] {
        if {[string match *sky130_fd_pr__res* $line]} {
            lappend found $line
        }
    }
    set found
} -result {{XRBB_1 VBB pwell VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.21}}

test netlist-tile-pwell "the tile has one p-well net, which every bit and the resistor share" -body {
    set nets {}
    foreach line [subcircuit [::drainshift::netlist::spice [tile_record]] shifter8] {
        if {[regexp {^Xbit\d+ .* (\S+) shifter8_bit$} $line -> net]} {
            lappend nets $net
        }
        if {[regexp {^XRBB_\d+ \S+ (\S+) } $line -> net]} {
            lappend nets $net
        }
    }
    list [llength $nets] [lsort -unique $nets]
} -result {9 pwell}

test netlist-tile-no-multiplier "no instance of the tile carries m=" -body {
    regexp -line -nocase {\sm=} [::drainshift::netlist::spice [tile_record]]
} -result 0

test netlist-tile-bit-devices "the bit's subcircuit holds the one-bit netlist's devices less RBB" -body {
    set one [lsearch -all -inline -not -glob [subcircuit [::drainshift::netlist::spice \
        [::drainshift::record::read $default]] shifter] XRBB_*]
    set bit [subcircuit [::drainshift::netlist::spice [tile_record]] shifter8_bit]
    list [llength $bit] [expr {$bit eq $one}]
} -result {18 1}

test netlist-tile-built "the built tile's bit holds the built one-bit cell's devices less RBB" -body {
    set one [lsearch -all -inline -not -glob [subcircuit [::drainshift::netlist::spice \
        [::drainshift::record::read [file join $root build shifter record.tcl]]] shifter] XRBB_*]
    set bit [subcircuit [::drainshift::netlist::spice \
        [::drainshift::record::read [file join $root build shifter8 record.tcl]]] shifter8_bit]
    expr {[llength $bit] > 0 && $bit eq $one}
} -result 1

test netlist-one-bit-unchanged "a record that gives bits 1 lists the same netlist as one without bits" -body {
    set folder [scratch netlist-bits-one]
    set channel [open $default r]
    set text [read $channel]
    close $channel
    set path [file join $folder shifter.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map {"kit sky130\n" "kit sky130\nbits 1\n"} $text]
    close $channel
    set with [::drainshift::record::read $path]
    list [dict get $with bits] [expr {[::drainshift::netlist::spice $with] eq [::drainshift::netlist::spice [::drainshift::record::read $default]]}]
} -result {1 1}

test netlist-tile-command "the command writes the tile's netlist and operating point" -body {
    set folder [scratch netlist-tile]
    lassign [drainshift netlist [file join $root build shifter8 record.tcl] -out $folder] code output
    list $code [lsort [glob -tails -directory $folder *]]
} -result {0 {operating_point.spice shifter8.spice}}

test netlist-tile-target "the tile's target is refused until it is sized, and nothing is written" -body {
    set folder [scratch netlist-tile-target]
    lassign [drainshift netlist [file join $root targets shifter8.tcl] -out $folder] code output
    list $code $output [llength [glob -nocomplain -directory $folder *]]
} -match glob -result {1 {drainshift: *shifter8.tcl is a tile's target, which takes its devices from its slice; size it first} 0}

test netlist-command-unknown-option "an unknown option is refused" -body {
    drainshift netlist $default -outdir x
} -result {1 {drainshift: unknown option -outdir}}

test netlist-command-unknown "an unknown command is refused" -body {
    drainshift tile $default
} -result {1 {drainshift: unknown command tile (try drainshift help)}}

cleanupTests
