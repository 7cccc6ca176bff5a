source [file join [file dirname [info script]] setup.tcl]

# unseen-point check and grid refinement

set settings [nisense::unseen::settings]
set unseen_cases [file join $::cases unseen]

# ps as seconds
proc ps {value} {
    return [expr {$value * 1e-12}]
}

# the pass flag and the share to three places of a TABLE value against
# NGSPICE (ps)
proc judged {table ngspice} {
    set compared [nisense::unseen::compare [ps $table] [ps $ngspice] $::settings]
    return [list [dict get $compared pass] [format %.3f [dict get $compared share]]]
}

# Run OpenSTA on SCRIPT in FOLDER and return what it printed. A missing
# OpenSTA fails the test.
proc sta_run {folder script} {
    set path [file join $folder run.tcl]
    nisense::util::write_file $path $script
    return [exec sh -c {cd "$1" && sta -no_init -no_splash -exit run.tcl} sh $folder 2>@1]
}

# a table whose four corners differ in every cell of its grid
set index_1 {0.01 0.1 1.5}
set index_2 {0.0005 0.004 0.03}
set values {{0.011 0.052 0.330} {0.043 0.091 0.380} {0.270 0.340 0.720}}

proc looked {x y} {
    format %.6f [nisense::lookup::bilinear $::index_1 $::index_2 $::values $x $y]
}

# lookup

test unseen-lookup-1 {on its index points the table gives its own values, the last ones too} {
    list [looked 0.01 0.0005] [looked 0.1 0.004] [looked 1.5 0.03] [looked 1.5 0.0005] [looked 0.01 0.03]
} {0.011000 0.091000 0.720000 0.270000 0.330000}

test unseen-lookup-2 {off the grid in both axes in the first intervals, against a hand calculation} {
    # dx = 0.03/0.09 = 1/3, dy = 0.0007/0.0035 = 0.2:
    # (2/3)(0.8)0.011 + (1/3)(0.8)0.043 + (2/3)(0.2)0.052 + (1/3)(0.2)0.091
    looked 0.04 0.0012
} 0.030333

test unseen-lookup-3 {off the grid in the last interval of both axes, against a hand calculation} {
    # dx = 1.1/1.4, dy = 0.006/0.026:
    # (1-dx)(1-dy)0.091 + dx(1-dy)0.340 + (1-dx)dy 0.380 + dx dy 0.720
    looked 1.2 0.01
} 0.369835

test unseen-lookup-4 {the last slew interval with the first load interval, and the reverse} {
    # dx = 1.1/1.4, dy = 0.2: rows 0.043 0.091 and 0.270 0.340
    # dx = 1/3, dy = 0.008/0.026: rows 0.052 0.330 and 0.091 0.380
    list [looked 1.2 0.0012] [looked 0.04 0.012]
} {0.234414 0.151667}

