# Sizing record reader

namespace eval ::drainshift::record {
    namespace export read validate

    # The specification's operating ranges
    variable ranges {
        vddl {0.45 0.6}
        vddh {1.62 1.98}
        vbb  {0.0 0.4}
    }

    variable kits {sky130}

    # Bits of a tile, as far as the tiler draws and checks them
    variable bits {1 8}

    # Load structures: plain limiters, or limiters bypassed by the output phase
    variable structures {limited bypassed}

    # Device kinds that have a leaf cell
    variable kinds {nfet_01v8_lvt nfet_01v8 pfet_01v8 pfet_01v8_lvt}
    variable resistor_kinds {res_xhigh_po_0p35}

    variable record
}

# Read a record file into a dictionary
proc ::drainshift::record::read {path} {
    variable record
    if {![file exists $path]} {
        error "record $path does not exist"
    }
    if {![file readable $path] || [file isdirectory $path]} {
        error "record $path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set record [dict create source $path devices {} resistors {}]

    # Evaluate in a safe interpreter that knows only the record's words
    set interpreter [interp create -safe]
    foreach command [$interpreter eval {info commands}] {
        $interpreter hide $command
    }
    foreach word {cell kit bits slice vddl vddh load vbb loads device resistor} {
        $interpreter alias $word ::drainshift::record::Word $word
    }
    # Run one whole command at a time, so an error names its line
    set command ""
    set number 0
    set first 1
    set failed 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set first $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[catch {$interpreter eval $command} message]} {
            set failed 1
            break
        }
        set command ""
    }
    interp delete $interpreter
    if {!$failed && [string trim $command] ne ""} {
        set failed 1
        set message "missing close-brace or quote"
    }
    if {$failed} {
        error "record $path, line $first: $message"
    }

    # Take plain limiters and one bit when the record names neither
    if {![dict exists $record loads]} {
        dict set record loads limited
    }
    if {![dict exists $record bits]} {
        dict set record bits 1
    }

    validate $record
    return $record
}

# Store one word of the record
proc ::drainshift::record::Word {word args} {
    variable record
    switch -- $word {
        cell - kit - slice {
            Expect $word $args 1
            Once $word
            dict set record $word [lindex $args 0]
        }
        bits {
            Expect $word $args 1
            Once $word
            set value [lindex $args 0]
            if {![regexp {^[0-9]+$} $value]} {
                error "bits is not a whole number: $value"
            }
            dict set record bits [Bits [scan $value %d]]
        }
        loads {
            Expect $word $args 1
            Once $word
            dict set record $word [lindex $args 0]
        }
        load - vbb {
            Expect $word $args 1
            Once $word
            dict set record $word [Number $word [lindex $args 0]]
        }
        vddl - vddh {
            Expect $word $args 2
            Once $word
            lassign $args low high
            dict set record $word [list [Number $word $low] [Number $word $high]]
        }
        device {
            if {[llength $args] < 2} {
                error "device needs a name and a kind"
            }
            set args [lassign $args name kind]
            if {[dict exists $record devices $name]} {
                error "device $name is given twice"
            }
            set options [Options "device $name" $args {-w -l -fingers} {-series 1}]
            dict set record devices $name [dict create kind $kind \
                w [Number "device $name -w" [dict get $options -w]] \
                l [Number "device $name -l" [dict get $options -l]] \
                fingers [Count "device $name -fingers" [dict get $options -fingers]] \
                series [Count "device $name -series" [dict get $options -series]]]
        }
        resistor {
            if {[llength $args] < 2} {
                error "resistor needs a name and a kind"
            }
            set args [lassign $args name kind]
            if {[dict exists $record resistors $name]} {
                error "resistor $name is given twice"
            }
            set options [Options "resistor $name" $args {-l -segments}]
            dict set record resistors $name [dict create kind $kind \
                l [Number "resistor $name -l" [dict get $options -l]] \
                segments [Count "resistor $name -segments" [dict get $options -segments]]]
        }
    }
    return
}

