# Accuracy check of the step control. A few arcs chosen in advance are run
# exactly as characterisation runs them, then each chosen grid point runs
# again in a reference deck with a fixed ceiling far below ours and a tight
# reltol, and our delay and transition must lie within the bound of the
# reference's at every point. A missing deck, a failed run or a point line
# that is missing or does not parse fails the check like a miss.

namespace eval ::nisense::steps {
    namespace import ::nisense::util::*
    # a reference line has no convergence fields, because it runs once
    variable reference_fields {in out outlast lo lolast hi hilast qin final tmax tstop transients}
}

# The check's settings from config/steps.tcl, each one checked.
proc ::nisense::steps::settings {} {
    return [check_settings [::nisense::config::load steps]]
}

proc ::nisense::steps::check_settings {settings} {
    foreach key {decks reference_divisor reference_reltol bound_pct bound_ps points} {
        if {![dict exists $settings $key]} {
            return -code error "config/steps.tcl has no $key"
        }
    }
    foreach key {reference_divisor reference_reltol bound_pct bound_ps} {
        set value [dict get $settings $key]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "config/steps.tcl: $key must be a positive number, not $value"
        }
    }
    if {![llength [dict get $settings decks]]} {
        return -code error "config/steps.tcl names no deck"
    }
    foreach entry [dict get $settings decks] {
        if {[catch {dict size $entry}] || ![dict exists $entry cell] || ![dict exists $entry arc]
                || ![dict exists $entry edges]} {
            return -code error "config/steps.tcl: a deck needs a cell, an arc and its edges: $entry"
        }
        set edges [dict get $entry edges]
        if {![llength $edges] || [llength [lsort -unique $edges]] != [llength $edges]} {
            return -code error "config/steps.tcl: garbled edges of [dict get $entry cell] [dict get $entry arc]: $edges"
        }
        foreach edge $edges {
            if {$edge ni {rise fall}} {
                return -code error "config/steps.tcl: unknown edge $edge"
            }
        }
    }
    return $settings
}

# grid points

# One index of COUNT named by WORD (a whole number or end).
proc ::nisense::steps::index {word count what} {
    if {$word eq "end"} {
        return [expr {$count - 1}]
    }
    if {![regexp {^(0|[1-9][0-9]*)$} $word] || $word >= $count} {
        return -code error "$what index $word is not one of the grid's $count"
    }
    return $word
}

# The grid points that RULE picks on a ROWS x COLUMNS grid, as sorted
# {i j} pairs, each once. RULE lists corners, centre, {row K} (the interior
# points of row K) and {column K} (those of column K). The centre of an even
# count is its lower middle index.
proc ::nisense::steps::places {rows columns rule} {
    foreach count [list $rows $columns] {
        if {![string is integer -strict $count] || $count < 1} {
            return -code error "a grid of $rows by $columns points has no points"
        }
    }
    set places {}
    foreach item $rule {
        if {[lindex $item 0] in {corners centre} && [llength $item] != 1
                || [lindex $item 0] in {row column} && [llength $item] != 2} {
            return -code error "garbled item of the point rule: $item"
        }
        switch -- [lindex $item 0] {
            corners {
                foreach i [list 0 [expr {$rows - 1}]] {
                    foreach j [list 0 [expr {$columns - 1}]] {
                        lappend places [list $i $j]
                    }
                }
            }
            centre {
                lappend places [list [expr {($rows - 1) / 2}] [expr {($columns - 1) / 2}]]
            }
            row {
                set i [index [lindex $item 1] $rows row]
                for {set j 1} {$j < $columns - 1} {incr j} {
                    lappend places [list $i $j]
                }
            }
            column {
                set j [index [lindex $item 1] $columns column]
                for {set i 1} {$i < $rows - 1} {incr i} {
                    lappend places [list $i $j]
                }
            }
            default {
                return -code error "unknown item of the point rule: $item"
            }
        }
    }
    if {![llength $places]} {
        return -code error "the point rule picks no point"
    }
    return [lsort -unique -command compare_places $places]
}

proc ::nisense::steps::compare_places {a b} {
    foreach x $a y $b {
        if {$x != $y} {
            return [expr {$x < $y ? -1 : 1}]
        }
    }
    return 0
}

# comparison

