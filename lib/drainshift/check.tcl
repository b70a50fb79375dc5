# Sizing runs: p-well levels, the delay check, the tap-ring rule and the reports

namespace eval ::drainshift::check {
    # Temperatures of the energy row
    variable energy_temperatures {0 27 85}

    # Point at which the falling edge is split node by node: section,
    # temperature and VDDH, at the delay rows' VDDL
    variable split_point {fs 0 1.62}
}

# Run the p-well decks at tt and return each temperature's levels
proc ::drainshift::check::body {record folder jobs} {
    variable energy_temperatures
    set folders {}
    foreach temperature $energy_temperatures {
        lappend folders [::drainshift::characterise::Deck [file join $folder body_$temperature] \
            [::drainshift::sizer::body_deck $record $temperature]]
    }
    ::drainshift::runs::parallel $folders $jobs body
    set levels {}
    foreach temperature $energy_temperatures run $folders {
        dict set levels $temperature [::drainshift::sizer::body_levels $run]
    }
    return $levels
}

# Return a bench deck for one corner, reading the netlist from a folder
# The bench names its operating point under $ROOT/build/CELL, so the
# folder holds the cell's netlist at that path. name is the bench's path
# under benches/ without .sp, such as shifter8/energy for the tile's.
proc ::drainshift::check::bench {name folder section temperature parameters {cell shifter}} {
    variable ::drainshift::cli::root
    set path [file join $root benches $name.sp]
    if {![file exists $path]} {
        error "the bench $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string map [list {$ROOT} $folder] [read $channel]] \n]
    close $channel
    set values [join [lmap {key value} $parameters {string cat "$key = $value"}]]
    return [join [list [lindex $lines 0] \
        ".lib [::drainshift::characterise::library] $section" ".temp $temperature" \
        ".param $values" ".include [file join $folder build $cell $cell.spice]" \
        {*}[lrange $lines 1 end]] \n]
}

# Add vectors to a bench's save line and lines at the end of its control
# A bench with other than one save line fails, naming the bench.
proc ::drainshift::check::extend {text name vectors extra} {
    set lines {}
    set saved 0
    foreach line [split $text \n] {
        if {[regexp {^save } $line]} {
            append line " [join $vectors]"
            incr saved
        }
        if {$line eq ".endc"} {
            lappend lines {*}$extra
        }
        lappend lines $line
    }
    if {$saved != 1} {
        error "the $name bench has $saved save lines, not one"
    }
    return [join $lines \n]
}

# Return an energy deck that also integrates the output stage's share
# The output stage's energy is VDDH times the channel current of MO1's
# fingers, integrated over the bench's measured window. That is the energy
# that moving MO1 onto a supply of its own would show (DR13).
proc ::drainshift::check::energy_deck {record folder temperature parameters} {
    set vectors {}
    set kind [dict get $record devices MO1 kind]
    foreach instance [output_fingers $record [file join $folder build shifter shifter.spice]] {
        lappend vectors "@m.xdut.[string tolower $instance].msky130_fd_pr__$kind\[id\]"
    }
    return [extend [bench energy $folder tt $temperature $parameters] energy $vectors [list \
        "* Integrate the output stage's share over the same window" \
        "let output_power = v(vddh)*([join $vectors { + }])" \
        "let output_slices = (output_power\[0,n-2\] + output_power\[1,n-1\])/2 * (t1 - t0) * window" \
        "let output_fj = mean(output_slices)*length(output_slices)*1e15" \
        {echo "output_fj = $&output_fj"}]]
}

# Return a delay deck that also times each node of the falling path
# After the input's first fall it reads when abar reaches its takeover
# level, right crosses half of VDDH, left crosses the output inverter's
# switching level and Y crosses half of VDDH, and prints each node's share.
proc ::drainshift::check::split_deck {folder section temperature parameters abar_level switching} {
    set extra [list "* Time each node of the falling path after the input's first fall" \
        "let abar_level = $abar_level" "let switch_level = $switching" \
        "meas tran node_a when v(a)=vl/2 fall=1" \
        {meas tran node_abar when v(xdut.abar)=abar_level rise=1 td=$&node_a} \
        {meas tran node_right when v(xdut.right)=vh/2 fall=1 td=$&node_a} \
        {meas tran node_left when v(xdut.left)=switch_level rise=1 td=$&node_a} \
        {meas tran node_y when v(y)=vh/2 fall=1 td=$&node_a}]
    foreach {name from to} {abar node_a node_abar right node_abar node_right left node_right node_left y node_left node_y} {
        lappend extra "let ${name}_ns = ($to - $from)*1e9" "echo \"${name}_ns = \$&${name}_ns\""
    }
    return [extend [bench delay $folder $section $temperature $parameters] delay \
        {v(xdut.abar) v(xdut.right) v(xdut.left)} $extra]
}

# Return the instances of MO1's fingers in a cell netlist
# A schematic names them XMO1_1 and so on. An extracted netlist numbers its
# devices and may swap drain and source, so they are found by MO1's kind,
# gate, body and pair of ends, and their count must equal MO1's fingers.
proc ::drainshift::check::output_fingers {record path} {
    set text [::drainshift::sizer::Text $path "cell netlist"]
    foreach {name kind terminals first} [::drainshift::netlist::devices $record] {
        if {$name eq "MO1"} {
            break
        }
    }
    lassign $terminals drain gate source body
    set ends [lsort [list $drain $source]]
    set found {}
    foreach {line instance one two three four} [regexp -all -inline -line \
        "^(X\\S+) (\\S+) (\\S+) (\\S+) (\\S+) sky130_fd_pr__$kind " $text] {
        if {[lsort [list $one $three]] eq $ends && $two eq $gate && $four eq $body} {
            lappend found $instance
        }
    }
    set fingers [dict get $record devices MO1 fingers]
    if {[llength $found] != $fingers} {
        error "[file tail $path] holds [llength $found] $kind devices on [join $terminals { }], but MO1 has $fingers fingers"
    }
    return $found
}

# Write the cell that the benches include into a folder
# The folder takes the record's schematic and operating point, and an
# extracted netlist, when one is given, in the schematic's place.
proc ::drainshift::check::cell {record folder {extracted ""}} {
    set cell [dict get $record cell]
    ::drainshift::netlist::write $record [file join $folder build $cell]
    if {$extracted ne ""} {
        if {![file exists $extracted]} {
            error "no extracted netlist $extracted"
        }
        file copy -force $extracted [file join $folder build $cell $cell.spice]
    }
}

# Simulate the energy bench at tt over the energy row's temperatures
# The cell is the record's schematic, or an extracted netlist when one is
# given. Returns, for each temperature, the pair's energy and the output
# stage's share in fJ.
proc ::drainshift::check::energy {record limits folder jobs {extracted ""}} {
    variable energy_temperatures
    set vddl [lindex [::drainshift::sizer::delay_row $limits] 1]
    set corners [::drainshift::sizer::corners $limits]
    set typical [lindex [lsearch -index 0 -inline $corners tt] 3]
    set folder [file normalize $folder]
    file delete -force $folder
    cell $record $folder $extracted
    set runs {}
    foreach temperature $energy_temperatures {
        set run [file join $folder energy_$temperature]
        ::drainshift::characterise::Deck $run [energy_deck $record $folder $temperature \
            [list vdd $typical vddl $vddl cload [dict get $record load]]]
        lappend runs $run
    }
    ::drainshift::runs::parallel $runs $jobs energy
    set result {}
    foreach temperature $energy_temperatures run $runs {
        set figures [figures $run {pair_fj output_fj}]
        dict set result $temperature [list [dict get $figures pair_fj] [dict get $figures output_fj] $typical $vddl]
    }
    return $result
}

# Read the figures that a bench printed, failing on any that is missing
proc ::drainshift::check::figures {folder names} {
    set text [::drainshift::runs::log $folder]
    set found {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "[file join $folder run.log] gives no figure $name"
        }
        dict set found $name $value
    }
    return $found
}

