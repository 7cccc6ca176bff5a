source [file join [file dirname [info script]] setup.tcl]
source [file join $::cases simulate_setup.tcl]

set settings [nisense::steps::settings]
set method [nisense::config::method]

# ps as seconds
proc ps {value} {
    return [expr {$value * 1e-12}]
}

# the pass flag and the share to three places of OURS against REFERENCE (ps)
proc judged {ours reference} {
    set compared [nisense::steps::compare [ps $ours] [ps $reference] $::settings]
    return [list [dict get $compared pass] [format %.3f [dict get $compared share]]]
}

# the bound

test steps-bound-1 {0.5% of 100 ps allows 0.5 ps: just inside passes, above and below} {
    list [judged 100.499 100] [judged 99.501 100]
} {{1 0.998} {1 0.998}}

test steps-bound-2 {0.5% of 100 ps: just past fails, above and below} {
    list [judged 100.501 100] [judged 99.499 100]
} {{0 1.002} {0 1.002}}

test steps-bound-3 {the floor of 0.2 ps: just inside passes, above and below} {
    list [judged 10.1996 10] [judged 9.8004 10]
} {{1 0.998} {1 0.998}}

test steps-bound-4 {the floor of 0.2 ps: just past fails, above and below} {
    list [judged 10.2004 10] [judged 9.7996 10]
} {{0 1.002} {0 1.002}}

test steps-bound-5 {the larger of share and floor is allowed, on both sides of 40 ps} {
    # 0.25 ps passes at 60 ps (0.3 allowed) where the floor alone fails it,
    # and 0.15 ps at 20 ps (0.2 allowed) where the share alone fails it
    list [judged 60.25 60] [judged 20.15 20]
} {{1 0.833} {1 0.750}}

test steps-bound-6 {the bound is taken from the reference, not from our value} {
    # 0.5% of 100 is 0.5, of 100.6 it would be 0.503
    lindex [judged 100 100.503] 0
} 0

test steps-bound-7 {a value that is not a number fails} -body {
    nisense::steps::compare fail [ps 10] $::settings
} -returnCodes error -result {not a number: fail}

# the worst row

test steps-worst-1 {the worst of unequal shares, greater one first} {
    dict get [nisense::steps::worst {{name a share 0.9} {name b share 0.2}}] name
} a

test steps-worst-2 {the worst of unequal shares, greater one last} {
    dict get [nisense::steps::worst {{name a share 0.2} {name b share 0.9}}] name
} b

test steps-worst-3 {the worst by another key, in both orders} {
    list [dict get [nisense::steps::worst {{name a delay_share 0.1} {name b delay_share 0.3}} delay_share] name] \
        [dict get [nisense::steps::worst {{name a delay_share 0.3} {name b delay_share 0.1}} delay_share] name]
} {b a}

test steps-worst-4 {no rows to pick from fails} -body {
    nisense::steps::worst {}
} -returnCodes error -result {no rows to pick the worst from}

# the point rule

test steps-places-1 {the committed rule on a 7 by 7 grid: corners, centre, first row and last column} {
    nisense::steps::places 7 7 [dict get $::settings points]
} {{0 0} {0 1} {0 2} {0 3} {0 4} {0 5} {0 6} {1 6} {2 6} {3 3} {3 6} {4 6} {5 6} {6 0} {6 6}}

test steps-places-2 {the committed rule on an 8 by 5 grid follows the grid} {
    set places [nisense::steps::places 8 5 [dict get $::settings points]]
    list [llength $places] $places
} {14 {{0 0} {0 1} {0 2} {0 3} {0 4} {1 4} {2 4} {3 2} {3 4} {4 4} {5 4} {6 4} {7 0} {7 4}}}

test steps-places-3 {a one-point grid gives its one point once} {
    nisense::steps::places 1 1 [dict get $::settings points]
} {{0 0}}

