source [file join [file dirname [info script]] setup.tcl]

# The convergence rule runs inside the deck, so these cases run the deck's own
# comparison block in ngspice on crossing times set in the test.

set method [nisense::config::method]
set levels [dict create low 0.0 high 1.8 swing 1.8 out_edge fall ramp 1.6666667 \
    vin 0.9 vout 0.9 vlo 0.36 vhi 1.44]
set blocks [nisense::deck::blocks A Y $levels $method]
set runs [scratch convergence]

# Worst gap over its allowance, and that gap in ps, for kept and new crossing
# times given in ps after the input crossing, compared by BLOCKS (every first
# crossing when not given). The transition follows from lo and hi. An ECSM
# crossing not given stays at 200 ps in both runs.
proc crossings {kept now {blocks ""}} {
    if {$blocks eq ""} {
        set blocks $::blocks
    }
    set lines [list "* convergence rule" ".control" [dict get $blocks init] "let tin = 1e-9"]
    foreach {name level} [nisense::deck::ecsm_points $::levels] {
        foreach which {kept now} {
            if {![dict exists [set $which] $name]} {
                dict set $which $name 200.0
            }
        }
    }
    foreach name [concat {out lo hi} [dict keys [nisense::deck::ecsm_points $::levels]]] {
        lappend lines "let keep$name = [expr {[dict get $kept $name] * 1e-12}]" \
            "let t$name = [expr {1e-9 + [dict get $now $name] * 1e-12}]"
    }
    lappend lines "let keeptransition = [expr {abs([dict get $kept hi] - [dict get $kept lo]) * 1e-12}]" \
        [dict get $blocks compare] \
        {echo "worst=$&worst spread=$&spread"} quit .endc .end
    set folder [file join $::runs [incr ::count]]
    file mkdir $folder
    nisense::util::write_file [file join $folder deck.sp] [join $lines \n]\n
    set output [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
    if {![regexp {worst=(\S+) spread=(\S+)} $output -> worst spread] || [string match *rror* $output]} {
        return -code error "the comparison did not run: $output"
    }
    return [list [expr {$worst <= 1 ? "converged" : "apart"}] [format %.3f $worst] \
        [format %.3f [expr {$spread * 1e12}]]]
}

# the same for an output crossing alone, slew crossings and transition kept
proc compare {kept now} {
    lrange [crossings [dict create out $kept lo 80.0 hi 20.0] \
        [dict create out $now lo 80.0 hi 20.0]] 0 1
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
        "let keephi = 20e-12" "let thi = 1.02e-9" "let keeptransition = 60e-12"]
    foreach {name level} [nisense::deck::ecsm_points $::levels] {
        lappend lines "let keep$name = 200e-12" "let t$name = 1.2e-9"
    }
    lappend lines [dict get $::blocks compare] {echo "worst=$&worst"} quit .endc .end
    set folder [file join $::runs lo]
    file mkdir $folder
    nisense::util::write_file [file join $folder deck.sp] [join $lines \n]\n
    set output [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
    regexp {worst=(\S+)} $output -> worst
    expr {$worst > 1}
} 1

# Each slew crossing moved on its own, with lo and hi shifted together so the
# transition stays put. Only the moved crossing can then push worst past 1.

test convergence-8 {lo 0.16 ps late at 30 ps is past its 0.15 ps, hi at 90 ps is not} {
    crossings {out 50.0 lo 30.0 hi 90.0} {out 50.0 lo 30.16 hi 90.16}
} {apart 1.067 0.160}

test convergence-9 {lo 0.14 ps late at 30 ps is inside its 0.15 ps} {
    crossings {out 50.0 lo 30.0 hi 90.0} {out 50.0 lo 30.14 hi 90.14}
} {converged 0.933 0.140}

test convergence-10 {hi 0.16 ps late at 30 ps is past its 0.15 ps, lo at 90 ps is not} {
    crossings {out 50.0 lo 90.0 hi 30.0} {out 50.0 lo 90.16 hi 30.16}
} {apart 1.067 0.160}

test convergence-11 {hi 0.14 ps late at 30 ps is inside its 0.15 ps} {
    crossings {out 50.0 lo 90.0 hi 30.0} {out 50.0 lo 90.14 hi 30.14}
} {converged 0.933 0.140}

# out (0.25 ps allowed) and lo (0.1 ps allowed) both past their allowance,
# the larger ratio once first in the compared order and once second

test convergence-12 {out at four times its allowance wins over lo at three} {
    crossings {out 50.0 lo 20.0 hi 80.0} {out 51.0 lo 20.3 hi 80.3}
} {apart 4.000 1.000}

test convergence-13 {lo at three times its allowance wins over out at two} {
    crossings {out 50.0 lo 20.0 hi 80.0} {out 50.5 lo 20.3 hi 80.3}
} {apart 3.000 0.300}

# every ECSM crossing is held to the same rule: w98 at 200 ps has 1 ps

test convergence-14 {an ECSM crossing 0.99 ps apart at 200 ps is inside 0.5%} {
    crossings {out 50.0 lo 80.0 hi 20.0 w98 200.0} {out 50.0 lo 80.0 hi 20.0 w98 200.99}
} {converged 0.990 0.990}

test convergence-15 {an ECSM crossing 1.01 ps apart at 200 ps is outside 0.5%} {
    crossings {out 50.0 lo 80.0 hi 20.0 w2 200.0} {out 50.0 lo 80.0 hi 20.0 w2 201.01}
} {apart 1.010 1.010}

test convergence-16 {an early ECSM crossing is held to 0.1 ps} {
    crossings {out 50.0 lo 80.0 hi 20.0 w5 5.0} {out 50.0 lo 80.0 hi 20.0 w5 5.11}
} {apart 1.100 0.110}

# An unseen point reads its delay and transition alone, so its deck compares
# out, lo, hi and the transition. w98 here lies 20 ps before the input's
# crossing, where 0.1 ps is allowed.

set only [nisense::deck::blocks A Y $levels $method "" {out lo hi}]

test convergence-17 {with out, lo and hi alone an ECSM crossing far past its allowance does not count} {
    list [crossings {out 50.0 lo 80.0 hi 20.0 w5 5.0} {out 50.0 lo 80.0 hi 20.0 w5 5.11} $only] \
        [crossings {out 50.0 lo 80.0 hi 20.0 w98 -20.0} {out 50.0 lo 80.0 hi 20.0 w98 -20.54} $only] \
        [crossings {out 50.0 lo 80.0 hi 20.0 w98 -20.0} {out 50.0 lo 80.0 hi 20.0 w98 -20.54}]
} {{converged 0.000 0.000} {converged 0.000 0.000} {apart 5.400 0.540}}

test convergence-18 {with out, lo and hi alone, out 0.51 ps apart at 100 ps is outside 0.5%} {
    crossings {out 100.0 lo 80.0 hi 20.0 w98 -20.0} {out 100.51 lo 80.0 hi 20.0 w98 -20.54} $only
} {apart 1.020 0.510}

test convergence-19 {with out, lo and hi alone, out 0.49 ps apart at 100 ps is inside 0.5%} {
    crossings {out 100.0 lo 80.0 hi 20.0 w98 -20.0} {out 100.49 lo 80.0 hi 20.0 w98 -20.54} $only
} {converged 0.980 0.490}

# lo later and hi earlier, each inside its own allowance (0.4 ps and 0.1 ps),
# so that only the 60 ps transition (0.3 ps allowed) can push worst past 1

test convergence-20 {with out, lo and hi alone, a transition 0.31 ps longer is outside 0.5%} {
    crossings {out 50.0 lo 80.0 hi 20.0} {out 50.0 lo 80.22 hi 19.91} $only
} {apart 1.033 0.310}

test convergence-21 {with out, lo and hi alone, a transition 0.29 ps longer is inside 0.5%} {
    crossings {out 50.0 lo 80.0 hi 20.0} {out 50.0 lo 80.20 hi 19.91} $only
} {converged 0.967 0.290}

test convergence-22 {a name that is not a first crossing fails} {
    set messages {}
    foreach name {w1 outlast transition} {
        catch {nisense::deck::blocks A Y $levels $method "" [list out $name]} message
        lappend messages $message
    }
    set messages
} {{w1 is not a first crossing that convergence can compare} {outlast is not a first crossing that convergence can compare} {transition is not a first crossing that convergence can compare}}

test convergence-23 {with out, lo and hi alone the comparison names no ECSM crossing, and every one without} {
    list [lsort -unique [regexp -all -inline {keep\w+} [dict get $only compare]]] \
        [regexp {\mw\d} [dict get $only compare]] [regexp {keepw\d} [dict get $only save]] \
        [regexp {keepw\d} [dict get $only init]] \
        [llength [lsort -unique [regexp -all -inline {keepw\d+} [dict get $blocks compare]]]]
} {{keephi keeplo keepout keeptransition} 0 0 0 13}

test convergence-24 {with out, lo and hi alone every crossing is still measured and printed} {
    list [expr {[dict get $only measures] eq [dict get $blocks measures]}] \
        [expr {[dict get $only texts] eq [dict get $blocks texts]}] \
        [expr {[dict get $only fields] eq [dict get $blocks fields]}]
} {1 1 1}

cleanupTests
