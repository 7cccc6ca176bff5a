# Benchmark of the sweep on one arc deck, run three ways on the same deck:
# our sweep of the whole grid in one ngspice session, one ngspice process a
# grid point as open characterisers usually run, and ngspice's own transient
# analysis time summed over our sweep, which is the floor.

namespace eval ::nisense::bench {
    namespace import ::nisense::util::*
}

# The deck with ngspice's transient time printed after every transient.
proc ::nisense::bench::timed {deck} {
    return [regsub -all -line {^(\s*)(tran .*)$} $deck "\\1\\2\n\\1rusage trantime"]
}

# Seconds of every timing line in LOG, in order. A line that names the
# timing without a plain number fails rather than being skipped.
proc ::nisense::bench::transient_times {log} {
    set times {}
    foreach line [regexp -all -line -inline {^.*Transient analysis time.*$} $log] {
        if {![regexp {^Transient analysis time = ((\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$} \
                $line -> seconds]} {
            return -code error "garbled timing line: [string trim $line]"
        }
        lappend times $seconds
    }
    return $times
}

proc ::nisense::bench::transient_seconds {log} {
    set times [transient_times $log]
    if {![llength $times]} {
        return -code error "the log has no transient analysis time"
    }
    return [::tcl::mathop::+ 0.0 {*}$times]
}

# Floor and transient count of a passed log. Every point line reports its
# transients, and each transient must have left exactly one timing line.
proc ::nisense::bench::figures {log} {
    set transients 0
    foreach line [regexp -all -line -inline {^nisense point .*$} $log] {
        if {![regexp { transients=(\d+)(\s|$)} $line -> count]} {
            return -code error "point line without a transient count: $line"
        }
        incr transients $count
    }
    set floor [transient_seconds $log]
    set lines [llength [transient_times $log]]
    if {$lines != $transients} {
        return -code error "$lines timing lines for $transients transients"
    }
    return [dict create floor $floor transients $transients]
}

proc ::nisense::bench::run_one {folder deck points} {
    set start [clock milliseconds]
    set results [::nisense::pool::run [dict create job [dict create folder $folder \
        deck $deck points $points]] 1]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set result [dict get $results job]
    if {![dict get $result ok]} {
        return -code error "benchmark deck failed: [dict get $result reason]"
    }
    return [dict merge [dict create wall $seconds] [figures [dict get $result log]]]
}

# Run the benchmark on CELL's arc with LABEL and input EDGE, and return the
# figures. Runs go to build/bench and never come from the cache.
proc ::nisense::bench::run {cell label edge corner_name} {
    set kit [::nisense::config::kit]
    set corner [::nisense::config::corner $corner_name]
    set header [::nisense::header::read [dict get $corner liberty]]
    set method [::nisense::config::method]
    set data [::nisense::characterise::prepare $cell $corner $kit $header]
    set arc ""
    foreach candidate [dict get $data arcs] {
        if {[::nisense::arcs::label $candidate] eq $label} {
            set arc $candidate
        }
    }
    if {$arc eq ""} {
        return -code error "$cell has no arc $label"
    }
    set grid [dict get $data grids [dict get $arc output]]
    set folder [file join $::nisense::root build bench]
    file delete -force $folder
    set saved $::nisense::pool::cache_folder
    set ::nisense::pool::cache_folder [file join $folder cache]
    try {
        # our sweep
        set deck [::nisense::deck::arc [dict get $data netlist] [dict get $data roles] \
            $arc $edge $header $grid $corner $kit $method]
        set rows [llength [dict get $grid index_1]]
        set columns [llength [dict get $grid index_2]]
        set sweep [run_one [file join $folder sweep] [timed $deck] [expr {$rows * $columns}]]

        # one process a point
        set single [dict create wall 0.0 floor 0.0 transients 0]
        foreach slew [dict get $grid index_1] {
            foreach load [dict get $grid index_2] {
                set one [dict create index_1 [list $slew] index_2 [list $load]]
                set deck [::nisense::deck::arc [dict get $data netlist] [dict get $data roles] \
                    $arc $edge $header $one $corner $kit $method]
                set figures [run_one [file join $folder single] [timed $deck] 1]
                dict for {key value} $figures {
                    dict set single $key [expr {[dict get $single $key] + $value}]
                }
            }
        }
    } finally {
        set ::nisense::pool::cache_folder $saved
    }
    set points [expr {$rows * $columns}]
    if {[dict get $sweep floor] <= 0} {
        return -code error "the sweep reported no transient analysis time"
    }
    return [dict create cell $cell arc $label edge $edge points $points \
        sweep $sweep single $single \
        speedup [expr {[dict get $single wall] / [dict get $sweep wall]}] \
        over_floor [expr {[dict get $sweep wall] / [dict get $sweep floor]}] \
        sweep_transients [expr {[dict get $sweep transients] / double($points)}] \
        single_transients [expr {[dict get $single transients] / double($points)}]]
}
