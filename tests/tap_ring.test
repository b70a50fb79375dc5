# Tap-ring rule tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Write a variant of the closed test cell with some of its lines replaced
proc variant {name replacements} {
    global cases
    set channel [open [file join $cases tap_ring_closed.mag] r]
    set text [read $channel]
    close $channel
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "the closed test cell has no line \"$old\""
        }
        set text [string map [list $old $new] $text]
    }
    set folder [scratch tap-ring-$name]
    set path [file join $folder $name.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the rule and return its exit code and its lines
proc rule {layout} {
    puts "tap-ring rule on [file tail $layout]"
    lassign [drainshift tap-ring $layout -out [scratch tap-ring-run]] code output
    return [list $code [lsearch -all -inline [split $output \n] tap_ring:*]]
}

# The sized cell
test tap-ring-default "the sized cell passes with every pocket device judged" -body {
    set folder [scratch tap-ring-default]
    lassign [drainshift layout [file join $root build shifter record.tcl] -out $folder] code output
    set record [::drainshift::record::read [file join $root build shifter record.tcl]]
    set expected 0
    dict for {name device} [dict get $record devices] {
        if {[dict get $device kind] eq "nfet_01v8_lvt"} {
            incr expected [dict get $device fingers]
        }
    }
    lassign [rule [file join $folder shifter.mag]] code lines
    list $code [expr {[lindex $lines 0] eq "tap_ring: judged $expected forward-biased NMOS in [file join $folder shifter.mag]"}] \
        [lindex $lines end]
} -result {0 1 {tap_ring: pass}}

# The eight-bit tile, drawn from its sized record
proc tile_layout {} {
    global root tile
    if {![info exists tile]} {
        set folder [scratch tap-ring-tile]
        lassign [drainshift layout [file join $root build shifter8 record.tcl] -out $folder] code output
        if {$code} {
            error "the tile's tiler failed: $output"
        }
        set tile [file join $folder shifter8.mag]
    }
    return $tile
}

# Return the lvt fingers of a record's bit
proc lvt_fingers {path} {
    set count 0
    dict for {name device} [dict get [::drainshift::record::read $path] devices] {
        if {[dict get $device kind] eq "nfet_01v8_lvt"} {
            incr count [dict get $device fingers]
        }
    }
    return $count
}

test tap-ring-tile "the tile passes, judging eight times the one-bit cell's fingers" -body {
    set layout [tile_layout]
    set bit [lvt_fingers [file join $root build shifter record.tcl]]
    lassign [rule $layout] code lines
    list $code [expr {[lindex $lines 0] eq "tap_ring: judged [expr {8 * $bit}] forward-biased NMOS in $layout"}] \
        [lindex $lines end]
} -result {0 1 {tap_ring: pass}}

# Open the shared p-tap ring by one grid step under the n-tap column
# between the first two slices
#
# The columns stand between the slices, so the ring's top unit under the
# first column lies at the first slices' boundary. Shifting that unit right
# by one grid step leaves a gap of one step on its left.
test tap-ring-tile-gap "a gap of one grid step in the shared p-tap ring between two slices fails" -body {
    set layout [tile_layout]
    set channel [open $layout r]
    set text [read $channel]
    close $channel

    # Find the n-tap columns inside the deep n-well and the ring's top units
    set columns {}
    set ring {}
    foreach {all leaf instance x y} [regexp -all -inline -line \
        {^use (ntap_strip|ptap_strip) (\S+)\ntimestamp \d+\ntransform 1 0 (-?\d+) 0 1 (-?\d+)$} $text] {
        if {$leaf eq "ntap_strip" && $y > 0} {
            dict incr columns $x
        } elseif {$leaf eq "ptap_strip" && $y > 0} {
            dict lappend ring $y [list $x $instance]
        }
    }
    set column [lindex [lsort -integer [dict keys [dict filter $columns script {x count} {expr {$count > 4}}]]] 0]
    set top [lindex [lsort -integer [dict keys $ring]] end]
    set unit ""
    foreach pair [dict get $ring $top] {
        lassign $pair x instance
        if {$x <= $column + 48 && $column + 48 < $x + 96} {
            set unit $pair
        }
    }
    if {$unit eq ""} {
        error "no unit of the ring's top edge lies under the n-tap column at $column"
    }
    lassign $unit x instance
    set old "use ptap_strip $instance\ntimestamp"
    set start [string first $old $text]
    set line [string first "transform 1 0 $x 0 1 $top" $text $start]
    set text [string replace $text $line [expr {$line + [string length "transform 1 0 $x 0 1 $top"] - 1}] \
        "transform 1 0 [expr {$x + 1}] 0 1 $top"]
    set path [file join [file dirname $layout] shifter8_gap.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    rule $path
} -match glob -result {1 {{tap_ring: judged * forward-biased NMOS *} {* is not inside a closed p-tap ring in the deep n-well} * {tap_ring: fail}}}

# Inputs that cannot be judged
test tap-ring-missing "a missing layout fails" -body {
    rule [file join $cases no_such_layout.mag]
} -match glob -result {1 {{tap_ring: judged 0 *} {tap_ring: cannot load the layout: * cannot be read} {tap_ring: fail}}}

test tap-ring-empty "an empty layout fails with a count of zero" -body {
    rule [file join $cases tap_ring_empty.mag]
} -match glob -result {1 {{tap_ring: judged 0 *} {tap_ring: found no forward-biased NMOS, so nothing was judged} {tap_ring: fail}}}

test tap-ring-garbled "a file that is not a Magic layout fails" -body {
    rule [file join $cases tap_ring_garbled.mag]
} -match glob -result {1 {{tap_ring: judged 0 *} {tap_ring: cannot load the layout: * is not a Magic file} {tap_ring: fail}}}

test tap-ring-missing-leaf "a layout whose subcell cannot be found fails" -body {
    rule [file join $cases tap_ring_missing_leaf.mag]
} -match glob -result {1 {{tap_ring: judged 0 *} {tap_ring: cannot load the layout: subcell nosuchleaf is in neither *} {tap_ring: fail}}}

# Geometry of the closed test cell and its variants
test tap-ring-closed "the closed test cell passes, reading its finger from the leaf" -body {
    rule [file join $cases tap_ring_closed.mag]
} -match glob -result {0 {{tap_ring: judged 1 *} {tap_ring: pass}}}

test tap-ring-outside "an lvt finger outside the deep n-well fails" -body {
    set path [variant outside {
        "<< end >>" "use nfet_lvt_finger nfet_lvt_finger_1\ntimestamp 0\ntransform 1 0 2400 0 1 650\nbox 0 0 142 288\n<< end >>"
    }]
    lassign [rule $path] code lines
    list $code [lrange $lines 0 1]
} -match glob -result {1 {{tap_ring: judged 2 *} {tap_ring: forward-biased NMOS at (12.355, 3.750) lies outside the deep n-well}}}

test tap-ring-no-deep "a cell without deep n-well fails on the well and on the p-tap ring" -body {
    rule [variant no-deep {"<< dnwell >>\nrect 0 0 2000 1600\n" ""}]
} -match glob -result {1 {{tap_ring: judged 1 *} {* lies outside the deep n-well} {* is not inside a closed p-tap ring in the deep n-well} {tap_ring: fail}}}

test tap-ring-ptap-gap "a gap of one grid step in the p-tap ring fails" -body {
    rule [variant ptap-gap {"rect 480 480 1520 576" "rect 480 480 1000 576\nrect 1001 480 1520 576"}]
} -match glob -result {1 {{tap_ring: judged 1 *} {* is not inside a closed p-tap ring in the deep n-well} {tap_ring: fail}}}

test tap-ring-ptap-gap-vertical "a gap of one grid step in a side of the p-tap ring fails" -body {
    rule [variant ptap-side {"rect 1424 576 1520 1024" "rect 1424 576 1520 800\nrect 1424 801 1520 1024"}]
} -match glob -result {1 {{tap_ring: judged 1 *} {* is not inside a closed p-tap ring in the deep n-well} {tap_ring: fail}}}

test tap-ring-ntap-gap "a gap of one grid step in the n-tap ring fails" -body {
    rule [variant ntap-gap {"rect 0 96 96 1504" "rect 0 96 96 800\nrect 0 801 96 1504"}]
} -match glob -result {1 {{tap_ring: judged 1 *} {* is not inside a closed n-tap ring} {tap_ring: fail}}}

test tap-ring-nwell-gap "a gap of one grid step in the n-well ring fails" -body {
    rule [variant nwell-gap {"rect -80 -80 2080 400" "rect -80 -80 1000 400\nrect 1001 -80 2080 400"}]
} -match glob -result {1 {{tap_ring: judged 1 *} {* is not inside a closed n-well ring} {tap_ring: fail}}}

test tap-ring-ptap-outside-deep "a p-tap ring that lies outside the deep n-well does not count" -body {
    rule [variant ptap-outside {"rect 0 0 2000 1600" "rect 0 0 2000 400\nrect 0 1200 2000 1600\nrect 0 400 400 1200\nrect 1600 400 2000 1200\nrect 900 650 1042 938"}]
} -match glob -result {1 {{tap_ring: judged 1 *} {* is not inside a closed p-tap ring in the deep n-well} {tap_ring: fail}}}

test tap-ring-strip "a ring closed by an abutting tap strip passes" -body {
    rule [variant strip {
        "rect 480 480 1520 576" "rect 480 480 952 576\nrect 1048 480 1520 576"
        "<< end >>" "use ptap_strip ptap_strip_0\ntimestamp 0\ntransform 1 0 952 0 1 480\nbox 0 0 96 96\n<< end >>"
    }]
} -match glob -result {0 {{tap_ring: judged 1 *} {tap_ring: pass}}}

test tap-ring-strip-short "a tap strip that stops one grid step short of the ring fails" -body {
    rule [variant strip-short {
        "rect 480 480 1520 576" "rect 480 480 951 576\nrect 1048 480 1520 576"
        "<< end >>" "use ptap_strip ptap_strip_0\ntimestamp 0\ntransform 1 0 952 0 1 480\nbox 0 0 96 96\n<< end >>"
    }]
} -match glob -result {1 {{tap_ring: judged 1 *} {* is not inside a closed p-tap ring in the deep n-well} {tap_ring: fail}}}

# Runs of the rule that end without a verdict
proc stand_in {name text} {
    set folder [scratch tap-ring-$name]
    file mkdir [file join $folder layout]
    set channel [open [file join $folder layout tap_ring.tcl] w]
    puts $channel $text
    puts $channel "quit -noprompt"
    close $channel
    set saved $::drainshift::cli::root
    set ::drainshift::cli::root $folder
    set status [catch {::drainshift::check::tap_ring [file join $::cases tap_ring_closed.mag] [file join $folder run]} result]
    set ::drainshift::cli::root $saved
    return [list $status $result]
}

test tap-ring-no-verdict "a run of Magic that prints no verdict fails" -body {
    stand_in no-verdict {puts "tap_ring: judged 1 forward-biased NMOS in somewhere"}
} -match glob -result {1 {the tap-ring rule gave no verdict on *}}

test tap-ring-pass-uncounted "a pass without a judged device fails" -body {
    stand_in uncounted {puts "tap_ring: pass"}
} -match glob -result {1 {the tap-ring rule passed * without judging a device *}}

test tap-ring-no-kit "the rule fails when Magic cannot find the kit" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $root build nokit]
    set status [catch {::drainshift::check::tap_ring [file join $cases tap_ring_closed.mag] [scratch tap-ring-no-kit]} result]
    set ::env(PDK_ROOT) $saved
    list $status [dict get $result passed] [dict get $result count]
} -result {0 0 0}

cleanupTests
