# Grid refinement (make refine).

namespace eval ::nisense::refine {
    namespace import ::nisense::util::*
}

# One round's new GRID of an output from its MISSED cells, each {i j slew
# load share}: slew and load are the worst shares of the points on the cell's
# sides along each axis, share the worst of all its points. Returns {grid ..
# added {axis value ...} stuck {{i j} ...}}, stuck being the missed cells
# that no axis could take a point for.
proc ::nisense::refine::step {grid missed most} {
    set count [dict create index_1 [llength [dict get $grid index_1]] \
        index_2 [llength [dict get $grid index_2]]]
    set splits [dict create index_1 {} index_2 {}]
    set stuck {}
    # the worst cells choose first
    set order [lsort -real -decreasing -index 4 $missed]
    foreach cell $order {
        lassign $cell i j slew_share load_share share
        foreach value [list $i $j $slew_share $load_share $share] {
            if {![string is double -strict $value]} {
                return -code error "garbled missed cell: $cell"
            }
        }
        set interval [dict create index_1 $i index_2 $j]
        if {$slew_share >= $load_share} {
            set wanted [list index_1 index_2]
            set also [expr {$load_share > 1}]
        } else {
            set wanted [list index_2 index_1]
            set also [expr {$slew_share > 1}]
        }
        set taken 0
        foreach axis $wanted {
            if {$taken && !$also} {
                break
            }
            set k [dict get $interval $axis]
            if {$k in [dict get $splits $axis]} {
                set taken 1
                continue
            }
            if {[dict get $count $axis] + [llength [dict get $splits $axis]] < $most} {
                dict lappend splits $axis $k
                set taken 1
            }
        }
        if {!$taken} {
            lappend stuck [list $i $j]
        }
    }
    set added {}
    foreach axis {index_1 index_2} {
        set points [dict get $grid $axis]
        foreach k [lsort -integer -decreasing [dict get $splits $axis]] {
            lappend added $axis [::nisense::grids::midpoint $points $k]
            set points [::nisense::grids::split_interval $points $k]
        }
        dict set grid $axis $points
    }
    return [dict create grid $grid added $added stuck $stuck]
}

# Every point of every cell of the outputs in ACTIVE (cell -> output -> 1).
proc ::nisense::refine::cells_points {active cell output grid} {
    if {![dict exists $active $cell $output]} {
        return {}
    }
    return [::nisense::unseen::cells_points ::nisense::unseen::all_cells $cell $output $grid]
}

# The worst shares of one output's ROWS in each grid cell, as {i j} ->
# {share slew load}: share over all the cell's points, slew over the points
# of its two sides along the slew axis (slew_low*, slew_high*) and load over
# those along the load axis, a point that two cells share counting in both.
proc ::nisense::refine::cell_shares {rows} {
    set shares {}
    foreach row $rows {
        set share [dict get $row share]
        if {![string is double -strict $share]} {
            return -code error "a row of [dict get $row cell] has the share $share"
        }
        foreach label [concat [list [list [dict get $row kind] [dict get $row i] [dict get $row j]]] \
                [dict get $row also]] {
            lassign $label kind i j
            set place [list $i $j]
            if {[dict exists $shares $place]} {
                lassign [dict get $shares $place] worst slew load
            } else {
                lassign {-1.0 0.0 0.0} worst slew load
            }
            set worst [expr {max($worst, $share)}]
            switch -glob -- $kind {
                slew_low* - slew_high* { set slew [expr {max($slew, $share)}] }
                load_low* - load_high* { set load [expr {max($load, $share)}] }
            }
            dict set shares $place [list $worst $slew $load]
        }
    }
    return $shares
}

# ROWS of each cell and output, as {cell output} -> rows.
proc ::nisense::refine::rows_by_output {rows decks} {
    set by {}
    foreach row $rows {
        dict lappend by [list [dict get $row cell] [output_of $decks [dict get $row cell] [dict get $row arc]]] $row
    }
    return $by
}

proc ::nisense::refine::output_of {decks cell label} {
    foreach arc [concat [dict get $decks prepared $cell arcs] [dict get $decks prepared $cell three_state]] {
        if {[::nisense::arcs::label $arc] eq $label} {
            return [dict get $arc output]
        }
    }
    return -code error "$cell has no arc $label"
}

