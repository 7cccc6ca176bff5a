# Characterisation of a set of cells at one corner, one deck an arc and side state.
# An input needs a charge under every side state and edge of its arcs, so a
# failed arc takes the input's capacitance, and with it the whole cell, away.

namespace eval ::nisense::characterise {
    namespace import ::nisense::util::*
}

proc ::nisense::characterise::folders {scope corner} {
    set build [file join $::nisense::root build]
    return [dict create \
        lib [file join $build $scope lib $corner] \
        cells [file join $build $scope lib $corner cells] \
        runs [file join $build runs $scope $corner]]
}

# Everything about CELL that comes before simulation. Each output's grid is
# the committed one (config/grids.tcl), or the one that OVERRIDE (cell ->
# output -> grid) gives, as make refine tries it.
proc ::nisense::characterise::prepare {cell corner kit header {override {}}} {
    set netlist [::nisense::netlist::read [dict get $kit spice] $cell $kit]
    set roles [::nisense::netlist::classify $netlist $kit]
    set table [::nisense::logic::table $netlist $roles]
    set functions [::nisense::logic::functions $table]
    set arcs {}
    set three_state {}
    set skipped {}
    foreach arc [::nisense::arcs::find $table] {
        switch -- [dict get $arc timing_type] {
            combinational { lappend arcs $arc }
            three_state_enable - three_state_disable { lappend three_state $arc }
            default { lappend skipped $arc }
        }
    }

    # A three-state output carries its own capacitance, which STA adds to
    # its load, so its grid holds the capacitor placed outside the pin (the
    # kit's external loads) and its tables are written at each load plus
    # the pin's capacitance.
    set grids {}
    set kit_grids {}
    set floating {}
    foreach output [dict get $table outputs] {
        set kit_grid [kit_grid $corner $cell $output $functions]
        if {[dict exists $functions $output three_state]} {
            dict set floating $output [floating_states $table $output]
        }
        dict set kit_grids $output $kit_grid
        if {[dict exists $override $cell $output]} {
            dict set grids $output [dict get $override $cell $output]
        } else {
            dict set grids $output [::nisense::grids::get [dict get $corner name] $cell $output $kit_grid]
        }
    }
    set area [::nisense::lef::area [dict get $kit lef] $cell]
    return [dict create cell $cell netlist $netlist roles $roles table $table \
        functions $functions arcs $arcs three_state $three_state skipped $skipped \
        grids $grids kit_grids $kit_grids floating $floating area $area]
}

# The kit's index points for OUTPUT of CELL, whose FUNCTIONS say whether it
# can float: a three-state output's loads are the kit's external ones.
proc ::nisense::characterise::kit_grid {corner cell output functions} {
    if {[dict exists $functions $output three_state]} {
        return [::nisense::header::external_grid [dict get $corner liberty] $cell $output]
    }
    return [::nisense::header::grid [dict get $corner liberty] $cell $output]
}

# Every input vector of TABLE under which OUTPUT floats, each a dict input
# -> level.
proc ::nisense::characterise::floating_states {table output} {
    set inputs [dict get $table inputs]
    set states {}
    set k 0
    foreach value [dict get $table columns $output] {
        if {$value eq "Z"} {
            lappend states [::nisense::logic::vector $inputs $k]
        }
        incr k
    }
    return $states
}

# Rows of signoff/pending that leave a KIND (arc or cell) out of the
# written Liberty, as key -> reason.
proc ::nisense::characterise::listed {kind} {
    set path [file join $::nisense::root signoff pending]
    set rows {}
    if {[file exists $path]} {
        foreach line [split [slurp $path] \n] {
            if {[regexp "^brief:$kind:(\\S+)\\s+(.*)\$" $line -> key reason]} {
                dict set rows $key $reason
            }
        }
    }
    return $rows
}

proc ::nisense::characterise::listed_arcs {} {
    return [listed arc]
}

# Arc label as pending rows name it: CELL/INPUT-OUTPUT@WHEN/CORNER.
proc ::nisense::characterise::arc_key {cell arc corner_name} {
    return "$cell/[::nisense::arcs::label $arc]/$corner_name"
}

