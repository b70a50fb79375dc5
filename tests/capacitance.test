# Node capacitance: extracted wiring beside the sizer's estimate

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sized [file join $root build shifter record.tcl]
set tables [file join $root build characterise tables]

# Probe's largest distance from estimate plus wiring, and between its frequencies
set tolerance 0.3
set agreement 0.05

# Probe frequencies in Hz
# With A low, MP1 is on and joins left_source to left through its
# channel, so below about 30 GHz the probe sees both nodes. The sizer
# counts left_source on its own, so the probe runs above that.
set frequencies {3e10 6e10}

# Write a small netlist into a scratch folder and return its path
proc netlist {name lines} {
    set path [file join [scratch $name] cell.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Return an extracted netlist's device and capacitor lines at the top level
# Its ports become top-level nodes. Any other line than a comment, the
# subcircuit's own lines or a continuation is an error.
proc flatten {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^[xc+]} $line]} {
            lappend kept $line
        } elseif {![regexp -nocase {^(\s*$|\*|\.subckt\s|\.ends)} $line]} {
            error "[file tail $path]: '$line' is neither a device nor a capacitor"
        }
    }
    if {![llength $kept]} {
        error "[file tail $path] holds no device"
    }
    return $kept
}

# Probe left with an AC current at one frequency and return its capacitance in F
# C = Im(1 / V(left)) / (2 pi F) for 1 A into left.
proc probe {folder flat level frequency} {
    global sized
    set record [::drainshift::record::read $sized]
    lassign $::drainshift::capacitance::point section temperature vddl vddh
    set deck [list "* left's capacitance at $section, $temperature C, A at $level V, $frequency Hz" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $section" ".temp $temperature" \
        {*}$flat \
        "Vvddh VDDH 0 $vddh" "Vvddl VDDL 0 $vddl" "Vvbb VBB 0 [dict get $record vbb]" "Vvss VSS 0 0" \
        "Va A 0 $level" "Iprobe 0 left dc 0 ac 1" \
        ".control" "ac lin 1 $frequency $frequency" \
        "let capacitance = imag(1 / v(left)) / (2 * pi * $frequency)" \
        {echo "threads $num_threads"} {echo "probe $&capacitance"} ".endc" ".end"]

    # Run on one thread from the folder's init
    set ::env(SPICE_USERINIT_DIR) $folder
    set output [spice $folder $deck probe.sp]
    unset ::env(SPICE_USERINIT_DIR)

    if {![regexp -line {^threads 1\s*$} $output]} {
        error "ngspice did not run on one thread from [file join $folder .spiceinit]:\n$output"
    }
    if {![regexp -line {^probe (\S+)\s*$} $output -> value] || ![string is double -strict $value]} {
        error "ngspice gave no capacitance for left at $frequency Hz:\n$output"
    }
    return $value
}

# Extract the drawn cell once, and keep a copy for the probe
puts "  extracting the drawn cell with signoff extract"
set status [catch {::drainshift::capacitance::extract $root shifter} extracted]
set probe_folder [scratch capacitance-probe]
set copy [file join $probe_folder shifter.spice]
if {!$status} {
    file copy -force $extracted $copy
    puts "  copied the extraction to $copy"
}

test capacitance-missing-file "a missing netlist fails" -body {
    ::drainshift::capacitance::wiring [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {no extracted netlist *no_such_netlist.spice}

test capacitance-no-subcircuit "a netlist without .subckt fails" -body {
    puts "  reading a netlist of capacitors alone"
    ::drainshift::capacitance::wiring [netlist capacitance-no-subcircuit {"* bare" "C1 left VSS 1f"}]
} -returnCodes error -match glob -result {*cell.spice holds no .subckt}

test capacitance-garbled "a capacitor whose value is not a number fails, naming the line" -body {
    puts "  reading a capacitor of 2.6e-16x"
    ::drainshift::capacitance::wiring [netlist capacitance-garbled {".subckt shifter A Y VDDL VDDH VBB VSS" "C1 left VSS 1f" "C2 left VSS 2.6e-16x" ".ends"}]
} -returnCodes error -match glob -result {*cell.spice, line 3: 'C2 left VSS 2.6e-16x' gives '2.6e-16x', which is not a capacitance}

test capacitance-short "a capacitor without a value fails, naming the line" -body {
    ::drainshift::capacitance::wiring [netlist capacitance-short {".subckt shifter A Y VDDL VDDH VBB VSS" "C1 left VSS" ".ends"}]
} -returnCodes error -match glob -result {*cell.spice, line 2: 'C1 left VSS' is not a capacitor with two nodes and a value}

test capacitance-empty "a netlist without capacitors fails" -body {
    puts "  reading a netlist of one transistor"
    ::drainshift::capacitance::wiring [netlist capacitance-empty {".subckt shifter A Y VDDL VDDH VBB VSS" \
        "X0 left A VSS pwell sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5" ".ends"}]
} -returnCodes error -match glob -result {*cell.spice holds no capacitor}

test capacitance-coupling "a coupling capacitor counts in full on both of its nodes" -body {
    set totals [::drainshift::capacitance::wiring [netlist capacitance-coupling {".subckt pair a b" "C1 a b 1.5e-15" "C2 a VSS 2f" "C3 b VSS 0.001p" ".ends"}]]
    set sums [dict map {node value} $totals {format %.6g $value}]
    puts "  sums in F: $sums"
    set sums
} -result {a 3.5e-15 b 2.5e-15 VSS 3e-15}

test capacitance-band "ratios just past either bound lie outside the band, and ones just inside lie within it" -body {
    lassign $::drainshift::capacitance::band low high
    puts "  band $low to $high"
    set estimate {}
    set wiring {}
    foreach {node ratio} [list above [expr {$high * 1.001}] below [expr {$low * 0.999}] \
        top [expr {$high * 0.999}] bottom [expr {$low * 1.001}]] {
        dict set estimate $node 1e-15
        dict set wiring $node [expr {($ratio - 1.0) * 1e-15}]
    }
    lmap row [::drainshift::capacitance::report $estimate $wiring] {list [dict get $row node] [dict get $row within]}
} -result {{above 0} {below 0} {top 1} {bottom 1}}

test capacitance-markdown "the report names its command and gives each node's row to 2 decimals" -body {
    set record [::drainshift::record::read $sized]
    set rows [::drainshift::capacitance::report {left 4e-15} {left 6e-15}]
    set lines [::drainshift::capacitance::lines $record $rows]
    set verdict [expr {[::drainshift::capacitance::within 2.5] ? "yes" : "no"}]
    list [lindex $lines 0] [string match "*`tclsh bin/drainshift capacitance RECORD`*" [lindex $lines 2]] \
        [expr {[lindex $lines end] eq "| left | 4.00 | 6.00 | 10.00 | 2.50 | $verdict |"}]
} -result {{# Node capacitance of the shifter cell} 1 1}

test capacitance-missing-node "an extraction without a switching node fails, naming it" -body {
    set path [netlist capacitance-missing-node {".subckt shifter A Y VDDL VDDH VBB VSS" "C1 left VSS 1f" \
        "C2 abar VSS 1f" "C3 Y VSS 1f" "C4 left_source VSS 1f" "C5 right_source VSS 1f" ".ends"}]
    puts "  running drainshift capacitance on an extraction without right"
    lassign [drainshift capacitance $sized -extracted $path -report [file join [file dirname $path] x.md]] code output
    list $code [lindex [split $output \n] end]
} -result {1 {drainshift: the extraction puts no capacitor on node right}}

test capacitance-outside "a node outside the band makes the command exit 1, naming it" -body {
    set lines {".subckt shifter A Y VDDL VDDH VBB VSS"}
    set index 0
    foreach node {left right abar Y left_source right_source} {
        lappend lines "C[incr index] $node VSS 1p"
    }
    set path [netlist capacitance-outside [lappend lines ".ends"]]
    set report [file join [file dirname $path] x.md]
    puts "  running drainshift capacitance on 1 pF of wiring on every node"
    lassign [drainshift capacitance $sized -extracted $path -report $report] code output
    list $code [string match "drainshift: left (*), right (*), abar (*), Y (*), left_source (*), right_source (*) outside the band *" \
        [lindex [split $output \n] end]] [file exists $report]
} -result {1 1 1}

test capacitance-default "every switching node of the default cell lies within the band" -body {
    if {$status} {
        error "signoff extract failed: $extracted"
    }
    set folder [scratch capacitance-default]
    lassign [drainshift capacitance $sized -extracted $copy -report [file join $folder x.md]] code output
    foreach line [split $output \n] {
        puts "  $line"
    }
    set code
} -result 0

test capacitance-probe "left's capacitance in an AC probe of the extracted cell lies within the tolerance of estimate plus wiring" -body {
    if {$status} {
        error "signoff extract failed: $extracted"
    }
    set channel [open [file join $probe_folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel

    # Take estimate plus wiring for left from the report
    set record [::drainshift::record::read $sized]
    set expected ""
    foreach row [::drainshift::capacitance::report [::drainshift::capacitance::estimate $record $tables] [::drainshift::capacitance::wiring $copy]] {
        if {[dict get $row node] eq "left"} {
            set expected [dict get $row total]
        }
    }

    # Probe both input states at both frequencies
    set flat [flatten $copy]
    set vddl [lindex $::drainshift::capacitance::point 2]
    set found {}
    foreach {state level} [list low 0 high $vddl] {
        foreach frequency $frequencies {
            set value [probe $probe_folder $flat $level $frequency]
            dict set found $state $frequency $value
            puts [format "  left with A %s at %.0f GHz: %.2f fF" $state [expr {$frequency / 1e9}] [expr {$value * 1e15}]]
        }
    }
    puts [format "  estimate plus wiring for left: %.2f fF" [expr {$expected * 1e15}]]

    # Judge A low, where MN1 is off as its drain table has it, while A high adds its on channel
    set failures {}
    lassign [dict values [dict get $found low]] first second
    if {abs($first - $second) > $agreement * $second} {
        lappend failures [format "the probe gives %.2f fF and %.2f fF at its two frequencies" \
            [expr {$first * 1e15}] [expr {$second * 1e15}]]
    }
    if {abs($first - $expected) > $tolerance * $expected} {
        lappend failures [format "the probe gives %.2f fF, more than %.0f %% from %.2f fF" \
            [expr {$first * 1e15}] [expr {$tolerance * 100}] [expr {$expected * 1e15}]]
    }
    join $failures \n
} -result {}

cleanupTests
