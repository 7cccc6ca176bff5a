# The three-state gate: OpenSTA's delay calculation against ngspice on every
# table of a three-state output, at one grid point and one grid-cell centre
# a table. Both tools get the capacitor outside the pin, because the tables
# are indexed by total capacitance and OpenSTA adds the pin's own.

namespace eval ::nisense::zgate {
    namespace import ::nisense::util::*
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

proc ::nisense::zgate::settings {} {
    set settings [::nisense::config::load zgate]
    foreach key {bound_pct bound_ps cell output grid_point grid_cell} {
        if {![dict exists $settings $key]} {
            return -code error "config/zgate.tcl has no $key"
        }
    }
    foreach key {bound_pct bound_ps} {
        set value [dict get $settings $key]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "config/zgate.tcl: $key must be a positive number, not $value"
        }
    }
    foreach key {grid_point grid_cell} {
        set place [dict get $settings $key]
        if {[llength $place] != 2} {
            return -code error "config/zgate.tcl: $key must be two indices, not $place"
        }
        foreach index $place {
            if {![string is integer -strict $index] || $index < 0} {
                return -code error "config/zgate.tcl: $key must be two indices, not $place"
            }
        }
    }
    return $settings
}

# Time and load scales (s, F) and the slew derate of the library at PATH.
proc ::nisense::zgate::units {path} {
    set statements [::nisense::libread::children [::nisense::libread::header $path]]
    set found {}
    foreach name {time_unit slew_derate_from_library} {
        if {[catch {::nisense::libread::attribute $statements $name} value]} {
            return -code error "$path: the header has no $name"
        }
        dict set found $name $value
    }
    set load_unit [::nisense::libread::all $statements complex capacitive_load_unit]
    if {[llength $load_unit] != 1} {
        return -code error "$path: the header has no capacitive_load_unit"
    }
    lassign [lindex $load_unit 0 2] count unit
    set derate [dict get $found slew_derate_from_library]
    if {![string is double -strict $derate] || $derate <= 0} {
        return -code error "$path: slew_derate_from_library is $derate"
    }
    return [dict create time_scale [::nisense::header::unit_scale $path [dict get $found time_unit]] \
        load_scale [::nisense::header::unit_scale $path "$count$unit"] derate $derate]
}

# planning

# The line report_dcalc prints for ARC at input EDGE (A ^ -> Z ^, TE_B v ->
# Z Z1, TE_B ^ -> Z 0Z).
proc ::nisense::zgate::arc_line {arc edge} {
    set from [expr {$edge eq "rise" ? "^" : "v"}]
    switch -- [dict get $arc timing_type] {
        combinational {
            set to [expr {[::nisense::deck::output_edge $arc $edge] eq "rise" ? "^" : "v"}]
        }
        three_state_enable { set to Z[dict get $arc level] }
        three_state_disable { set to [dict get $arc level]Z }
        default { return -code error "no arc line for a [dict get $arc timing_type] arc" }
    }
    return "[dict get $arc input] $from -> [dict get $arc output] $to"
}

# The table named NAME of timing group BASE ({output related type when}) in
# TABLES (shift::tables), with DIMENSIONS index axes.
proc ::nisense::zgate::table {tables base name dimensions label} {
    set key [concat $base $name]
    if {![dict exists $tables $key]} {
        return -code error "the library has no $name of $label"
    }
    set entry [dict get $tables $key]
    set index_1 [dict get $entry index_1]
    set index_2 [dict get $entry index_2]
    set rows [dict get $entry rows]
    if {$dimensions == 1} {
        if {[llength $index_2] || [llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index_1]
                || [llength $index_1] < 2} {
            return -code error "$name of $label is not a table of one index with two points or more"
        }
        return $entry
    }
    if {[llength $index_1] < 2 || [llength $index_2] < 2 || [llength $rows] != [llength $index_1]} {
        return -code error "$name of $label is not a table of two indices with two points or more each"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            return -code error "a row of $name of $label has [llength $row] values for [llength $index_2] loads"
        }
    }
    return $entry
}

