source [file join [file dirname [info script]] setup.tcl]

# The convergence rule runs inside the deck, so these cases run the deck's own
# comparison block in ngspice on crossing times set in the test.

set method [nisense::config::method]
set levels [dict create low 0.0 high 1.8 swing 1.8 out_edge fall ramp 1.6666667 \
    vin 0.9 vout 0.9 vlo 0.36 vhi 1.44]
set blocks [nisense::deck::blocks A Y $levels $method]
set runs [scratch convergence]

# worst gap over its allowance, and the gap, for a kept and a new output
# crossing (ps); the slew crossings and the transition are the same in both
proc compare {kept now} {
    set lines [list "* convergence rule" ".control" [dict get $::blocks init] \
        "let tin = 1e-9" \
        "let keepout = [expr {$kept * 1e-12}]" \
        "let tout = [expr {1e-9 + $now * 1e-12}]" \
        "let keeplo = 80e-12" "let tlo = 1.08e-9" \
        "let keephi = 20e-12" "let thi = 1.02e-9" \
        "let keeptransition = 60e-12" \
        [dict get $::blocks compare] \
        {echo "worst=$&worst spread=$&spread"} quit .endc .end]
    set folder [file join $::runs [incr ::count]]
    file mkdir $folder
    nisense::util::write_file [file join $folder deck.sp] [join $lines \n]\n
    set output [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
    if {![regexp {worst=(\S+) spread=(\S+)} $output -> worst spread] || [string match *rror* $output]} {
        return -code error "the comparison did not run: $output"
    }
    return [list [expr {$worst <= 1 ? "converged" : "apart"}] [format %.3f $worst]]
}

test convergence-1 {0.49 ps apart at 100 ps is inside 0.5%} {
    compare 100.0 100.49
} {converged 0.980}

test convergence-2 {0.51 ps apart at 100 ps is outside 0.5%} {
    compare 100.0 100.51
} {apart 1.020}

test convergence-3 {the same pairs in the other order} {
    list [lindex [compare 100.49 100.0] 0] [lindex [compare 100.51 100.0] 0]
} {converged apart}

test convergence-4 {0.09 ps apart at 10 ps is inside 0.1 ps} {
    compare 10.0 10.09
} {converged 0.900}

test convergence-5 {0.11 ps apart at 10 ps is outside 0.1 ps} {
    compare 10.0 10.11
} {apart 1.100}

test convergence-6 {the small pairs in the other order} {
    list [lindex [compare 10.09 10.0] 0] [lindex [compare 10.11 10.0] 0]
} {converged apart}

test convergence-7 {a slew crossing that moves is caught as well} {
    set lines [list "* convergence rule" ".control" [dict get $::blocks init] \
        "let tin = 1e-9" "let keepout = 50e-12" "let tout = 1.05e-9" \
        "let keeplo = 80e-12" "let tlo = 1.0805e-9" \
        "let keephi = 20e-12" "let thi = 1.02e-9" "let keeptransition = 60e-12" \
        [dict get $::blocks compare] {echo "worst=$&worst"} quit .endc .end]
    set folder [file join $::runs lo]
    file mkdir $folder
    nisense::util::write_file [file join $folder deck.sp] [join $lines \n]\n
    set output [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
    regexp {worst=(\S+)} $output -> worst
    expr {$worst > 1}
} 1

cleanupTests
