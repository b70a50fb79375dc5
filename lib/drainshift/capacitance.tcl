# Node capacitance: extracted wiring beside the sizer's estimate

namespace eval ::drainshift::capacitance {
    # Band of (estimate + wiring) / estimate that the floorplan holds
    #
    # The floorplan of the load study reached 2.73 on left and 2.94 on
    # right, so 2.5 is the compact floorplan's bound.
    variable band {1.0 2.5}

    # Sizer's section, temperature, VDDL and VDDH
    variable point {tt 27 0.5 1.8}

    # Last lines of the sign-off's output that a failed extraction quotes
    variable quoted 5
}

# Extract a cell through the sign-off, and return the extracted netlist's path
# The sign-off reads its configuration from the repository root, so the
# extraction runs there, by default with the cell's own configuration into
# build/extracted. The old netlist goes first, so a run that writes
# nothing cannot pass with a stale one.
proc ::drainshift::capacitance::extract {root cell {config ""} {folder ""}} {
    variable quoted
    if {$config eq ""} {
        set config [file join signoff $cell.toml]
    }
    set options {}
    if {$folder ne ""} {
        set folder [file normalize $folder]
        set options [list --to $folder --out [file join $folder signoff]]
    } else {
        set folder [file join $root build extracted]
    }
    set path [file join $folder $cell.spice]
    file delete $path
    set here [pwd]
    cd $root
    try {
        set failed [catch {exec signoff extract {*}$options $config $cell 2>@1} output]
    } finally {
        cd $here
    }
    if {$failed} {
        set lines [lrange [split [string trim $output] \n] end-[expr {$quoted - 1}] end]
        error "signoff extract failed on $cell:\n[join $lines \n]"
    }
    if {![file exists $path]} {
        error "signoff extract wrote no $path"
    }
    return $path
}

# Return a capacitor's value in F, or an empty string when it is not a number
proc ::drainshift::capacitance::Farads {value} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {[regexp "^$number\$" $value]} {
        return [expr {double($value)}]
    }
    if {[regexp -nocase "^($number)(\[fp\])\$" $value -> mantissa unit]} {
        return [expr {$mantissa * ([string tolower $unit] eq "f" ? 1e-15 : 1e-12)}]
    }
    return ""
}

# Read a flat netlist extracted by Magic, and return each node's wiring in F
# A coupling capacitor counts in full on both of its nodes.
proc ::drainshift::capacitance::wiring {path} {
    if {![file readable $path]} {
        error "no extracted netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set subcircuit 0
    set count 0
    set totals {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set subcircuit 1
            continue
        }
        if {![regexp -nocase {^c} $line]} {
            continue
        }

        # Read a capacitor's two nodes and value
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "$path, line $number: '$line' is not a capacitor with two nodes and a value"
        }
        lassign $words name first second value
        set farads [Farads $value]
        if {$farads eq ""} {
            error "$path, line $number: '$line' gives '$value', which is not a capacitance"
        }
        foreach node [list $first $second] {
            set sum [expr {[dict exists $totals $node] ? [dict get $totals $node] : 0.0}]
            dict set totals $node [expr {$sum + $farads}]
        }
        incr count
    }
    if {!$subcircuit} {
        error "$path holds no .subckt"
    }
    if {!$count} {
        error "$path holds no capacitor"
    }
    return $totals
}

# Return the sizer's device estimate of each switching node in F
# These are the drains and gates that the delay model puts on each node,
# and on Y the load too, as the delay model counts it.
proc ::drainshift::capacitance::estimate {record tables} {
    variable point
    set context [::drainshift::sizer::context $record $tables {*}$point]
    set result {}
    foreach node {left right abar} {
        dict set result $node [::drainshift::sizer::node $context $node]
    }
    dict set result Y [::drainshift::sizer::node $context y]
    foreach side {left right} {
        dict set result ${side}_source [::drainshift::sizer::source_node $context $side]
    }
    return $result
}

# Judge a ratio against the band
proc ::drainshift::capacitance::within {ratio} {
    variable band
    lassign $band low high
    return [expr {$ratio >= $low && $ratio <= $high}]
}

# Set each node's wiring beside its estimate
# Each row holds node, estimate, wiring and total in F, ratio and within.
proc ::drainshift::capacitance::report {estimate wiring} {
    set rows {}
    dict for {node own} $estimate {
        if {![dict exists $wiring $node]} {
            error "the extraction puts no capacitor on node $node"
        }
        if {!($own > 0)} {
            error "the estimate of node $node is $own F, not a positive capacitance"
        }
        set extra [dict get $wiring $node]
        set total [expr {$own + $extra}]
        set ratio [expr {$total / $own}]
        lappend rows [dict create node $node estimate $own wiring $extra total $total \
            ratio $ratio within [within $ratio]]
    }
    return $rows
}

# Return one row's figures in fF, and its ratio, to 2 decimals
proc ::drainshift::capacitance::figures {row} {
    set result {}
    foreach key {estimate wiring total} {
        lappend result [format %.2f [expr {[dict get $row $key] * 1e15}]]
    }
    lappend result [format %.2f [dict get $row ratio]]
    return $result
}

# Return the node capacitance report's lines
proc ::drainshift::capacitance::lines {record rows} {
    variable band
    variable point
    lassign $point section temperature
    lassign $band low high
    set lines [list "# Node capacitance of the [dict get $record cell] cell" "" \
        "Generated by `tclsh bin/drainshift capacitance RECORD` from the sized record and its extracted layout. Do not edit it by hand. `make layout` writes it again." "" \
        [format "The estimate adds the drains and gates on each node from the device tables at %s, %s C, with no wiring, as the sizer's delay model uses them. Y also holds the %g fF load. The wiring adds every capacitor that Magic's extraction puts on the net, and counts a coupling capacitor in full. The floorplan holds the ratio of (estimate + wiring) / estimate from %s to %s." \
            $section $temperature [expr {[dict get $record load] * 1e15}] $low $high] "" \
        "| node | estimate (fF) | wiring (fF) | estimate + wiring (fF) | ratio | in band |" \
        "| --- | --- | --- | --- | --- | --- |"]
    foreach row $rows {
        lappend lines [format "| %s | %s | %s | %s | %s | %s |" [dict get $row node] {*}[figures $row] \
            [expr {[dict get $row within] ? "yes" : "no"}]]
    }
    return $lines
}