# The error allowed against a REFERENCE value (s): the larger of the share
# and the floor of the bound.
proc ::nisense::steps::allowed {reference settings} {
    set share [expr {[dict get $settings bound_pct] / 100.0 * abs($reference)}]
    set floor [expr {[dict get $settings bound_ps] * 1e-12}]
    return [expr {max($share, $floor)}]
}

# OURS against REFERENCE (s): the error, the allowed error and their ratio,
# which must not exceed 1.
proc ::nisense::steps::compare {ours reference settings} {
    foreach value [list $ours $reference] {
        if {![string is double -strict $value]} {
            return -code error "not a number: $value"
        }
    }
    set error [expr {abs($ours - $reference)}]
    set allowed [allowed $reference $settings]
    return [dict create error $error allowed $allowed share [expr {$error / $allowed}] \
        pass [expr {$error <= $allowed}]]
}

# The row of ROWS with the greatest KEY, the first of equals.
proc ::nisense::steps::worst {rows {key share}} {
    if {![llength $rows]} {
        return -code error "no rows to pick the worst from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $key] > [dict get $best $key]} {
            set best $row
        }
    }
    return $best
}

# decks

# The reference deck of ARC and EDGE at PLACES of GRID. OURS holds our own
# point values ({i j} -> fields) at every place: each reference point runs
# to the stop time of our kept run, with a ceiling of a divisor's share of
# the faster of the input's 20%-80% time and our output's.
proc ::nisense::steps::reference_deck {data arc edge header grid corner kit method places ours settings} {
    if {![llength $places]} {
        return -code error "a reference deck needs at least one point"
    }
    set roles [dict get $data roles]
    set circuit [::nisense::deck::circuit [dict get $data netlist] $roles $arc $edge \
        $header $grid $corner $kit $method]

    set derate [dict get $header slew_derate_from_library]
    set divisor [dict get $settings reference_divisor]
    set slews {}
    set loads {}
    set ceilings {}
    set stops {}
    foreach place $places {
        lassign $place i j
        set slew [lindex [dict get $grid index_1] $i]
        set load [lindex [dict get $grid index_2] $j]
        if {$slew eq "" || $load eq ""} {
            return -code error "point $i $j lies outside the grid"
        }
        if {![dict exists $ours $place]} {
            return -code error "our run has no point $i $j"
        }
        set values [dict get $ours $place]
        foreach key {lo hi tstop} {
            if {![is_number [dict get $values $key]]} {
                return -code error "our point $i $j has no $key ([dict get $values $key])"
            }
        }
        set slew [expr {$slew * [dict get $header time_scale]}]
        set output [expr {abs([dict get $values hi] - [dict get $values lo])}]
        set faster [expr {min($slew * $derate, $output)}]
        if {$faster <= 0 || [dict get $values tstop] <= 0} {
            return -code error "our point $i $j gives no ceiling or stop time"
        }
        lappend slews [num $slew]
        lappend loads [num [expr {$load * [dict get $header load_scale]}]]
        lappend ceilings [num [expr {$faster / $divisor}]]
        lappend stops [dict get $values tstop]
    }

    set levels [::nisense::deck::levels $header $roles $arc $edge]
    set blocks [::nisense::deck::blocks [dict get $arc input] [dict get $arc output] $levels $method]
    # ngspice takes a one-value vector for a scalar, which cannot be indexed
    set pick [expr {[llength $places] > 1 ? {[place]} : {}}]
    return [string map [concat [::nisense::deck::block_map $blocks] [list \
        @CELL@ [dict get $data netlist cell] \
        @ARC@ [::nisense::arcs::label $arc] \
        @EDGE@ $edge \
        @CIRCUIT@ $circuit \
        @SLEWS@ [join $slews] \
        @LOADS@ [join $loads] \
        @CEILINGS@ [join $ceilings] \
        @STOPS@ [join $stops] \
        @SLEW_PICK@ slews$pick \
        @LOAD_PICK@ loads$pick \
        @CEILING_PICK@ ceilings$pick \
        @STOP_PICK@ stops$pick \
        @RELTOL@ [num [dict get $settings reference_reltol]]]] [::nisense::deck::template arc_reference]]
}

# measurement

# Our point lines of EDGE from the log of a deck of EDGES, checked against
# GRID, as {i j} -> fields.
proc ::nisense::steps::our_points {log edges edge grid header} {
    set parts [::nisense::measure::sweeps $log $edges]
    if {![dict exists $parts $edge]} {
        return -code error "the deck has no sweep of the $edge edge"
    }
    set points [::nisense::measure::points [dict get $parts $edge] \
        [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]]
    ::nisense::measure::check_grid $points $grid $header
    return $points
}