proc ::nisense::zgate::check_place {place counts what} {
    foreach index $place count $counts {
        if {$index >= $count} {
            return -code error "the $what [join $place ,] lies outside a table of [join $counts { by }]"
        }
    }
}

# The points of every table of OUTPUT of CELL in the Liberty at PATH, for
# the timing groups of ARCS (arcs::find), at the places SETTINGS gives.
# Each group is one timing group and input edge: its arc, the edge, the
# names of its delay and transition tables (a disable group has no
# transition, its scalar zero being not judged), the arc line report_dcalc
# prints for it, and two points. A point is {id kind i j slew load delay
# transition}: the slew and the load outside the pin in the library's
# units (no load for a disable group), and the delay and output 20%-80%
# time (s) that guess ngspice's ceiling and stop time, read from the
# tables at the point itself or at the slower, heavier corner of its cell.
# A table of OUTPUT that no group takes fails.
proc ::nisense::zgate::plan {path cell output arcs settings} {
    if {![file exists $path]} {
        return -code error "there is no library at $path"
    }
    set units [units $path]
    set time_scale [dict get $units time_scale]
    set tables [::nisense::shift::tables $path $cell]
    set pin [pin_capacitances $path $cell $output]
    set own [dict get $pin capacitance]
    lassign [dict get $settings grid_point] gi gj
    lassign [dict get $settings grid_cell] ci cj

    set groups {}
    set taken {}
    foreach arc $arcs {
        if {[dict get $arc output] ne $output} {
            continue
        }
        set type [dict get $arc timing_type]
        set label [::nisense::arcs::label $arc]
        set base [list $output [dict get $arc input] $type [dict get $arc when]]
        foreach edge [::nisense::arcs::edges $arc] {
            set id [llength $groups]
            set group [dict create arc $arc edge $edge label $label line [arc_line $arc $edge]]
            if {$type eq "three_state_disable"} {
                # cell_rise holds the 0-to-Z arc and cell_fall the 1-to-Z arc
                set name cell_[expr {[dict get $arc level] ? "fall" : "rise"}]
                set entry [table $tables $base $name 1 $label]
                # The unseen-point check does not take one-dimensional
                # tables, so every slew interval's midpoint is judged here.
                set slews [dict get $entry index_1]
                check_place [list $gi] [list [llength $slews]] "grid point"
                check_place [list $ci] [list [expr {[llength $slews] - 1}]] "grid cell"
                set points [list [dict create id $id.grid kind grid i $gi j {} slew [lindex $slews $gi] load {}]]
                for {set k 0} {$k < [llength $slews] - 1} {incr k} {
                    set centre [expr {([lindex $slews $k] + [lindex $slews $k+1]) / 2.0}]
                    lappend points [dict create id $id.centre$k kind centre i $k j {} slew $centre load {}]
                }
                dict set group dimensions 1
                dict set group delay $name
                dict set group transition {}
                dict set group tables [dict create $name $entry]
                dict set taken [concat $base $name] 1
            } else {
                set out [::nisense::deck::output_edge $arc $edge]
                set delay [table $tables $base cell_$out 2 $label]
                set transition [table $tables $base ${out}_transition 2 $label]
                foreach axis {index_1 index_2} {
                    if {[dict get $delay $axis] ne [dict get $transition $axis]} {
                        return -code error "cell_$out and ${out}_transition of $label differ in $axis"
                    }
                }
                set slews [dict get $delay index_1]
                set loads {}
                foreach total [dict get $delay index_2] {
                    set load [expr {$total - $own}]
                    if {$load <= 0} {
                        return -code error "$label: index_2 holds $total, which is not above $output's own capacitance $own"
                    }
                    lappend loads $load
                }
                set counts [list [llength $slews] [llength $loads]]
                check_place [list $gi $gj] $counts "grid point"
                check_place [list $ci $cj] [list [expr {[llength $slews] - 1}] [expr {[llength $loads] - 1}]] "grid cell"
                set points {}
                foreach {kind i j slew load gi_guess gj_guess} [list \
                        grid $gi $gj [lindex $slews $gi] [lindex $loads $gj] $gi $gj \
                        centre $ci $cj [expr {([lindex $slews $ci] + [lindex $slews $ci+1]) / 2.0}] \
                            [expr {([lindex $loads $cj] + [lindex $loads $cj+1]) / 2.0}] \
                            [expr {$ci + 1}] [expr {$cj + 1}]] {
                    set guess_delay [expr {[lindex [dict get $delay rows] $gi_guess $gj_guess] * $time_scale}]
                    set guess_transition [expr {[lindex [dict get $transition rows] $gi_guess $gj_guess] \
                        * $time_scale * [dict get $units derate]}]
                    lappend points [dict create id $id.$kind kind $kind i $i j $j slew $slew load $load \
                        delay $guess_delay transition $guess_transition]
                }
                dict set group dimensions 2
                dict set group delay cell_$out
                dict set group transition ${out}_transition
                dict set group tables [dict create cell_$out $delay ${out}_transition $transition]
                dict set group loads $loads
                dict set taken [concat $base cell_$out] 1
                dict set taken [concat $base ${out}_transition] 1
            }
            dict set group points $points
            lappend groups $group
        }
    }
    if {![llength $groups]} {
        return -code error "no arc of $cell drives $output"
    }

    # every other table of the output must be a disable group's zero transition
    dict for {key entry} $tables {
        lassign $key found related type when name
        if {$found ne $output || [dict exists $taken $key]} {
            continue
        }
        set zero [expr {$type eq "three_state_disable" && [string match *_transition $name]
            && ![llength [dict get $entry index_1]] && [llength [dict get $entry rows]] == 1}]
        if {$zero} {
            foreach value [lindex [dict get $entry rows] 0] {
                if {$value != 0} {
                    set zero 0
                }
            }
        }
        if {!$zero} {
            return -code error "the library holds $name of $output from $related ($type, when \"$when\"), which no arc of $cell plans"
        }
    }
    return [dict merge $units [dict create library $path cell $cell output $output \
        pin $pin groups $groups]]
}

