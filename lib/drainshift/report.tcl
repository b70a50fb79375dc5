# Characterisation figures and their report

namespace eval ::drainshift::report {
    # Point of the second threshold method
    variable check_section tt
    variable check_temperature 27
    variable check_vbs 0.4

    # Sizing point of the drive fit: the pull-down at the weak-NMOS corner
    # The pull-down's drain sits about one PMOS threshold below VDDH 1.98 V
    # when the latch trips, which the VDS grid puts at 1.4 V.
    variable drive_point {section fs temperature 0 vgs 0.45 vbs 0.4 vds 1.4 window 0.1}
}

# Return the table files of one finger, keyed by corner
proc ::drainshift::report::Corners {tables finger} {
    set found {}
    foreach section $::drainshift::characterise::sections {
        foreach temperature $::drainshift::characterise::temperatures {
            set path [::drainshift::characterise::table_path $tables $section $temperature $finger]
            if {![file exists $path]} {
                error "no table $path; run drainshift characterise first"
            }
            dict set found "$section $temperature" $path
        }
    }
    return $found
}

# Return the threshold and its shifts for every corner of one finger
# Each corner gives {vth0 shift0.1 shift0.2 ...} in V, at VDS 0.1 V.
proc ::drainshift::report::shifts {tables finger} {
    set vds $::drainshift::characterise::threshold_vds
    set result {}
    dict for {corner path} [Corners $tables $finger] {
        set table [::drainshift::model::table $path]
        set base [::drainshift::model::threshold $table $vds 0]
        set row [list $base]
        foreach step [lrange $::drainshift::characterise::body_steps 1 end] {
            lappend row [expr {[::drainshift::model::threshold $table $vds $step] - $base}]
        }
        dict set result $corner $row
    }
    return $result
}

# Compare the shift at one point with extrapolation at maximum gm
proc ::drainshift::report::second_method {tables finger} {
    variable check_section
    variable check_temperature
    variable check_vbs
    set vds $::drainshift::characterise::threshold_vds
    set path [::drainshift::characterise::table_path $tables $check_section $check_temperature $finger]
    set table [::drainshift::model::table $path]
    set shift [expr {[::drainshift::model::threshold $table $vds $check_vbs] - [::drainshift::model::threshold $table $vds 0]}]
    set base [::drainshift::model::extrapolated [::drainshift::model::curve $table $vds 0] $vds]
    set biased [::drainshift::model::extrapolated [::drainshift::model::curve $table $vds $check_vbs] $vds]
    set check [expr {$biased - $base}]
    set ratio [::drainshift::model::agree $shift $check]
    return [dict create section $check_section temperature $check_temperature vbs $check_vbs \
        shift $shift check $check ratio $ratio base $base]
}

# Fit each kind's Pelgrom coefficient from its sample files
proc ::drainshift::report::pelgrom {folder} {
    set result {}
    foreach kind $::drainshift::characterise::pelgrom_kinds {
        set sizes {}
        set rows {}
        foreach size [::drainshift::characterise::sizes $kind] {
            lassign $size w l
            set path [file join $folder [::drainshift::characterise::name [list $kind $w $l]].samples]
            if {![file exists $path]} {
                error "no samples $path; run drainshift pelgrom first"
            }
            set samples [::drainshift::model::samples $path]
            set sigma [::drainshift::model::pair_sigma [dict get $samples values]]
            lappend sizes [list $w $l $sigma]
            lappend rows [list $w $l [dict get $samples pairs] $sigma]
        }
        lassign [::drainshift::model::pelgrom $sizes] coefficient residual estimates
        lassign [::drainshift::model::kit_coefficient $kind] kit name
        set error [::drainshift::model::against_kit $coefficient $kit]
        dict set result $kind [dict create rows $rows estimates $estimates coefficient $coefficient \
            residual $residual kit $kit parameter $name error $error]
    }
    return $result
}

