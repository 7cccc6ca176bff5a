source [file join [file dirname [info script]] setup.tcl]
source [file join $::cases simulate_setup.tcl]

# The step control runs inside the deck, so these cases run a real arc deck's
# control block in ngspice with the circuit, the transients and the measures
# replaced by crossing times that move with the ceiling as the test sets them.

set data [kit_arc sky130_fd_sc_hd__a2111oi_1 A1 {A2 1 B1 0 C1 0 D1 0}]
set header [dict get $data header]
set derate [dict get $header slew_derate_from_library]
set levels [nisense::deck::levels $header [dict get $data roles] [dict get $data arc] rise]
set runs [scratch stepdoubling]

# a slew whose probe ceiling is 1 ps: a fortieth of its 40 ps edge
set slew [expr {0.04 / $derate / [dict get $header time_scale] * 1e-9}]

# The deck of GRID with its control block kept and everything that needs the
# cell stubbed: the delay runs DRIFT ps late per ps of ceiling, the slew
# crossings stay put EDGE ps apart, and with LOSE set a run at a ceiling above
# 1.5 ps loses its output crossing. The output ends on the far rail until the
# stop time reaches SETTLE times the point's first stop time.
proc stub_deck {grid drift {lose 0} {edge 60} {settle 1}} {
    set deck [arc_deck $::data rise $grid]
    set control [string range $deck [string first "\n.control" $deck] end]
    regexp -line {^\.param .*$} $deck params
    set late "1e-9 + 50e-12 + $drift * ceiling"
    set lines {}
    foreach line [split $control \n] {
        set indent [string range $line 0 [expr {[string length $line] - [string length [string trimleft $line]] - 1}]]
        switch -regexp -matchvar match -- [string trim $line] {
            {^tran } { continue }
            {^let tstop = 0$} { lappend lines $line "${indent}let firststop = 0" }
            {^while finished = 0$} { lappend lines "${indent}let firststop = tstop" $line }
            {^meas tran tin } { lappend lines "${indent}let tin = 1e-9" }
            {^meas tran qin } { lappend lines "${indent}let qin = 1e-15" }
            {^meas tran t(out|outlast) } {
                lappend lines "${indent}let t[lindex $match 1] = $late"
                if {$lose} {
                    lappend lines "${indent}if ceiling > 1.5e-12" "${indent}  let t[lindex $match 1] = -1" "${indent}end"
                }
            }
            {^meas tran t(hi|hilast) } { lappend lines "${indent}let t[lindex $match 1] = 1e-9 + 20e-12" }
            {^meas tran t(lo|lolast) } {
                lappend lines "${indent}let t[lindex $match 1] = 1e-9 + [expr {20 + $edge}]e-12"
            }
            {^meas tran t(w(\d+))(last)? } {
                # the ECSM crossings of the falling output stay put along its edge
                set at [expr {20 + $edge * (80 - [lindex $match 2]) / 60.0}]
                lappend lines "${indent}let t[lindex $match 1][lindex $match 3] = 1e-9 + ${at}e-12"
            }
            {^(set wavefile|wrdata) } { continue }
            {^let final = } {
                lappend lines "${indent}let final = [dict get $::levels high]" \
                    "${indent}if tstop >= $settle * firststop" \
                    "${indent}  let final = [dict get $::levels low]" \
                    "${indent}end"
            }
            default { lappend lines $line }
        }
    }
    return "* step-doubling stub\n$params\nv1 n 0 1\nr1 n 0 1k\n[join $lines \n]"
}

