# Characterisation of a set of cells at one corner: arcs from the netlist,
# one deck an arc and side state with both input edges, all decks through
# one pool, then measurement and one Liberty file a cell. An arc that
# signoff/pending lists as left out (a brief:arc row) is not written. An
# input needs a charge under every side state and edge of its arcs, so an
# arc with a failed deck or point takes its input's capacitance, and with it
# the whole cell, away; the cell's .failed file names both.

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
    set skipped {}
    foreach arc [::nisense::arcs::find $table] {
        if {[dict get $arc timing_type] eq "combinational"} {
            lappend arcs $arc
        } else {
            lappend skipped $arc
        }
    }
    set grids {}
    set kit_grids {}
    foreach output [dict get $table outputs] {
        set kit_grid [::nisense::header::grid [dict get $corner liberty] $cell $output]
        dict set kit_grids $output $kit_grid
        if {[dict exists $override $cell $output]} {
            dict set grids $output [dict get $override $cell $output]
        } else {
            dict set grids $output [::nisense::grids::get [dict get $corner name] $cell $output $kit_grid]
        }
    }
    set area [::nisense::lef::area [dict get $kit lef] $cell]
    return [dict create cell $cell netlist $netlist roles $roles table $table \
        functions $functions arcs $arcs skipped $skipped grids $grids kit_grids $kit_grids area $area]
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
                deck $deck points $points]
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

    set summary {}
    foreach cell $cells {
        set data [dict get $prepared $cell]
        set written [write_cell $data $results $header $method $corner_name $where $listed]
        dict set summary $cell $written
    }
    return $summary
}

# Measure the decks of one cell and write its Liberty and failure files.
proc ::nisense::characterise::write_cell {data results header method corner_name where listed} {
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
    foreach arc [dict get $data arcs] {
        set grid [dict get $data grids [dict get $arc output]]
        set rows [llength [dict get $grid index_1]]
        set columns [llength [dict get $grid index_2]]
        lassign [capacitance_place $grid [dict get $data kit_grids [dict get $arc output]] \
            [dict get $method capacitance_point]] cap_row cap_column
        set tables {}
        set problem ""
        set tag [::nisense::deck::tag $arc]
        set result [dict get $results $cell/$tag]
        dict set seconds $tag [dict get $result seconds]
        incr cached [dict get $result cached]
        if {![dict get $result ok]} {
            set problem "deck: [dict get $result reason]"
        } elseif {[catch {::nisense::measure::sweeps [dict get $result log] {rise fall}} parts]} {
            set problem "deck: $parts"
        }
        foreach edge {rise fall} {
            if {$problem ne ""} {
                break
            }
            set levels [::nisense::deck::levels $header $roles $arc $edge]
            if {[catch {::nisense::measure::arc [dict get $parts $edge] $rows $columns \
                    $levels $header $method $grid} measured]} {
                set problem "$edge sweep: $measured"
                break
            }
            dict set tables $edge $measured
            lappend transients {*}[concat {*}[dict get $measured transients]]
            set out_edge [dict get $levels out_edge]
            dict set tables cell_$out_edge [scale [dict get $measured delay] $time_scale]
            dict set tables ${out_edge}_transition [scale [dict get $measured transition] $time_scale]
            set charge [lindex [dict get $measured charge] $cap_row $cap_column]
            dict set charges [dict get $arc input] [list [::nisense::arcs::label $arc] $edge] \
                [expr {$charge / [dict get $levels swing] / $load_scale}]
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
        dict lappend groups [dict get $arc output] [dict create \
            related_pin [dict get $arc input] \
            timing_type [dict get $arc timing_type] \
            timing_sense [dict get $arc timing_sense] \
            when [dict get $arc when] \
            index_1 [dict get $grid index_1] index_2 [dict get $grid index_2] \
            cell_rise [dict get $tables cell_rise] cell_fall [dict get $tables cell_fall] \
            rise_transition [dict get $tables rise_transition] \
            fall_transition [dict get $tables fall_transition]]
    }

    # pins in port order
    set pins {}
    set missing {}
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
# edges of each benched arc from PORT, an arc being named by its label
# (input, output and side state), because a cell with two outputs can have
# two arcs from one input under the same side state.
proc ::nisense::characterise::input_states {data port} {
    set states {}
    foreach arc [dict get $data arcs] {
        if {[dict get $arc input] eq $port} {
            foreach edge {rise fall} {
                lappend states [list [::nisense::arcs::label $arc] $edge]
            }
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