# Judge a delay ratio against its band
proc ::drainshift::check::band {ratio section temperature vddh edge what} {
    set band $::drainshift::sizer::delay_band
    if {[list $section $temperature $vddh] eq $::drainshift::sizer::sizing_point && $edge eq $::drainshift::sizer::sizing_edge} {
        set band $::drainshift::sizer::sizing_band
    }
    lassign $band low high
    if {![string is double -strict $ratio] || !($ratio >= $low && $ratio <= $high)} {
        error [format "%s: simulated over predicted delay %s lies outside the band %s to %s" $what $ratio $low $high]
    }
    return $ratio
}

# Judge every delay row's ratio against its band
# Each ratio outside its band is named, whichever row it sits in.
proc ::drainshift::check::judge {rows} {
    set outside {}
    set judged 0
    foreach row $rows {
        if {[dict get $row kind] ne "delay"} {
            continue
        }
        incr judged
        dict with row {
            if {[catch {band $ratio $section $temperature $vddh $edge "$edge at $section, $temperature C, VDDH $vddh V"} message]} {
                lappend outside $message
            }
        }
    }
    if {!$judged} {
        error "the delay check holds no delay ratio to judge"
    }
    if {[llength $outside]} {
        error [join $outside "\n"]
    }
    return $judged
}

