# The unseen-point check: written tables against ngspice between grid points.

namespace eval ::nisense::unseen {
    namespace import ::nisense::util::*
    # the points judged in each grid cell, as fractions of its slew and load
    # intervals: the centre, the midpoints of the four sides, and a quarter,
    # a third, two thirds and three quarters of the way along each axis
    # through the centre and along each side
    variable kinds [dict create \
        centre              {0.5 0.5} \
        slew_low            {0.5 0} \
        slew_high           {0.5 1} \
        load_low            {0 0.5} \
        load_high           {1 0.5} \
        slew_quarter        {0.25 0.5} \
        slew_three_quarters {0.75 0.5} \
        load_quarter        {0.5 0.25} \
        load_three_quarters {0.5 0.75} \
        slew_third          [list [expr {1.0 / 3}] 0.5] \
        slew_two_thirds     [list [expr {2.0 / 3}] 0.5] \
        load_third          [list 0.5 [expr {1.0 / 3}]] \
        load_two_thirds     [list 0.5 [expr {2.0 / 3}]]]
    # on a side the lookup is linear along one axis, and its error peaks
    # where the table bends most, which need not be the side's midpoint
    foreach {name fraction} [list quarter 0.25 third [expr {1.0 / 3}] \
            two_thirds [expr {2.0 / 3}] three_quarters 0.75] {
        dict set kinds slew_low_$name [list $fraction 0]
        dict set kinds slew_high_$name [list $fraction 1]
        dict set kinds load_low_$name [list 0 $fraction]
        dict set kinds load_high_$name [list 1 $fraction]
    }
    unset name fraction
    # the most points an unseen deck runs
    variable most_deck_points 500
}

proc ::nisense::unseen::settings {} {
    set settings [::nisense::config::load unseen]
    foreach key {bound_pct bound_ps ci_workers ci_limit_minutes ci_rest_seconds} {
        if {![dict exists $settings $key]} {
            return -code error "config/unseen.tcl has no $key"
        }
        set value [dict get $settings $key]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "config/unseen.tcl: $key must be a positive number, not $value"
        }
    }
    return $settings
}

# cells of the grid

# The CI set of grid cells of a grid with N slew intervals and M load
# intervals, as sorted {i j} pairs: for each slew interval i, the load
# interval round(i (M - 1) / (N - 1)), and the two corner cells off that
# diagonal (the last slew interval with the first load interval, and the
# first with the last).
proc ::nisense::unseen::ci_cells {n m} {
    check_size $n $m
    set cells {}
    for {set i 0} {$i < $n} {incr i} {
        set j [expr {$n > 1 ? round($i * ($m - 1) / double($n - 1)) : 0}]
        lappend cells [list $i $j]
    }
    lappend cells [list [expr {$n - 1}] 0] [list 0 [expr {$m - 1}]]
    return [lsort -unique -command ::nisense::steps::compare_places $cells]
}

# Every cell of a grid with N by M intervals.
proc ::nisense::unseen::all_cells {n m} {
    check_size $n $m
    set cells {}
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $m} {incr j} {
            lappend cells [list $i $j]
        }
    }
    return $cells
}

proc ::nisense::unseen::check_size {n m} {
    foreach count [list $n $m] {
        if {![string is integer -strict $count] || $count < 1} {
            return -code error "a grid of $n by $m intervals has no cells"
        }
    }
}

# points off the grid

