# Figures of every point from a deck's log; a failed point fails its arc, and nothing gets a default.

namespace eval ::nisense::measure {
    namespace import ::nisense::util::*
    variable fields {
        in out outlast lo lolast hi hilast qin final tmax tstop transients converged spread
    }
}

# Point lines of LOG as a dict {i j} -> field dict. Every point of an
# ROWS x COLUMNS grid must appear exactly once, and every field must be a
# number or the word fail. REQUIRED names the fields a line must carry and
# the only ones it may carry besides the ECSM crossings, by default those of
# an arc deck. A line carries every ECSM crossing or none.
proc ::nisense::measure::points {log rows columns {required {}}} {
    variable fields
    if {![llength $required]} {
        set required $fields
    }
    set ecsm [::nisense::deck::ecsm_fields]
    set points {}
    set number 0
    foreach line [split $log \n] {
        incr number
        if {![string match "nisense point *" $line]} {
            continue
        }
        set words [lrange [split [regsub -all {\s+} [string trim $line] " "] " "] 2 end]
        lassign $words i j slew load
        foreach index [list $i $j] {
            if {![regexp {^(0|-?[1-9][0-9]*)$} $index]} {
                return -code error "line $number: garbled point index $index: $line"
            }
        }
        if {$i < 0 || $i >= $rows || $j < 0 || $j >= $columns} {
            return -code error "line $number: point index out of the grid: $line"
        }
        if {![is_number $slew] || ![is_number $load]} {
            return -code error "line $number: garbled slew or load: $line"
        }
        if {[dict exists $points [list $i $j]]} {
            return -code error "line $number: point $i $j appears twice"
        }
        set values [dict create slew $slew load $load]
        foreach word [lrange $words 4 end] {
            if {![regexp {^([a-z][a-z0-9]*)=(.*)$} $word -> key value]} {
                return -code error "line $number: garbled field $word"
            }
            if {$key ni $required && $key ni $ecsm} {
                return -code error "line $number: unknown field $key"
            }
            if {[dict exists $values $key]} {
                return -code error "line $number: field $key appears twice"
            }
            if {$value ne "fail" && ![is_number $value]} {
                return -code error "line $number: $key is not a number: $value"
            }
            dict set values $key $value
        }
        foreach key $required {
            if {![dict exists $values $key]} {
                return -code error "line $number: point $i $j has no $key"
            }
        }
        set carried 0
        foreach key $ecsm {
            incr carried [dict exists $values $key]
        }
        if {$carried && $carried != [llength $ecsm]} {
            foreach key $ecsm {
                if {![dict exists $values $key]} {
                    return -code error "line $number: point $i $j has ECSM crossings but no $key"
                }
            }
        }
        dict set points [list $i $j] $values
    }
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            if {![dict exists $points [list $i $j]]} {
                return -code error "no line for point $i $j"
            }
        }
    }
    return $points
}

# The log of each sweep of a deck of EDGES, as edge -> text. Each sweep
# starts at its line "nisense sweep K", K its place in EDGES, and every sweep
# must appear once and in order.
proc ::nisense::measure::sweeps {log edges} {
    set parts {}
    set index -1
    set number 0
    foreach line [split $log \n] {
        incr number
        if {[string match "nisense sweep*" $line]} {
            if {![regexp {^nisense sweep (0|[1-9][0-9]*)\s*$} $line -> found]} {
                return -code error "line $number: garbled sweep line: $line"
            }
            if {$found != $index + 1 || $found >= [llength $edges]} {
                return -code error "line $number: sweep $found where sweep [expr {$index + 1}] of [llength $edges] was due"
            }
            set index $found
            dict set parts [lindex $edges $index] ""
            continue
        }
        if {[string match "nisense point *" $line] && $index < 0} {
            return -code error "line $number: a point line before the first sweep line"
        }
        if {$index >= 0} {
            dict append parts [lindex $edges $index] $line\n
        }
    }
    if {$index != [llength $edges] - 1} {
        return -code error "the log has [expr {$index + 1}] sweeps of [llength $edges]"
    }
    return $parts
}

