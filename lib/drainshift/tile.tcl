# Tile of one-bit slices: its bit, its body-bias resistor and its netlist

namespace eval ::drainshift::tile {
    # Shortest RBB that the search tries, in um. The kit's Magic device
    # generator draws res_xhigh_po_0p35 no shorter.
    variable shortest 0.5

    # Length grid of RBB in um, lengths per search run, and most search runs
    variable grid 0.01
    variable points 16
    variable rounds 8

    # RBB is sized where the one-bit cell's is, at tt 85 C
    variable temperature 85

    # Largest share by which the tile's p-well drop through its chosen RBB
    # may differ from the bit's
    variable drop_band 0.05

    # Ports of the bit's subcircuit, and the words that a tile shares with its bit
    variable bit_ports {A Y VDDL VDDH VSS pwell}
    variable shared {kit vddl vddh load vbb loads}
}

# Return a record's bit count, one when it gives none
proc ::drainshift::tile::bits {record} {
    if {[dict exists $record bits]} {
        return [dict get $record bits]
    }
    return 1
}

# Return a tile's ports: inputs, outputs, supplies, bias and ground
proc ::drainshift::tile::ports {count} {
    set inputs {}
    set outputs {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend inputs A$bit
        lappend outputs Y$bit
    }
    return [concat $inputs $outputs {VDDL VDDH VBB VSS}]
}

# Return a tile's SPICE text: the bit without RBB, then the tile
# The bit's devices are the one-bit netlist's lines, so names, sizes,
# areas and perimeters stay those of the one-bit cell. Each bit is its own
# instance, since netgen and the tiler count instances, not multipliers.
proc ::drainshift::tile::spice {record} {
    variable bit_ports
    ::drainshift::netlist::match $record
    set count [bits $record]
    set cell [dict get $record cell]
    set source [file tail [dict get $record source]]
    set lines [list \
        "* $cell: $count one-bit level shifters with [dict get $record loads] loads in one deep n-well" \
        "* Written by drainshift netlist from the sizing record $source. Do not edit." \
        "* ${cell}_bit holds one bit's fingers as the one-bit netlist lists them, without its RBB." \
        "* The bits share one isolated p-well (pwell), fed from VBB through one RBB." \
        "" \
        ".subckt ${cell}_bit [join $bit_ports]" \
        {*}[::drainshift::netlist::transistors $record] \
        ".ends ${cell}_bit" \
        "" \
        ".subckt $cell [join [ports $count]]"]

    # Place each bit on its own input and output
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend lines "Xbit$bit A$bit Y$bit VDDL VDDH VSS pwell ${cell}_bit"
    }
    lappend lines {*}[::drainshift::netlist::chains $record] ".ends $cell" ""
    return [join $lines \n]
}

# Read a tile's target, failing on a record of one bit or without its slice
proc ::drainshift::tile::target {path} {
    set record [::drainshift::record::read $path]
    if {[bits $record] == 1} {
        error "$path has one bit, so it is no tile's target"
    }
    if {![dict exists $record slice]} {
        error "$path names no slice, so it is a sized tile record and not a target; size the target that names the bit"
    }
    return $record
}

# Read the bit's sized record and check it against the tile's target
proc ::drainshift::tile::bit {target path} {
    variable shared
    set record [::drainshift::record::read $path]
    ::drainshift::netlist::match $record
    if {[bits $record] != 1} {
        error "the bit's record $path has [bits $record] bits, not one"
    }
    set slice [dict get $target slice]
    if {[dict get $record cell] ne $slice} {
        error "the bit's record $path is of cell [dict get $record cell], but the tile's slice is $slice"
    }

    # Take the bit unchanged only where the tile's rows ask what the bit's did
    foreach word $shared {
        if {[dict get $record $word] ne [dict get $target $word]} {
            error "the tile's $word [dict get $target $word] differs from its bit's [dict get $record $word] in $path; size the bit for the tile's $word first"
        }
    }
    return $record
}