# Prepared data and pool jobs of CELLS at CORNER_NAME for build/SCOPE, as
# {prepared {cell data ...} jobs {cell/tag job ...} header .. method ..},
# on the committed grids or those of OVERRIDE.
proc ::nisense::characterise::decks {cells corner_name scope {override {}}} {
    set kit [::nisense::config::kit]
    set corner [::nisense::config::corner $corner_name]
    set header [::nisense::header::read [dict get $corner liberty]]
    set method [::nisense::config::method]
    set where [folders $scope $corner_name]

    set prepared {}
    set jobs {}
    foreach cell $cells {
        set data [prepare $cell $corner $kit $header $override]
        dict set prepared $cell $data
        foreach arc [dict get $data arcs] {
            set grid [dict get $data grids [dict get $arc output]]
            set tag [::nisense::deck::tag $arc]
            set deck [::nisense::deck::arc [dict get $data netlist] \
                [dict get $data roles] $arc {rise fall} $header $grid $corner $kit $method]
            set points [expr {2 * [llength [dict get $grid index_1]] * [llength [dict get $grid index_2]]}]
            dict set jobs $cell/$tag [dict create \
                folder [file join [dict get $where runs] $cell $tag] \
                deck $deck points $points waves 1]
        }

        # three-state arcs: an enable deck sweeps the grid for its one
        # input edge, a disable deck the slews alone
        foreach arc [dict get $data three_state] {
            set grid [dict get $data grids [dict get $arc output]]
            set tag [::nisense::deck::tag $arc]
            if {[dict get $arc timing_type] eq "three_state_enable"} {
                set deck [::nisense::deck::arc [dict get $data netlist] [dict get $data roles] \
                    $arc [::nisense::arcs::edges $arc] $header $grid $corner $kit $method]
                set points [expr {[llength [dict get $grid index_1]] * [llength [dict get $grid index_2]]}]
                set waves 1
            } else {
                set deck [::nisense::deck::disable [dict get $data netlist] [dict get $data roles] \
                    $arc $header [dict get $grid index_1] $corner $kit $method]
                set points [llength [dict get $grid index_1]]
                set waves 0
            }
            dict set jobs $cell/$tag [dict create \
                folder [file join [dict get $where runs] $cell $tag] \
                deck $deck points $points waves $waves]
        }

        # the charge of each three-state output with its driver off, at the
        # slew where input charge is measured
        dict for {output states} [dict get $data floating] {
            set row [lindex [dict get $method capacitance_point] 0]
            set slew [lindex [dict get $data kit_grids $output index_1] $row]
            set deck [::nisense::deck::pin_charge [dict get $data netlist] [dict get $data roles] \
                $output $states $header $slew $corner $kit $method]
            dict set jobs $cell/$output-charge [dict create \
                folder [file join [dict get $where runs] $cell $output-charge] \
                deck $deck points [expr {2 * [llength $states]}]]
        }
    }
    return [dict create prepared $prepared jobs $jobs header $header method $method where $where]
}

