source [file join [file dirname [info script]] setup.tcl]
source [file join $::cases simulate_setup.tcl]

# three-state benches of ebufn_8

set cell sky130_fd_sc_hd__ebufn_8

# Everything a deck of CELL needs, with its three-state arcs by label.
proc three_state_data {cell} {
    set kit [nisense::config::kit]
    set corner [nisense::config::corner tt]
    set header [nisense::header::read [dict get $corner liberty]]
    set data [nisense::characterise::prepare $cell $corner $kit $header]
    set arcs {}
    foreach arc [dict get $data three_state] {
        dict set arcs [nisense::arcs::label $arc] $arc
    }
    return [dict merge $data [dict create kit $kit corner $corner header $header \
        method [nisense::config::method] by_label $arcs]]
}

proc disable_deck {data label slews} {
    return [nisense::deck::disable [dict get $data netlist] [dict get $data roles] \
        [dict get $data by_label $label] [dict get $data header] $slews \
        [dict get $data corner] [dict get $data kit] [dict get $data method]]
}

# A disable deck whose cell is replaced by a current source from VPWR into
# the held output, so that the held current follows the PWL given as
# time-current pairs, at the one slew SLEW (ns).
proc fake_disable_deck {data slew pwl} {
    set deck [disable_deck $data TE_B-Z@A~three_state_disable [list $slew]]
    set line [lindex [regexp -inline -line {^xdut .*$} $deck] 0]
    if {$line eq ""} {
        return -code error "the disable deck places no xdut"
    }
    return [string map [list $line "ifake VPWR Z pwl($pwl)"] $deck]
}

# The log of one deck run through the pool with POINTS point lines.
proc one_log {name deck points} {
    set folder [scratch $name]
    set jobs [dict create $name [dict create folder $folder deck $deck points $points]]
    set results [nisense::pool::run $jobs 1]
    set result [dict get $results $name]
    if {![dict get $result ok]} {
        return -code error "the deck failed: [dict get $result reason]"
    }
    return [dict get $result log]
}

set data [three_state_data $cell]
set header [dict get $data header]

# the disable bench on ebufn_8 at the fastest and slowest slews

test threestate-disable-1 {0-to-Z is positive and 1-to-Z changes sign between 10 ps and 1.5 ns} {
    set folder [scratch threestate-disable]
    set jobs {}
    foreach label {TE_B-Z@!A~three_state_disable TE_B-Z@A~three_state_disable} name {zero one} {
        dict set jobs $name [dict create folder [file join $folder $name] \
            deck [disable_deck $data $label {0.01 1.5}] points 2]
    }
    set logs [pool_logs $jobs 2]
    set signs {}
    foreach name {zero one} {
        set delays [dict get [nisense::measure::disable [dict get $logs $name] 2 $header {0.01 1.5}] delay]
        foreach slew {0.01 1.5} delay $delays {
            puts [format "ebufn_8 disable %s-to-Z at %s ns: %+.1f ps" [expr {$name eq "zero" ? 0 : 1}] \
                $slew [expr {$delay * 1e12}]]
            lappend signs [expr {$delay > 0 ? "+" : "-"}]
        }
    }
    set signs
} {+ + + -}

test threestate-disable-2 {a held current that never falls through 10% fails with that reason} -body {
    set log [one_log threestate-never [fake_disable_deck $data 0.1 "0 1m 1n 1m 2n 0.5m"] 1]
    nisense::measure::disable $log 1 $header {0.1}
} -returnCodes error -match glob -result {point 0 (slew * s): the held current never falls through 10% of its 0.001 A before the edge*}

test threestate-disable-3 {a current that dips below 10% and recovers gives the time of its last fall} {
    # the ramp's threshold crossing comes at 0.05 ns plus half of 0.1 ns / 0.6
    set log [one_log threestate-dip [fake_disable_deck $data 0.1 \
        "0 1m 0.1n 1m 0.15n 0.02m 0.2n 0.02m 0.25n 1m 0.3n 1m 0.4n 0"] 1]
    set delay [lindex [dict get [nisense::measure::disable $log 1 $header {0.1}] delay] 0]
    # the last fall passes 0.1 mA at 0.3 ns + 0.9 x 0.1 ns
    set expected [expr {0.39e-9 - (0.05e-9 + 0.5 * 0.1e-9 / 0.6)}]
    expr {abs($delay - $expected) < 0.05e-12 ? "last fall" : "$delay s against $expected s"}
} {last fall}

