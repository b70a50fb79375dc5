# Datasheet from the sizing record and a sign-off run's figures

namespace eval ::drainshift::datasheet {
    # Columns of the sign-off's spec/values.csv
    variable header {row where value unit netlist}

    # Corner of the sign-off's static bench, the only one at which the
    # specification holds static current
    variable static_corner tt

    # Ports: direction, domain and function
    variable ports {
        A    {input  VDDL "data in, from VSS to VDDL"}
        Y    {output VDDH "data out, equal to A, from VSS to VDDH"}
        VDDL {supply ""   "core supply"}
        VDDH {supply ""   "I/O supply, which also ties the deep n-well"}
        VBB  {bias   ""   "forward bias of the isolated p-well, fed through RBB"}
        VSS  {ground ""   "ground and substrate"}
    }

    # Ports of a tile, A and Y once for each bit
    variable tile_ports {
        A    {input  VDDL "data in of each bit, from VSS to VDDL"}
        Y    {output VDDH "data out of each bit, equal to its A, from VSS to VDDH"}
        VDDL {supply ""   "core supply of every bit"}
        VDDH {supply ""   "I/O supply, which also ties the shared deep n-well"}
        VBB  {bias   ""   "forward bias of the shared p-well, fed through the tile's one RBB"}
        VSS  {ground ""   "ground and substrate"}
    }

    # Bit counts in words, for the tile's heading
    variable counts {zero one two three four five six seven eight}

    # Usable VBB window in V that the load study's review found (design
    # review, RV4)
    variable vbb_window {0.31 0.46}

    # Other operating limits that the review set outside the specification,
    # each with its finding
    variable review {
        {"VDDL while VDDH is up" "on" RV1}
        {"VBB while VDDL is up" "on" RV4}
        {"A's transition, 0 to 100 %" "at most 1 us" RV2}
        {"A's high level" "within 10 mV of VDDL" RV3}
    }

    # VDDL current per bit with A high that the review simulated, beyond
    # the sign-off's typical corner (design review, RV6)
    variable core_current {
        {"tt, 85 C" "99 nA"}
        {"fs, 85 C" "1.53 uA"}
    }
}

# Read a sign-off run's spec/values.csv
# Returns one dict per line with the header's keys. A missing file, a
# wrong header, a line with another count of fields, an empty row name or
# a value that is not a number fails.
proc ::drainshift::datasheet::values {path} {
    variable header
    package require csv
    set lines [split [string trimright [::drainshift::sizer::Text $path "sign-off figures"] \n] \n]
    set found [csv::split [string trimright [lindex $lines 0] \r]]
    if {$found ne $header} {
        error "$path starts with '[join $found ,]', not '[join $header ,]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != [llength $header]} {
            error "line $number of $path has [llength $fields] fields, not [llength $header]"
        }
        set value [dict create]
        foreach key $header field $fields {
            dict set value $key $field
        }
        if {[dict get $value row] eq ""} {
            error "line $number of $path names no row"
        }
        if {![string is double -strict [dict get $value value]] || [string match -nocase *n* [dict get $value value]]} {
            error "line $number of $path gives '[dict get $value value]', which is not a number"
        }
        lappend values $value
    }
    if {![llength $values]} {
        error "$path holds no figures"
    }
    return $values
}

# Read the specification's rows from a configuration and the file it includes
# Returns one dict per row with name, about, unit, stretch, and max or min
# where the row has a limit.
proc ::drainshift::datasheet::rows {config} {
    set text [::drainshift::sizer::Text $config "sign-off configuration"]
    set texts {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> include]} {
        lappend texts [::drainshift::sizer::Text $include "included limits file"]
    }
    lappend texts $text
    set rows {}
    foreach text $texts {
        foreach block [::drainshift::sizer::Blocks $text spec] {
            set row [dict create unit "" stretch 0]
            foreach key {name about unit} {
                if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $block -> value]} {
                    dict set row $key $value
                }
            }
            foreach key {max min} {
                if {[regexp -line "^$key\\s*=\\s*(\\S+)" $block -> value]} {
                    if {![string is double -strict $value]} {
                        error "a row of $config or its limits gives $key = $value, which is not a number"
                    }
                    dict set row $key $value
                }
            }
            if {[regexp -line {^stretch\s*=\s*true\s*$} $block]} {
                dict set row stretch 1
            }
            if {![dict exists $row name] || ![dict exists $row about]} {
                error "a row of $config or its limits lacks its name or about"
            }
            lappend rows $row
        }
    }
    if {![llength $rows]} {
        error "$config and its limits hold no row"
    }
    return $rows
}

