# Pin access and power-grid tests of the LEF abstracts in OpenROAD

source [file join [file dirname [file normalize [info script]]] common.tcl]

set record [file join $root build shifter record.tcl]
set abstract [file join $root build shifter shifter.lef]
set tile_record [file join $root build shifter8 record.tcl]
set tile_abstract [file join $root build shifter8 shifter8.lef]
set ports {A Y VDDL VDDH VBB VSS}

# Copy the built abstract into a folder with its text changed
proc abstract_copy {folder changes} {
    global abstract
    set text [::drainshift::sizer::Text $abstract LEF]
    foreach {pattern replacement} $changes {
        if {![regsub -line $pattern $text $replacement text]} {
            error "the built abstract holds no line that matches $pattern"
        }
    }
    set path [file join $folder shifter.lef]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the pin test and print its lines
proc pins {args} {
    lassign [drainshift pins {*}$args] code output
    foreach line [split $output \n] {
        puts "  $line"
    }
    return [list $code $output]
}

test pins-cell "every signal pin of the one-bit cell has access points, every supply pin takes the grid's vias and the signals route" -body {
    lassign [pins $record -out [scratch pins-cell]] code output
    list $code [regexp -all -line {^pins: access u0/(A|Y): [1-9]\d* access points on met4} $output] \
        [regexp -all -line {^pins: grid u0/(VDDL|VDDH|VBB|VSS): its pin on met4 takes [1-9]\d* vias? } $output] \
        [regexp -line {^pins: routed: } $output] [regexp -line {^pins: pass$} $output]
} -result {0 2 4 1 1}

test pins-point-inside "each signal pin's first access point lies on that pin, placed by hand from the LEF" -body {
    set folder [scratch pins-point]
    lassign [pins $record -out $folder] code output
    set text [::drainshift::sizer::Text $abstract LEF]
    regexp -line {^\s*ORIGIN (\S+) (\S+) ;} $text -> origin_x origin_y

    # Place each pin as the test's floorplan does, 25 um in from the die's corner
    set inside {}
    foreach pin {A Y} {
        regexp "PIN $pin\n.*?RECT (\\S+) (\\S+) (\\S+) (\\S+) ;" $text -> x0 y0 x1 y1
        regexp -line "^pins: access u0/$pin: .* the first at \\((\\S+), (\\S+)\\) um" $output -> x y
        set left [expr {$x0 + $origin_x + 25}]
        set bottom [expr {$y0 + $origin_y + 25}]
        set right [expr {$x1 + $origin_x + 25}]
        set top [expr {$y1 + $origin_y + 25}]
        puts [format "  %s at (%.3f, %.3f), pin from (%.3f, %.3f) to (%.3f, %.3f)" $pin $x $y $left $bottom $right $top]
        lappend inside [expr {$x >= $left && $x <= $right && $y >= $bottom && $y <= $top}]
    }
    list $code {*}$inside
} -result {0 1 1}

# Count by hand the metal5 stripes of each net that cross a strap's whole width
#
# The floorplan's core starts at 16.32 um, where initialize_floorplan snaps
# the 16 um inset to the unithd site's rows of 2.72 um. Each net's stripe
# is centred 2 um above it, the nets follow at 3.2 um, and the set repeats
# every 14 um.
proc stripes_by_hand {path} {
    set text [::drainshift::sizer::Text $path LEF]
    regexp -line {^\s*ORIGIN (\S+) (\S+) ;} $text -> origin_x origin_y
    set counts {}
    foreach {index name} {0 VDDL 1 VDDH 2 VBB 3 VSS} {
        regexp "PIN $name\n.*?RECT \\S+ (\\S+) \\S+ (\\S+) ;" $text -> y0 y1
        set bottom [expr {$y0 + $origin_y + 25}]
        set top [expr {$y1 + $origin_y + 25}]
        set count 0
        for {set k 0} {$k < 20} {incr k} {
            set low [expr {16.32 + 2.0 - 0.8 + 3.2 * $index + 14.0 * $k}]
            if {$low >= $bottom && $low + 1.6 <= $top} {
                incr count
            }
        }
        lappend counts $name $count
    }
    return $counts
}

test pins-vias-by-hand "each supply pin takes as many vias as the metal5 stripes that cross it by hand" -body {
    set folder [scratch pins-vias]
    set result {}
    foreach {this lef} [list $record $abstract $tile_record $tile_abstract] {
        lassign [pins $this -out $folder] code output
        set counted {}
        foreach name {VDDL VDDH VBB VSS} {
            regexp -line "^pins: grid u0/$name: its pin on met4 takes (\\d+) via" $output -> count
            lappend counted $name $count
        }
        set expected [stripes_by_hand $lef]
        puts "  [file tail $lef]: OpenROAD $counted, by hand $expected"
        lappend result [expr {$counted eq $expected}]
    }
    set result
} -result {1 1}

test pins-tile "every signal pin of the tile has access points, every supply pin takes the grid's vias and the signals route" -body {
    lassign [pins $tile_record -out [scratch pins-tile]] code output
    list $code [regexp -all -line {^pins: access u0/[AY][0-7]: [1-9]\d* access points on met4} $output] \
        [regexp -all -line {^pins: grid u0/(VDDL|VDDH|VBB|VSS): its pin on met4 takes [1-9]\d* vias? } $output] \
        [regexp -line {^pins: routed: } $output] [regexp -line {^pins: pass$} $output]
} -result {0 16 4 1 1}

test pins-buried "the abstract from before the pin repair fails on Y's access and on every supply pin" -body {
    lassign [pins $record -lef [file join $cases pins_buried.lef] -out [scratch pins-buried]] code output
    list $code [regexp {No access point for u0/Y} $output] \
        [regexp -all -line {^pins: unconnected u0/(VDDL|VDDH|VSS): no via of the grid lands on its pin$} $output] \
        [regexp {blocked by obstructions on met2} $output] [regexp -line {^pins: fail$} $output]
} -result {1 1 3 1 1}

test pins-supply-covered "a supply pin under an obstruction on the layer above fails" -body {
    set folder [scratch pins-covered]
    set text [::drainshift::sizer::Text $abstract LEF]
    regexp {PIN VDDL\n.*?RECT ([-0-9. ]+) ;} $text -> strap
    set copy [abstract_copy $folder [list {^  OBS$} "  OBS\n      LAYER met5 ;\n        RECT $strap ;"]]
    lassign [pins $record -lef $copy -out $folder] code output
    list $code [regexp {VDDL on met4 is blocked by obstructions on met5} $output] \
        [regexp -line {^pins: unconnected u0/VDDL: no via of the grid lands on its pin$} $output]
} -result {1 1 1}

test pins-metal3 "the abstract with its signal pins on metal3 under open metal4 has access points but fails global routing" -body {
    lassign [pins $record -lef [file join $cases pins_metal3.lef] -out [scratch pins-metal3]] code output
    list $code [regexp -all -line {^pins: access u0/(A|Y): [1-9]\d* access points on met3} $output] \
        [regexp -line {^pins: no route: global routing stopped} $output] [regexp {GRT-0116} $output]
} -result {1 2 1 1}

test pins-signal-covered "a signal pin that obstructions close in on its own layer and cover on the layers above and below fails" -body {
    set folder [scratch pins-signal-covered]
    set text [::drainshift::sizer::Text $abstract LEF]
    regexp {PIN Y\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;} $text -> x0 y0 x1 y1
    set ring [list [expr {$x0 - 1}] [expr {$y0 - 1}] [expr {$x1 + 1}] [expr {$y0 - 0.05}] \
        [expr {$x0 - 1}] [expr {$y1 + 0.05}] [expr {$x1 + 1}] [expr {$y1 + 1}] \
        [expr {$x0 - 1}] $y0 [expr {$x0 - 0.05}] $y1 [expr {$x1 + 0.05}] $y0 [expr {$x1 + 1}] $y1]
    set lines "  OBS\n      LAYER met4 ;"
    foreach {a b c d} $ring {
        append lines "\n        RECT $a $b $c $d ;"
    }
    foreach layer {met3 met5} {
        append lines "\n      LAYER $layer ;\n        RECT [expr {$x0 - 1}] [expr {$y0 - 1}] [expr {$x1 + 1}] [expr {$y1 + 1}] ;"
    }
    set copy [abstract_copy $folder [list {^  OBS$} $lines]]
    lassign [pins $record -lef $copy -out $folder] code output
    list $code [regexp {No access point for u0/Y} $output]
} -result {1 1}

test pins-unknown-pin "an abstract with a pin that the cell does not have fails" -body {
    set folder [scratch pins-unknown]
    set copy [abstract_copy $folder [list {^  OBS$} \
        "  PIN Q\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met3 ;\n        RECT 20.000 -2.330 20.800 -1.530 ;\n    END\n  END Q\n  OBS"]]
    lassign [pins $record -lef $copy -out $folder] code output
    list $code [regexp {no port for Q} $output] [regexp -line {^pins: testing} $output]
} -result {1 1 0}

test pins-missing-pin "an abstract without one of the cell's pins fails" -body {
    set folder [scratch pins-missing-pin]
    set copy [abstract_copy $folder {{^  PIN VBB\n(.*\n)*?  END VBB\n} {}}]
    lassign [pins $record -lef $copy -out $folder] code output
    list $code [regexp {no pin for VBB} $output] [regexp -line {^pins: testing} $output]
} -result {1 1 0}

test pins-missing-lef "a missing abstract fails" -body {
    lassign [pins $record -lef [file join [scratch pins-missing] none.lef] -out [scratch pins-missing]] code output
    list $code [regexp {there is no LEF .*none.lef} $output]
} -result {1 1}

test pins-garbled-lef "a file that is not LEF fails" -body {
    lassign [pins $record -lef [file join $cases record_garbled.tcl] -out [scratch pins-garbled]] code output
    list $code [regexp -line {^pins: pass$} $output]
} -result {1 0}

test pins-no-openroad "a machine without OpenROAD fails the test" -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join [scratch pins-no-openroad] empty]
    set result [catch {pins $record -out [scratch pins-no-openroad]} output]
    set ::env(PATH) $saved
    lassign $output code text
    list $code [regexp {openroad is not on the path} $text]
} -result {1 1}

