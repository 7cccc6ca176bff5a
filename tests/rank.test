source [file join [file dirname [info script]] setup.tcl]

# made-up fits, so that every k below can be worked out from W/L alone
set kp_n 300e-6
set kp_p 100e-6
set fits [dict create \
    nmos [dict create kp $kp_n vt0 0.45 lambda 0.0] \
    pmos [dict create kp $kp_p vt0 -0.60 lambda 0.0] \
    sky130_fd_pr__nfet_01v8 [dict create kp $kp_n vt0 0.45 lambda 0.0] \
    sky130_fd_pr__pfet_01v8_hvt [dict create kp $kp_p vt0 -0.60 lambda 0.0]]

# FITS with one entry replaced, leaving the shared fits alone
proc altered {name value} {
    return [dict replace $::fits $name $value]
}

proc close_to {value expected {share 1e-12}} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# a cell of the kit with what a prediction needs
proc kit_cell {cell} {
    set kit [nisense::config::kit]
    set netlist [nisense::netlist::read [dict get $kit spice] $cell $kit]
    set roles [nisense::netlist::classify $netlist $kit]
    set stages [nisense::stages::build $netlist $roles]
    set table [nisense::logic::table $netlist $roles]
    return [dict create netlist $netlist roles $roles stages $stages \
        arcs [nisense::arcs::find $table]]
}

proc arc_of {data input side} {
    foreach arc [dict get $data arcs] {
        if {[dict get $arc input] eq $input && [dict get $arc side] eq $side} {
            return $arc
        }
    }
    return -code error "no arc from $input under $side"
}

# strength of the network from OUTPUT to RAIL under the input VECTOR
proc kit_strength {data output vector rail} {
    set values [nisense::switch::evaluate [dict get $data netlist] [dict get $data stages] $vector]
    return [nisense::rank::strength [dict get $data netlist] [dict get $data stages] \
        $output $values $rail $::fits]
}

proc names_of {edges} {
    set names {}
    foreach edge $edges {
        lappend names [lindex $edge 3]
    }
    return [lsort $names]
}

set a2111oi [kit_cell sky130_fd_sc_hd__a2111oi_1]

# nodal reduction

# Wheatstone bridge between A and B with g1 = 1 (A-C), g2 = 2 (A-D), g3 = 3
# (C-B), g4 = 4 (D-B) and g5 = 5 (C-D). With A at 1 V and B at 0 V:
#   node C: (1 + 3 + 5) Vc - 5 Vd = 1    -> 9 Vc - 5 Vd = 1
#   node D: (2 + 4 + 5) Vd - 5 Vc = 2    -> 11 Vd - 5 Vc = 2
# so Vd = 23/74 and Vc = 21/74, and the current leaving A is
#   1 (1 - 21/74) + 2 (1 - 23/74) = 53/74 + 102/74 = 155/74,
# which equals the current into B, 3 (21/74) + 4 (23/74) = 155/74.
set bridge {{A C 1} {A D 2} {C B 3} {D B 4} {C D 5}}

test rank-bridge-1 {a Wheatstone bridge of five unequal conductances gives 155/74} {
    close_to [nisense::rank::conductance $bridge A B] [expr {155.0 / 74.0}]
} 1

test rank-bridge-2 {the bridge gives the same with its ends swapped and its edges reversed} {
    set reversed {}
    foreach edge [lreverse $bridge] {
        lassign $edge a b g
        lappend reversed [list $b $a $g]
    }
    list [close_to [nisense::rank::conductance $reversed A B] [expr {155.0 / 74.0}]] \
        [close_to [nisense::rank::conductance $bridge B A] [expr {155.0 / 74.0}]]
} {1 1}

test rank-bridge-3 {a balanced bridge carries no current in its middle branch} {
    # g1/g3 = g2/g4, so C and D sit at one voltage and g5 drops out
    set balanced {{A C 1} {A D 2} {C B 3} {D B 6} {C D 7}}
    close_to [nisense::rank::conductance $balanced A B] [expr {1.0 * 3 / 4 + 2.0 * 6 / 8}]
} 1

test rank-bridge-4 {a bridge of kit devices reduces to the kp-scaled 155/74} {
    set kit [nisense::config::kit]
    set netlist [nisense::netlist::read [file join $::cases rank_bridge.spice] rank_bridge $kit]
    set roles [nisense::netlist::classify $netlist $kit]
    set stages [nisense::stages::build $netlist $roles]
    set values [nisense::switch::evaluate $netlist $stages {A 1}]
    set found [nisense::rank::strength $netlist $stages Y $values VGND $fits]
    list [close_to [dict get $found k] [expr {$kp_n * 155.0 / 74.0}] 1e-9] \
        [names_of [dict get $found edges]]
} {1 {X1 X2 X3 X4 X5}}