# Simulate the record's delays and energy and set them beside the predictions
# The delay bench runs at each corner of the specification with both ends
# of VDDH at the delay rows' VDDL. The energy bench runs at tt over the
# energy row's temperatures, with the p-well current from the body runs.
proc ::drainshift::check::run {record tables limits folder jobs} {
    lassign [::drainshift::sizer::delay_row $limits] limit vddl
    set load [dict get $record load]
    set bit [::drainshift::sizer::bit [file join $::drainshift::cli::root benches convert.sp]]

    # Write the netlist where the benches look for it
    set folder [file normalize $folder]
    file delete -force $folder
    cell $record $folder

    # Write one delay deck per corner and supply
    set runs {}
    foreach corner [::drainshift::sizer::corners $limits] {
        lassign $corner name section temperature
        foreach vddh [dict get $record vddh] {
            set run [file join $folder delay_${name}_$vddh]
            ::drainshift::characterise::Deck $run [bench delay $folder $section $temperature \
                [list vdd $vddh vddl $vddl cload $load]]
            lappend runs [list $run $section $temperature $vddh]
        }
    }

    # Write the deck that splits the falling edge at one point
    variable split_point
    lassign $split_point split_section split_temperature split_vddh
    set split_model [::drainshift::sizer::delays \
        [::drainshift::sizer::context $record $tables $split_section $split_temperature $vddl $split_vddh]]
    set split_run [file join $folder split_${split_section}_$split_vddh]
    ::drainshift::characterise::Deck $split_run [split_deck $folder $split_section $split_temperature \
        [list vdd $split_vddh vddl $vddl cload $load] [dict get $split_model abar_level] [dict get $split_model switching]]

    set levels [body $record [file join $folder body] $jobs]
    ::drainshift::runs::parallel [concat [lmap item $runs {lindex $item 0}] [list $split_run]] $jobs check
    set energies [energy $record $limits [file join $folder energy] $jobs]

    # Set each simulated delay beside its prediction
    set rows {}
    foreach item $runs {
        lassign $item run section temperature vddh
        set context [::drainshift::sizer::context $record $tables $section $temperature $vddl $vddh]
        set simulated [figures $run {tplh_ns tphl_ns}]
        set predicted [::drainshift::sizer::delays $context]
        foreach {edge figure} {tplh tplh_ns tphl tphl_ns} {
            set model [expr {[dict get $predicted $edge] * 1e9}]
            set measured [dict get $simulated $figure]
            lappend rows [dict create kind delay section $section temperature $temperature vddh $vddh \
                edge $edge predicted $model simulated $measured ratio [expr {$measured / $model}]]
        }
    }

    # Set each node's simulated share of the falling edge beside its prediction
    set simulated [figures $split_run {abar_ns right_ns left_ns y_ns}]
    foreach {node part level} [list abar abar_rise [dict get $split_model abar_level] right right_fall [expr {$split_vddh / 2.0}] \
        left left_rise [dict get $split_model switching] Y y_fall [expr {$split_vddh / 2.0}]] {
        set model [expr {[dict get $split_model $part] * 1e9}]
        set measured [dict get $simulated [string tolower $node]_ns]
        lappend rows [dict create kind split node $node section $split_section temperature $split_temperature \
            vddh $split_vddh level $level predicted $model simulated $measured ratio [expr {$measured / $model}]]
    }

    # Set each simulated energy beside its prediction
    set segments [dict get $record resistors RBB segments]
    dict for {temperature figures} $energies {
        lassign $figures measured output vddh
        set context [::drainshift::sizer::context $record $tables tt $temperature $vddl $vddh]
        lassign [dict get $levels $temperature $segments] level current
        set predicted [::drainshift::sizer::energy $context $bit [expr {abs($current)}]]
        set model [expr {[dict get $predicted total] * 1e15}]
        lappend rows [dict create kind energy section tt temperature $temperature vddh $vddh \
            predicted $model simulated $measured ratio [expr {$measured / $model}] parts $predicted \
            output $output]
    }
    return $rows
}

# Return the accepted body-bias steps for a sized record
# A step is accepted when the drive ratio passes and the pull-down search
# brackets a width at every section.
proc ::drainshift::check::accepted {record tables fits limit bit} {
    set k [dict get [::drainshift::sizer::margin] k]
    set accepted {}
    foreach step $::drainshift::characterise::body_steps {
        dict set record vbb $step
        if {![catch {::drainshift::sizer::pulldown $record $tables $fits $limit $bit $k}]} {
            lappend accepted $step
        }
    }
    return $accepted
}