test unseen-lookup-5 {OpenSTA's own lookup of the same table gives the same value} {
    set folder [scratch unseen-lookup]
    file copy [file join $unseen_cases lookup_small.lib] [file join $unseen_cases lookup_one.v] $folder
    set text [sta_run $folder {read_liberty lookup_small.lib
read_verilog lookup_one.v
link_design one
set_input_transition 1.2 [get_ports a]
set_load 0.01 [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits 6
}]
    # the rising output's block: cell_rise, then rise_transition
    set at [string first "A v -> Y ^" $text]
    set found [regexp -all -inline {Table value = ([0-9.]+)} [string range $text $at end]]
    if {$at < 0 || [llength $found] < 4} {
        error "OpenSTA printed no lookup of the rising output:\n$text"
    }
    set theirs [lindex $found 1]
    list [format %.6f $theirs] [looked 1.2 0.01] [expr {abs($theirs - [looked 1.2 0.01]) < 2e-6}]
} {0.369835 0.369835 1}

test unseen-lookup-6 {a point outside the table fails, on either axis and either side} {
    set messages {}
    foreach {x y} {1.6 0.01 0.005 0.01 0.2 0.04 0.2 0.0004} {
        catch {looked $x $y} message
        lappend messages [string match "*lies outside the table*" $message]
    }
    set messages
} {1 1 1 1}

test unseen-lookup-7 {a garbled table fails: a short row, a word among the values, a one-point axis, too few rows} {
    set messages {}
    foreach {first second table} [list \
            $index_1 $index_2 {{0.011 0.052} {0.043 0.091 0.380} {0.270 0.340 0.720}} \
            $index_1 $index_2 {{0.011 0.052 0.330} {0.043 fast 0.380} {0.270 0.340 0.720}} \
            {0.1} $index_2 {{0.011 0.052 0.330}} \
            $index_1 $index_2 {{0.011 0.052 0.330} {0.043 0.091 0.380}}] {
        lappend messages [catch {nisense::lookup::bilinear $first $second $table 0.1 0.004}]
    }
    set messages
} {1 1 1 1}

# the bound: 5% or 2 ps, whichever is larger, which cross at 40 ps

test unseen-bound-1 {just past 5% fails above 40 ps, on each side of the ngspice value} {
    list [judged 105.01 100] [judged 94.99 100] [judged 63.01 60] [judged 56.99 60]
} {{0 1.002} {0 1.002} {0 1.003} {0 1.003}}

test unseen-bound-2 {just past 2 ps fails below 40 ps, on each side of the ngspice value} {
    list [judged 22.01 20] [judged 17.99 20] [judged 32.01 30] [judged 27.99 30]
} {{0 1.005} {0 1.005} {0 1.005} {0 1.005}}

test unseen-bound-3 {just inside passes, on both sides of the crossover} {
    list [judged 104.99 100] [judged 62.99 60] [judged 31.99 30] [judged 18.01 20]
} {{1 0.998} {1 0.997} {1 0.995} {1 0.995}}

test unseen-bound-4 {at the crossover the share and the floor allow the same 2 ps} {
    list [judged 41.99 40] [judged 42.01 40]
} {{1 0.995} {0 1.005}}

test unseen-bound-5 {a value that is not a number fails} -body {
    nisense::unseen::compare fast [ps 10] $settings
} -returnCodes error -match glob -result {not a number*}

test unseen-worst-1 {the worst of unequal shares, in both orders} {
    set a [dict create name a share 0.4]
    set b [dict create name b share 1.3]
    list [dict get [nisense::unseen::worst [list $a $b]] name] [dict get [nisense::unseen::worst [list $b $a]] name]
} {b b}

test unseen-worst-2 {the worst of each cell, with unequal shares in both orders} {
    set rows [list [dict create cell x share 0.2] [dict create cell y share 0.9] \
        [dict create cell x share 0.7] [dict create cell y share 0.1]]
    set by [nisense::unseen::worst_by_cell $rows]
    set reversed [nisense::unseen::worst_by_cell [lreverse $rows]]
    list [dict get $by x share] [dict get $by y share] [dict get $reversed x share] [dict get $reversed y share]
} {0.7 0.9 0.7 0.9}

test unseen-worst-3 {no rows fail the check, and so does a problem} {
    set row [dict create cell x share 0.5]
    list [nisense::unseen::passed [dict create rows {} problems {}]] \
        [nisense::unseen::passed [dict create rows [list $row] problems {{x: a problem}}]] \
        [nisense::unseen::passed [dict create rows [list $row] problems {}]] \
        [nisense::unseen::passed [dict create rows [list $row [dict create cell x share 1.001]] problems {}]]
} {0 0 1 0}

# cells of the grid

test unseen-cells-1 {the CI set of the kit's 7 by 7 grid: six diagonal cells and two corners} {
    nisense::unseen::ci_cells 6 6
} {{0 0} {0 5} {1 1} {2 2} {3 3} {4 4} {5 0} {5 5}}

test unseen-cells-2 {the CI set of a 9 by 8 grid follows round(i (m - 1) / (n - 1))} {
    nisense::unseen::ci_cells 8 7
} {{0 0} {0 6} {1 1} {2 2} {3 3} {4 3} {5 4} {6 5} {7 0} {7 6}}

test unseen-cells-3 {the CI set of a grid with more load intervals than slew intervals} {
    nisense::unseen::ci_cells 3 6
} {{0 0} {0 5} {1 3} {2 0} {2 5}}

test unseen-cells-4 {one cell is its own CI set, and every cell is the full set} {
    list [nisense::unseen::ci_cells 1 1] [nisense::unseen::all_cells 2 3]
} {{{0 0}} {{0 0} {0 1} {0 2} {1 0} {1 1} {1 2}}}

test unseen-cells-5 {a grid with no intervals or a garbled count fails} {
    list [catch {nisense::unseen::ci_cells 0 6}] [catch {nisense::unseen::all_cells 6 x}]
} {1 1}

# points and guesses

set grid [dict create index_1 $index_1 index_2 $index_2]

test unseen-point-1 {a centre lies at both arithmetic midpoints and guesses from the heavier-load, slower-slew corner} {
    set point [nisense::unseen::point $grid 1 0 centre]
    list [format %.6g [dict get $point slew]] [format %.6g [dict get $point load]] [dict get $point gi] [dict get $point gj]
} {0.8 0.00225 2 1}

test unseen-point-2 {the side midpoints lie on the grid lines and guess from their own side's heavier corner} {
    set found {}
    foreach kind {slew_low slew_high load_low load_high} {
        set point [nisense::unseen::point $grid 0 1 $kind]
        lappend found [list [format %.6g [dict get $point slew]] [format %.6g [dict get $point load]] [dict get $point gi] [dict get $point gj]]
    }
    set found
} {{0.055 0.004 1 1} {0.055 0.03 1 2} {0.01 0.017 0 2} {0.1 0.017 1 2}}

test unseen-point-3 {a cell outside the grid and an unknown kind fail} {
    list [catch {nisense::unseen::point $grid 2 0 centre}] [catch {nisense::unseen::point $grid 0 -1 centre}] \
        [catch {nisense::unseen::point $grid 0 0 corner}]
} {1 1 1}

# grid point lines as the grid deck prints them, times from the input's crossing
proc grid_points {} {
    set points {}
    foreach i {0 1 2} {
        foreach j {0 1 2} {
            dict set points [list $i $j] [dict create out [expr {1e-11 * (1 + $i + 10 * $j)}] \
                lo [expr {2e-12 * (1 + $j)}] hi [expr {2e-12 * (1 + $j) + 3e-12 * (1 + $i + 5 * $j)}]]
        }
    }
    return $points
}

test unseen-guess-1 {two centres of one slew row far apart in load each guess from their own cell} {
    # design review finding 13: the far centre must not take the near one's
    # stop time
    set near [nisense::unseen::guess [nisense::unseen::point $grid 0 0 centre] [grid_points]]
    set far [nisense::unseen::guess [nisense::unseen::point $grid 0 1 centre] [grid_points]]
    list [format %.3g [dict get $near delay]] [format %.3g [dict get $near transition]] \
        [format %.3g [dict get $far delay]] [format %.3g [dict get $far transition]]
} {1.2e-10 2.1e-11 2.2e-10 3.6e-11}

test unseen-guess-2 {a guessing grid point that is missing or failed fails} {
    set points [grid_points]
    dict unset points {1 1}
    set failed [grid_points]
    dict set failed {1 1} lo fail
    list [catch {nisense::unseen::guess [nisense::unseen::point $grid 0 0 centre] $points} one] $one \
        [catch {nisense::unseen::guess [nisense::unseen::point $grid 0 0 centre] $failed} two] $two
} {1 {the grid deck has no point 1,1 to guess from} 1 {grid point 1,1 has no lo to guess from}}

# point lines of an unseen deck

# A point line of an unseen deck at place K.
proc unseen_line {k slew load out lo hi} {
    return "nisense point 0 $k $slew $load in=1e-10 out=$out outlast=$out lo=$lo lolast=$lo hi=$hi hilast=$hi qin=3e-15 final=0 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=1e-14"
}

set header [nisense::header::read [dict get [nisense::config::corner tt] liberty]]

test unseen-log-1 {a log that omits a centre's line fails the job and its reading} {
    set points [list [nisense::unseen::point $grid 0 0 centre] [nisense::unseen::point $grid 1 1 centre]]
    set log "[unseen_line 0 5.5e-11 2.25e-15 2e-11 1e-11 4e-11]\nnisense end\n"
    list [nisense::pool::judge 0 $log 2] [catch {nisense::unseen::read_points $log $points $header} message] $message
} {{the deck printed 1 point lines for 1 of 2 points} 1 {no line for point 0 1}}

test unseen-log-2 {a point that ran another slew than its own fails} -body {
    set points [list [nisense::unseen::point $grid 0 0 centre]]
    nisense::unseen::read_points "[unseen_line 0 5.6e-11 2.25e-15 2e-11 1e-11 4e-11]\n" $points $header
} -returnCodes error -match glob -result {point 0 ran slew 5.6e-11 where it should run 5.5e-11*}

test unseen-log-3 {rows compare the table's lookup with ngspice, delay and transition apart} {
    # a falling output (A rises, Y falls); the table in ns, ngspice in s
    set arc [dict create input A output Y timing_type combinational timing_sense negative_unate side {} when ""]
    set levels [nisense::deck::levels $header {VPWR power VGND ground A input Y output} $arc rise]
    set table [dict create index_1 $index_1 index_2 $index_2 rows $values]
    set point [nisense::unseen::point $grid 1 1 centre]
    set entry [dict create cell small arc $arc key small/A-Y/tt edge rise points [list $point] \
        group [dict create delay $table transition $table] levels $levels]
    # the table gives (0.091 + 0.38 + 0.34 + 0.72) / 4 = 0.38275 ns at the
    # centre (0.8 ns, 0.017 pF) for both; ngspice gives 400 ps of delay
    # (17.25 ps off where 20 ps is allowed, 0.8625) and an 80% to 20% span of
    # 450 ps, over the kit's derate of 1 (67.25 ps off where 22.5 ps is
    # allowed, 2.989)
    set log [unseen_line 0 8e-10 1.7e-14 4e-10 9.5e-10 5e-10]
    set row [lindex [nisense::unseen::rows $entry $log $header [nisense::config::method] $settings] 0]
    list [format %.4f [expr {[dict get $row table_delay] * 1e9}]] [format %.3f [dict get $row delay_share]] \
        [format %.3f [dict get $row transition_share]] [dict get $row table] [format %.3f [dict get $row share]]
} {0.3828 0.862 2.989 fall_transition 2.989}

# the grid file

proc with_grids {name body} {
    set saved $::nisense::grids::path
    set ::nisense::grids::path [file join $::unseen_cases $name]
    try {
        return [uplevel 1 $body]
    } finally {
        set ::nisense::grids::path $saved
    }
}

test unseen-grids-1 {a missing grid file fails, naming make refine} -body {
    with_grids no_such_file.tcl { nisense::grids::read tt }
} -returnCodes error -match glob -result {*no_such_file.tcl is missing; make refine writes it}

test unseen-grids-2 {a garbled grid file fails} -body {
    with_grids grid_garbled.tcl { nisense::grids::read tt }
} -returnCodes error -match glob -result {*grid_garbled.tcl: not a dict}

test unseen-grids-3 {an axis that falls, has twelve points, lacks index_2 or holds a word fails} {
    set found {}
    foreach name {grid_falling.tcl grid_twelve.tcl grid_no_index_2.tcl grid_word.tcl} {
        catch {with_grids $name { nisense::grids::read tt }} message
        lappend found [regsub {^.*\.tcl:? } $message ""]
    }
    set found
} {{index_1 of small_cell/Y does not increase at 0.1} {index_2 of small_cell/Y has 12 points, where 2 to 11 are allowed} {the grid of small_cell/Y has no index_2} {index_1 of small_cell/Y holds fast, which is not a positive number}}

test unseen-grids-4 {a corner or an output the file lacks fails} {
    list [catch {with_grids grid_small.tcl { nisense::grids::read ss }}] \
        [catch {with_grids grid_small.tcl { nisense::grids::get tt small_cell Z $::grid }}]
} {1 1}

test unseen-grids-5 {a grid that holds the kit's points and more is read, one that lacks one fails} {
    set kit [dict create index_1 {0.01 0.1 1.5} index_2 {0.0005 0.004 0.03}]
    set more [dict create index_1 {0.01 0.1 1.5} index_2 {0.0005 0.004 0.01 0.03}]
    list [with_grids grid_small.tcl { nisense::grids::get tt small_cell Y $kit }] \
        [catch {with_grids grid_small.tcl { nisense::grids::get tt small_cell Y $more }} message] \
        [string match "*grid_small.tcl: index_2 of small_cell/Y lacks the kit's point 0.01; make refine writes it again" $message]
} {{index_1 {0.01 0.1 0.8 1.5} index_2 {0.0005 0.004 0.03}} 1 1}

test unseen-grids-6 {the committed grid file covers every output of every characterised cell with the kit's points} {
    set corner [nisense::config::corner tt]
    set missing {}
    foreach cell [nisense::config::cells characterised] {
        set table [dict get [nisense::models::tables [list $cell]] $cell]
        foreach output [dict get $table outputs] {
            set kit [nisense::characterise::kit_grid $corner $cell $output \
                [nisense::logic::functions $table]]
            if {[catch {nisense::grids::get tt $cell $output $kit} message]} {
                lappend missing $message
            }
        }
    }
    set missing
} {}

test unseen-grids-7 {the grid file's text reads back as written} {
    set folder [scratch unseen-grids]
    set cells [dict create small_cell [dict create Y [dict create index_1 {0.01 0.2} index_2 {0.001 0.002 0.004}]]]
    set path [file join $folder grids.tcl]
    nisense::util::write_file $path [nisense::grids::text {{a test}} \
        [dict create tt [dict create cost {deck_seconds 1} cells $cells]]]
    set saved $::nisense::grids::path
    set ::nisense::grids::path $path
    set read [nisense::grids::read tt]
    set ::nisense::grids::path $saved
    list [dict keys $read] [dict get $read small_cell Y index_1] [dict get $read small_cell Y index_2]
} {small_cell {0.01 0.2} {0.001 0.002 0.004}}

test unseen-grids-8 {a midpoint is arithmetic, and splitting keeps the axis in order} {
    list [nisense::grids::midpoint {0.2823110000 0.6507430000 1.5} 0] \
        [nisense::grids::split_interval {0.01 0.1 1.5} 1] [catch {nisense::grids::midpoint {0.01 0.1} 1}]
} {0.466527 {0.01 0.1 0.8 1.5} 1}

# refinement

set seven [dict create index_1 {1 2 3 4 5 6 7} index_2 {10 20 30 40 50 60 70}]

test unseen-refine-1 {a centre whose slew sides miss more gains exactly its slew interval's midpoint} {
    set stepped [nisense::refine::step $seven {{5 0 1.8 0.3 1.4}} 11]
    list [dict get $stepped grid] [dict get $stepped added] [dict get $stepped stuck]
} {{index_1 {1 2 3 4 5 6 6.5 7} index_2 {10 20 30 40 50 60 70}} {index_1 6.5} {}}

test unseen-refine-2 {a centre whose load sides miss more gains its load interval's midpoint} {
    dict get [nisense::refine::step $seven {{5 0 0.3 1.8 1.4}} 11] added
} {index_2 15}

test unseen-refine-3 {both axes gain when both sides miss, and a tie goes to the slew axis} {
    list [dict get [nisense::refine::step $seven {{2 3 1.2 1.5 1.6}} 11] added] \
        [dict get [nisense::refine::step $seven {{2 3 0.6 0.6 1.1}} 11] added]
} {{index_1 3.5 index_2 45} {index_1 3.5}}

test unseen-refine-4 {two misses in one interval add its midpoint once} {
    dict get [nisense::refine::step $seven {{5 0 1.8 0.3 1.4} {5 3 1.1 0.2 1.2}} 11] added
} {index_1 6.5}

test unseen-refine-5 {with room for one point the worse centre takes it, in both orders} {
    set ten [dict create index_1 {1 2 3 4 5 6 7 8 9 10} index_2 {10 20 30 40 50 60 70 80 90 100 110}]
    set a {1 0 1.5 0.1 1.2}
    set b {4 0 1.5 0.1 1.9}
    list [dict get [nisense::refine::step $ten [list $a $b] 11] added] \
        [dict get [nisense::refine::step $ten [list $b $a] 11] added] \
        [dict get [nisense::refine::step $ten [list $a $b] 11] stuck]
} {{index_1 5.5} {index_1 5.5} {{1 0}}}

test unseen-refine-6 {a full axis passes the point to the other; both full leave the cell stuck} {
    set full [dict create index_1 {1 2 3 4 5 6 7 8 9 10 11} index_2 {10 20 30 40 50 60 70}]
    set both [dict create index_1 {1 2 3 4 5 6 7 8 9 10 11} index_2 {10 20 30 40 50 60 70 80 90 100 110}]
    set one [nisense::refine::step $full {{9 0 1.8 0.3 1.4}} 11]
    set two [nisense::refine::step $both {{9 0 1.8 0.3 1.4}} 11]
    list [dict get $one added] [dict get $one stuck] [dict get $two added] [dict get $two stuck] \
        [expr {[dict get $two grid] eq $both}]
} {{index_2 15} {} {} {{9 0}} 1}

test unseen-refine-7 {a garbled missed cell fails} -body {
    nisense::refine::step $seven {{5 0 high 0.3 1.4}} 11
} -returnCodes error -match glob -result {garbled missed cell*}

test unseen-refine-8 {a group that still misses at 11 points is listed with its table and measured error} {
    set row [dict create cell sky130_fd_sc_hd__a2111oi_1 arc D1-Y@!A1&A2&!B1&!C1 edge rise kind centre \
        i 4 j 0 slew 4.66527e-10 load 7.477e-16 table cell_fall share 1.13 \
        table_delay 3.492e-11 ngspice_delay 3.718e-11 table_transition 3e-11 ngspice_transition 3e-11]
    set result [dict create corner tt misses [dict create sky130_fd_sc_hd__a2111oi_1 [dict create Y [list $row]]]]
    nisense::refine::pending_rows $result
} {{brief:arc:sky130_fd_sc_hd__a2111oi_1/D1-Y@!A1&A2&!B1&!C1/tt left out: its tables still miss between grid points at 11 points an axis; worst D1-Y@!A1&A2&!B1&!C1 rise input, centre of cell 4,0 (slew 466.53 ps, load 0.7477 fF): cell_fall, 1.130 of the allowed error, delay 34.920 ps against ngspice 37.180, transition 30.000 ps against 30.000}}

test unseen-refine-9 {the cost a point is fitted from decks of two sizes, and one size fails} {
    # least squares by hand: b = (4 x 6252 - 220 x 76) / (4 x 19528 - 220^2),
    # a = (76 - 220 b) / 4
    lassign [nisense::refine::fit {{98 30} {98 32} {16 8} {8 6}}] a b
    list [format %.3f $a] [format %.4f $b] [catch {nisense::refine::fit {{98 30} {98 31}}}] \
        [catch {nisense::refine::fit {{98 30}}}]
} {3.658 0.2789 1 1}

test unseen-refine-10 {CI's estimate counts a grid deck and two unseen decks an arc} {
    set grids [dict create c [dict create Y $seven]]
    # (3 x 4 + 0.25 x (98 + 2 x 8)) x 2 arcs / 2 workers
    set costs [dict create c [dict create deck_seconds 4 point_seconds 0.25]]
    set estimate [nisense::refine::estimate c $grids [dict create c {Y Y}] $costs 2]
    list [dict get $estimate decks] [dict get $estimate points] [dict get $estimate seconds] \
        [catch {nisense::refine::estimate {c d} $grids [dict create c {Y Y} d Y] $costs 2} message] $message
} {6 228 40.5 1 {no cost a point of d has been measured}}

test unseen-refine-15 {each deck besides the grid and unseen decks costs a deck and its points} {
    set grids [dict create c [dict create Y $seven]]
    set costs [dict create c [dict create deck_seconds 4 point_seconds 0.25]]
    set estimate [nisense::refine::estimate c $grids [dict create c {Y}] $costs 2 \
        [dict create c {Y 49 Y 7 Y 14}]]
    list [dict get $estimate decks] [dict get $estimate points] [dict get $estimate seconds]
} {6 184 35.0}

test unseen-refine-11 {each cell gets its own cost line, and a cell with runs of one size none} {
    set fits [nisense::refine::cell_costs {{a 98 30 3} {b 98 60 3} {a 16 8 3} {b 16 20 3} {c 98 50 3} {a 8 6 3} {c 98 52 3} {a 98 32 3}}]
    list [dict keys $fits] [dict get $fits a deck_seconds] [dict get $fits a point_seconds] [dict get $fits a runs] \
        [dict get $fits b deck_seconds] [dict get $fits b point_seconds] [dict get $fits a model_load_seconds]
} {{a b} 3.66 0.2789 4 12.20 0.4878 3.00}

test unseen-refine-18 {a deck term that the free fit puts below the model load is held at the load, and b refitted} {
    # the free line through these runs starts at -6.667 s; held at 4 s,
    # b = (sum x y - 4 sum x) / sum x^2 = (6800 - 4 x 240) / 22400
    set runs {{40 10} {80 20} {120 40}}
    lassign [nisense::refine::fit $runs] free_a free_b
    lassign [nisense::refine::fit $runs 4] a b
    lassign [nisense::refine::fit $runs -10] low_a low_b
    list [format %.3f $free_a] [format %.4f $free_b] [format %.3f $a] [format %.4f $b] \
        [format %.3f $low_a] [format %.4f $low_b]
} {-6.667 0.3750 4.000 0.2607 -6.667 0.3750}

test unseen-refine-19 {a free fit just above the model load stands, and one just below is held} {
    # the free line through {10 15} {30 25} starts at exactly 10 s; held
    # at 10.01 s, b = (900 - 10.01 x 40) / 1000
    set found {}
    foreach floor {9.99 10.01} {
        lassign [nisense::refine::fit {{10 15} {30 25}} $floor] a b
        lappend found [format %.2f $a] [format %.4f $b]
    }
    set found
} {10.00 0.5000 10.01 0.4996}

test unseen-refine-20 {the floor is the median model load of a cell's runs, with the loads in either order} {
    set runs {{c 40 10 5} {c 80 20 3} {c 120 40 4} {c 60 15 9}}
    set found {}
    foreach order [list $runs [lreverse $runs]] {
        set fit [dict get [nisense::refine::cell_costs $order] c]
        lappend found [dict get $fit model_load_seconds] [dict get $fit deck_seconds]
    }
    lappend found [nisense::refine::median {3 9 4}] [nisense::refine::median {9 3 4}] \
        [catch {nisense::refine::median {}}]
} {4.50 4.50 4.50 4.50 4 4 1}

test unseen-refine-21 {a cell whose runs printed no model load gets no fit} {
    dict keys [nisense::refine::cell_costs {{a 40 10 {}} {a 80 20 {}} {b 40 10 3} {b 80 20 {}}}]
} {b}

test unseen-refine-22 {the model load is read from ngspice's rusage line, and a garbled one fails} -body {
    set log "nisense sweep 0\nTotal elapsed time (seconds) = 3.749 \nnisense point 0 0 ok\n"
    list [nisense::refine::model_load $log] [nisense::refine::model_load "nisense sweep 0\n"] \
        [catch {nisense::refine::model_load "Total elapsed time (seconds) = 3.7x\n"} message] $message
} -result {3.749 {} 1 {the model load "3.7x" is not a time}}

test unseen-refine-23 {a run that ran gives its cell, points, seconds and model load; a cached or failed one none} {
    set jobs [dict create c/A-Y [dict create points 98] c/B-Y [dict create points 98] c/C-Y [dict create points 49]]
    set results [dict create \
        c/A-Y [dict create ok 1 cached 0 seconds 30.5 log "Total elapsed time (seconds) = 3.2 \n"] \
        c/B-Y [dict create ok 1 cached 1 seconds 0 log ""] \
        c/C-Y [dict create ok 0 cached 0 seconds 12 log ""]]
    nisense::refine::costs $jobs $results
} {{c 98 30.5 3.2}}

test unseen-refine-12 {the worst share of each grid cell and side, with unequal shares in both orders} {
    set arc [dict create input A output Y when "" timing_type combinational]
    set decks [dict create prepared [dict create c [dict create arcs [list $arc] three_state {}]]]
    set rows [list [dict create cell c arc A-Y i 1 j 0 kind centre share 0.4] \
        [dict create cell c arc A-Y i 1 j 0 kind centre share 1.3] \
        [dict create cell c arc A-Y i 2 j 0 kind slew_low share 0.9] \
        [dict create cell c arc A-Y i 2 j 0 kind slew_high share 0.2] \
        [dict create cell c arc A-Y i 2 j 0 kind load_low share 0.7]]
    set found {}
    foreach order [list $rows [lreverse $rows]] {
        lappend found [nisense::refine::worst_shares $order $decks ::nisense::refine::centre_key] \
            [dict get [nisense::refine::worst_shares $order $decks ::nisense::refine::side_key] {c Y 2 0 slew}]
    }
    list $found [catch {nisense::refine::worst_shares [list [dict create cell c arc B-Y i 0 j 0 share 1]] \
        $decks ::nisense::refine::centre_key} message] $message
} {{{{c Y {1 0}} 1.3 {c Y {2 0}} 0.9} 0.9 {{c Y {2 0}} 0.9 {c Y {1 0}} 1.3} 0.9} 1 {c has no arc B-Y}}

test unseen-refine-16 {a row of an enable arc belongs to that arc's output} {
    set arc [dict create input A output Y when "" timing_type combinational]
    set enable [dict create input E output Z when "A" timing_type three_state_enable]
    set decks [dict create prepared [dict create c [dict create arcs [list $arc] three_state [list $enable]]]]
    nisense::refine::worst_shares [list [dict create cell c arc E-Z@A~three_state_enable i 0 j 1 kind centre share 0.7] \
        [dict create cell c arc A-Y i 0 j 1 kind centre share 0.2]] $decks ::nisense::refine::centre_key
} {{c Z {0 1}} 0.7 {c Y {0 1}} 0.2}

test unseen-refine-17 {ebufn_8's other decks: two enable grids and their centres, two disable rows, the charge of Z and its bisection} {
    set decks [nisense::characterise::decks sky130_fd_sc_hd__ebufn_8 tt tests]
    nisense::refine::other_decks [dict get $decks prepared sky130_fd_sc_hd__ebufn_8]
} {Z 49 Z 8 Z 7 Z 49 Z 8 Z 7 Z 4 Z 14}

test unseen-refine-13 {a CI estimate one second over the limit stops make refine before the grid file is written, one second under writes it} {
    set folder [scratch refine-limit]
    # each cell of the CI sample fits 4 s a deck and 0.25 s a point, so its
    # two arcs take 40.5 s on 2 workers
    set cells [nisense::config::cells ci]
    set worst [dict create share 0.5 arc A-Y edge rise i 0 j 0]
    set result [dict create corner tt grids {} arcs {} costs {} worst {} misses {} rounds {}]
    foreach cell $cells {
        set output [lindex [dict get [nisense::models::tables [list $cell]] $cell outputs] 0]
        dict set result grids $cell [dict create $output $seven]
        dict set result arcs $cell [list $output $output]
        dict lappend result costs [list $cell 98 28.5 3] [list $cell 16 8 3]
        dict set result worst $cell [dict create $output $worst]
    }
    set sample [expr {40.5 * [llength $cells]}]
    set found {}
    set saved $nisense::grids::path
    set nisense::grids::path [file join $folder grids.tcl]
    try {
        foreach rest [list [expr {3001 - $sample}] [expr {2999 - $sample}]] {
            set limited [dict replace $settings ci_rest_seconds $rest ci_limit_minutes 50 ci_workers 2]
            set estimate [nisense::refine::ci_estimate $cells $result \
                [nisense::refine::cell_costs [dict get $result costs]] $limited]
            set failed [catch {nisense::refine::write $result tt "a test" 60 $limited} message]
            lappend found [format %.1f [dict get $estimate total]] [dict get $estimate over] $failed \
                [file exists $nisense::grids::path] \
                [expr {$failed ? [string match "CI estimate: 50 min (3001 s)*more than 50 min, so grids.tcl was not written*" $message] \
                    : [string match "CI estimate: 50 min (2999 s)*" [lindex $message 1]]}]
        }
    } finally {
        set nisense::grids::path $saved
    }
    set found
} {3001.0 1 1 0 1 2999.0 0 0 1 1}

test unseen-refine-14 {the report and the printed lines give each round's missed centres and added points, and a round with none} {
    set worst [dict create share 0.969 arc A-Y edge rise kind centre i 6 j 1 slew 8.6306e-10 load 1.4887e-15 \
        table cell_fall table_delay 37.568e-12 ngspice_delay 39.506e-12 table_transition 110.553e-12 ngspice_transition 111.541e-12]
    set result [dict create corner tt grids [dict create c [dict create Y $seven]] \
        worst [dict create c [dict create Y $worst]] \
        rounds [list [list round 1 c/Y [dict create missed {{5 2 1.85 1.15 1.93} {4 0 1.10 0.05 1.14}} \
            added {index_1 4.5 index_2 25} stuck {{6 6}}]] {round 2}]]
    set text [nisense::refine::report $result "a test" 120 {{wrote grids.tcl}}]
    list [regexp -all -inline -line {^\| [12] \|.*$} $text] [regexp -inline -line {^\| c/Y .*$} $text] \
        [lindex [nisense::refine::lines $result] 1] [regexp -line {^- wrote grids.tcl$} $text]
} {{{| 1 | c/Y | 5,2: 1.93, 1.85, 1.15; 4,0: 1.14, 1.10, 0.05 | index_1 4.5, index_2 25, no room on either axis for 6 6 |} {| 2 | every output checked | none | none |}} {{| c/Y | 7 slews by 7 loads | A-Y rise input, centre of cell 6,1 (slew 863.06 ps, load 1.4887 fF): cell_fall, 0.969 of the allowed error, delay 37.568 ps against ngspice 39.506, transition 110.553 ps against 111.541 |}} {round 2: no centre missed} 1}

test unseen-grids-9 {a point's place in an axis to seven digits, and -1 when it is missing} {
    list [nisense::grids::position {0.01 0.0230506 1.5} 0.02305060001] \
        [nisense::grids::position {0.01 0.0230506 1.5} 0.0230507] [nisense::grids::contains {0.01 1.5} 1.5]
} {1 -1 1}

# OpenSTA reads a library with one group left out

proc two_input_cell {groups} {
    set rows {{0.01 0.02} {0.03 0.04}}
    set timing {}
    foreach pin $groups {
        lappend timing [dict create related_pin $pin timing_type combinational \
            timing_sense negative_unate when "" index_1 {0.01 0.1} index_2 {0.0005 0.002} \
            cell_rise $rows cell_fall $rows rise_transition $rows fall_transition $rows]
    }
    return [dict create name small_nand area 3.75 \
        pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} \
        power VPWR ground VGND \
        pins [list \
            [dict create name A direction input capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.002] \
            [dict create name B direction input capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.002] \
            [dict create name Y direction output function "!(A&B)" timing $timing]]]
}