# The reference's point lines of LOG as {i j} -> fields. The deck numbers
# its points 0 to N-1 in the order of PLACES, and each must have run the
# slew and load of its place in GRID.
proc ::nisense::steps::reference_points {log places grid header} {
    variable reference_fields
    set lines [::nisense::measure::points $log 1 [llength $places] $reference_fields]
    set points {}
    set k 0
    foreach place $places {
        set values [dict get $lines [list 0 $k]]
        lassign $place i j
        foreach {key expected} [list \
                slew [expr {[lindex [dict get $grid index_1] $i] * [dict get $header time_scale]}] \
                load [expr {[lindex [dict get $grid index_2] $j] * [dict get $header load_scale]}]] {
            set printed [dict get $values $key]
            if {abs($printed - $expected) > 1e-5 * abs($expected)} {
                return -code error "reference point $k ran $key $printed, point $i $j of the grid is [format %.6g $expected]"
            }
        }
        dict set points $place $values
        incr k
    }
    return $points
}

# Delay and transition (s) of one point line, judged as characterisation
# judges it.
proc ::nisense::steps::timing {values levels header method {required {}}} {
    set derate [dict get $header slew_derate_from_library]
    set tolerance [dict get $method rail_tolerance]
    set same [expr {[dict get $method crossing_tolerance_ns] * 1e-9}]
    set result [::nisense::measure::point $values $levels $derate $tolerance $same $required]
    return [dict create delay [dict get $result delay] transition [dict get $result transition]]
}

# One row a place, our delay and transition against the reference's: the
# place, slew and load, and for each quantity both values, the error, the
# allowed error and their ratio, with the greater ratio as share. OURS and
# REFERENCE are point values by place.
proc ::nisense::steps::rows {ours reference places levels header method settings} {
    variable reference_fields
    set rows {}
    foreach place $places {
        lassign $place i j
        foreach {name points} [list "our run" $ours "the reference run" $reference] {
            if {![dict exists $points $place]} {
                return -code error "$name has no point $i $j"
            }
        }
        set values [dict get $ours $place]
        if {[catch {timing $values $levels $header $method} mine]} {
            return -code error "our point $i $j: $mine"
        }
        if {[catch {timing [dict get $reference $place] $levels $header $method $reference_fields} theirs]} {
            return -code error "reference point $i $j: $theirs"
        }
        set row [dict create i $i j $j slew [dict get $values slew] load [dict get $values load]]
        set share 0.0
        foreach key {delay transition} {
            set compared [compare [dict get $mine $key] [dict get $theirs $key] $settings]
            dict set row ours_$key [dict get $mine $key]
            dict set row reference_$key [dict get $theirs $key]
            foreach field {error allowed share} {
                dict set row ${key}_$field [dict get $compared $field]
            }
            set share [expr {max($share, [dict get $compared share])}]
        }
        dict set row share $share
        lappend rows $row
    }
    return $rows
}

# The rows of one deck and edge, with the reference's log read from
# REFERENCE_PATH.
proc ::nisense::steps::compare_edge {ours reference_path places grid levels header method settings} {
    set reference [reference_points [slurp $reference_path] $places $grid $header]
    return [rows $ours $reference $places $levels $header $method $settings]
}

# A pool RESULT's log, failing when its run failed.
proc ::nisense::steps::passed_log {id result} {
    if {![dict get $result ok]} {
        return -code error "$id failed: [dict get $result reason]"
    }
    return [dict get $result log]
}

# Run the pool on JOBS and give its results with the CPU seconds of the
# ngspice runs, the wall seconds and the count of cached results.
proc ::nisense::steps::timed_pool {jobs workers} {
    set cpu [children_cpu]
    set start [clock milliseconds]
    set results [::nisense::pool::run $jobs $workers 1]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [expr {[children_cpu] - $cpu}]
    set cached 0
    set points 0
    dict for {id result} $results {
        incr cached [dict get $result cached]
    }
    dict for {id job} $jobs {
        incr points [dict get $job points]
    }
    return [dict create results $results figures [dict create cpu $cpu wall $wall \
        decks [dict size $jobs] cached $cached points $points]]
}