# Format seconds as ns
proc ::drainshift::check::Ns {value} {
    return [expr {$value eq "Inf" ? "none" : [format %.1f [expr {$value * 1e9}]]}]
}

# Return the sizing report's lines
proc ::drainshift::check::sizing_lines {target sizing accepted levels} {
    set record [dict get $sizing record]
    set option [dict get $sizing options [dict get $sizing chosen]]
    set pulldown [dict get $option sizing]
    set limit [dict get $sizing limit]
    set lines {}
    lassign [dict get $pulldown feasibility] ratio worst drive need
    lappend lines "# Sizing of the [dict get $record cell] cell" "" \
        "Written by drainshift size from the target [file tail $target]. Do not edit; run make to renew it." \
        "The figures come from the ID tables, the Pelgrom fit and the p-well runs of the same make." "" \
        "## Drive ratio" "" \
        [format "The pull-down drives %.1f nA/um at %s, 0 C, VDDL %s V, VDDH %s V and VBB %s V, against the %.1f nA/um that its own drain capacitance needs for %.0f ns. The ratio is %.2f, and a ratio below 1 stops the sizer (DR5)." \
            [expr {$drive * 1e9}] $worst [dict get $pulldown vddl] [dict get $pulldown vddh] [dict get $record vbb] \
            [expr {$need * 1e9}] [expr {$limit * 1e9}] $ratio] "" \
        "Of the body-bias steps [join $::drainshift::characterise::body_steps {, }] V, the sizer accepts [join $accepted {, }] V for these targets." ""

    # Mismatch margin
    lappend lines {*}[margin_lines $sizing]

    # Conversion at every section
    set k [format %.2f [dict get $pulldown k]]
    lappend lines "## Conversion" "" \
        [format "The pull-down is sized at 0 C, VDDL %s V and VDDH %s V with k = %s. The trip level is the highest level of the pulled-down node at which the opposite load flips its node through half of VDDH within half a %.0f ns bit. The threshold level is VDDH less the load's constant-current threshold. This criterion takes abar at its rail at once." \
            [dict get $pulldown vddl] [dict get $pulldown vddh] $k [expr {[dict get $sizing bit] * 1e9}]] "" \
        "| section | threshold level (V) | trip level (V) | stack at trip (nA) | fingers, k = 0 | fingers, k = $k |" \
        "| --- | --- | --- | --- | --- | --- |"
    dict for {section analysis} [dict get $pulldown analyses] {
        set needed [dict get $pulldown needs $section]
        lassign [::drainshift::sizer::judge $analysis $needed [dict get $pulldown k]] pass level current fight
        lappend lines [format "| %s | %.3f | %.3f | %.1f | %d | %d |" $section \
            [expr {[dict get $analysis vddh] - [dict get $analysis threshold]}] $level [expr {$fight * 1e9}] \
            [::drainshift::sizer::fingers $analysis 0] $needed]
    }
    set analysis [dict get $pulldown analyses [dict get $pulldown worst]]
    set count [dict get $pulldown fingers]
    set area [expr {$count * [dict get $analysis w] * [dict get $analysis l]}]
    set sigma [expr {[dict get $analysis coefficient] / sqrt($area)}]
    lassign [::drainshift::sizer::judge $analysis $count 0] pass level current fight
    lappend lines "" \
        [format "The pull-down takes %d fingers, set by %s. Its threshold sigma is %.2f mV at %s um2, so k = %s allows %.1f mV of mismatch (DR8, DR17). Without that margin its current at the trip level is %.2f times the stack's." \
            $count [dict get $pulldown worst] [expr {$sigma * 1e3}] [::drainshift::netlist::Size $area] \
            $k [expr {[dict get $pulldown k] * $sigma * 1e3}] [expr {$current / $fight}]] \
        [format "Without the margin the criterion predicts failure at ss up to %d fingers with this limiter. The planted fault pulldown_predicted_fail sizes the pull-down at the failing width of each limiter option that it tries, so its cell takes more limiter fingers when that width misses the delay limit." [dict get $pulldown failing]] ""

    # Conversion with abar's edges
    lappend lines {*}[abar_lines $sizing]

    # Limiter options
    set stages [dict get $record devices MP3 series]
    set stack [expr {$stages > 1 ? [format " Each finger is a stack of %d stages of %s um, read from the table of one finger %s um long." \
        $stages [::drainshift::netlist::Size [dict get $record devices MP3 l]] \
        [::drainshift::netlist::Size [expr {$stages * [dict get $record devices MP3 l]}]]] : ""}]
    lappend lines "## Limiter" "" \
        [format "Each option puts more drawn limiter fingers in parallel, and the pull-down is sized again for it.%s The delays are predicted at every section, 0 and 85 C, both ends of VDDH and VDDL %s V." $stack [dict get $sizing delay_vddl]] "" \
        "| limiter fingers | pull-down fingers | rise (ns) | at | fall (ns) | at |" "| --- | --- | --- | --- | --- | --- |"
    dict for {count option} [dict get $sizing options] {
        if {[dict exists $option failure]} {
            lappend lines "| $count | none | | | | |"
            continue
        }
        set worst [dict get $option worst]
        lappend lines [format "| %d | %d | %s | %s | %s | %s |" $count [dict get $option sizing fingers] \
            [Ns [dict get $worst tplh]] [join [dict get $worst tplh_at]] [Ns [dict get $worst tphl]] [join [dict get $worst tphl_at]]]
    }
    dict for {count option} [dict get $sizing options] {
        if {[dict exists $option failure]} {
            lappend lines "" "With $count limiter fingers the search fails: [dict get $option failure]."
        }
    }
    if {[dict get $sizing met]} {
        lappend lines "" [format "The record takes the option of %d, the weakest that meets %.0f ns." [dict get $sizing chosen] [expr {$limit * 1e9}]]
    } else {
        set best [tcl::mathfunc::min {*}[lmap {count option} [dict get $sizing options] {
            expr {[dict exists $option slowest] ? [dict get $option slowest] : "Inf"}
        }]]
        lappend lines "" [format "No option meets %.0f ns. The best predicts %.1f ns, %.1f ns over the limit, so the record keeps the weakest limiter." \
            [expr {$limit * 1e9}] [expr {$best * 1e9}] [expr {($best - $limit) * 1e9}]]
    }
    lappend lines "" [format "The output inverter takes %d PMOS and %d NMOS fingers, the fewest whose own edges into %s fF stay within %.0f %% of the delay limit. The falling edge's own part starts once left has passed the output inverter's switching level and ended its charge sharing." \
        [dict get $record devices MO1 fingers] [dict get $record devices MO2 fingers] \
        [::drainshift::netlist::Size [expr {[dict get $record load] * 1e15}]] [expr {$::drainshift::sizer::output_share * 100}]] ""

    # Input stage
    set input [dict get $sizing input]
    lassign [dict get $input low] low low_at
    lassign [dict get $input high] high high_at
    lappend lines "## Input stage" "" \
        [format "The input inverter's PMOS takes %d fingers, the fewest whose edge on abar stays within %.0f %% of the delay limit and with which a falling input converts with abar's edge. The input NMOS then takes %d fingers, the fewest that hold abar within %.0f %% of VDDL above VSS with the input high, against the PMOS's leakage, at every section at %d C and both ends of VDDL (DR15), and with which a rising input converts. Each device is taken k sigma the wrong way, and the NMOS's body at %s V, the body-bias step below the p-well's level at %d C. The two devices are sized in turn until neither changes." \
            [dict get $record devices MI1 fingers] [expr {$::drainshift::sizer::input_share * 100}] \
            [dict get $record devices MI2 fingers] [expr {[dict get $input bounds input_low] * 100}] \
            $::drainshift::sizer::hot_temperature $::drainshift::sizer::hot_body $::drainshift::sizer::hot_temperature] "" \
        "| input held | abar's distance from its rail | bound | at |" "| --- | --- | --- | --- |" \
        [format "| high | %.1f %% of VDDL | %.0f %% | %s |" [expr {$low * 100}] [expr {[dict get $input bounds input_low] * 100}] [join $low_at]] \
        [format "| low | %.2f %% of VDDL | %.0f %% | %s |" [expr {$high * 100}] [expr {[dict get $input bounds input_high] * 100}] [join $high_at]] ""

    # Body-bias resistor
    lassign [dict get $sizing rbb] segments level current energy
    lappend lines "## Body-bias resistor" "" \
        [format "RBB is sized at tt 85 C. It takes the fewest segments that hold the body-bias leakage over one window within %.1f %% of the energy limit. With %d segment%s the p-well sits at %.3f V and draws %.1f nA, %.2f fJ per window (DR2)." \
            [expr {$::drainshift::sizer::body_share * 100}] $segments [expr {$segments == 1 ? "" : "s"}] $level [expr {$current * 1e9}] [expr {$energy * 1e15}]] "" \
        "| temperature (C) | p-well (V) | body current (nA) |" "| --- | --- | --- |"
    dict for {temperature runs} $levels {
        lassign [dict get $runs $segments] level current
        lappend lines [format "| %s | %.4f | %.2f |" $temperature $level [expr {abs($current) * 1e9}]]
    }

    # Sizes
    lappend lines "" "## Sizes" "" "| device | kind | W (um) | L (um) | fingers | stages in series |" "| --- | --- | --- | --- | --- | --- |"
    dict for {name device} [dict get $record devices] {
        lappend lines [format "| %s | %s | %s | %s | %d | %d |" $name [dict get $device kind] \
            [::drainshift::netlist::Size [dict get $device w]] [::drainshift::netlist::Size [dict get $device l]] \
            [dict get $device fingers] [dict get $device series]]
    }
    set segments [dict get $record resistors RBB segments]
    lappend lines [format "| RBB | %s | 0.35 | %s | %d segment%s | |" [dict get $record resistors RBB kind] \
        [::drainshift::netlist::Size [dict get $record resistors RBB l]] $segments [expr {$segments == 1 ? "" : "s"}]]
    return $lines
}