# The capacitance, rise_capacitance and fall_capacitance of OUTPUT of CELL
# (the library's units). An output without its own capacitance fails.
proc ::nisense::zgate::pin_capacitances {path cell output} {
    set group [::nisense::libread::cell $path $cell]
    foreach pin [::nisense::libread::all [::nisense::libread::children $group] group pin] {
        if {[lindex $pin 2 0] ne $output} {
            continue
        }
        set body [::nisense::libread::children $pin]
        set found {}
        foreach name {capacitance rise_capacitance fall_capacitance} {
            set value [::nisense::libread::attribute $body $name {}]
            if {$value eq "" && $name ne "capacitance"} {
                set value [dict get $found capacitance]
            }
            if {![string is double -strict $value] || $value <= 0} {
                return -code error "$path: $cell/$output has no $name of its own"
            }
            dict set found $name $value
        }
        return $found
    }
    return -code error "$path: $cell has no pin $output"
}

# The grid's loads (the capacitors the decks place) against the library's
# index_2 less the pin's capacitance, to seven digits of the total.
proc ::nisense::zgate::check_grid {plan grid} {
    set own [dict get $plan pin capacitance]
    foreach group [dict get $plan groups] {
        if {[dict get $group dimensions] == 1} {
            set pairs [list index_1 [dict get $group tables [dict get $group delay] index_1]]
        } else {
            set pairs [list index_1 [dict get $group tables [dict get $group delay] index_1] \
                index_2 [dict get $group loads]]
        }
        foreach {axis theirs} $pairs {
            set ours [dict get $grid $axis]
            if {[llength $theirs] != [llength $ours]} {
                return -code error "[dict get $group label]: the library's $axis has [llength $theirs] points where the grid has [llength $ours]"
            }
            set total [expr {$axis eq "index_2" ? $own : 0.0}]
            foreach a $theirs b $ours {
                if {abs($a - $b) > 1e-6 * (abs($b) + $total)} {
                    return -code error "[dict get $group label]: the library's $axis gives $a where the grid holds $b"
                }
            }
        }
    }
}