# The whole check at CORNER_NAME on WORKERS ngspice processes. Returns a
# dict of rows (one a deck, edge and point), problems (each a deck or edge
# that could not be compared), and the figures of our runs and of the
# reference's (cpu and wall seconds, decks, cached, points).
proc ::nisense::steps::run {corner_name workers} {
    set settings [settings]
    set kit [::nisense::config::kit]
    set corner [::nisense::config::corner $corner_name]
    set cells {}
    foreach entry [dict get $settings decks] {
        if {[dict get $entry cell] ni $cells} {
            lappend cells [dict get $entry cell]
        }
    }
    # our decks exactly as characterisation makes them
    set decks [::nisense::characterise::decks $cells $corner_name steps]
    set header [dict get $decks header]
    set method [dict get $decks method]
    set logs [file join $::nisense::root build steps $corner_name]
    file delete -force $logs

    set problems {}
    set chosen {}
    set jobs {}
    foreach entry [dict get $settings decks] {
        set cell [dict get $entry cell]
        set label [dict get $entry arc]
        set data [dict get $decks prepared $cell]
        set arc ""
        foreach candidate [dict get $data arcs] {
            if {[::nisense::arcs::label $candidate] eq $label} {
                set arc $candidate
            }
        }
        set id $cell/[expr {$arc eq "" ? $label : [::nisense::deck::tag $arc]}]
        if {$arc eq "" || ![dict exists $decks jobs $id]} {
            lappend problems "$cell $label: no such deck"
            continue
        }
        dict set jobs $id [dict get $decks jobs $id]
        lappend chosen [dict create id $id cell $cell label $label arc $arc data $data \
            edges [dict get $entry edges]]
    }
    set run [timed_pool $jobs $workers]
    set ours_figures [dict get $run figures]

    # reference decks from our own points
    set references {}
    set jobs {}
    foreach entry $chosen {
        dict with entry {}
        set grid [dict get $data grids [dict get $arc output]]
        set rows [llength [dict get $grid index_1]]
        set columns [llength [dict get $grid index_2]]
        try {
            set log [passed_log "our deck $id" [dict get $run results $id]]
            write_file [file join $logs $id.log] $log
            set places [places $rows $columns [dict get $settings points]]
        } on error message {
            lappend problems "$cell $label: $message"
            continue
        }
        foreach edge $edges {
            try {
                set ours [our_points $log {rise fall} $edge $grid $header]
                set deck [reference_deck $data $arc $edge $header $grid $corner $kit $method \
                    $places $ours $settings]
            } on error message {
                lappend problems "$cell $label $edge: $message"
                continue
            }
            set reference $id-$edge-reference
            dict set jobs $reference [dict create \
                folder [file join [dict get $decks where runs] $reference] \
                deck $deck points [llength $places]]
            dict set references $reference [dict create cell $cell label $label arc $arc \
                edge $edge grid $grid places $places ours $ours]
        }
    }
    set run [timed_pool $jobs $workers]
    set reference_figures [dict get $run figures]

    set rows {}
    dict for {reference entry} $references {
        dict with entry {}
        set levels [::nisense::deck::levels $header [dict get $decks prepared $cell roles] $arc $edge]
        set path [file join $logs $reference.log]
        try {
            write_file $path [passed_log "the reference deck $reference" [dict get $run results $reference]]
            foreach row [compare_edge $ours $path $places $grid $levels $header $method $settings] {
                lappend rows [dict merge [dict create cell $cell arc $label edge $edge] $row]
            }
        } on error message {
            lappend problems "$cell $label $edge: $message"
        }
    }
    return [dict create rows $rows problems $problems ours $ours_figures \
        reference $reference_figures settings $settings logs $logs]
}

# The table of ROWS as text lines, times in ps, loads in fF.
proc ::nisense::steps::table {rows} {
    set lines [list [format "%-26s %-20s %-4s %-5s %8s %8s  %9s %9s %7s %7s  %9s %9s %7s %7s  %5s" \
        cell arc edge point "slew ps" "load fF" "delay" "ref" "error" "allowed" \
        "trans" "ref" "error" "allowed" share]]
    foreach row $rows {
        set line [format "%-26s %-20s %-4s %-5s %8.2f %8.4f" [dict get $row cell] [dict get $row arc] \
            [dict get $row edge] "[dict get $row i],[dict get $row j]" \
            [expr {[dict get $row slew] * 1e12}] [expr {[dict get $row load] * 1e15}]]
        foreach key {delay transition} {
            append line [format "  %9.3f %9.3f %7.3f %7.3f" \
                [expr {[dict get $row ours_$key] * 1e12}] [expr {[dict get $row reference_$key] * 1e12}] \
                [expr {[dict get $row ${key}_error] * 1e12}] [expr {[dict get $row ${key}_allowed] * 1e12}]]
        }
        append line [format "  %5.3f" [dict get $row share]]
        if {[dict get $row share] > 1} {
            append line " MISS"
        }
        lappend lines $line
    }
    return $lines
}