# Characterise CELLS at CORNER_NAME into build/SCOPE. Returns a dict cell ->
# {failed {arc_key reason ...} left_out .. not_built .. cell_failed reason
# seconds {tag seconds ...} ...}.
proc ::nisense::characterise::run {cells corner_name scope workers {progress 0}} {
    set decks [decks $cells $corner_name $scope]
    dict with decks {}

    set results [::nisense::pool::run $jobs $workers $progress]

    # every listed arc of these cells must exist
    set listed [listed_arcs]
    set known {}
    foreach cell $cells {
        foreach arc [dict get $prepared $cell arcs] {
            dict set known [arc_key $cell $arc $corner_name] 1
        }
    }
    foreach key [dict keys $listed] {
        lassign [split $key /] cell
        if {$cell in $cells && [string match */$corner_name $key] && ![dict exists $known $key]} {
            return -code error "signoff/pending lists brief:arc:$key, which names no arc"
        }
    }

    # max_capacitance of every output, bisected on its slowest arc once the
    # grid decks have given each arc's transitions
    set corner [::nisense::config::corner $corner_name]
    set kit [::nisense::config::kit]
    set maxcap_jobs {}
    set maxcaps {}
    foreach cell $cells {
        set data [dict get $prepared $cell]
        dict set maxcaps $cell {}
        dict for {output chosen} [slowest_arcs $data $results $header $method] {
            if {[dict exists $chosen failed]} {
                dict set maxcaps $cell failed $output [dict get $chosen failed]
                continue
            }
            set deck [::nisense::maxcap::deck [dict get $data netlist] [dict get $data roles] \
                [dict get $chosen arc] [dict get $chosen input_edge] $header \
                [dict get $data grids $output] $corner $kit $method]
            dict set maxcap_jobs $cell/$output-maxcap [dict create \
                folder [file join [dict get $where runs] $cell $output-maxcap] \
                deck $deck points [::nisense::maxcap::points]]
        }
    }
    set maxcap_results [::nisense::pool::run $maxcap_jobs $workers $progress]
    dict for {id result} $maxcap_results {
        lassign [split $id /] cell tag
        set output [string range $tag 0 end-7]
        if {![dict get $result ok]} {
            dict set maxcaps $cell failed $output "its bisection deck failed: [dict get $result reason]"
        } elseif {[catch {::nisense::maxcap::measure [dict get $result log] $header $output} found]} {
            dict set maxcaps $cell failed $output $found
        } else {
            dict set maxcaps $cell $output [dict get $found load]
        }
    }

    set summary {}
    foreach cell $cells {
        set data [dict get $prepared $cell]
        set written [write_cell $data [dict merge $results $maxcap_results] $header $method \
            $corner_name $where $listed [dict get $maxcaps $cell]]
        dict set summary $cell $written
    }
    return $summary
}

# For each output of a cell, the arc and input edge whose transition at the
# grid's largest slew and load is the slowest, as {arc .. input_edge ..
# label .. edge .. transition ..}, or {failed REASON} when no arc of the
# output measured. Failed decks and points leave their arc out, and the
# arc's own failure is reported where the cell is written.
proc ::nisense::characterise::slowest_arcs {data results header method} {
    set candidates {}
    foreach arc [concat [dict get $data arcs] [dict get $data three_state]] {
        if {[dict get $arc timing_type] eq "three_state_disable"
                || [catch {measure_sweeps $data $results $header $method $arc} measured]} {
            continue
        }
        dict for {edge tables} $measured {
            dict lappend candidates [dict get $arc output] [dict create arc $arc input_edge $edge \
                label [::nisense::arcs::label $arc] edge $edge \
                transition [lindex [dict get $tables transition] end end]]
        }
    }
    set chosen {}
    foreach output [dict get $data table outputs] {
        if {![dict exists $candidates $output]} {
            dict set chosen $output [dict create failed "no arc of $output was measured"]
            continue
        }
        dict set chosen $output [::nisense::maxcap::slowest [dict get $candidates $output]]
    }
    return $chosen
}

# The tables of ARC's grid deck for each of its input edges, as edge ->
# {delay transition charge transients} from measure::arc, or an error that
# says what failed. Not for a disable arc, whose deck has no grid.
proc ::nisense::characterise::measure_sweeps {data results header method arc} {
    set grid [dict get $data grids [dict get $arc output]]
    set result [dict get $results [dict get $data cell]/[::nisense::deck::tag $arc]]
    if {![dict get $result ok]} {
        return -code error "deck: [dict get $result reason]"
    }
    set edges [::nisense::arcs::edges $arc]
    if {[catch {::nisense::measure::sweeps [dict get $result log] $edges} parts]} {
        return -code error "deck: $parts"
    }
    set measured {}
    foreach edge $edges {
        set levels [::nisense::deck::levels $header [dict get $data roles] $arc $edge]
        if {[catch {::nisense::measure::arc [dict get $parts $edge] [llength [dict get $grid index_1]] \
                [llength [dict get $grid index_2]] $levels $header $method $grid} tables]} {
            return -code error "$edge sweep: $tables"
        }
        dict set measured $edge $tables
    }
    return $measured
}

