# Schematic and operating-point writers

namespace eval ::drainshift::netlist {
    variable ports {A Y VDDL VDDH VBB VSS}

    # Devices of each load structure: name, kind, drain gate source body,
    # and the kind of the first contact column of the row the tiler draws.
    # The bypassed cell is the limited one with the bypasses of the load
    # study and their keying inverters.
    variable limited {
        MI1 pfet_01v8_lvt {abar A VDDL VDDL} source
        MI2 nfet_01v8_lvt {abar A VSS pwell} source
        MN1 nfet_01v8_lvt {left A VSS pwell} source
        MN2 nfet_01v8_lvt {right abar VSS pwell} source
        MP1 pfet_01v8 {left right left_source VDDH} source
        MP2 pfet_01v8 {right left right_source VDDH} source
        MP3 pfet_01v8 {left_source VSS VDDH VDDH} drain
        MP4 pfet_01v8 {right_source VSS VDDH VDDH} drain
        MO1 pfet_01v8 {Y left VDDH VDDH} drain
        MO2 nfet_01v8 {Y left VSS VSS} source
    }
    variable structures [dict create limited $limited bypassed [concat $limited {
        MB1 pfet_01v8 {left_source yb VDDH VDDH} drain
        MB2 pfet_01v8 {right_source yd VDDH VDDH} drain
        MY1 pfet_01v8 {yb Y VDDH VDDH} drain
        MY2 nfet_01v8 {yb Y VSS VSS} drain
        MD1 pfet_01v8 {yd yb VDDH VDDH} drain
        MD2 nfet_01v8 {yd yb VSS VSS} drain
    }]]

    # Devices that may be drawn as a series stack of fingers
    variable stackable {MP3 MP4}

    # Resistors: name, kind, from, to, body
    variable resistors {
        RBB res_xhigh_po_0p35 VBB pwell VSS
    }

    # Width of a drawn contact column in um. A column at a row's end
    # belongs to one finger, and a column between two mirrored fingers is
    # shared, so each of them gets half of its area and perimeter.
    variable column 0.28
}

# Return the device table of a record's load structure
proc ::drainshift::netlist::devices {record} {
    variable structures
    set loads [dict get $record loads]
    if {![dict exists $structures $loads]} {
        error "the netlist writer knows no load structure $loads"
    }
    return [dict get $structures $loads]
}

# Check that a record holds exactly the cell's devices
proc ::drainshift::netlist::match {record} {
    variable resistors
    variable stackable
    set wanted {}
    foreach {name kind terminals first} [devices $record] {
        dict set wanted devices $name $kind
    }
    foreach {name kind from to body} $resistors {
        dict set wanted resistors $name $kind
    }

    # Check what the record gives, then what it lacks
    foreach {group word} {devices device resistors resistor} {
        dict for {name part} [dict get $record $group] {
            if {![dict exists $wanted $group $name]} {
                error "record has $word $name, which the [dict get $record loads] cell does not use"
            }
            set kind [dict get $wanted $group $name]
            if {[dict get $part kind] ne $kind} {
                error "$word $name must be $kind, not [dict get $part kind]"
            }
        }
        dict for {name kind} [dict get $wanted $group] {
            if {![dict exists $record $group $name]} {
                error "record lacks $word $name"
            }
        }
    }

    # Stack only the limiters
    dict for {name device} [dict get $record devices] {
        if {[dict get $device series] > 1 && $name ni $stackable} {
            error "device $name cannot be drawn as a series stack; only [join $stackable { and }] can"
        }
    }
}

