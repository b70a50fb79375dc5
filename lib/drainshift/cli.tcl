# Command-line front end

namespace eval ::drainshift::cli {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage {usage: drainshift COMMAND [options]

Commands:
  netlist RECORD [-out FOLDER]   write the schematic and operating point (default build/CELL)
  layout RECORD [-out FOLDER] [-bit LAYOUT]
                                 tile the layout in Magic (default build/CELL), with layout/bits.tcl
                                 for a record of more than one bit, whose area per bit is then set
                                 against the one-bit layout that -bit names
  record RECORD                  read and check a sizing record, and print it
  characterise RECORD [-out FOLDER] [-jobs N]
                                 sweep the ID tables of the record's fingers (default build/characterise)
  vth RECORD [-tables FOLDER]    print the forward-bias threshold shift at every corner
  pelgrom [-out FOLDER] [-jobs N]
                                 run the Monte Carlo pairs and fit A per device (default build/characterise/pelgrom)
  drive RECORD [-tables FOLDER] [-pelgrom FOLDER]
                                 fit the pull-down's drive at the sizing point
  report RECORD [-tables FOLDER] [-pelgrom FOLDER] [-out FILE]
                                 write the characterisation report (default doc/characterisation.md)
  size TARGET [-tables FOLDER] [-pelgrom FOLDER] [-out RECORD] [-report FILE] [-jobs N] [--grid]
                                 size the cell and write its record (default build/CELL/record.tcl);
                                 --grid sweeps the plain limiter's grid around a sized record instead
  size TILE [-bit RECORD] [-out RECORD] [-report FILE] [-jobs N]
                                 size a tile's RBB from its bit's sized record (default build/SLICE/record.tcl)
                                 and write the tile's record
  check RECORD [-tables FOLDER] [-layout FILE] [-report FILE] [-jobs N]
                                 simulate the sized cell's delays, the falling edge node by node and
                                 its energy beside the predictions, and run the tap-ring rule on its
                                 layout (default build/CELL/CELL.mag)
  capacitance RECORD [-extracted FILE] [-tables FOLDER] [-report FILE]
                                 extract the drawn cell and set each switching node's wiring beside
                                 the sizer's estimate (default report doc/node_capacitance.md)
  energy RECORD [-jobs N] [-extracted FILE]
                                 simulate the energy bench at tt, 0, 27 and 85 C on the record's schematic,
                                 or on an extracted netlist, with the output stage's share
  liberty RECORD -corner NAME [-extracted FILE] [-out FILE] [-jobs N]
          [-transitions LIST] [-loads LIST]
                                 characterise the extracted cell at one corner of the timing views'
                                 limits and write its Liberty library (default build/lib/NAME/CELL.lib),
                                 with the runs beside it; the lists replace the grid's input
                                 transitions in ns and loads in fF
  tap-ring LAYOUT [-out FOLDER]  run the deep n-well tap-ring rule on a .mag layout (default build/tap_ring)
  symbol RECORD [-layout FILE] [-netlist FILE] [-out FILE]
                                 write the xschem symbol from the layout's port labels, with its pins
                                 checked against the netlist's port order (default build/CELL/CELL.sym)
  lef RECORD [-layout FILE] [-netlist FILE] [-out FILE]
                                 write the LEF abstract of the layout in Magic, with its pins checked
                                 the same way (default build/CELL/CELL.lef)
  pins RECORD [-lef FILE] [-netlist FILE] [-out FOLDER]
                                 place the LEF abstract in a small OpenROAD floorplan, feed its supply
                                 pins from a metal4 and metal5 grid and run pin access on its signal
                                 pins (defaults build/CELL/CELL.lef and build/pins/CELL)
  verilog RECORD [-liberty FOLDER] [-out FILE] [-bit RECORD]
                                 write the behavioural Verilog model, with delays from the timing
                                 views' libraries (defaults build/lib and build/CELL/CELL.v); a tile's
                                 model takes the delays of its bit, whose sized record -bit names
                                 (default build/shifter/record.tcl)
  datasheet RECORD [-values FILE] [-config FILE] [-liberty FOLDER] [-out FILE]
            [-tile-record RECORD] [-tile-values FILE] [-tile-config FILE]
                                 write the datasheet from the record and a sign-off run's figures
                                 (defaults build/signoff/CELL/spec/values.csv, signoff/CELL.toml,
                                 build/lib and doc/datasheet.md), with the tile's table from its
                                 record and its sign-off run's figures (defaults
                                 build/shifter8/record.tcl, build/signoff/TILE/spec/values.csv
                                 and signoff/TILE.toml)
  help                           print this text}
}

