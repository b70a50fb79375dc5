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

test record-no-commands "a record cannot run Tcl commands" -body {
    set path [file join [scratch commands] record.tcl]
    set channel [open $path w]
    puts $channel {cell [exec touch /tmp/drainshift-should-not-exist]}
    close $channel
    list [catch {::drainshift::record::read $path} message] $message
} -match glob -result {1 *invalid command name "exec"*}

cleanupTests