# Point KIND of grid cell {I J} of GRID ({index_1 index_2}, the header's
# units), as {kind i j slew load gi gj}: slew and load lie at the kind's
# fractions of the cell's intervals, linear in the index values, and {gi gj}
# is the grid point whose delay and transition guess its ceiling and stop
# time, the cell's corner at the heavier load and slower slew on the point's
# own side.
proc ::nisense::unseen::point {grid i j kind} {
    variable kinds
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    if {$i < 0 || $i >= [llength $slews] - 1 || $j < 0 || $j >= [llength $loads] - 1} {
        return -code error "cell $i $j lies outside a grid of [llength $slews] by [llength $loads] points"
    }
    if {![dict exists $kinds $kind]} {
        return -code error "unknown kind of point $kind"
    }
    lassign [dict get $kinds $kind] a b
    set slew [between $slews $i $a]
    set load [between $loads $j $b]
    set gi [expr {$a == 0 ? $i : $i + 1}]
    set gj [expr {$b == 0 ? $j : $j + 1}]
    return [dict create kind $kind i $i j $j slew $slew load $load gi $gi gj $gj]
}

# The points judged in each grid cell, in words.
proc ::nisense::unseen::points_words {} {
    variable kinds
    return "[dict size $kinds] points of each grid cell: its centre, and the points a quarter, a third, half, two thirds and three quarters of the way along each of its four sides and along each axis through the centre"
}

# The place a FRACTION of the way along interval K of AXIS, its ends exact.
proc ::nisense::unseen::between {axis k fraction} {
    switch -- $fraction {
        0 { return [lindex $axis $k] }
        1 { return [lindex $axis $k+1] }
    }
    return [expr {[lindex $axis $k] + $fraction * ([lindex $axis $k+1] - [lindex $axis $k])}]
}

# VALUE brought onto the nearer end of AXIS when it lies outside by less
# than a millionth of the axis's span. A point on a grid line of an output
# with its own capacitance lies a rounding error outside the table, whose
# index_2 was brought back from the library's seven-digit totals.
proc ::nisense::unseen::onto {axis value} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set slack [expr {1e-6 * ($high - $low)}]
    if {$value < $low && $value >= $low - $slack} {
        return $low
    }
    if {$value > $high && $value <= $high + $slack} {
        return $high
    }
    return $value
}

# Every kind of point of grid cell {I J} of GRID.
proc ::nisense::unseen::cell_points {grid i j} {
    variable kinds
    set points {}
    foreach kind [dict keys $kinds] {
        lappend points [point $grid $i $j $kind]
    }
    return $points
}

# POINTS with each place run once: a point that lies where an earlier one
# lies (a side that two grid cells share) is dropped, and the earlier one
# keeps its {kind i j} in its list also.
proc ::nisense::unseen::merge_points {points} {
    set kept {}
    set places {}
    foreach point $points {
        set place [list [format %.9e [dict get $point slew]] [format %.9e [dict get $point load]]]
        set label [list [dict get $point kind] [dict get $point i] [dict get $point j]]
        if {[dict exists $places $place]} {
            set k [dict get $places $place]
            set first [lindex $kept $k]
            dict lappend first also $label
            lset kept $k $first
            continue
        }
        dict set places $place [llength $kept]
        lappend kept [dict merge $point [dict create also {}]]
    }
    return $kept
}

# The guess of POINT from GRID_POINTS, the grid deck's point lines of the
# same edge ({i j} -> fields, times from the input's crossing): the delay
# and the output's 20%-80% time at the point's guessing grid point.
proc ::nisense::unseen::guess {point grid_points} {
    set place [list [dict get $point gi] [dict get $point gj]]
    if {![dict exists $grid_points $place]} {
        return -code error "the grid deck has no point [join $place ,] to guess from"
    }
    set values [dict get $grid_points $place]
    foreach key {out lo hi} {
        if {![dict exists $values $key] || ![is_number [dict get $values $key]]} {
            return -code error "grid point [join $place ,] has no $key to guess from"
        }
    }
    set transition [expr {abs([dict get $values hi] - [dict get $values lo])}]
    if {$transition <= 0} {
        return -code error "grid point [join $place ,] has no output transition to guess from"
    }
    return [dict merge $point [dict create delay [dict get $values out] transition $transition]]
}

# comparison

# A table value against ngspice (s): the error, the allowed error (the
# bound's share of the ngspice value or its floor, whichever is larger) and
# their ratio, which must not exceed 1.
proc ::nisense::unseen::compare {table ngspice settings} {
    return [::nisense::steps::compare $table $ngspice $settings]
}

