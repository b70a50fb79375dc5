# Schematic and operating-point writers

namespace eval ::drainshift::netlist {
    variable ports {A Y VDDL VDDH VBB VSS}

    # The one-bit cell: name, kind, drain gate source body
    variable devices {
        MI1 pfet_01v8_lvt {abar A VDDL VDDL}
        MI2 nfet_01v8_lvt {abar A VSS pwell}
        MN1 nfet_01v8_lvt {left A VSS pwell}
        MN2 nfet_01v8_lvt {right abar VSS pwell}
        MP1 pfet_01v8 {left right left_source VDDH}
        MP2 pfet_01v8 {right left right_source VDDH}
        MP3 pfet_01v8 {left_source VSS VDDH VDDH}
        MP4 pfet_01v8 {right_source VSS VDDH VDDH}
        MO1 pfet_01v8 {Y left VDDH VDDH}
        MO2 nfet_01v8 {Y left VSS VSS}
    }

    # Resistors: name, kind, from, to, body
    variable resistors {
        RBB res_xhigh_po_0p35 VBB pwell VSS
    }

    # Source and drain extent of a drawn finger, in um
    variable diffusion 0.29
}

# Check that a record holds exactly the cell's devices
proc ::drainshift::netlist::match {record} {
    variable devices
    variable resistors
    set wanted {}
    foreach {name kind terminals} $devices {
        dict set wanted devices $name $kind
    }
    foreach {name kind from to body} $resistors {
        dict set wanted resistors $name $kind
    }

    # Check what the record gives, then what it lacks
    foreach {group word} {devices device resistors resistor} {
        dict for {name part} [dict get $record $group] {
            if {![dict exists $wanted $group $name]} {
                error "record has $word $name, which the cell does not use"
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
}

# Format a size in um without trailing noise
proc ::drainshift::netlist::Size {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Return the cell's SPICE text
proc ::drainshift::netlist::spice {record} {
    variable ports
    variable devices
    variable resistors
    variable diffusion
    match $record

    set cell [dict get $record cell]
    set source [file tail [dict get $record source]]
    set lines [list \
        "* $cell: one-bit level shifter" \
        "* Written by drainshift netlist from the sizing record $source. Do not edit." \
        "* One instance per drawn finger and per resistor segment, so the netlist holds what the layout draws." \
        "* The isolated p-well (pwell) lies in deep n-well tied to VDDH inside the cell." \
        "" \
        ".subckt $cell [join $ports]"]

    # Write each transistor finger
    foreach {name kind terminals} $devices {
        set device [dict get $record devices $name]
        set w [dict get $device w]
        set l [dict get $device l]
        set area [Size [expr {$w * $diffusion}]]
        set perimeter [Size [expr {2.0 * ($w + $diffusion)}]]
        for {set finger 1} {$finger <= [dict get $device fingers]} {incr finger} {
            lappend lines [format "X%s_%d %s sky130_fd_pr__%s w=%s l=%s ad=%s as=%s pd=%s ps=%s" \
                $name $finger [join $terminals] $kind [Size $w] [Size $l] \
                $area $area $perimeter $perimeter]
        }
    }

    # Write each resistor as a chain of segments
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

    lappend lines ".ends $cell" ""
    return [join $lines \n]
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
