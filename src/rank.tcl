# Ranks the side states of each arc by the strength of the network that drives
# the output edge. Under the final vector of a state, the on devices of the
# output's stage become conductances k = KP W/L, nodal analysis reduces them to
# one effective k between the output and its rail, and the discharge time of
# that k predicts the delay. ngspice at the middle grid point then confirms
# or refutes the order of every pair of states.

namespace eval ::nisense::rank {
    namespace import ::nisense::util::*
    variable tolerance 0.05
    variable workers 2
}

# linear algebra

# Solution x of MATRIX x = VECTOR by Gaussian elimination with partial pivoting.
proc ::nisense::rank::solve {matrix vector} {
    set n [llength $vector]
    if {[llength $matrix] != $n} {
        return -code error "the matrix has [llength $matrix] rows for $n unknowns"
    }
    # doubles throughout, so that whole-number input does not divide as integers
    set scale 0.0
    set rows {}
    foreach row $matrix {
        if {[llength $row] != $n} {
            return -code error "a matrix row has [llength $row] entries for $n unknowns"
        }
        set doubles {}
        foreach value $row {
            if {![string is double -strict $value]} {
                return -code error "matrix entry $value is not a number"
            }
            lappend doubles [expr {double($value)}]
            set scale [expr {max($scale, abs($value))}]
        }
        lappend rows $doubles
    }
    set matrix $rows
    set doubles {}
    foreach value $vector {
        if {![string is double -strict $value]} {
            return -code error "vector entry $value is not a number"
        }
        lappend doubles [expr {double($value)}]
    }
    set vector $doubles
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) <= 1e-12 * $scale} {
            return -code error "the matrix is singular at column $col"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $col]
            lset vector $col [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        set head [lindex $matrix $col $col]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / $head}]
            if {$factor == 0} {
                continue
            }
            for {set k $col} {$k < $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $col]}]
        }
    }

    # back substitution
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $x
}