# Judge each row by its worst figure
# A row with a max takes its greatest value, a row with a min its least,
# and a row with neither its greatest, which is only measured. The first
# of equal values is kept. Every row needs a figure, every figure a row,
# and a figure's unit must be its row's.
proc ::drainshift::datasheet::judge {rows values} {
    set names [lmap row $rows {dict get $row name}]
    foreach value $values {
        if {[dict get $value row] ni $names} {
            error "the sign-off's figures hold the row [dict get $value row], which the specification does not have"
        }
    }
    set judged {}
    foreach row $rows {
        set name [dict get $row name]
        set sense [expr {[dict exists $row max] ? "max" : [dict exists $row min] ? "min" : "none"}]
        set worst ""
        set count 0
        foreach value $values {
            if {[dict get $value row] ne $name} {
                continue
            }
            if {[dict get $value unit] ne [dict get $row unit]} {
                error "the row $name has a figure in '[dict get $value unit]', where the specification gives '[dict get $row unit]'"
            }
            incr count
            set figure [dict get $value value]
            if {$worst eq "" || ($sense eq "min" ? $figure < [dict get $worst value] : $figure > [dict get $worst value])} {
                set worst $value
            }
        }
        if {!$count} {
            error "the sign-off's figures hold no value of the row $name"
        }
        set result [dict merge $row [dict create sense $sense count $count \
            worst [dict get $worst value] where [dict get $worst where] netlist [dict get $worst netlist]]]

        # Set the margin and the status
        if {$sense eq "none"} {
            dict set result status measured
        } else {
            set limit [dict get $row $sense]
            set margin [expr {$sense eq "max" ? $limit - [dict get $worst value] : [dict get $worst value] - $limit}]
            dict set result limit $limit
            dict set result margin $margin
            dict set result status [expr {$margin >= 0 ? "met" : "missed"}]
        }
        lappend judged $result
    }
    return $judged
}

# Judge a sign-off run's figures by its configuration's rows
# A figure that does not fit the rows fails with the figures' path, since
# the datasheet reads more than one run.
proc ::drainshift::datasheet::judged {config values} {
    set rows [rows $config]
    set figures [values $values]
    try {
        set judged [judge $rows $figures]
    } on error message {
        error "$values against $config: $message"
    }
    return [list $figures $judged]
}

# Read one figure of a pin from a library's text
proc ::drainshift::datasheet::pin_figure {text pin name} {
    if {![regexp "pin \\($pin\\) \\x7b\[^\\x7d\]*?\\s$name : (\[^;\]+);" $text -> value] || ![string is double -strict $value]} {
        error "the library gives no $name of pin $pin"
    }
    return $value
}

