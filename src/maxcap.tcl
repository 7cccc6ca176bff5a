# max_capacitance of an output: the load at which the library transition of
# its slowest arc reaches the header's default_max_transition, at the grid's
# largest input slew. One ngspice deck runs both ends of a load bracket and
# then bisects it geometrically, and the load is interpolated linearly in
# transition between the ends of the final bracket.

namespace eval ::nisense::maxcap {
    namespace import ::nisense::util::*
    variable fields {transition settled above once final tstop transients ran}
    # the relative rounding of a six-digit value, with a margin
    variable digits 1e-5
}

proc ::nisense::maxcap::settings {} {
    set settings [::nisense::config::load maxcap]
    foreach key {range_factor steps tolerance_pct} {
        if {![dict exists $settings $key]} {
            return -code error "config/maxcap.tcl has no $key"
        }
    }
    set steps [dict get $settings steps]
    if {![string is integer -strict $steps] || $steps < 1} {
        return -code error "config/maxcap.tcl: steps must be a positive whole number, not $steps"
    }
    foreach key {range_factor tolerance_pct} {
        set value [dict get $settings $key]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "config/maxcap.tcl: $key must be a positive number, not $value"
        }
    }
    if {[dict get $settings range_factor] < 1} {
        return -code error "config/maxcap.tcl: range_factor must be at least 1, not [dict get $settings range_factor]"
    }
    return $settings
}

# The candidate of CANDIDATES (dicts with at least label, edge and
# transition) with the greatest transition; of equal ones, the first.
proc ::nisense::maxcap::slowest {candidates} {
    if {![llength $candidates]} {
        return -code error "no arc to take max_capacitance from"
    }
    set found {}
    set k 0
    foreach candidate $candidates {
        foreach key {label edge transition} {
            if {[catch {dict exists $candidate $key} exists] || !$exists} {
                return -code error "candidate $k has no $key: $candidate"
            }
        }
        set transition [dict get $candidate transition]
        if {![is_number $transition]} {
            return -code error "candidate $k has a transition that is not a number: $transition"
        }
        if {![llength $found] || $transition > [dict get $found transition]} {
            set found $candidate
        }
        incr k
    }
    return $found
}

# Number of point lines a maxcap deck prints: the two ends of the bracket
# and one line a step.
proc ::nisense::maxcap::points {} {
    return [expr {[dict get [settings] steps] + 2}]
}

# The transition limit in seconds, from the header.
proc ::nisense::maxcap::limit {header} {
    return [expr {[dict get $header default_max_transition] * [dict get $header time_scale]}]
}

# Deck text that bisects the load of ARC's output for input EDGE at the
# largest slew of GRID (the header's units).
proc ::nisense::maxcap::deck {netlist roles arc edge header grid corner kit method} {
    if {$edge ni {rise fall}} {
        return -code error "unknown input edge $edge"
    }
    ::nisense::deck::check_method $method
    set settings [settings]
    set slew [expr {[lindex [dict get $grid index_1] end] * [dict get $header time_scale]}]
    set low [expr {[lindex [dict get $grid index_2] 0] * [dict get $header load_scale]}]
    set high [expr {[lindex [dict get $grid index_2] end] * [dict get $header load_scale]
                    * [dict get $settings range_factor]}]
    set limit [limit $header]
    foreach {name value} [list slew $slew "first load" $low "transition limit" $limit] {
        if {$value <= 0} {
            return -code error "the $name [num $value] is not positive"
        }
    }
    set derate [dict get $header slew_derate_from_library]

    set circuit [::nisense::deck::circuit $netlist $roles $arc $edge $header $grid $corner $kit $method]
    set levels [::nisense::deck::levels $header $roles $arc $edge]
    set rail [dict get $levels [expr {[dict get $levels out_edge] eq "rise" ? "high" : "low"}]]
    set tstart [expr {[dict get $method tstart_ns] * 1e-9}]

    set map [list \
        @CELL@ [dict get $netlist cell] \
        @ARC@ [::nisense::arcs::label $arc] \
        @EDGE@ $edge \
        @CIRCUIT@ $circuit \
        @RUNS@ [points] \
        @SLEW@ [num $slew] \
        @LOW@ [num $low] \
        @HIGH@ [num $high] \
        @LIMIT@ [num $limit] \
        @DERATE@ [num $derate] \
        @CEILING@ [num [expr {$limit * $derate / [dict get $method ceiling_divisor]}]] \
        @TRAMP@ [num [expr {$tstart + $slew * [dict get $levels ramp]}]] \
        @PROBE_SETTLE@ [num [expr {[dict get $method probe_settle_ns] * 1e-9}]] \
        @PROBE_SETTLE_PER_LOAD@ [num [expr {[dict get $method probe_settle_ns_per_ff] * 1e-9 / 1e-15}]] \
        @MOST_EXTENSIONS@ [dict get $method most_extensions] \
        @OUTPUT@ [dict get $arc output] \
        @RAIL@ [num $rail] \
        @RAIL_TOLERANCE@ [num [expr {[dict get $method rail_tolerance] * [dict get $levels swing]}]] \
        @VLO@ [num [dict get $levels vlo]] \
        @VHI@ [num [dict get $levels vhi]] \
        @SAME@ [num [expr {[dict get $method crossing_tolerance_ns] * 1e-9}]]]
    return [string map $map [::nisense::deck::template maxcap]]
}