# Return the sizing report's section on the mismatch margin (DR17)
proc ::drainshift::check::margin_lines {sizing} {
    set margin [dict get $sizing margin]
    set k [format %.2f [dict get $margin k]]
    set count [llength [dict get $margin devices]]
    set each [expr {[dict get $margin bits] * [dict get $margin samples]}]
    set lines [list "## Mismatch margin" "" \
        [format "The sizer takes k sigma of threshold mismatch toward off on every device whose current sets an edge at VDDL %s V (DR17). Each device's sigma is its kind's fitted Pelgrom coefficient over the square root of its gate area, fingers x W x L x stages in series." \
            [lindex [dict get $sizing record vddl] 0]] \
        [format "The eight-bit tile's mismatch row draws each of these %d devices once a bit in each of its %d samples, %d x %d = %d times, so the row makes %d draws at each of its points. k = %s is the solution of (1 - Q(k))^%d = %s, which keeps every draw within k sigma on its off side with %.0f %% odds." \
            $count [dict get $margin samples] [dict get $margin bits] [dict get $margin samples] $each \
            [dict get $margin draws] $k [dict get $margin draws] [dict get $margin odds] [expr {[dict get $margin odds] * 100}]] "" \
        "| device | kind | A (mV um) | gate area (um2) | sigma (mV) | k | margin (mV) |" \
        "| --- | --- | --- | --- | --- | --- | --- |"]
    foreach row [dict get $sizing margins] {
        lappend lines [format "| %s | %s | %.3f | %s | %.2f | %s | %.1f |" [dict get $row name] [dict get $row kind] \
            [expr {[dict get $row coefficient] * 1e3}] [::drainshift::netlist::Size [dict get $row area]] \
            [expr {[dict get $row sigma] * 1e3}] $k [expr {[dict get $row margin] * 1e3}]]
    }

    # Say why each device is in or out
    set stack [dict get $sizing stack]
    set limiter [dict get $stack limiter]
    set load [dict get $stack load]
    lappend lines "" "| device | margined | why |" "| --- | --- | --- |" \
        "| MI1 | yes | It lifts abar on a falling input and runs in weak inversion at VDDL 0.45 V, so abar's time to the level at which MN2 takes over counts against half a bit. |" \
        "| MI2 | yes | It pulls abar down on a rising input, and right cannot rise until MN2 lets go. |" \
        "| MN1, MN2 | yes | Each pulls its node down against a load stack with VDDL on its gate, which decides conversion. |" \
        [format "| MP3, MP4 | no | The limiters' gates sit at VSS, so they see all of VDDH and their current does not depend on VDDL. Their weak side only helps the pull-down, and their strong side, %.1f mV, raises the stack's current at the trip level by %.1f %% at %s. |" \
            [expr {[dict get $limiter shift] * 1e3}] [expr {([dict get $limiter ratio] / [dict get $limiter strong] - 1) * 100}] [dict get $limiter section]] \
        [format "| MP1, MP2 | no | The load that flips the opposite node has the pulled-down node on its gate, which the pull-down drives well below the trip level once it outdrives the limiter. Its weak side, %.1f mV, lowers the trip level by %.0f mV. |" \
            [expr {[dict get $load shift] * 1e3}] [expr {[dict get $load drop] * 1e3}]] \
        "| MO1, MO2 | no | The output inverter runs on VDDH and left drives its gates from rail to rail. |" "" \
        [format "Taken k sigma strong, the limiter leaves the pull-down, k sigma weak, %.2f times the stack's current at %s, %s C, VDDL %s V, VDDH %s V, against %.2f without it. Taken k sigma weak, the opposite load leaves it %.2f times the stack at the lowered trip level at %s. A limiter k sigma weak keeps %.1f %% of its current at %s with half of VDDH across it, so the rise that it gives its node after the flip takes at most %.1f %% longer." \
            [dict get $limiter strong] [dict get $limiter section] [dict get $stack temperature] [dict get $stack vddl] [dict get $stack vddh] \
            [dict get $limiter ratio] [dict get $load weak] [dict get $load section] \
            [expr {[dict get $limiter factor] * 100}] [dict get $limiter factor_section] \
            [expr {(1.0 / [dict get $limiter factor] - 1) * 100}]] ""
    return $lines
}