# Measure the decks of one cell and write its Liberty and failure files.
# MAXCAP gives each output's max_capacitance (farads) or, under the key
# failed, the reason it has none; with MAXCAP empty no output gets one
# (make refine and some tests, which bisect nothing).
proc ::nisense::characterise::write_cell {data results header method corner_name where listed {maxcap {}}} {
    set cell [dict get $data cell]
    set roles [dict get $data roles]
    set time_scale [dict get $header time_scale]
    set load_scale [dict get $header load_scale]
    set failed {}
    set left_out {}
    set seconds {}
    set transients {}
    set cached 0
    set groups {}
    set charges {}
    set missing {}

    # the capacitance of each three-state output, which its tables add to
    # the loads of its grid
    set output_caps {}
    dict for {output states} [dict get $data floating] {
        set result [dict get $results $cell/$output-charge]
        dict set seconds $output-charge [dict get $result seconds]
        incr cached [dict get $result cached]
        set levels [::nisense::deck::pin_levels $header $roles $output rise]
        if {![dict get $result ok]} {
            lappend missing "$output has no capacitance, because its charge deck failed: [dict get $result reason]"
        } elseif {[catch {::nisense::measure::pin_charge [dict get $result log] [expr {2 * [llength $states]}] \
                $levels [dict get $method rail_tolerance]} values]} {
            lappend missing "$output has no capacitance: $values"
        } else {
            # OpenSTA adds an output's rise_capacitance to a rising load and
            # its fall_capacitance to a falling one, while the index adds one
            # figure to every table, so the pin carries that one alone
            dict set output_caps $output capacitance [expr {[dict get $values capacitance] / $load_scale}]
        }
    }

    foreach arc [concat [dict get $data arcs] [dict get $data three_state]] {
        set output [dict get $arc output]
        set grid [dict get $data grids $output]
        lassign [capacitance_place $grid [dict get $data kit_grids $output] \
            [dict get $method capacitance_point]] cap_row cap_column
        set type [dict get $arc timing_type]
        set tables {}
        set problem ""
        set tag [::nisense::deck::tag $arc]
        set result [dict get $results $cell/$tag]
        dict set seconds $tag [dict get $result seconds]
        incr cached [dict get $result cached]
        if {$type eq "three_state_disable"} {
            set edge [dict get $arc input_edge]
            if {![dict get $result ok]} {
                set problem "deck: [dict get $result reason]"
            } elseif {[catch {::nisense::measure::disable [dict get $result log] \
                    [llength [dict get $grid index_1]] $header [dict get $grid index_1]} measured]} {
                set problem "deck: $measured"
            } else {
                # cell_rise holds the 0-to-Z arc and cell_fall the 1-to-Z arc
                set out_edge [expr {[dict get $arc level] ? "fall" : "rise"}]
                dict set tables cell_$out_edge [scale [list [dict get $measured delay]] $time_scale]
                dict set tables zero_transition $out_edge
                lappend transients {*}[dict get $measured transients]
                set levels [::nisense::deck::levels $header $roles $arc $edge]
                dict set charges [dict get $arc input] [list [::nisense::arcs::label $arc] $edge] \
                    [expr {[lindex [dict get $measured charge] $cap_row] / [dict get $levels swing] / $load_scale}]
            }
        } elseif {[catch {measure_sweeps $data $results $header $method $arc} measured]} {
            set problem $measured
        } else {
            dict for {edge sweep} $measured {
                set levels [::nisense::deck::levels $header $roles $arc $edge]
                lappend transients {*}[concat {*}[dict get $sweep transients]]
                set out_edge [dict get $levels out_edge]
                dict set tables cell_$out_edge [scale [dict get $sweep delay] $time_scale]
                dict set tables ${out_edge}_transition [scale [dict get $sweep transition] $time_scale]
                if {![dict exists $sweep ecsm]} {
                    set problem "the $edge sweep printed no ECSM crossings"
                    break
                }
                set times {}
                foreach row [dict get $sweep ecsm] {
                    foreach point $row {
                        lappend times [lmap time $point {expr {$time / $time_scale}}]
                    }
                }
                set voltages {}
                foreach {name level} [::nisense::deck::ecsm_points $levels] {
                    lappend voltages $level
                }
                dict set tables ecsm_$out_edge [dict create voltages $voltages times $times]
                set charge [lindex [dict get $sweep charge] $cap_row $cap_column]
                dict set charges [dict get $arc input] [list [::nisense::arcs::label $arc] $edge] \
                    [expr {$charge / [dict get $levels swing] / $load_scale}]
            }
        }
        set key [arc_key $cell $arc $corner_name]
        if {$problem ne ""} {
            dict set failed $key $problem
            continue
        }
        if {[dict exists $listed $key]} {
            dict set left_out $key [dict get $listed $key]
            continue
        }
        set group [dict merge $tables [dict create \
            related_pin [dict get $arc input] \
            timing_type $type \
            timing_sense [dict get $arc timing_sense] \
            when [dict get $arc when] \
            index_1 [dict get $grid index_1] \
            index_2 [written_loads $grid $output_caps $output]]]
        if {$type eq "three_state_disable"} {
            dict set group index_2 {}
        }
        dict lappend groups $output $group
    }

    # pins in port order
    set pins {}
    set pg_pins {}
    set power ""
    set ground ""
    foreach port [dict get $data netlist ports] {
        set role [dict get $roles $port]
        switch -- $role {
            power  { dict set pg_pins $port primary_power; set power $port }
            ground { dict set pg_pins $port primary_ground; set ground $port }
            nwell  { dict set pg_pins $port nwell }
            pwell  { dict set pg_pins $port pwell }
            input {
                set pin [dict create name $port direction input]

                # a pin whose every arc is one without a bench yet has no
                # deck to draw its charge from, so it goes without
                set states [input_states $data $port]
                if {![llength $states]} {
                    dict set pin no_capacitance "every arc from $port is of a type with no bench yet"
                    lappend pins $pin
                    continue
                }
                set found {}
                if {[dict exists $charges $port]} {
                    set found [dict get $charges $port]
                }
                if {[catch {pin_capacitance $port $states $found} values]} {
                    lappend missing $values
                    lappend pins $pin
                    continue
                }
                lappend pins [dict merge $pin $values]
            }
            output {
                set pin [dict create name $port direction output]
                dict set pin function [dict get $data functions $port function]
                if {[dict exists $data functions $port three_state]} {
                    dict set pin three_state [dict get $data functions $port three_state]
                }
                if {[dict exists $output_caps $port]} {
                    set pin [dict merge $pin [dict get $output_caps $port]]
                }
                if {[dict exists $maxcap $port]} {
                    # a three-state output's limit is a total, as its index is
                    set own 0.0
                    if {[dict exists $output_caps $port]} {
                        set own [dict get $output_caps $port capacitance]
                    }
                    dict set pin max_capacitance [expr {[dict get $maxcap $port] / $load_scale + $own}]
                } elseif {[dict exists $maxcap failed $port]} {
                    lappend missing "$port has no max_capacitance: [dict get $maxcap failed $port]"
                } elseif {[dict size $maxcap]} {
                    lappend missing "$port has no max_capacitance, and the bisection gave no reason"
                }
                if {[dict exists $groups $port]} {
                    dict set pin timing [dict get $groups $port]
                }
                lappend pins $pin
            }
        }
    }

    # a cell with an input that lacks a capacitance is not written at all
    set cell_file [file join [dict get $where cells] $cell.lib]
    set cell_failed ""
    if {[llength $missing]} {
        set cell_failed [join $missing "; "]
        file delete -force $cell_file
    } else {
        set text [::nisense::liberty::cell_text [dict create name $cell \
            area [dict get $data area] pg_pins $pg_pins pins $pins \
            power $power ground $ground]]
        write_file $cell_file $text
    }
    set failure_file [file join [dict get $where cells] $cell.failed]
    file delete -force $failure_file
    if {[dict size $failed] || $cell_failed ne ""} {
        set lines {}
        if {$cell_failed ne ""} {
            lappend lines "$cell/$corner_name $cell_failed"
        }
        dict for {key reason} $failed {
            lappend lines "$key [string map {\n " | "} $reason]"
        }
        write_file $failure_file [join $lines \n]\n
    }
    set not_built {}
    foreach arc [dict get $data skipped] {
        dict set not_built [arc_key $cell $arc $corner_name] \
            "[dict get $arc timing_type] arcs have no bench yet"
    }
    set average 0
    if {[llength $transients]} {
        set average [expr {[::tcl::mathop::+ {*}$transients] / double([llength $transients])}]
    }
    return [dict create failed $failed left_out $left_out not_built $not_built \
        cell_failed $cell_failed seconds $seconds cached $cached transients_per_point $average]
}