# Return the p-well devices of every bit on one p-well net
# Each bit holds those of the one-bit body run, with its input low.
proc ::drainshift::tile::wells {bit count} {
    set lines {}
    for {set copy 0} {$copy < $count} {incr copy} {
        lappend lines {*}[::drainshift::sizer::body_devices $bit $copy pwell]
    }
    return $lines
}

# Return the deck of a tile's p-wells held at a level
proc ::drainshift::tile::pwell_deck {bit count level} {
    variable temperature
    set lines [list "* p-well of $count bits held at $level V, tt $temperature C" \
        {*}[::drainshift::sizer::body_supplies $bit $temperature] \
        "Vwell well 0 $level" "Vsense well pwell 0"]
    lappend lines {*}[wells $bit $count] "" ".control" "set num_threads=1" "op" {echo "pwell $&v(pwell) $&i(vsense)"} ".endc" ".end" ""
    return [join $lines \n]
}

# Return the deck of a tile's p-wells fed from VBB through one RBB
proc ::drainshift::tile::feed_deck {bit count kind length} {
    variable temperature
    set lines [list "* p-well of $count bits through one RBB of l $length um, tt $temperature C" \
        {*}[::drainshift::sizer::body_supplies $bit $temperature] \
        "Vsense vbb feed 0" \
        "XRBB feed pwell 0 sky130_fd_pr__$kind l=[::drainshift::netlist::Size $length]"]
    lappend lines {*}[wells $bit $count] "" ".control" "set num_threads=1" "op" {echo "pwell $&v(pwell) $&i(vsense)"} ".endc" ".end" ""
    return [join $lines \n]
}

# Read the p-well's level and current from a tile's p-well run
proc ::drainshift::tile::pwell {folder} {
    set path [file join $folder run.log]
    set found [regexp -all -inline -line {^pwell .*$} [::drainshift::runs::log $folder]]
    if {[llength $found] != 1} {
        error "$path gives [llength $found] p-well lines, not one"
    }
    set line [string trim [lindex $found 0]]
    if {![regexp {^pwell (\S+) (\S+)$} $line -> level current] || ![::drainshift::runs::finite $level] || ![::drainshift::runs::finite $current]} {
        error "$path: '$line' does not hold two numbers"
    }
    return [list [expr {double($level)}] [expr {double($current)}]]
}

# Return the deck that measures RBB at each length with the drop across it
# Each resistor runs from VBB to the bits' p-well level with its body at
# VSS, as RBB sits in the tile.
proc ::drainshift::tile::resistor_deck {kind indices vbb level} {
    variable grid
    variable temperature
    set lines [list "* $kind at [llength $indices] lengths, tt $temperature C" \
        ".lib [::drainshift::characterise::library] tt" ".temp $temperature" \
        "Vvbb vbb 0 $vbb" "Vwell well 0 $level"]
    set echoes {}
    foreach index $indices {
        lappend lines "Vsense$index vbb top$index 0" \
            "Xr$index top$index well 0 sky130_fd_pr__$kind l=[::drainshift::netlist::Size [expr {$index * $grid}]]"
        lappend echoes "echo \"resistor $index \$&i(vsense$index)\""
    }
    lappend lines "" ".control" "set num_threads=1" "op" {*}$echoes ".endc" ".end" ""
    return [join $lines \n]
}

# Read each length's resistance, drop over current, from a resistor run
proc ::drainshift::tile::resistances {folder indices drop} {
    set path [file join $folder run.log]
    set currents {}
    foreach line [split [::drainshift::runs::log $folder] \n] {
        if {[regexp {^resistor (\d+) (\S+)\s*$} $line -> index current]} {
            if {![::drainshift::runs::finite $current]} {
                error "$path: '$line' does not hold a number"
            }
            dict set currents $index $current
        }
    }
    set result {}
    foreach index $indices {
        if {![dict exists $currents $index]} {
            error "$path gives no current for the length of index $index"
        }
        set current [dict get $currents $index]
        if {$current <= 0} {
            error "$path gives a current of $current A for index $index, which is not positive"
        }
        dict set result $index [expr {$drop / $current}]
    }
    return $result
}