# Fit the drive of the record's pull-down at the sizing point and check it
proc ::drainshift::report::drive {record tables fits} {
    variable drive_point
    dict with drive_point {}
    set device [dict get $record devices MN1]
    set kind [dict get $device kind]
    set w [::drainshift::netlist::Size [dict get $device w]]
    set l [::drainshift::netlist::Size [dict get $device l]]
    set finger [list $kind $w $l]
    set path [::drainshift::characterise::table_path $tables $section $temperature $finger]
    set table [::drainshift::model::table $path]
    set curve [::drainshift::model::curve $table $vds $vbs]

    # Fit the window and compare gm/ID with the table's slope
    set fit [::drainshift::model::power_fit $curve [expr {$vgs - $window}] [expr {$vgs + $window}]]
    set veff [expr {$vgs - [dict get $fit vt]}]
    set fit_gm [::drainshift::model::fit_gm_id $fit $vgs]
    set table_gm [::drainshift::model::table_gm_id $curve $vgs 0.01]
    set gm_error [::drainshift::model::within $fit_gm $table_gm $::drainshift::model::slope_band "gm/ID of the fit"]

    # Take the fixed threshold from the same table at VDS 0.1 V
    set fixed [::drainshift::model::threshold $table $::drainshift::characterise::threshold_vds $vbs]

    # Shift by k sigma of the whole pull-down and compare the current factor
    set width [expr {[dict get $device w] * [dict get $device fingers]}]
    set coefficient [dict get $fits $kind coefficient]
    set sigma [expr {$coefficient / sqrt($width * [dict get $device l])}]
    set margin [::drainshift::sizer::margin]
    set k [dict get $margin k]
    set shift [expr {$k * $sigma}]
    set fit_factor [::drainshift::model::fit_factor $fit $vgs $shift]
    set table_factor [::drainshift::model::table_factor $curve $vgs $shift]
    set factor_error [::drainshift::model::within $fit_factor $table_factor $::drainshift::model::factor_band "k sigma current factor of the fit"]

    return [dict create finger $finger section $section temperature $temperature vgs $vgs vbs $vbs \
        vds $vds window $window fit $fit veff $veff fit_gm $fit_gm table_gm $table_gm gm_error $gm_error \
        fixed $fixed fixed_veff [expr {$vgs - $fixed}] width $width sigma $sigma k $k draws [dict get $margin draws] shift $shift \
        fit_factor $fit_factor table_factor $table_factor factor_error $factor_error \
        current [::drainshift::model::current $curve $vgs]]
}

# Format millivolts
proc ::drainshift::report::Mv {value} {
    return [format %.1f [expr {$value * 1e3}]]
}

# Return the shift table's lines in Markdown
proc ::drainshift::report::Shift_table {shifts} {
    set steps [lrange $::drainshift::characterise::body_steps 1 end]
    set header "| section | temperature (C) | Vth at VBS 0 (mV) |"
    set rule "| --- | --- | --- |"
    foreach step $steps {
        append header " dVth at $step V (mV) |"
        append rule " --- |"
    }
    set lines [list $header $rule]
    dict for {corner row} $shifts {
        lassign $corner section temperature
        set line "| $section | $temperature | [Mv [lindex $row 0]] |"
        foreach value [lrange $row 1 end] {
            append line " [Mv $value] |"
        }
        lappend lines $line
    }
    return $lines
}