# Return the sizing report's table of conversion with abar's edges
proc ::drainshift::check::abar_lines {sizing} {
    set record [dict get $sizing record]
    set lines [list "### Conversion with abar's edges" "" \
        [format "With abar's edges, MI1 and MI2 are taken k sigma weak as well, at every section at %s C, VDDL %s V and both ends of VDDH, with the sized pull-down. On a rising input MI2 pulls abar through half of VDDL before right can rise, and the flip takes the rest of half a bit. On a falling input MI1 lifts abar to the level at which MN2, k sigma weak, sinks right's stack at the trip level, and left must flip in the rest of half a bit. abar's time and the trip level are settled in turn. As in the criterion above, the pulled-down node's own fall is not timed." \
            $::drainshift::sizer::conversion_temperature [lindex [dict get $record vddl] 0]] "" \
        "| section | VDDH (V) | rising: abar falls (ns) | rising: trip level (V) | rising | falling: abar rises (ns) | falling: MN2 takes over at abar (V) | falling: trip level (V) | falling |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    dict for {point entry} [dict get $sizing conversions] {
        lassign $point section temperature vddl vddh
        set rising [dict get $entry judgement rising]
        set falling [dict get $entry judgement falling]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $section $vddh \
            [Ns [dict get $rising abar]] [Level [dict get $rising level]] [Verdict $rising] \
            [Ns [dict get $falling abar]] [Level [dict get $falling takeover]] [Level [dict get $falling level]] [Verdict $falling]]
    }
    lappend lines "" [format "With abar's edge alone, the falling input would ask for %d finger%s of MI1 and the rising input for %d of MI2. A weaker input PMOS fails the falling input, since abar then reaches MN2's takeover level too late for the flip." \
        [dict get $sizing needs MI1] [expr {[dict get $sizing needs MI1] == 1 ? "" : "s"}] [dict get $sizing needs MI2]] ""
    return $lines
}