# Split -key value options from the words
proc ::drainshift::cli::Options {words allowed} {
    set positional {}
    set options {}
    while {[llength $words]} {
        set words [lassign $words word]
        if {[string match -* $word]} {
            if {$word ni $allowed} {
                error "unknown option $word"
            }
            if {![llength $words]} {
                error "option $word needs a value"
            }
            set words [lassign $words value]
            dict set options $word $value
        } else {
            lappend positional $word
        }
    }
    return [list $positional $options]
}

# Return each command's lines of the usage text, keyed by the command
# A line indented by two spaces starts a command, and deeper lines continue it.
proc ::drainshift::cli::Commands {} {
    variable usage
    set commands {}
    set command ""
    foreach line [split $usage \n] {
        if {[regexp {^  (\S+)} $line -> command]} {
            dict set commands $command [list $line]
        } elseif {$command ne "" && [string match "   *" $line]} {
            dict lappend commands $command $line
        }
    }
    return $commands
}

# Return the usage of one command
proc ::drainshift::cli::Usage {command} {
    return [join [concat [list "usage: drainshift"] [dict get [Commands] $command]] \n]
}

proc ::drainshift::cli::Record {positional} {
    if {[llength $positional] != 1} {
        error "give exactly one sizing record"
    }
    set record [::drainshift::record::read [lindex $positional 0]]
    if {[dict exists $record slice]} {
        error "[lindex $positional 0] is a tile's target, which takes its devices from its slice; size it first"
    }
    ::drainshift::netlist::match $record
    return $record
}

proc ::drainshift::cli::Folder {record options} {
    if {[dict exists $options -out]} {
        return [dict get $options -out]
    }
    return [file join build [dict get $record cell]]
}

# Return the corner names of a cell's timing views, as their limits give them
proc ::drainshift::cli::Corners {cell} {
    variable root
    return [lmap corner [::drainshift::liberty::corners [file join $root signoff ${cell}_lib.limits.toml]] {
        dict get $corner name
    }]
}

# Return an option's value or its default
proc ::drainshift::cli::Option {options name default} {
    if {[dict exists $options $name]} {
        return [dict get $options $name]
    }
    return $default
}