# The outcome of a check: pass when every row lies within its bound and
# nothing failed to compare.
proc ::nisense::steps::passed {result} {
    if {[llength [dict get $result problems]] || ![llength [dict get $result rows]]} {
        return 0
    }
    return [expr {[dict get [worst [dict get $result rows]] share] <= 1}]
}

# One line of the figures of a pool run (timed_pool) named NAME.
proc ::nisense::steps::figures_line {name figures} {
    return [format "%s: %.1f CPU s of ngspice, %.1f s wall, %d decks (%d from the cache), %d points" \
        $name [dict get $figures cpu] [dict get $figures wall] [dict get $figures decks] \
        [dict get $figures cached] [dict get $figures points]]
}

# Summary lines of a check: the worst point, and the CPU and wall seconds of
# our runs and of the reference's.
proc ::nisense::steps::summary {result} {
    set lines {}
    if {[llength [dict get $result rows]]} {
        set row [worst [dict get $result rows]]
        lappend lines [format "worst point: %s %s %s point %d,%d, %.3f of the allowed error (delay %.3f ps of %.3f, transition %.3f ps of %.3f)" \
            [dict get $row cell] [dict get $row arc] [dict get $row edge] [dict get $row i] [dict get $row j] \
            [dict get $row share] [expr {[dict get $row delay_error] * 1e12}] \
            [expr {[dict get $row delay_allowed] * 1e12}] [expr {[dict get $row transition_error] * 1e12}] \
            [expr {[dict get $row transition_allowed] * 1e12}]]
    }
    foreach {name key} {"our decks" ours "reference decks" reference} {
        set figures [dict get $result $key]
        lappend lines [figures_line $name $figures]
    }
    set misses 0
    foreach row [dict get $result rows] {
        if {[dict get $row share] > 1} {
            incr misses
        }
    }
    lappend lines "[llength [dict get $result rows]] points compared, $misses outside the bound, [llength [dict get $result problems]] decks or edges not compared"
    foreach problem [dict get $result problems] {
        lappend lines "not compared: [string map {\n " | "} $problem]"
    }
    lappend lines [expr {[passed $result] ? "STEPS PASS" : "STEPS FAIL"}]
    return $lines
}

# The report of a check run by COMMAND, as Markdown.
proc ::nisense::steps::report {result corner_name command} {
    set settings [dict get $result settings]
    set commit [::nisense::util::commit_words]
    set lines [list "# Accuracy of the step control ($corner_name)" "" \
        "Written by `$command` at $commit." \
        "Each chosen point of our own decks, run as characterisation runs them, is compared with a reference run of the same circuit to our kept run's stop time, with a ceiling of a [dict get $settings reference_divisor]th of the faster of the input's and our output's 20%-80% times and reltol=[dict get $settings reference_reltol]." \
        "A point passes when its delay and its transition both lie within [dict get $settings bound_pct]% or [dict get $settings bound_ps] ps of the reference's, whichever is larger." \
        "Times are in ps and loads in fF, and share is the larger ratio of error to allowed error." "" \
        "| cell | arc | edge | point | slew | load | delay | reference | error | allowed | transition | reference | error | allowed | share |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row [dict get $result rows] {
        set cells [list [dict get $row cell] [dict get $row arc] [dict get $row edge] \
            "[dict get $row i],[dict get $row j]" [format %.2f [expr {[dict get $row slew] * 1e12}]] \
            [format %.4f [expr {[dict get $row load] * 1e15}]]]
        foreach key {delay transition} {
            foreach field [list ours_$key reference_$key ${key}_error ${key}_allowed] {
                lappend cells [format %.3f [expr {[dict get $row $field] * 1e12}]]
            }
        }
        lappend cells [format %.3f [dict get $row share]]
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines ""
    foreach line [summary $result] {
        lappend lines "- $line"
    }
    return [join $lines \n]\n
}
