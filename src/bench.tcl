# Benchmark of the sweep on one arc deck, run three ways over the same grid:
# our sweep of the whole grid in one ngspice session, one ngspice process a
# grid point as open characterisers usually run, and the accuracy check's
# reference at every point. Each way reports wall and CPU seconds and
# ngspice's own transient analysis time, and our two ways their worst error
# against the reference.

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

# One deck through the pool on one worker, with its wall and CPU seconds,
# its floor and transient count, and its log.
proc ::nisense::bench::run_one {folder deck points} {
    set cpu [children_cpu]
    set start [clock milliseconds]
    set results [::nisense::pool::run [dict create job [dict create folder $folder \
        deck $deck points $points]] 1]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [expr {[children_cpu] - $cpu}]
    set result [dict get $results job]
    if {![dict get $result ok]} {
        return -code error "benchmark deck failed: [dict get $result reason]"
    }
    return [dict merge [dict create wall $seconds cpu $cpu log [dict get $result log]] \
        [figures [dict get $result log]]]
}

# The worst delay and transition of ROWS (from steps::rows), each as its
# share of the allowed error, the error (s) and the place.
proc ::nisense::bench::worst_errors {rows} {
    set worst {}
    foreach key {delay transition} {
        set row [::nisense::steps::worst $rows ${key}_share]
        dict set worst $key [dict create share [dict get $row ${key}_share] \
            error [dict get $row ${key}_error] i [dict get $row i] j [dict get $row j]]
    }
    return $worst
}

# Run the benchmark on CELL's arc with LABEL and input EDGE, and return the
# figures. Runs go to build/bench and never come from the cache.
proc ::nisense::bench::run {cell label edge corner_name} {
    set kit [::nisense::config::kit]
    set corner [::nisense::config::corner $corner_name]
    set header [::nisense::header::read [dict get $corner liberty]]
    set method [::nisense::config::method]
    set settings [::nisense::steps::settings]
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
    set rows [llength [dict get $grid index_1]]
    set columns [llength [dict get $grid index_2]]
    set points [expr {$rows * $columns}]
    set places {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            lappend places [list $i $j]
        }
    }
    set levels [::nisense::deck::levels $header [dict get $data roles] $arc $edge]
    set folder [file join $::nisense::root build bench]
    file delete -force $folder
    set saved $::nisense::pool::cache_folder
    set ::nisense::pool::cache_folder [file join $folder cache]
    try {
        # our sweep
        set deck [::nisense::deck::arc [dict get $data netlist] [dict get $data roles] \
            $arc [list $edge] $header $grid $corner $kit $method]
        set sweep [run_one [file join $folder sweep] [timed $deck] $points]
        set ours [::nisense::steps::our_points [dict get $sweep log] [list $edge] $edge $grid $header]

        # the reference at every point, from our sweep's stop times and edges
        set deck [::nisense::steps::reference_deck $data $arc $edge $header $grid $corner $kit \
            $method $places $ours $settings]
        set reference [run_one [file join $folder reference] [timed $deck] $points]
        set references [::nisense::steps::reference_points [dict get $reference log] $places $grid $header]

        # one process a point
        set single [dict create wall 0.0 cpu 0.0 floor 0.0 transients 0]
        set alone {}
        foreach place $places {
            lassign $place i j
            set one [dict create index_1 [list [lindex [dict get $grid index_1] $i]] \
                index_2 [list [lindex [dict get $grid index_2] $j]]]
            set deck [::nisense::deck::arc [dict get $data netlist] [dict get $data roles] \
                $arc [list $edge] $header $one $corner $kit $method]
            set figures [run_one [file join $folder single] [timed $deck] 1]
            foreach key {wall cpu floor transients} {
                dict set single $key [expr {[dict get $single $key] + [dict get $figures $key]}]
            }
            dict set alone $place [dict get [::nisense::steps::our_points [dict get $figures log] \
                [list $edge] $edge $one $header] {0 0}]
        }
    } finally {
        set ::nisense::pool::cache_folder $saved
    }
    if {[dict get $sweep floor] <= 0} {
        return -code error "the sweep reported no transient analysis time"
    }
    dict set sweep worst [worst_errors [::nisense::steps::rows $ours $references $places \
        $levels $header $method $settings]]
    dict set single worst [worst_errors [::nisense::steps::rows $alone $references $places \
        $levels $header $method $settings]]
    dict unset sweep log
    dict unset reference log
    return [dict create cell $cell arc $label edge $edge points $points \
        sweep $sweep single $single reference $reference \
        bound_pct [dict get $settings bound_pct] bound_ps [dict get $settings bound_ps] \
        speedup [expr {[dict get $single wall] / [dict get $sweep wall]}] \
        over_floor [expr {[dict get $sweep wall] / [dict get $sweep floor]}] \
        sweep_transients [expr {[dict get $sweep transients] / double($points)}] \
        single_transients [expr {[dict get $single transients] / double($points)}]]
}