# Delay, transition and input charge (seconds and coulombs) of one point,
# and its ECSM crossing times (ecsm_times) when its line carries them.
# LEVELS comes from deck::levels, TOLERANCE is the rail tolerance as a share
# of the swing, SAME the largest gap (s) between a first and last crossing
# that still counts as one crossing. A point is judged on convergence only
# when REQUIRED (the fields its line carries, by default those of an arc
# deck) names converged.
proc ::nisense::measure::point {values levels derate tolerance same {required {}}} {
    variable fields
    if {![llength $required]} {
        set required $fields
    }
    # without a ceiling ngspice takes its own default step, so such a point
    # is never measured
    if {[dict get $values tmax] eq "fail" || [dict get $values tmax] <= 0} {
        return -code error "the point has no time-step ceiling (tmax [dict get $values tmax])"
    }
    foreach key {in out outlast lo lolast hi hilast qin final} {
        if {[dict get $values $key] eq "fail"} {
            return -code error "failed measure of $key"
        }
    }
    if {[dict get $values in] <= 0} {
        return -code error "the input never crossed its threshold"
    }
    foreach {first last} {out outlast lo lolast hi hilast} {
        if {abs([dict get $values $last] - [dict get $values $first]) > $same} {
            return -code error "the output crosses its $first threshold more than once"
        }
    }
    set rising [expr {[dict get $levels out_edge] eq "rise"}]
    set rail [expr {$rising ? [dict get $levels high] : [dict get $levels low]}]
    set miss [expr {abs([dict get $values final] - $rail)}]
    if {$miss > $tolerance * [dict get $levels swing]} {
        return -code error "the output ends [format %.4g $miss] V from its rail"
    }
    if {"converged" in $required && [dict get $values converged] != 1} {
        if {[dict get $values spread] eq "fail" || [dict get $values spread] < 0} {
            return -code error "a check run at another ceiling lost a crossing or its rail after [dict get $values transients] transients"
        }
        return -code error [format "the point did not converge: the last pair of ceilings differs by %.3g ps after %s transients" \
            [expr {[dict get $values spread] * 1e12}] [dict get $values transients]]
    }
    set lo [dict get $values lo]
    set hi [dict get $values hi]
    set span [expr {$rising ? $hi - $lo : $lo - $hi}]
    if {$span <= 0} {
        return -code error "the output crosses its slew thresholds in the wrong order"
    }
    set result [dict create delay [dict get $values out] \
        transition [expr {$span / $derate}] \
        charge [expr {abs([dict get $values qin])}] \
        transients [dict get $values transients]]
    if {[dict exists $values [lindex [::nisense::deck::ecsm_fields] 0]]} {
        dict set result ecsm [ecsm_times $values $levels]
    }
    return $result
}

# The ECSM crossing times of a point (seconds from the input's crossing) in
# the order the output crosses the levels of deck::ecsm_points, each taken
# on the output's own edge (deck::crossing_list). Each level must be
# crossed later than the level before it.
proc ::nisense::measure::ecsm_times {values levels} {
    set times {}
    set previous ""
    foreach {name level} [::nisense::deck::ecsm_points $levels] {
        if {[dict get $values $name] eq "fail"} {
            return -code error "failed measure of the ECSM crossing $name"
        }
        set time [dict get $values $name]
        if {$previous ne "" && $time <= [lindex $times end]} {
            return -code error "the output crosses its ECSM level $name ([format %.4g $level] V) no later than $previous"
        }
        lappend times $time
        set previous $name
    }
    return $times
}

# Tables of one arc deck: delay, transition and charge, each a list of rows
# (one row a slew, one column a load), in seconds and coulombs. With GRID
# ({index_1 .. index_2 ..} in the header's units) every point line must carry
# the slew and load of its place in the grid.
proc ::nisense::measure::arc {log rows columns levels header method {grid {}}} {
    set points [points $log $rows $columns]
    if {$grid ne ""} {
        check_grid $points $grid $header
    }
    set derate [dict get $header slew_derate_from_library]
    set tolerance [dict get $method rail_tolerance]
    set same [expr {[dict get $method crossing_tolerance_ns] * 1e-9}]
    set tables [dict create delay {} transition {} charge {} transients {}]
    set with_ecsm 0
    for {set i 0} {$i < $rows} {incr i} {
        set row [dict create delay {} transition {} charge {} transients {}]
        for {set j 0} {$j < $columns} {incr j} {
            set values [dict get $points [list $i $j]]
            if {[catch {point $values $levels $derate $tolerance $same} result]} {
                return -code error "point $i $j (slew [dict get $values slew] s, load [dict get $values load] F): $result"
            }
            incr with_ecsm [dict exists $result ecsm]
            dict for {key value} $result {
                dict lappend row $key $value
            }
        }
        dict for {key list} $row {
            dict lappend tables $key $list
        }
    }
    if {$with_ecsm && $with_ecsm != $rows * $columns} {
        return -code error "$with_ecsm of [expr {$rows * $columns}] points carry ECSM crossings"
    }
    return $tables
}