# Return up to a count of whole numbers spread evenly from low to high, both included
proc ::drainshift::tile::spread {low high count} {
    set result {}
    for {set step 0} {$step < $count} {incr step} {
        set index [expr {$low + int(round(double($step) * ($high - $low) / ($count - 1)))}]
        if {$index ni $result} {
            lappend result $index
        }
    }
    return $result
}

# Return the neighbouring lengths whose resistances hold the target between them
proc ::drainshift::tile::bracket {resistances target} {
    set indices [lsort -integer [dict keys $resistances]]
    foreach index [lrange $indices 1 end] previous [lrange $indices 0 end-1] {
        if {[dict get $resistances $index] <= [dict get $resistances $previous]} {
            error "the resistance does not rise with length from index $previous to $index"
        }
    }
    set first [lindex $indices 0]
    set last [lindex $indices end]
    if {$target < [dict get $resistances $first] || $target > [dict get $resistances $last]} {
        error [format "%.1f kohm lies outside the %.1f to %.1f kohm that lengths of %s to %s um give" \
            [expr {$target / 1e3}] [expr {[dict get $resistances $first] / 1e3}] \
            [expr {[dict get $resistances $last] / 1e3}] [Length $first] [Length $last]]
    }
    foreach index [lrange $indices 1 end] previous [lrange $indices 0 end-1] {
        if {[dict get $resistances $index] >= $target} {
            return [list $previous $index]
        }
    }
}

# Return the length whose resistance lies nearest the target, the shorter on a tie
proc ::drainshift::tile::nearest {resistances target} {
    set best ""
    foreach index [lsort -integer [dict keys $resistances]] {
        set error [expr {abs([dict get $resistances $index] - $target)}]
        if {$best eq "" || $error < $least} {
            set best $index
            set least $error
        }
    }
    if {$best eq ""} {
        error "no resistance to choose from"
    }
    return $best
}

# Return the nominal VDDL that every corner of a limits file sets
proc ::drainshift::tile::nominal {path} {
    set values {}
    foreach block [::drainshift::sizer::Blocks [::drainshift::sizer::Limits $path] corner] {
        if {![regexp {params\s*=\s*\{[^\}]*\mvddl\s*=\s*([^,\s\}]+)} $block -> value] || ![::drainshift::runs::finite $value]} {
            error "a corner of $path sets no readable vddl in its params"
        }
        lappend values [expr {double($value)}]
    }
    set values [lsort -unique -real $values]
    if {[llength $values] != 1} {
        error "the corners of $path set [llength $values] nominal VDDL values, not one"
    }
    return [lindex $values 0]
}

# Format a grid index as a length in um
proc ::drainshift::tile::Length {index} {
    variable grid
    return [::drainshift::netlist::Size [expr {$index * $grid}]]
}

# Check that the tile's p-well drop lies within the band of the bit's
proc ::drainshift::tile::agree {bit_drop tile_drop} {
    variable drop_band
    set ratio [expr {$tile_drop / $bit_drop}]
    if {abs($ratio - 1.0) > $drop_band} {
        error [format "the tile's p-well drops %.2f mV through its RBB, %+.1f %% from the bit's %.2f mV, past the %.0f %% band" \
            [expr {$tile_drop * 1e3}] [expr {($ratio - 1.0) * 100}] [expr {$bit_drop * 1e3}] [expr {$drop_band * 100}]]
    }
    return $ratio
}