# OpenSTA side

# A Verilog top of one instance u1 of CELL, with a port of each of INPUTS
# and OUTPUT named in lower case.
proc ::nisense::zgate::top_text {cell inputs output} {
    set ports {}
    set lines {}
    set connections {}
    foreach pin $inputs {
        lappend ports [string tolower $pin]
        lappend lines "  input [string tolower $pin];"
        lappend connections ".$pin\([string tolower $pin]\)"
    }
    lappend ports [string tolower $output]
    lappend lines "  output [string tolower $output];"
    lappend connections ".$output\([string tolower $output]\)"
    return "module zgate_top ([join $ports {, }]);\n[join $lines \n]\n  $cell u1 ([join $connections {, }]);\nendmodule\n"
}

# What each point of PLAN must find in the report: {id line slew dimensions}.
proc ::nisense::zgate::expected {plan} {
    set list {}
    foreach group [dict get $plan groups] {
        foreach point [dict get $group points] {
            lappend list [dict create id [dict get $point id] line [dict get $group line] \
                slew [dict get $point slew] dimensions [dict get $group dimensions]]
        }
    }
    return $list
}

# OpenSTA's figures at every point of PLAN, run in FOLDER, as id -> {delay
# slew input total} in the library's units (total only for a table of two
# indices).
proc ::nisense::zgate::sta_side {plan folder} {
    file mkdir $folder
    set output [dict get $plan output]
    set inputs {}
    set lines {}
    foreach group [dict get $plan groups] {
        set input [dict get $group arc input]
        if {$input ni $inputs} {
            lappend inputs $input
        }
        foreach point [dict get $group points] {
            set load [expr {[dict get $point load] eq "" ? 0 : [dict get $point load]}]
            lappend lines [list [dict get $point id] [string tolower $input] $input \
                [string tolower $output] $output [num [dict get $point slew]] [num $load]]
        }
    }
    set verilog [file join $folder top.v]
    set points [file join $folder points.txt]
    write_file $verilog [top_text [dict get $plan cell] $inputs $output]
    write_file $points [join $lines \n]\n
    set inputs [dict create \
        NISENSE_ZGATE_LIBERTY [file normalize [dict get $plan library]] \
        NISENSE_ZGATE_VERILOG [file normalize $verilog] \
        NISENSE_ZGATE_TOP zgate_top \
        NISENSE_ZGATE_POINTS [file normalize $points]]
    set command [list sta -no_init -no_splash -exit [file join $::nisense::root sta dcalc.tcl]]
    lassign [run_tool OpenSTA $command $inputs] status text
    write_file [file join $folder dcalc.log] $text\n
    return [read_report $text $status [expected $plan]]
}

