# Liberty views: the one-bit cell characterised per corner

namespace eval ::drainshift::liberty {
    # Grid of input transitions in ns (20 to 80 % of VDDL) and loads in fF
    # The grid stops at 20 ns, well short of the 1 us edge that still
    # converts (design review, RV2). At ff the falling delay crosses zero
    # between 35 and 45 ns and again between 80 and 100 ns, and the falling
    # transition peaks near 80 ns, where no table holds within 5 % between
    # its points (README, timing views).
    variable transitions {0.05 0.8 2 3.5 5 10 20}
    variable loads {2 5 10 20 40 80}

    # Thresholds in % of each pin's swing
    variable delay_threshold 50
    variable slew_low 20
    variable slew_high 80

    # Input hold after each ramp, step ceiling and first ramp's start, in ns
    variable hold 300
    variable ceiling 0.2
    variable start 10

    # Tighten ngspice's step control on the output edges
    # With the default tolerances a 0.2 ns ceiling read a 2 fF rising
    # output at ff, 85 C in 164 ps against 92.4 ps with a 0.005 ns one.
    # These read 93.5 ps in a sixth of the fine ceiling's time.
    variable options "reltol=1e-4 trtol=0.3"

    # Largest error of the interpolated tables between grid points
    variable tolerance 0.05
    variable floor_ns 0.002

    # Output level at the end of each half, as a share of VDDH, that counts as switched
    variable settled 0.1

    # Ports that the cell's netlist must have, and the library's pins
    variable ports {A Y VDDL VDDH VBB VSS}
}

# Return the corners of a timing-views limits file
# Each is a dict of name, process, vdd (VDDH), temp and vddl.
proc ::drainshift::liberty::corners {path} {
    set text [::drainshift::sizer::Limits $path]
    set corners {}
    foreach block [::drainshift::sizer::Blocks $text corner] row [::drainshift::sizer::corners $path] {
        lassign $row name process temperature vdd
        if {![regexp -line {^params\s*=\s*\{[^\}]*\mvddl\s*=\s*([0-9.]+)} $block -> vddl]} {
            error "the corner $name of $path gives no vddl in its params"
        }
        lappend corners [dict create name $name process $process vdd $vdd temp $temperature vddl $vddl]
    }
    return $corners
}

# Return the corner of that name
proc ::drainshift::liberty::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name; the limits give [join [lmap corner $corners {dict get $corner name}] {, }]"
}

# Return the port order of a cell's netlist, checked against the library's pins
proc ::drainshift::liberty::Ports {text cell} {
    variable ports
    set order [::drainshift::netlist::order $text $cell]
    if {[lsort $order] ne [lsort $ports]} {
        error "the subcircuit $cell has ports [join $order], not [join $ports]"
    }
    return $order
}

# Return the full ramp time in s of a 20 to 80 % transition in ns
proc ::drainshift::liberty::Ramp {transition} {
    variable slew_low
    variable slew_high
    return [expr {$transition * 1e-9 * 100.0 / ($slew_high - $slew_low)}]
}

# Return the times in s of one point's rise, fall and end
proc ::drainshift::liberty::Times {transition} {
    variable start
    variable hold
    set ramp [Ramp $transition]
    set rise [expr {$start * 1e-9}]
    set fall [expr {$rise + $ramp + $hold * 1e-9}]
    set end [expr {$fall + $ramp + $hold * 1e-9}]
    return [list $rise $fall $end $ramp]
}

# Return the first lines of a deck at one corner: models, cell and supplies
proc ::drainshift::liberty::Head {title netlist cell order corner} {
    dict with corner {}
    return [list "* $title" \
        ".lib [::drainshift::characterise::library] $process" \
        ".temp $temp" \
        ".include [file normalize $netlist]" \
        "" \
        "* Cell, supplies and body bias" \
        "Xdut [join $order] $cell" \
        "Vvddh VDDH 0 $vdd" \
        "Vvddl VDDL 0 $vddl" \
        "Vvbb VBB 0 [dict get $corner vbb]" \
        "Vvss VSS 0 0"]
}