# the disable deck's log, read

set disable_line "nisense point 0 0 1e-11 0 in=5.8e-11 delay=-3.2e-11 before=0.0004 after=1e-08 qin=-1.6e-14 tmax=2.5e-13 tstop=5.6e-10 transients=2 converged=1 spread=2e-15"

proc disable_log {line} {
    return "nisense sweep 0\n$line\nnisense end\n"
}

test threestate-read-1 {a negative delay is read with its sign} {
    dict get [nisense::measure::disable [disable_log $disable_line] 1 $header {0.01}] delay
} -3.2e-11

test threestate-read-2 {a point without a ceiling fails as such} -body {
    nisense::measure::disable [disable_log [string map {tmax=2.5e-13 tmax=0} $disable_line]] 1 $header
} -returnCodes error -match glob -result {*has no time-step ceiling*}

test threestate-read-3 {a failed fall with the current cut off fails as a failed measure} -body {
    nisense::measure::disable [disable_log [string map {delay=-3.2e-11 delay=fail} $disable_line]] 1 $header
} -returnCodes error -match glob -result {*failed measure of delay}

test threestate-read-4 {a garbled field fails} -body {
    nisense::measure::disable [disable_log [string map {delay=-3.2e-11 delay=-3.2e-1x} $disable_line]] 1 $header
} -returnCodes error -match glob -result {*delay is not a number*}

test threestate-read-5 {a missing point fails} -body {
    nisense::measure::disable [disable_log $disable_line] 2 $header
} -returnCodes error -result {no line for point 1 0}

test threestate-read-6 {a point at another slew than its grid's fails} -body {
    nisense::measure::disable [disable_log $disable_line] 1 $header {0.02}
} -returnCodes error -result {point 0 ran slew 1e-11 s, the grid gives 2e-11 s}

test threestate-read-7 {a pair of ceilings that disagrees fails the point} -body {
    nisense::measure::disable [disable_log [string map {converged=1 converged=0 spread=2e-15 spread=3e-13} $disable_line]] 1 $header
} -returnCodes error -match glob -result {*did not converge*0.3 ps*}

# The held current at the end of the run just under and just over a tenth
# of its value before the edge, for a 0-to-Z point (A=0, fast slew) and a
# 1-to-Z point (A=1, slow slew) with unequal currents. The deck prints the
# magnitude of i(vhold), so both are positive. A point over a tenth prints
# as the deck leaves it, with no crossing measured and its stop time doubled
# twice.

set zero_settled "nisense point 0 0 1e-11 0 in=5.83e-11 delay=4.36e-11 before=0.00062 after=6.138e-05 qin=-1.6e-14 tmax=2.5e-13 tstop=5.6e-10 transients=2 converged=1 spread=2e-15"
set zero_held "nisense point 0 0 1e-11 0 in=fail delay=fail before=0.00062 after=6.262e-05 qin=0 tmax=2.5e-13 tstop=2.24e-09 transients=3 converged=0 spread=-1"
set one_settled "nisense point 0 0 1.5e-09 0 in=1.3e-09 delay=-1.083e-10 before=0.0004 after=3.96e-05 qin=-2.1e-14 tmax=3.75e-11 tstop=3.1e-09 transients=2 converged=1 spread=4e-14"
set one_held "nisense point 0 0 1.5e-09 0 in=fail delay=fail before=0.0004 after=4.04e-05 qin=0 tmax=3.75e-11 tstop=1.24e-08 transients=3 converged=0 spread=-1"

test threestate-tenth-1 {0-to-Z: a current at 0.099 of its value before the edge passes with its delay} {
    dict get [nisense::measure::disable [disable_log $zero_settled] 1 $header {0.01}] delay
} 4.36e-11

test threestate-tenth-2 {1-to-Z: a current at 0.099 of its value before the edge passes with its negative delay} {
    dict get [nisense::measure::disable [disable_log $one_settled] 1 $header {1.5}] delay
} -1.083e-10

