# Tile sizing tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set target [file join $root targets shifter8.tcl]
set bit_record [file join $root build shifter record.tcl]
set tile_record [file join $root build shifter8 record.tcl]
set runs [file join $root build shifter8 size]

# Write a run log into a scratch folder
proc log_folder {name lines} {
    set folder [scratch $name]
    set channel [open [file join $folder run.log] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# Hand calculation of RBB from the sizing's own runs
# The drop is VBB less the bit's p-well level through its own RBB, and
# the current is that of the eight bits' p-well held at that level. The
# test then measures the record's RBB in a deck of its own.
test tile-hand-calculation "the chosen RBB lies within 5 % of the drop over the eight bits' current" -body {
    set record [::drainshift::record::read $tile_record]
    set vbb [dict get $record vbb]
    set length [dict get $record resistors RBB l]

    # Read the bit's level and the tile's current from the run logs
    set segments [dict get [::drainshift::record::read $bit_record] resistors RBB segments]
    set channel [open [file join $runs bit_body run.log] r]
    regexp -line "^body $segments (\\S+) (\\S+)\$" [read $channel] -> level bit_current
    close $channel
    set channel [open [file join $runs pwell run.log] r]
    regexp -line {^pwell (\S+) (\S+)$} [read $channel] -> held current
    close $channel
    set drop [expr {$vbb - $level}]
    set hand [expr {$drop / $current}]

    # Measure the chosen resistor with the drop across it
    set folder [scratch tile-hand]
    set output [spice $folder [list "* RBB of the tile at tt 85 C" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 85" \
        "Vtop top 0 $vbb" "Vwell well 0 $level" "Vsense top feed 0" \
        "XRBB feed well 0 sky130_fd_pr__res_xhigh_po_0p35 l=$length" \
        ".control" "set num_threads=1" "op" {echo "through $&i(vsense)"} ".endc" ".end"]]
    regexp -line {^through (\S+)} $output -> through
    set measured [expr {$drop / $through}]
    puts [format "  drop %.3f mV, eight bits %.2f nA: hand %.3f kohm; RBB of l %s um: %.3f kohm (%+.2f %%)" \
        [expr {$drop * 1e3}] [expr {$current * 1e9}] [expr {$hand / 1e3}] $length \
        [expr {$measured / 1e3}] [expr {($measured / $hand - 1) * 100}]]
    list [expr {abs($held - $level) < 1e-6}] [expr {abs($measured / $hand - 1) <= 0.05}] \
        [expr {$bit_current > 0 && $current > 7 * $bit_current}]
} -result {1 1 1}

test tile-record "the sized tile is the bit with eight bits, its cell and one RBB segment" -body {
    set tile [::drainshift::record::read $tile_record]
    set bit [::drainshift::record::read $bit_record]
    set length [dict get $tile resistors RBB l]
    list [dict get $tile cell] [dict get $tile bits] [expr {[dict get $tile devices] eq [dict get $bit devices]}] \
        [dict get $tile resistors RBB segments] [expr {abs($length * 100 - round($length * 100)) < 1e-6}] \
        [expr {$length - 0.16 > 0}] [expr {$length < [dict get $bit resistors RBB l]}]
} -result {shifter8 8 1 1 1 1 1}

test tile-record-text "a tile's record text reads back as the tile's record" -body {
    set sizing [dict create record [::drainshift::record::read $tile_record] bit_path $bit_record]
    set path [file join [scratch tile-text] record.tcl]
    set channel [open $path w]
    puts -nonewline $channel [::drainshift::tile::text $sizing $target]
    close $channel
    expr {[dict remove [::drainshift::record::read $path] source] eq [dict remove [dict get $sizing record] source]}
} -result 1

test tile-report "the tile's sizing report says it is generated and gives the bit and RBB" -body {
    set channel [open [file join $root doc tile_sizing.md] r]
    set text [read $channel]
    close $channel
    list [regexp {Written by drainshift size from the target shifter8.tcl. Do not edit} $text] \
        [regexp {read from build/shifter/record.tcl} $text] \
        [regexp {\| RBB \| 1 segment of l [0-9.]+ um \| 1 segment of l [0-9.]+ um \|} $text] \
        [regexp {## What differs from the one-bit cell} $text]
} -result {1 1 1 1}

# The bit's record
test tile-bit-missing "a missing bit's record fails and writes nothing" -body {
    set folder [scratch tile-bit-missing]
    lassign [drainshift size $target -bit [file join $cases no_such_record.tcl] \
        -out [file join $folder record.tcl] -report [file join $folder report.md] -jobs 1] code output
    list $code $output [llength [glob -nocomplain -directory $folder *]]
} -result [list 1 "drainshift: record [file join $cases no_such_record.tcl] does not exist" 0]

test tile-bit-garbled "a garbled bit's record fails and writes nothing" -body {
    set folder [scratch tile-bit-garbled]
    lassign [drainshift size $target -bit [file join $cases record_garbled.tcl] \
        -out [file join $folder record.tcl] -report [file join $folder report.md] -jobs 1] code output
    list $code [string match *missing\ close-brace* $output] [llength [glob -nocomplain -directory $folder *]]
} -result {1 1 0}

test tile-bit-vddl "a bit sized for another VDDL range is refused" -body {
    ::drainshift::tile::bit [::drainshift::record::read $target] [file join $cases tile_bit_vddl.tcl]
} -returnCodes error -match glob -result {the tile's vddl 0.45 0.6 differs from its bit's 0.5 0.6 in *}

test tile-bit-tile "a tile's record is refused as the bit" -body {
    ::drainshift::tile::bit [::drainshift::record::read $target] $tile_record
} -returnCodes error -match glob -result {the bit's record * has 8 bits, not one}

test tile-size-sized-record "a sized tile record is refused as a target" -body {
    ::drainshift::tile::target $tile_record
} -returnCodes error -match glob -result {* names no slice, so it is a sized tile record and not a target*}

test tile-size-options "a tile refuses --grid and the tables, and a one-bit target refuses -bit" -body {
    list [drainshift size $target --grid] [drainshift size $target -tables build/characterise/tables] \
        [drainshift size [file join $root targets shifter.tcl] -bit $bit_record]
} -match glob -result {{1 {drainshift: --grid sweeps a one-bit cell, not a tile}} {1 {drainshift: a tile's sizing reads no device tables, so it takes no -tables}} {1 {drainshift: -bit names the bit of a tile, but * has one bit}}}

# The p-well run's log
test tile-pwell-line "a p-well run's line gives the level and the current" -body {
    ::drainshift::tile::pwell [log_folder tile-pwell-good {"pwell 0.387832 7.55631E-07"}]
} -result {0.387832 7.55631e-7}

test tile-pwell-missing-line "a run log without the p-well line fails" -body {
    ::drainshift::tile::pwell [log_folder tile-pwell-none {"Note: No compatibility mode selected!" "body 1 0.38 9e-08"}]
} -returnCodes error -match glob -result {*run.log gives 0 p-well lines, not one}

test tile-pwell-two-lines "a run log with two p-well lines fails" -body {
    ::drainshift::tile::pwell [log_folder tile-pwell-two {"pwell 0.38 7e-07" "pwell 0.39 7e-07"}]
} -returnCodes error -match glob -result {*run.log gives 2 p-well lines, not one}

test tile-pwell-garbled "a p-well line without two numbers fails" -body {
    ::drainshift::tile::pwell [log_folder tile-pwell-garbled {"pwell 0.38 nan"}]
} -returnCodes error -match glob -result {*'pwell 0.38 nan' does not hold two numbers}

test tile-pwell-no-log "a p-well run without its log fails" -body {
    ::drainshift::tile::pwell [scratch tile-pwell-no-log]
} -returnCodes error -match glob -result {no ngspice log in *}

# Resistances of a search run
test tile-resistances "each length's resistance is the drop over its current" -body {
    ::drainshift::tile::resistances [log_folder tile-resistances {"resistor 50 1e-6" "resistor 60 5e-7"}] {50 60} 0.01
} -result {50 10000.0 60 20000.0}

test tile-resistances-garbled "a current that is not a finite number fails" -body {
    ::drainshift::tile::resistances [log_folder tile-resistances-inf {"resistor 50 inf"}] {50} 0.01
} -returnCodes error -match glob -result {*'resistor 50 inf' does not hold a number}

test tile-resistances-missing "a search run that lacks a length fails" -body {
    ::drainshift::tile::resistances [log_folder tile-resistances-short {"resistor 50 1e-6"}] {50 60} 0.01
} -returnCodes error -match glob -result {*gives no current for the length of index 60}

test tile-resistances-reversed "a current that is not positive fails" -body {
    ::drainshift::tile::resistances [log_folder tile-resistances-sign {"resistor 50 -1e-6"}] {50} 0.01
} -returnCodes error -match glob -result {*current of -1e-6 A for index 50, which is not positive}

# Picking the length
test tile-nearest-orders "the nearest resistance wins with unequal values in both orders" -body {
    list [::drainshift::tile::nearest {220 15900.0 221 16050.0} 16000.0] \
        [::drainshift::tile::nearest {221 16050.0 220 15900.0} 16000.0] \
        [::drainshift::tile::nearest {220 15980.0 221 16300.0} 16000.0] \
        [::drainshift::tile::nearest {221 16300.0 220 15980.0} 16000.0]
} -result {221 221 220 220}

test tile-nearest-tie "a tie takes the shorter length" -body {
    list [::drainshift::tile::nearest {221 16100.0 220 15900.0} 16000.0] \
        [::drainshift::tile::nearest {220 15900.0 221 16100.0} 16000.0]
} -result {220 220}

test tile-nearest-empty "nothing to choose from fails" -body {
    ::drainshift::tile::nearest {} 16000.0
} -returnCodes error -result {no resistance to choose from}

test tile-bracket "the bracket is the neighbouring pair around the target, in either key order" -body {
    list [::drainshift::tile::bracket {50 3000.0 100 7000.0 150 11000.0} 8000.0] \
        [::drainshift::tile::bracket {150 11000.0 50 3000.0 100 7000.0} 8000.0]
} -result {{100 150} {100 150}}

test tile-bracket-ends "a target just past either end of the lengths fails" -body {
    list [catch {::drainshift::tile::bracket {50 3000.0 100 7000.0} 2999.0} below] $below \
        [catch {::drainshift::tile::bracket {50 3000.0 100 7000.0} 7001.0} above] $above \
        [::drainshift::tile::bracket {50 3000.0 100 7000.0} 3000.0] [::drainshift::tile::bracket {50 3000.0 100 7000.0} 7000.0]
} -result {1 {3.0 kohm lies outside the 3.0 to 7.0 kohm that lengths of 0.5 to 1 um give} 1 {7.0 kohm lies outside the 3.0 to 7.0 kohm that lengths of 0.5 to 1 um give} {50 100} {50 100}}

test tile-bracket-falling "a resistance that does not rise with length fails" -body {
    ::drainshift::tile::bracket {50 3000.0 100 2000.0 150 11000.0} 8000.0
} -returnCodes error -result {the resistance does not rise with length from index 50 to 100}

test tile-spread "a spread holds both ends, each length once, and no more than its count" -body {
    list [::drainshift::tile::spread 50 1750 16] [::drainshift::tile::spread 220 222 16]
} -result {{50 163 277 390 503 617 730 843 957 1070 1183 1297 1410 1523 1637 1750} {220 221 222}}

test tile-search-bracket "a search with no room between its ends fails before any run" -body {
    ::drainshift::tile::search [scratch tile-search] res_xhigh_po_0p35 0.4 0.39 16000.0 50 50 1
} -returnCodes error -result {the search for RBB's length needs a bracket, not 0.5 to 0.5 um}

# The tile's drop against the bit's
test tile-agree-band "a drop within 5 % of the bit's passes and one just past fails, on both sides" -body {
    set results {}
    foreach tile {12.59e-3 12.61e-3 11.41e-3 11.39e-3} {
        lappend results [catch {::drainshift::tile::agree 12e-3 $tile}]
    }
    set results
} -result {0 1 0 1}

# The nominal VDDL of the limits
test tile-nominal "the limits' corners give the bit 0.5 V and the tile 0.6 V" -body {
    list [::drainshift::tile::nominal [file join $root signoff shifter.limits.toml]] \
        [::drainshift::tile::nominal [file join $root signoff shifter8.limits.toml]]
} -result {0.5 0.6}

test tile-nominal-bad "a limits file that is missing, lacks a corner's VDDL or sets two or none fails" -body {
    set results {}
    foreach {case words} {
        no_such_limits.toml      {the limits file * does not exist}
        lib_limits_no_vddl.toml  {a corner of * sets no readable vddl in its params}
        limits_two_vddl.toml     {the corners of * set 2 nominal VDDL values, not one}
        limits_no_vddl.toml      {the corners of * set 0 nominal VDDL values, not one}
    } {
        lappend results [list [catch {::drainshift::tile::nominal [file join $cases $case]} message] \
            [string match $words $message]]
    }
    set results
} -result {{1 1} {1 1} {1 1} {1 1}}

cleanupTests
