# Level 1 fits of the kit's devices for hand analysis and ranking. One ngspice
# run sweeps a single device: a transfer curve at full drain voltage and output
# curves at a few gate voltages. VTO and KP come from a least-squares line of
# sqrt(ID) against VGS over the strong-inversion top of the transfer curve,
# and LAMBDA from the saturation slopes of the output curves. The fit works in
# the n-channel view, so a p-channel sweep is negated first and VTO after.

namespace eval ::nisense::devicefit {
    namespace import ::nisense::util::*
    variable devices {
        nmos {sky130_fd_pr__nfet_01v8 0.65 0.15}
        pmos {sky130_fd_pr__pfet_01v8_hvt 1 0.15}
    }
    variable gate_intervals 90
    variable drain_intervals 36
    variable curve_gates {0.5 0.6 0.7 0.8 0.9 1.0}
    variable window_fraction 0.1
    variable floor_fraction 0.01
    variable least_points 3
    variable runs [file join $::nisense::root build fits]
}

# least-squares line
proc ::nisense::devicefit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        return -code error "a line needs two or more points, not $n"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        return -code error "a line needs two or more distinct abscissae"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

proc ::nisense::devicefit::rms {values} {
    if {![llength $values]} {
        return -code error "no values to take the RMS of"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# Points the deck prints: the transfer curve, then each output curve.
proc ::nisense::devicefit::point_count {} {
    variable gate_intervals
    variable drain_intervals
    variable curve_gates
    return [expr {$gate_intervals + 1 + [llength $curve_gates] * ($drain_intervals + 1)}]
}

proc ::nisense::devicefit::deck {model w l type models process temperature vdd} {
    variable gate_intervals
    variable drain_intervals
    variable curve_gates
    set sign [expr {$type eq "pmos" ? -1 : 1}]
    set gates {}
    foreach fraction $curve_gates {
        lappend gates [num [expr {$fraction * $vdd}]]
    }
    set map [list \
        @MODEL@ $model \
        @W@ [num $w] \
        @L@ [num $l] \
        @MODELS@ $models \
        @PROCESS@ $process \
        @TEMP@ [num $temperature] \
        @SIGN@ $sign \
        @RAIL@ [num [expr {$sign * $vdd}]] \
        @GATE_STEP@ [num [expr {$sign * $vdd / $gate_intervals}]] \
        @DRAIN_STEP@ [num [expr {$sign * $vdd / $drain_intervals}]] \
        @GATES@ [join $gates]]
    return [string map $map [slurp [file join $::nisense::root decks device_sweep.sp]]]
}

# The sweep in a deck's log, in the n-channel view: vdd, the transfer curve as
# {vgs id} pairs and the output curves as {vgs {{vds id} ...}}.
proc ::nisense::devicefit::parse {log type} {
    set sign [expr {$type eq "pmos" ? -1.0 : 1.0}]
    if {![regexp -line {^nisense end\s*$} $log]} {
        return -code error "the sweep has no end marker"
    }
    set rows {}
    foreach line [regexp -all -line -inline {^nisense point .*$} $log] {
        set fields [lrange [regexp -all -inline {\S+} $line] 2 end]
        if {[llength $fields] != 5} {
            return -code error "garbled sweep line: $line"
        }
        lassign $fields row column vg vd id
        if {![string is digit -strict $row] || ![string is digit -strict $column]} {
            return -code error "garbled sweep line: $line"
        }
        foreach value [list $vg $vd $id] {
            if {![is_number $value]} {
                return -code error "garbled sweep line: $line"
            }
        }
        set row [scan $row %d]
        set column [scan $column %d]
        if {[dict exists $rows $row $column]} {
            return -code error "the sweep repeats row $row column $column"
        }
        dict set rows $row $column [list [expr {$sign * $vg}] [expr {$sign * $vd}] [expr {$sign * $id}]]
    }

    # rows and columns must run from 0 with no gap
    set count [dict size $rows]
    if {$count == 0} {
        return -code error "the sweep holds no points"
    }
    if {$count == 1} {
        return -code error "the sweep holds no output curve"
    }
    set curves {}
    for {set row 0} {$row < $count} {incr row} {
        if {![dict exists $rows $row]} {
            return -code error "the sweep has no row $row"
        }
        set columns [dict get $rows $row]
        set points {}
        for {set column 0} {$column < [dict size $columns]} {incr column} {
            if {![dict exists $columns $column]} {
                return -code error "row $row of the sweep has no column $column"
            }
            lappend points [dict get $columns $column]
        }
        lappend curves $points
    }

    set transfer {}
    set vdd [lindex $curves 0 0 1]
    foreach point [lindex $curves 0] {
        lassign $point vgs vds id
        if {abs($vds - $vdd) > 1e-9} {
            return -code error "the transfer curve changes its drain voltage ($vds against $vdd)"
        }
        lappend transfer [list $vgs $id]
    }
    set outputs {}
    foreach points [lrange $curves 1 end] {
        set vgs [lindex $points 0 0]
        set pairs {}
        foreach point $points {
            lassign $point gate vds id
            if {abs($gate - $vgs) > 1e-9} {
                return -code error "an output curve changes its gate voltage ($gate against $vgs)"
            }
            lappend pairs [list $vds $id]
        }
        lappend outputs [list $vgs $pairs]
    }
    return [dict create vdd $vdd transfer $transfer curves $outputs]
}

# Level 1 current of the n-channel view.
proc ::nisense::devicefit::level1 {k vt lambda vgs vds} {
    set params [dict create type nmos k $k vt0 $vt lambda $lambda]
    return [::nisense::squarelaw::drain_current $params $vgs $vds 0.0]
}

# Fit of a parsed SWEEP of a device W by L, in the n-channel view (vt > 0).
# The window keeps the top of the transfer curve down to FRACTION of the
# current at VGS = VDD.
proc ::nisense::devicefit::extract {sweep w l {fraction ""}} {
    variable window_fraction
    variable floor_fraction
    variable least_points
    if {$fraction eq ""} {
        set fraction $window_fraction
    }
    if {![string is double -strict $fraction] || $fraction <= 0 || $fraction >= 1} {
        return -code error "the window fraction must lie between 0 and 1, not $fraction"
    }
    foreach name {w l} {
        if {![string is double -strict [set $name]] || [set $name] <= 0} {
            return -code error "$name must be a positive number, not [set $name]"
        }
    }
    set vdd [dict get $sweep vdd]
    set transfer [lsort -real -index 0 [dict get $sweep transfer]]

    # the top point sets the window, so the sweep must reach vdd
    lassign [lindex $transfer end] top imax
    if {abs($top - $vdd) > 1e-6} {
        return -code error "the transfer curve stops at $top V, short of vdd $vdd V"
    }
    if {$imax <= 0} {
        return -code error "the transfer curve carries no current at vdd ($imax A)"
    }

    # strong inversion: down from vdd while the current holds the fraction
    set window {}
    foreach point [lreverse $transfer] {
        if {[lindex $point 1] < $fraction * $imax} {
            break
        }
        set window [linsert $window 0 $point]
    }
    if {[llength $window] < $least_points} {
        return -code error "the strong-inversion window holds [llength $window] points, a fit needs $least_points"
    }
    set low [lindex $window 0 0]

    set xs {}
    set ys {}
    foreach point $window {
        lappend xs [lindex $point 0]
        lappend ys [expr {sqrt([lindex $point 1])}]
    }
    lassign [line $xs $ys] intercept slope
    if {$slope <= 0} {
        return -code error "sqrt(ID) falls with VGS over the window"
    }
    set vt [expr {-$intercept / $slope}]
    set keff [expr {2.0 * $slope * $slope}]

    # lambda from each output curve in the window, saturated by the level 1 rule
    set currents {}
    set rises {}
    set used {}
    set curves [lsort -real -index 0 [dict get $sweep curves]]
    foreach curve $curves {
        lassign $curve vgs pairs
        if {$vgs < $low - 1e-9 || $vgs <= $vt} {
            continue
        }
        set xs {}
        set ys {}
        foreach pair [lsort -real -index 0 $pairs] {
            lassign $pair vds id
            if {$vds >= $vgs - $vt} {
                lappend xs $vds
                lappend ys $id
                lappend used [list $vgs $vds $id]
            }
        }
        if {[llength $xs] < $least_points} {
            return -code error "the output curve at $vgs V has [llength $xs] saturated points, a fit needs $least_points"
        }
        lassign [line $xs $ys] current rise
        if {$current <= 0} {
            return -code error "the output curve at $vgs V extrapolates to no current at zero drain voltage"
        }
        lappend currents $current
        lappend rises $rise
    }
    if {![llength $currents]} {
        return -code error "no output curve lies in the window from $low V"
    }

    # One lambda for all curves, as the least-squares ratio of slope to
    # intercept. Each curve weighs by its current, so the low-gate curves,
    # whose slope is mostly drain-induced barrier lowering, do not dominate.
    set numerator 0.0
    set denominator 0.0
    foreach current $currents rise $rises {
        set numerator [expr {$numerator + $current * $rise}]
        set denominator [expr {$denominator + $current * $current}]
    }
    set lambda [expr {$numerator / $denominator}]
    if {$lambda < 0} {
        return -code error "the saturation slopes give a negative lambda ($lambda)"
    }
    set k [expr {$keff / (1.0 + $lambda * $vdd)}]

    # relative errors of the level 1 current
    set window_errors {}
    foreach point $window {
        lassign $point vgs id
        lappend window_errors [expr {([level1 $k $vt $lambda $vgs $vdd] - $id) / $id}]
    }
    foreach point $used {
        lassign $point vgs vds id
        lappend window_errors [expr {([level1 $k $vt $lambda $vgs $vds] - $id) / $id}]
    }
    set sweep_errors {}
    set floor [expr {$floor_fraction * $imax}]
    foreach point $transfer {
        lassign $point vgs id
        if {$id >= $floor} {
            lappend sweep_errors [expr {([level1 $k $vt $lambda $vgs $vdd] - $id) / $id}]
        }
    }
    foreach curve $curves {
        lassign $curve vgs pairs
        foreach pair [lsort -real -index 0 $pairs] {
            lassign $pair vds id
            if {$id >= $floor} {
                lappend sweep_errors [expr {([level1 $k $vt $lambda $vgs $vds] - $id) / $id}]
            }
        }
    }

    return [dict create k $k kp [expr {$k * $l / $w}] vt $vt lambda $lambda \
        kp_without_lambda [expr {$keff * $l / $w}] \
        window [dict create vgs_low $low vgs_high $top fraction $fraction \
            transfer_points [llength $window] saturated_points [llength $used] \
            curves [llength $currents]] \
        residual [dict create window [rms $window_errors] sweep [rms $sweep_errors] \
            sweep_points [llength $sweep_errors] floor $floor]]
}

# A sweep job for one device, with what finish needs to read it back.
proc ::nisense::devicefit::job {model w l corner_name} {
    variable runs
    set kit [::nisense::config::kit]
    if {![dict exists $kit devices $model]} {
        return -code error "unknown device $model (the kit lists [dict keys [dict get $kit devices]])"
    }
    foreach name {w l} {
        if {![string is double -strict [set $name]] || [set $name] <= 0} {
            return -code error "$name must be a positive number of microns, not [set $name]"
        }
    }
    set type [dict get $kit devices $model]
    set corner [::nisense::config::corner $corner_name]
    set header [::nisense::header::read [dict get $corner liberty]]
    set conditions [dict get $header operating_conditions]
    set vdd [num [dict get $conditions voltage]]
    set temperature [num [dict get $conditions temperature]]
    set folder [file join $runs $corner_name ${model}_w[num $w]_l[num $l]]
    set deck [deck $model $w $l $type [dict get $kit models] [dict get $corner process] $temperature $vdd]
    return [dict create folder $folder deck $deck points [point_count] \
        model $model type $type w $w l $l corner $corner_name vdd $vdd temperature $temperature]
}

proc ::nisense::devicefit::finish {job result} {
    if {![dict get $result ok]} {
        return -code error "the sweep of [dict get $job model] failed: [dict get $result reason]"
    }
    set type [dict get $job type]
    set sweep [parse [dict get $result log] $type]
    if {abs([dict get $sweep vdd] - [dict get $job vdd]) > 1e-6} {
        return -code error "the sweep ran at [dict get $sweep vdd] V, not the corner's [dict get $job vdd] V"
    }
    set fit [extract $sweep [dict get $job w] [dict get $job l]]
    set vt0 [expr {$type eq "pmos" ? -[dict get $fit vt] : [dict get $fit vt]}]
    dict unset fit vt
    return [dict merge [dict filter $job key model type w l corner vdd temperature folder] \
        [dict create vt0 $vt0] $fit [dict create seconds [dict get $result seconds] sweep $sweep]]
}

# Fits of several {model w l} devices through the pool, keyed by model name.
proc ::nisense::devicefit::run {devices corner_name} {
    set jobs {}
    foreach device $devices {
        lassign $device model w l
        if {[dict exists $jobs $model]} {
            return -code error "$model is listed twice, and its fits would share one key"
        }
        dict set jobs $model [job $model $w $l $corner_name]
    }
    set results [::nisense::pool::run $jobs [dict get [::nisense::config::method] workers]]
    set fits {}
    dict for {model job} $jobs {
        dict set fits $model [finish $job [dict get $results $model]]
    }
    return $fits
}

proc ::nisense::devicefit::fit {model w l corner_name} {
    return [dict get [run [list [list $model $w $l]] $corner_name] $model]
}

# The n-channel and p-channel fits of the corner, keyed by type and by model.
proc ::nisense::devicefit::fits {corner_name} {
    variable devices
    set fits [run [dict values $devices] $corner_name]
    dict for {type device} $devices {
        dict set fits $type [dict get $fits [lindex $device 0]]
    }
    return $fits
}

proc ::nisense::devicefit::percent {value} {
    return [format %.1f%% [expr {$value * 100.0}]]
}

# Write the Markdown report of the corner's fits and give its path.
proc ::nisense::devicefit::report {corner_name} {
    variable devices
    variable curve_gates
    variable window_fraction
    variable floor_fraction
    set command "make fits"
    set fits [fits $corner_name]
    set first [dict get $fits nmos]

    set lines {}
    lappend lines "# Level 1 device fits at $corner_name" ""
    lappend lines "This report was written by `$command` at [::nisense::findings::commit]."
    lappend lines "Each device was swept alone in ngspice with the kit's models at the\
        $corner_name corner, [num [dict get $first temperature]] C and a VDD of\
        [num [dict get $first vdd]] V, with source and bulk tied together.\
        The sweep is a transfer curve (ID against VGS at VDS = VDD) and output curves\
        (ID against VDS) at [::nisense::findings::count_text [llength $curve_gates]] gate voltages\
        from [num [expr {[lindex $curve_gates 0] * [dict get $first vdd]}]] V to\
        [num [expr {[lindex $curve_gates end] * [dict get $first vdd]}]] V." ""

    lappend lines "## Fitted values" ""
    lappend lines "| device | type | W/L (µm) | KP (µA/V²) | k (µA/V²) | VTO (V) | LAMBDA (1/V) | KP with LAMBDA = 0 (µA/V²) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {type device} $devices {
        set fit [dict get $fits [lindex $device 0]]
        lappend lines "| [dict get $fit model] | $type | [num [dict get $fit w]]/[num [dict get $fit l]]\
            | [format %.2f [expr {[dict get $fit kp] * 1e6}]] | [format %.1f [expr {[dict get $fit k] * 1e6}]]\
            | [format %.4f [dict get $fit vt0]] | [format %.4f [dict get $fit lambda]]\
            | [format %.2f [expr {[dict get $fit kp_without_lambda] * 1e6}]] |"
    }
    lappend lines ""
    lappend lines "VTO and KP come from a least-squares line of sqrt(ID) against VGS over the window\
        of the transfer curve. The line crosses zero at VTO, and its slope s gives\
        k = 2 s² / (1 + LAMBDA VDD) and KP = k L/W."
    lappend lines "LAMBDA is fitted to the output curves whose gate voltage lies in the window, over\
        the points that the level 1 rule calls saturated (VDS at or above VGS - VTO).\
        A line through each curve gives a slope and an intercept, and LAMBDA is the\
        least-squares ratio of the slopes to the intercepts, so that each curve weighs by its current."
    lappend lines "The last column is the KP of a level 1 model without LAMBDA that gives the same\
        saturation current at VDS = VDD. Use it with formulas that assume LAMBDA = 0, such as the\
        discharge time of the Shichman-Hodges model." ""

    lappend lines "## Window and residuals" ""
    set text "The window runs down the transfer curve from VGS = VDD for as long as the current stays at\
        or above [format %g [expr {$window_fraction * 100}]]% of its value at VDD.\
        Below that the device leaves strong inversion and sqrt(ID) bends away from a line."
    if {abs([dict get $first window vgs_low] - 0.5 * [dict get $first vdd]) <= 0.05} {
        append text " For the n-channel device the edge falls near VDD/2, so the window spans the gate\
            drive of the second half of an input edge, while a cell's output makes most of its swing."
    }
    lappend lines $text
    lappend lines "The residuals are the RMS relative error of the level 1 current against ngspice.\
        The window residual is taken over the points of the fit (transfer points and saturated\
        output points), the sweep residual over every point of the sweep that carries at least\
        [format %g [expr {$floor_fraction * 100}]]% of the current at VGS = VDS = VDD.\
        Points below that floor, in the subthreshold tail and near VDS = 0, have no\
        meaningful relative error." ""
    lappend lines "| device | window VGS (V) | fit points | RMS error in window | sweep points | RMS error over sweep |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {type device} $devices {
        set fit [dict get $fits [lindex $device 0]]
        set window [dict get $fit window]
        set residual [dict get $fit residual]
        lappend lines "| [dict get $fit model] | [format %.2f [dict get $window vgs_low]] to\
            [format %.2f [dict get $window vgs_high]] | [dict get $window transfer_points] +\
            [dict get $window saturated_points] | [percent [dict get $residual window]]\
            | [dict get $residual sweep_points] | [percent [dict get $residual sweep]] |"
    }
    lappend lines ""

    lappend lines "## Other windows" ""
    lappend lines "The same sweeps fitted with other window edges show the trade. A narrower window\
        fits the top of the transfer curve better, but its line puts VTO well below the device's\
        threshold and the error over the rest of the sweep grows. A wider one lowers the sweep error\
        by taking in moderate-inversion points, whose currents are a few percent of the switching\
        current. The window error jumps when an output curve enters or leaves the window, because\
        the lowest curve in the window carries most of that error."
    lappend lines ""
    lappend lines "| device | edge (% of ID at VDD) | window VGS (V) | VTO (V) | KP (µA/V²) | LAMBDA (1/V) | RMS error in window | RMS error over sweep |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {type device} $devices {
        set fit [dict get $fits [lindex $device 0]]
        set sign [expr {$type eq "pmos" ? -1.0 : 1.0}]
        foreach fraction {0.05 0.25 0.5} {
            set other [extract [dict get $fit sweep] [dict get $fit w] [dict get $fit l] $fraction]
            lappend lines "| [dict get $fit model] | [format %g [expr {$fraction * 100}]]\
                | [format %.2f [dict get $other window vgs_low]] to [format %.2f [dict get $other window vgs_high]]\
                | [format %.4f [expr {$sign * [dict get $other vt]}]]\
                | [format %.2f [expr {[dict get $other kp] * 1e6}]] | [format %.4f [dict get $other lambda]]\
                | [percent [dict get $other residual window]] | [percent [dict get $other residual sweep]] |"
        }
    }
    lappend lines ""

    set path [file join $::nisense::root reports device_fits_$corner_name.md]
    write_file $path [join $lines \n]
    return $path
}