# Find RBB's length on the grid whose resistance at the bits' level lies nearest a target
# Each run measures a spread of lengths across the bracket, and the next
# run measures the spread between the two that hold the target.
proc ::drainshift::tile::search {folder kind vbb level target low high jobs} {
    variable points
    variable rounds
    if {$high <= $low} {
        error "the search for RBB's length needs a bracket, not [Length $low] to [Length $high] um"
    }
    set drop [expr {$vbb - $level}]
    for {set round 1} {$round <= $rounds} {incr round} {
        set indices [spread $low $high $points]
        set run [::drainshift::characterise::Deck [file join $folder resistor_$round] \
            [resistor_deck $kind $indices $vbb $level]]
        ::drainshift::runs::parallel [list $run] $jobs resistor
        set resistances [resistances $run $indices $drop]
        lassign [bracket $resistances $target] low high
        if {$high - $low <= 1} {
            set pair [dict filter $resistances key $low $high]
            set chosen [nearest $pair $target]
            return [dict create index $chosen resistance [dict get $pair $chosen] rounds $round]
        }
    }
    error "the search for RBB's length did not close to one grid step in $rounds runs"
}

# Size a tile's RBB from its bit: the same p-well drop per bit at tt 85 C
proc ::drainshift::tile::size {target bit_path folder jobs} {
    variable grid
    variable shortest
    variable temperature
    set bit [bit $target $bit_path]
    set count [bits $target]
    set vbb [dict get $bit vbb]
    set resistor [dict get $bit resistors RBB]
    set kind [dict get $resistor kind]

    # Find the bit's p-well level through its own RBB
    set run [::drainshift::characterise::Deck [file join $folder bit_body] \
        [::drainshift::sizer::body_deck $bit $temperature]]
    ::drainshift::runs::parallel [list $run] $jobs "bit p-well"
    set segments [dict get $resistor segments]
    lassign [dict get [::drainshift::sizer::body_levels $run] $segments] level bit_current
    set bit_current [expr {abs($bit_current)}]
    set drop [expr {$vbb - $level}]
    if {$drop <= 0 || $bit_current <= 0} {
        error [format "the bit's p-well sits at %.4f V under VBB %s V with %.3g A, so RBB drops nothing to match" \
            $level $vbb $bit_current]
    }

    # Measure the tile's p-wells held at that level
    set run [::drainshift::characterise::Deck [file join $folder pwell] [pwell_deck $bit $count $level]]
    ::drainshift::runs::parallel [list $run] $jobs "tile p-well"
    lassign [pwell $run] held current
    if {$current <= 0} {
        error "the tile's p-well draws [format %.3g $current] A at $level V, which is not a positive current"
    }
    set target_resistance [expr {$drop / $current}]

    # Search the lengths from the shortest drawn to the bit's whole RBB
    set low [expr {int(round($shortest / $grid))}]
    set high [expr {int(round([dict get $resistor l] * $segments / $grid))}]
    set found [search $folder $kind $vbb $level $target_resistance $low $high $jobs]
    set length [expr {[dict get $found index] * $grid}]

    # Feed the tile's p-wells through the chosen RBB
    set run [::drainshift::characterise::Deck [file join $folder feed] [feed_deck $bit $count $kind $length]]
    ::drainshift::runs::parallel [list $run] $jobs "tile feed"
    lassign [pwell $run] tile_level tile_current
    set ratio [agree $drop [expr {$vbb - $tile_level}]]

    # Give the tile its bit count, cell and RBB
    set record $bit
    dict set record cell [dict get $target cell]
    dict set record bits $count
    dict set record resistors RBB [dict create kind $kind l $length segments 1]
    return [dict create record $record bit $bit bit_path $bit_path count $count vbb $vbb \
        level $level drop $drop bit_current $bit_current bit_resistance [expr {$drop / $bit_current}] \
        current $current target $target_resistance search $found length $length \
        tile_level $tile_level tile_current [expr {abs($tile_current)}] ratio $ratio]
}