# Point lines of the stubbed deck as {i j} -> fields, with the measure's
# verdict on each point (ok or its error).
proc run_stub {name grid drift {lose 0} {edge 60} {settle 1}} {
    set folder [file join $::runs $name]
    file mkdir $folder
    nisense::util::write_file [file join $folder deck.sp] [stub_deck $grid $drift $lose $edge $settle]
    nisense::util::write_file [file join $folder .spiceinit] $::nisense::pool::spiceinit
    set log [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
    if {![regexp -line {^nisense end$} $log] || [regexp {rror|Warning} $log]} {
        return -code error "the stubbed deck did not run: $log"
    }
    set part [dict get [nisense::measure::sweeps $log rise] rise]
    set points [nisense::measure::points $part [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]]
    dict for {place values} $points {
        if {[catch {nisense::measure::point $values $::levels $::derate \
                [dict get [nisense::config::method] rail_tolerance] 1e-15} verdict]} {
            dict set points $place verdict $verdict
        } else {
            dict set points $place verdict ok
        }
    }
    return $points
}

proc ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

proc summary {values} {
    list [dict get $values transients] [ps [dict get $values tmax]] [ps [dict get $values out]] \
        [dict get $values converged] [ps [dict get $values spread]]
}

set one [dict create index_1 [list $slew] index_2 {0.005}]

test stepdoubling-1 {a pair that agrees at once keeps the finer run, not the check at twice the ceiling} {
    summary [dict get [run_stub once $one 0.2] {0 0}]
} {2 1.000 50.200 1 0.200}

test stepdoubling-2 {a ceiling that must halve twice converges on the last pair and keeps the finest run} {
    # gaps of 0.8, 0.4 and 0.2 ps against the 0.25 ps allowed at 50 ps
    set values [dict get [run_stub twice $one 0.8] {0 0}]
    list {*}[summary $values] [dict get $values verdict]
} {4 0.250 50.200 1 0.200 ok}

test stepdoubling-3 {a point that never converges fails with the spread of its last pair} {
    # gaps of 4, 2, 1 and 0.5 ps; halving stops after three
    set values [dict get [run_stub never $one 4.0] {0 0}]
    list {*}[summary $values] [string match "*did not converge*0.5 ps after 5 transients*" [dict get $values verdict]]
} {5 0.125 50.500 0 0.500 1}

test stepdoubling-4 {a check run that loses a crossing fails the point, though the kept run has them all} {
    set values [dict get [run_stub lost $one 0.2 1] {0 0}]
    list [dict get $values transients] [dict get $values converged] [ps [dict get $values out]] \
        [string match "*check run*lost a crossing*" [dict get $values verdict]]
} {2 0 50.200 1}

test stepdoubling-5 {the second point takes a fortieth of its neighbour's output transition, with no input term} {
    # the neighbour's 60 ps transition gives 1.5 ps, where the 40 ps input edge alone would give 1 ps
    set points [run_stub neighbour [dict create index_1 [list $slew] index_2 {0.005 0.01}] 0.0]
    list [ps [dict get $points {0 0} tmax]] [ps [dict get $points {0 1} tmax]]
} {1.000 1.500}

test stepdoubling-6 {a zero slew gives a zero probe ceiling, which is never run and fails the point} {
    set values [dict get [run_stub zero [dict create index_1 {0} index_2 {0.005}] 0.0] {0 0}]
    list [dict get $values transients] [string match "*no time-step ceiling*" [dict get $values verdict]]
} {0 1}

# the deck's own refusals, before any ngspice run

proc deck_error {edges {key ""} {value ""}} {
    set method [dict get $::data method]
    if {$key ne ""} {
        dict set method $key $value
    }
    catch {nisense::deck::arc [dict get $::data netlist] [dict get $::data roles] [dict get $::data arc] \
        $edges [dict get $::data header] $::one [dict get $::data corner] [dict get $::data kit] $method} message
    return $message
}

test stepdoubling-7 {a ceiling divisor of zero, or a negative one, is refused} {
    list [string match "*ceiling_divisor must be a positive number*" [deck_error rise ceiling_divisor 0]] \
        [string match "*ceiling_divisor must be a positive number*" [deck_error rise ceiling_divisor -40]] \
        [string match "*converge_ps must be a positive number*" [deck_error rise converge_ps 0.1x]]
} {1 1 1}

test stepdoubling-8 {a smallest positive divisor still gives a deck} {
    string match "* nisense arc sweep:*" [deck_error rise ceiling_divisor 1e-9]
} 1

test stepdoubling-9 {no edge, an unknown edge and a repeated edge are refused} {
    list [deck_error {}] [deck_error {rise up}] [deck_error {fall fall}]
} {{a deck needs at least one input edge} {unknown input edge up} {an input edge appears twice in fall fall}}

test stepdoubling-10 {a deck of both edges prints a sweep line for each, in order} {
    set deck [deck_error {fall rise}]
    list [regexp -all -line {^echo nisense sweep \d+$} $deck] \
        [regexp -inline -all -line {^alterparam vto = \S+$} $deck]
} {2 {{alterparam vto = 0} {alterparam vto = 1.8}}}

# the rerun and stop-time limits, just either side

test stepdoubling-11 {an output edge just under twenty probe ceilings reruns the point at a fortieth of that edge} {
    set values [dict get [run_stub rerun $one 0.0 0 19.9] {0 0}]
    list [dict get $values transients] [format %.4f [expr {[dict get $values tmax] * 1e12}]] \
        [dict get $values verdict]
} {3 0.4975 ok}

test stepdoubling-12 {an output edge just over twenty probe ceilings keeps the probe ceiling} {
    set values [dict get [run_stub norerun $one 0.0 0 20.1] {0 0}]
    list [dict get $values transients] [ps [dict get $values tmax]] [dict get $values verdict]
} {2 1.000 ok}

test stepdoubling-13 {an output that settles once its stop time has doubled twice passes} {
    # three main runs at 1617, 3233 and 6467 ps, then the check run
    set values [dict get [run_stub fourfold $one 0.2 0 60 4] {0 0}]
    list [dict get $values transients] [ps [dict get $values tstop]] [dict get $values verdict]
} {4 6466.670 ok}

test stepdoubling-14 {an output that needs a third doubling of its stop time fails its point} {
    set values [dict get [run_stub eightfold $one 0.2 0 60 8] {0 0}]
    list [dict get $values transients] [ps [dict get $values tstop]] [dict get $values final] \
        [dict get $values verdict]
} {3 6466.670 1.8 {failed measure of out}}

cleanupTests