# Whether LINE is one of the lines that the script and report_dcalc print.
proc ::nisense::zgate::known_line {line} {
    variable number
    set n $number
    foreach pattern [list \
            {^$} {^\.+$} {^zgate point \S+$} {^zgate end$} \
            {^Library: \S+$} {^Cell: \S+$} {^Arc sense: [a-z_]+$} {^Arc type: [a-z ]+$} \
            {^\S+ (\^|v) -> \S+ (\^|v|Z0|Z1|0Z|1Z)$} \
            "^P = $n V = $n T = $n\$" \
            "^------- input_net_transition = $n\$" \
            "^\\|\\s+total_output_net_capacitance = $n\$" \
            "^\\|(\\s+$n)+\$" {^v\s+-+$} "^$n \\|(\\s+$n)+\$" \
            {^Table is indexed by$} "^\\s+input_net_transition = $n\$" "^(\\s+$n)+\$" {^\s+-+$} \
            "^Table value = $n\$" "^Table value constant = $n\$" "^PVT scale factor = $n\$" \
            "^Delay = $n\$" "^Slew = $n\$" "^Driver waveform slew = $n\$"] {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

# The figures of report TEXT, printed by OpenSTA with exit STATUS, at each
# point of EXPECTED (zgate::expected). A non-zero status, a warning or an
# error, a line that does not parse, a point or arc that the report lacks or
# holds twice, a slew other than the point's, or a missing end marker fails.
proc ::nisense::zgate::read_report {text status expected} {
    variable number
    if {$status != 0} {
        return -code error "OpenSTA exited with status $status: [::nisense::pool::tail $text]"
    }
    set sections {}
    set current ""
    set ended 0
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[regexp -nocase {\m(warning|error)\M} $line]} {
            return -code error "OpenSTA line $count: $line"
        }
        if {![known_line $line]} {
            return -code error "OpenSTA line $count does not parse: $line"
        }
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            return -code error "OpenSTA line $count follows the end marker: $line"
        }
        if {[regexp {^zgate point (\S+)$} $line -> current]} {
            if {[dict exists $sections $current]} {
                return -code error "OpenSTA line $count: point $current appears twice"
            }
            dict set sections $current {}
            continue
        }
        if {$line eq "zgate end"} {
            set ended 1
            continue
        }
        if {$current eq ""} {
            return -code error "OpenSTA line $count comes before the first point: $line"
        }
        dict lappend sections $current [list $count $line]
    }
    if {!$ended} {
        return -code error "the OpenSTA report stops before its end marker"
    }

    set found {}
    foreach point $expected {
        set id [dict get $point id]
        if {![dict exists $sections $id]} {
            return -code error "the OpenSTA report has no point $id"
        }
        set blocks [blocks [dict get $sections $id]]
        set matches {}
        foreach block $blocks {
            if {[dict get $block line] eq [dict get $point line]} {
                lappend matches $block
            }
        }
        if {[llength $matches] != 1} {
            return -code error "point $id: the OpenSTA report holds [llength $matches] arcs [dict get $point line]"
        }
        set block [lindex $matches 0]
        foreach value [dict get $block inputs] {
            if {abs($value - [dict get $point slew]) > 1e-6} {
                return -code error "point $id: OpenSTA looked up an input slew of $value where the point has [dict get $point slew]"
            }
        }
        set values [dict create delay [dict get $block delay] slew [dict get $block slew] \
            input [lindex [dict get $block inputs] 0] total {}]
        if {[dict get $point dimensions] == 2} {
            set totals [lsort -unique -real [dict get $block totals]]
            if {[llength $totals] != 1} {
                return -code error "point $id: OpenSTA printed [llength $totals] different total loads for [dict get $point line]"
            }
            dict set values total [lindex $totals 0]
        }
        dict set found $id $values
    }
    return $found
}

# The arc blocks of one point's LINES ({number text} pairs), each between
# separator lines, as {line delay slew inputs totals}. A block needs one arc
# line, one delay, one slew and the input slew it was looked up at.
proc ::nisense::zgate::blocks {lines} {
    variable number
    set blocks {}
    set block {}
    foreach pair [concat $lines [list {end .}]] {
        lassign $pair count line
        if {![regexp {^\.+$} $line]} {
            lappend block $pair
            continue
        }
        if {![llength $block]} {
            continue
        }
        set entry [dict create line {} delay {} slew {} inputs {} totals {}]
        foreach item $block {
            lassign $item count text
            if {[regexp {^\S+ (\^|v) -> \S+ \S+$} $text]} {
                set key line
                set value $text
            } elseif {[regexp "^Delay = ($number)\$" $text -> value]} {
                set key delay
            } elseif {[regexp "^Slew = ($number)\$" $text -> value]} {
                set key slew
            } elseif {[regexp "input_net_transition = ($number)\$" $text -> value]} {
                dict lappend entry inputs $value
                continue
            } elseif {[regexp "total_output_net_capacitance = ($number)\$" $text -> value]} {
                dict lappend entry totals $value
                continue
            } else {
                continue
            }
            if {[dict get $entry $key] ne ""} {
                return -code error "OpenSTA line $count: a second $key in one arc's block"
            }
            dict set entry $key $value
        }
        foreach key {line delay slew inputs} {
            if {[dict get $entry $key] eq ""} {
                return -code error "OpenSTA line $count: an arc's block has no [dict get {line {arc line} delay Delay slew Slew inputs {input slew}} $key]"
            }
        }
        lappend blocks $entry
        set block {}
    }
    return $blocks
}