# The point lines of a maxcap log, in order, each as a dict of its run,
# slew, load and fields.
proc ::nisense::maxcap::runs {log} {
    variable fields
    if {![regexp -line {^nisense end\s*$} $log]} {
        return -code error "the log has no end marker"
    }
    set due [points]
    if {[regexp -all -line {^nisense point } $log] != $due} {
        return -code error "the log has [regexp -all -line {^nisense point } $log] point lines, where a maxcap deck prints $due"
    }
    set points [::nisense::measure::points $log $due 1 $fields]
    set runs {}
    for {set run 0} {$run < $due} {incr run} {
        lappend runs [dict merge [dict create run $run] [dict get $points [list $run 0]]]
    }
    return $runs
}

# Why a run gave no transition, or "" when it gave one.
proc ::nisense::maxcap::failure {values} {
    set where "run [dict get $values run] at [num [dict get $values load]] F"
    if {[dict get $values ran] != 1} {
        return "$where was never simulated"
    }
    if {[dict get $values settled] != 1} {
        return "$where: the output ends at [dict get $values final] V, off its rail, at [dict get $values tstop] s after [dict get $values transients] transients"
    }
    if {[dict get $values once] != 1 || ![is_number [dict get $values transition]]} {
        return "$where: the output crosses a slew threshold more than once"
    }
    return ""
}

# The found load of a maxcap deck's LOG, as {load low high transition_low
# transition_high runs}, farads and seconds. OUTPUT names the output in
# the errors.
proc ::nisense::maxcap::measure {log header {output ""}} {
    variable digits
    set settings [settings]
    # the limit exactly as the deck has it
    set limit [num [limit $header]]
    set name [expr {$output eq "" ? "the output" : "output $output"}]
    set runs [runs $log]

    # The deck stops at the first failed run or wrong-sided end, and the
    # first such line decides the error. Each run's side of the limit is the
    # deck's, and its printed transition must agree to six digits.
    foreach values $runs {
        set reason [failure $values]
        if {$reason ne ""} {
            return -code error "max_capacitance of $name: $reason"
        }
        set transition [dict get $values transition]
        set load [dict get $values load]
        set above [dict get $values above]
        if {$above ni {0 1}
                || ($above && $transition < $limit * (1 - $digits))
                || (!$above && $transition > $limit * (1 + $digits))} {
            return -code error [format "max_capacitance of %s: run %d at %s F puts its transition %s s on the wrong side of the limit (above=%s)" \
                $name [dict get $values run] [num $load] $transition $above]
        }
        switch -- [dict get $values run] {
            0 {
                if {!$above} {
                    return -code error [format "%s never reaches default_max_transition within %s F, the top of its bracket: its transition there is %.4g s, below %.4g s" \
                        $name [num $load] $transition $limit]
                }
            }
            1 {
                if {$above} {
                    return -code error [format "%s already reaches default_max_transition at %s F, the low end of its bracket: its transition there is %.4g s, not below %.4g s" \
                        $name [num $load] $transition $limit]
                }
            }
        }
    }

    # final bracket: the heaviest load below the limit, the lightest at it
    set low {}
    set high {}
    foreach values $runs {
        set load [dict get $values load]
        if {![dict get $values above]} {
            if {$low eq "" || $load > [dict get $low load]} {
                set low $values
            }
        } elseif {$high eq "" || $load < [dict get $high load]} {
            set high $values
        }
    }
    set t_low [dict get $low transition]
    set t_high [dict get $high transition]
    if {[dict get $low load] >= [dict get $high load] || $t_low >= $t_high} {
        return -code error [format "max_capacitance of %s: the transition is %s s at %s F but %s s at %s F, so it does not rise with load" \
            $name $t_low [num [dict get $low load]] $t_high [num [dict get $high load]]]
    }
    set width [expr {100.0 * ([dict get $high load] - [dict get $low load]) / [dict get $low load]}]
    if {$width > [dict get $settings tolerance_pct]} {
        return -code error [format "max_capacitance of %s: the final bracket %s F to %s F is %.3f%% wide, more than tolerance_pct %s%%" \
            $name [num [dict get $low load]] [num [dict get $high load]] $width [dict get $settings tolerance_pct]]
    }

    set found [expr {[dict get $low load] + ($limit - $t_low)
        * ([dict get $high load] - [dict get $low load]) / ($t_high - $t_low)}]
    return [dict create load $found low [dict get $low load] high [dict get $high load] \
        transition_low $t_low transition_high $t_high runs [llength $runs]]
}