# Judge the tagged lines of runs written here
set passing {
    {pins: access u0/A: 6 access points on met4, the first at (1.000, 2.000) um, reached north, south}
    {pins: access u0/Y: 5 access points on met4, the first at (3.000, 4.000) um, reached north, south}
    {pins: grid u0/VDDL: its pin on met4 takes 1 via from the metal5 stripes}
    {pins: grid u0/VDDH: its pin on met4 takes 1 via from the metal5 stripes}
    {pins: grid u0/VBB: its pin on met4 takes 2 vias from the metal5 stripes}
    {pins: grid u0/VSS: its pin on met4 takes 2 vias from the metal5 stripes}
    {pins: routed: global routing took every signal pin to its top-level pin without overflow}
    {pins: pass}
}

test pins-judge-pass "a run with a line for every port and a pass passes" -body {
    dict get [::drainshift::pins::judge $passing $ports] passed
} -result 1

test pins-judge-one-unconnected "one unconnected supply pin fails the run, first or last" -body {
    set first [lreplace $passing 2 2 {pins: unconnected u0/VDDL: no via of the grid lands on its pin}]
    set first [lreplace $first end end {pins: fail}]
    set last [lreplace $passing 5 5 {pins: unconnected u0/VSS: no via of the grid lands on its pin}]
    set last [lreplace $last end end {pins: fail}]
    list [dict get [::drainshift::pins::judge $first $ports] failures] \
        [dict get [::drainshift::pins::judge $last $ports] failures]
} -result {{{VDDL: no via of the grid lands on its pin}} {{VSS: no via of the grid lands on its pin}}}