# ngspice side

# ngspice's delay and transition (s) at every point of PLAN, for the cell's
# prepared DATA, as {values {id {delay transition}} problems figures}. A
# group of two indices runs an unseen-point deck of its points, a disable
# group a disable deck of its slews, each in a folder under FOLDER.
proc ::nisense::zgate::ngspice_side {plan data header corner kit method folder workers} {
    set grid [dict get $data grids [dict get $plan output]]
    set time_ratio [expr {[dict get $plan time_scale] / [dict get $header time_scale]}]
    set load_ratio [expr {[dict get $plan load_scale] / [dict get $header load_scale]}]
    set jobs {}
    set entries {}
    set problems {}
    set n 0
    foreach group [dict get $plan groups] {
        set arc [dict get $group arc]
        set edge [dict get $group edge]
        set id zgate-$n
        incr n
        set points {}
        foreach point [dict get $group points] {
            set scaled [dict create slew [expr {[dict get $point slew] * $time_ratio}]]
            if {[dict get $group dimensions] == 2} {
                dict set scaled load [expr {[dict get $point load] * $load_ratio}]
                dict set scaled delay [dict get $point delay]
                dict set scaled transition [dict get $point transition]
            }
            lappend points [dict merge $point $scaled]
        }
        try {
            if {[dict get $group dimensions] == 1} {
                set slews {}
                foreach point $points {
                    lappend slews [dict get $point slew]
                }
                set deck [::nisense::deck::disable [dict get $data netlist] [dict get $data roles] \
                    $arc $header $slews $corner $kit $method]
            } else {
                set deck [::nisense::deck::unseen [dict get $data netlist] [dict get $data roles] \
                    $arc $edge $header $grid $points $corner $kit $method]
            }
        } on error message {
            lappend problems "[dict get $group line]: its deck cannot be written: $message"
            continue
        }
        dict set jobs $id [dict create folder [file join $folder $id-[::nisense::deck::tag $arc $edge]] \
            deck $deck points [llength $points]]
        dict set entries $id [dict create group $group points $points]
    }

    set run [::nisense::steps::timed_pool $jobs $workers]
    set derate [dict get $header slew_derate_from_library]
    set tolerance [dict get $method rail_tolerance]
    set same [expr {[dict get $method crossing_tolerance_ns] * 1e-9}]
    set values {}
    dict for {id entry} $entries {
        set group [dict get $entry group]
        set points [dict get $entry points]
        try {
            set log [::nisense::steps::passed_log "the deck of [dict get $group line]" \
                [dict get $run results $id]]
            if {[dict get $group dimensions] == 1} {
                set slews {}
                foreach point $points {
                    lappend slews [dict get $point slew]
                }
                set measured [::nisense::measure::disable $log [llength $points] $header $slews]
                foreach point $points delay [dict get $measured delay] {
                    dict set values [dict get $point id] [dict create delay $delay transition {}]
                }
            } else {
                set levels [::nisense::deck::levels $header [dict get $data roles] \
                    [dict get $group arc] [dict get $group edge]]
                set lines [::nisense::unseen::read_points $log $points $header]
                foreach point $points line $lines {
                    if {[catch {::nisense::measure::point $line $levels $derate $tolerance $same} measured]} {
                        lappend problems "[dict get $group line] [dict get $point kind] point: $measured"
                        continue
                    }
                    dict set values [dict get $point id] [dict create delay [dict get $measured delay] \
                        transition [dict get $measured transition]]
                }
            }
        } on error message {
            lappend problems "[dict get $group line]: $message"
        }
    }
    return [dict create values $values problems $problems figures [dict get $run figures]]
}

# both sides