# Format a level in V, or none
proc ::drainshift::check::Level {value} {
    if {$value eq ""} {
        return none
    }
    return [format %.3f $value]
}

# Say whether one input's conversion passes
proc ::drainshift::check::Verdict {judgement} {
    return [expr {[dict get $judgement pass] ? "converts" : "fails"}]
}

# Return the delay check report's lines
proc ::drainshift::check::check_lines {record rows} {
    lassign $::drainshift::sizer::delay_band low high
    set lines [list "# Delay check of the [dict get $record cell] cell" "" \
        "Written by drainshift check from the sized record and its drawn layout. Do not edit; run make to renew it." \
        "The predictions use td = VDDH x C / (2 x ID) on each node of the path, with C from the device tables and no wiring, and sum the output's fall over steps of left while the limiter lifts it. The simulations run the schematic netlist in the project's benches." \
        "" "## Delay" "" \
        [format "A ratio is the simulated delay over the predicted one. The check fails when a ratio leaves %s to %s, or when the rising edge leaves %s to %s at %s, %s C and VDDH %s V, where the sizer sets the pull-down against its stack." \
            $low $high {*}$::drainshift::sizer::sizing_band {*}$::drainshift::sizer::sizing_point] "" \
        "| section | temperature (C) | VDDH (V) | edge | predicted (ns) | simulated (ns) | ratio |" \
        "| --- | --- | --- | --- | --- | --- | --- |"]
    foreach row $rows {
        if {[dict get $row kind] eq "delay"} {
            lappend lines [format "| %s | %s | %s | %s | %.2f | %.2f | %.3f |" [dict get $row section] \
                [dict get $row temperature] [dict get $row vddh] [dict get $row edge] [dict get $row predicted] \
                [dict get $row simulated] [dict get $row ratio]]
        }
    }

    # Split the falling edge node by node
    set split {}
    foreach row $rows {
        if {[dict get $row kind] eq "split"} {
            lappend split $row
        }
    }
    if {![llength $split]} {
        error "the delay check holds no node-by-node split of the falling edge"
    }
    set first [lindex $split 0]
    lappend lines "" "## Falling edge node by node" "" \
        [format "At %s, %s C and VDDH %s V the falling edge is split at the level that ends each node's share. abar's share runs from the input's midpoint until abar reaches the level at which MN2 takes over from its stack, right's until right crosses half of VDDH, left's until left crosses the output inverter's switching level, and Y's until Y crosses half of VDDH. The simulation is the delay bench with each node's crossing read after the input's first fall." \
            [dict get $first section] [dict get $first temperature] [dict get $first vddh]] "" \
        "| node | share ends at (V) | predicted (ns) | simulated (ns) | ratio |" "| --- | --- | --- | --- | --- |"
    foreach row $split {
        lappend lines [format "| %s | %.3f | %.2f | %.2f | %.3f |" [dict get $row node] [dict get $row level] \
            [dict get $row predicted] [dict get $row simulated] [dict get $row ratio]]
    }

    lappend lines "" "## Energy" "" \
        "The prediction adds each node's charge from its rail, the pull-downs' fight with their stacks, the limiters' recharge of the source nodes from half of VDDH, the output inverter's crowbar while left rises, and the leakage of the held states and the p-well over one window. The energy bench simulates one input rise and fall at tt, VDDH 1.8 V. The output stage's share is the energy that the channel of MO1 draws from VDDH in the same window, as a share of the bench's figure (DR13)." "" \
        "| temperature (C) | charge (fJ) | fight (fJ) | recharge (fJ) | crowbar (fJ) | leakage (fJ) | predicted (fJ) | simulated (fJ) | ratio | output stage (fJ) | share |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach row $rows {
        if {[dict get $row kind] eq "energy"} {
            set parts [dict get $row parts]
            lappend lines [format "| %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.3f | %.1f | %.0f %% |" [dict get $row temperature] \
                [expr {[dict get $parts charge] * 1e15}] [expr {[dict get $parts fight] * 1e15}] \
                [expr {[dict get $parts recharge] * 1e15}] \
                [expr {[dict get $parts crowbar] * 1e15}] [expr {[dict get $parts leakage] * 1e15}] \
                [dict get $row predicted] [dict get $row simulated] [dict get $row ratio] \
                [dict get $row output] [expr {100.0 * [dict get $row output] / [dict get $row simulated]}]]
        }
    }
    return $lines
}