test rank-series-1 {two conductances in series} {
    close_to [nisense::rank::conductance {{A M 2} {M B 3}} A B] 1.2
} 1

test rank-series-2 {four equal conductances in series give a quarter} {
    close_to [nisense::rank::conductance {{A M 1} {M N 1} {N P 1} {P B 1}} A B] 0.25
} 1

test rank-parallel-1 {two conductances in parallel, one of them joining the ends directly} {
    list [close_to [nisense::rank::conductance {{A B 2} {B A 3}} A B] 5.0] \
        [close_to [nisense::rank::conductance {{A M 2} {M B 2} {A B 3}} A B] 4.0]
} {1 1}

test rank-parallel-2 {a parallel pair in series with a third} {
    close_to [nisense::rank::conductance {{A M 2} {A M 3} {M B 5}} A B] 2.5
} 1

test rank-dead-end-1 {a branch that leads nowhere changes nothing} {
    close_to [nisense::rank::conductance {{A M 2} {M B 3} {M Q 7} {A R 1}} A B] 1.2
} 1

test rank-cut-1 {an output cut off from the rail gives exactly zero} {
    list [nisense::rank::conductance {{A M 2} {N B 3}} A B] \
        [nisense::rank::conductance {} A B]
} {0.0 0.0}

test rank-cut-2 {a2111oi_1 with every input low has no path from Y to VGND} -body {
    kit_strength $a2111oi Y {A1 0 A2 0 B1 0 C1 0 D1 0} VGND
} -returnCodes error -result {no conducting path from Y to VGND}

test rank-cut-3 {a network that reaches the other rail fails} -body {
    set kit [nisense::config::kit]
    set netlist [nisense::netlist::read [file join $::cases rank_bridge.spice] rank_bridge $kit]
    set roles [nisense::netlist::classify $netlist $kit]
    set stages [nisense::stages::build $netlist $roles]

    # the pull-up gated by VGND, so that both networks conduct at once
    set devices [dict get $netlist devices]
    lset devices 0 [dict replace [lindex $devices 0] g VGND]
    dict set netlist devices $devices
    set values [dict create VPWR 1 VGND 0 A 1 Y 0 n1 0 n2 0]
    nisense::rank::strength $netlist $stages Y $values VGND $fits
} -returnCodes error -result {Y reaches VPWR as well as VGND}

test rank-edge-1 {a garbled edge fails} -body {
    nisense::rank::conductance {{A B}} A B
} -returnCodes error -result {garbled edge "A B", an edge is {a b g}}

test rank-edge-2 {a conductance of zero, below zero or not a number fails} {
    set messages {}
    foreach g {0 -1 abc} {
        catch {nisense::rank::conductance [list [list A B $g]] A B} message
        lappend messages $message
    }
    set messages
} {{edge "A B 0" has conductance 0, not a positive number} {edge "A B -1" has conductance -1, not a positive number} {edge "A B abc" has conductance abc, not a positive number}}

test rank-edge-3 {a network whose two ends are one net fails} -body {
    nisense::rank::conductance {{A B 1}} A A
} -returnCodes error -result {the two ends of the network are both A}

# the solver

test rank-solve-1 {a zero on the diagonal needs a row swap} {
    set x [nisense::rank::solve {{0 1} {1 0}} {2 3}]
    list [close_to [lindex $x 0] 3.0] [close_to [lindex $x 1] 2.0]
} {1 1}

test rank-solve-2 {a three by three system} {
    # 2x + y - z = 8, -3x - y + 2z = -11, -2x + y + 2z = -3 gives 2, 3, -1
    set x [nisense::rank::solve {{2 1 -1} {-3 -1 2} {-2 1 2}} {8 -11 -3}]
    list [close_to [lindex $x 0] 2.0 1e-9] [close_to [lindex $x 1] 3.0 1e-9] \
        [close_to [lindex $x 2] -1.0 1e-9]
} {1 1 1}