test steps-places-4 {an index past the grid fails} -body {
    nisense::steps::places 7 7 {corners {row 7}}
} -returnCodes error -result {row index 7 is not one of the grid's 7}

test steps-places-5 {the last index of the grid is accepted, by number and as end} {
    nisense::steps::places 7 3 {{row 6} {column end}}
} {{1 2} {2 2} {3 2} {4 2} {5 2} {6 1}}

test steps-places-8 {a rule that picks no point of the grid fails} -body {
    nisense::steps::places 7 2 {{row 6}}
} -returnCodes error -result {the point rule picks no point}

test steps-places-6 {garbled or unknown items of the rule fail} {
    set outcomes {}
    foreach rule {{{row x}} {{row}} {{corners 1}} {middle} {{column -1}} {{row end-1}}} {
        lappend outcomes [catch {nisense::steps::places 7 7 $rule}]
    }
    set outcomes
} {1 1 1 1 1 1}

test steps-places-7 {a grid without points fails} -body {
    nisense::steps::places 0 7 {corners}
} -returnCodes error -result {a grid of 0 by 7 points has no points}

# settings

test steps-settings-1 {the committed settings: two decks of both edges, a 400th and 1e-5} {
    list [llength [dict get $::settings decks]] [dict get $::settings reference_divisor] \
        [dict get $::settings reference_reltol] [dict get $::settings bound_pct] [dict get $::settings bound_ps]
} {2 400 1e-5 0.5 0.2}

test steps-settings-2 {a missing, zero or garbled setting fails} {
    set outcomes {}
    foreach change {{reference_divisor 0} {bound_ps -0.2} {bound_pct x} {decks {}}
            {decks {{cell c arc a}}} {decks {{cell c arc a edges {rise rise}}}}
            {decks {{cell c arc a edges up}}}} {
        lappend outcomes [catch {nisense::steps::check_settings [dict merge $::settings $change]}]
    }
    lappend outcomes [catch {nisense::steps::check_settings [dict remove $::settings reference_reltol]}]
    set outcomes
} {1 1 1 1 1 1 1 1}

# logs: a 2 by 2 grid with a falling output, whose reference misses
# at point 1 0 by 0.6 ps of transition where 0.303 ps is allowed

set grid {index_1 {0.01 0.1} index_2 {0.001 0.01}}
set header {time_scale 1e-9 load_scale 1e-12 slew_derate_from_library 1.0}
set levels {low 0.0 high 1.8 swing 1.8 out_edge fall}
set places [nisense::steps::places 2 2 [dict get $settings points]]
set ours [nisense::steps::our_points [nisense::util::slurp [file join $::cases steps_ours.txt]] \
    fall fall $grid $header]

proc compared {name} {
    return [nisense::steps::compare_edge $::ours [file join $::cases $name] $::places \
        $::grid $::levels $::header $::method $::settings]
}

proc shares {rows} {
    set list {}
    foreach row $rows {
        lappend list [format "%d,%d %.3f %.3f" [dict get $row i] [dict get $row j] \
            [dict get $row delay_share] [dict get $row transition_share]]
    }
    return $list
}

test steps-log-1 {every chosen point is compared, delay and transition apart} {
    shares [compared steps_reference.txt]
} {{0,0 0.500 0.000} {0,1 0.797 0.000} {1,0 0.000 1.980} {1,1 0.501 0.000}}

test steps-log-2 {the miss is the worst point, and the check fails on it} {
    set rows [compared steps_reference.txt]
    set worst [nisense::steps::worst $rows]
    list [dict get $worst i] [dict get $worst j] \
        [nisense::steps::passed [dict create rows $rows problems {}]] \
        [nisense::steps::passed [dict create rows [lrange $rows 0 1] problems {}]]
} {1 0 0 1}

test steps-log-3 {a reference log without one of its points fails} -body {
    compared steps_reference_missing.txt
} -returnCodes error -result {no line for point 0 2}

test steps-log-4 {a reference log with a garbled field fails} -body {
    compared steps_reference_garbled.txt
} -returnCodes error -result {line 1: garbled field lo}

test steps-log-5 {a missing reference log fails} -body {
    compared steps_reference_none.txt
} -returnCodes error -match glob -result {cannot read */steps_reference_none.txt}

test steps-log-6 {a reference point that ran another slew than its place fails} -body {
    set log [string map {"point 0 2 1E-10" "point 0 2 1E-11"} \
        [nisense::util::slurp [file join $::cases steps_reference.txt]]]
    nisense::steps::reference_points $log $::places $::grid $::header
} -returnCodes error -result {reference point 2 ran slew 1E-11, point 1 0 of the grid is 1e-10}

test steps-log-7 {a point our own run lacks fails} -body {
    nisense::steps::rows [dict remove $::ours {1 1}] \
        [nisense::steps::reference_points [nisense::util::slurp [file join $::cases steps_reference.txt]] \
            $::places $::grid $::header] \
        $::places $::levels $::header $::method $::settings
} -returnCodes error -result {our run has no point 1 1}

test steps-log-8 {a reference line parses with the reference's fields and not with an arc deck's} {
    set log [nisense::util::slurp [file join $::cases steps_reference.txt]]
    list [catch {nisense::measure::points $log 1 4} message] $message \
        [dict size [nisense::measure::points $log 1 4 $nisense::steps::reference_fields]]
} {1 {line 1: point 0 0 has no converged} 4}

test steps-log-9 {nothing compared, or a deck that could not be compared, fails the check} {
    list [nisense::steps::passed {rows {} problems {}}] \
        [nisense::steps::passed [dict create rows [lrange [compared steps_reference.txt] 0 1] \
            problems {{nokit cell: no such deck}}]]
} {0 0}

test steps-log-10 {a failed run fails with its reason} -body {
    nisense::steps::passed_log "our deck x" {ok 0 reason {ngspice exited with status 1}}
} -returnCodes error -result {our deck x failed: ngspice exited with status 1}

# the reference deck

set data [kit_arc sky130_fd_sc_hd__a2111oi_1 A1 {A2 1 B1 0 C1 0 D1 0}]
set kit_header [dict get $data header]
set one [sub_grid [dict get $data grid] 3 3]

# a reference deck of the one point of ONE, from our point with an output
# 20%-80% time of OUTPUT ps
proc reference_text {output {extra {}}} {
    set values [dict merge [dict create lo 1e-10 hi [expr {1e-10 + [ps $output]}] tstop 7e-10] $extra]
    return [nisense::steps::reference_deck $::data [dict get $::data arc] rise $::kit_header $::one \
        [dict get $::data corner] [dict get $::data kit] $::method {{0 0}} [dict create {0 0} $values] \
        $::settings]
}

proc ceiling_of {deck} {
    regexp -line {^compose ceilings values (\S+)$} $deck -> value
    return [format %.4g $value]
}

test steps-deck-1 {the ceiling is a 400th of the output's 20%-80% time when that is the faster} {
    # the input's 20%-80% time at this point is 122.474 ps
    ceiling_of [reference_text 60]
} 1.5e-13

test steps-deck-2 {the ceiling is a 400th of the input's 20%-80% time when that is the faster} {
    ceiling_of [reference_text 200]
} 3.062e-13

test steps-deck-3 {the reference runs to our stop time with reltol 1e-5 set after each reset} {
    set deck [reference_text 60]
    list [string match "* nisense reference: *" [lindex [split $deck \n] 0]] \
        [regexp -line {^compose stops values 7e-10$} $deck] \
        [regexp {\n  reset\n\n[^\n]*\n  option reltol=1e-05\n  tran \$&ceiling \$&tstop 0 \$&ceiling\n} $deck] \
        [regexp -all -line {^\s*tran } $deck] [regexp -all {nisense arc sweep} $deck]
} {1 1 1 1 0}

test steps-deck-4 {our point without a slew crossing gives no reference deck} -body {
    reference_text 60 {hi fail}
} -returnCodes error -result {our point 0 0 has no hi (fail)}

test steps-deck-5 {a place outside the grid gives no reference deck} -body {
    nisense::steps::reference_deck $::data [dict get $::data arc] rise $::kit_header $::one \
        [dict get $::data corner] [dict get $::data kit] $::method {{0 1}} {} $::settings
} -returnCodes error -result {point 0 1 lies outside the grid}

# In ngspice: our deck and the reference at one grid point (slew 122 ps,
# load 3.9 fF), one input edge.

test steps-ngspice-1 {our one-point deck lies within the bound of its reference} {
    set runs [scratch steps-ngspice]
    set deck [arc_deck $::data rise $::one]
    set log [dict get [pool_logs [dict create ours [dict create folder [file join $runs ours] \
        deck $deck points 1]] 1] ours]
    set ours [nisense::steps::our_points $log rise rise $::one $::kit_header]
    set deck [nisense::steps::reference_deck $::data [dict get $::data arc] rise $::kit_header $::one \
        [dict get $::data corner] [dict get $::data kit] $::method {{0 0}} $ours $::settings]
    set log [dict get [pool_logs [dict create reference [dict create folder [file join $runs reference] \
        deck $deck points 1]] 1] reference]
    nisense::util::write_file [file join $runs reference.log] $log
    set levels [nisense::deck::levels $::kit_header [dict get $::data roles] [dict get $::data arc] rise]
    set rows [nisense::steps::compare_edge $ours [file join $runs reference.log] {{0 0}} $::one \
        $levels $::kit_header $::method $::settings]
    set row [lindex $rows 0]
    list [llength $rows] [expr {[dict get $row share] <= 1}] \
        [expr {[dict get $row reference_delay] > 0 && [dict get $row reference_transition] > 0}]
} {1 1 1}

cleanupTests