# Write the Liberty of DECKS' cells from RESULTS into their scope, with no
# arc left out, and return the library's path.
proc ::nisense::refine::write_library {decks results corner_name} {
    set header [dict get $decks header]
    set where [dict get $decks where]
    file delete -force [dict get $where cells]
    file mkdir [dict get $where cells]
    set failed {}
    dict for {cell data} [dict get $decks prepared] {
        set written [::nisense::characterise::write_cell $data $results $header \
            [dict get $decks method] $corner_name $where {}]
        dict for {key reason} [dict get $written failed] {
            lappend failed "$key: $reason"
        }
        if {[dict get $written cell_failed] ne ""} {
            lappend failed "$cell: [dict get $written cell_failed]"
        }
    }
    if {[llength $failed]} {
        return -code error "characterisation failed:\n[join $failed \n]"
    }
    set path [file join [dict get $where lib] [::nisense::liberty::library_name $header].lib]
    ::nisense::liberty::merge $header [dict get $where lib] $path "written by nisense refine, not a product"
    return $path
}

# {cell points seconds load} of every job in RESULTS that ran (not from the
# cache), the cell being the first part of the job's id and load the model
# load that the deck printed before its first transient, or "" without one.
proc ::nisense::refine::costs {jobs results} {
    set costs {}
    dict for {id result} $results {
        if {![dict get $result cached] && [dict get $result ok]} {
            lappend costs [list [lindex [split $id /] 0] [dict get $jobs $id points] \
                [dict get $result seconds] [model_load [dict get $result log]]]
        }
    }
    return $costs
}

# ngspice's elapsed seconds at the deck's rusage line, before its first
# transient, or "" when the log has none.
proc ::nisense::refine::model_load {log} {
    if {![regexp -line {^Total elapsed time \(seconds\) = (\S+)} $log -> seconds]} {
        return ""
    }
    if {![string is double -strict $seconds] || $seconds < 0} {
        return -code error "the model load \"$seconds\" is not a time"
    }
    return $seconds
}

# The fit of each cell whose runs in COSTS have at least two sizes and a
# measured model load, as cell -> {deck_seconds a point_seconds b runs n
# model_load_seconds l}. A point of a larger cell costs more, so each cell
# has its own line.
proc ::nisense::refine::cell_costs {costs} {
    set by {}
    set loads {}
    foreach cost $costs {
        lassign $cost cell points seconds load
        dict lappend by $cell [list $points $seconds]
        if {$load ne ""} {
            dict lappend loads $cell $load
        }
    }
    set fits {}
    dict for {cell pairs} $by {
        if {![dict exists $loads $cell]} {
            continue
        }
        set floor [median [dict get $loads $cell]]
        if {![catch {fit $pairs $floor} line]} {
            lassign $line a b
            dict set fits $cell [dict create deck_seconds [format %.2f $a] \
                point_seconds [format %.4f $b] runs [llength $pairs] \
                model_load_seconds [format %.2f $floor]]
        }
    }
    return $fits
}

proc ::nisense::refine::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {!$n} {
        return -code error "no values to take the median of"
    }
    if {$n % 2} {
        return [lindex $sorted [expr {$n / 2}]]
    }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# The least-squares line seconds = a + b points through COSTS, as {a b}.
