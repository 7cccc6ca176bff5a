source [file join [file dirname [info script]] setup.tcl]

# A whole cell through the pool. The decks are those of make ci, so after a
# CI characterisation they come from the cache.

set cell sky130_fd_sc_hd__a2111oi_1

test characterise-transients-1 {a2111oi_1 takes at most 2.2 transients a point on average} {
    set summary [nisense::characterise::run [list $cell] tt test 2]
    set result [dict get $summary $cell]
    list [dict size [dict get $result seconds]] [dict size [dict get $result failed]] \
        [expr {[dict get $result transients_per_point] <= 2.2}]
} {22 0 1}

test characterise-cache-1 {a second characterisation with nothing changed runs no ngspice} {
    set summary [nisense::characterise::run [list $cell] tt test 2]
    set result [dict get $summary $cell]
    list [dict get $result cached] [dict size [dict get $result seconds]]
} {22 22}

test characterise-transients-2 {every point runs at least its main and its convergence transient} {
    set summary [nisense::characterise::run [list $cell] tt test 2]
    set mean [dict get $summary $cell transients_per_point]
    expr {$mean >= 2.0}
} 1

cleanupTests
