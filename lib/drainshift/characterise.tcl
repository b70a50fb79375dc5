# Device characterisation: ID tables and Monte Carlo pairs

namespace eval ::drainshift::characterise {
    variable sections {tt ss ff sf fs}
    variable temperatures {0 27 85}

    # Sweeps in V. VDS 0.1 V is the threshold's point, so it lies on the grid.
    variable vgs_sweep {0 2.0 0.01}
    variable vds_sweep {0 2.0 0.05}
    variable body_steps {0 0.1 0.2 0.3 0.4}
    variable capacitance_vds 1.0

    # Limiter lengths in um that the sizer's grid reads, at the limiter's width
    variable limiter_lengths {8 10 12 14 16}

    # Kinds whose body is forward-biased in the cell
    variable biased {nfet_01v8_lvt}

    # Monte Carlo pairs: kinds, each kind's sizes (w l in um) and pairs per size
    # The kit draws pfet_01v8_lvt from L = 0.35 um, the input PMOS's length.
    variable pelgrom_kinds {nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable pelgrom_sizes {
        nfet_01v8_lvt {{1 0.15} {1 0.5} {2 1}}
        pfet_01v8 {{1 0.15} {1 0.5} {2 1}}
        pfet_01v8_lvt {{1 0.35} {1 0.5} {2 1}}
    }
    variable pelgrom_pairs 500
    variable pelgrom_seed 17

    # Threshold definition: drain current 100 nA x W/L at VDS 0.1 V
    variable threshold_current 100e-9
    variable threshold_vds 0.1
}

# Return the kit's combined model library
proc ::drainshift::characterise::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $path]} {
        error "the kit's model library $path does not exist"
    }
    return $path
}

# Make an empty run folder that holds one deck
proc ::drainshift::characterise::Deck {folder text} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    return $folder
}

# Write a file through a temporary name, so a failure leaves nothing
proc ::drainshift::characterise::Publish {path lines} {
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
    return $path
}

# Return the finger whose table stands for one finger of a device
# A series stack of identical fingers is swept as one finger of the stack's
# whole length. Two 0.42 x 8 um PMOS in series carried within 3 % of one
# 0.42 x 16 um PMOS at fs and sf, 0 C and tt, 85 C, with 0.4 to 1.8 V on the
# stack's drain.
proc ::drainshift::characterise::finger {device} {
    return [list [dict get $device kind] \
        [::drainshift::netlist::Size [dict get $device w]] \
        [::drainshift::netlist::Size [expr {[dict get $device l] * [dict get $device series]}]]]
}

# Return the distinct unit fingers of a record: kind, w and l
proc ::drainshift::characterise::fingers {record} {
    set found {}
    dict for {name device} [dict get $record devices] {
        set key [finger $device]
        if {$key ni $found} {
            lappend found $key
        }
    }
    return [lsort $found]
}

# Return the limiter fingers of the sizer's grid
proc ::drainshift::characterise::limiters {record} {
    variable limiter_lengths
    set limiter [dict get $record devices MP3]
    return [lmap length $limiter_lengths {
        list [dict get $limiter kind] [::drainshift::netlist::Size [dict get $limiter w]] [::drainshift::netlist::Size $length]
    }]
}

# Name a finger's table file
proc ::drainshift::characterise::name {finger} {
    lassign $finger kind w l
    return ${kind}_w${w}_l${l}
}

# Return the path of a finger's table at one corner
proc ::drainshift::characterise::table_path {folder section temperature finger} {
    return [file join $folder ${section}_$temperature [name $finger].table]
}