# Return a sized tile's record text: the bit's text with the tile's words
proc ::drainshift::tile::text {sizing target} {
    set record [dict get $sizing record]
    set lines {}
    foreach line [split [::drainshift::sizer::text $record $target] \n] {
        lappend lines $line
        if {[string match "# Written by drainshift size*" $line]} {
            lappend lines "# Its bit is the sized record [dict get $sizing bit_path], copied but for RBB."
        }
        if {[string match "kit *" $line]} {
            lappend lines "bits [dict get $record bits]"
        }
    }
    return [join $lines \n]
}

# Return the tile's sizing report
proc ::drainshift::tile::lines {sizing target nominals} {
    variable temperature
    variable drop_band
    set record [dict get $sizing record]
    set bit [dict get $sizing bit]
    set cell [dict get $record cell]
    set slice [dict get $bit cell]
    set count [dict get $sizing count]
    set search [dict get $sizing search]
    set bit_rbb [dict get $bit resistors RBB]
    set kind [dict get $bit_rbb kind]
    set segments [dict get $bit_rbb segments]
    set lines [list "# Sizing of the $cell tile" "" \
        "Written by drainshift size from the target [file tail $target]. Do not edit; run make to renew it." \
        "The figures come from the ngspice runs of the same make at tt, $temperature C, in build/$cell/size. bit_body holds the bit's p-well through its own RBB, pwell the tile's p-well held at the bit's level, resistor_1 to resistor_[dict get $search rounds] the search for RBB's length, and feed the tile's p-well through the chosen RBB." "" \
        "## Bit" "" \
        [format "The tile is %d bits of the sized one-bit cell %s, read from %s. Its rows hold the bit's ranges (VDDL %s to %s V, VDDH %s to %s V, %s fF on each output, VBB %s V), so the bit's sizing would come out the same, and every device of the bit is copied unchanged. No second sizing runs." \
            $count $slice [dict get $sizing bit_path] {*}[dict get $bit vddl] {*}[dict get $bit vddh] \
            [::drainshift::netlist::Size [expr {[dict get $bit load] * 1e15}]] [dict get $bit vbb]] "" \
        "## Body-bias resistor" "" \
        [format "The %d bits share one p-well behind one RBB, so their junctions' current all runs through it. RBB is sized at tt %s C, as the bit's is, for the drop that each bit sees in the one-bit cell. Through its own RBB the bit's p-well sits at %.4f V, %.2f mV below VBB, and draws %.2f nA. Held at that level, the %d bits' p-well draws %.2f nA, so RBB must be %.2f mV / %.2f nA = %.2f kohm." \
            $count $temperature [dict get $sizing level] [expr {[dict get $sizing drop] * 1e3}] \
            [expr {[dict get $sizing bit_current] * 1e9}] $count [expr {[dict get $sizing current] * 1e9}] \
            [expr {[dict get $sizing drop] * 1e3}] [expr {[dict get $sizing current] * 1e9}] \
            [expr {[dict get $sizing target] / 1e3}]] "" \
        [format "The search measures %s at tt %s C with that drop across it and its body at VSS. Each run spreads lengths over the bracket, and after %d runs the bracket closed to one 0.01 um step. The length of %s um, whose resistance is nearer, gives %.2f kohm. Fed through it, the tile's p-well settles at %.4f V and draws %.2f nA, a drop of %.2f mV, %+.1f %% from the bit's. The sizer fails when that differs by more than %.0f %%." \
            $kind $temperature [dict get $search rounds] [::drainshift::netlist::Size [dict get $sizing length]] \
            [expr {[dict get $search resistance] / 1e3}] [dict get $sizing tile_level] \
            [expr {[dict get $sizing tile_current] * 1e9}] \
            [expr {([dict get $sizing vbb] - [dict get $sizing tile_level]) * 1e3}] \
            [expr {([dict get $sizing ratio] - 1.0) * 100}] [expr {$drop_band * 100}]] "" \
        "| quantity at tt $temperature C | one-bit cell | tile |" \
        "| --- | --- | --- |" \
        [format "| p-well devices' current at the bit's level (nA) | %.2f | %.2f |" \
            [expr {[dict get $sizing bit_current] * 1e9}] [expr {[dict get $sizing current] * 1e9}]] \
        [format "| p-well level through RBB (V) | %.4f | %.4f |" [dict get $sizing level] [dict get $sizing tile_level]] \
        [format "| drop across RBB (mV) | %.2f | %.2f |" [expr {[dict get $sizing drop] * 1e3}] \
            [expr {([dict get $sizing vbb] - [dict get $sizing tile_level]) * 1e3}]] \
        [format "| RBB | %d segment%s of l %s um | 1 segment of l %s um |" $segments [expr {$segments == 1 ? "" : "s"}] \
            [::drainshift::netlist::Size [dict get $bit_rbb l]] [::drainshift::netlist::Size [dict get $sizing length]]] \
        [format "| resistance, drop over current (kohm) | %.2f | %.2f |" \
            [expr {[dict get $sizing bit_resistance] / 1e3}] [expr {[dict get $search resistance] / 1e3}]] \
        "" \
        [format "The bit's RBB is %.2f times the tile's." [expr {[dict get $sizing bit_resistance] / [dict get $search resistance]}]] "" \
        "## What differs from the one-bit cell" "" \
        "| item | $slice | $cell | why |" \
        "| --- | --- | --- | --- |" \
        "| bits | 1 | $count | the second chip's tile |" \
        [format "| nominal VDDL | %s V | %s V | the corners of each cell's limits set it; the ranges are the same |" {*}$nominals] \
        [format "| ports | %s and %s | A0 to A%d, Y0 to Y%d, VDDL, VDDH, VBB and VSS | one input and one output per bit |" \
            [join [lrange $::drainshift::netlist::ports 0 end-1] {, }] [lindex $::drainshift::netlist::ports end] \
            [expr {$count - 1}] [expr {$count - 1}]] \
        "| deep n-well and p-tap ring | one per bit | one for the tile | the bits share one p-well |" \
        [format "| RBB | l %s um, %d segment%s | l %s um, 1 segment | %d bits' junctions leak through one resistor at the bit's drop |" \
            [::drainshift::netlist::Size [dict get $bit_rbb l]] $segments [expr {$segments == 1 ? "" : "s"}] \
            [::drainshift::netlist::Size [dict get $sizing length]] $count] \
        "| devices | as sized | the bit's, unchanged | the rows hold the same ranges |"]
    return $lines
}

# Size a tile from the command line and write its record and report
proc ::drainshift::tile::command {path options} {
    set target [target $path]
    foreach option {-tables -pelgrom} {
        if {[dict exists $options $option]} {
            error "a tile's sizing reads no device tables, so it takes no $option"
        }
    }
    set cell [dict get $target cell]
    set bit_path [::drainshift::cli::Option $options -bit [file join build [dict get $target slice] record.tcl]]
    set limits [lmap name [list [dict get $target slice] $cell] {
        file join $::drainshift::cli::root signoff $name.limits.toml
    }]
    set nominals [lmap file $limits {::drainshift::netlist::Size [nominal $file]}]
    set sizing [size $target $bit_path [file join build $cell size] [::drainshift::cli::Option $options -jobs 2]]
    set report [lines $sizing $path $nominals]
    puts [join $report \n]

    # Write the record, and the report when asked
    set out [::drainshift::cli::Option $options -out [file join build $cell record.tcl]]
    file mkdir [file dirname $out]
    ::drainshift::characterise::Publish $out [list [string trimright [text $sizing $path]]]
    puts "wrote $out"
    if {[dict exists $options -report]} {
        puts "wrote [::drainshift::characterise::Publish [dict get $options -report] $report]"
    }
}