proc ::nisense::unseen::worst {rows} {
    return [::nisense::steps::worst $rows]
}

# Liberty tables

# The tables of CELLS in the Liberty at PATH, keyed by {cell output
# related_pin when table}, each {index_1 index_2 rows offset} in the
# library's units. An output with its own capacitance has tables indexed by
# total capacitance, so its index_2 is brought back to the capacitor outside
# the pin, which is what the grid and the decks hold, and offset is that
# capacitance (0 elsewhere). A missing file or cell fails.
proc ::nisense::unseen::library_tables {path cells} {
    if {![file exists $path]} {
        return -code error "there is no library at $path"
    }
    set tables {}
    foreach cell $cells {
        set own [output_capacitances $path $cell]
        dict for {key entry} [::nisense::shift::tables $path $cell] {
            lassign $key output related type when name
            if {$type ni {combinational three_state_enable}} {
                continue
            }
            set offset 0.0
            if {[dict exists $own $output]} {
                set offset [dict get $own $output]
                set loads {}
                foreach load [dict get $entry index_2] {
                    lappend loads [expr {$load - $offset}]
                }
                dict set entry index_2 $loads
            }
            dict set entry offset $offset
            dict set tables [list $cell $output $related $when $name] $entry
        }
    }
    return $tables
}

# The capacitance attribute of each output pin of CELL that has one.
proc ::nisense::unseen::output_capacitances {path cell} {
    set found {}
    set group [::nisense::libread::cell $path $cell]
    foreach pin [::nisense::libread::all [::nisense::libread::children $group] group pin] {
        set body [::nisense::libread::children $pin]
        if {[::nisense::libread::attribute $body direction {}] ne "output"} {
            continue
        }
        set value [::nisense::libread::attribute $body capacitance {}]
        if {$value ne ""} {
            if {![string is double -strict $value]} {
                return -code error "$path: $cell/[lindex $pin 2 0] has capacitance $value"
            }
            dict set found [lindex $pin 2 0] $value
        }
    }
    return $found
}

# The delay and transition tables of ARC of CELL for input EDGE, as {delay
# entry transition entry}, or "" when the library lacks the group. A group
# that has one of its tables and not the other is a problem.
proc ::nisense::unseen::arc_tables {tables cell arc edge} {
    set out [::nisense::deck::output_edge $arc $edge]
    set base [list $cell [dict get $arc output] [dict get $arc input] [dict get $arc when]]
    set found {}
    foreach {what name} [list delay cell_$out transition ${out}_transition] {
        if {[dict exists $tables [concat $base $name]]} {
            dict set found $what [dict get $tables [concat $base $name]]
        }
    }
    if {![dict size $found]} {
        return ""
    }
    if {[dict size $found] != 2} {
        return -code error "the library has only part of the group of [::nisense::arcs::label $arc] ($edge input)"
    }
    return $found
}

# jobs

