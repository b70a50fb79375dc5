# Junction geometry of the netlist against the extracted layout (DR16)

source [file join [file dirname [file normalize [info script]]] common.tcl]

set schematic [file join $root build shifter shifter.spice]
set layout [file join $root build shifter shifter.mag]
set extracted [file join $root build extracted shifter.spice]

# Sum the drain and source areas and perimeters of a netlist, per kind and net
# A device line names its drain, gate, source and body, then its model and
# its parameters. A line without all four of ad, as, pd and ps is an error.
proc junctions {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sums {}
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) \S+ (\S+) \S+ sky130_fd_pr__(\S*fet\S*) (.*)$} $line -> drain source kind parameters]} {
            continue
        }
        set values {}
        foreach key {ad as pd ps} {
            if {![regexp "(?:^|\\s)$key=(\\S+)" $parameters -> value] || ![string is double -strict $value]} {
                error "[file tail $path]: '$line' has no readable $key"
            }
            dict set values $key $value
        }
        incr count
        foreach {net area perimeter} [list $drain [dict get $values ad] [dict get $values pd] \
            $source [dict get $values as] [dict get $values ps]] {
            dict update sums [list $kind $net] pair {
                if {![info exists pair]} {
                    set pair {0.0 0.0}
                }
                lassign $pair total_area total_perimeter
                set pair [list [expr {$total_area + $area}] [expr {$total_perimeter + $perimeter}]]
            }
        }
    }
    if {$count == 0} {
        error "[file tail $path] holds no transistor"
    }
    return $sums
}

# Compare two sets of sums and return each difference past the tolerance
proc differences {listed drawn tolerance} {
    set found {}
    foreach key [lsort -unique [concat [dict keys $listed] [dict keys $drawn]]] {
        foreach {name index} {area 0 perimeter 1} {
            set left [expr {[dict exists $listed $key] ? [lindex [dict get $listed $key] $index] : 0.0}]
            set right [expr {[dict exists $drawn $key] ? [lindex [dict get $drawn $key] $index] : 0.0}]
            if {abs($left - $right) > $tolerance * max(abs($right), 1e-6)} {
                lappend found [format "%s on %s: %s %.4g in the netlist, %.4g drawn" [lindex $key 0] [lindex $key 1] $name $left $right]
            }
        }
    }
    return $found
}

# Extract the drawn cell once through signoff, as the sign-off simulates it
puts "  extracting [file tail $layout] with signoff extract"
set status [catch {exec signoff extract [file join $root signoff shifter.toml] shifter 2>@1} output]
puts "  [lindex [split [string trim $output] \n] end]"

test junctions-default "the netlist's junction areas and perimeters equal the extracted ones for the default cell (DR16)" -body {
    if {$status} {
        error "signoff extract failed: $output"
    }
    set listed [junctions $schematic]
    set drawn [junctions $extracted]
    puts "  [dict size $listed] kinds and nets in the netlist, [dict size $drawn] extracted"
    join [differences $listed $drawn 0.01] \n
} -result {}

test junctions-differ "a drain area off by a few per cent is reported" -body {
    set listed {{nfet_01v8_lvt left} {0.7 6.4}}
    set drawn {{nfet_01v8_lvt left} {0.72 6.4}}
    differences $listed $drawn 0.01
} -result {{nfet_01v8_lvt on left: area 0.7 in the netlist, 0.72 drawn}}

test junctions-missing-net "a net that only one netlist has is reported" -body {
    differences {{pfet_01v8 Y} {0.28 2.56}} {} 0.01
} -result {{pfet_01v8 on Y: area 0.28 in the netlist, 0 drawn} {pfet_01v8 on Y: perimeter 2.56 in the netlist, 0 drawn}}

test junctions-missing-file "a missing netlist fails" -body {
    junctions [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {no netlist *no_such_netlist.spice}

test junctions-garbled "a transistor line without its drain area fails" -body {
    set path [file join [scratch junctions-garbled] cell.spice]
    set channel [open $path w]
    puts $channel "XM1 left A VSS pwell sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.14 pd=1.28 ps=1.28"
    close $channel
    junctions $path
} -returnCodes error -match glob -result {cell.spice: '*' has no readable ad}

test junctions-empty "a netlist with no transistor fails" -body {
    set path [file join [scratch junctions-empty] cell.spice]
    set channel [open $path w]
    puts $channel "* nothing here\nXR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=17.5"
    close $channel
    junctions $path
} -returnCodes error -result {cell.spice holds no transistor}

cleanupTests
