# Sizing model: thresholds, Pelgrom fit and drive fit from the ID tables

namespace eval ::drainshift::model {
    # Header keys that every table and sample file must carry
    variable table_keys {device w l section temperature columns}
    variable optional_keys {drain_capacitance gate_capacitance}
    variable sample_keys {device w l section temperature seed pairs columns}

    # Agreement bands
    # The kit's mismatch coefficient against the fit, and the two threshold
    # methods against each other, tight enough to catch a factor of 2 or a
    # wrong sign.
    variable kit_band 0.15
    variable method_band {0.7 1.4}
    variable slope_band 0.10
    variable factor_band 0.05

    # Power-law fit: threshold search below the window, in 1 mV steps
    # In weak inversion the best VT lies far below the physical threshold,
    # 1.2 V below ground at fs, 0 C, VBS 0.4 V, so the search runs 3 V deep.
    variable fit_depth 3.0
    variable fit_step 0.001

    # Sigma multiple k: the odds that every draw of the tile stays within k
    # sigma on its off side, and the bounds and halvings of k's bisection
    variable odds 0.9
    variable k_bounds {0.0 10.0}
    variable k_halvings 60

    # Most terms of the series that gives the normal tail
    variable tail_terms 500
}

# Read a file's "# key value" header and its data lines
proc ::drainshift::model::Read {path keys} {
    variable optional_keys
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header {}
    set data {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match #* $line]} {
            if {[regexp {^#\s+(\w+)\s+(.*)$} $line -> key value] && ($key in $keys || $key in $optional_keys)} {
                dict set header $key [string trim $value]
            }
            continue
        }
        lappend data [list $number $line]
    }
    foreach key $keys {
        if {![dict exists $header $key]} {
            error "$path has no '$key' in its header"
        }
    }
    if {![llength $data]} {
        error "$path holds no data"
    }
    return [list $header $data]
}

# Read an ID table into its header and curves keyed by "vds vbs"
proc ::drainshift::model::table {path} {
    variable table_keys
    lassign [Read $path $table_keys] header data
    if {[dict get $header columns] ne "vgs vds vbs id"} {
        error "$path has columns '[dict get $header columns]', not 'vgs vds vbs id'"
    }
    set curves {}
    foreach item $data {
        lassign $item number line
        if {[llength $line] != 4} {
            error "$path, line $number: '$line' is not four numbers"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path, line $number: '$value' is not a number"
            }
        }
        lassign $line vgs vds vbs id
        dict lappend curves [Key $vds $vbs] $vgs $id
    }
    dict set header curves $curves
    return $header
}

proc ::drainshift::model::Key {vds vbs} {
    return [format "%.4f %.4f" $vds $vbs]
}

# Return the ID(VGS) curve of a table at one VDS and VBS on its grid
proc ::drainshift::model::curve {table vds vbs} {
    set key [Key $vds $vbs]
    if {![dict exists $table curves $key]} {
        error "the table of [dict get $table device] at [dict get $table section] [dict get $table temperature] C has no curve at VDS $vds V, VBS $vbs V"
    }
    set curve [dict get $table curves $key]
    if {[llength $curve] < 6} {
        error "the curve at VDS $vds V, VBS $vbs V has fewer than three points"
    }
    return $curve
}

# Return the VGS at which a curve reaches a current, by log interpolation
# The current must be crossed inside the sweep, and it fails otherwise.
proc ::drainshift::model::crossing {curve current} {
    if {$current <= 0} {
        error "the current must be positive, not $current"
    }
    set first [lindex $curve 1]
    if {$first >= $current} {
        error "the current at the sweep's lowest VGS, [lindex $curve 0] V, is already [format %.4g $first] A, above [format %.4g $current] A"
    }
    foreach {vgs id} $curve {
        if {[info exists previous] && $id >= $current} {
            lassign $previous v0 i0
            if {$i0 <= 0 || $id <= 0} {
                error "the curve holds a current of zero or below near VGS $vgs V"
            }
            return [expr {$v0 + (log($current) - log($i0)) / (log($id) - log($i0)) * ($vgs - $v0)}]
        }
        set previous [list $vgs $id]
    }
    error "the current never reaches [format %.4g $current] A up to VGS [lindex $curve end-1] V"
}

