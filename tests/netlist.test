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

test netlist-command-unknown-option "an unknown option is refused" -body {
    drainshift netlist $default -outdir x
} -result {1 {drainshift: unknown option -outdir}}

test netlist-command-unknown "an unknown command is refused" -body {
    drainshift tile $default
} -result {1 {drainshift: unknown command tile (try drainshift help)}}

cleanupTests