# Each point's printed slew and load against its grid place, to six digits.
proc ::nisense::measure::check_grid {points grid header} {
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    dict for {place values} $points {
        lassign $place i j
        foreach {key expected} [list slew [expr {[lindex $slews $i] * [dict get $header time_scale]}] \
                load [expr {[lindex $loads $j] * [dict get $header load_scale]}]] {
            set printed [dict get $values $key]
            if {abs($printed - $expected) > 1e-5 * abs($expected)} {
                return -code error "point $i $j ran $key $printed, the grid gives $expected"
            }
        }
    }
}

# Delays and input charges of a disable deck's log for ROWS slews, as
# {delay {..} charge {..} transients {..}} in seconds and coulombs, each
# delay kept with its sign. A point fails without a ceiling, when the held
# current never falls through a tenth of its value before the edge, on a
# failed measure, or when its pair of ceilings does not agree. With GRID
# ({index_1 ..} in the header's units) each line must carry its slew.
proc ::nisense::measure::disable {log rows header {slews {}}} {
    set required {in delay before after qin tmax tstop transients converged spread}
    set points [points $log $rows 1 $required]
    set tables [dict create delay {} charge {} transients {}]
    for {set i 0} {$i < $rows} {incr i} {
        set values [dict get $points [list $i 0]]
        set slew [dict get $values slew]
        if {[llength $slews]} {
            set expected [expr {[lindex $slews $i] * [dict get $header time_scale]}]
            if {abs($slew - $expected) > 1e-5 * abs($expected)} {
                return -code error [format "point %d ran slew %s s, the grid gives %.6g s" $i $slew $expected]
            }
        }
        if {[catch {disable_point $values} result]} {
            return -code error "point $i (slew $slew s): $result"
        }
        dict for {key value} $result {
            dict lappend tables $key $value
        }
    }
    return $tables
}

proc ::nisense::measure::disable_point {values} {
    if {[dict get $values tmax] eq "fail" || [dict get $values tmax] <= 0} {
        return -code error "the point has no time-step ceiling (tmax [dict get $values tmax])"
    }
    foreach key {before after} {
        if {[dict get $values $key] eq "fail"} {
            return -code error "failed measure of the held current $key the edge"
        }
    }
    if {[dict get $values before] <= 0} {
        return -code error "no current flows through the held output before the edge"
    }
    if {[dict get $values after] < 0} {
        return -code error [format "the held current after the edge is negative (%.4g A), where the deck prints its magnitude" \
            [dict get $values after]]
    }
    if {[dict get $values after] >= [dict get $values before] / 10.0} {
        return -code error [format "the held current never falls through 10%% of its %.4g A before the edge (%.4g A at the end)" \
            [dict get $values before] [dict get $values after]]
    }
    foreach key {in delay qin} {
        if {[dict get $values $key] eq "fail"} {
            return -code error "failed measure of $key"
        }
    }
    if {[dict get $values in] <= 0} {
        return -code error "the input never crossed its threshold"
    }
    if {[dict get $values converged] != 1} {
        if {[dict get $values spread] eq "fail" || [dict get $values spread] < 0} {
            return -code error "a check run at another ceiling lost the fall of the held current after [dict get $values transients] transients"
        }
        return -code error [format "the point did not converge: the last pair of ceilings differs by %.3g ps after %s transients" \
            [expr {[dict get $values spread] * 1e12}] [dict get $values transients]]
    }
    return [dict create delay [dict get $values delay] charge [expr {abs([dict get $values qin])}] \
        transients [dict get $values transients]]
}

# Capacitance (farads) of a pin from a pin-charge deck's log of COUNT
# points, each the charge of one edge: the largest charge over the swing,
# and the largest of each edge, the even points rising and the odd falling.
# An output that does not reach its rail fails.
proc ::nisense::measure::pin_charge {log count levels tolerance} {
    set points [points $log $count 1 {q final}]
    set swing [dict get $levels swing]
    set found {rise {} fall {}}
    for {set k 0} {$k < $count} {incr k} {
        set values [dict get $points [list $k 0]]
        set edge [expr {$k % 2 ? "fall" : "rise"}]
        foreach key {q final} {
            if {[dict get $values $key] eq "fail"} {
                return -code error "point $k: failed measure of $key"
            }
        }
        set rail [expr {$edge eq "rise" ? [dict get $levels high] : [dict get $levels low]}]
        if {abs([dict get $values final] - $rail) > $tolerance * $swing} {
            return -code error "point $k: the pin ends at [dict get $values final] V, not at its rail"
        }
        dict lappend found $edge [expr {abs([dict get $values q]) / $swing}]
    }
    set result {}
    foreach edge {rise fall} {
        dict set result ${edge}_capacitance [::nisense::characterise::largest [dict get $found $edge]]
    }
    dict set result capacitance [::nisense::characterise::largest \
        [list [dict get $result rise_capacitance] [dict get $result fall_capacitance]]]
    return $result
}