# A deck never costs less than loading its models, so where the free line
# would start below FLOOR, a is held at FLOOR and b alone is fitted.
proc ::nisense::refine::fit {costs {floor ""}} {
    set n [llength $costs]
    if {$n < 2} {
        return -code error "[llength $costs] runs are too few to fit a cost a point"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach pair $costs {
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set d [expr {$n * $sxx - $sx * $sx}]
    if {$d <= 0} {
        return -code error "the runs all have one size, so no cost a point can be fitted"
    }
    set b [expr {($n * $sxy - $sx * $sy) / $d}]
    set a [expr {($sy - $b * $sx) / $n}]
    if {$floor ne "" && $a < $floor} {
        set a [expr {double($floor)}]
        set b [expr {($sxy - $a * $sx) / $sxx}]
    }
    return [list $a $b]
}

# Seconds that CI's characterisation and unseen check take for CELLS on
# GRIDS (cell -> output -> grid) with ARCS (cell -> {output ...}, one a
# combinational arc) and OTHER decks (cell -> {output points ...}), at
# deck_seconds + point_seconds x points a deck as COSTS gives them for each
# cell, on WORKERS.
proc ::nisense::refine::estimate {cells grids arcs costs workers {other {}}} {
    set seconds 0.0
    set decks 0
    set points 0
    foreach cell $cells {
        if {![dict exists $costs $cell]} {
            return -code error "no cost a point of $cell has been measured"
        }
        set a [dict get $costs $cell deck_seconds]
        set b [dict get $costs $cell point_seconds]
        foreach output [dict get $arcs $cell] {
            set grid [dict get $grids $cell $output]
            set n [llength [dict get $grid index_1]]
            set m [llength [dict get $grid index_2]]
            set grid_points [expr {2 * $n * $m}]
            set places [::nisense::unseen::place_count ::nisense::unseen::ci_cells $n $m]
            set seconds [expr {$seconds + $a + $b * $grid_points + 2 * ($a + $b * $places)}]
            incr decks 3
            incr points [expr {$grid_points + 2 * $places}]
        }
        if {[dict exists $other $cell]} {
            foreach {output count} [dict get $other $cell] {
                set seconds [expr {$seconds + $a + $b * $count}]
                incr decks
                incr points $count
            }
        }
    }
    return [dict create seconds [expr {$seconds / $workers}] decks $decks points $points]
}

# The points POINTS_OF gives, run and judged against TABLES: {rows costs}.
# Any problem stops the refinement, named by WHAT.
proc ::nisense::refine::check_points {decks results tables points_of corner_name settings workers what} {
    # make refine writes every arc, so none may be absent
    set plan [::nisense::unseen::plan $decks $results $tables $points_of $corner_name {}]
    set judged [::nisense::unseen::judge_plan $plan [dict get $decks header] [dict get $decks method] \
        $settings $workers]
    if {[llength [dict get $judged problems]]} {
        return -code error "$what: [join [dict get $judged problems] \n]"
    }
    return [dict create rows [dict get $judged rows] \
        costs [costs [dict get $plan jobs] [dict get $judged results]]]
}

# The whole refinement of CELLS at CORNER_NAME on WORKERS. Returns {grids
# {cell output grid} worst {cell output row} stuck {cell output {rows}}
# rounds {...} costs {...}}.
proc ::nisense::refine::run {cells corner_name workers} {
    set settings [::nisense::unseen::settings]
    set most $::nisense::grids::most_points
    set corner [::nisense::config::corner $corner_name]
    set grids {}
    set active {}
    foreach cell $cells {
        set table [dict get [::nisense::models::tables [list $cell]] $cell]
        set functions [::nisense::logic::functions $table]
        foreach output [dict get $table outputs] {
            dict set grids $cell $output [::nisense::characterise::kit_grid $corner $cell $output $functions]
            dict set active $cell $output 1
        }
    }
    set worst {}
    set misses {}
    set rounds {}
    set costs {}
    set round 0
    while {[dict size $active]} {
        incr round
        set decks [::nisense::characterise::decks $cells $corner_name refine $grids]
        set grid_run [::nisense::steps::timed_pool [dict get $decks jobs] $workers]
        lappend costs {*}[costs [dict get $decks jobs] [dict get $grid_run results]]
        set library [write_library $decks [dict get $grid_run results] $corner_name]
        set tables [::nisense::unseen::library_tables $library $cells]

        set checked [check_points $decks [dict get $grid_run results] $tables \
            [list ::nisense::refine::cells_points $active] $corner_name $settings $workers "round $round"]
        lappend costs {*}[dict get $checked costs]
        set by_output [rows_by_output [dict get $checked rows] $decks]
        set changed {}
        set line [list round $round]
        dict for {cell outputs} $active {
            dict for {output yes} $outputs {
                if {![dict exists $by_output [list $cell $output]]} {
                    return -code error "round $round: no table of $cell/$output was checked"
                }
                set rows [dict get $by_output [list $cell $output]]
                dict set worst $cell $output [::nisense::unseen::worst $rows]
                set list {}
                foreach row $rows {
                    if {[dict get $row share] > 1} {
                        lappend list $row
                    }
                }
                dict set misses $cell $output $list
                set missed {}
                dict for {place shares} [cell_shares $rows] {
                    lassign $shares share slew load
                    if {$share > 1} {
                        lappend missed [concat $place $slew $load $share]
                    }
                }
                if {![llength $missed]} {
                    continue
                }
                set stepped [step [dict get $grids $cell $output] $missed $most]
                if {[llength [dict get $stepped added]]} {
                    dict set grids $cell $output [dict get $stepped grid]
                    dict set changed $cell $output 1
                }
                lappend line $cell/$output [dict create missed $missed added [dict get $stepped added] \
                    stuck [dict get $stepped stuck]]
            }
        }
        lappend rounds $line
        set active $changed
    }
    set arcs {}
    set other {}
    dict for {cell data} [dict get $decks prepared] {
        dict set arcs $cell {}
        dict set other $cell [other_decks $data]
        foreach arc [dict get $data arcs] {
            dict lappend arcs $cell [dict get $arc output]
        }
    }
    return [dict create grids $grids worst $worst misses $misses rounds $rounds costs $costs \
        arcs $arcs other $other corner $corner_name]
}

# The decks of a cell that CI runs besides its combinational grid and unseen
# decks, as {output points ...}: the enable decks over the grid for one
# edge and their unseen decks at the points of the CI set, the disable decks
# over the slews, each three-state output's charge deck and each output's
# max_capacitance deck.
proc ::nisense::refine::other_decks {data} {
    set found {}
    foreach arc [dict get $data three_state] {
        set grid [dict get $data grids [dict get $arc output]]
        set n [llength [dict get $grid index_1]]
        set m [llength [dict get $grid index_2]]
        if {[dict get $arc timing_type] eq "three_state_enable"} {
            lappend found [dict get $arc output] [expr {$n * $m}] [dict get $arc output] \
                [::nisense::unseen::place_count ::nisense::unseen::ci_cells $n $m]
        } else {
            lappend found [dict get $arc output] $n
        }
    }
    dict for {output states} [dict get $data floating] {
        lappend found $output [expr {2 * [llength $states]}]
    }
    foreach output [dict get $data table outputs] {
        lappend found $output [::nisense::maxcap::points]
    }
    return $found
}

# What each round of RESULT did, a row a missed output (or one row with an
# empty output for a round with no miss): {round N output cell/output
# missed {"i,j: worst point, slew sides, load sides" ...} added {"axis point" ...}}.
proc ::nisense::refine::round_rows {result} {
    set rows {}
    foreach round [dict get $result rounds] {
        set rest [lassign $round word number]
        if {![llength $rest]} {
            lappend rows [dict create round $number output "" missed {} added {}]
            continue
        }
        foreach {output what} $rest {
            set cells {}
            foreach cell [dict get $what missed] {
                lassign $cell i j slew load share
                lappend cells [format "%d,%d: %.2f, %.2f, %.2f" $i $j $share $slew $load]
            }
            set added {}
            foreach {axis point} [dict get $what added] {
                lappend added "$axis $point"
            }
            if {[llength [dict get $what stuck]]} {
                lappend added "no room on either axis for [join [dict get $what stuck] {, }]"
            }
            lappend rows [dict create round $number output $output missed $cells added $added]
        }
    }
    return $rows
}

# Each output's grid size and worst point in RESULT, as {output size worst}.
proc ::nisense::refine::output_rows {result} {
    set rows {}
    dict for {cell outputs} [dict get $result grids] {
        dict for {output grid} $outputs {
            lappend rows [list $cell/$output \
                "[llength [dict get $grid index_1]] slews by [llength [dict get $grid index_2]] loads" \
                [::nisense::unseen::row_words [dict get $result worst $cell $output]]]
        }
    }
    return $rows
}

# Lines that tell what each round did.
proc ::nisense::refine::lines {result} {
    set lines {}
    foreach row [round_rows $result] {
        if {[dict get $row output] eq ""} {
            lappend lines "round [dict get $row round]: no point missed"
            continue
        }
        lappend lines "round [dict get $row round]: [dict get $row output] missed at [join [dict get $row missed] {; }] (worst point, slew sides, load sides); added [expr {[llength [dict get $row added]] ? [join [dict get $row added] {, }] : {nothing}}]"
    }
    foreach row [output_rows $result] {
        lassign $row output size worst
        lappend lines "$output: $size, worst $worst"
    }
    return $lines
}

# The groups that still miss, as pending rows: brief:arc:KEY reason.
proc ::nisense::refine::pending_rows {result} {
    set rows {}
    set by {}
    dict for {cell outputs} [dict get $result misses] {
        dict for {output list} $outputs {
            foreach row $list {
                dict lappend by [list $cell [dict get $row arc]] $row
            }
        }
    }
    dict for {key list} $by {
        lassign $key cell label
        set row [::nisense::unseen::worst $list]
        lappend rows "brief:arc:$cell/$label/[dict get $result corner] left out: its tables still miss between grid points at $::nisense::grids::most_points points an axis; worst [::nisense::unseen::row_words $row]"
    }
    return $rows
}

# The commit that a refinement names: its code and settings, not the grid
# file it rewrites.
proc ::nisense::refine::commit {} {
    return [::nisense::util::commit_words {src decks config/method.tcl config/unseen.tcl}]
}

# CI's time for the CI sample CELLS on the grids and arcs of RESULT at
# COST (cell -> fit), with the rest of CI as SETTINGS give it, as {seconds
# total over 0|1 line}: over when the total passes the limit.
proc ::nisense::refine::ci_estimate {cells result cost settings} {
    set other {}
    if {[dict exists $result other]} {
        set other [dict get $result other]
    }
    set estimate [estimate $cells [dict get $result grids] [dict get $result arcs] \
        $cost [dict get $settings ci_workers] $other]
    set rest [dict get $settings ci_rest_seconds]
    set total [expr {[dict get $estimate seconds] + $rest}]
    set rates {}
    foreach cell $cells {
        lappend rates [format "%s %.2f s a deck and %.4f s a point" $cell \
            [dict get $cost $cell deck_seconds] [dict get $cost $cell point_seconds]]
    }
    set line [format "CI estimate: %.0f min (%.0f s), of which the CI sample's grid and unseen decks take %.0f s (%d decks, %d points on %d workers, at %s) and the rest of CI %.0f s" \
        [expr {$total / 60.0}] $total [dict get $estimate seconds] [dict get $estimate decks] \
        [dict get $estimate points] [dict get $settings ci_workers] [join $rates {; }] $rest]
    return [dict create seconds [dict get $estimate seconds] total $total line $line \
        over [expr {$total > 60 * [dict get $settings ci_limit_minutes]}]]
}

# Write the grid file for RESULT, made by COMMAND in SECONDS, and return
# the lines that report it: the file, the CI estimate and the groups that
# still miss. Grids whose CI estimate passes the limit are not written.
proc ::nisense::refine::write {result corner_name command seconds {settings {}}} {
    if {$settings eq ""} {
        set settings [::nisense::unseen::settings]
    }
    set commit [commit]
    set path [::nisense::grids::path]
    set corners {}
    if {[file exists $path]} {
        dict for {name entry} [::nisense::grids::whole $corner_name] {
            if {$name ne $corner_name} {
                dict set corners $name $entry
            }
        }
    }
    set lines {}
    # each cell's cost from this run, or else from the run the file names
    set cost {}
    if {[file exists $path] && ![catch {dict get [::nisense::grids::corner $corner_name] cost} old]} {
        dict for {cell entry} $old {
            if {[dict exists $entry point_seconds]} {
                dict set cost $cell $entry
            }
        }
    }
    dict for {cell entry} [cell_costs [dict get $result costs]] {
        dict set cost $cell [dict merge $entry [dict create run "$command at $commit"]]
    }

    # CI's time first, so that grids CI cannot afford are never written
    set ci [ci_estimate [::nisense::config::cells ci] $result $cost $settings]
    if {[dict get $ci over]} {
        return -code error "[dict get $ci line]: CI would take more than [dict get $settings ci_limit_minutes] min, so [file tail $path] was not written; shrink the CI sample first, with the reason in the README"
    }
    set corner [::nisense::config::corner $corner_name]
    set cells {}
    dict for {cell outputs} [dict get $result grids] {
        set functions [::nisense::logic::functions [dict get [::nisense::models::tables [list $cell]] $cell]]
        dict for {output grid} $outputs {
            set kit [::nisense::characterise::kit_grid $corner $cell $output $functions]
            set added {}
            foreach axis {index_1 index_2} {
                foreach point [dict get $grid $axis] {
                    if {![::nisense::grids::contains [dict get $kit $axis] $point]} {
                        lappend added $axis $point
                    }
                }
            }
            set worst [dict get $result worst $cell $output]
            dict set cells $cell $output [dict create \
                index_1 [dict get $grid index_1] index_2 [dict get $grid index_2] \
                added $added \
                unseen [list share [format %.3f [dict get $worst share]] arc [dict get $worst arc] \
                    edge [dict get $worst edge] cell [dict get $worst i],[dict get $worst j]]]
        }
    }
    dict set corners $corner_name [dict create cost $cost cells $cells]
    set header [list \
        "Grids of every cell output, index_1 (input slew, ns) and index_2 (load, pF)." \
        "Generated by `$command` (make refine) at $commit, in [expr {$seconds / 60}] min;" \
        "do not edit by hand: make refine writes it again, and make and CI only read it." \
        "Each grid started from the kit's index points. Where one of the [::nisense::unseen::points_words]" \
        "missed [dict get $settings bound_pct]% or [dict get $settings bound_ps] ps, the axis whose sides' points" \
        "missed by more gained the cell's arithmetic midpoint (added), up to $::nisense::grids::most_points points an" \
        "axis; unseen is the worst share of the allowed error over every point of every cell of" \
        "the output's arcs in the last check." \
        "cost is each cell's fit of seconds a deck = deck_seconds + point_seconds x points" \
        "over its decks that ran (not from the cache) in the run it names, which make" \
        "refine uses for CI's time estimate. deck_seconds is held no lower than" \
        "model_load_seconds, the median time ngspice took before the first transient" \
        "of the cell's arc decks in that run."]
    write_file $path [::nisense::grids::text $header $corners]
    lappend lines "wrote [file tail [file dirname $path]]/[file tail $path]"

    lappend lines [dict get $ci line]
    foreach row [pending_rows $result] {
        lappend lines "still missing, for signoff/pending: $row"
    }
    return $lines
}

# The text of reports/refine_CORNER.md for RESULT, made by COMMAND in
# SECONDS, with the LINES that write returned.
proc ::nisense::refine::report {result command seconds lines} {
    set commit [commit]
    set settings [::nisense::unseen::settings]
    set text [list "# Grid refinement ([dict get $result corner])" "" \
        "Written by `$command` (make refine) at $commit, in [expr {$seconds / 60}] min, with config/grids.tcl." \
        "Each round characterised every cell on its grid of the round and looked up the tables of every output that changed in the round before (every output in round 1) at the [::nisense::unseen::points_words]." \
        "A point misses when its delay or transition lies outside [dict get $settings bound_pct]% or [dict get $settings bound_ps] ps of ngspice's, whichever is larger, and share is the larger ratio of error to allowed error." \
        "The points on the sides of a cell with a missed point choose the axis: the axis whose sides miss more gains the cell's arithmetic midpoint (slews in ns, loads in pF), and the other axis as well when its sides miss." "" \
        "| round | output | cells missed (grid cell: worst point, slew sides, load sides) | points added |" \
        "|---|---|---|---|"]
    foreach row [round_rows $result] {
        if {[dict get $row output] eq ""} {
            lappend text "| [dict get $row round] | every output checked | none | none |"
            continue
        }
        lappend text "| [dict get $row round] | [dict get $row output] | [join [dict get $row missed] {; }] | [expr {[llength [dict get $row added]] ? [join [dict get $row added] {, }] : {none}}] |"
    }
    lappend text "" "| output | grid | worst point of the last check |" "|---|---|---|"
    foreach row [output_rows $result] {
        lappend text "| [join $row { | }] |"
    }
    lappend text ""
    foreach line $lines {
        lappend text "- $line"
    }
    return [join $text \n]\n
}