# Run one command and return its exit code
proc ::drainshift::cli::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]

    # Answer -h or --help anywhere among a known command's words
    if {[dict exists [Commands] $command] && ("-h" in $arguments || "--help" in $arguments)} {
        puts [Usage $command]
        return 0
    }

    switch -- $command {
        "" - help - -h - --help {
            puts $usage
            return [expr {$command eq "" ? 2 : 0}]
        }
        netlist {
            lassign [Options $arguments {-out}] positional options
            set record [Record $positional]
            foreach path [::drainshift::netlist::write $record [Folder $record $options]] {
                puts "wrote $path"
            }
        }
        layout {
            lassign [Options $arguments {-out -bit}] positional options
            set record [Record $positional]
            set folder [Folder $record $options]
            variable root
            set layout [file join $folder [dict get $record cell].mag]
            set tiler [expr {[::drainshift::tile::bits $record] > 1 ? "bits" : "tile"}]

            # Name the one-bit cell's layout that a tile's area is set against
            unset -nocomplain ::env(DRAINSHIFT_BIT_LAYOUT)
            if {[dict exists $options -bit]} {
                if {$tiler ne "bits"} {
                    error "-bit names the one-bit layout that a tile is set against, but [dict get $record source] has one bit"
                }
                if {![file readable [dict get $options -bit]]} {
                    error "the one-bit layout [dict get $options -bit] cannot be read"
                }
                set ::env(DRAINSHIFT_BIT_LAYOUT) [file normalize [dict get $options -bit]]
            }
            set ::env(DRAINSHIFT_RECORD) [file normalize [dict get $record source]]
            set ::env(DRAINSHIFT_OUT) [file normalize $folder]
            file mkdir $folder
            file delete $layout

            # Run Magic with its chatter in a log, and check the file too
            # A tile of more than one bit is drawn by its own tiler.
            set log [file join $folder $tiler.log]
            lassign [::drainshift::runs::magic [file join $root layout $tiler.tcl] $log $tiler] failed lines
            if {$failed || ![file exists $layout]} {
                if {![llength $lines]} {
                    set lines [list "the tiler wrote no $layout"]
                }
                error "[join $lines \n] (Magic's output is in $log)"
            }
            if {$tiler eq "bits"} {
                foreach line $lines {
                    puts $line
                }
            }
            puts "wrote $layout"
        }
        record {
            lassign [Options $arguments {}] positional options
            set record [Record $positional]
            dict for {key value} $record {
                puts [list $key $value]
            }
        }
        characterise {
            lassign [Options $arguments {-out -jobs}] positional options
            set record [Record $positional]
            set out [Option $options -out [file join build characterise]]
            set tables [::drainshift::characterise::tables $record $out [Option $options -jobs 2]]
            puts "wrote [llength $tables] tables under [file join $out tables]"
        }
        vth {
            lassign [Options $arguments {-tables}] positional options
            set record [Record $positional]
            set tables [Option $options -tables [file join build characterise tables]]
            set vds $::drainshift::characterise::threshold_vds
            set count 0
            foreach finger [::drainshift::characterise::fingers $record] {
                if {[lindex $finger 0] ni $::drainshift::characterise::biased} {
                    continue
                }
                incr count
                lassign $finger kind w l
                puts "threshold of $kind, w $w um, l $l um, at 100 nA x W/L and VDS $vds V"
                puts [format "%-8s %6s %10s %s" section temp vth0_mv                     [join [lmap step [lrange $::drainshift::characterise::body_steps 1 end] {format "%9s" dvth_$step}]]]
                set shifts [::drainshift::report::shifts $tables $finger]
                dict for {corner row} $shifts {
                    lassign $corner section temperature
                    puts [format "%-8s %6s %10.1f %s" $section $temperature [expr {[lindex $row 0] * 1e3}]                         [join [lmap value [lrange $row 1 end] {format "%9.1f" [expr {$value * 1e3}]}]]]
                }

                # Name the corners with the least and the greatest shift at full bias
                set full {}
                dict for {corner row} $shifts {
                    dict set full $corner [lindex $row end]
                }
                lassign [::drainshift::model::extremes $full] least greatest
                puts [format "largest shift at [lindex $::drainshift::characterise::body_steps end] V: %s (%.1f mV); smallest: %s (%.1f mV)"                     $least [expr {[dict get $full $least] * 1e3}] $greatest [expr {[dict get $full $greatest] * 1e3}]]

                set check [::drainshift::report::second_method $tables $finger]
                puts [format "second method at %s %s C, VBS %s V: %.1f mV by extrapolation at maximum gm against %.1f mV, ratio %.2f"                     [dict get $check section] [dict get $check temperature] [dict get $check vbs]                     [expr {[dict get $check check] * 1e3}] [expr {[dict get $check shift] * 1e3}] [dict get $check ratio]]
            }
            if {!$count} {
                error "the record has no forward-biased finger"
            }
        }
        pelgrom {
            lassign [Options $arguments {-out -jobs}] positional options
            if {[llength $positional]} {
                error "pelgrom takes no record"
            }
            set out [Option $options -out [file join build characterise pelgrom]]
            ::drainshift::characterise::pairs $out [Option $options -jobs 2]
            dict for {kind fit} [::drainshift::report::pelgrom $out] {
                foreach row [dict get $fit rows] estimate [dict get $fit estimates] {
                    lassign $row w l pairs sigma
                    puts [format "%s w %s l %s: %d pairs, sigma(dVth) %.2f mV, A %.3f mV um"                         $kind $w $l $pairs [expr {$sigma * 1e3}] [expr {$estimate * 1e3}]]
                }
                puts [format "%s: A = %.3f mV um, residual %.1f %%, kit %.3f mV um (%+.1f %%)" $kind                     [expr {[dict get $fit coefficient] * 1e3}] [expr {[dict get $fit residual] * 100}]                     [expr {[dict get $fit kit] * 1e3}] [expr {[dict get $fit error] * 100}]]
            }
        }
        drive {
            lassign [Options $arguments {-tables -pelgrom}] positional options
            set record [Record $positional]
            set tables [Option $options -tables [file join build characterise tables]]
            set fits [::drainshift::report::pelgrom [Option $options -pelgrom [file join build characterise pelgrom]]]
            set drive [::drainshift::report::drive $record $tables $fits]
            set fit [dict get $drive fit]
            puts [format "drive of %s at %s %s C, VGS %s V, VBS %s V, VDS %s V" [join [dict get $drive finger]]                 [dict get $drive section] [dict get $drive temperature] [dict get $drive vgs] [dict get $drive vbs] [dict get $drive vds]]
            puts [format "fit: ID = %.4g (VGS - %.4f)^%.3f, RMS error of ln ID %.4f"                 [dict get $fit k] [dict get $fit vt] [dict get $fit alpha] [dict get $fit rms]]
            puts [format "gm/ID: fit %.2f /V, table %.2f /V (%+.1f %%); Veff %.1f mV, with a fixed threshold %.1f mV"                 [dict get $drive fit_gm] [dict get $drive table_gm] [expr {[dict get $drive gm_error] * 100}]                 [expr {[dict get $drive veff] * 1e3}] [expr {[dict get $drive fixed_veff] * 1e3}]]
            puts [format "k sigma factor at k %.2f, sigma %.2f mV: fit %.4f, table %.4f (%+.1f %%)"                 [dict get $drive k] [expr {[dict get $drive sigma] * 1e3}] [dict get $drive fit_factor]                 [dict get $drive table_factor] [expr {[dict get $drive factor_error] * 100}]]
        }
        size {
            set grid [expr {"--grid" in $arguments}]
            set arguments [lsearch -all -inline -not -exact $arguments --grid]
            lassign [Options $arguments {-tables -pelgrom -out -report -jobs -bit}] positional options
            set target [lindex $positional 0]

            # Size a tile from its bit's sized record
            if {[llength $positional] == 1 && [::drainshift::tile::bits [::drainshift::record::read $target]] > 1} {
                if {$grid} {
                    error "--grid sweeps a one-bit cell, not a tile"
                }
                ::drainshift::tile::command $target $options
                return 0
            }
            if {[dict exists $options -bit]} {
                error "-bit names the bit of a tile, but $target has one bit"
            }
            set record [Record $positional]
            set tables [Option $options -tables [file join build characterise tables]]
            set fits [::drainshift::report::pelgrom [Option $options -pelgrom [file join build characterise pelgrom]]]
            set jobs [Option $options -jobs 2]
            set folder [file join build [dict get $record cell] size]
            variable root
            set limits [file join $root signoff shifter.limits.toml]
            set config [file join $root signoff shifter.toml]
            set bench [file join $root benches convert.sp]
            if {$grid} {
                set lines [::drainshift::grid::lines $target \
                    [::drainshift::grid::run $record $tables $fits $limits $bench [file join $folder grid] $jobs]]
                puts [join $lines \n]
                if {[dict exists $options -report]} {
                    puts "wrote [::drainshift::characterise::Publish [dict get $options -report] $lines]"
                }
                return 0
            }

            # Size the cell, then RBB from the p-well runs at its widths
            set sizing [::drainshift::sizer::size $record $tables $fits $limits $config $bench]
            set levels [::drainshift::check::body [dict get $sizing record] [file join $folder body] $jobs]
            set sizing [::drainshift::sizer::body_resistor $sizing [dict get $levels 85] $limits]
            set sized [dict get $sizing record]
            set accepted [::drainshift::check::accepted $sized $tables $fits [dict get $sizing limit] [dict get $sizing bit]]
            set lines [::drainshift::check::sizing_lines $target $sizing $accepted $levels]
            puts [join $lines \n]

            # Write the record, and the report when asked
            set out [Option $options -out [file join build [dict get $record cell] record.tcl]]
            file mkdir [file dirname $out]
            ::drainshift::characterise::Publish $out [list [string trimright [::drainshift::sizer::text $sized $target]]]
            puts "wrote $out"
            if {[dict exists $options -report]} {
                puts "wrote [::drainshift::characterise::Publish [dict get $options -report] $lines]"
            }
        }
        check {
            lassign [Options $arguments {-tables -layout -report -jobs}] positional options
            set record [Record $positional]
            set tables [Option $options -tables [file join build characterise tables]]
            set cell [dict get $record cell]
            set layout [Option $options -layout [file join build $cell $cell.mag]]
            variable root
            set folder [file join build $cell check]
            set rows [::drainshift::check::run $record $tables [file join $root signoff shifter.limits.toml] \
                $folder [Option $options -jobs 2]]
            set rings [::drainshift::check::tap_ring $layout [file join $folder tap_ring]]
            set lines [concat [::drainshift::check::check_lines $record $rows] \
                [::drainshift::check::tap_ring_lines $layout $rings]]
            puts [join $lines \n]
            if {[dict exists $options -report]} {
                puts "wrote [::drainshift::characterise::Publish [dict get $options -report] $lines]"
            }

            # Fail on any delay ratio outside its band
            ::drainshift::check::judge $rows
            if {![dict get $rings passed]} {
                error "the tap-ring rule failed on $layout"
            }
        }
        capacitance {
            lassign [Options $arguments {-extracted -tables -report}] positional options
            set record [Record $positional]
            set cell [dict get $record cell]
            set tables [Option $options -tables [file join build characterise tables]]
            if {[dict exists $options -extracted]} {
                set extracted [dict get $options -extracted]
            } else {
                variable root
                puts "extracting $cell with signoff extract"
                set extracted [::drainshift::capacitance::extract $root $cell]
            }
            puts "reading the wiring from $extracted"
            set wiring [::drainshift::capacitance::wiring $extracted]
            lassign $::drainshift::capacitance::point section temperature
            puts "estimating the devices at $section, $temperature C from $tables"
            set rows [::drainshift::capacitance::report [::drainshift::capacitance::estimate $record $tables] $wiring]
            puts [format "%-14s %12s %10s %10s %6s %8s" node estimate_ff wiring_ff total_ff ratio in_band]
            foreach row $rows {
                puts [format "%-14s %12s %10s %10s %6s %8s" [dict get $row node] \
                    {*}[::drainshift::capacitance::figures $row] [expr {[dict get $row within] ? "yes" : "no"}]]
            }
            set report [Option $options -report [file join doc node_capacitance.md]]
            puts "wrote [::drainshift::characterise::Publish $report [::drainshift::capacitance::lines $record $rows]]"

            # Fail on every node outside the band
            set outside {}
            foreach row $rows {
                if {![dict get $row within]} {
                    lappend outside [format "%s (%.2f)" [dict get $row node] [dict get $row ratio]]
                }
            }
            if {[llength $outside]} {
                error [format "%s outside the band %s to %s of (estimate + wiring) / estimate" \
                    [join $outside {, }] {*}$::drainshift::capacitance::band]
            }
        }
        energy {
            lassign [Options $arguments {-jobs -extracted}] positional options
            set record [Record $positional]
            variable root
            set energies [::drainshift::check::energy $record [file join $root signoff shifter.limits.toml] \
                [file join build [dict get $record cell] energy] [Option $options -jobs 2] \
                [Option $options -extracted ""]]
            puts [format "%-16s %10s %18s %6s" temperature pair_fj output_stage_fj share]
            dict for {temperature figures} $energies {
                lassign $figures pair output
                puts [format "%-16s %10.1f %18.1f %5.0f%%" "tt $temperature C" $pair $output [expr {100.0 * $output / $pair}]]
            }
        }
        liberty {
            lassign [Options $arguments {-corner -extracted -out -jobs -transitions -loads}] positional options
            set record [Record $positional]
            if {![dict exists $options -corner]} {
                error "liberty needs -corner NAME"
            }
            variable root
            set cell [dict get $record cell]
            set limits [file join $root signoff ${cell}_lib.limits.toml]
            set corner [::drainshift::liberty::corner [::drainshift::liberty::corners $limits] [dict get $options -corner]]
            set out [Option $options -out [file join build lib [dict get $corner name] $cell.lib]]
            set folder [file dirname $out]

            # Extract the layout as the timing views' sign-off does, unless a netlist is given
            if {[dict exists $options -extracted]} {
                set extracted [dict get $options -extracted]
            } else {
                puts "extracting $cell with signoff extract and signoff/${cell}_lib.toml"
                set extracted [::drainshift::capacitance::extract $root $cell \
                    [file join signoff ${cell}_lib.toml] [file join $folder extracted]]
            }
            set area [::drainshift::liberty::area [file rootname $extracted].gds $cell]

            # Characterise, then write the library only when the tables hold between points
            set result [::drainshift::liberty::characterise $record $extracted $corner \
                [file join $folder runs] [Option $options -jobs 2] \
                [Option $options -transitions ""] [Option $options -loads ""]]
            foreach line [::drainshift::liberty::summary $result] {
                puts $line
            }
            ::drainshift::liberty::judge $result
            file mkdir [file dirname $out]
            puts "wrote [::drainshift::characterise::Publish $out [list [::drainshift::liberty::text $record $result $area]]]"
        }
        tap-ring {
            lassign [Options $arguments {-out}] positional options
            if {[llength $positional] != 1} {
                error "give exactly one layout"
            }
            set layout [lindex $positional 0]
            set result [::drainshift::check::tap_ring $layout [Option $options -out [file join build tap_ring]]]
            puts "tap_ring: judged [dict get $result count] forward-biased NMOS in $layout"
            foreach failure [dict get $result failures] {
                puts "tap_ring: $failure"
            }
            if {![dict get $result passed]} {
                puts "tap_ring: fail"
                error "the tap-ring rule failed on $layout"
            }
            puts "tap_ring: pass"
        }
        symbol - lef {
            lassign [Options $arguments {-layout -netlist -out}] positional options
            set record [Record $positional]
            set cell [dict get $record cell]
            set folder [file join build $cell]
            set layout [Option $options -layout [file join $folder $cell.mag]]
            set netlist [Option $options -netlist [file join $folder $cell.spice]]
            set suffix [dict get {symbol sym lef lef} $command]
            set path [Option $options -out [file join $folder $cell.$suffix]]
            set pins [::drainshift::views::$command $layout $netlist $cell $path]
            puts "$command: pins [join $pins] in the port order of $netlist"
            puts "wrote $path"
        }
        pins {
            lassign [Options $arguments {-lef -netlist -out}] positional options
            set record [Record $positional]
            set cell [dict get $record cell]
            set folder [file join build $cell]
            set lef [Option $options -lef [file join $folder $cell.lef]]
            set netlist [Option $options -netlist [file join $folder $cell.spice]]
            if {![file readable $lef]} {
                error "there is no LEF $lef"
            }
            set ports [::drainshift::views::check_lef $lef $netlist $cell]
            set out [Option $options -out [file join build pins $cell]]
            puts "pins: testing $lef in OpenROAD, ports [join $ports]"
            lassign [::drainshift::pins::run $lef $cell $ports $out] lines errors
            foreach line $lines {
                puts $line
            }
            foreach line $errors {
                puts "pins: OpenROAD said $line"
            }
            set result [::drainshift::pins::judge $lines $ports]
            if {![dict get $result passed]} {
                error "the pin test failed on $lef: [join [dict get $result failures] {; }]"
            }
        }
        verilog {
            lassign [Options $arguments {-liberty -out -bit}] positional options
            set record [Record $positional]
            set cell [dict get $record cell]

            # Time a tile by its bit, whose libraries hold the tile's delays
            set timed $record
            set bit {}
            if {[::drainshift::tile::bits $record] > 1} {
                set bit [::drainshift::views::bit $record [Option $options -bit [file join build shifter record.tcl]]]
                set timed $bit
                puts "verilog: delays of the bit [dict get $bit cell] from [dict get $bit source]"
            } elseif {[dict exists $options -bit]} {
                error "[lindex $positional 0] has one bit, so it takes no -bit"
            }
            set delays [::drainshift::views::delays $timed [Option $options -liberty [file join build lib]] \
                [Corners [dict get $timed cell]]]
            dict for {quantity values} $delays {
                puts [format "%s: %s ns least, typical and greatest" $quantity [join [lmap value $values {format %.3f $value}] {, }]]
            }
            set path [Option $options -out [file join build $cell $cell.v]]
            file mkdir [file dirname $path]
            puts "wrote [::drainshift::characterise::Publish $path [::drainshift::views::verilog $record $delays $bit]]"
        }
        datasheet {
            lassign [Options $arguments {-values -config -liberty -out -tile-record -tile-values -tile-config}] positional options
            set record [Record $positional]
            set cell [dict get $record cell]

            # Read the tile's record and name its sign-off run
            set tile [Record [list [Option $options -tile-record [file join build shifter8 record.tcl]]]]
            set name [dict get $tile cell]
            set tile [dict create record $tile \
                values [Option $options -tile-values [file join build signoff $name spec values.csv]] \
                config [Option $options -tile-config [file join signoff $name.toml]]]

            set sheet [::drainshift::datasheet::read $record \
                [Option $options -values [file join build signoff $cell spec values.csv]] \
                [Option $options -config [file join signoff $cell.toml]] \
                [Option $options -liberty [file join build lib]] [Corners $cell] $tile]
            foreach line [::drainshift::datasheet::summary $sheet] {
                puts $line
            }
            set path [Option $options -out [file join doc datasheet.md]]
            puts "wrote [::drainshift::characterise::Publish $path [::drainshift::datasheet::lines $sheet]]"
        }
        report {
            lassign [Options $arguments {-tables -pelgrom -out}] positional options
            set record [Record $positional]
            set path [::drainshift::report::write $record \
                [Option $options -tables [file join build characterise tables]] \
                [Option $options -pelgrom [file join build characterise pelgrom]] \
                [Option $options -out [file join doc characterisation.md]]]
            puts "wrote $path"
        }
        default {
            error "unknown command $command (try drainshift help)"
        }
    }
    return 0
}