# Read the VDDL currents from the sign-off's static bench log
proc ::drainshift::datasheet::core_current {log} {
    set text [::drainshift::sizer::Text $log "static bench log"]
    set currents {}
    foreach state {low high} {
        if {![regexp -line "^iddl_${state}_na = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "$log gives no iddl_${state}_na"
        }
        dict set currents $state $value
    }
    return $currents
}

# Gather what the datasheet prints
# tile holds the tile's record, its sign-off figures and its configuration.
proc ::drainshift::datasheet::read {record values config liberty corners tile} {
    variable static_corner
    set cell [dict get $record cell]
    lassign [judged $config $values] figures judged

    # Check the tile's bit count, then judge its figures
    if {[::drainshift::tile::bits [dict get $tile record]] == 1} {
        error "the tile's record [dict get $tile record source] has one bit"
    }
    dict set tile judged [lindex [judged [dict get $tile config] [dict get $tile values]] 1]

    # Gather the temperatures at which the sign-off measured
    set temperatures {}
    foreach figure $figures {
        if {[regexp {temp=(-?[0-9.]+)} [dict get $figure where] -> temperature]} {
            lappend temperatures $temperature
        }
    }

    # Read the timing views' pin figures at every corner
    set libraries {}
    foreach corner $corners {
        set text [::drainshift::sizer::Text [file join $liberty $corner $cell.lib] "library of $corner"]
        dict set libraries $corner [dict create \
            capacitance [pin_figure $text A capacitance] \
            max_transition [pin_figure $text A max_transition] \
            max_capacitance [pin_figure $text Y max_capacitance]]
    }

    # Read the core current at the static bench's corner
    set static [file join [file dirname $values] static $static_corner run.log]
    return [dict create record $record judged $judged libraries $libraries temperatures $temperatures \
        core [core_current $static] values $values config $config liberty $liberty tile $tile]
}

# Format a figure to four significant digits
proc ::drainshift::datasheet::Figure {value} {
    return [format %.4g $value]
}

# Return the lines that the command prints
proc ::drainshift::datasheet::summary {sheet} {
    set lines {}
    foreach row [dict get $sheet judged] {
        lappend lines [format "%-18s %12s %-4s at %-34s %s" [dict get $row name] [Figure [dict get $row worst]] \
            [dict get $row unit] [dict get $row where] [dict get $row status]]
    }

    # Name the tile's rows by its cell
    set tile [dict get $sheet tile record cell]
    foreach row [dict get $sheet tile judged] {
        lappend lines [format "%-27s %12s %-4s at %-34s %s" "$tile [dict get $row name]" [Figure [dict get $row worst]] \
            [dict get $row unit] [dict get $row where] [dict get $row status]]
    }
    return $lines
}

# Return the gate area in um2 that a port drives, from the record's devices
proc ::drainshift::datasheet::gate_area {record port} {
    set gate 0.0
    foreach {name kind terminals first} [::drainshift::netlist::devices $record] {
        if {[lindex $terminals 1] eq $port} {
            set device [dict get $record devices $name]
            set gate [expr {$gate + [dict get $device w] * [dict get $device l] * [dict get $device fingers] * [dict get $device series]}]
        }
    }
    return $gate
}

# Return the title and the design section
proc ::drainshift::datasheet::Design {sheet} {
    set record [dict get $sheet record]
    set cell [dict get $record cell]
    set lines [list "# $cell datasheet" "" \
        "This file is generated by `drainshift datasheet [dict get $record source]` from the sizing records and from the figures of the last `signoff run [dict get $sheet config]` and `signoff run [dict get $sheet tile config]`. Do not edit it. Run `make datasheet` after the sign-off to write it again. Each figure names the run that made it, and the runs are listed at the end." \
        "" "## Design" "" \
        "`$cell` carries a one-bit signal from the core supply VDDL up to the I/O supply VDDH. A VDDL inverter makes the complement of A, and A and its complement drive two forward-biased `nfet_01v8_lvt` pull-downs in an isolated p-well inside deep n-well. A cross-coupled PMOS pair with long-channel limiters in series holds the opposite node, and a VDDH inverter drives Y. VBB reaches the p-well through the resistor RBB." \
        "" "| device | kind | w (um) | l (um) | fingers or segments | stages in series | run |" "| --- | --- | --- | --- | --- | --- | --- |"]
    dict for {name device} [dict get $record devices] {
        lappend lines "| $name | `[dict get $device kind]` | [dict get $device w] | [dict get $device l] | [dict get $device fingers] | [dict get $device series] | sizing |"
    }
    dict for {name resistor} [dict get $record resistors] {
        lappend lines "| $name | `[dict get $resistor kind]` | | [dict get $resistor l] | [dict get $resistor segments] | | sizing |"
    }
    return $lines
}

# Return the ports section with A's load at each corner
proc ::drainshift::datasheet::Ports {sheet} {
    variable ports
    set record [dict get $sheet record]
    set lines [list "" "## Ports" "" \
        "The ports are listed in the order of the netlist, the symbol and the LEF pins." \
        "" "| port | direction | domain | function |" "| --- | --- | --- | --- |"]
    dict for {port about} $ports {
        lassign $about direction domain function
        lappend lines "| $port | $direction | $domain | $function |"
    }

    lappend lines "" \
        "In the LEF abstract A and Y are metal4 pins of 0.8 by 1 um at the cell's bottom edge, where a router reaches them on metal4 from outside the cell. VDDL, VDDH, VBB and VSS are vertical metal4 straps of 1.6 um over the whole cell, which any metal5 stripe of your power grid that crosses the cell reaches with a via4. VBB is a power pin there, so that the grid generator feeds it like the supplies. The tile's pins are drawn in the same way." \
        "" \
        "A drives the gates of the input inverter and of one pull-down, [Figure [gate_area $record A]] um2 of gate in all (sizing), which is a heavy load for a core gate. Size A's driver for the capacitance that the timing views give at each corner." \
        "" "| corner | A's capacitance (fF) | A's largest transition (ns) | Y's largest load (fF) | run |" "| --- | --- | --- | --- | --- |"
    dict for {corner figures} [dict get $sheet libraries] {
        lappend lines "| $corner | [Figure [dict get $figures capacitance]] | [Figure [dict get $figures max_transition]] | [Figure [dict get $figures max_capacitance]] | timing views, $corner |"
    }

    # Say what the tables assume of A's edge
    lappend lines "" \
        "The tables assume a straight ramp on A. A gate's edge on A slows as it nears VDDL under the cell's input load, and the rising delay is then longer than the table at the same transition, so leave margin on the rising arc in static timing (edge runs)."
    return $lines
}

# Return the operating range section
proc ::drainshift::datasheet::Range {sheet} {
    set record [dict get $sheet record]
    lassign [dict get $record vddl] vddl_low vddl_high
    lassign [dict get $record vddh] vddh_low vddh_high
    set load [Figure [expr {[dict get $record load] * 1e15}]]
    set vbb [dict get $record vbb]
    set lines [list "" "## Operating range" "" \
        "The specification holds the cell over these ranges, at every process corner of its rows. The sizing record gives the supplies, the load and the body bias that the cell was sized for." \
        "" "| quantity | least | greatest | run |" "| --- | --- | --- | --- |" \
        "| VDDL | $vddl_low V | $vddl_high V | sizing |" \
        "| VDDH | $vddh_low V | $vddh_high V | sizing |" \
        "| VBB, sized and signed off | $vbb V | $vbb V | sizing |" \
        "| Y's load | $load fF | $load fF | sizing |"]
    set temperatures [dict get $sheet temperatures]
    if {[llength $temperatures]} {
        lappend lines [format "| temperature | %s C | %s C | sign-off |" \
            [tcl::mathfunc::min {*}$temperatures] [tcl::mathfunc::max {*}$temperatures]]
    }

    # Give the bit time behind the conversion rows
    lappend lines "" \
        "The conversion and mismatch rows are met with bits of 200 ns on A, the bit time of the sign-off's benches. At VDDL 0.45 V and 0 C an edge can take more than half of that under mismatch (tile sign-off, the convert bench's logs), and with a VDDL inverter on A, bits of 100 ns fail at ss, 0 C, VDDH 1.98 V (edge runs)."
    return $lines
}

# Return the operating limits that the review set, with the VDDL current
proc ::drainshift::datasheet::Limits {sheet} {
    variable review
    variable vbb_window
    variable core_current
    set lines [list "" "## Operating limits" "" \
        "The load study's review found limits that the specification does not hold. Keep the cell within them. VDDL must be up whenever VDDH is, because with VDDL off the node that the latch held low floats and VDDH draws microamperes. VBB must lie within its usable window and come up with VDDL. Slower input edges can cross the output more than once, and an input high level short of VDDL can fail to flip the latch at the cold skewed corners. The figures are the review's, from its runs at the worst corners on the schematic." \
        "" "| condition | limit | run |" "| --- | --- | --- |"]
    lassign $vbb_window vbb_low vbb_high
    lappend lines "| VBB, usable window | $vbb_low to $vbb_high V | review, RV4 |"
    foreach limit $review {
        lassign $limit condition value finding
        lappend lines "| $condition | $value | review, $finding |"
    }

    # Set the window beside the signed-off bias
    set vbb [dict get $sheet record vbb]
    lappend lines "" \
        [format "The usable VBB window reaches %.0f mV below and %.0f mV above the %s V at which the cell was sized and signed off (review, RV4, and sizing). Below the window the pull-downs lose conversion at the weak-NMOS corner, cold, and above it the body current grows past the specification's row." \
            [expr {($vbb - $vbb_low) * 1e3}] [expr {($vbb_high - $vbb) * 1e3}] $vbb] \
        "" "The specification holds no row for the VDDL current. It is mostly the input PMOS's leakage, which the input NMOS holds down while A is high." \
        "" "| VDDL current per bit | A low | A high | run |" "| --- | --- | --- | --- |" \
        [format "| tt, 27 C | %s nA | %s nA | sign-off, static bench |" [Figure [dict get $sheet core low]] [Figure [dict get $sheet core high]]]
    foreach current $core_current {
        lassign $current where value
        lappend lines "| $where | | $value | review, RV6 |"
    }
    return $lines
}

# Return the section on the Verilog models' two variants
proc ::drainshift::datasheet::Model {sheet} {
    set cell [dict get $sheet record cell]
    set tile [dict get $sheet tile record cell]
    return [list "" "## Verilog model" "" \
        "`drainshift verilog` writes a behavioural model of `$cell` and one of `$tile`, whose bits each follow their own input in the same way. Each model comes in two variants, which the macro `USE_POWER_PINS` selects, as it does in the kit's SRAM macros." \
        "" \
        "Without `USE_POWER_PINS` the model has no supply or bias ports, and Y follows A. Use this variant for the gate-level simulation of a netlist from place and route that leaves the supply pins out." \
        "" \
        "With `USE_POWER_PINS` defined the model also takes VDDL, VDDH, VBB and VSS, and Y follows A only while VDDH, VDDL and VBB are 1 and VSS is 0. Otherwise Y is X. Use this variant for power-aware simulation and to check the order in which your chip powers up. Drive VDDL and VBB as 1 only while they lie within the operating limits above." \
        "" \
        "In both variants an input that is neither 0 nor 1 gives X on its output. The delays are the least, typical and greatest over the timing views' corners, and you need `iverilog -gspecify`, or your simulator's equivalent, to use them."]
}

# Return a judged row's first cells of the specification table
# They are the row, its figure, limit, worst, unit, where, margin and status.
proc ::drainshift::datasheet::Cells {row} {
    set status [dict get $row status]
    if {[dict get $row stretch]} {
        append status " (stretch)"
    }
    set sense [dict get $row sense]
    if {$sense eq "none"} {
        set limit "none"
        set margin ""
    } else {
        set bound [dict get $row $sense]
        set limit "[expr {$sense eq "max" ? "at most" : "at least"}] $bound"
        set margin [Figure [dict get $row margin]]
        if {$bound != 0} {
            append margin [format " (%.0f %%)" [expr {100.0 * [dict get $row margin] / abs($bound)}]]
        }
    }
    return [list [dict get $row name] [dict get $row about] $limit [Figure [dict get $row worst]] \
        [dict get $row unit] [dict get $row where] $margin $status]
}

# Return the judged row of the area, or nothing when there is none
proc ::drainshift::datasheet::Area {judged} {
    foreach row $judged {
        if {[dict get $row unit] eq "um2"} {
            return $row
        }
    }
    return {}
}

# Return the specification's rows with their worst figures and the area
proc ::drainshift::datasheet::Specification {sheet} {
    set lines [list "" "## Specification" "" \
        "Each row of the specification is given with its worst figure over the corners, supplies and samples at which the sign-off measured it, on the netlist that the last column names. The margin is the distance from the worst figure to the limit. A stretch row is a goal beyond the binding rows, and a row with no limit is only measured." \
        "" \
        "The delay rows are measured with 1 ns edges on A (0.6 ns from 20 to 80 %). A slower edge lengthens the falling delay most, and at A's largest transition of 20 ns the tile's slowest falling edge misses 40 ns at ss and sf, 0 C, VDDH 1.62 V (edge runs)." \
        "" "| row | figure | limit | worst | unit | where | margin | status | run |" "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    foreach row [dict get $sheet judged] {
        lappend lines "| [join [Cells $row] { | }] | sign-off, [dict get $row netlist] |"
    }
    set area [Area [dict get $sheet judged]]
    if {[llength $area]} {
        lappend lines "" "## Area" "" \
            "The cell's bounding box, with the implants that the GDS grows around it, covers [Figure [dict get $area worst]] um2 (sign-off, the row [dict get $area name])."
    }
    return $lines
}

# Return the tile's section: ports, RBB, specification and area
proc ::drainshift::datasheet::Tile {sheet} {
    variable tile_ports
    variable counts
    set record [dict get $sheet record]
    set cell [dict get $record cell]
    set tile [dict get $sheet tile record]
    set name [dict get $tile cell]
    set count [::drainshift::tile::bits $tile]
    set ports [::drainshift::tile::ports $count]
    set last [expr {$count - 1}]
    set lines [list "" "## [string totitle [lindex $counts $count]]-bit tile" "" \
        "The tile `$name` sets $count bits of `$cell` side by side in one deep n-well. The bits share one isolated p-well, its p-tap ring and one RBB, and each bit carries its input to its output as `$cell` carries A to Y. The ports are listed in the order of the tile's netlist." \
        "" "| port | direction | domain | function | run |" "| --- | --- | --- | --- | --- |"]

    # List each bit's port once, by its range of bits
    dict for {port about} $tile_ports {
        lassign $about direction domain function
        if {"${port}0" in $ports} {
            lappend lines "| ${port}0 to ${port}$last | $direction | $domain | $function | tile sizing |"
        } else {
            lappend lines "| $port | $direction | $domain | $function | |"
        }
    }

    # Set the tile's RBB beside the one-bit cell's
    lappend lines "" "### Body-bias resistor" "" \
        "All $count bits' p-well junctions leak through the tile's one RBB, so it is sized at the VBB of [dict get $tile vbb] V for the drop that one bit sees through its own RBB in `$cell`." \
        "" "| cell | RBB | l (um) | segments | run |" "| --- | --- | --- | --- | --- |"
    foreach {part run} [list $tile "tile sizing" $record sizing] {
        set resistor [dict get $part resistors RBB]
        lappend lines "| [dict get $part cell] | `[dict get $resistor kind]` | [dict get $resistor l] | [dict get $resistor segments] | $run |"
    }

    # Set each row beside the one-bit cell's worst of the same row
    lappend lines "" "### Specification of the tile" "" \
        "Each row of the tile's specification is given as the one-bit cell's rows are above, from the tile's sign-off. The last columns give the one-bit cell's worst figure of the same row from its own sign-off, and stay empty where `$cell` has no such row." \
        "" "| row | figure | limit | worst | unit | where | margin | status | run | worst of `$cell` | run of `$cell` |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    set bit {}
    foreach row [dict get $sheet judged] {
        dict set bit [dict get $row name] $row
    }
    foreach row [dict get $sheet tile judged] {
        set beside "| |"
        if {[dict exists $bit [dict get $row name]]} {
            set same [dict get $bit [dict get $row name]]
            set beside "[Figure [dict get $same worst]] | sign-off, [dict get $same netlist] |"
        }
        lappend lines "| [join [Cells $row] { | }] | tile sign-off, [dict get $row netlist] | $beside"
    }

    # Give the tile's area per bit beside the one-bit cell's area
    set area [Area [dict get $sheet tile judged]]
    if {[llength $area]} {
        set per_bit [expr {[dict get $area worst] / $count}]
        set text "The tile's bounding box covers [Figure [dict get $area worst]] um2 (tile sign-off, the row [dict get $area name]), or [Figure $per_bit] um2 per bit."
        set single [Area [dict get $sheet judged]]
        if {[llength $single]} {
            append text [format " That is %.2f of the %s um2 of `%s` (sign-off, the row %s)." \
                [expr {$per_bit / [dict get $single worst]}] [Figure [dict get $single worst]] $cell [dict get $single name]]
        }
        lappend lines "" "### Area of the tile" "" $text
    }
    return $lines
}

# Return the table of runs that the figures name
proc ::drainshift::datasheet::Runs {sheet} {
    set record [dict get $sheet record]
    set source [dict get $record source]
    return [list "" "## Runs" "" "| run | command | what it simulated or read |" "| --- | --- | --- |" \
        "| sizing | `drainshift size` | the target sized from the device tables into the record `$source` |" \
        "| sign-off | `signoff run [dict get $sheet config]` | its spec check, whose figures are read from `[dict get $sheet values]` and the static bench's log beside them |" \
        "| tile sizing | `drainshift size` | the tile's RBB sized from its bit's record into the record `[dict get $sheet tile record source]` |" \
        "| tile sign-off | `signoff run [dict get $sheet tile config]` | its spec check, whose figures are read from `[dict get $sheet tile values]` |" \
        "| timing views, CORNER | `drainshift liberty $source -corner CORNER` | the extracted cell at that corner of the timing views, read from [dict get $sheet liberty]/CORNER/[dict get $record cell].lib |" \
        "| edge runs | ngspice on copies of the sign-off's delay and convert benches, outside `make` and the sign-off | the extracted cell and tile with only A's edges, its bit time or its driver changed, the driver being a VDDL inverter of `nfet_01v8_lvt` 8/0.5 um and `pfet_01v8_lvt` 8/0.35 um or a step through 11 kohm |" \
        "| review, RVn | the load study's review | schematic runs at the worst corners, recorded as RV1 to RV6 in the design-review table |"]
}

# Return the datasheet's Markdown lines
proc ::drainshift::datasheet::lines {sheet} {
    set lines {}
    foreach section {Design Ports Range Limits Model Specification Tile Runs} {
        lappend lines {*}[$section $sheet]
    }
    return $lines
}
