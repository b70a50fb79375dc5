# Leaf cells of the one-bit shifter
#
# Run it in Magic's batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/leaf/draw.tcl
# Every leaf is painted here from the kit's rules and saved as layout/leaf/NAME.mag.
# Coordinates are in um. The layout guide's table of leaf cells lists what each
# leaf extracts to.

snap internal
set folder [file dirname [file normalize [info script]]]

# Paint one rectangle given in um, on the 5 nm grid
proc rect {layer x0 y0 x1 y1} {
    set grid {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend grid [expr {int(round($value * 200.0))}]
    }
    box values {*}$grid
    paint $layer
}

# Start an empty cell
proc start {name} {
    load $name -silent
    select top cell
    erase *
    box values 0 0 0 0
}

# Save a cell into the leaf folder
proc finish {name} {
    global folder
    select clear
    save [file join $folder $name]
    puts "drew $name"
}

# Draw one transistor finger
#
# The diffusion starts at the origin. The source contact column is on the
# left and the drain column on the right, each 0.055 um from its edge, so a
# finger mirrored about either column overlaps its neighbour exactly there.
# The source has its mcon and metal1 pad low and the drain high, which lets
# two metal1 straps run along a row of fingers. The gate leaves at the top
# through a poly pad 0.43 um wide, the pitch of 0.15 um fingers, whose pads
# therefore merge; the tiler joins the pads of longer fingers with a poly
# bar. The gate contact stands 0.19 um off n-diffusion and 0.235 um off
# p-diffusion (licon.14, licon.9 with psdm.5a). Where a gate is wider than
# the pad, its poly still runs 0.13 um past the diffusion (poly.8).
proc finger {name gate diffusion contact w l well {margin 0.18}} {
    start $name
    set xd [expr {0.56 + $l}]
    set gate_left 0.28
    set gate_right [expr {0.28 + $l}]
    set centre [expr {0.28 + $l / 2.0}]
    set gap [expr {$diffusion eq "ndiff" ? 0.19 : 0.235}]

    # Diffusion and gate
    rect $diffusion 0 0 $xd $w
    rect $gate $gate_left 0 $gate_right $w
    rect poly $gate_left -0.13 $gate_right 0
    rect poly $gate_left $w $gate_right [expr {$w + max($gap - 0.08, 0.13)}]

    # Gate pad and its contact
    set bottom [expr {$w + $gap}]
    set top [expr {$bottom + 0.17}]
    rect poly [expr {$centre - 0.215}] [expr {$bottom - 0.08}] [expr {$centre + 0.215}] [expr {$top + 0.08}]
    rect locali [expr {$centre - 0.215}] $bottom [expr {$centre + 0.215}] $top
    rect pc [expr {$centre - 0.085}] $bottom [expr {$centre + 0.085}] $top

    # Source and drain columns
    foreach left [list 0.055 [expr {$xd - 0.225}]] {
        set right [expr {$left + 0.17}]
        rect locali $left -0.02 $right [expr {$w + 0.02}]
        rect $contact $left 0.06 $right [expr {$w - 0.06}]
    }

    # Source pad low, drain pad high
    rect mcon 0.055 0.105 0.225 0.275
    rect metal1 0.025 0 0.255 0.38
    rect mcon [expr {$xd - 0.225}] [expr {$w - 0.275}] [expr {$xd - 0.055}] [expr {$w - 0.105}]
    rect metal1 [expr {$xd - 0.255}] [expr {$w - 0.38}] [expr {$xd - 0.025}] $w

    # Well around a p-channel finger
    if {$well ne ""} {
        rect $well [expr {-$margin}] [expr {-$margin}] [expr {$xd + $margin}] [expr {$w + $margin}]
    }
    finish $name
}

# Draw one tap unit, 0.48 um square, fully covered by li1 and metal1
#
# Units abut on every side, so rows, columns and rings of them stay legal.
proc tap {name diffusion contact well} {
    start $name
    rect $diffusion 0 0 0.48 0.48
    rect locali 0 0 0.48 0.48
    rect metal1 0 0 0.48 0.48
    rect $contact 0.155 0.155 0.325 0.325
    rect mcon 0.155 0.155 0.325 0.325
    if {$well ne ""} {
        rect $well -0.18 -0.18 0.66 0.66
    }
    finish $name
}

# Draw a piece of the deep n-well edge
#
# The deep n-well edge lies on y = 0 with the inside upwards. The n-well
# covers 0.4 um outside and 1.03 um inside the edge, and an n-tap unit sits
# on the edge. A side piece is one tap unit long; a corner piece covers the
# corner square out to 1.03 um in both directions.
proc ring_piece {name corner} {
    start $name
    if {$corner} {
        rect nwell -0.4 -0.4 1.03 1.03
        rect dnwell 0 0 1.03 1.03
    } else {
        rect nwell -0.18 -0.4 0.66 1.03
        rect dnwell 0 0 0.48 1.03
    }
    rect nsd 0 0 0.48 0.48
    rect locali 0 0 0.48 0.48
    rect metal1 0 0 0.48 0.48
    rect nsc 0.155 0.155 0.325 0.325
    rect mcon 0.155 0.155 0.325 0.325
    finish $name
}

# Draw one xhigh_po segment, 0.35 um wide, running up from the origin
#
# Each end is a 2.16 um poly-resistor contact head (licon.1c with li.5).
# Magic reports l as the uhrpoly body between the heads plus 0.16 um, so a
# body of 17.34 um extracts as l = 17.5, the length the record carries.
proc segment {name length} {
    start $name
    set top [expr {2.16 + $length}]
    rect xpc 0 0 0.35 2.16
    rect uhrpoly 0 2.16 0.35 $top
    rect xpc 0 $top 0.35 [expr {$top + 2.16}]
    finish $name
}

# Transistor fingers, named after the device and the drawn W x L
#
# An n-well round a 0.42 um finger keeps 0.21 um of margin, so that it is
# 0.84 um wide (nwell.1). The tap-ring rule's test cell places
# nfet_lvt_finger, which the cell itself no longer uses.
finger nfet_lvt_finger nfetlvt ndiff ndc 1.0 0.15 ""
finger nfet_lvt_1x0p5 nfetlvt ndiff ndc 1.0 0.5 ""
finger nfet_0p42x0p15 nfet ndiff ndc 0.42 0.15 ""
finger pfet_1x0p15 pfet pdiff pdc 1.0 0.15 nwell
finger pfet_0p42x0p15 pfet pdiff pdc 0.42 0.15 nwell 0.21
finger pfet_0p42x8 pfet pdiff pdc 0.42 8.0 nwell 0.21
finger pfet_lvt_1x0p35 pfetlvt pdiff pdc 1.0 0.35 nwell 0.56

# Taps and the deep n-well edge
tap ptap_strip psd psc ""
tap ntap_strip nsd nsc nwell
ring_piece dnwell_ring_side 0
ring_piece dnwell_ring_corner 1

# Body-bias resistor segment
segment rbb_segment 17.34

quit -noprompt