# Format a size in um without trailing noise
proc ::drainshift::netlist::Size {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Return the area and perimeter of one side of a finger
proc ::drainshift::netlist::side {w shared} {
    variable column
    set share [expr {$shared ? 0.5 : 1.0}]
    return [list [expr {$share * $column * $w}] [expr {$share * 2.0 * ($column + $w)}]]
}

# Return the drain and source geometry of each finger of a drawn row
# A row of mirrored fingers runs its columns S D S D ... when it starts
# with a source, and D S D S ... when it starts with a drain. Each finger
# and each stage of a limiter is drawn on its own, with no column shared.
proc ::drainshift::netlist::geometry {device first {alone 0}} {
    set w [dict get $device w]
    set count [dict get $device fingers]
    set result {}
    for {set finger 0} {$finger < $count} {incr finger} {
        set left_shared [expr {!$alone && $finger > 0}]
        set right_shared [expr {!$alone && $finger < $count - 1}]
        set source_left [expr {($finger % 2 == 0) == ($first eq "source")}]
        if {$source_left} {
            set source [side $w $left_shared]
            set drain [side $w $right_shared]
        } else {
            set drain [side $w $left_shared]
            set source [side $w $right_shared]
        }
        lappend result [list {*}$drain {*}$source]
    }
    return $result
}

# Return the drawn geometry of each finger of one device of a record
proc ::drainshift::netlist::sides {record name} {
    foreach {device kind terminals first} [devices $record] {
        if {$device eq $name} {
            return [geometry [dict get $record devices $name] $first [Alone $name]]
        }
    }
    error "the [dict get $record loads] cell has no device $name"
}

# Tell whether a device's fingers are drawn each on its own
proc ::drainshift::netlist::Alone {name} {
    variable stackable
    return [expr {$name in $stackable}]
}

# Format a finger's geometry as instance parameters
proc ::drainshift::netlist::areas {sides} {
    lassign $sides ad pd as ps
    return [format "ad=%s as=%s pd=%s ps=%s" [Size $ad] [Size $as] [Size $pd] [Size $ps]]
}

# Return one instance line per transistor finger, or per stage of a stacked finger
proc ::drainshift::netlist::transistors {record} {
    set lines {}
    foreach {name kind terminals first} [devices $record] {
        set device [dict get $record devices $name]
        lassign $terminals drain gate source body
        set stages [dict get $device series]
        set finger 0
        foreach sides [geometry $device $first [Alone $name]] {
            incr finger
            set sizes [format "w=%s l=%s %s" [Size [dict get $device w]] [Size [dict get $device l]] [areas $sides]]
            if {$stages == 1} {
                lappend lines "X${name}_$finger $drain $gate $source $body sky130_fd_pr__$kind $sizes"
                continue
            }
            set top $drain
            for {set stage 1} {$stage <= $stages} {incr stage} {
                set bottom [expr {$stage == $stages ? $source : "[string tolower $name]_${finger}_$stage"}]
                lappend lines "X${name}_${finger}_$stage $top $gate $bottom $body sky130_fd_pr__$kind $sizes"
                set top $bottom
            }
        }
    }
    return $lines
}

# Return one instance line per resistor segment, each resistor a chain
proc ::drainshift::netlist::chains {record} {
    variable resistors
    set lines {}
    foreach {name kind from to body} $resistors {
        set resistor [dict get $record resistors $name]
        set count [dict get $resistor segments]
        set previous $from
        for {set segment 1} {$segment <= $count} {incr segment} {
            set next [expr {$segment == $count ? $to : "[string tolower $name]_$segment"}]
            lappend lines [format "X%s_%d %s %s %s sky130_fd_pr__%s l=%s" \
                $name $segment $previous $next $body $kind [Size [dict get $resistor l]]]
            set previous $next
        }
    }
    return $lines
}

# Return the cell's SPICE text, or a tile's when the record has more than one bit
proc ::drainshift::netlist::spice {record} {
    variable ports
    if {[dict exists $record bits] && [dict get $record bits] > 1} {
        return [::drainshift::tile::spice $record]
    }
    match $record

    set cell [dict get $record cell]
    set source [file tail [dict get $record source]]
    set lines [list \
        "* $cell: one-bit level shifter with [dict get $record loads] loads" \
        "* Written by drainshift netlist from the sizing record $source. Do not edit." \
        "* One instance per drawn finger and per resistor segment, so the netlist holds what the layout draws." \
        "* Each finger carries the drain and source areas and perimeters that the tiler draws." \
        "* The isolated p-well (pwell) lies in deep n-well tied to VDDH inside the cell." \
        "" \
        ".subckt $cell [join $ports]"]

    lappend lines {*}[transistors $record] {*}[chains $record] ".ends $cell" ""
    return [join $lines \n]
}

# Return the ports of a cell's .subckt line in a netlist's text
proc ::drainshift::netlist::order {text cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> order]} {
        error "the netlist holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $order]
}

# Return the operating-point text that the benches include
proc ::drainshift::netlist::operating_point {record} {
    set source [file tail [dict get $record source]]
    set lines [list \
        "* [dict get $record cell] operating point" \
        "* Written by drainshift netlist from the sizing record $source. Do not edit." \
        [format ".param vbb = %s" [Size [dict get $record vbb]]] \
        ""]
    return [join $lines \n]
}

# Write both files through temporary names, so a failure leaves nothing
proc ::drainshift::netlist::write {record folder} {
    set cell [dict get $record cell]
    set files [dict create \
        [file join $folder $cell.spice] [spice $record] \
        [file join $folder operating_point.spice] [operating_point $record]]
    file mkdir $folder
    dict for {path text} $files {
        set channel [open $path.part w]
        puts -nonewline $channel $text
        close $channel
    }
    dict for {path text} $files {
        file rename -force $path.part $path
    }
    return [dict keys $files]
}