# The gate on the Liberty at LIBRARY, against ngspice at CORNER_NAME with at
# most WORKERS ngspice runs at once, in run folders under FOLDER. Returns the
# plan, the judged rows and the problems, with the figures of the decks and
# the seconds the gate took.
proc ::nisense::zgate::run {library corner_name workers {folder {}}} {
    set start [clock milliseconds]
    if {$folder eq ""} {
        set folder [file join $::nisense::root build zgate $corner_name]
    }
    set settings [settings]
    set problems {}
    set rows {}
    set figures {}
    set plan {}
    set expected 0
    try {
        set kit [::nisense::config::kit]
        set corner [::nisense::config::corner $corner_name]
        set header [::nisense::header::read [dict get $corner liberty]]
        set method [::nisense::config::method]
        set output [dict get $settings output]
        set data [::nisense::characterise::prepare [dict get $settings cell] $corner $kit $header]
        set arcs [concat [dict get $data arcs] [dict get $data three_state]]
        set plan [plan $library [dict get $settings cell] $output $arcs $settings]
        check_grid $plan [dict get $data grids $output]
    } on error message {
        lappend problems "the gate cannot be planned: $message"
    }
    if {![llength $problems]} {
        foreach group [dict get $plan groups] {
            set tables [expr {[dict get $group dimensions] == 1 ? 1 : 2}]
            incr expected [expr {$tables * [llength [dict get $group points]]}]
        }
        set sta {}
        if {[catch {sta_side $plan [file join $folder sta]} message]} {
            lappend problems "OpenSTA: $message"
        } else {
            set sta $message
        }
        set spice [ngspice_side $plan $data $header $corner $kit $method [file join $folder ngspice] $workers]
        lappend problems {*}[dict get $spice problems]
        set figures [dict get $spice figures]
        set rows [rows $plan $sta [dict get $spice values]]
    }
    set judged [judge $rows $problems $settings $expected]
    return [dict merge $judged [dict create library $library plan $plan settings $settings \
        figures $figures seconds [expr {([clock milliseconds] - $start) / 1000.0}]]]
}

# The compared values of PLAN: one row a table and point, with OpenSTA's
# figure from STA (sta_side) and ngspice's from SPICE (ngspice_side), in
# seconds and farads. A point either side lacks gives no row.
proc ::nisense::zgate::rows {plan sta spice} {
    set time_scale [dict get $plan time_scale]
    set load_scale [dict get $plan load_scale]
    set rows {}
    foreach group [dict get $plan groups] {
        foreach point [dict get $group points] {
            set id [dict get $point id]
            if {![dict exists $sta $id] || ![dict exists $spice $id]} {
                continue
            }
            set load [dict get $point load]
            set total [dict get $sta $id total]
            set row [dict create kind [dict get $point kind] i [dict get $point i] j [dict get $point j] \
                slew [expr {[dict get $point slew] * $time_scale}] \
                load [expr {$load eq "" ? "" : $load * $load_scale}] \
                total [expr {$total eq "" ? "" : $total * $load_scale}]]
            foreach {what theirs} [list delay delay transition slew] {
                set name [dict get $group $what]
                if {$name eq ""} {
                    continue
                }
                lappend rows [dict merge $row [dict create table "[dict get $group label] $name" \
                    sta [expr {[dict get $sta $id $theirs] * $time_scale}] \
                    ngspice [dict get $spice $id $what]]]
            }
        }
    }
    return $rows
}

# judging

# Each of ROWS ({sta ngspice ..}, s) judged against ngspice: the error, the
# allowed error (the bound's share of ngspice's value or its floor,
# whichever is larger) and their ratio as share. The gate passes when every
# share is at most 1, there is no problem among PROBLEMS, and there are
# EXPECTED rows when that is given. Returns {rows worst misses problems passed}.
proc ::nisense::zgate::judge {rows problems settings {expected {}}} {
    set judged {}
    set misses 0
    foreach row $rows {
        set compared [::nisense::steps::compare [dict get $row sta] [dict get $row ngspice] $settings]
        foreach key {error allowed share} {
            dict set row $key [dict get $compared $key]
        }
        if {![dict get $compared pass]} {
            incr misses
        }
        lappend judged $row
    }
    if {$expected ne "" && [llength $judged] != $expected} {
        lappend problems "[llength $judged] values were compared of the $expected planned"
    }
    set worst {}
    if {[llength $judged]} {
        set worst [::nisense::steps::worst $judged]
    } else {
        lappend problems "no value was compared"
    }
    set passed [expr {$misses == 0 && ![llength $problems]}]
    return [dict create rows $judged worst $worst misses $misses problems $problems passed $passed]
}