# Give a finger's drain and source geometry, as the netlist writer gives
# an inner finger of a row, whose two columns are shared
proc ::drainshift::characterise::Geometry {w} {
    lassign [::drainshift::netlist::side $w 1] area perimeter
    set area [::drainshift::netlist::Size $area]
    set perimeter [::drainshift::netlist::Size $perimeter]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Return the deck that sweeps every finger at one corner
# NMOS fingers sit between d, g and ground. PMOS fingers have their source
# at ground and see the mirrored gate and drain, so every table holds
# magnitudes. Forward-biased kinds take their body from b.
proc ::drainshift::characterise::table_deck {fingers section temperature} {
    variable capacitance_vds
    variable vgs_sweep
    variable vds_sweep
    variable body_steps
    variable biased
    set lines [list \
        "* ID tables at $section, $temperature C" \
        ".lib [library] $section" \
        ".temp $temperature" \
        "" \
        "* Sweep sources, with the PMOS gate and drain mirrored below ground" \
        "Vg g 0 0" \
        "Vd d 0 0" \
        "Vb b 0 0" \
        "Eg gp 0 g 0 -1" \
        "Ed dp 0 d 0 -1" \
        ""]
    set vectors {v(d)}
    set capacitances {}
    set gates {}
    set index 0
    foreach finger $fingers {
        lassign $finger kind w l
        incr index
        set geometry [Geometry $w]
        if {[string match n* $kind]} {
            set body [expr {$kind in $biased ? "b" : "0"}]
            lappend lines "Vm$index d drain$index 0" \
                "X$index drain$index g 0 $body sky130_fd_pr__$kind w=$w l=$l $geometry"
        } else {
            lappend lines "Vm$index drain$index dp 0" \
                "X$index drain$index gp 0 0 sky130_fd_pr__$kind w=$w l=$l $geometry"
        }
        lappend vectors "i(vm$index)"
        set device "@m.x$index.msky130_fd_pr__$kind"
        lappend capacitances "$device\[capbd\] + $device\[cgdo\]"
        lappend gates "$device\[cgg\]"
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=7" ""
    foreach step $body_steps {
        lappend lines "* Sweep VGS and VDS with the body at $step V" \
            "alter vb dc = $step" \
            "dc vg [join $vgs_sweep] vd [join $vds_sweep]" \
            "wrdata sweep_$step.txt [join $vectors]" ""
    }
    # Drain capacitance: junction and gate overlap, gate off, drain 1 V
    # Gate capacitance: read with the gate off and at 1 V
    lappend lines "* Read each finger's drain capacitance with the gate off and 1 V on the drain," \
        "* and its gate capacitance with the gate off and at 1 V" \
        "alter vd dc = $capacitance_vds"
    foreach step $body_steps {
        lappend lines "alter vb dc = $step"
        foreach {gate line} [list 0 drain_capacitance 0 gate_off $capacitance_vds gate_on] {
            set expressions [expr {$line eq "drain_capacitance" ? $capacitances : $gates}]
            if {$line ne "gate_off"} {
                lappend lines "alter vg dc = $gate" "op"
            }
            set names {}
            set index 0
            foreach expression $expressions {
                incr index
                lappend lines "let $line$index = $expression"
                lappend names "\$&$line$index"
            }
            lappend lines "echo \"$line $step [join $names]\""
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Read the drain capacitances that a corner's run printed, per finger
proc ::drainshift::characterise::Capacitances {folder count {key drain_capacitance}} {
    variable body_steps
    set text [::drainshift::runs::log $folder]
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^$key (\\S+) (.*)\$" $line -> step values]} {
            continue
        }
        if {[llength $values] != $count} {
            error "[file join $folder run.log]: '$line' does not hold $count capacitances"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                error "[file join $folder run.log]: '$line' holds '$value', not a capacitance"
            }
        }
        dict set found $step $values
    }
    foreach step $body_steps {
        if {![dict exists $found $step]} {
            error "[file join $folder run.log] has no $key line at VBS $step V"
        }
    }
    return $found
}

# Read one wrdata file into rows of numbers, checking its columns
proc ::drainshift::characterise::Rows {path columns} {
    if {![file exists $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {[llength $header] != [llength $columns] || [lrange $header 1 end] ne [lrange $columns 1 end]} {
        error "$path has columns '$header', not '$columns'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $columns]} {
            error "$path, line $number: '$line' has [llength $line] fields"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path, line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    return $rows
}

# Write every finger's table from one corner's sweeps
proc ::drainshift::characterise::Tables {folder fingers section temperature out} {
    variable capacitance_vds
    variable body_steps
    variable biased
    set columns [list v-sweep v(d)]
    for {set index 1} {$index <= [llength $fingers]} {incr index} {
        lappend columns i(vm$index)
    }

    # Read each body step's sweep and the drain capacitances once
    set capacitances [Capacitances $folder [llength $fingers]]
    set offs [Capacitances $folder [llength $fingers] gate_off]
    set ons [Capacitances $folder [llength $fingers] gate_on]
    set sweeps {}
    foreach step $body_steps {
        dict set sweeps $step [Rows [file join $folder sweep_$step.txt] $columns]
    }

    set written {}
    set index 0
    foreach finger $fingers {
        incr index
        lassign $finger kind w l
        set steps [expr {$kind in $biased ? $body_steps : [lrange $body_steps 0 0]}]
        set position [expr {$index - 1}]
        set drains [lmap step $steps {list $step [lindex [dict get $capacitances $step] $position]}]
        set gates [lmap step $steps {list $step [format %.6g [expr {([lindex [dict get $offs $step] $position] + [lindex [dict get $ons $step] $position]) / 2.0}]]}]
        set lines [list \
            "# drainshift ID table, written by drainshift characterise" \
            "# device $kind" \
            "# w $w" \
            "# l $l" \
            "# section $section" \
            "# temperature $temperature" \
            "# columns vgs vds vbs id" \
            "# drain_capacitance [join $drains]" \
            "# gate_capacitance [join $gates]" \
            "# For a PMOS every value is a magnitude: VSG, VSD, VBS and the source-to-drain current." \
            "# The capacitance lines give VBS and a capacitance in F at VDS $capacitance_vds V: the drain's junction and overlap with the gate off," \
            "# and the gate's own, the mean of the gate off and at $capacitance_vds V."]
        foreach step $steps {
            foreach row [dict get $sweeps $step] {
                lappend lines [format "%.4g %.4g %s %.7e" [lindex $row 0] [expr {abs([lindex $row 1])}] \
                    $step [lindex $row [expr {$index + 1}]]]
            }
        }
        lappend written [Publish [file join $out [name $finger].table] $lines]
    }
    return $written
}

# Sweep every finger of a record and the grid's limiters at every corner
proc ::drainshift::characterise::tables {record out jobs} {
    variable sections
    variable temperatures
    set fingers [lsort -unique [concat [fingers $record] [limiters $record]]]

    # Write one deck per corner
    set folders {}
    foreach section $sections {
        foreach temperature $temperatures {
            lappend folders [Deck [file join $out runs ${section}_$temperature] \
                [table_deck $fingers $section $temperature]]
        }
    }
    puts "characterise: [llength $fingers] fingers at [llength $folders] corners, [llength $folders] ngspice runs on $jobs jobs"

    # Run the corners, then write each finger's table
    ::drainshift::runs::parallel $folders $jobs characterise
    set written {}
    foreach folder $folders {
        ::drainshift::runs::log $folder
        lassign [split [file tail $folder] _] section temperature
        set tables [file join $out tables ${section}_$temperature]
        file mkdir $tables
        lappend written {*}[Tables $folder $fingers $section $temperature $tables]
    }
    return $written
}

# Return the deck of one Monte Carlo size: pairs of identical devices
# An ideal loop holds each device at the threshold current and VDS 0.1 V,
# so one operating point gives the threshold of every device. The kit
# draws each instance's mismatch when ngspice expands it.
proc ::drainshift::characterise::pelgrom_deck {kind w l pairs seed} {
    variable threshold_current
    variable threshold_vds
    set current [expr {$threshold_current * $w / $l}]
    set geometry [Geometry $w]
    if {[string match n* $kind]} {
        set supply 1.8
        set reference $threshold_vds
    } else {
        set supply -1.8
        set reference [expr {-$threshold_vds}]
    }
    set lines [list \
        "* Monte Carlo pairs: $kind w $w l $l, $pairs pairs" \
        ".lib [library] tt_mm" \
        ".option seed=$seed" \
        ".temp 27" \
        "" \
        "* Supply and the drain's set point" \
        "Vsupply supply 0 $supply" \
        "Vreference reference 0 $reference" \
        ""]
    for {set device 1} {$device <= 2 * $pairs} {incr device} {
        if {$supply > 0} {
            lappend lines "I$device supply d$device $current"
        } else {
            lappend lines "I$device d$device supply $current"
        }
        lappend lines \
            "E$device g$device 0 d$device reference 1e4" \
            "X$device d$device g$device 0 0 sky130_fd_pr__$kind w=$w l=$l $geometry"
    }
    set gates {}
    for {set device 1} {$device <= 2 * $pairs} {incr device} {
        lappend gates v(g$device)
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=7" "op" "wrdata gates.txt [join $gates]" ".endc" ".end" ""
    return [join $lines \n]
}

# Return the Monte Carlo sizes of one kind
proc ::drainshift::characterise::sizes {kind} {
    variable pelgrom_sizes
    if {![dict exists $pelgrom_sizes $kind]} {
        error "the Monte Carlo pairs give no sizes for $kind"
    }
    return [dict get $pelgrom_sizes $kind]
}

# Run every Monte Carlo size and write each device's threshold
proc ::drainshift::characterise::pairs {out jobs} {
    variable pelgrom_kinds
    variable pelgrom_sizes
    variable pelgrom_pairs
    variable pelgrom_seed
    # Give each size its own seed, so the sizes draw independent samples
    set folders {}
    set seeds {}
    set seed $pelgrom_seed
    foreach kind $pelgrom_kinds {
        foreach size [sizes $kind] {
            lassign $size w l
            set folder [Deck [file join $out runs [name [list $kind $w $l]]] \
                [pelgrom_deck $kind $w $l $pelgrom_pairs $seed]]
            dict set seeds $folder $seed
            lappend folders $folder
            incr seed
        }
    }
    puts "pelgrom: [llength $folders] sizes of $pelgrom_pairs pairs, [llength $folders] ngspice runs on $jobs jobs"
    ::drainshift::runs::parallel $folders $jobs pelgrom

    # Write the thresholds, one device a line, pairs in order
    set written {}
    foreach folder $folders {
        ::drainshift::runs::log $folder
        set columns [list v-sweep]
        for {set device 1} {$device <= 2 * $pelgrom_pairs} {incr device} {
            lappend columns v(g$device)
        }
        set rows [Rows [file join $folder gates.txt] $columns]
        if {[llength $rows] != 1} {
            error "[file join $folder gates.txt] holds [llength $rows] operating points, not 1"
        }
        set name [file tail $folder]
        regexp {^(.*)_w([^_]+)_l([^_]+)$} $name -> kind w l
        set lines [list \
            "# drainshift Monte Carlo thresholds, written by drainshift pelgrom" \
            "# device $kind" \
            "# w $w" \
            "# l $l" \
            "# section tt_mm" \
            "# temperature 27" \
            "# seed [dict get $seeds $folder]" \
            "# pairs $pelgrom_pairs" \
            "# columns vth" \
            "# Gate voltage at 100 nA x W/L and VDS 0.1 V, magnitudes for a PMOS; devices 2k-1 and 2k form pair k."]
        foreach value [lrange [lindex $rows 0] 1 end] {
            lappend lines [format %.7e [expr {abs($value)}]]
        }
        lappend written [Publish [file join $out $name.samples] $lines]
    }
    return $written
}