test rank-solve-3 {a singular matrix fails} -body {
    nisense::rank::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {the matrix is singular at column 1}

test rank-solve-4 {a matrix of the wrong shape fails} -body {
    nisense::rank::solve {{1 2} {3}} {1 2}
} -returnCodes error -result {a matrix row has 1 entries for 2 unknowns}

# equal strengths and the ranking

test rank-same-1 {5% of the larger is equal, just past it is not, in either order} {
    list [nisense::rank::same 100.0 95.0] [nisense::rank::same 95.0 100.0] \
        [nisense::rank::same 100.0 94.9] [nisense::rank::same 94.9 100.0]
} {1 1 0 0}

proc state {name k delay} {
    return [dict create name $name k $k delay $delay]
}

test rank-order-1 {the weaker state is slowest whichever comes first} {
    set weak [state weak 1.0 20e-12]
    set strong [state strong 2.0 10e-12]
    list [nisense::rank::order [list $weak $strong]] [nisense::rank::order [list $strong $weak]]
} {{order {weak strong} slowest weak fastest strong} {order {weak strong} slowest weak fastest strong}}

test rank-order-2 {three unequal states in two orders pick the same ends} {
    set states [list [state middle 1.5 14e-12] [state weak 1.0 20e-12] [state strong 2.0 10e-12]]
    list [nisense::rank::order $states] [nisense::rank::order [lreverse $states]]
} {{order {weak middle strong} slowest weak fastest strong} {order {weak middle strong} slowest weak fastest strong}}

test rank-order-3 {two equal strengths are both slowest, whichever comes first} {
    set first [state first 1.0 20e-12]
    set second [state second 1.0 20e-12]
    set strong [state strong 2.0 10e-12]
    list [dict get [nisense::rank::order [list $first $second $strong]] slowest] \
        [dict get [nisense::rank::order [list $strong $second $first]] slowest] \
        [dict get [nisense::rank::order [list $first $second]] fastest]
} {{first second} {second first} {first second}}

test rank-order-4 {a state within 5% of the weakest is named with it, one just past is not} {
    set states [list [state weak 1.0 20e-12] [state near 1.05 19e-12] \
        [state past 1.06 18.8e-12] [state strong 2.0 10e-12]]
    dict get [nisense::rank::order $states] slowest
} {weak near}

test rank-order-5 {no states fail} -body {
    nisense::rank::order {}
} -returnCodes error -result {no states to rank}

test rank-order-6 {a state without a number for k fails} -body {
    nisense::rank::order [list [state weak 1.0 20e-12] [state garbled fast 10e-12]]
} -returnCodes error -result {state garbled has k fast, not a number}

# networks of a2111oi_1 against k from the netlist's W and L

# Every p-channel device of a2111oi_1 has W = 1 um and L = 0.15 um (X2, X4,
# X5, X8, X9), every n-channel one W = 0.65 um and L = 0.15 um. Rising Y
# needs VPWR through A1 || A2 (X5, X9), then B1 (X2), C1 (X8) and D1 (X4).
set kp1 [expr {$kp_p * 1.0 / 0.15}]
set kn1 [expr {$kp_n * 0.65 / 0.15}]

test rank-a2111oi-1 {B1 falling with A1 and A2 low: 2k in series with three k gives 2k/7} {
    set found [kit_strength $a2111oi Y {A1 0 A2 0 B1 0 C1 0 D1 0} VPWR]
    list [close_to [dict get $found k] [expr {2.0 * $kp1 / 7.0}] 1e-9] \
        [names_of [dict get $found edges]]
} {1 {X2 X4 X5 X8 X9}}

test rank-a2111oi-2 {B1 falling with one of A1 and A2 high: four k in series give k/4} {
    set a1 [kit_strength $a2111oi Y {A1 1 A2 0 B1 0 C1 0 D1 0} VPWR]
    set a2 [kit_strength $a2111oi Y {A1 0 A2 1 B1 0 C1 0 D1 0} VPWR]

    # X3 (A1) and X6 (A2) conduct into a_568_47#, a dead end
    list [close_to [dict get $a1 k] [expr {$kp1 / 4.0}] 1e-9] \
        [close_to [dict get $a2 k] [expr {$kp1 / 4.0}] 1e-9] \
        [names_of [dict get $a1 edges]] [names_of [dict get $a2 edges]]
} {1 1 {X2 X3 X4 X8 X9} {X2 X4 X5 X6 X8}}

test rank-a2111oi-3 {B1 rising pulls Y down through X1 alone in every state} {
    set ks {}
    foreach side {{A1 0 A2 0} {A1 1 A2 0} {A1 0 A2 1}} {
        set found [kit_strength $a2111oi Y [dict merge $side {B1 1 C1 0 D1 0}] VGND]
        lappend ks [close_to [dict get $found k] $kn1 1e-9]
    }
    set ks
} {1 1 1}

test rank-a2111oi-4 {predict gives the rising B1 arc its rail, k and the discharge time} {
    set arc [arc_of $a2111oi B1 {A1 0 A2 0 C1 0 D1 0}]
    set cl 10e-15
    set found [nisense::rank::predict [dict get $a2111oi netlist] [dict get $a2111oi roles] \
        [dict get $a2111oi stages] $arc fall $fits 1.8 $cl]
    set k [expr {2.0 * $kp1 / 7.0}]
    list [dict get $found out_edge] [dict get $found rail] [dict get $found vt] \
        [close_to [dict get $found k] $k 1e-9] \
        [close_to [dict get $found delay] [nisense::squarelaw::discharge_time $k 0.6 1.8 $cl] 1e-9]
} {rise VPWR 0.6 1 1}

test rank-a2111oi-5 {the state with A1 and A2 both low is the fastest rising B1 arc} {
    set states {}
    foreach side {{A1 0 A2 0 C1 0 D1 0} {A1 0 A2 1 C1 0 D1 0} {A1 1 A2 0 C1 0 D1 0}} {
        set arc [arc_of $a2111oi B1 $side]
        set found [nisense::rank::predict [dict get $a2111oi netlist] [dict get $a2111oi roles] \
            [dict get $a2111oi stages] $arc fall $fits 1.8 10e-15]
        lappend states [dict merge $found [dict create name [dict get $arc when]]]
    }
    set ranking [nisense::rank::order $states]
    list [dict get $ranking slowest] [dict get $ranking fastest]
} {{!A1&A2&!C1&!D1 A1&!A2&!C1&!D1} !A1&!A2&!C1&!D1}

# failures of a prediction

test rank-predict-1 {a fit without the model of a device fails} -body {
    set arc [arc_of $a2111oi B1 {A1 0 A2 0 C1 0 D1 0}]
    nisense::rank::predict [dict get $a2111oi netlist] [dict get $a2111oi roles] \
        [dict get $a2111oi stages] $arc fall [dict remove $fits sky130_fd_pr__pfet_01v8_hvt] 1.8 10e-15
} -returnCodes error -result {the fits have no entry for sky130_fd_pr__pfet_01v8_hvt}

test rank-predict-2 {a garbled or missing kp or vt0 fails} {
    set arc [arc_of $a2111oi B1 {A1 0 A2 0 C1 0 D1 0}]
    set messages {}
    foreach broken [list \
            [altered sky130_fd_pr__pfet_01v8_hvt {kp abc vt0 -0.6}] \
            [altered sky130_fd_pr__pfet_01v8_hvt {kp 0 vt0 -0.6}] \
            [altered pmos {kp 1e-4}] \
            [altered pmos garbled]] {
        catch {nisense::rank::predict [dict get $a2111oi netlist] [dict get $a2111oi roles] \
            [dict get $a2111oi stages] $arc fall $broken 1.8 10e-15} message
        lappend messages $message
    }
    set messages
} {{the fit of sky130_fd_pr__pfet_01v8_hvt has kp abc, not a number} {the fit of sky130_fd_pr__pfet_01v8_hvt has kp 0, not a positive number} {the fit of pmos has no vt0} {the fit of pmos has no kp}}

test rank-predict-3 {an input edge that is neither rise nor fall fails} -body {
    set arc [arc_of $a2111oi B1 {A1 0 A2 0 C1 0 D1 0}]
    nisense::rank::predict [dict get $a2111oi netlist] [dict get $a2111oi roles] \
        [dict get $a2111oi stages] $arc up $fits 1.8 10e-15
} -returnCodes error -result {the input edge must be rise or fall, not up}

test rank-predict-4 {a disable arc has no network to rank} -body {
    set ebufn [kit_cell sky130_fd_sc_hd__ebufn_8]
    foreach arc [dict get $ebufn arcs] {
        if {[dict get $arc timing_type] eq "three_state_disable"} {
            break
        }
    }
    nisense::rank::predict [dict get $ebufn netlist] [dict get $ebufn roles] \
        [dict get $ebufn stages] $arc [dict get $arc input_edge] $fits 1.8 10e-15
} -returnCodes error -result {TE_B-Z@!A~three_state_disable is three_state_disable, which ends with no network driving the output}

test rank-predict-5 {a threshold of half the supply fails in the discharge time} -body {
    set arc [arc_of $a2111oi B1 {A1 0 A2 0 C1 0 D1 0}]
    nisense::rank::predict [dict get $a2111oi netlist] [dict get $a2111oi roles] \
        [dict get $a2111oi stages] $arc fall [altered pmos {kp 1e-4 vt0 -0.9}] 1.8 10e-15
} -returnCodes error -result {the discharge time needs VT below vdd/2 (VT 0.9, vdd 1.8)}

test rank-middle-1 {the middle of seven points is index 3, of one point index 0} {
    list [nisense::rank::middle {0 1 2 3 4 5 6} loads] [nisense::rank::middle {5} loads]
} {3 0}

test rank-middle-2 {an axis with an even count of points has no middle} -body {
    nisense::rank::middle {0 1 2 3 4 5} loads
} -returnCodes error -result {loads has 6 points, so it has no middle point}

test rank-states-1 {the states of a2111oi_1 sit at slew and load index 3 of the kit grid} {
    set corner [nisense::config::corner tt]
    set header [nisense::header::read [dict get $corner liberty]]
    set data [nisense::rank::cell_states sky130_fd_sc_hd__a2111oi_1 [nisense::config::kit] \
        $corner $header $fits]
    set grid [nisense::header::grid [dict get $corner liberty] sky130_fd_sc_hd__a2111oi_1 Y]
    set point [dict create index_1 [list [lindex [dict get $grid index_1] 3]] \
        index_2 [list [lindex [dict get $grid index_2] 3]]]
    set cl [expr {[lindex [dict get $grid index_2] 3] * [dict get $header load_scale]}]
    set wrong 0
    foreach state [dict get $data states] {
        if {[dict get $state point] ne $point || ![close_to [dict get $state cl] $cl]} {
            incr wrong
        }
    }
    list [llength [dict get $data states]] $wrong
} {22 0}

# ngspice on the three rising-output states of B1, at the middle grid point
test rank-ngspice-1 {ngspice runs the B1 state with A1 and A2 low fastest, as predicted} {
    set corner [nisense::config::corner tt]
    set header [nisense::header::read [dict get $corner liberty]]
    set kit [nisense::config::kit]
    set method [nisense::config::method]
    set data [nisense::rank::cell_states sky130_fd_sc_hd__a2111oi_1 $kit $corner $header $fits]
    set folder [scratch rank-ngspice-1]
    set chosen {}
    set jobs {}
    foreach state [dict get $data states] {
        if {[dict get $state arc input] eq "B1" && [dict get $state out_edge] eq "rise"} {
            set id [dict get $state name]
            dict set chosen $id $state
            dict set jobs $id [nisense::rank::job $data $state $header $corner $kit $method \
                [file join $folder [dict size $jobs]]]
        }
    }
    set results [nisense::pool::run $jobs 2]
    set states {}
    dict for {id state} $chosen {
        dict set state simulated [nisense::rank::simulated $data $state [dict get $results $id] \
            $header $method]
        lappend states $state
    }
    set fastest [lindex [lsort -real -index 1 [lmap state $states {
        list [dict get $state name] [dict get $state simulated]
    }]] 0 0]
    list [llength $states] [dict get [nisense::rank::order $states] fastest] $fastest
} {3 !A1&!A2&!C1&!D1 !A1&!A2&!C1&!D1}

test rank-ngspice-2 {a failed deck gives its reason, not a delay} -body {
    nisense::rank::simulated {} {} {ok 0 reason {ngspice exited with status 1}} {} {}
} -returnCodes error -result {ngspice exited with status 1}

# agreement arithmetic

proc timed {name k simulated} {
    return [dict create name $name k $k simulated $simulated]
}

# Group one: a (k 1.0, 10 ps), b (k 2.0, 5 ps), c (k 1.02, 9 ps). The pair a-c
# is 2% apart and so equal, a-b and c-b are confirmed. Group two: d (k 1.0,
# 4 ps) is predicted slower than e (k 1.5, 6 ps) but runs faster, a
# disagreement. Group three: f and g 10% apart with equal ngspice delays,
# which confirms nothing. So 2 of 4 pairs agree.
set made_up [list \
    [list [timed a 1.0 10e-12] [timed b 2.0 5e-12] [timed c 1.02 9e-12]] \
    [list [timed d 1.0 4e-12] [timed e 1.5 6e-12]] \
    [list [timed f 1.0 7e-12] [timed g 1.1 7e-12]]]

test rank-agreement-1 {counts, rate and the equal pair of a made-up set} {
    set summary [nisense::rank::agreement $made_up]
    set equal {}
    foreach pair [dict get $summary equal] {
        lappend equal [list [dict get [lindex $pair 0] name] [dict get [lindex $pair 1] name]]
    }
    list [dict get $summary tested] [dict get $summary confirmed] \
        [dict get $summary rate] $equal [dict get $summary unsimulated]
} {4 2 0.5 {{a c}} 0}

test rank-agreement-2 {disagreements name the state predicted slower first} {
    set names {}
    foreach pair [dict get [nisense::rank::agreement $made_up] disagreements] {
        lappend names [list [dict get [lindex $pair 0] name] [dict get [lindex $pair 1] name]]
    }
    set names
} {{d e} {f g}}

test rank-agreement-3 {the pair order inside a group does not change the result} {
    set reversed {}
    foreach group $made_up {
        lappend reversed [lreverse $group]
    }
    set summary [nisense::rank::agreement $reversed]
    list [dict get $summary tested] [dict get $summary confirmed] [llength [dict get $summary equal]]
} {4 2 1}

test rank-agreement-4 {5% apart is equal, just past it is tested} {
    set summary [nisense::rank::agreement [list \
        [list [timed p 0.95 2e-12] [timed q 1.0 1e-12]] \
        [list [timed r 0.949 2e-12] [timed s 1.0 1e-12]]]]
    list [dict get $summary tested] [dict get $summary confirmed] [llength [dict get $summary equal]]
} {1 1 1}

test rank-agreement-5 {a pair without a simulated delay is counted apart} {
    set summary [nisense::rank::agreement [list [list [timed a 1.0 {}] [timed b 2.0 1e-12]]]]
    list [dict get $summary tested] [dict get $summary unsimulated] [dict get $summary rate]
} {0 1 {}}

test rank-agreement-6 {a state without a simulated field fails} -body {
    nisense::rank::agreement [list [list [state a 1.0 1e-12] [timed b 2.0 1e-12]]]
} -returnCodes error -result {state "name a k 1.0 delay 1e-12" has no simulated}

test rank-split-1 {the split of two delays is a share of the larger, in either order} {
    list [close_to [nisense::rank::split_of 10e-12 9e-12] 0.1 1e-9] \
        [close_to [nisense::rank::split_of 9e-12 10e-12] 0.1 1e-9]
} {1 1}

# the report

test rank-fits-1 {the report fails clearly without the device fitter} -setup {
    set saved ""
    if {[llength [info commands ::nisense::devicefit::fits]]} {
        set saved [namespace which ::nisense::devicefit::fits]
        rename ::nisense::devicefit::fits ::rank_test_saved_fits
    }
} -body {
    nisense::rank::fits_of tt
} -cleanup {
    if {$saved ne ""} {
        rename ::rank_test_saved_fits ::nisense::devicefit::fits
    }
} -returnCodes error -result {nisense::devicefit::fits is missing, so there are no fitted KP and VTO to rank with}

test rank-report-1 {a report of a2111oi_1 with made-up ngspice delays names its disagreement} {
    set corner [nisense::config::corner tt]
    set header [nisense::header::read [dict get $corner liberty]]
    set data [nisense::rank::cell_states sky130_fd_sc_hd__a2111oi_1 [nisense::config::kit] \
        $corner $header $fits]

    # ngspice stand-in: the predicted delay, except that the B1 state with
    # A1 and A2 low runs slow on its rising output
    set states {}
    foreach state [dict get $data states] {
        set simulated [dict get $state delay]
        if {[dict get $state name] eq "!A1&!A2&!C1&!D1" && [dict get $state out_edge] eq "rise"
                && [dict get $state arc input] eq "B1"} {
            set simulated [expr {$simulated * 2.0}]
        }
        lappend states [dict merge $state [dict create simulated $simulated]]
    }
    set text [nisense::rank::report [dict create states $states header $header fits $fits] tt test]
    list [regexp {Of 6 pairs of states more than 5% apart in predicted strength, ngspice confirms the order of 4, an agreement rate of 66\.7%\.} $text] \
        [regexp -all -line {^\| a2111oi_1 \| B1-Y \| fall/rise \| `!A1&A2&!C1&!D1` \| `!A1&!A2&!C1&!D1` \|} $text] \
        [regexp {The formula calls 12 pairs equal\.} $text]
} {1 1 1}

cleanupTests
