source [file join [file dirname [info script]] setup.tcl]

# a whole cell through the pool; after make ci its decks come from the cache

set cell sky130_fd_sc_hd__a2111oi_1

test characterise-transients-1 {a2111oi_1 takes at most 2.2 transients a point on average} {
    set summary [nisense::characterise::run [list $cell] tt test 2]
    set result [dict get $summary $cell]
    puts [format "characterise: a2111oi_1 took %.3f transients a point" [dict get $result transients_per_point]]
    list [dict size [dict get $result seconds]] [dict size [dict get $result failed]] \
        [expr {[dict get $result transients_per_point] <= 2.2}]
} {11 0 1}

test characterise-cache-1 {a second characterisation with nothing changed runs no ngspice} {
    set summary [nisense::characterise::run [list $cell] tt test 2]
    set result [dict get $summary $cell]
    list [dict get $result cached] [dict size [dict get $result seconds]]
} {11 11}

test characterise-transients-2 {every point runs at least its main transient and its check at twice the ceiling} {
    set summary [nisense::characterise::run [list $cell] tt test 2]
    set mean [dict get $summary $cell transients_per_point]
    expr {$mean >= 2.0}
} 1

test characterise-failed-arc-1 {a failed arc takes its input's capacitance and the cell away, naming the states} {
    set decks [nisense::characterise::decks [list $cell] tt test]
    set results [nisense::pool::run [dict get $decks jobs] 2]
    set tag [nisense::deck::tag [lindex [dict get $decks prepared $cell arcs] 0]]
    set arc [lindex [dict get $decks prepared $cell arcs] 0]
    dict set results $cell/$tag [dict create ok 0 log "" seconds 0 cached 0 reason "planted failure"]
    set folder [scratch characterise-failed-arc-1]
    set where [dict create lib $folder cells [file join $folder cells] runs [file join $folder runs]]
    nisense::util::write_file [file join $folder cells $cell.lib] "stale\n"
    set written [nisense::characterise::write_cell [dict get $decks prepared $cell] $results \
        [dict get $decks header] [dict get $decks method] tt $where {}]
    set input [dict get $arc input]
    set state [nisense::arcs::label $arc]
    list [dict size [dict get $written failed]] \
        [expr {[dict get $written cell_failed] eq "$input has no capacitance, because no charge was measured under $state (rise), $state (fall)"}] \
        [file exists [file join $folder cells $cell.lib]] \
        [string match "$cell/tt $input has no capacitance*" [nisense::util::slurp [file join $folder cells $cell.failed]]]
} {1 1 0 1}

cleanupTests
