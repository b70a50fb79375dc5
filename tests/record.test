# Sizing record tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Each bad record and the words its message must hold
set refused {
    record_vbb_above.tcl      {vbb 0.401 V lies outside 0.0 to 0.4 V}
    record_vbb_below.tcl      {vbb -0.001 V lies outside}
    record_vddl_low.tcl       {vddl range 0.449 to 0.6 V lies outside the specification's 0.45 to 0.6 V}
    record_vddl_high.tcl      {vddl range 0.45 to 0.601 V lies outside}
    record_vddl_reversed.tcl  {vddl range 0.6 to 0.45 is reversed}
    record_vddh_low.tcl       {vddh range 1.619 to 1.98 V lies outside the specification's 1.62 to 1.98 V}
    record_vddh_high.tcl      {vddh range 1.62 to 1.981 V lies outside}
    record_load_zero.tcl      {load 0.0 F is not positive}
    record_load_suffix.tcl    {load is not a number: 20f}
    record_kit_nokit.tcl      {kit nokit is not supported}
    record_unknown_word.tcl   {line 8: invalid command name "width"}
    record_fingers_zero.tcl   {device MN1 -fingers is not a positive whole number: 0}
    record_device_option.tcl  {device MN1 has an unknown option -m}
    record_garbled.tcl        {missing close-brace}
    record_loads_unknown.tcl  {loads keyed is not a load structure (known: limited, bypassed)}
    record_loads_twice.tcl    {line 9: loads is given twice}
    record_series_zero.tcl    {device MP3 -series is not a positive whole number: 0}
}

foreach {case words} $refused {
    test record-refuses-$case "the reader refuses $case" -body {
        list [catch {::drainshift::record::read [file join $cases $case]} message] \
            [string match *[string map {[ \\[ ] \\]} $words]* $message] $message
    } -match glob -result {1 1 *}
}

test record-missing "a missing record is refused" -body {
    catch {::drainshift::record::read [file join $cases no_such_record.tcl]} message
    set message
} -result "record [file join $cases no_such_record.tcl] does not exist"

test record-limits-accepted "a record at every limit is read" -body {
    set record [::drainshift::record::read [file join $cases record_limits.tcl]]
    list [dict get $record vbb] [dict get $record vddl] [dict get $record vddh] [dict get $record kit]
} -result {0.4 {0.45 0.6} {1.62 1.98} sky130}

test record-default "the default target reads with all its devices" -body {
    set record [::drainshift::record::read [file join $root targets shifter.tcl]]
    list [dict get $record loads] [lsort [dict keys [dict get $record devices]]] \
        [dict get $record devices MP3 series] [dict get $record devices MN1 series] \
        [dict get $record resistors RBB segments]
} -result {limited {MI1 MI2 MN1 MN2 MO1 MO2 MP1 MP2 MP3 MP4} 2 1 8}

test record-loads-default "a record that names no load structure reads as plain limiters" -body {
    dict get [::drainshift::record::read [file join $cases record_limits.tcl]] loads
} -result limited

# Bit counts: each refusal names the line
set bits_refused {
    tile_bits_above.tcl         {line 4: bits 9 lies outside 1 to 8}
    tile_bits_zero.tcl          {line 4: bits 0 lies outside 1 to 8}
    tile_bits_word.tcl          {line 4: bits is not a whole number: eight}
    tile_bits_fraction.tcl      {line 4: bits is not a whole number: 8.5}
    tile_bits_empty.tcl         {line 4: bits takes 1 value, not 0}
    tile_bits_twice.tcl         {line 5: bits is given twice}
    tile_record_bits_above.tcl  {line 4: bits 9 lies outside 1 to 8}
}

foreach {case words} $bits_refused {
    test record-bits-refuses-$case "the reader refuses $case, naming the line" -body {
        list [catch {::drainshift::record::read [file join $cases $case]} message] \
            [string match "record [file join $cases $case], $words" $message] $message
    } -match glob -result {1 1 *}
}

test record-bits-default "a record without bits has one bit, and the tile's target eight" -body {
    list [dict get [::drainshift::record::read [file join $root targets shifter.tcl]] bits] \
        [dict get [::drainshift::record::read [file join $root targets shifter8.tcl]] bits] \
        [dict get [::drainshift::record::read [file join $root targets shifter8.tcl]] slice]
} -result {1 8 shifter}

test record-bits-limits "bits 1 and bits 8, the ends of the range, are read" -body {
    set results {}
    foreach count {1 8} {
        set path [file join [scratch bits-$count] record.tcl]
        set channel [open $path w]
        puts $channel "cell shifter8\nkit sky130\nbits $count\nvddl 0.45 0.6\nvddh 1.62 1.98\nload 20e-15\nvbb 0.4"
        close $channel
        lappend results [dict get [::drainshift::record::read $path] bits]
    }
    set results
} -result {1 8}

test record-slice-one-bit "a slice on a record of one bit is refused" -body {
    ::drainshift::record::read [file join $cases tile_slice_one_bit.tcl]
} -returnCodes error -result {slice names the bit of a tile, but the record has one bit}

test record-slice-devices "a tile's target that gives a device is refused" -body {
    ::drainshift::record::read [file join $cases tile_slice_devices.tcl]
} -returnCodes error -result {a tile's target takes its devices from its slice shifter and gives none}

# Neither command leaves a file behind on a bad bit count
test record-bits-commands-write-nothing "drainshift size and netlist refuse each bad bit count and write nothing" -body {
    set results {}
    foreach {case words} $bits_refused {
        set folder [scratch bits-commands-$case]
        lassign [drainshift size [file join $cases $case] -bit [file join $root build shifter record.tcl] \
            -out [file join $folder record.tcl] -report [file join $folder report.md] -jobs 1] size output
        set named [string match "*$words*" $output]
        lassign [drainshift netlist [file join $cases $case] -out $folder] netlist output
        lappend results [list $case $size $named $netlist [string match "*$words*" $output] \
            [llength [glob -nocomplain -directory $folder *]]]
    }
    join $results \n
} -result [join [lmap {case words} $bits_refused {list $case 1 1 1 1 0}] \n]

test record-no-commands "a record cannot run Tcl commands" -body {
    set path [file join [scratch commands] record.tcl]
    set channel [open $path w]
    puts $channel {cell [exec touch /tmp/drainshift-should-not-exist]}
    close $channel
    list [catch {::drainshift::record::read $path} message] $message
} -match glob -result {1 *invalid command name "exec"*}

cleanupTests