# Return the deck of one grid point: one rise and one fall of A into a load
proc ::drainshift::liberty::deck {netlist cell order corner transition load} {
    variable delay_threshold
    variable slew_low
    variable slew_high
    variable ceiling
    set vdd [dict get $corner vdd]
    set vddl [dict get $corner vddl]
    lassign [Times $transition] rise fall end ramp
    set half_in [expr {$vddl * $delay_threshold / 100.0}]
    set half_out [expr {$vdd * $delay_threshold / 100.0}]
    set low [expr {$vdd * $slew_low / 100.0}]
    set high [expr {$vdd * $slew_high / 100.0}]
    set title [format "liberty point at %s, transition %g ns, load %g fF" [dict get $corner name] $transition $load]
    set lines [Head $title $netlist $cell $order $corner]
    lappend lines "Cload Y VSS ${load}f" \
        "" \
        "* Input: one straight rise and one straight fall, each held $::drainshift::liberty::hold ns" \
        [format "Va A 0 PWL(0 0 %.6g 0 %.6g %s %.6g %s %.6g 0)" \
            $rise [expr {$rise + $ramp}] $vddl $fall $vddl [expr {$fall + $ramp}]] \
        "" \
        ".options $::drainshift::liberty::options" \
        ".control" \
        "set num_threads=1" \
        "save v(a) v(y) v(vddh) v(vddl) v(vbb) i(vvddh) i(vvddl) i(vvbb) i(va)" \
        [format "tran %.6g %.6g 0 %gn" [expr {$ceiling * 1e-9 / 2}] $end $ceiling] \
        "" \
        "* Measure both edges and both output transitions" \
        "meas tran input_rise when v(a)=$half_in rise=1" \
        "meas tran input_fall when v(a)=$half_in fall=1" \
        "meas tran cell_rise trig v(a) val=$half_in rise=1 targ v(y) val=$half_out rise=1" \
        "meas tran cell_fall trig v(a) val=$half_in fall=1 targ v(y) val=$half_out fall=1" \
        "meas tran rise_transition trig v(y) val=$low rise=1 targ v(y) val=$high rise=1" \
        "meas tran fall_transition trig v(y) val=$high fall=1 targ v(y) val=$low fall=1" \
        {*}[lmap name {input_rise input_fall cell_rise cell_fall rise_transition fall_transition} {
            string cat "echo \"$name = \$&$name\""
        }] \
        "" \
        "* Integrate the supplies' energy and the input's charge over each half" \
        "* Breakpoints land a rounding error off their times, hence the 1 ps margin." \
        "let power = -(v(vddh)*i(vvddh) + v(vddl)*i(vvddl) + v(vbb)*i(vvbb))" \
        "let n = length(time)" \
        "let t0 = time\[0,n-2\]" \
        "let t1 = time\[1,n-1\]" \
        "let energy_slices = (power\[0,n-2\] + power\[1,n-1\])/2 * (t1 - t0)" \
        "let charge_slices = -(i(va)\[0,n-2\] + i(va)\[1,n-1\])/2 * (t1 - t0)" \
        [format "let first = (t0 ge %.6g - 1p) * (t1 le %.6g + 1p)" $rise $fall] \
        [format "let second = (t0 ge %.6g - 1p) * (t1 le %.6g + 1p)" $fall $end] \
        "let rise_energy = mean(energy_slices*first)*length(first)" \
        "let fall_energy = mean(energy_slices*second)*length(second)" \
        "let rise_charge = mean(charge_slices*first)*length(first)" \
        "let fall_charge = mean(charge_slices*second)*length(second)" \
        "let first_span = mean((t1 - t0)*first)*length(first)" \
        "let second_span = mean((t1 - t0)*second)*length(second)" \
        "" \
        "* Read the output 1 ns before the end of each half" \
        [format "let rise_level = v(y)\[mean(time le %.6g)*n - 1\]" [expr {$fall - 1e-9}]] \
        [format "let fall_level = v(y)\[mean(time le %.6g)*n - 1\]" [expr {$end - 1e-9}]] \
        "let last = time\[n-1\]" \
        "" \
        "* Print the figures" \
        {echo "rise_energy = $&rise_energy"} \
        {echo "fall_energy = $&fall_energy"} \
        {echo "rise_charge = $&rise_charge"} \
        {echo "fall_charge = $&fall_charge"} \
        {echo "first_span = $&first_span"} \
        {echo "second_span = $&second_span"} \
        {echo "rise_level = $&rise_level"} \
        {echo "fall_level = $&fall_level"} \
        {echo "last = $&last"} \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# Return the deck that holds the cell still with A low, then with A high
proc ::drainshift::liberty::leakage_deck {netlist cell order corner} {
    set title [format "liberty leakage at %s" [dict get $corner name]]
    set lines [Head $title $netlist $cell $order $corner]
    lappend lines "Cload Y VSS 1f" \
        "Va A 0 0" \
        "" \
        ".control" \
        "set num_threads=1" \
        "* Solve the cell with A low, then with A at VDDL" \
        "op" \
        "let low_power = -(v(vddh)*i(vvddh) + v(vddl)*i(vvddl) + v(vbb)*i(vvbb))" \
        "let low_level = v(y)" \
        {echo "low_power = $&low_power"} \
        {echo "low_level = $&low_level"} \
        "alter va dc = [dict get $corner vddl]" \
        "op" \
        "let high_power = -(v(vddh)*i(vvddh) + v(vddl)*i(vvddl) + v(vbb)*i(vvbb))" \
        "let high_level = v(y)" \
        {echo "high_power = $&high_power"} \
        {echo "high_level = $&high_level"} \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# Read the named figures of one run, failing with the point named
# A measure that finds no crossing logs an error, which names the edge.
proc ::drainshift::liberty::figures {folder names what} {
    if {[catch {::drainshift::check::figures $folder $names} found]} {
        error "$what: $found"
    }
    return $found
}

# Read one grid point's run and return its figures in ns, fJ and fF
# The internal energy of each edge is the supplies' energy less the
# leakage of the state before and after the output's crossing, and the
# rise's also less the load's C x VDDH^2. A's capacitance is the charge
# that each edge moves through A over the VDDL swing.
proc ::drainshift::liberty::point {folder corner transition load leakage} {
    variable settled
    set what [format "%s, transition %g ns, load %g fF" [dict get $corner name] $transition $load]
    set values [figures $folder {input_rise input_fall cell_rise cell_fall rise_transition fall_transition
        rise_energy fall_energy rise_charge fall_charge first_span second_span rise_level fall_level last} $what]
    dict with values {}
    set vdd [dict get $corner vdd]
    set vddl [dict get $corner vddl]
    lassign [Times $transition] rise fall end ramp

    # Check that the run is whole and that the output reached each rail
    # ngspice prints six digits, so each time is judged to a part in 1e5
    if {abs($last - $end) > 1e-5 * $end} {
        error "$what: the transient stopped at $last s, before $end s"
    }
    if {abs($first_span / ($fall - $rise) - 1) > 1e-5 || abs($second_span / ($end - $fall) - 1) > 1e-5} {
        error "$what: the energy windows cover $first_span and $second_span s"
    }
    if {abs($rise_level - $vdd) > $settled * $vdd} {
        error "$what: Y is at $rise_level V at the end of the rise, not at VDDH"
    }
    if {abs($fall_level) > $settled * $vdd} {
        error "$what: Y is at $fall_level V at the end of the fall, not at VSS"
    }

    # Take each state's leakage off the energy of the half that holds it
    lassign $leakage low high
    set rise_cross [expr {$input_rise + $cell_rise}]
    set fall_cross [expr {$input_fall + $cell_fall}]
    set rise_internal [expr {$rise_energy - $low * ($rise_cross - $rise) - $high * ($fall - $rise_cross)
        - $load * 1e-15 * $vdd * $vdd}]
    set fall_internal [expr {$fall_energy - $high * ($fall_cross - $fall) - $low * ($end - $fall_cross)}]

    return [dict create \
        cell_rise [expr {$cell_rise * 1e9}] cell_fall [expr {$cell_fall * 1e9}] \
        rise_transition [expr {$rise_transition * 1e9}] fall_transition [expr {$fall_transition * 1e9}] \
        rise_power [expr {$rise_internal * 1e15}] fall_power [expr {$fall_internal * 1e15}] \
        rise_capacitance [expr {$rise_charge / $vddl * 1e15}] fall_capacitance [expr {-$fall_charge / $vddl * 1e15}]]
}

# Read the leakage run and return the power with A low and with A high in W
proc ::drainshift::liberty::leakage {folder corner} {
    variable settled
    set what "[dict get $corner name], leakage"
    set values [figures $folder {low_power high_power low_level high_level} $what]
    dict with values {}
    set vdd [dict get $corner vdd]
    if {abs($low_level) > $settled * $vdd || abs($high_level - $vdd) > $settled * $vdd} {
        error "$what: Y rests at $low_level V with A low and $high_level V with A high"
    }
    foreach power [list $low_power $high_power] {
        if {$power <= 0} {
            error "$what: the supplies give $power W, which is not a leakage"
        }
    }
    return [list $low_power $high_power]
}

# Build a table from points given in any order
# Each point is {transition load value}. Returns the sorted transitions,
# the sorted loads and one row of values per transition. Every pair of
# the two axes must be given once.
proc ::drainshift::liberty::table {points} {
    set values {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "a table point must be a transition, a load and a value, not '$point'"
        }
        lassign $point transition load value
        foreach number $point {
            if {![string is double -strict $number]} {
                error "the table point '$point' holds '$number', which is not a number"
            }
        }
        set key [list [expr {double($transition)}] [expr {double($load)}]]
        if {[dict exists $values $key]} {
            error "the table is given the point $transition ns, $load fF twice"
        }
        dict set values $key $value
    }
    set first [lsort -real -unique [lmap key [dict keys $values] {lindex $key 0}]]
    set second [lsort -real -unique [lmap key [dict keys $values] {lindex $key 1}]]
    set rows {}
    foreach transition $first {
        set row {}
        foreach load $second {
            set key [list $transition $load]
            if {![dict exists $values $key]} {
                error "the table lacks the point $transition ns, $load fF"
            }
            lappend row [dict get $values $key]
        }
        lappend rows $row
    }
    return [list $first $second $rows]
}

# Return the table's value at one point by bilinear interpolation, as a
# timing tool reads it, refusing a point outside the grid
proc ::drainshift::liberty::lookup {table transition load} {
    lassign $table first second rows
    set where {}
    foreach value [list $transition $load] axis [list $first $second] name {transition load} {
        set least [lindex $axis 0]
        set most [lindex $axis end]
        if {!($value >= $least && $value <= $most)} {
            error "the $name $value lies outside the measured range $least to $most"
        }
        set index 0
        while {$index < [llength $axis] - 2 && $value > [lindex $axis $index+1]} {
            incr index
        }
        set low [lindex $axis $index]
        set high [lindex $axis $index+1]
        lappend where $index [expr {($value - $low) / ($high - $low)}]
    }
    lassign $where i u j v
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# Return the points between grid points where the tables are checked
# Each transition step is checked at its middle on the middle load step,
# and each load step at its middle on the middle transition step. The
# delays and transitions bend along the transitions and stay nearly
# straight along the loads, so the cross covers each step of either axis.
proc ::drainshift::liberty::centres {transitions loads} {
    set middles {}
    foreach axis [list $transitions $loads] {
        set steps [lmap low [lrange $axis 0 end-1] high [lrange $axis 1 end] {expr {($low + $high) / 2.0}}]
        lappend middles $steps [lindex $steps [expr {([llength $steps] - 1) / 2}]]
    }
    lassign $middles across middle_transition along middle_load
    set points [lmap transition $across {list $transition $middle_load}]
    foreach load $along {
        if {$load != $middle_load} {
            lappend points [list $middle_transition $load]
        }
    }
    return $points
}

# Check a grid axis: numbers above zero, rising, at least two
proc ::drainshift::liberty::axis {values name} {
    if {[llength $values] < 2} {
        error "the grid needs at least two ${name}s, not '$values'"
    }
    set last 0
    foreach value $values {
        if {![string is double -strict $value] || $value <= $last} {
            error "the ${name}s must be rising numbers above zero, not '$values'"
        }
        set last $value
    }
    return $values
}

# Characterise the cell at one corner
# Runs the grid, the points between grid points and the leakage, each in
# a folder of its own, and returns the tables, the capacitance, the
# leakage and the worst error of the tables between grid points.
proc ::drainshift::liberty::characterise {record netlist corner folder jobs {transitions ""} {loads ""}} {
    if {$transitions eq ""} {
        set transitions $::drainshift::liberty::transitions
    }
    if {$loads eq ""} {
        set loads $::drainshift::liberty::loads
    }
    axis $transitions transition
    axis $loads load
    set held 0
    foreach load $loads {
        if {abs($load * 1e-15 / [dict get $record load] - 1) < 1e-9} {
            set held 1
        }
    }
    if {!$held} {
        error "the loads [join $loads {, }] fF do not hold the record's load of [dict get $record load] F"
    }
    set cell [dict get $record cell]
    dict set corner vbb [dict get $record vbb]
    set order [Ports [::drainshift::sizer::Text $netlist "extracted netlist"] $cell]
    set name [dict get $corner name]
    file delete -force $folder

    # Write one deck per point, and one for the leakage
    set grid {}
    foreach transition $transitions {
        foreach load $loads {
            lappend grid [list $transition $load]
        }
    }
    set centres [centres $transitions $loads]
    set runs {}
    set index 0
    foreach point [concat $grid $centres] {
        lassign $point transition load
        set kind [expr {$index < [llength $grid] ? "point" : "centre"}]
        set run [file join $folder [format "%s_%03d" $kind $index]]
        ::drainshift::characterise::Deck $run [deck $netlist $cell $order $corner $transition $load]
        lappend runs $run
        incr index
    }
    set leakage_run [file join $folder leakage]
    ::drainshift::characterise::Deck $leakage_run [leakage_deck $netlist $cell $order $corner]
    puts [format "liberty %s: %d transitions x %d loads, %d grid points, %d between them and a leakage run, %d runs on %d jobs" \
        $name [llength $transitions] [llength $loads] [llength $grid] [llength $centres] \
        [expr {[llength $runs] + 1}] $jobs]
    ::drainshift::runs::parallel [concat [list $leakage_run] $runs] $jobs "liberty $name"

    # Read the runs
    set leakage [leakage $leakage_run $corner]
    set measured {}
    foreach point [concat $grid $centres] run $runs {
        lassign $point transition load
        lappend measured [list $transition $load [point $run $corner $transition $load $leakage]]
    }

    # Build each table from the grid points
    set tables {}
    foreach quantity {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set points {}
        foreach entry [lrange $measured 0 [llength $grid]-1] {
            lassign $entry transition load figures
            lappend points [list $transition $load [dict get $figures $quantity]]
        }
        dict set tables $quantity [table $points]
    }

    # Check the timing tables between grid points
    set worst [worst $tables [lrange $measured [llength $grid] end]]

    # Take A's capacitance at the record's load and the fastest transition
    foreach entry [lrange $measured 0 [llength $grid]-1] {
        lassign $entry transition load figures
        if {$transition == [lindex $transitions 0] && abs($load * 1e-15 / [dict get $record load] - 1) < 1e-9} {
            set capacitance [list [dict get $figures rise_capacitance] [dict get $figures fall_capacitance]]
        }
    }
    return [dict create corner $corner tables $tables leakage $leakage capacitance $capacitance \
        worst $worst runs [expr {[llength $runs] + 1}]]
}

# Return the largest error of the timing tables against simulated points
# Each point is {transition load figures}. An error within the floor in
# ns counts as none.
proc ::drainshift::liberty::worst {tables points} {
    variable floor_ns
    set worst {error 0}
    foreach entry $points {
        lassign $entry transition load figures
        foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
            set simulated [dict get $figures $quantity]
            set read [lookup [dict get $tables $quantity] $transition $load]
            set error [expr {abs($read - $simulated) <= $floor_ns ? 0.0 : abs($read / $simulated - 1)}]
            if {$error > [dict get $worst error]} {
                set worst [dict create error $error quantity $quantity transition $transition load $load \
                    read $read simulated $simulated]
            }
        }
    }
    return $worst
}

# Judge the worst error between grid points against the tolerance
proc ::drainshift::liberty::judge {result} {
    variable tolerance
    set worst [dict get $result worst]
    if {[dict get $worst error] > $tolerance} {
        dict with worst {}
        error [format "%s: %s read from the tables at %g ns, %g fF is %.4g ns, %.1f %% from ngspice's %.4g ns, past %.0f %%" \
            [dict get $result corner name] $quantity $transition $load $read [expr {$error * 100}] \
            $simulated [expr {$tolerance * 100}]]
    }
}

# Format a list of numbers as a quoted Liberty list
proc ::drainshift::liberty::List {numbers} {
    return "\"[join [lmap number $numbers {format %.6g $number}] {, }]\""
}

# Return the lines of one table group
proc ::drainshift::liberty::Group {indent name template table} {
    lassign $table first second rows
    set lines [list "$indent$name ($template) \{" \
        "$indent    index_1 ([List $first]);" \
        "$indent    index_2 ([List $second]);"]
    set quoted [lmap row $rows {List $row}]
    lappend lines "$indent    values ([join $quoted ", \\\n$indent        "]);" "$indent\}"
    return $lines
}

# Return the text of the Liberty library of one characterised corner
proc ::drainshift::liberty::text {record result area} {
    variable slew_low
    variable slew_high
    variable delay_threshold
    set corner [dict get $result corner]
    dict with corner {}
    set cell [dict get $record cell]
    set tables [dict get $result tables]
    lassign [dict get $result leakage] low high
    lassign [dict get $result capacitance] rise_capacitance fall_capacitance
    set conditions [format "%s_%gC_%s" $name $temp [string map {. v} [format %.2f $vdd]]]
    set lines [list "/* $cell at $name: $process, [format %g $temp] C, VDDH $vdd V, VDDL $vddl V, VBB $vbb V */" \
        "/* Written by drainshift liberty from the sizing record [file tail [dict get $record source]] and its extracted layout. Do not edit. */" \
        "library (${cell}_$name) \{" \
        "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1uA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, ff);" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    input_threshold_pct_rise : $delay_threshold;" \
        "    input_threshold_pct_fall : $delay_threshold;" \
        "    output_threshold_pct_rise : $delay_threshold;" \
        "    output_threshold_pct_fall : $delay_threshold;" \
        "    slew_lower_threshold_pct_rise : $slew_low;" \
        "    slew_lower_threshold_pct_fall : $slew_low;" \
        "    slew_upper_threshold_pct_rise : $slew_high;" \
        "    slew_upper_threshold_pct_fall : $slew_high;" \
        "    slew_derate_from_library : 1;" \
        "    nom_process : 1;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : $vdd;" \
        "    voltage_map (VDDL, $vddl);" \
        "    voltage_map (VDDH, $vdd);" \
        "    voltage_map (VBB, $vbb);" \
        "    voltage_map (VSS, 0);" \
        "    operating_conditions ($conditions) \{" \
        "        process : 1;" \
        "        voltage : $vdd;" \
        "        temperature : $temp;" \
        "    \}" \
        "    default_operating_conditions : $conditions;" \
        "    lu_table_template (delay_template) \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ([List [lindex [dict get $tables cell_rise] 0]]);" \
        "        index_2 ([List [lindex [dict get $tables cell_rise] 1]]);" \
        "    \}" \
        "    power_lut_template (energy_template) \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ([List [lindex [dict get $tables rise_power] 0]]);" \
        "        index_2 ([List [lindex [dict get $tables rise_power] 1]]);" \
        "    \}" \
        "    cell ($cell) \{" \
        "        area : [format %.4f $area];" \
        "        is_level_shifter : true;" \
        "        level_shifter_type : LH;" \
        "        input_voltage_range ([join [dict get $record vddl] {, }]);" \
        "        output_voltage_range ([join [dict get $record vddh] {, }]);" \
        [format "        cell_leakage_power : %.6g;" [expr {($low + $high) / 2 * 1e9}]] \
        "        leakage_power () \{" \
        "            when : \"!A\";" \
        [format "            value : %.6g;" [expr {$low * 1e9}]] \
        "        \}" \
        "        leakage_power () \{" \
        "            when : \"A\";" \
        [format "            value : %.6g;" [expr {$high * 1e9}]] \
        "        \}" \
        "        pg_pin (VDDL) \{" \
        "            voltage_name : VDDL;" \
        "            pg_type : primary_power;" \
        "        \}" \
        "        pg_pin (VDDH) \{" \
        "            voltage_name : VDDH;" \
        "            pg_type : primary_power;" \
        "        \}" \
        "        pg_pin (VBB) \{" \
        "            voltage_name : VBB;" \
        "            pg_type : pwell;" \
        "            physical_connection : device_layer;" \
        "        \}" \
        "        pg_pin (VSS) \{" \
        "            voltage_name : VSS;" \
        "            pg_type : primary_ground;" \
        "        \}" \
        "        pin (A) \{" \
        "            direction : input;" \
        "            level_shifter_data_pin : true;" \
        "            input_signal_level : VDDL;" \
        "            related_power_pin : VDDL;" \
        "            related_ground_pin : VSS;" \
        [format "            capacitance : %.6g;" [expr {($rise_capacitance + $fall_capacitance) / 2}]] \
        [format "            rise_capacitance : %.6g;" $rise_capacitance] \
        [format "            fall_capacitance : %.6g;" $fall_capacitance] \
        [format "            max_transition : %g;" [lindex [dict get $tables cell_rise] 0 end]] \
        "        \}" \
        "        pin (Y) \{" \
        "            direction : output;" \
        "            function : \"A\";" \
        "            related_power_pin : VDDH;" \
        "            related_ground_pin : VSS;" \
        "            power_down_function : \"!VDDH + !VDDL + VSS\";" \
        [format "            max_capacitance : %g;" [lindex [dict get $tables cell_rise] 1 end]] \
        "            timing () \{" \
        "                related_pin : \"A\";" \
        "                timing_sense : positive_unate;" \
        "                timing_type : combinational;"]
    foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
        lappend lines {*}[Group "                " $quantity delay_template [dict get $tables $quantity]]
    }
    lappend lines "            \}" \
        "            internal_power () \{" \
        "                related_pin : \"A\";"
    foreach quantity {rise_power fall_power} {
        lappend lines {*}[Group "                " $quantity energy_template [dict get $tables $quantity]]
    }
    lappend lines "            \}" "        \}" "    \}" "\}"
    return [join $lines \n]
}

