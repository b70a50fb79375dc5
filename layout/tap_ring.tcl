# Deep n-well tap-ring rule
#
# Run from the repository's root in Magic's batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tap_ring.tcl
# DRAINSHIFT_LAYOUT names the .mag file to judge (default
# build/shifter/shifter.mag) and DRAINSHIFT_OUT a scratch folder for its
# flattened copy (default build/tap_ring). Subcells are looked up beside the
# layout and in layout/leaf.
#
# Every nfet_01v8_lvt gate counts as a forward-biased NMOS, since the cell's
# only lvt NMOS are the devices in the isolated p-well. Each must lie wholly
# in deep n-well, inside a closed ring of p-taps that lies in the deep n-well,
# inside a closed ring of n-taps and inside a closed ring of n-well. A ring
# is closed when no path of free grid cells leads from outside the cell to
# the gate, so a gap of one grid step opens it. The rule prints one line per
# failure and a last line "tap_ring: pass" or "tap_ring: fail", and exits 1
# on a failure.

namespace eval ::tap_ring {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable leaves [file join $root layout leaf]

    # Layers of each part, as Magic saves them
    variable layers {
        gate {nmoslvt}
        deep {dnwell}
        ptap {psubdiff psubdiffcont}
        ntap {nsubdiff nsubdiffcont}
        well {nwell}
    }
}

# Read a saved .mag file into a dict of part -> list of rectangles
proc ::tap_ring::read_rects {path} {
    variable layers
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set part_of {}
    dict for {part names} $layers {
        foreach name $names {
            dict set part_of $name $part
        }
    }
    set rects [dict create scale 0.01]
    dict for {part names} $layers {
        dict set rects $part {}
    }
    set part ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            dict set rects scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            set part [expr {[dict exists $part_of $section] ? [dict get $part_of $section] : ""}]
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            if {$part ne ""} {
                dict lappend rects $part [list $x0 $y0 $x1 $y1]
            }
        } elseif {$part ne ""} {
            error "cannot read the flattened layout $path: \"$line\" under a judged layer"
        }
    }
    return $rects
}

# Group rectangles that touch or overlap into shapes, each a list of rectangles
proc ::tap_ring::shapes {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] a0 b0 a1 b1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] c0 d0 c1 d1
            set overlap_x [expr {min($a1, $c1) - max($a0, $c0)}]
            set overlap_y [expr {min($b1, $d1) - max($b0, $d0)}]
            if {$overlap_x >= 0 && $overlap_y >= 0 && $overlap_x + $overlap_y > 0} {
                set first [Find parent $i]
                set second [Find parent $j]
                set parent($first) $second
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [Find parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

# Return the first member of a rectangle's group
proc ::tap_ring::Find {array_name i} {
    upvar 1 $array_name parent
    while {$parent($i) != $i} {
        set i $parent($i)
    }
    return $i
}

# Return the sorted, distinct edges of rectangles along one axis
proc ::tap_ring::edges {rects axis} {
    set values {}
    foreach rect $rects {
        if {$axis eq "x"} {
            lappend values [lindex $rect 0] [lindex $rect 2]
        } else {
            lappend values [lindex $rect 1] [lindex $rect 3]
        }
    }
    return [lsort -integer -unique $values]
}

# Return the index of a grid line
#
# The grid is built from every rectangle it is asked about, so each edge is
# one of its lines.
proc ::tap_ring::slot {edges value} {
    set index [lsearch -exact -integer -sorted $edges $value]
    if {$index < 0} {
        error "edge $value is not a grid line"
    }
    return $index
}

# Mark the grid cells that rectangles cover
#
# The grid's lines are the rectangles' own edges, so a gap of any width
# between two rectangles is at least one free cell.
proc ::tap_ring::raster {rects xs ys} {
    set covered {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set i0 [slot $xs $x0]
        set i1 [slot $xs $x1]
        set j0 [slot $ys $y0]
        set j1 [slot $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                dict set covered $i,$j 1
            }
        }
    }
    return $covered
}

# Tell whether a box lies wholly inside the union of rectangles
proc ::tap_ring::inside {box rects} {
    set parts [concat [list $box] $rects]
    set xs [edges $parts x]
    set ys [edges $parts y]
    set covered [raster $rects $xs $ys]
    lassign $box x0 y0 x1 y1
    for {set i [slot $xs $x0]} {$i < [slot $xs $x1]} {incr i} {
        for {set j [slot $ys $y0]} {$j < [slot $ys $y1]} {incr j} {
            if {![dict exists $covered $i,$j]} {
                return 0
            }
        }
    }
    return 1
}

# Return the boxes, of those given, that a closed ring of walls encloses
#
# Free cells are flooded from a frame one cell wide around everything. A box
# is enclosed when the flood reaches none of its cells.
proc ::tap_ring::enclosed {boxes walls} {
    set all [concat $boxes $walls]
    if {![llength $walls]} {
        return {}
    }
    set xs [edges $all x]
    set ys [edges $all y]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set covered [raster $walls $xs $ys]

    # Flood the free cells from the frame
    set reached [dict create 0,0 1]
    set queue [list {0 0}]
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows} {
                    continue
                }
                if {[dict exists $reached $a,$b] || [dict exists $covered $a,$b]} {
                    continue
                }
                dict set reached $a,$b 1
                lappend next [list $a $b]
            }
        }
        set queue $next
    }

    # Keep the boxes that the flood did not reach
    set kept {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set open 0
        for {set i [slot $xs $x0]} {$i < [slot $xs $x1] && !$open} {incr i} {
            for {set j [slot $ys $y0]} {$j < [slot $ys $y1]} {incr j} {
                if {[dict exists $reached $i,$j]} {
                    set open 1
                    break
                }
            }
        }
        if {!$open} {
            lappend kept $box
        }
    }
    return $kept
}