# Nets reached from FROM through EDGES ({a b g} each) without passing STOP.
proc ::nisense::rank::reached {edges from stop} {
    set links {}
    foreach edge $edges {
        lassign $edge a b
        dict lappend links $a $b
        dict lappend links $b $a
    }
    set seen [dict create $from 1]
    set queue [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        if {$net eq $stop || ![dict exists $links $net]} {
            continue
        }
        foreach next [dict get $links $net] {
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    return [dict keys $seen]
}

# Effective conductance between FROM and TO of EDGES, each {a b g} with g > 0.
# The result is 0.0 when no path joins them.
proc ::nisense::rank::conductance {edges from to} {
    if {$from eq $to} {
        return -code error "the two ends of the network are both $from"
    }
    foreach edge $edges {
        if {[llength $edge] < 3} {
            return -code error "garbled edge \"$edge\", an edge is {a b g}"
        }
        set g [lindex $edge 2]
        if {![string is double -strict $g] || $g <= 0} {
            return -code error "edge \"$edge\" has conductance $g, not a positive number"
        }
    }
    set nets [reached $edges $from $to]
    if {$to ni $nets} {
        return 0.0
    }

    # unknown voltages of the inner nets, with FROM at 1 and TO at 0
    set index {}
    foreach net $nets {
        if {$net ne $from && $net ne $to} {
            dict set index $net [dict size $index]
        }
    }
    set n [dict size $index]
    set matrix [lrepeat $n [lrepeat $n 0.0]]
    set vector [lrepeat $n 0.0]
    set direct 0.0
    foreach edge $edges {
        lassign $edge a b g
        if {$a eq $b || $a ni $nets || $b ni $nets} {
            continue
        }
        if {($a eq $from && $b eq $to) || ($a eq $to && $b eq $from)} {
            set direct [expr {$direct + $g}]
            continue
        }
        foreach {here there} [list $a $b $b $a] {
            if {![dict exists $index $here]} {
                continue
            }
            set i [dict get $index $here]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {[dict exists $index $there]} {
                set j [dict get $index $there]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            } elseif {$there eq $from} {
                lset vector $i [expr {[lindex $vector $i] + $g}]
            }
        }
    }
    set voltages {}
    if {$n} {
        set voltages [solve $matrix $vector]
    }

    # current leaving FROM
    set total $direct
    foreach edge $edges {
        lassign $edge a b g
        if {$a eq $b} {
            continue
        }
        foreach {here there} [list $a $b $b $a] {
            if {$here eq $from && [dict exists $index $there]} {
                set total [expr {$total + $g * (1.0 - [lindex $voltages [dict get $index $there]])}]
            }
        }
    }
    return $total
}

# devices and networks

# Fitted parameters of MODEL (or of nmos, pmos) in FITS, checked.
proc ::nisense::rank::fit_of {fits name} {
    if {![dict exists $fits $name]} {
        return -code error "the fits have no entry for $name"
    }
    set fit [dict get $fits $name]
    foreach key {kp vt0} {
        if {[catch {dict exists $fit $key} present] || !$present} {
            return -code error "the fit of $name has no $key"
        }
        if {![string is double -strict [dict get $fit $key]]} {
            return -code error "the fit of $name has $key [dict get $fit $key], not a number"
        }
    }
    if {[dict get $fit kp] <= 0} {
        return -code error "the fit of $name has kp [dict get $fit kp], not a positive number"
    }
    return $fit
}

# k = KP W/L of DEVICE, with KP of its model in FITS and any multiplier m.
proc ::nisense::rank::device_k {device fits} {
    set kp [dict get [fit_of $fits [dict get $device model]] kp]
    set params [dict get $device params]
    set k [expr {$kp * [dict get $params w] / [dict get $params l]}]
    if {[dict exists $params m]} {
        set k [expr {$k * [dict get $params m]}]
    }
    return $k
}

# Stage of STAGES that holds NET.
proc ::nisense::rank::stage_of {stages net} {
    if {![dict exists $stages owner $net]} {
        return -code error "net $net belongs to no stage"
    }
    return [lindex [dict get $stages stages] [dict get $stages owner $net]]
}

# On devices of the stage of OUTPUT under net VALUES, each {drain source k name}.
proc ::nisense::rank::on_devices {netlist stages output values fits} {
    set devices [dict get $netlist devices]
    set edges {}
    foreach i [dict get [stage_of $stages $output] devices] {
        set device [lindex $devices $i]
        set gate [dict get $device g]
        if {![dict exists $values $gate]} {
            return -code error "gate net $gate of [dict get $device name] has no value"
        }
        set state [::nisense::switch::conduction [dict get $device type] [dict get $values $gate]]
        if {$state eq "x"} {
            return -code error "gate net $gate of [dict get $device name] is [dict get $values $gate]"
        }
        if {$state eq "on"} {
            lappend edges [list [dict get $device d] [dict get $device s] \
                [device_k $device $fits] [dict get $device name]]
        }
    }
    return $edges
}

# Effective k from OUTPUT to RAIL through the on devices of its stage under
# VALUES. A path to any other rail is a fight, and no path is an error.
proc ::nisense::rank::strength {netlist stages output values rail fits} {
    set rails [dict get $stages rails]
    if {![dict exists $rails $rail]} {
        return -code error "$rail is not a rail of [dict get $netlist cell]"
    }
    set edges [on_devices $netlist $stages $output $values $fits]
    set k [conductance $edges $output $rail]
    if {$k <= 0} {
        return -code error "no conducting path from $output to $rail"
    }
    foreach net [reached $edges $output $rail] {
        if {$net ne $rail && [dict exists $rails $net]} {
            return -code error "$output reaches $net as well as $rail"
        }
    }
    return [dict create k $k edges $edges]
}

# predictions

# The middle point of a grid axis, which must have an odd count of points.
proc ::nisense::rank::middle {points what} {
    set count [llength $points]
    if {$count % 2 == 0} {
        return -code error "$what has $count points, so it has no middle point"
    }
    return [expr {$count / 2}]
}

# Rail that an output EDGE needs, from the port roles.
proc ::nisense::rank::rail_for {roles edge} {
    set role [expr {$edge eq "rise" ? "power" : "ground"}]
    set ports [::nisense::netlist::ports_of $roles $role]
    if {[llength $ports] != 1} {
        return -code error "the cell has [llength $ports] $role ports, the ranking needs one"
    }
    return [lindex $ports 0]
}

# Prediction of ARC for input EDGE: the final vector, the output edge, the
# effective k and the discharge time into CL, with VT the magnitude of the
# threshold of the device type that drives the edge.
proc ::nisense::rank::predict {netlist roles stages arc edge fits vdd cl} {
    if {$edge ni {rise fall}} {
        return -code error "the input edge must be rise or fall, not $edge"
    }
    set output [dict get $arc output]
    switch -- [dict get $arc timing_type] {
        combinational {
            set out_edge [::nisense::deck::output_edge $arc $edge]
        }
        three_state_enable {
            if {$edge ne [dict get $arc input_edge]} {
                return -code error "[::nisense::arcs::label $arc] is enabled by the $edge edge, not [dict get $arc input_edge]"
            }
            set out_edge [expr {[dict get $arc level] ? "rise" : "fall"}]
        }
        default {
            return -code error "[::nisense::arcs::label $arc] is [dict get $arc timing_type], which ends with no network driving the output"
        }
    }
    set vector [dict get $arc side]
    dict set vector [dict get $arc input] [expr {$edge eq "rise" ? 1 : 0}]
    set values [::nisense::switch::evaluate $netlist $stages $vector]
    set level [expr {$out_edge eq "rise" ? 1 : 0}]
    if {[dict get $values $output] ne $level} {
        return -code error "$output is [dict get $values $output] under [::nisense::switch::vector_text $vector], a $out_edge needs $level"
    }
    set rail [rail_for $roles $out_edge]
    set found [strength $netlist $stages $output $values $rail $fits]
    set type [expr {$out_edge eq "rise" ? "pmos" : "nmos"}]
    set vt [expr {abs([dict get [fit_of $fits $type] vt0])}]
    set k [dict get $found k]
    set delay [::nisense::squarelaw::discharge_time $k $vt $vdd $cl]
    return [dict create edge $edge out_edge $out_edge rail $rail vector $vector \
        k $k vt $vt delay $delay edges [dict get $found edges]]
}

# ranking

# Whether two strengths lie within the tolerance of the larger. The guard of
# 1e-9 keeps a pair exactly at the tolerance (0.95 and 1.0) equal despite rounding.
proc ::nisense::rank::same {a b} {
    variable tolerance
    return [expr {abs($a - $b) <= ($tolerance + 1e-9) * max(abs($a), abs($b))}]
}

# Ranking of STATES, each a dict with name, k and delay: names from slowest
# to fastest, and the slowest and fastest as every state whose strength is
# within the tolerance of the weakest or the strongest.
proc ::nisense::rank::order {states} {
    if {![llength $states]} {
        return -code error "no states to rank"
    }
    foreach state $states {
        foreach key {name k delay} {
            if {![dict exists $state $key]} {
                return -code error "state \"$state\" has no $key"
            }
        }
        foreach key {k delay} {
            if {![string is double -strict [dict get $state $key]]} {
                return -code error "state [dict get $state name] has $key [dict get $state $key], not a number"
            }
        }
    }
    set sorted [lsort -command {apply {{a b} {
        expr {[dict get $a delay] > [dict get $b delay] ? -1 : [dict get $a delay] < [dict get $b delay]}
    }}} $states]
    set weakest [dict get [lindex $sorted 0] k]
    set strongest [dict get [lindex $sorted end] k]
    set names {}
    set slowest {}
    set fastest {}
    foreach state $sorted {
        set name [dict get $state name]
        lappend names $name
        if {[same [dict get $state k] $weakest]} {
            lappend slowest $name
        }
        if {[same [dict get $state k] $strongest]} {
            lappend fastest $name
        }
    }
    return [dict create order $names slowest $slowest fastest $fastest]
}

# Pairs of states within each group of GROUPS (a list of state lists, each
# state with name, k and simulated delay, which is {} when not simulated).
# Returns the count of pairs tested, the confirmed and disagreeing pairs, the
# pairs predicted equal and the pairs with no simulated delay.
proc ::nisense::rank::agreement {groups} {
    set tested 0
    set confirmed 0
    set disagreements {}
    set equal {}
    set unsimulated 0
    foreach group $groups {
        set n [llength $group]
        for {set i 0} {$i < $n} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set a [lindex $group $i]
                set b [lindex $group $j]
                foreach state [list $a $b] {
                    foreach key {name k simulated} {
                        if {![dict exists $state $key]} {
                            return -code error "state \"$state\" has no $key"
                        }
                    }
                }
                if {[dict get $a simulated] eq "" || [dict get $b simulated] eq ""} {
                    incr unsimulated
                    continue
                }
                if {[same [dict get $a k] [dict get $b k]]} {
                    lappend equal [list $a $b]
                    continue
                }
                incr tested

                # the weaker state is predicted slower
                if {[dict get $a k] < [dict get $b k]} {
                    set slower $a
                    set faster $b
                } else {
                    set slower $b
                    set faster $a
                }
                if {[dict get $slower simulated] > [dict get $faster simulated]} {
                    incr confirmed
                } else {
                    lappend disagreements [list $slower $faster]
                }
            }
        }
    }
    set rate [expr {$tested ? double($confirmed) / $tested : {}}]
    return [dict create tested $tested confirmed $confirmed rate $rate \
        disagreements $disagreements equal $equal unsimulated $unsimulated]
}