# Read one table of a library's text by its group name
# Returns the transitions, the loads and one row of values per transition,
# as table builds them.
proc ::drainshift::liberty::read_table {text name} {
    set pattern "$name \\(\\w+\\) \\x7b\\s*index_1 \\(\"(\[^\"\]*)\"\\);\\s*index_2 \\(\"(\[^\"\]*)\"\\);\\s*values \\((\[^;\]*)\\);"
    if {![regexp $pattern $text -> first second values]} {
        error "the library holds no table $name"
    }
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {lmap x [split [string trim $row \"] ,] {string trim $x}}]
    return [list [lmap x [split $first ,] {string trim $x}] [lmap x [split $second ,] {string trim $x}] $rows]
}

# Return the area in um2 of a cell's GDS from its bounding box
# The GDS is the one that signoff extract writes beside the netlist.
proc ::drainshift::liberty::area {gds cell} {
    variable ::drainshift::cli::root
    if {![file exists $gds]} {
        error "no GDS $gds beside the extracted netlist"
    }
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on the path"
    }
    set failed [catch {exec klayout -zz -rd gds=[file normalize $gds] -r [file join $root layout area.py] 2>@1} output]
    if {$failed || ![regexp -line {^area: (\S+) \S+ \S+ (\S+)$} $output -> name area] || ![string is double -strict $area]} {
        error "KLayout gave no area of $gds: [string trim $output]"
    }
    if {$name ne $cell} {
        error "the top cell of $gds is $name, not $cell"
    }
    return $area
}

# Return the lines that the command prints after a corner's runs
proc ::drainshift::liberty::summary {result} {
    set corner [dict get $result corner]
    set tables [dict get $result tables]
    lassign [dict get $result leakage] low high
    lassign [dict get $result capacitance] rise fall
    set worst [dict get $result worst]
    set lines [list [format "liberty %s: %d runs, leakage %.4g nW with A low and %.4g nW with A high, A's capacitance %.3f fF rising and %.3f fF falling" \
        [dict get $corner name] [dict get $result runs] [expr {$low * 1e9}] [expr {$high * 1e9}] $rise $fall]]
    lassign [dict get $tables cell_rise] first second
    set load [lindex $second [expr {[llength $second] / 2}]]
    foreach quantity {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set row [lmap transition $first {lookup [dict get $tables $quantity] $transition $load}]
        lappend lines [format "  %-16s at %g fF: %s" $quantity $load [join [lmap value $row {format %.4g $value}]]]
    }
    if {[dict exists $worst quantity]} {
        dict with worst {}
        lappend lines [format "  worst between grid points: %s at %g ns, %g fF, tables %.4g against ngspice %.4g (%.2f %%)" \
            $quantity $transition $load $read $simulated [expr {$error * 100}]]
    } else {
        lappend lines "  worst between grid points: every point within the 2 ps floor"
    }
    return $lines
}