# The unseen-point jobs of the characterised cells in DECKS, whose grid
# decks ran with RESULTS, against TABLES (library_tables). For each arc whose
# group the library holds (a combinational or three_state_enable arc), and
# each of its input edges, POINTS_OF gives the points to
# run: a command prefix called with the cell, the output and its grid
# ({index_1 index_2}, which the library's tables must share). An arc whose
# group the library lacks must be listed as left out in LISTED (arc_key ->
# reason, as signoff/pending's brief:arc rows give it), and a listed arc
# must be absent. Returns {jobs {id job} entries {id entry} absent {arc_key
# ...} problems {...}}, absent holding the listed arcs.
proc ::nisense::unseen::plan {decks results tables points_of corner_name listed} {
    set kit [::nisense::config::kit]
    set corner [::nisense::config::corner $corner_name]
    set header [dict get $decks header]
    set method [dict get $decks method]
    set jobs {}
    set entries {}
    set absent {}
    set problems {}
    dict for {cell data} [dict get $decks prepared] {
        # an enable arc has tables for its one input edge, over the grid
        set enable {}
        foreach arc [dict get $data three_state] {
            if {[dict get $arc timing_type] eq "three_state_enable"} {
                lappend enable $arc
            }
        }
        foreach arc [concat [dict get $data arcs] $enable] {
            set key [::nisense::characterise::arc_key $cell $arc $corner_name]
            set tag [::nisense::deck::tag $arc]
            set grid [dict get $data grids [dict get $arc output]]
            set edges [::nisense::arcs::edges $arc]
            set found {}
            try {
                foreach edge $edges {
                    set group [arc_tables $tables $cell $arc $edge]
                    if {$group ne ""} {
                        dict set found $edge $group
                    }
                }
            } on error message {
                lappend problems "$key: $message"
                continue
            }
            if {![dict size $found]} {
                if {[dict exists $listed $key]} {
                    lappend absent $key
                } else {
                    lappend problems "$key: the library lacks its timing group, and signoff/pending does not list it as left out"
                }
                continue
            }
            if {[dict exists $listed $key]} {
                lappend problems "$key: signoff/pending lists it as left out, yet the library holds its timing group; remove the row"
                continue
            }
            set result [dict get $results $cell/$tag]
            if {![dict get $result ok]} {
                lappend problems "$key: its grid deck failed: [dict get $result reason]"
                continue
            }
            foreach edge $edges {
                try {
                    if {![dict exists $found $edge]} {
                        return -code error "the library lacks the tables of the $edge input"
                    }
                    set group [dict get $found $edge]
                    foreach what {delay transition} {
                        foreach axis {index_1 index_2} {
                            set theirs [dict get $group $what $axis]
                            set ours [dict get $grid $axis]
                            if {[llength $theirs] != [llength $ours]} {
                                return -code error "the library's $axis has [llength $theirs] points where the grid has [llength $ours]; run make again"
                            }
                            # seven digits of the total, where the pin's
                            # capacitance was added
                            set total [expr {$axis eq "index_2" ? [dict get $group $what offset] : 0.0}]
                            foreach a $theirs b $ours {
                                if {abs($a - $b) > 1e-6 * (abs($b) + $total)} {
                                    return -code error "the library's $axis holds $a where the grid holds $b; run make again"
                                }
                            }
                        }
                    }
                    set grid_points [::nisense::steps::our_points [dict get $result log] $edges \
                        $edge $grid $header]
                    set points {}
                    foreach point [merge_points [{*}$points_of $cell [dict get $arc output] $grid]] {
                        lappend points [guess $point $grid_points]
                    }
                    set parts [deck_parts $points]
                    set texts {}
                    foreach part $parts {
                        lappend texts [::nisense::deck::unseen [dict get $data netlist] [dict get $data roles] \
                            $arc $edge $header $grid $part $corner $kit $method]
                    }
                } on error message {
                    lappend problems "$key $edge: $message"
                    continue
                }
                set k 0
                foreach part $parts deck $texts {
                    incr k
                    set name $tag-$edge-unseen[expr {[llength $parts] > 1 ? "-$k" : ""}]
                    dict set jobs $cell/$name [dict create \
                        folder [file join [dict get $decks where runs] $cell $name] \
                        deck $deck points [llength $part]]
                    dict set entries $cell/$name [dict create cell $cell arc $arc key $key edge $edge \
                        points $part group $group levels \
                        [::nisense::deck::levels $header [dict get $data roles] $arc $edge]]
                }
            }
        }
    }
    return [dict create jobs $jobs entries $entries absent $absent problems $problems]
}