# Relative split of two simulated delays, as a share of the larger.
proc ::nisense::rank::split_of {a b} {
    return [expr {abs($a - $b) / max(abs($a), abs($b))}]
}

# cells

# Predictions of every arc and edge of CELL, each state a dict with cell,
# arc, edge, group (the key of its arc and edges) and name, then either the
# prediction or a reason why there is none.
proc ::nisense::rank::cell_states {cell kit corner header fits} {
    set netlist [::nisense::netlist::read [dict get $kit spice] $cell $kit]
    set roles [::nisense::netlist::classify $netlist $kit]
    set table [::nisense::logic::table $netlist $roles]
    set stages [::nisense::stages::build $netlist $roles]
    set vdd [expr {[::nisense::header::level $header [rail_for $roles rise]]
                   - [::nisense::header::level $header [rail_for $roles fall]]}]
    set grids {}
    foreach output [dict get $table outputs] {
        dict set grids $output [::nisense::header::grid [dict get $corner liberty] $cell $output]
    }
    set states {}
    foreach arc [::nisense::arcs::find $table] {
        set grid [dict get $grids [dict get $arc output]]
        set loads [dict get $grid index_2]
        set slews [dict get $grid index_1]
        set column [middle $loads "index_2 of $cell/[dict get $arc output]"]
        set row [middle $slews "index_1 of $cell/[dict get $arc output]"]
        set cl [expr {[lindex $loads $column] * [dict get $header load_scale]}]
        set point [dict create index_1 [list [lindex $slews $row]] index_2 [list [lindex $loads $column]]]
        set type [dict get $arc timing_type]
        foreach edge [::nisense::arcs::edges $arc] {
            set state [dict create cell $cell arc $arc edge $edge type $type \
                name [dict get $arc when] cl $cl point $point]
            if {$type eq "three_state_disable"} {
                dict set state reason "the output floats at the end of the edge"
                dict set state group [list $cell [dict get $arc input] [dict get $arc output] $type $edge Z]
                lappend states $state
                continue
            }
            set prediction [predict $netlist $roles $stages $arc $edge $fits $vdd $cl]
            set state [dict merge $state $prediction]
            dict set state group [list $cell [dict get $arc input] [dict get $arc output] \
                $type $edge [dict get $prediction out_edge]]
            lappend states $state
        }
    }
    return [dict create netlist $netlist roles $roles states $states]
}