test threestate-tenth-3 {0-to-Z: a current at 0.101 of its value before the edge fails with that reason} -body {
    nisense::measure::disable [disable_log $zero_held] 1 $header {0.01}
} -returnCodes error -result {point 0 (slew 1e-11 s): the held current never falls through 10% of its 0.00062 A before the edge (6.262e-05 A at the end)}

test threestate-tenth-4 {1-to-Z: a current at 0.101 of its value before the edge fails with that reason} -body {
    nisense::measure::disable [disable_log $one_held] 1 $header {1.5}
} -returnCodes error -result {point 0 (slew 1.5e-09 s): the held current never falls through 10% of its 0.0004 A before the edge (4.04e-05 A at the end)}

test threestate-tenth-5 {a negative current before the edge fails, because the deck prints magnitudes} -body {
    nisense::measure::disable [disable_log [string map {before=0.0004 before=-0.0004 after=3.96e-05 after=-3.96e-05} $one_settled]] 1 $header {1.5}
} -returnCodes error -result {point 0 (slew 1.5e-09 s): no current flows through the held output before the edge}

test threestate-tenth-6 {a negative current after the edge fails, though it lies below a tenth of the current before} -body {
    nisense::measure::disable [disable_log [string map {after=3.96e-05 after=-3.96e-05} $one_settled]] 1 $header {1.5}
} -returnCodes error -result {point 0 (slew 1.5e-09 s): the held current after the edge is negative (-3.96e-05 A), where the deck prints its magnitude}

# the deck itself

test threestate-deck-1 {the disable deck's ceiling is a fortieth of the input's 20% to 80% time} {
    set deck [disable_deck $data TE_B-Z@A~three_state_disable {0.01}]
    list [regexp -line {^  let ceiling = edge2080 / 40$} $deck] [regexp -line {^vhold Z 0 0\.9$} $deck] \
        [regexp -line {meas tran tcut when iheld=\$&threshold fall=last from=5e-11$} $deck]
} {1 1 1}

test threestate-deck-2 {a zero ceiling divisor is refused before any deck is written} -body {
    nisense::deck::disable [dict get $data netlist] [dict get $data roles] \
        [dict get $data by_label TE_B-Z@A~three_state_disable] $header {0.01} \
        [dict get $data corner] [dict get $data kit] [dict replace [dict get $data method] ceiling_divisor 0]
} -returnCodes error -result {method setting ceiling_divisor must be a positive number, not 0}

test threestate-deck-3 {an enable deck starts its output at the other rail} {
    set found {}
    foreach label {TE_B-Z@A~three_state_enable TE_B-Z@!A~three_state_enable} {
        set arc [dict get $data by_label $label]
        set deck [nisense::deck::arc [dict get $data netlist] [dict get $data roles] $arc \
            [list [dict get $arc input_edge]] $header [dict get $data grids Z] \
            [dict get $data corner] [dict get $data kit] [dict get $data method]]
        lappend found [lindex [regexp -inline -line {^\.ic .*$} $deck] 0] \
            [nisense::deck::output_edge $arc [dict get $arc input_edge]]
    }
    set found
} {{.ic v(Z)=0} rise {.ic v(Z)=1.8} fall}

test threestate-deck-4 {a deck with a negative external capacitor is refused before ngspice runs} -body {
    set arc [dict get $data by_label TE_B-Z@A~three_state_enable]
    set grid [dict create index_1 {0.01 0.1} index_2 {-0.00245 0.0005}]
    nisense::deck::arc [dict get $data netlist] [dict get $data roles] $arc {fall} $header $grid \
        [dict get $data corner] [dict get $data kit] [dict get $data method]
} -returnCodes error -match glob -result {*a deck places no load of -0.00245, because ngspice stops or hangs on a capacitor that is not positive}

test threestate-deck-5 {Z's deck grid holds the kit's external loads, not its timing index} {
    set grid [dict get $data grids Z]
    list [lindex [dict get $grid index_2] 0] [lindex [dict get $data kit_grids Z index_2] 0]
} {0.0005000000 0.0005000000}