# POINTS in runs of at most most_deck_points, as even as they come, each a
# deck of its own. ngspice's compose refused the 1009 values of one deck
# (where 640 had run), and such a deck prints no point at all.
proc ::nisense::unseen::deck_parts {points} {
    variable most_deck_points
    set count [llength $points]
    set decks [expr {($count + $most_deck_points - 1) / $most_deck_points}]
    set parts {}
    for {set k 0} {$k < $decks} {incr k} {
        lappend parts [lrange $points [expr {$k * $count / $decks}] [expr {($k + 1) * $count / $decks - 1}]]
    }
    return $parts
}

# The point lines of an unseen deck's LOG for POINTS, each checked against
# its slew and load, as a list of field dicts in the order of POINTS.
proc ::nisense::unseen::read_points {log points header} {
    set lines [::nisense::measure::points $log 1 [llength $points]]
    set found {}
    set k 0
    foreach point $points {
        set values [dict get $lines [list 0 $k]]
        foreach {key expected} [list slew [expr {[dict get $point slew] * [dict get $header time_scale]}] \
                load [expr {[dict get $point load] * [dict get $header load_scale]}]] {
            set printed [dict get $values $key]
            if {abs($printed - $expected) > 1e-5 * abs($expected)} {
                return -code error "point $k ran $key $printed where it should run [format %.6g $expected]"
            }
        }
        lappend found $values
        incr k
    }
    return $found
}

# The rows of one finished job: for each point, the table's value and
# ngspice's for delay and transition, with the error, the allowed error and
# their ratio, and the greater ratio as share.
proc ::nisense::unseen::rows {entry log header method settings} {
    set points [dict get $entry points]
    set lines [read_points $log $points $header]
    set derate [dict get $header slew_derate_from_library]
    set tolerance [dict get $method rail_tolerance]
    set same [expr {[dict get $method crossing_tolerance_ns] * 1e-9}]
    set time_scale [dict get $header time_scale]
    set rows {}
    foreach point $points values $lines {
        set where "[dict get $point kind] of cell [dict get $point i],[dict get $point j]"
        if {[catch {::nisense::measure::point $values [dict get $entry levels] $derate $tolerance $same} measured]} {
            return -code error "$where: $measured"
        }
        set row [dict create cell [dict get $entry cell] arc [::nisense::arcs::label [dict get $entry arc]] \
            edge [dict get $entry edge] kind [dict get $point kind] i [dict get $point i] j [dict get $point j] \
            slew [dict get $values slew] load [dict get $values load] \
            also [expr {[dict exists $point also] ? [dict get $point also] : {}}]]
        set share -1.0
        set out [::nisense::deck::output_edge [dict get $entry arc] [dict get $entry edge]]
        foreach what {delay transition} name [list cell_$out ${out}_transition] {
            set group [dict get $entry group $what]
            set slew [onto [dict get $group index_1] [dict get $point slew]]
            set load [onto [dict get $group index_2] [dict get $point load]]
            set table [expr {[::nisense::lookup::bilinear [dict get $group index_1] [dict get $group index_2] \
                [dict get $group rows] $slew $load] * $time_scale}]
            set compared [compare $table [dict get $measured $what] $settings]
            dict set row table_$what $table
            dict set row ngspice_$what [dict get $measured $what]
            foreach field {error allowed share} {
                dict set row ${what}_$field [dict get $compared $field]
            }
            if {[dict get $compared share] > $share} {
                set share [dict get $compared share]
                dict set row table $name
            }
        }
        dict set row share $share
        lappend rows $row
    }
    return $rows
}

# Run the jobs of a PLAN and judge them: {rows problems figures}.
proc ::nisense::unseen::judge_plan {plan header method settings workers} {
    set run [::nisense::steps::timed_pool [dict get $plan jobs] $workers]
    set rows {}
    set problems [dict get $plan problems]
    dict for {id entry} [dict get $plan entries] {
        set result [dict get $run results $id]
        try {
            set log [::nisense::steps::passed_log "the unseen deck $id" $result]
            lappend rows {*}[rows $entry $log $header $method $settings]
        } on error message {
            lappend problems "[dict get $entry key] [dict get $entry edge]: $message"
        }
    }
    return [dict create rows $rows problems $problems figures [dict get $run figures] \
        results [dict get $run results]]
}