# report

proc ::nisense::zgate::point_words {row} {
    set place [expr {[dict get $row j] eq "" ? [dict get $row i] : "[dict get $row i],[dict get $row j]"}]
    return "[dict get $row kind] $place"
}

proc ::nisense::zgate::femto {value} {
    if {$value eq ""} {
        return -
    }
    return [format %.4f [expr {$value * 1e15}]]
}

# The report of a RESULT of run, as Markdown text.
proc ::nisense::zgate::report {result {command ""}} {
    set settings [dict get $result settings]
    set library [dict get $result library]
    set root [file normalize $::nisense::root]/
    if {[string first $root [file normalize $library]] == 0} {
        set library [string range [file normalize $library] [string length $root] end]
    }
    set lines [list "# Three-state gate ([dict get $settings cell] [dict get $settings output])" ""]
    if {$command ne ""} {
        lappend lines "Written by `$command` at [::nisense::util::commit_words], from the library $library."
    } else {
        lappend lines "From the library $library."
    }
    set plan [dict get $result plan]
    if {$plan ne ""} {
        set pin [dict get $plan pin]
        lappend lines "Its [dict get $plan output] has a capacitance of [femto [expr {[dict get $pin capacitance] * [dict get $plan load_scale]}]] fF (rise [femto [expr {[dict get $pin rise_capacitance] * [dict get $plan load_scale]}]], fall [femto [expr {[dict get $pin fall_capacitance] * [dict get $plan load_scale]}]])."
    }
    lappend lines "OpenSTA's report_dcalc is given the load outside the pin and adds the pin's capacitance itself, and its delay and slew are set against ngspice at that load." \
        "A value passes within [dict get $settings bound_pct]% or [dict get $settings bound_ps] ps of ngspice's, whichever is larger." \
        "Times are in ps and loads in fF; total is the load OpenSTA looked up, and share is the error over the allowed error." "" \
        "| table | point | slew | load | total | OpenSTA | ngspice | share |" \
        "|---|---|---|---|---|---|---|---|"
    foreach row [dict get $result rows] {
        set share [format %.3f [dict get $row share]]
        if {[dict get $row share] > 1} {
            append share " MISS"
        }
        lappend lines "| [dict get $row table] | [point_words $row] | [format %.2f [expr {[dict get $row slew] * 1e12}]] | [femto [dict get $row load]] | [femto [dict get $row total]] | [format %.3f [expr {[dict get $row sta] * 1e12}]] | [format %.3f [expr {[dict get $row ngspice] * 1e12}]] | $share |"
    }
    lappend lines ""
    set worst [dict get $result worst]
    if {$worst ne ""} {
        lappend lines [format "- worst: %s at %s, OpenSTA %.3f ps against ngspice %.3f ps, %.3f of the allowed error" \
            [dict get $worst table] [point_words $worst] [expr {[dict get $worst sta] * 1e12}] \
            [expr {[dict get $worst ngspice] * 1e12}] [dict get $worst share]]
    }
    if {[dict size [dict get $result figures]]} {
        lappend lines "- [::nisense::steps::figures_line {ngspice decks} [dict get $result figures]]"
    }
    lappend lines [format "- %d values compared, %d outside the bound, %d problems, in %.1f s" \
        [llength [dict get $result rows]] [dict get $result misses] [llength [dict get $result problems]] \
        [dict get $result seconds]]
    foreach problem [dict get $result problems] {
        lappend lines "- problem: [string map {\n " | "} $problem]"
    }
    lappend lines [expr {[dict get $result passed] ? "- ZGATE PASS" : "- ZGATE FAIL"}]
    return [join $lines \n]\n
}
