# Command-line front end

namespace eval ::drainshift::cli {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage {usage: drainshift COMMAND [options]

Commands:
  netlist RECORD [-out FOLDER]   write the schematic and operating point (default build/CELL)
  layout RECORD [-out FOLDER]    tile the layout in Magic (default build/CELL)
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
  size RECORD [-tables FOLDER] [-pelgrom FOLDER]
                                 size the pull-down by the conversion criterion at every section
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

proc ::drainshift::cli::Record {positional} {
    if {[llength $positional] != 1} {
        error "give exactly one sizing record"
    }
    set record [::drainshift::record::read [lindex $positional 0]]
    ::drainshift::netlist::match $record
    return $record
}

proc ::drainshift::cli::Folder {record options} {
    if {[dict exists $options -out]} {
        return [dict get $options -out]
    }
    return [file join build [dict get $record cell]]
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
            lassign [Options $arguments {-out}] positional options
            set record [Record $positional]
            set folder [Folder $record $options]
            variable root
            set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
            set layout [file join $folder [dict get $record cell].mag]
            set ::env(DRAINSHIFT_RECORD) [file normalize [dict get $record source]]
            set ::env(DRAINSHIFT_OUT) [file normalize $folder]
            file mkdir $folder
            file delete $layout

            # Run Magic with its chatter in a log
            set log [file join $folder tile.log]
            set failed [catch {
                exec magic -dnull -noconsole -rcfile $rc [file join $root layout tile.tcl] \
                    < /dev/null > $log 2>@1
            }]

            # Magic exits 0 even when it cannot read the script, so check the file too
            if {$failed || ![file exists $layout]} {
                set channel [open $log r]
                set lines [lsearch -all -inline [split [::read $channel] \n] tile:*]
                close $channel
                if {![llength $lines]} {
                    set lines [list "the tiler wrote no $layout"]
                }
                error "[join $lines \n] (Magic's output is in $log)"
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
            puts [format "k sigma factor at k %s, sigma %.2f mV: fit %.4f, table %.4f (%+.1f %%)"                 [dict get $drive k] [expr {[dict get $drive sigma] * 1e3}] [dict get $drive fit_factor]                 [dict get $drive table_factor] [expr {[dict get $drive factor_error] * 100}]]
        }
        size {
            lassign [Options $arguments {-tables -pelgrom}] positional options
            set record [Record $positional]
            set tables [Option $options -tables [file join build characterise tables]]
            set fits [::drainshift::report::pelgrom [Option $options -pelgrom [file join build characterise pelgrom]]]
            variable root
            set limit [::drainshift::sizer::delay_limit [file join $root signoff shifter.limits.toml]]
            set sizing [::drainshift::sizer::pulldown $record $tables $fits $limit]
            set devices [dict get $record devices]
            lassign [dict get $sizing feasibility] ratio worst drive need
            puts [format "drive ratio %.2f at %s: %.1f nA/um against %.1f nA/um for %.0f ns" $ratio $worst \
                [expr {$drive * 1e9}] [expr {$need * 1e9}] [expr {$limit * 1e9}]]
            puts [format "conversion at %s C, VDDL %s V, VDDH %s V, VBB %s V, k = %s" [dict get $sizing temperature] \
                [dict get $sizing vddl] [dict get $sizing vddh] [dict get $record vbb] [dict get $sizing k]]
            puts [format "%-8s %8s %8s %10s %10s %8s %8s" section vtp_v trip_v stack_na finger_na k_0 k]
            dict for {section analysis} [dict get $sizing analyses] {
                puts [format "%-8s %8.3f %8.3f %10.2f %10.2f %8d %8d" $section [dict get $analysis threshold] \
                    [dict get $analysis trip] [expr {[dict get $analysis fight] * 1e9}] \
                    [expr {[dict get $analysis unit] * 1e9}] [::drainshift::sizer::fingers $analysis 0] \
                    [dict get $sizing needs $section]]
            }
            puts [format "pull-down: %d fingers of %s x %s um, set by %s; the record draws %d" \
                [dict get $sizing fingers] [dict get $devices MN1 w] [dict get $devices MN1 l] \
                [dict get $sizing worst] [dict get $devices MN1 fingers]]
            puts [format "predicted failure without margin at ss: %d fingers" [dict get $sizing failing]]

            # Try each body step of the tables for the accepted VBB range
            set accepted {}
            foreach step $::drainshift::characterise::body_steps {
                dict set record vbb $step
                if {![catch {::drainshift::sizer::feasibility $record $tables $limit}]} {
                    lappend accepted $step
                }
            }
            puts "VBB accepted by the drive ratio, of the steps [join $::drainshift::characterise::body_steps {, }] V: [expr {[llength $accepted] ? [join $accepted {, }] : {none}}]"
            puts "not built yet: the flip time, the limiter, the output stage, energy, the delay check and the record"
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