test pins-judge-pass-with-failure "a pass beside a failure is refused" -body {
    set lines [linsert $passing 0 {pins: no access u0/A: pin access found no access point}]
    list [catch {::drainshift::pins::judge $lines $ports} message] $message
} -result {1 {the run says pass, but reports A: pin access found no access point}}

test pins-judge-no-verdict "a run without a verdict is refused" -body {
    list [catch {::drainshift::pins::judge [lrange $passing 0 end-1] $ports} message] $message
} -result {1 {the run ended without a verdict}}

test pins-judge-port-without-line "a port without a line is refused" -body {
    list [catch {::drainshift::pins::judge [lreplace $passing 4 4] $ports} message] $message
} -result {1 {the run printed no line for the port VBB}}

test pins-judge-garbled "a line that the run does not write is refused" -body {
    list [catch {::drainshift::pins::judge [linsert $passing 1 {pins: access A somewhere}] $ports} message] $message
} -result {1 {the run printed a line that cannot be read: 'pins: access A somewhere'}}

test pins-judge-after-verdict "a line after the verdict is refused" -body {
    list [catch {::drainshift::pins::judge [linsert $passing end {pins: pass}] $ports} message] $message
} -result {1 {the run printed 'pins: pass' after its verdict}}

test pins-judge-unrouted "a run whose signals do not route fails" -body {
    set lines [lreplace $passing end-1 end {pins: no route: global routing stopped, GRT-0116} {pins: fail}]
    dict get [::drainshift::pins::judge $lines $ports] failures
} -result {{global routing stopped, GRT-0116}}

test pins-judge-pass-unrouted "a pass without the routing line is refused" -body {
    list [catch {::drainshift::pins::judge [lreplace $passing end-1 end-1] $ports} message] $message
} -result {1 {the run says pass, but does not say that the signals were routed}}

test pins-judge-error "an error line is refused" -body {
    list [catch {::drainshift::pins::judge {{pins: error there is no LEF x.lef}} $ports} message] $message
} -result {1 {the pin test stopped: there is no LEF x.lef}}

cleanupTests