# The check of CELLS' library in build/SCOPE at CORNER_NAME, at the CI set
# of cells (WHICH ci) or at every cell (full).
proc ::nisense::unseen::run {cells corner_name scope workers which} {
    set settings [settings]
    switch -- $which {
        ci   { set rule ci_cells }
        full { set rule all_cells }
        default { return -code error "unknown set of cells $which (ci or full)" }
    }
    set decks [::nisense::characterise::decks $cells $corner_name $scope]
    set header [dict get $decks header]
    set method [dict get $decks method]
    set grid_run [::nisense::steps::timed_pool [dict get $decks jobs] $workers]
    set library [file join [dict get $decks where lib] [::nisense::liberty::library_name $header].lib]
    set tables [library_tables $library $cells]
    set plan [plan $decks [dict get $grid_run results] $tables \
        [list ::nisense::unseen::cells_points $rule] $corner_name [::nisense::characterise::listed_arcs]]
    set result [judge_plan $plan $header $method $settings $workers]
    return [dict merge $result [dict create absent [dict get $plan absent] settings $settings \
        grid_figures [dict get $grid_run figures] library $library which $which \
        grids [grid_sizes $decks]]]
}

# Every kind of point of the cells that RULE (ci_cells or all_cells) picks
# on GRID, whatever the CELL and OUTPUT.
proc ::nisense::unseen::cells_points {rule cell output grid} {
    set n [expr {[llength [dict get $grid index_1]] - 1}]
    set m [expr {[llength [dict get $grid index_2]] - 1}]
    set points {}
    foreach place [$rule $n $m] {
        lappend points {*}[cell_points $grid {*}$place]
    }
    return $points
}

# The count of places that the points of RULE's cells on an N by M point
# grid run at, a side that two cells share counted once.
proc ::nisense::unseen::place_count {rule n m} {
    foreach count [list $n $m] {
        if {![string is integer -strict $count] || $count < 2} {
            return -code error "a grid of $n by $m points has no cells"
        }
    }
    set grid [dict create index_1 {} index_2 {}]
    for {set k 1} {$k <= $n} {incr k} {
        dict lappend grid index_1 $k
    }
    for {set k 1} {$k <= $m} {incr k} {
        dict lappend grid index_2 $k
    }
    return [llength [merge_points [cells_points $rule {} {} $grid]]]
}

# cell -> output -> {slews loads} of the grids in DECKS.
proc ::nisense::unseen::grid_sizes {decks} {
    set sizes {}
    dict for {cell data} [dict get $decks prepared] {
        dict for {output grid} [dict get $data grids] {
            dict set sizes $cell $output [list [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]]
        }
    }
    return $sizes
}

# outcome and report

# Pass when every row lies within the bound and there was no problem, as
# the step check judges its own rows.
proc ::nisense::unseen::passed {result} {
    return [::nisense::steps::passed $result]
}

# The worst row of each cell, as cell -> row.
proc ::nisense::unseen::worst_by_cell {rows} {
    set by {}
    foreach row $rows {
        dict lappend by [dict get $row cell] $row
    }
    set worst {}
    dict for {cell list} $by {
        dict set worst $cell [worst $list]
    }
    return $worst
}

proc ::nisense::unseen::row_text {row} {
    set line [format "%-26s %-22s %-4s %-9s %5s %8.2f %8.4f" [dict get $row cell] [dict get $row arc] \
        [dict get $row edge] [dict get $row kind] "[dict get $row i],[dict get $row j]" \
        [expr {[dict get $row slew] * 1e12}] [expr {[dict get $row load] * 1e15}]]
    foreach what {delay transition} {
        append line [format "  %9.3f %9.3f %7.3f %7.3f" \
            [expr {[dict get $row table_$what] * 1e12}] [expr {[dict get $row ngspice_$what] * 1e12}] \
            [expr {[dict get $row ${what}_error] * 1e12}] [expr {[dict get $row ${what}_allowed] * 1e12}]]
    }
    append line [format "  %5.3f" [dict get $row share]]
    if {[dict get $row share] > 1} {
        append line " MISS"
    }
    return $line
}