# The loads of GRID's index_2 as the tables of OUTPUT give them: the
# capacitor outside the pin, plus the pin's own capacitance where CAPS
# (output -> {capacitance ..}, in the header's units) gives one.
proc ::nisense::characterise::written_loads {grid caps output} {
    if {![dict exists $caps $output]} {
        return [dict get $grid index_2]
    }
    set own [dict get $caps $output capacitance]
    set loads {}
    foreach load [dict get $grid index_2] {
        lappend loads [expr {$load + $own}]
    }
    return $loads
}

# The place in GRID of the kit grid's point at PLACE ({row column} of
# KIT_GRID), where input charge is measured, so that a refined grid measures
# it at the same slew and load as the kit's grid.
proc ::nisense::characterise::capacitance_place {grid kit_grid place} {
    set found {}
    foreach axis {index_1 index_2} index $place {
        set value [lindex [dict get $kit_grid $axis] $index]
        if {$value eq ""} {
            return -code error "the capacitance point $place lies outside the kit's grid"
        }
        set at [::nisense::grids::position [dict get $grid $axis] $value]
        if {$at < 0} {
            return -code error "the grid's $axis lacks the kit's point $value, where input charge is measured"
        }
        lappend found $at
    }
    return $found
}

# Every {arc edge} pair whose charge an input's capacitance needs: both
# edges of each combinational arc from PORT and the one edge of each
# three-state arc (an enable pin falls in its enable decks and rises in
# its disable decks), an arc being named by its label
# (input, output and side state), because a cell with two outputs can have
# two arcs from one input under the same side state.
proc ::nisense::characterise::input_states {data port} {
    set states {}
    foreach arc [concat [dict get $data arcs] [dict get $data three_state]] {
        if {[dict get $arc input] ne $port} {
            continue
        }
        foreach edge [::nisense::arcs::edges $arc] {
            lappend states [list [::nisense::arcs::label $arc] $edge]
        }
    }
    return $states
}

