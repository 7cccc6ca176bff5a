# Kit data for the tests that run ngspice on a kit cell at the tt corner.

# One arc of CELL from INPUT under the side state SIDE (pin -> level), with
# what a deck needs, gathered as the characteriser gathers it.
proc kit_arc {cell input side} {
    set kit [nisense::config::kit]
    set corner [nisense::config::corner tt]
    set header [nisense::header::read [dict get $corner liberty]]
    set netlist [nisense::netlist::read [dict get $kit spice] $cell $kit]
    set roles [nisense::netlist::classify $netlist $kit]
    set table [nisense::logic::table $netlist $roles]
    set chosen {}
    foreach arc [nisense::arcs::find $table] {
        if {[dict get $arc input] ne $input || [dict size [dict get $arc side]] != [dict size $side]} {
            continue
        }
        set same 1
        dict for {pin level} $side {
            if {![dict exists $arc side $pin] || [dict get $arc side $pin] != $level} {
                set same 0
            }
        }
        if {$same} {
            lappend chosen $arc
        }
    }
    if {[llength $chosen] != 1} {
        return -code error "$cell has [llength $chosen] arcs from $input under $side, not one"
    }
    set arc [lindex $chosen 0]
    set grid [nisense::header::grid [dict get $corner liberty] $cell [dict get $arc output]]
    return [dict create kit $kit corner $corner header $header \
        method [nisense::config::method] netlist $netlist roles $roles arc $arc grid $grid]
}

# The index points of GRID at the positions ROWS and COLUMNS.
proc sub_grid {grid rows columns} {
    set index_1 {}
    foreach row $rows {
        lappend index_1 [lindex [dict get $grid index_1] $row]
    }
    set index_2 {}
    foreach column $columns {
        lappend index_2 [lindex [dict get $grid index_2] $column]
    }
    return [dict create index_1 $index_1 index_2 $index_2]
}

# The arc deck of DATA for input EDGE over GRID.
proc arc_deck {data edge grid} {
    return [nisense::deck::arc [dict get $data netlist] [dict get $data roles] \
        [dict get $data arc] $edge [dict get $data header] $grid \
        [dict get $data corner] [dict get $data kit] [dict get $data method]]
}

# Delay, transition and charge tables of an arc deck's log over GRID.
proc arc_tables {data edge grid log} {
    set levels [nisense::deck::levels [dict get $data header] [dict get $data roles] \
        [dict get $data arc] $edge]
    return [nisense::measure::arc $log [llength [dict get $grid index_1]] \
        [llength [dict get $grid index_2]] $levels [dict get $data header] [dict get $data method]]
}

# Run JOBS through the pool and give each job's log, failing on the first job
# that failed. A watchdog ends a pool that never finishes.
proc pool_logs {jobs workers {seconds 300}} {
    set ::pool_hung 0
    set watchdog [after [expr {$seconds * 1000}] {
        set ::pool_hung 1
        set ::nisense::pool::state(finished) 1
    }]
    try {
        set results [nisense::pool::run $jobs $workers]
    } finally {
        after cancel $watchdog
    }
    if {$::pool_hung} {
        return -code error "the pool did not finish in $seconds s"
    }
    set logs {}
    dict for {id job} $jobs {
        if {![dict exists $results $id]} {
            return -code error "job $id has no result"
        }
        set result [dict get $results $id]
        if {![dict get $result ok]} {
            return -code error "job $id failed: [dict get $result reason]"
        }
        dict set logs $id [dict get $result log]
    }
    return $logs
}