# Write the characterisation report
proc ::drainshift::report::write {record tables pelgrom_folder path} {
    set source [dict get $record source]
    set biased {}
    foreach finger [::drainshift::characterise::fingers $record] {
        if {[lindex $finger 0] in $::drainshift::characterise::biased} {
            lappend biased $finger
        }
    }
    set fits [pelgrom $pelgrom_folder]
    set drive [drive $record $tables $fits]
    set sections [join $::drainshift::characterise::sections ", "]
    set temperatures [join $::drainshift::characterise::temperatures ", "]
    set current [format %g [expr {$::drainshift::characterise::threshold_current * 1e9}]]

    set lines [list \
        "# Device characterisation" \
        "" \
        "This file is generated by `drainshift report $source`, from the ID tables of `drainshift characterise` and the Monte Carlo pairs of `drainshift pelgrom`. Do not edit it. `make` writes it again, and the tables and samples stay under `build/characterise/`." \
        "" \
        "It gives the constants of the sizing model for the cell of the sizing record, as measured by ngspice on the kit's own models. No constant comes from the reference papers' processes." \
        "" \
        "## How the figures are made" \
        "" \
        "`drainshift characterise` sweeps a unit finger of each device of the record at the sections $sections and at $temperatures C. VGS runs from 0 to 2 V in 10 mV steps and VDS from 0 to 2 V in 50 mV steps. Forward-biased kinds repeat the sweep at VBS = [join $::drainshift::characterise::body_steps {, }] V. One ngspice run covers one corner and writes a table for every finger, because loading the kit's models takes most of each run's time." \
        "" \
        "The threshold is the VGS at which the drain current reaches $current nA x W/L at VDS = $::drainshift::characterise::threshold_vds V, interpolated in log ID between grid points. For a PMOS every voltage and current is a magnitude." \
        ""]

    # Shift tables
    lappend lines "## Threshold shift under forward body bias" ""
    foreach finger $biased {
        lassign $finger kind w l
        lappend lines "The table gives dVth = Vth(VBS) - Vth(0) of one `$kind` finger, W = $w um and L = $l um, from `drainshift vth`." ""
        set shifts [shifts $tables $finger]
        lappend lines {*}[Shift_table $shifts] ""

        # Name the sections with the highest and lowest threshold at 0 C
        set cold {}
        dict for {corner row} $shifts {
            if {[lindex $corner 1] == 0} {
                dict set cold [lindex $corner 0] [lindex $row 0]
            }
        }
        lassign [::drainshift::model::extremes $cold] lowest highest
        lappend lines [format "At 0 C the section %s gives this finger its highest threshold, %s mV, and %s its lowest, %s mV. The sizer takes the section with the highest threshold as the weak-NMOS corner." \
            $highest [Mv [dict get $cold $highest]] $lowest [Mv [dict get $cold $lowest]]] ""
        set check [second_method $tables $finger]
        lappend lines [format "As a second method, extrapolation at maximum gm at VDS %s V gives a shift of %s mV at %s, %s C and VBS %s V, against %s mV by constant current, a ratio of %.2f. The tool fails when the ratio leaves %s to %s, which catches a factor of 2 or a wrong sign." \
            $::drainshift::characterise::threshold_vds [Mv [dict get $check check]] [dict get $check section] \
            [dict get $check temperature] [dict get $check vbs] [Mv [dict get $check shift]] [dict get $check ratio] \
            {*}$::drainshift::model::method_band] ""
    }

    # Pelgrom fits
    set pairs $::drainshift::characterise::pelgrom_pairs
    lappend lines "## Pelgrom coefficient" "" \
        "`drainshift pelgrom` places $pairs pairs of identical devices of one size in one deck, at the kit's section tt_mm and 27 C. Each size has its own fixed seed, counted up from $::drainshift::characterise::pelgrom_seed, so the sizes draw independent samples. An ideal loop holds each device at the threshold current and VDS 0.1 V, so one operating point gives every threshold. Each device's coefficient is A = sigma(dVth) x sqrt(WL) / sqrt(2), with sigma(dVth) the standard deviation of the pair differences. This is the sigma(Vth) = A/sqrt(WL) of the 0.5 V analog circuits paper, Eq. (1). The fit minimises the squared relative error over the sizes, and the residual is the RMS relative error." ""
    lappend lines "Each kind's sizes start at its shortest length in the kit, which is 0.35 um for `pfet_01v8_lvt`, the input inverter's PMOS." ""
    lappend lines "| device | W (um) | L (um) | pairs | sigma(dVth) (mV) | A from this size (mV um) |" \
        "| --- | --- | --- | --- | --- | --- |"
    dict for {kind fit} $fits {
        foreach row [dict get $fit rows] estimate [dict get $fit estimates] {
            lassign $row w l count sigma
            lappend lines "| `$kind` | $w | $l | $count | [format %.2f [expr {$sigma * 1e3}]] | [format %.3f [expr {$estimate * 1e3}]] |"
        }
    }
    lappend lines "" "| device | fitted A (mV um) | residual | kit's A (mV um) | difference |" "| --- | --- | --- | --- | --- |"
    dict for {kind fit} $fits {
        lappend lines [format "| `%s` | %.3f | %.1f %% | %.3f | %+.1f %% |" $kind \
            [expr {[dict get $fit coefficient] * 1e3}] [expr {[dict get $fit residual] * 100}] \
            [expr {[dict get $fit kit] * 1e3}] [expr {[dict get $fit error] * 100}]]
    }
    lappend lines "" "The kit's coefficient comes by hand from its models. Each instance adds to its threshold a term sw_mm_vth0 x AGAUSS(0, 1, 1) / sqrt(l x w x mult), with l and w in um. The standard deviation of one device's threshold is therefore sw_mm_vth0 / sqrt(WL), and A equals sw_mm_vth0 times 1 um:" ""
    dict for {kind fit} $fits {
        lappend lines [format "- `%s`: %s = %s V, so A = %.3f mV um." $kind [dict get $fit parameter] \
            [dict get $fit kit] [expr {[dict get $fit kit] * 1e3}]]
    }
    lappend lines "" "The tool fails when a fitted A lies more than [expr {round($::drainshift::model::kit_band * 100)}] % from the kit's. A pair's sigma taken as A would be sqrt(2), or 41 %, too large, and fails that comparison (design review, DR7)." ""

    # Drive fit
    set fit [dict get $drive fit]
    lassign [dict get $drive finger] kind w l
    lappend lines "## Drive at the sizing point" "" \
        [format "The drive fit holds ID = K (VGS - VT)^alpha on the table of one `%s` finger, W = %s um and L = %s um, at %s, %s C, VBS %s V and VDS %s V, over VGS %s to %s V. alpha and VT are both free. VDS %s V is the pull-down's drain at the trip, about one PMOS threshold below VDDH 1.98 V. `drainshift drive` prints these figures." \
            $kind $w $l [dict get $drive section] [dict get $drive temperature] [dict get $drive vbs] [dict get $drive vds] \
            [expr {[dict get $drive vgs] - [dict get $drive window]}] [expr {[dict get $drive vgs] + [dict get $drive window]}] [dict get $drive vds]] "" \
        "| figure | value |" "| --- | --- |" \
        [format "| alpha | %.3f |" [dict get $fit alpha]] \
        [format "| VT of the fit | %.1f mV |" [expr {[dict get $fit vt] * 1e3}]] \
        [format "| K | %.4g A/V^alpha |" [dict get $fit k]] \
        [format "| RMS error of ln ID over %d points | %.4f |" [dict get $fit points] [dict get $fit rms]] \
        [format "| ID at VGS %s V | %.2f nA per finger |" [dict get $drive vgs] [expr {[dict get $drive current] * 1e9}]] \
        [format "| Veff = VGS - VT | %.1f mV |" [expr {[dict get $drive veff] * 1e3}]] \
        [format "| gm/ID of the fit, alpha/Veff | %.2f /V |" [dict get $drive fit_gm]] \
        [format "| gm/ID of the table, d ln ID / d VGS | %.2f /V (fit %+.1f %%) |" [dict get $drive table_gm] [expr {[dict get $drive gm_error] * 100}]] \
        [format "| fixed threshold, by constant current at VDS 0.1 V | %.1f mV |" [expr {[dict get $drive fixed] * 1e3}]] \
        [format "| Veff with that fixed threshold | %.1f mV |" [expr {[dict get $drive fixed_veff] * 1e3}]] \
        [format "| sigma(Vth) of the pull-down, %s um x %s um | %.2f mV |" [::drainshift::netlist::Size [dict get $drive width]] $l [expr {[dict get $drive sigma] * 1e3}]] \
        [format "| current factor at k = %.2f, ((Veff - k sigma)/Veff)^alpha | %.4f |" [dict get $drive k] [dict get $drive fit_factor]] \
        [format "| current factor of the table at VGS - k sigma | %.4f (fit %+.1f %%) |" [dict get $drive table_factor] [expr {[dict get $drive factor_error] * 100}]] \
        "" \
        "In weak inversion the free fit puts VT far below the physical threshold and makes alpha large, so that alpha/Veff follows the table's exponential slope." "" \
        [format "With the fixed threshold, Veff is negative at this point, so gm/ID = alpha/Veff and the k sigma factor would have no meaning (design review, DR3). The free fit keeps Veff positive. The tool fails when its gm/ID is more than %.0f %% from the table's slope or its current factor more than %.0f %% from the table's. sigma(Vth) is the fitted A of `%s` over sqrt(WL) of the whole pull-down. k = %.2f keeps all %d draws that the eight-bit tile's mismatch row makes of the margined devices within k sigma with %.0f %% odds (design review, DR8 and DR17). The sizing report lists those devices." \
            [expr {$::drainshift::model::slope_band * 100}] [expr {$::drainshift::model::factor_band * 100}] $kind [dict get $drive k] [dict get $drive draws] \
            [expr {$::drainshift::model::odds * 100}]] ""

    # Write through a temporary name
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
    return $path
}