# Clip rectangles to the union of others
proc ::tap_ring::clip {rects masks} {
    set clipped {}
    foreach rect $rects {
        lassign $rect a0 b0 a1 b1
        foreach mask $masks {
            lassign $mask c0 d0 c1 d1
            set x0 [expr {max($a0, $c0)}]
            set y0 [expr {max($b0, $d0)}]
            set x1 [expr {min($a1, $c1)}]
            set y1 [expr {min($b1, $d1)}]
            if {$x1 > $x0 && $y1 > $y0} {
                lappend clipped [list $x0 $y0 $x1 $y1]
            }
        }
    }
    return $clipped
}

# Return the bounding box of a shape
proc ::tap_ring::bounds {shape} {
    set box [lindex $shape 0]
    foreach rect $shape {
        lassign $box a0 b0 a1 b1
        lassign $rect c0 d0 c1 d1
        set box [list [expr {min($a0, $c0)}] [expr {min($b0, $d0)}] \
            [expr {max($a1, $c1)}] [expr {max($b1, $d1)}]]
    }
    return $box
}

# Judge the rectangles of a flattened cell, and return the failures
proc ::tap_ring::judge {rects} {
    set scale [dict get $rects scale]
    set gates [lmap shape [shapes [dict get $rects gate]] {bounds $shape}]
    set deep [dict get $rects deep]
    set failures {}

    # Name each gate by its centre in um
    set names {}
    foreach gate $gates {
        lassign $gate x0 y0 x1 y1
        dict set names $gate [format "(%.3f, %.3f)" \
            [expr {($x0 + $x1) / 2.0 * $scale}] [expr {($y0 + $y1) / 2.0 * $scale}]]
    }

    # Check each gate against the deep n-well
    foreach gate $gates {
        if {![inside $gate $deep]} {
            lappend failures "forward-biased NMOS at [dict get $names $gate] lies outside the deep n-well"
        }
    }

    # Check the three rings
    set rings [list \
        "p-tap ring in the deep n-well" [clip [dict get $rects ptap] $deep] \
        "n-tap ring" [dict get $rects ntap] \
        "n-well ring" [dict get $rects well]]
    foreach {ring walls} $rings {
        set kept [enclosed $gates $walls]
        foreach gate $gates {
            if {$gate ni $kept} {
                lappend failures "forward-biased NMOS at [dict get $names $gate] is not inside a closed $ring"
            }
        }
    }
    return [list [llength $gates] $failures]
}

# Load a layout, flatten it and judge it
proc ::tap_ring::run {layout out} {
    variable leaves
    if {![file readable $layout]} {
        error "cannot load the layout: $layout cannot be read"
    }
    set channel [open $layout r]
    set head [gets $channel]
    close $channel
    if {$head ne "magic"} {
        error "cannot load the layout: $layout is not a Magic file"
    }

    # Load the cell with its subcells
    set folder [file dirname [file normalize $layout]]
    set cell [file rootname [file tail $layout]]
    addpath $folder
    addpath $leaves
    load [file join $folder $cell] -silent
    foreach name [cellname list allcells] {
        if {$name in [list "(UNNAMED)" $cell]} {
            continue
        }
        if {![file readable [file join $folder $name.mag]] && ![file readable [file join $leaves $name.mag]]} {
            error "cannot load the layout: subcell $name is in neither $folder nor $leaves"
        }
    }

    # Flatten into a scratch cell and save it
    file mkdir $out
    set flat tap_ring_flat
    select top cell
    flatten -nolabels $flat
    load $flat -silent
    save [file join [file normalize $out] $flat]
    set rects [read_rects [file join $out $flat.mag]]

    lassign [judge $rects] count failures
    puts "tap_ring: judged $count forward-biased NMOS in $layout"
    if {!$count} {
        lappend failures "found no forward-biased NMOS, so nothing was judged"
    }
    return $failures
}

# Run, and exit non-zero on any failure
snap internal
set layout [expr {[info exists env(DRAINSHIFT_LAYOUT)] ? $env(DRAINSHIFT_LAYOUT) : "build/shifter/shifter.mag"}]
set out [expr {[info exists env(DRAINSHIFT_OUT)] ? $env(DRAINSHIFT_OUT) : "build/tap_ring"}]
if {[catch {::tap_ring::run $layout $out} failures]} {
    set failures [list $failures]
}
foreach failure $failures {
    puts "tap_ring: $failure"
}
if {[llength $failures]} {
    puts "tap_ring: fail"
    exit 1
}
puts "tap_ring: pass"
quit -noprompt