# the input edges each kind of arc is timed for

test threestate-edges-1 {a combinational arc takes both input edges, a three-state arc the edge that causes it} {
    list [nisense::arcs::edges [dict create input A output Z timing_type combinational]] \
        [nisense::arcs::edges [dict get $data by_label TE_B-Z@A~three_state_enable]] \
        [nisense::arcs::edges [dict get $data by_label TE_B-Z@A~three_state_disable]]
} {{rise fall} fall rise}

# the written index of a pin with its own capacitance

test threestate-loads-1 {a three-state output's loads gain the pin's capacitance, another output's do not} {
    set grid [dict create index_1 {0.01} index_2 {0.0005 0.0015}]
    lmap output {Z Y} {
        lmap load [nisense::characterise::written_loads $grid {Z {capacitance 0.0127}} $output] {format %.6g $load}
    }
} {{0.0132 0.0142} {0.0005 0.0015}}

# the charge of Z with its driver off, against a small-signal sweep

test threestate-charge-1 {the pin-charge log gives the largest charge of each edge over the swing} {
    set log "nisense point 0 0 1e-10 0 q=-1.8e-14 final=1.8\nnisense point 1 0 1e-10 0 q=1.9e-14 final=0\nnisense point 2 0 1e-10 0 q=-2.16e-14 final=1.8\nnisense point 3 0 1e-10 0 q=1.8e-14 final=0\nnisense end\n"
    set levels [dict create low 0.0 high 1.8 swing 1.8]
    set caps [nisense::measure::pin_charge $log 4 $levels 0.01]
    list [format %.3g [dict get $caps rise_capacitance]] [format %.3g [dict get $caps fall_capacitance]] \
        [format %.3g [dict get $caps capacitance]]
} {1.2e-14 1.06e-14 1.2e-14}

test threestate-charge-2 {a pin that does not reach its rail fails} -body {
    set log "nisense point 0 0 1e-10 0 q=-1.8e-14 final=1.7\nnisense point 1 0 1e-10 0 q=1.9e-14 final=0\nnisense end\n"
    nisense::measure::pin_charge $log 2 [dict create low 0.0 high 1.8 swing 1.8] 0.01
} -returnCodes error -match glob -result {point 0: the pin ends at 1.7 V, not at its rail}

test threestate-charge-3 {Z's charge with the driver off is within 25% of an AC sweep in the off state} {
    set states [dict get $data floating Z]
    set deck [nisense::deck::pin_charge [dict get $data netlist] [dict get $data roles] Z \
        [list [lindex $states 1]] $header 0.122474 [dict get $data corner] [dict get $data kit] [dict get $data method]]
    set log [one_log threestate-charge $deck 2]
    set levels [dict create low 0.0 high 1.8 swing 1.8]
    set transient [dict get [nisense::measure::pin_charge $log 2 $levels 0.01] rise_capacitance]

    # the same pin biased along its swing, its capacitance from the
    # imaginary part of the current at a low frequency, averaged
    set ac [string map [list @MODELS@ [dict get $data kit models] @SPICE@ [dict get $data kit spice]] \
        [nisense::util::slurp [file join $::cases z_off_ac.sp]]]
    set folder [scratch threestate-ac]
    nisense::util::write_file [file join $folder deck.sp] $ac
    nisense::util::write_file [file join $folder .spiceinit] $::nisense::pool::spiceinit
    set ::env(OMP_NUM_THREADS) 1
    set output [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
    set caps {}
    foreach {line value} [regexp -all -line -inline {^zcap \S+ (\S+)$} $output] {
        lappend caps $value
    }
    if {[llength $caps] != 19} {
        return -code error "the AC sweep printed [llength $caps] of 19 points"
    }
    set average [expr {[tcl::mathop::+ {*}$caps] / [llength $caps]}]
    puts [format "ebufn_8 Z off, A=1: charge over swing %.3f fF, AC average %.3f fF, ratio %.3f" \
        [expr {$transient * 1e15}] [expr {$average * 1e15}] [expr {$transient / $average}]]
    expr {$transient / $average > 0.8 && $transient / $average < 1.25}
} 1

cleanupTests