# A row's place and figures in one line.
proc ::nisense::unseen::row_words {row} {
    return [format "%s %s input, %s of cell %d,%d (slew %.2f ps, load %.4f fF): %s, %.3f of the allowed error, delay %.3f ps against ngspice %.3f, transition %.3f ps against %.3f" \
        [dict get $row arc] [dict get $row edge] [dict get $row kind] [dict get $row i] [dict get $row j] \
        [expr {[dict get $row slew] * 1e12}] [expr {[dict get $row load] * 1e15}] [dict get $row table] \
        [dict get $row share] \
        [expr {[dict get $row table_delay] * 1e12}] [expr {[dict get $row ngspice_delay] * 1e12}] \
        [expr {[dict get $row table_transition] * 1e12}] [expr {[dict get $row ngspice_transition] * 1e12}]]
}

# Summary lines of a check.
proc ::nisense::unseen::summary {result} {
    set lines {}
    set rows [dict get $result rows]
    set settings [dict get $result settings]
    dict for {cell row} [worst_by_cell $rows] {
        lappend lines "worst of $cell: [row_words $row]"
    }
    foreach {name key} {"grid decks" grid_figures "unseen decks" figures} {
        set figures [dict get $result $key]
        lappend lines [::nisense::steps::figures_line $name $figures]
    }
    set misses 0
    foreach row $rows {
        if {[dict get $row share] > 1} {
            incr misses
        }
    }
    lappend lines "[llength $rows] points compared within [dict get $settings bound_pct]% or [dict get $settings bound_ps] ps, $misses outside the bound, [llength [dict get $result problems]] problems, [llength [dict get $result absent]] arcs left out as listed"
    foreach key [dict get $result absent] {
        lappend lines "left out as listed in signoff/pending: brief:arc:$key"
    }
    foreach problem [dict get $result problems] {
        lappend lines "problem: [string map {\n " | "} $problem]"
    }
    lappend lines [expr {[passed $result] ? "UNSEEN PASS" : "UNSEEN FAIL"}]
    return $lines
}

proc ::nisense::unseen::report {result corner_name command} {
    set settings [dict get $result settings]
    set commit [::nisense::util::commit_words]
    set lines [list "# Unseen points ($corner_name, [dict get $result which] set)" "" \
        "Written by `$command` at $commit, from the library [file tail [dict get $result library]]." \
        "Each table is looked up bilinearly in the grid cells judged, at the [points_words] (a side that two judged cells share runs once, under the first), and set against ngspice there; a point passes when its delay and its transition both lie within [dict get $settings bound_pct]% or [dict get $settings bound_ps] ps of ngspice's, whichever is larger." \
        "Times are in ps and loads in fF, and share is the larger ratio of error to allowed error." "" \
        "| cell | output | grid |" "|---|---|---|"]
    dict for {cell outputs} [dict get $result grids] {
        dict for {output size} $outputs {
            lappend lines "| $cell | $output | [lindex $size 0] slews by [lindex $size 1] loads |"
        }
    }
    lappend lines "" "| cell | arc | edge | point | cell | slew | load | delay | ngspice | error | allowed | transition | ngspice | error | allowed | share |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row [dict get $result rows] {
        set cells [list [dict get $row cell] [dict get $row arc] [dict get $row edge] [dict get $row kind] \
            "[dict get $row i],[dict get $row j]" [format %.2f [expr {[dict get $row slew] * 1e12}]] \
            [format %.4f [expr {[dict get $row load] * 1e15}]]]
        foreach what {delay transition} {
            foreach field [list table_$what ngspice_$what ${what}_error ${what}_allowed] {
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