# Return the current of a curve at a VGS, interpolated in log ID
# Where either neighbour is zero or below, as on the VDS 0 curve, the
# interpolation is linear.
proc ::drainshift::model::current {curve vgs} {
    set low [lindex $curve 0]
    set high [lindex $curve end-1]
    if {$vgs < $low || $vgs > $high} {
        error "VGS $vgs V lies outside the sweep, $low to $high V"
    }
    foreach {v1 i1} $curve {
        if {[info exists previous] && $v1 >= $vgs} {
            lassign $previous v0 i0
            set fraction [expr {($vgs - $v0) / ($v1 - $v0)}]
            if {$i0 <= 0 || $i1 <= 0} {
                return [expr {$i0 + $fraction * ($i1 - $i0)}]
            }
            return [expr {exp(log($i0) + $fraction * (log($i1) - log($i0)))}]
        }
        set previous [list $v1 $i1]
    }
    return [lindex $curve end]
}

# Return the threshold of a table by constant current 100 nA x W/L
proc ::drainshift::model::threshold {table vds vbs} {
    set current [expr {$::drainshift::characterise::threshold_current * [dict get $table w] / [dict get $table l]}]
    return [crossing [curve $table $vds $vbs] $current]
}

# Return the threshold by extrapolation at maximum gm, for the check
# In the linear region VT = VGS - ID/gm - VDS/2 at the point of maximum gm.
proc ::drainshift::model::extrapolated {curve vds} {
    set count [expr {[llength $curve] / 2}]
    if {$count < 3} {
        error "the curve has fewer than three points"
    }
    set best -1
    for {set point 1} {$point < $count - 1} {incr point} {
        set v0 [lindex $curve [expr {2 * $point - 2}]]
        set i0 [lindex $curve [expr {2 * $point - 1}]]
        set v2 [lindex $curve [expr {2 * $point + 2}]]
        set i2 [lindex $curve [expr {2 * $point + 3}]]
        set gm [expr {($i2 - $i0) / ($v2 - $v0)}]
        if {$gm > $best} {
            set best $gm
            set at $point
        }
    }
    if {$best <= 0} {
        error "the curve has no rising slope"
    }
    if {$at == 1 || $at == $count - 2} {
        error "the maximum gm lies at the edge of the sweep"
    }
    set vgs [lindex $curve [expr {2 * $at}]]
    set id [lindex $curve [expr {2 * $at + 1}]]
    return [expr {$vgs - $id / $best - $vds / 2.0}]
}

# Compare two threshold shifts; return the ratio, or fail outside the band
proc ::drainshift::model::agree {shift check} {
    variable method_band
    lassign $method_band low high
    if {$check == 0} {
        error "the second method gives no shift"
    }
    set ratio [expr {double($shift) / $check}]
    if {$ratio < $low || $ratio > $high} {
        error [format "the shift %.1f mV and the second method's %.1f mV differ by a ratio of %.3f, outside %s to %s" \
            [expr {$shift * 1e3}] [expr {$check * 1e3}] $ratio $low $high]
    }
    return $ratio
}

# Pick the corner with the least and the greatest value
# values is a dictionary of corner to number; ties keep the first.
proc ::drainshift::model::extremes {values} {
    if {![dict size $values]} {
        error "no values to pick from"
    }
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "the value at $corner, '$value', is not a number"
        }
        if {![info exists least] || $value < [dict get $values $least]} {
            set least $corner
        }
        if {![info exists greatest] || $value > [dict get $values $greatest]} {
            set greatest $corner
        }
    }
    return [list $least $greatest]
}