# Capacitances of input PORT from FOUND, a dict {state edge} -> farads per
# load unit, which must hold every pair of STATES. The largest of each edge
# is its capacitance and the larger of the two the pin's.
proc ::nisense::characterise::pin_capacitance {port states found} {
    set lacking {}
    foreach state $states {
        if {![dict exists $found $state]} {
            lappend lacking "[lindex $state 0] ([lindex $state 1])"
        }
    }
    if {[llength $lacking]} {
        return -code error "$port has no capacitance, because no charge was measured under [join $lacking {, }]"
    }
    set values {}
    foreach edge {rise fall} {
        set list {}
        dict for {state value} $found {
            if {[lindex $state 1] eq $edge && $state in $states} {
                lappend list $value
            }
        }
        dict set values ${edge}_capacitance [largest $list]
    }
    dict set values capacitance [largest [list [dict get $values rise_capacitance] \
        [dict get $values fall_capacitance]]]
    return $values
}

proc ::nisense::characterise::scale {rows factor} {
    set result {}
    foreach row $rows {
        set scaled {}
        foreach value $row {
            lappend scaled [expr {$value / $factor}]
        }
        lappend result $scaled
    }
    return $result
}

# Greatest of a non-empty list of numbers.
proc ::nisense::characterise::largest {values} {
    if {![llength $values]} {
        return -code error "no values to pick the largest from"
    }
    set best [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}