# Run the tap-ring rule in Magic on a layout and return its verdict
#
# The result holds count (forward-biased NMOS judged), failures (the rule's
# lines) and passed. A run that ends without the rule's last line fails.
proc ::drainshift::check::tap_ring {layout folder} {
    variable ::drainshift::cli::root
    set script [file join $root layout tap_ring.tcl]
    if {![file readable $script]} {
        error "the tap-ring rule $script is missing"
    }
    set log [file join $folder tap_ring.log]
    set ::env(DRAINSHIFT_LAYOUT) [file normalize $layout]
    set ::env(DRAINSHIFT_OUT) [file normalize $folder]
    lassign [::drainshift::runs::magic $script $log tap_ring] failed lines

    # Sort the rule's lines
    set count 0
    set verdict ""
    set failures {}
    foreach line $lines {
        if {[regexp {^tap_ring: judged (\d+) forward-biased NMOS} $line -> number]} {
            set count $number
        } elseif {$line eq "tap_ring: pass"} {
            set verdict pass
        } elseif {$line eq "tap_ring: fail"} {
            set verdict fail
        } else {
            lappend failures [string range $line 10 end]
        }
    }
    if {$verdict eq ""} {
        error "the tap-ring rule gave no verdict on $layout (Magic's output is in $log)"
    }
    if {$verdict eq "pass" && $failed} {
        error "Magic exited with an error after the tap-ring rule passed $layout (Magic's output is in $log)"
    }
    if {$verdict eq "pass" && ($count == 0 || [llength $failures])} {
        error "the tap-ring rule passed $layout without judging a device (Magic's output is in $log)"
    }
    return [dict create count $count failures $failures passed [expr {$verdict eq "pass"}]]
}

# Return the tap-ring section of the check report
proc ::drainshift::check::tap_ring_lines {layout result} {
    set lines [list "" "## Tap rings" ""]
    if {[dict get $result passed]} {
        lappend lines [format "The tap-ring rule judged %d forward-biased NMOS in %s. Each lies in deep n-well, inside a closed p-tap ring in the deep n-well, a closed n-tap ring and a closed n-well ring." \
            [dict get $result count] $layout]
    } else {
        lappend lines "The tap-ring rule failed on $layout:" ""
        foreach failure [dict get $result failures] {
            lappend lines "- $failure"
        }
    }
    return $lines
}