# Job of one combinational state: its deck over the middle grid point.
proc ::nisense::rank::job {data state header corner kit method folder} {
    set deck [::nisense::deck::arc [dict get $data netlist] [dict get $data roles] \
        [dict get $state arc] [dict get $state edge] $header [dict get $state point] \
        $corner $kit $method]
    return [dict create folder $folder deck $deck points 1]
}

# Simulated delay of a finished job, or an error naming what went wrong.
proc ::nisense::rank::simulated {data state result header method} {
    if {![dict get $result ok]} {
        return -code error [dict get $result reason]
    }
    set levels [::nisense::deck::levels $header [dict get $data roles] \
        [dict get $state arc] [dict get $state edge]]
    set tables [::nisense::measure::arc [dict get $result log] 1 1 $levels \
        $header $method [dict get $state point]]
    return [lindex [dict get $tables delay] 0 0]
}

# Predict every state of CELLS at CORNER_NAME with FITS and simulate each
# combinational one. Returns the states, each with simulated (seconds, or {}
# with a problem when the deck failed or was not run).
proc ::nisense::rank::run {cells corner_name fits} {
    variable workers
    set kit [::nisense::config::kit]
    set corner [::nisense::config::corner $corner_name]
    set header [::nisense::header::read [dict get $corner liberty]]
    set method [::nisense::config::method]
    set runs [file join $::nisense::root build rank $corner_name]

    set prepared {}
    set jobs {}
    foreach cell $cells {
        set data [cell_states $cell $kit $corner $header $fits]
        dict set prepared $cell $data
        foreach state [dict get $data states] {
            if {[dict get $state type] ne "combinational"} {
                continue
            }
            set tag [::nisense::deck::tag [dict get $state arc] [dict get $state edge]]
            dict set jobs $cell/$tag [job $data $state $header $corner $kit $method \
                [file join $runs $cell $tag]]
        }
    }
    set results [::nisense::pool::run $jobs $workers]

    set states {}
    dict for {cell data} $prepared {
        foreach state [dict get $data states] {
            dict set state simulated {}
            if {[dict get $state type] ne "combinational"} {
                dict set state problem "no deck drives a three-state arc"
                lappend states $state
                continue
            }
            set id $cell/[::nisense::deck::tag [dict get $state arc] [dict get $state edge]]
            if {[catch {simulated $data $state [dict get $results $id] $header $method} delay]} {
                dict set state problem [string map {\n " | "} $delay]
            } else {
                dict set state simulated $delay
            }
            lappend states $state
        }
    }
    return [dict create states $states header $header fits $fits]
}