test unseen-library-1 {a library with one arc's whole group left out reads in OpenSTA with no warning} {
    set folder [scratch unseen-library]
    set text "[nisense::liberty::header_text $header {{2 2}}][nisense::liberty::cell_text [two_input_cell A]]\}\n"
    nisense::util::write_file [file join $folder left_out.lib] $text
    set printed [sta_run $folder "read_liberty left_out.lib\nputs \"cells \[llength \[get_lib_cells */small_nand\]\]\"\n"]
    list [regexp -nocase {warning|error} $printed] [string trim $printed]
} {0 {cells 1}}

test unseen-library-2 {the same library with one table of the group left out draws OpenSTA's warning} {
    set folder [scratch unseen-library-part]
    set text "[nisense::liberty::header_text $header {{2 2}}][nisense::liberty::cell_text [two_input_cell A]]\}\n"
    set text [regsub {cell_rise \(nisense_delay_2x2\) \{[^\}]*\}} $text ""]
    nisense::util::write_file [file join $folder partial.lib] $text
    set printed [sta_run $folder "read_liberty partial.lib\n"]
    string match "*missing cell_rise*" $printed
} 1

test unseen-capacitance-1 {input charge stays at the kit grid's point when points are added before it} {
    set kit [dict create index_1 {0.01 0.02 0.05 0.1 0.3} index_2 {0.5 1 2 4 8}]
    set refined [dict create index_1 {0.01 0.015 0.02 0.05 0.1 0.3} index_2 {0.5 0.75 1 1.5 2 4 8}]
    list [nisense::characterise::capacitance_place $kit $kit {3 3}] \
        [nisense::characterise::capacitance_place $refined $kit {3 3}] \
        [catch {nisense::characterise::capacitance_place [dict create index_1 {0.01 0.3} index_2 {0.5 8}] $kit {3 3}} one] $one \
        [catch {nisense::characterise::capacitance_place $kit $kit {3 7}} two] $two
} {{3 3} {4 5} 1 {the grid's index_1 lacks the kit's point 0.1, where input charge is measured} 1 {the capacitance point 3 7 lies outside the kit's grid}}

test unseen-commit-1 {a report names the commit, with a note for a changed tracked file and none for an untracked one} {
    set folder [scratch unseen-commit]
    set clone [file join $folder clone]
    exec git clone -q $::root $clone
    set hash [exec git -C $clone rev-parse --short HEAD]
    set clean [nisense::util::commit_words {} $clone]
    nisense::util::write_file [file join $clone untracked.txt] x
    set untracked [nisense::util::commit_words {} $clone]
    set channel [open [file join $clone README.md] a]
    puts $channel "a changed line"
    close $channel
    set changed [nisense::util::commit_words {} $clone]
    set elsewhere [nisense::util::commit_words {src} $clone]
    list [expr {$clean eq "commit $hash"}] [expr {$untracked eq "commit $hash"}] \
        [expr {$changed eq "commit $hash, with changes to the work tree that were not committed"}] \
        [expr {$elsewhere eq "commit $hash"}]
} {1 1 1 1}

# the unseen-point deck

set deck_cell sky130_fd_sc_hd__a2111oi_1
set deck_decks [nisense::characterise::decks [list $deck_cell] tt tests]
set deck_data [dict get $deck_decks prepared $deck_cell]
set deck_arc [lindex [dict get $deck_data arcs] 0]
set deck_grid [dict get $deck_data grids Y]

proc unseen_deck {points} {
    nisense::deck::unseen [dict get $::deck_data netlist] [dict get $::deck_data roles] $::deck_arc rise \
        $::header $::deck_grid $points [nisense::config::corner tt] [nisense::config::kit] \
        [dict get $::deck_decks method]
}

test unseen-deck-1 {each point carries its own guess, and a one-point deck uses scalars} {
    set a [dict create slew 0.0165253 load 0.000747729 delay 1.2e-10 transition 2.1e-11]
    set b [dict create slew 0.0165253 load 0.0233889 delay 2.2e-10 transition 3.6e-11]
    set two [unseen_deck [list $a $b]]
    set one [unseen_deck [list $a]]
    list [regexp -inline -line {^compose guess\S+ values .*$} $two] \
        [regexp -inline -line {^compose (?:slews|loads) values .*$} $two] \
        [regexp -all {guessdelays\[column\]|slews\[column\]|loads\[column\]} $two] \
        [regexp -all {guessdelays\[column\]|slews\[column\]|loads\[column\]} $one] \
        [regexp -all -line {^\s+tran } $two]
} {{{compose guessdelays values 1.2e-10 2.2e-10}} {{compose slews values 1.65253e-11 1.65253e-11}} 3 0 1}

test unseen-deck-2 {no points, a point without a transition, and a slew or transition that is not positive fail} {
    set good [dict create slew 0.0165253 load 0.000747729 delay 1.2e-10 transition 2.1e-11]
    set messages {}
    foreach points [list {} [list [dict remove $good transition]] [list [dict replace $good transition 0]] \
            [list [dict replace $good slew -0.01]] [list [dict replace $good delay fail]]] {
        catch {unseen_deck $points} message
        lappend messages $message
    }
    set messages
} {{an unseen-point deck needs at least one point} {unseen point 0 has no transition} {unseen point 0: transition 0 is not positive} {unseen point 0: slew -0.01 is not positive} {unseen point 0 has no delay}}

test unseen-deck-3 {a template with an unknown, a repeated or a missing section fails} {
    set text "frame\n* @SWEEP@ a\nx\n* @POINT@ b\ny\n"
    list [catch {nisense::deck::sections "$text* @OTHER@ c\n" t {SWEEP GUESS POINT}} one] $one \
        [catch {nisense::deck::sections "$text* @POINT@ c\n" t {SWEEP GUESS POINT}} two] $two \
        [catch {nisense::deck::sections $text t {SWEEP GUESS POINT}} three] $three \
        [dict get [nisense::deck::sections "$text* @GUESS@ d\n* described\n    z\n" t {SWEEP GUESS POINT}] GUESS]
} {1 {the t template has an unknown section OTHER} 1 {the t template has two POINT sections} 1 {the t template has no GUESS section} {    z}}

# ngspice: the far-apart pair of design review finding 13

# an arc the library lacks, against the rows that list it

# the plan of DECK_ARC alone, with its group in the library when PRESENT,
# against LISTED (arc_key -> reason)
proc plan_of {present listed} {
    set decks [dict replace $::deck_decks prepared [dict create $::deck_cell \
        [dict replace $::deck_data arcs [list $::deck_arc]]]]
    set tables {}
    if {$present} {
        set base [list $::deck_cell [dict get $::deck_arc output] [dict get $::deck_arc input] [dict get $::deck_arc when]]
        set group [dict create index_1 [dict get $::deck_grid index_1] index_2 [dict get $::deck_grid index_2] rows {}]
        foreach edge {rise fall} {
            foreach name [list cell_$edge ${edge}_transition] {
                dict set tables [concat $base $name] $group
            }
        }
    }
    return [nisense::unseen::plan $decks {} $tables {::nisense::unseen::centres ci_cells} tt $listed]
}

set deck_key [nisense::characterise::arc_key $deck_cell $deck_arc tt]

test unseen-plan-1 {an arc the library lacks and signoff/pending does not list is a problem that fails the check} {
    set plan [plan_of 0 {}]
    set result [dict create rows {} problems [dict get $plan problems] absent [dict get $plan absent]]
    list [dict get $plan absent] [llength [dict get $plan problems]] \
        [string match "$deck_key: the library lacks its timing group, and signoff/pending does not list it*" \
            [lindex [dict get $plan problems] 0]] \
        [nisense::unseen::passed $result]
} {{} 1 1 0}

test unseen-plan-2 {an arc the library lacks and signoff/pending lists is counted as left out, not as a problem} {
    set plan [plan_of 0 [dict create $deck_key "left out: a reason"]]
    list [expr {[dict get $plan absent] eq [list $deck_key]}] [dict get $plan problems] [dict size [dict get $plan jobs]]
} {1 {} 0}

test unseen-plan-3 {a listed arc whose group the library holds is an error until its row goes} {
    set plan [plan_of 1 [dict create $deck_key "left out: a reason"]]
    list [dict get $plan absent] [llength [dict get $plan problems]] \
        [string match "$deck_key: signoff/pending lists it as left out, yet the library holds its timing group*" \
            [lindex [dict get $plan problems] 0]]
} {{} 1 1}

test unseen-plan-4 {a row for another arc lists nothing of this one} {
    set plan [plan_of 0 [dict create $deck_cell/A1-Y@other/tt "left out: a reason"]]
    list [dict get $plan absent] [llength [dict get $plan problems]]
} {{} 1}

# an enable arc is planned with its one input edge, as a combinational arc
# is with both
set enable_cell sky130_fd_sc_hd__ebufn_8
set enable_decks [nisense::characterise::decks [list $enable_cell] tt tests]
set enable_data [dict get $enable_decks prepared $enable_cell]
foreach candidate [dict get $enable_data three_state] {
    if {[nisense::arcs::label $candidate] eq "TE_B-Z@A~three_state_enable"} {
        set enable_arc $candidate
    }
}
set enable_key [nisense::characterise::arc_key $enable_cell $enable_arc tt]

proc enable_plan {tables listed} {
    set decks [dict replace $::enable_decks prepared [dict create $::enable_cell \
        [dict replace $::enable_data arcs {} three_state [list $::enable_arc]]]]
    return [nisense::unseen::plan $decks {} $tables {::nisense::unseen::centres ci_cells} tt $listed]
}

test unseen-plan-5 {an enable arc whose group the library lacks is a problem, and one that is listed is counted apart} {
    set unlisted [enable_plan {} {}]
    set listed [enable_plan {} [dict create $enable_key "left out: a reason"]]
    list [string match "$enable_key: the library lacks its timing group*" [lindex [dict get $unlisted problems] 0]] \
        [expr {[dict get $listed absent] eq [list $enable_key]}] [dict get $listed problems]
} {1 1 {}}

test unseen-plan-6 {an enable group with its rising tables alone is whole, and one with a delay and no transition is not} {
    set base [list $enable_cell Z TE_B A]
    set group [dict create index_1 {0.01 0.1} index_2 {0.001 0.01} rows {} offset 0.0127]
    set whole [dict create [concat $base cell_rise] $group [concat $base rise_transition] $group]
    set part [dict create [concat $base cell_rise] $group]
    list [nisense::unseen::arc_tables $whole $enable_cell $enable_arc fall] \
        [catch {nisense::unseen::arc_tables $part $enable_cell $enable_arc fall} message] $message
} [list [dict create delay [dict create index_1 {0.01 0.1} index_2 {0.001 0.01} rows {} offset 0.0127] \
    transition [dict create index_1 {0.01 0.1} index_2 {0.001 0.01} rows {} offset 0.0127]] \
    1 {the library has only part of the group of TE_B-Z@A~three_state_enable (fall input)}]

test unseen-ngspice-1 {two centres of one slew row far apart in load both measure in one deck} {
    # a2111oi_1's D1 falling-output arc on its committed grid; the centres of
    # the first and the last load interval of the fastest slew row lie more
    # than 30 times apart in load, and each takes its guess from its own cell
    set cell sky130_fd_sc_hd__a2111oi_1
    set decks [nisense::characterise::decks [list $cell] tt tests]
    set data [dict get $decks prepared $cell]
    foreach candidate [dict get $data arcs] {
        if {[nisense::arcs::label $candidate] eq "D1-Y@!A1&A2&!B1&!C1"} {
            set arc $candidate
        }
    }
    set id $cell/[nisense::deck::tag $arc]
    set results [nisense::pool::run [dict create $id [dict get $decks jobs $id]] 1]
    set grid [dict get $data grids Y]
    set grid_points [nisense::steps::our_points [dict get $results $id log] {rise fall} rise $grid $header]
    set last [expr {[llength [dict get $grid index_2]] - 2}]
    set points {}
    foreach j [list 0 $last] {
        lappend points [nisense::unseen::guess [nisense::unseen::point $grid 0 $j centre] $grid_points]
    }
    set deck [nisense::deck::unseen [dict get $data netlist] [dict get $data roles] $arc rise $header \
        $grid $points [nisense::config::corner tt] [nisense::config::kit] [dict get $decks method]]
    set folder [file join $::root build tests unseen-pair]
    set run [nisense::pool::run [dict create pair [dict create folder $folder deck $deck points 2]] 1]
    set result [dict get $run pair]
    if {![dict get $result ok]} {
        error [dict get $result reason]
    }
    set lines [nisense::unseen::read_points [dict get $result log] $points $header]
    set levels [nisense::deck::levels $header [dict get $data roles] $arc rise]
    set delays {}
    foreach values $lines {
        set measured [nisense::measure::point $values $levels 1.0 0.01 1e-15]
        lappend delays [dict get $measured delay]
    }
    list [expr {[dict get [lindex $points 1] load] / [dict get [lindex $points 0] load] > 30}] \
        [llength $delays] [expr {[lindex $delays 1] > 5 * [lindex $delays 0]}]
} {1 2 1}

cleanupTests

# a point between grid points of a committed table, run in a deck of its own

test unseen-between-1 {fa_2 B-COUT@!A&CIN, B falling, between two grid slews on a grid load: the committed fall_transition holds the bound} {
    set cell sky130_fd_sc_hd__fa_2
    set folder [scratch unseen-between]
    set nisense::pool::cache_folder [file join $folder cache]
    set corner [nisense::config::corner tt]
    set data [nisense::characterise::prepare $cell $corner [nisense::config::kit] $header]
    set arc {}
    foreach candidate [dict get $data arcs] {
        if {[nisense::arcs::label $candidate] eq "B-COUT@!A&CIN"} {
            set arc $candidate
        }
    }
    file mkdir [file join $folder lib cells]
    file copy [file join $::root liberty committed tt $cell.lib] [file join $folder lib cells]
    set library [nisense::liberty::merge $header [file join $folder lib] [file join $folder lib fa_2.lib] \
        "written by tests/unseen.test"]
    set tables [nisense::unseen::library_tables $library [list $cell]]
    set group [nisense::unseen::arc_tables $tables $cell $arc fall]
    # 466.527 ps, halfway from 282.311 to 650.743 ps, at the grid load
    # 1.44638 fF; the guess takes the table's delay and transition at 650.743
    # ps and 1.44638 fF, converted from ns
    set delay_table [dict get $group delay]
    set transition_table [dict get $group transition]
    set gi [lsearch -real [dict get $delay_table index_1] 0.650743]
    set gj [lsearch -real [dict get $delay_table index_2] 0.00144638]
    set point [dict create kind between i [expr {$gi - 1}] j $gj slew 0.466527 load 0.00144638 \
        delay [expr {[lindex [dict get $delay_table rows] $gi $gj] * 1e-9}] \
        transition [expr {[lindex [dict get $transition_table rows] $gi $gj] * 1e-9}]]
    set method [nisense::config::method]
    set deck [nisense::deck::unseen [dict get $data netlist] [dict get $data roles] $arc fall $header \
        [dict get $data grids COUT] [list $point] $corner [nisense::config::kit] $method]
    set results [nisense::pool::run [dict create between [dict create folder [file join $folder run] \
        deck $deck points 1]] 1]
    set log [nisense::steps::passed_log "the deck of fa_2's point" [dict get $results between]]
    set entry [dict create cell $cell arc $arc key $cell/B-COUT@!A&CIN/tt edge fall points [list $point] \
        group $group levels [nisense::deck::levels $header [dict get $data roles] $arc fall]]
    set row [lindex [nisense::unseen::rows $entry $log $header $method $settings] 0]
    list [dict get $row table] [expr {[dict get $row share] <= 1 ? "within" : [format "outside: %.3f of the allowed error, transition %.3f ps against ngspice %.3f ps" [dict get $row share] [expr {[dict get $row table_transition] * 1e12}] [expr {[dict get $row ngspice_transition] * 1e12}]]}]
} {fall_transition within}