proc ::drainshift::record::Expect {word values count} {
    if {[llength $values] != $count} {
        error "$word takes $count value[expr {$count == 1 ? {} : {s}}], not [llength $values]"
    }
}

proc ::drainshift::record::Once {word} {
    variable record
    if {[dict exists $record $word]} {
        error "$word is given twice"
    }
}

# Check a tile's bit count against the range that the tiler draws
proc ::drainshift::record::Bits {count} {
    variable bits
    lassign $bits least most
    if {$count < $least || $count > $most} {
        error "bits $count lies outside $least to $most"
    }
    return $count
}

proc ::drainshift::record::Number {what value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what is not a number: $value"
    }
    return [expr {double($value)}]
}

proc ::drainshift::record::Count {what value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what is not a positive whole number: $value"
    }
    return [expr {int($value)}]
}

# Parse -key value pairs: every key is required, and each optional one
# takes its default when it is left out
proc ::drainshift::record::Options {what words keys {optional {}}} {
    if {[llength $words] % 2} {
        error "$what has an option without a value"
    }
    set options $optional
    foreach {key value} $words {
        if {$key ni $keys && ![dict exists $optional $key]} {
            error "$what has an unknown option $key"
        }
        dict set options $key $value
    }
    foreach key $keys {
        if {![dict exists $options $key]} {
            error "$what lacks $key"
        }
    }
    return $options
}

# Check a record against the specification's ranges
proc ::drainshift::record::validate {record} {
    variable ranges
    variable kits
    variable kinds
    variable resistor_kinds
    variable structures

    foreach word {cell kit vddl vddh load vbb} {
        if {![dict exists $record $word]} {
            error "record lacks $word"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $record cell]]} {
        error "cell name [dict get $record cell] is not a plain identifier"
    }
    if {[dict get $record kit] ni $kits} {
        error "kit [dict get $record kit] is not supported (known: [join $kits {, }])"
    }
    if {[dict get $record loads] ni $structures} {
        error "loads [dict get $record loads] is not a load structure (known: [join $structures {, }])"
    }

    # A tile's target names its bit and gives no devices of its own
    set bits [expr {[dict exists $record bits] ? [Bits [dict get $record bits]] : 1}]
    if {[dict exists $record slice]} {
        if {$bits == 1} {
            error "slice names the bit of a tile, but the record has one bit"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $record slice]]} {
            error "slice [dict get $record slice] is not a plain identifier"
        }
        if {[dict size [dict get $record devices]] || [dict size [dict get $record resistors]]} {
            error "a tile's target takes its devices from its slice [dict get $record slice] and gives none"
        }
    }

    # Supplies within the specification
    foreach supply {vddl vddh} {
        lassign [dict get $ranges $supply] least most
        lassign [dict get $record $supply] low high
        if {$low > $high} {
            error "$supply range $low to $high is reversed"
        }
        if {$low < $least || $high > $most} {
            error "$supply range $low to $high V lies outside the specification's $least to $most V"
        }
    }

    lassign [dict get $ranges vbb] least most
    set vbb [dict get $record vbb]
    if {$vbb < $least || $vbb > $most} {
        error "vbb $vbb V lies outside $least to $most V"
    }
    if {[dict get $record load] <= 0} {
        error "load [dict get $record load] F is not positive"
    }

    # Devices and resistors
    dict for {name device} [dict get $record devices] {
        if {[dict get $device kind] ni $kinds} {
            error "device $name has unknown kind [dict get $device kind]"
        }
        foreach size {w l} {
            if {[dict get $device $size] <= 0} {
                error "device $name has $size [dict get $device $size], which is not positive"
            }
        }
    }
    dict for {name resistor} [dict get $record resistors] {
        if {[dict get $resistor kind] ni $resistor_kinds} {
            error "resistor $name has unknown kind [dict get $resistor kind]"
        }
        if {[dict get $resistor l] <= 0} {
            error "resistor $name has l [dict get $resistor l], which is not positive"
        }
    }
    return $record
}