# States grouped by arc and edges, in the order they came.
proc ::nisense::rank::groups {states} {
    set groups {}
    foreach state $states {
        if {[dict exists $state k]} {
            dict lappend groups [dict get $state group] $state
        }
    }
    return $groups
}

# the report

proc ::nisense::rank::short {cell} {
    set prefix [dict get [::nisense::config::load kit] prefix]
    if {[string first $prefix $cell] == 0} {
        return [string range $cell [string length $prefix] end]
    }
    return $cell
}

proc ::nisense::rank::ps {seconds} {
    if {$seconds eq ""} {
        return "-"
    }
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc ::nisense::rank::percent {share} {
    return [format %.1f%% [expr {$share * 100.0}]]
}

# The fits of CORNER_NAME from the device fitter, which must be loaded.
proc ::nisense::rank::fits_of {corner_name} {
    if {![llength [info commands ::nisense::devicefit::fits]]} {
        return -code error "nisense::devicefit::fits is missing, so there are no fitted KP and VTO to rank with"
    }
    set fitted [::nisense::devicefit::fits $corner_name]

    # the discharge time assumes no channel-length modulation, so it takes the
    # KP that gives the same saturation current at VDD with LAMBDA = 0
    set fits {}
    dict for {name fit} $fitted {
        if {![dict exists $fit kp_without_lambda]} {
            return -code error "the fit of $name has no kp_without_lambda"
        }
        dict set fit kp [dict get $fit kp_without_lambda]
        dict set fits $name $fit
    }
    foreach name {nmos pmos} {
        fit_of $fits $name
    }
    return $fits
}

# Markdown report of a finished RESULT from run, written by COMMAND.
proc ::nisense::rank::report {result corner_name command} {
    variable tolerance
    set states [dict get $result states]
    set fits [dict get $result fits]
    set groups [groups $states]
    set header [dict get $result header]

    set combinational {}
    dict for {key list} $groups {
        if {[lindex $key 3] eq "combinational"} {
            lappend combinational $list
        }
    }
    set summary [agreement $combinational]
    set cells {}
    foreach state $states {
        if {[dict get $state cell] ni $cells} {
            lappend cells [dict get $state cell]
        }
    }
    set limit [expr {round($tolerance * 100)}]

    # spread of ngspice over the prediction
    set ratios {}
    foreach state $states {
        if {[dict exists $state delay] && [dict get $state simulated] ne ""} {
            lappend ratios [expr {[dict get $state simulated] / [dict get $state delay]}]
        }
    }
    set ratios [lsort -real $ratios]

    set lines {}
    lappend lines "# Side-state ranking at $corner_name" ""
    lappend lines "This report was written by `$command` at [::nisense::findings::commit]."
    lappend lines "It ranks the side states of every arc of [llength $cells] cells by the strength of\
        the network that drives the output edge, and checks the order of each pair in ngspice." ""
    lappend lines "Under the final vector of a state (input at its final value, side inputs at\
        their levels), the on devices of the output's channel-connected stage are conductances\
        k = KP W/L, and nodal analysis between the output and the rail of the edge (VGND for a\
        falling output, VPWR for a rising one) gives the effective k."
    lappend lines "The predicted delay is the discharge time of the Shichman-Hodges model with that\
        k, the fitted threshold magnitude of the n-channel (falling) or p-channel (rising) device,\
        the supply and the middle load of the kit's grid."
    lappend lines "Within one arc, input edge and output edge, two states whose effective k lie\
        within $limit% of the larger are counted as equal."
    lappend lines "Each state of a combinational arc ran in ngspice at the middle point of the kit's\
        grid for its output (slew index 3 and load index 3, given for each cell below) through\
        `deck::arc` with a one-point grid, two pool workers and `measure::arc`."
    lappend lines "A pair agrees when the state predicted slower has the larger ngspice delay."
    if {[llength $ratios]} {
        lappend lines "Only the order within an arc is used. The ngspice delays run from\
            [format %.1f [lindex $ratios 0]] to [format %.1f [lindex $ratios end]] times the\
            predicted ones, because the formula sees the output stage alone, driven by a step,\
            with the load as its only capacitance."
    }
    lappend lines ""

    # middle grid point of each output
    lappend lines "| cell | output | slew (ps) | load (fF) |"
    lappend lines "|---|---|---|---|"
    set seen {}
    foreach state $states {
        set key [list [dict get $state cell] [dict get $state arc output]]
        if {[dict exists $seen $key]} {
            continue
        }
        dict set seen $key 1
        set point [dict get $state point]
        lappend lines "| [short [lindex $key 0]] | [lindex $key 1]\
            | [format %.1f [expr {[lindex [dict get $point index_1] 0] * [dict get $header time_scale] * 1e12}]]\
            | [format %.2f [expr {[lindex [dict get $point index_2] 0] * [dict get $header load_scale] * 1e15}]] |"
    }
    lappend lines ""

    lappend lines "## Fits" ""
    lappend lines "The KP used is the fit's KP with LAMBDA = 0 (the same saturation current at VDD), because the discharge time assumes no channel-length modulation." ""
    lappend lines "| fit | kp (µA/V²) | vt0 (V) | lambda (1/V) |"
    lappend lines "|---|---|---|---|"
    dict for {name fit} $fits {
        set lambda [expr {[dict exists $fit lambda] ? [format %.4g [dict get $fit lambda]] : "-"}]
        lappend lines "| $name | [format %.2f [expr {[dict get $fit kp] * 1e6}]]\
            | [format %.4f [dict get $fit vt0]] | $lambda |"
    }
    lappend lines ""

    # agreement by cell
    lappend lines "## Agreement" ""
    set rate [dict get $summary rate]
    lappend lines "Of [dict get $summary tested] pairs of states more than $limit% apart in\
        predicted strength, ngspice confirms the order of [dict get $summary confirmed], an\
        agreement rate of [expr {$rate eq "" ? "nothing (no pair was tested)" : [percent $rate]}]."
    if {[dict get $summary unsimulated]} {
        lappend lines "[dict get $summary unsimulated] pairs are left out because a deck failed\
            (see the failed decks below)."
    }
    lappend lines ""
    lappend lines "| cell | states | pairs apart | confirmed | pairs equal | equal also in ngspice |"
    lappend lines "|---|---|---|---|---|---|"
    foreach cell $cells {
        set mine {}
        set count 0
        foreach list $combinational {
            if {[dict get [lindex $list 0] cell] eq $cell} {
                lappend mine $list
                incr count [llength $list]
            }
        }
        set part [agreement $mine]
        set alike 0
        foreach pair [dict get $part equal] {
            lassign $pair a b
            if {[same [dict get $a simulated] [dict get $b simulated]]} {
                incr alike
            }
        }
        lappend lines "| [short $cell] | $count | [dict get $part tested] | [dict get $part confirmed]\
            | [llength [dict get $part equal]] | $alike |"
    }
    lappend lines ""

    lappend lines "## Disagreements" ""
    if {![llength [dict get $summary disagreements]]} {
        lappend lines "None."
    } else {
        lappend lines "| cell | arc | edges in/out | predicted slower | predicted faster\
            | predicted (ps) | ngspice (ps) |"
        lappend lines "|---|---|---|---|---|---|---|"
        foreach pair [dict get $summary disagreements] {
            lassign $pair slower faster
            lassign [dict get $slower group] cell input output type edge out_edge
            lappend lines "| [short $cell] | $input-$output | $edge/$out_edge | `[dict get $slower name]`\
                | `[dict get $faster name]` | [ps [dict get $slower delay]] / [ps [dict get $faster delay]]\
                | [ps [dict get $slower simulated]] / [ps [dict get $faster simulated]] |"
        }
    }
    lappend lines ""

    # equal pairs and how ngspice splits them
    lappend lines "## Pairs predicted equal" ""
    set equal [dict get $summary equal]
    set alike 0
    set widest 0.0
    foreach pair $equal {
        lassign $pair a b
        set split [split_of [dict get $a simulated] [dict get $b simulated]]
        if {$split <= $tolerance} {
            incr alike
        }
        set widest [expr {max($widest, $split)}]
    }
    lappend lines "The formula calls [llength $equal] pairs equal. ngspice puts $alike of them\
        within $limit% of each other, and the widest split is [percent $widest] of the larger delay."
    lappend lines "Every such pair is listed below with its ngspice delays." ""
    if {[llength $equal]} {
        lappend lines "| cell | arc | edges in/out | states | predicted (ps) | ngspice (ps) | split |"
        lappend lines "|---|---|---|---|---|---|---|"
        foreach pair $equal {
            lassign $pair a b
            lassign [dict get $a group] cell input output type edge out_edge
            lappend lines "| [short $cell] | $input-$output | $edge/$out_edge\
                | `[dict get $a name]`, `[dict get $b name]`\
                | [ps [dict get $a delay]] / [ps [dict get $b delay]]\
                | [ps [dict get $a simulated]] / [ps [dict get $b simulated]]\
                | [percent [split_of [dict get $a simulated] [dict get $b simulated]]] |"
        }
        lappend lines ""
    }

    # rankings of groups with more than one state
    lappend lines "## Rankings" ""
    lappend lines "Arcs with more than one side state for an input and output edge, with the\
        slowest and fastest states by prediction and by ngspice."
    lappend lines "A state within $limit% of the weakest (or strongest) predicted k is named with it." ""
    lappend lines "| cell | arc | edges in/out | states | k (µA/V²) | predicted slowest | predicted fastest\
        | ngspice slowest | ngspice fastest |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach list $combinational {
        if {[llength $list] < 2} {
            continue
        }
        lassign [dict get [lindex $list 0] group] cell input output type edge out_edge
        set ranking [order $list]
        set strengths {}
        foreach state $list {
            lappend strengths [format %.1f [expr {[dict get $state k] * 1e6}]]
        }
        set by_sim {-}
        set sim_fast {-}
        set timed {}
        foreach state $list {
            if {[dict get $state simulated] ne ""} {
                lappend timed [list [dict get $state name] [dict get $state simulated]]
            }
        }
        if {[llength $timed] == [llength $list]} {
            set timed [lsort -real -index 1 $timed]
            set by_sim "`[lindex $timed end 0]`"
            set sim_fast "`[lindex $timed 0 0]`"
        }
        set quoted {}
        foreach key {slowest fastest} {
            set names {}
            foreach name [dict get $ranking $key] {
                lappend names "`$name`"
            }
            dict set quoted $key [join $names ", "]
            if {[llength [dict get $ranking $key]] == [llength $list]} {
                dict set quoted $key "all within $limit%"
            }
        }
        lappend lines "| [short $cell] | $input-$output | $edge/$out_edge | [llength $list]\
            | [join $strengths ", "] | [dict get $quoted slowest] | [dict get $quoted fastest]\
            | $by_sim | $sim_fast |"
    }
    lappend lines ""

    # three-state arcs
    lappend lines "## Three-state arcs" ""
    lappend lines "The three-state arcs are predicted but not confirmed."
    lappend lines "The arc deck drives the output from one rail to the other and measures its\
        crossings, so it has no stimulus or measure for an output that leaves or enters the\
        floating state, and no deck for these arcs exists yet."
    lappend lines "A disable arc ends with the output floating, so no network drives it and it\
        has no prediction." ""
    lappend lines "| cell | arc | type | input edge | output | predicted k (µA/V²) | predicted (ps) |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach state $states {
        if {[dict get $state type] eq "combinational"} {
            continue
        }
        set arc [dict get $state arc]
        if {[dict exists $state k]} {
            set k [format %.1f [expr {[dict get $state k] * 1e6}]]
            set delay [ps [dict get $state delay]]
            set out [dict get $state out_edge]
        } else {
            set k "-"
            set delay "-"
            set out "floats"
        }
        lappend lines "| [short [dict get $state cell]] | [::nisense::arcs::label $arc]\
            | [dict get $state type] | [dict get $state edge] | $out | $k | $delay |"
    }

    # failed decks
    set failed {}
    foreach state $states {
        if {[dict get $state type] eq "combinational" && [dict get $state simulated] eq ""} {
            lappend failed $state
        }
    }
    lappend lines "" "## Failed decks" ""
    if {![llength $failed]} {
        lappend lines "None."
    }
    foreach state $failed {
        lappend lines "- [short [dict get $state cell]] [::nisense::arcs::label [dict get $state arc]]\
            input [dict get $state edge]: [dict get $state problem]"
    }
    return [join $lines \n]\n
}

# Rank CELLS at CORNER_NAME with the device fitter's fits, simulate, and
# write the report to PATH. Returns PATH.
proc ::nisense::rank::write_report {cells corner_name path {command "make ranking"}} {
    set fits [fits_of $corner_name]
    set result [run $cells $corner_name $fits]
    write_file $path [report $result $corner_name $command]
    return $path
}