# Read a Monte Carlo sample file into its header and thresholds
proc ::drainshift::model::samples {path} {
    variable sample_keys
    lassign [Read $path $sample_keys] header data
    set values {}
    foreach item $data {
        lassign $item number line
        if {[llength $line] != 1 || ![string is double -strict $line]} {
            error "$path, line $number: '$line' is not one number"
        }
        lappend values $line
    }
    set pairs [dict get $header pairs]
    if {[llength $values] != 2 * $pairs} {
        error "$path holds [llength $values] thresholds, not 2 x $pairs"
    }
    dict set header values $values
    return $header
}

# Return the standard deviation of the pair differences
proc ::drainshift::model::pair_sigma {values} {
    set differences {}
    foreach {first second} $values {
        lappend differences [expr {$first - $second}]
    }
    set count [llength $differences]
    if {$count < 2} {
        error "at least two pairs are needed, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$differences] / double($count)}]
    set sum 0.0
    foreach value $differences {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Fit a device's Pelgrom coefficient to pair sigmas at several sizes
# sizes is a list of {w l sigma} with sigma the pair difference's. Each
# device's sigma is the pair's over sqrt(2). The fit minimises the sum of
# squared relative errors of A/sqrt(WL) against each size's sigma, and the
# residual is the RMS of those relative errors.
proc ::drainshift::model::pelgrom {sizes} {
    if {[llength $sizes] < 3} {
        error "the fit needs three or more sizes, not [llength $sizes]"
    }
    set estimates {}
    foreach size $sizes {
        lassign $size w l sigma
        if {$w <= 0 || $l <= 0 || $sigma <= 0} {
            error "size '$size' needs a positive width, length and sigma"
        }
        lappend estimates [expr {$sigma * sqrt($w * $l) / sqrt(2.0)}]
    }

    # Solve the least-squares fit, A = sum(1/e) / sum(1/e^2) over the estimates e
    set inverse 0.0
    set square 0.0
    foreach estimate $estimates {
        set inverse [expr {$inverse + 1.0 / $estimate}]
        set square [expr {$square + 1.0 / $estimate ** 2}]
    }
    set coefficient [expr {$inverse / $square}]
    set sum 0.0
    foreach estimate $estimates {
        set sum [expr {$sum + (($estimate - $coefficient) / $estimate) ** 2}]
    }
    set residual [expr {sqrt($sum / [llength $estimates])}]
    return [list $coefficient $residual $estimates]
}

# Compare a fitted coefficient with the kit's, within the band
proc ::drainshift::model::against_kit {fitted kit} {
    variable kit_band
    set error [expr {($fitted - $kit) / $kit}]
    if {abs($error) > $kit_band} {
        error [format "the fitted A of %.3f mV um is %+.1f %% from the kit's %.3f mV um, outside %.0f %%" \
            [expr {$fitted * 1e3}] [expr {$error * 100}] [expr {$kit * 1e3}] [expr {$kit_band * 100}]]
    }
    return $error
}

# Fit ID = K (VGS - VT)^alpha to a curve inside a VGS window
# VT is searched in fixed steps below the window's lowest VGS, and for each
# VT the fit of ln ID against ln(VGS - VT) is linear. The VT with the least
# squared error wins. A best VT at either end of the search fails.
proc ::drainshift::model::power_fit {curve low high} {
    variable fit_depth
    variable fit_step
    set points {}
    foreach {vgs id} $curve {
        if {$vgs >= $low - 1e-9 && $vgs <= $high + 1e-9} {
            if {$id <= 0} {
                error "the curve holds a current of zero or below at VGS $vgs V"
            }
            lappend points $vgs [expr {log($id)}]
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        error "the window $low to $high V holds $count points, fewer than 4"
    }
    set lowest [lindex $points 0]
    set steps [expr {int(round($fit_depth / $fit_step))}]
    for {set step 1} {$step <= $steps} {incr step} {
        set vt [expr {$lowest - $step * $fit_step}]
        set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        foreach {vgs y} $points {
            set x [expr {log($vgs - $vt)}]
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
        set alpha [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
        set intercept [expr {($sy - $alpha * $sx) / $count}]
        set error 0.0
        foreach {vgs y} $points {
            set error [expr {$error + ($y - $intercept - $alpha * log($vgs - $vt)) ** 2}]
        }
        if {![info exists best] || $error < [lindex $best 0]} {
            set best [list $error $vt $alpha $intercept $step]
        }
    }
    lassign $best error vt alpha intercept step
    if {$step == 1 || $step == $steps} {
        error [format "the best VT, %.3f V, lies at the end of the search" $vt]
    }
    return [dict create vt $vt alpha $alpha k [expr {exp($intercept)}] \
        rms [expr {sqrt($error / $count)}] points $count]
}

# Return gm/ID of the fit at a VGS, alpha / (VGS - VT)
proc ::drainshift::model::fit_gm_id {fit vgs} {
    set veff [expr {$vgs - [dict get $fit vt]}]
    if {$veff <= 0} {
        error "the fit gives no positive Veff at VGS $vgs V"
    }
    return [expr {[dict get $fit alpha] / $veff}]
}

# Return the curve's own gm/ID at a VGS, d ln ID / d VGS over one grid step
proc ::drainshift::model::table_gm_id {curve vgs step} {
    set above [current $curve [expr {$vgs + $step}]]
    set below [current $curve [expr {$vgs - $step}]]
    return [expr {(log($above) - log($below)) / (2.0 * $step)}]
}

# Return the fit's current factor for a threshold shift of k sigma
proc ::drainshift::model::fit_factor {fit vgs shift} {
    set veff [expr {$vgs - [dict get $fit vt]}]
    if {$veff <= $shift} {
        error "the shift of [format %.4f $shift] V exceeds Veff, [format %.4f $veff] V"
    }
    return [expr {(($veff - $shift) / $veff) ** [dict get $fit alpha]}]
}

# Return the table's current factor for the same shift
proc ::drainshift::model::table_factor {curve vgs shift} {
    return [expr {[current $curve [expr {$vgs - $shift}]] / [current $curve $vgs]}]
}

# Compare two values within a relative band and return the relative error
proc ::drainshift::model::within {value reference band what} {
    set error [expr {($value - $reference) / double($reference)}]
    if {abs($error) > $band} {
        error [format "%s: %.4g against %.4g from the table, %+.1f %%, outside %.0f %%" \
            $what $value $reference [expr {$error * 100}] [expr {$band * 100}]]
    }
    return $error
}

# Read the kit's per-device threshold mismatch for a kind, in V um
# The kit draws delvto with sigma sw_mm_vth0 / sqrt(l w mult), l and w in um.
proc ::drainshift::model::kit_coefficient {kind} {
    set path [file join [file dirname [::drainshift::characterise::library]] continuous models_global.spice]
    if {![file exists $path]} {
        error "the kit's global model parameters $path do not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set name sw_mm_vth0_sky130_fd_pr__$kind
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "the kit gives no $name in $path"
    }
    return [list $value $name $path]
}

# Return a table's current at any VGS and VDS on one VBS of its grid
# The current is interpolated in log ID along VGS on the two neighbouring
# VDS curves, and linearly between them.
proc ::drainshift::model::table_current {table vgs vds vbs} {
    set step [expr {[lindex $::drainshift::characterise::vds_sweep 2]}]
    set low [expr {floor($vds / $step + 1e-9) * $step}]
    set high [expr {$low + $step}]
    set below [current [curve $table $low $vbs] $vgs]
    if {abs($vds - $low) < 1e-9} {
        return $below
    }
    set above [current [curve $table $high $vbs] $vgs]
    return [expr {$below + ($above - $below) * ($vds - $low) / $step}]
}

# Return a table's drain or gate capacitance at a VBS, in F
proc ::drainshift::model::capacitance {table key vbs} {
    set name [string map {_ " "} $key]
    if {![dict exists $table $key]} {
        error "the table of [dict get $table device] holds no $name"
    }
    foreach {step value} [dict get $table $key] {
        if {abs($step - $vbs) < 1e-9} {
            if {![string is double -strict $value]} {
                error "the $name at VBS $vbs V, '$value', is not a number"
            }
            return $value
        }
    }
    error "the table of [dict get $table device] holds no $name at VBS $vbs V"
}

# Return a table's drain capacitance at a VBS, in F
proc ::drainshift::model::drain_capacitance {table vbs} {
    return [capacitance $table drain_capacitance $vbs]
}

# Return a table's gate capacitance at a VBS, in F
proc ::drainshift::model::gate_capacitance {table vbs} {
    return [capacitance $table gate_capacitance $vbs]
}

# Return the upper tail of the standard normal, Q(k) = erfc(k / sqrt(2)) / 2
# Up to k = 4 the series erf(x) = 2/sqrt(pi) exp(-x^2) sum of
# x (2x^2)^n / (1 3 5 ... (2n+1)) serves, whose terms are all positive.
# Beyond it 1 - erf(x) would lose its digits to the subtraction, so the
# continued fraction of erfc(x), summed from a fixed depth, takes over.
proc ::drainshift::model::tail {k} {
    variable tail_terms
    if {![string is double -strict $k]} {
        error "k must be a number, not '$k'"
    }
    if {$k < 0} {
        return [expr {1.0 - [tail [expr {-$k}]]}]
    }
    set x [expr {$k / sqrt(2.0)}]
    set root [expr {sqrt(acos(-1.0))}]

    # Sum the continued fraction from its far end
    if {$k > 4} {
        set fraction $x
        for {set n $tail_terms} {$n >= 1} {incr n -1} {
            set fraction [expr {$x + $n / 2.0 / $fraction}]
        }
        return [expr {exp(-$x * $x) / $root / $fraction / 2.0}]
    }

    # Sum the series until a term no longer counts
    set term $x
    set sum $x
    for {set n 1} {$n <= $tail_terms} {incr n} {
        set term [expr {$term * 2.0 * $x * $x / (2 * $n + 1)}]
        set sum [expr {$sum + $term}]
        if {$term <= 1e-17 * $sum} {
            break
        }
    }
    if {$n > $tail_terms} {
        error "the normal tail at k = $k did not settle in $tail_terms terms"
    }
    return [expr {(1.0 - 2.0 / $root * exp(-$x * $x) * $sum) / 2.0}]
}

# Return ln(1 - Q(k)), exact for a tail too small to subtract from 1
proc ::drainshift::model::Inside {k} {
    set q [tail $k]
    if {$q < 1e-6} {
        return [expr {-$q - $q * $q / 2.0 - $q ** 3 / 3.0}]
    }
    return [expr {log(1.0 - $q)}]
}

# Solve (1 - Q(k))^N = odds for k, by bisection within the bounds
# N is the count of draws that must all stay within k sigma on their off
# side. A count that is not a whole number of at least 1 fails, and so
# does one whose k lies beyond the bounds.
proc ::drainshift::model::sigma_multiple {draws} {
    variable odds
    variable k_bounds
    variable k_halvings
    if {![string is entier -strict $draws] || $draws < 1} {
        error "the count of draws must be a whole number of at least 1, not '$draws'"
    }
    set target [expr {log($odds)}]
    lassign $k_bounds low high
    set bottom [expr {$draws * [Inside $low] - $target}]
    set top [expr {$draws * [Inside $high] - $target}]
    if {!($bottom < 0 && $top > 0)} {
        error [format "k for %s draws at odds %s lies outside %s to %s" $draws $odds $low $high]
    }
    for {set step 0} {$step < $k_halvings} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$draws * [Inside $middle] - $target < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
