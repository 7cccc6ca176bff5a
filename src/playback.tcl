# ECSM playback. Every waveform of the cells played is read back (the
# reader refuses a malformed one before anything runs) and played into the
# receiver, inv_1, in two ways: as a PWL of its 13 points against every
# sample of the same characterisation run, and, where the grid load is at
# least the receiver's input capacitance, against the cell itself driving
# the receiver and the rest of that load. The receiver's delay and
# transition must agree within the bound.

namespace eval ::nisense::playback {
    namespace import ::nisense::util::*
}

proc ::nisense::playback::settings {} {
    set settings [::nisense::config::load playback]
    foreach key {bound_pct bound_ps fanout segment_points settle_edges most_extensions source_tolerance_ps} {
        if {![dict exists $settings $key] || ![string is double -strict [dict get $settings $key]]
                || [dict get $settings $key] < 0} {
            return -code error "config/playback.tcl: $key must be a number not below zero"
        }
    }
    if {[dict get $settings segment_points] < 2 || [dict get $settings segment_points] > 400} {
        return -code error "config/playback.tcl: segment_points must lie between 2 and 400"
    }
    return $settings
}

# waveforms

# The PWL points (seconds, volts) of a sampled waveform: its crossing
# TIMES (seconds from the input's crossing at TIN) of VOLTAGES, extended
# along the first and last segments to the rails FROM and TO, and held
# there.
proc ::nisense::playback::sampled_pwl {tin times voltages from to} {
    if {[llength $times] != [llength $voltages] || [llength $times] < 2} {
        return -code error "a sampled waveform needs as many times as voltages, two at least"
    }
    set absolute {}
    foreach time $times {
        lappend absolute [expr {$tin + $time}]
    }
    lassign $absolute t0 t1
    lassign $voltages v0 v1
    set tn [lindex $absolute end]
    set tm [lindex $absolute end-1]
    set vn [lindex $voltages end]
    set vm [lindex $voltages end-1]
    if {$t1 <= $t0 || $tn <= $tm || $v1 == $v0 || $vn == $vm} {
        return -code error "a sampled waveform's end segments have no slope"
    }
    set first [expr {$t0 - ($t1 - $t0) * ($v0 - $from) / ($v1 - $v0)}]
    set last [expr {$tn + ($tn - $tm) * ($to - $vn) / ($vn - $vm)}]
    if {$first <= 0 || $first > $t0 || $last < $tn} {
        return -code error [format "a sampled waveform extended to its rails starts at %.4g s and ends at %.4g s" $first $last]
    }
    set points [list 0 $from $first $from]
    foreach time $absolute voltage $voltages {
        lappend points $time $voltage
    }
    lappend points $last $to
    return $points
}

# The samples of a full-resolution waveform (TIMES and VALUES) as PWL
# segments of at most COUNT points each, whose sum is the waveform: the
# first holds the values, every later one the change since its own start,
# so each is flat outside its own span. A sample no later than the one
# before it is dropped, since a PWL's times must increase.
proc ::nisense::playback::full_segments {times values count} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        return -code error "a full-resolution waveform needs two samples at least"
    }
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {[llength $kept_times] && $time <= [lindex $kept_times end]} {
            continue
        }
        lappend kept_times $time
        lappend kept_values $value
    }
    if {[llength $kept_times] < 2} {
        return -code error "a full-resolution waveform needs two samples at distinct times at least"
    }
    set segments {}
    set start 0
    set total [llength $kept_times]
    while {$start < $total - 1} {
        set end [expr {min($start + $count - 1, $total - 1)}]
        set points {}
        if {![llength $segments]} {
            for {set k $start} {$k <= $end} {incr k} {
                lappend points [lindex $kept_times $k] [lindex $kept_values $k]
            }
        } else {
            set base [lindex $kept_values $start]
            for {set k $start} {$k <= $end} {incr k} {
                lappend points [lindex $kept_times $k] [expr {[lindex $kept_values $k] - $base}]
            }
        }
        lappend segments $points
        set start $end
    }
    return $segments
}

# The first time the samples cross LEVEL, linearly between samples, or ""
# when they never do.
proc ::nisense::playback::crossing {times values level} {
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            if {($previous_value - $level) * ($value - $level) <= 0 && $previous_value != $value} {
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return ""
}

# The waveforms of CELLS in the library at PATH, as ecsm::read gives them,
# refusing any whose voltages leave the supply rails of HEADER, since its
# PWL would drive the receiver past them.
proc ::nisense::playback::read_waveforms {path cells header} {
    set low 0.0
    set high 0.0
    dict for {net level} [dict get $header voltage_map] {
        set low [expr {min($low, $level)}]
        set high [expr {max($high, $level)}]
    }
    set waveforms [::nisense::ecsm::read $path $cells]
    if {![llength $waveforms]} {
        return -code error "$path holds no ECSM waveform of [join $cells {, }]"
    }
    foreach waveform $waveforms {
        foreach voltage [dict get $waveform voltages] {
            if {$voltage <= $low || $voltage >= $high} {
                return -code error [format "cell %s arc %s %s point %d (slew %s, load %s): the voltage %s leaves the rails %s to %s" \
                    [dict get $waveform cell] [dict get $waveform arc] [dict get $waveform table] [dict get $waveform k] \
                    [dict get $waveform slew] [dict get $waveform load] $voltage $low $high]
            }
        }
    }
    return $waveforms
}

# receiver

# The receiver of the library at PATH: its netlist and roles, its input and
# output pins, its input capacitance (the header's load unit) and its
# transition tables, for the time-step guess.
proc ::nisense::playback::receiver {path cell kit} {
    set netlist [::nisense::netlist::read [dict get $kit spice] $cell $kit]
    set roles [::nisense::netlist::classify $netlist $kit]
    set inputs [::nisense::netlist::ports_of $roles input]
    set outputs [::nisense::netlist::ports_of $roles output]
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        return -code error "the receiver $cell must have one input and one output"
    }
    set group [::nisense::libread::cell $path $cell]
    set capacitance ""
    foreach pin [::nisense::libread::all [::nisense::libread::children $group] group pin] {
        if {[lindex $pin 2 0] eq [lindex $inputs 0]} {
            set capacitance [::nisense::libread::attribute [::nisense::libread::children $pin] capacitance {}]
        }
    }
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        return -code error "the library gives the receiver $cell no input capacitance"
    }
    set transitions {}
    dict for {key entry} [::nisense::shift::tables $path $cell] {
        if {[string match *_transition [lindex $key 4]]} {
            lappend transitions $entry
        }
    }
    if {![llength $transitions]} {
        return -code error "the library has no transition table of the receiver $cell"
    }
    return [dict create cell $cell netlist $netlist roles $roles input [lindex $inputs 0] \
        output [lindex $outputs 0] capacitance $capacitance transitions $transitions]
}

# The receiver's instance line pins with its input on INPUT and its output
# on OUTPUT, the supplies on their own nets.
proc ::nisense::playback::receiver_pins {receiver input output} {
    set pins {}
    foreach port [dict get $receiver netlist ports] {
        if {$port eq [dict get $receiver input]} {
            lappend pins $input
        } elseif {$port eq [dict get $receiver output]} {
            lappend pins $output
        } else {
            lappend pins $port
        }
    }
    return [join $pins]
}

# The receiver's levels when its input moves with EDGE.
proc ::nisense::playback::receiver_levels {receiver header edge} {
    set arc [dict create input [dict get $receiver input] output [dict get $receiver output] \
        side {} timing_type combinational timing_sense negative_unate when {}]
    return [::nisense::deck::levels $header [dict get $receiver roles] $arc $edge]
}

# The receiver's fastest 20%-80% time (seconds) for an input transition
# SLEW (the header's units) into LOAD (the header's units), each clamped to
# its tables; a guess of the time step, not a figure.
proc ::nisense::playback::receiver_edge {receiver slew load header} {
    set fastest ""
    foreach entry [dict get $receiver transitions] {
        set index_1 [dict get $entry index_1]
        set index_2 [dict get $entry index_2]
        set x [expr {min(max($slew, [lindex $index_1 0]), [lindex $index_1 end])}]
        set y [expr {min(max($load, [lindex $index_2 0]), [lindex $index_2 end])}]
        set value [::nisense::lookup::bilinear $index_1 $index_2 [dict get $entry rows] $x $y]
        if {$fastest eq "" || $value < $fastest} {
            set fastest $value
        }
    }
    return [expr {$fastest * [dict get $header time_scale] * [dict get $header slew_derate_from_library]}]
}

# plan

# Every point to play back: the WAVEFORMS of CELLS that the library holds
# (read_waveforms), each with what its characterisation run measured and
# where its full-resolution samples are kept. DECKS and RESULTS are the
# characterisation's. Arcs that LISTED (arc_key -> reason) leaves out must
# be absent from the library.
proc ::nisense::playback::plan {decks results waveforms cells corner_name listed} {
    set header [dict get $decks header]
    set method [dict get $decks method]
    set by_table {}
    foreach waveform $waveforms {
        dict lappend by_table [list [dict get $waveform cell] [dict get $waveform arc] \
            [dict get $waveform table]] $waveform
    }
    set tables {}
    set absent {}
    set problems {}
    foreach cell $cells {
        set data [dict get $decks prepared $cell]
        foreach arc [concat [dict get $data arcs] [dict get $data three_state]] {
            if {[dict get $arc timing_type] eq "three_state_disable"} {
                continue
            }
            set label [::nisense::arcs::label $arc]
            set key [::nisense::characterise::arc_key $cell $arc $corner_name]
            set listed_out [dict exists $listed $key]
            set result [dict get $results $cell/[::nisense::deck::tag $arc]]
            set grid [dict get $data grids [dict get $arc output]]
            set edges [::nisense::arcs::edges $arc]
            set parts ""
            if {[dict get $result ok] && ![catch {::nisense::measure::sweeps [dict get $result log] $edges} found]} {
                set parts $found
            }
            set sweep 0
            foreach edge $edges {
                set levels [::nisense::deck::levels $header [dict get $data roles] $arc $edge]
                set out_edge [dict get $levels out_edge]
                set name ${out_edge}_transition
                set id [list $cell $label $name]
                if {$listed_out} {
                    if {[dict exists $by_table $id]} {
                        lappend problems "$cell $label $name: signoff/pending leaves the arc out, yet the library holds its waveforms"
                    } elseif {$key ni $absent} {
                        lappend absent $key
                    }
                    incr sweep
                    continue
                }
                if {![dict exists $by_table $id]} {
                    lappend problems "$cell $label $name: the library has no waveform of it"
                    incr sweep
                    continue
                }
                if {$parts eq ""} {
                    lappend problems "$cell $label: its characterisation deck did not run whole"
                    incr sweep
                    continue
                }
                if {[catch {table_points $data $arc $edge $sweep $levels [dict get $by_table $id] \
                        [dict get $parts $edge] $grid $header $method $result} points]} {
                    lappend problems "$cell $label $name: $points"
                } else {
                    lappend tables [dict create cell $cell arc $arc label $label edge $edge \
                        sweep $sweep table $name levels $levels points $points waves [dict get $result waves]]
                }
                incr sweep
            }
        }
    }
    return [dict create tables $tables absent $absent problems $problems]
}

# The points of one table: each waveform matched to its grid point, with
# the run's own input crossing, stop time and output 20%-80% time.
proc ::nisense::playback::table_points {data arc edge sweep levels waveforms log grid header method result} {
    set rows [llength [dict get $grid index_1]]
    set columns [llength [dict get $grid index_2]]
    if {[llength $waveforms] != $rows * $columns} {
        return -code error "[llength $waveforms] waveforms for a grid of [expr {$rows * $columns}] points"
    }
    if {![dict exists $result waves]} {
        return -code error "its characterisation run kept no waveforms"
    }
    set measured [::nisense::measure::points $log $rows $columns]
    set time_scale [dict get $header time_scale]
    set points {}
    foreach waveform $waveforms {
        set i [dict get $waveform i]
        set j [dict get $waveform j]
        set slew [lindex [dict get $grid index_1] $i]
        if {abs([dict get $waveform slew] - $slew) > 1e-6 * $slew} {
            return -code error "point [dict get $waveform k] lies at slew [dict get $waveform slew] in the library and $slew in the grid"
        }
        set values [dict get $measured [list $i $j]]
        foreach key {in tstop lo hi} {
            if {![is_number [dict get $values $key]]} {
                return -code error "point $i $j of the run has no $key"
            }
        }
        set times {}
        foreach time [dict get $waveform times] {
            lappend times [expr {$time * $time_scale}]
        }
        lappend points [dict create i $i j $j k [dict get $waveform k] slew $slew \
            load [lindex [dict get $grid index_2] $j] written_load [dict get $waveform load] \
            tin [dict get $values in] tstop [dict get $values tstop] \
            edge2080 [expr {abs([dict get $values hi] - [dict get $values lo])}] \
            transition [expr {abs([dict get $values hi] - [dict get $values lo]) / [dict get $header slew_derate_from_library] / $time_scale}] \
            times $times voltages [dict get $waveform voltages]]
    }
    return $points
}

# decks

# Vectors that the point blocks keep, for RECEIVERS (a list of names).
proc ::nisense::playback::init_text {receivers} {
    set names {ceiling tstop extensions finished settled}
    foreach name $receivers {
        foreach suffix {final in out outlast lo lolast hi hilast} {
            lappend names $name$suffix
        }
    }
    set lines {}
    foreach name $names {
        lappend lines "let $name = 0"
    }
    return [join $lines \n]
}

# The control text of one point: SETUP (alters), then transients until
# every receiver's output has settled or the stop time has been doubled the
# most times, then the receivers' measures and the point's line. RECEIVERS
# is a list of name, input node and output node.
proc ::nisense::playback::point_text {setup receivers levels method settings ceiling tstop head} {
    set rising [expr {[dict get $levels out_edge] eq "rise"}]
    set rail [expr {$rising ? [dict get $levels high] : [dict get $levels low]}]
    set tolerance [expr {[dict get $method rail_tolerance] * [dict get $levels swing]}]
    set lines [list {*}$setup \
        "let ceiling = [num $ceiling]" \
        "let tstop = [num $tstop]" \
        "let extensions = 0" \
        "let finished = 0" \
        "while finished = 0" \
        "  tran \$&ceiling \$&tstop 0 \$&ceiling" \
        "  let settled = 1"]
    foreach {name input output} $receivers {
        lappend lines "  let ${name}final = v($output)\[length(v($output)) - 1\]" \
            "  if abs(${name}final - [num $rail]) > [num $tolerance]" \
            "    let settled = 0" \
            "  end"
    }
    lappend lines "  if settled = 1" \
        "    let finished = 1" \
        "  else" \
        "    if extensions < [dict get $settings most_extensions]" \
        "      let tstop = 2 * tstop" \
        "      let extensions = extensions + 1" \
        "    else" \
        "      let finished = 1" \
        "    end" \
        "  end" \
        "end"
    set fields {}
    foreach {name input output} $receivers {
        foreach suffix {in out outlast lo lolast hi hilast} {
            lappend lines "let $name$suffix = -1"
        }
    }
    lappend lines "if settled = 1"
    foreach {name input output} $receivers {
        lappend lines "  meas tran ${name}in when v($input)=[num [dict get $levels vin]] cross=1"
        foreach {what key} {out vout lo vlo hi vhi} {
            lappend lines "  meas tran $name$what when v($output)=[num [dict get $levels $key]] cross=1" \
                "  meas tran $name${what}last when v($output)=[num [dict get $levels $key]] cross=last"
        }
    }
    lappend lines "end"
    foreach {name input output} $receivers {
        foreach suffix {in out outlast lo lolast hi hilast final} {
            lappend fields "$name$suffix=\$&$name$suffix"
        }
    }
    lappend lines "echo \"$head [join $fields] tstop=\$&tstop extensions=\$&extensions\""
    return [join $lines \n]
}

proc ::nisense::playback::vector_text {points} {
    set words {}
    foreach value $points {
        lappend words [format %.9g $value]
    }
    return "\[ [join $words] \]"
}

# The rails a table's output starts and ends at.
proc ::nisense::playback::rails {levels} {
    if {[dict get $levels out_edge] eq "rise"} {
        return [list [dict get $levels low] [dict get $levels high]]
    }
    return [list [dict get $levels high] [dict get $levels low]]
}

# The stop time and ceiling of a point, NEXT_LOAD being the receiver's own
# load in farads. The stop time runs past the
# sampled waveform's end by some of the receiver's guessed 20%-80% times.
# The ceiling is a fortieth of that guess, or of the cell's own output edge
# where the cell runs (WAY chain). A played waveform needs no ceiling of its
# own, because ngspice lands a step on every corner of a PWL source.
proc ::nisense::playback::timing {point pwl receiver next_load header method settings way} {
    set receiver_edge [receiver_edge $receiver [dict get $point transition] \
        [expr {$next_load / [dict get $header load_scale]}] $header]
    set tstop [expr {[lindex $pwl end-1] + [dict get $settings settle_edges] * $receiver_edge}]
    set edge $receiver_edge
    if {$way eq "chain"} {
        set edge [expr {min($edge, [dict get $point edge2080])}]
    }
    set ceiling [expr {max($edge / [dict get $method ceiling_divisor], [dict get $method smallest_ceiling_ns] * 1e-9)}]
    return [list $tstop $ceiling]
}

# The deck of the sampled-against-full playback of every table of one cell,
# one sweep a table, as {deck .. tables ..}: the tables come back with the
# receiver's threshold crossing of each full-resolution waveform (full_in),
# which shows later that its sources took it. Each point carries its sampled
# PWL (pwl), as run makes it. The two tables of an arc share one waveform
# bundle, which is read once.
proc ::nisense::playback::sampled_deck {cell tables receiver settings header kit corner method next_load} {
    set count [dict get $settings segment_points]
    set receivers {sampled psampled ysampled full pfull yfull}
    set sections {}
    set most 1
    set sweep 0
    set bundle ""
    set marked {}
    foreach table $tables {
        if {[dict get $table waves] ne $bundle} {
            set bundle [dict get $table waves]
            set waves [::nisense::pool::read_waves $bundle]
        }
        set levels [dict get $table levels]
        set receiver_levels [receiver_levels $receiver $header [dict get $levels out_edge]]
        lappend sections "echo nisense sweep $sweep"
        set points {}
        foreach point [dict get $table points] {
            set key [list [dict get $table sweep] [dict get $point i] [dict get $point j]]
            if {![dict exists $waves $key]} {
                return -code error "$cell [dict get $table label] [dict get $table table]: no full-resolution waveform of point [dict get $point i] [dict get $point j]"
            }
            lassign [dict get $waves $key] times values
            dict set point full_in [crossing $times $values [dict get $receiver_levels vin]]
            lappend points $point
            set pwl [dict get $point pwl]
            set segments [full_segments $times $values $count]
            set most [expr {max($most, [llength $segments])}]
            set setup [list "alter @vsampled\[pwl\] = [vector_text $pwl]"]
            set s 0
            foreach segment $segments {
                incr s
                lappend setup "alter @vfull$s\[pwl\] = \[ [join $segment] \]"
            }
            lappend setup @FLAT[llength $segments]@
            lassign [timing $point $pwl $receiver $next_load $header $method $settings sampled] tstop ceiling
            set head "nisense point [dict get $point i] [dict get $point j] [num [dict get $point slew]] [num [dict get $point load]]"
            lappend sections [point_text $setup $receivers $receiver_levels $method $settings $ceiling $tstop $head]
        }
        dict set table points $points
        lappend marked $table
        incr sweep
    }

    # the series sources, the last on pfull; a point with fewer segments
    # than the deck's most holds the rest flat at zero
    set sources {}
    for {set s 1} {$s <= $most} {incr s} {
        set plus [expr {$s == $most ? "pfull" : "pfull$s"}]
        set minus [expr {$s == 1 ? "0" : "pfull[expr {$s - 1}]"}]
        lappend sources "vfull$s $plus $minus pwl(0 0 1 0)"
    }
    set text [join $sections \n]
    for {set used 1} {$used <= $most} {incr used} {
        set flat {}
        for {set s [expr {$used + 1}]} {$s <= $most} {incr s} {
            lappend flat "alter @vfull$s\[pwl\] = \[ 0 0 1 0 \]"
        }
        set text [string map [list @FLAT$used@ [join $flat \n]] $text]
    }
    set map [list \
        @CELL@ $cell \
        @RECEIVER@ [dict get $receiver cell] \
        @MODELS@ [dict get $kit models] \
        @PROCESS@ [dict get $corner process] \
        @TEMP@ [num [dict get $header operating_conditions temperature]] \
        @RECEIVER_NETLIST@ [string trimright [::nisense::netlist::emit [dict get $receiver netlist]]] \
        @SUPPLIES@ [join [::nisense::deck::supply_sources [dict get $receiver roles] $header] \n] \
        @FULL_SOURCES@ [join $sources \n] \
        @SAMPLED_PINS@ [receiver_pins $receiver psampled ysampled] \
        @FULL_PINS@ [receiver_pins $receiver pfull yfull] \
        @NEXT_LOAD@ [num $next_load] \
        @INIT@ [init_text {sampled full}]]
    set frame [string map $map [::nisense::deck::template playback_sampled]]
    return [dict create deck [string map [list @POINTS@ $text] $frame] tables $marked]
}

# The chain deck of one arc: for each of its tables, the points (each with
# its sampled PWL) whose load reaches past the receiver's input capacitance,
# the cell driving the receiver and the rest of the load. Returns {deck ..
# points ..}, or a deck of "" when no point is reachable.
proc ::nisense::playback::chain_deck {data arc tables receiver settings header kit corner method next_load receiver_cap} {
    set cell [dict get $data cell]
    set netlist [dict get $data netlist]
    set roles [dict get $data roles]
    set output [dict get $arc output]
    set load_scale [dict get $header load_scale]
    set time_scale [dict get $header time_scale]
    set receivers [list chain $output ychain sampled psampled ysampled]
    set sections {}
    set count 0
    set first {}
    set sweep 0
    foreach table $tables {
        set levels [dict get $table levels]
        set receiver_levels [receiver_levels $receiver $header [dict get $levels out_edge]]
        lassign [::nisense::deck::ramp_ends $levels [dict get $table edge]] vfrom vto
        lappend sections "echo nisense sweep $sweep" \
            "alterparam vfrom = [num $vfrom]" \
            "alterparam vto = [num $vto]" \
            "alterparam ramp = [num [dict get $levels ramp]]"
        foreach point [dict get $table points] {
            set rest [expr {[dict get $point load] - $receiver_cap}]
            if {$rest <= 0} {
                continue
            }
            set slew [expr {[dict get $point slew] * $time_scale}]
            if {![llength $first]} {
                set first [list $slew [expr {$rest * $load_scale}] $vfrom $vto [dict get $levels ramp]]
            }
            set pwl [dict get $point pwl]
            set setup [list "alterparam slew = [num $slew]" \
                "alterparam rest = [num [expr {$rest * $load_scale}]]" \
                "reset" \
                "alter @vsampled\[pwl\] = [vector_text $pwl]"]
            lassign [timing $point $pwl $receiver $next_load $header $method $settings chain] tstop ceiling
            set head "nisense point [dict get $point i] [dict get $point j] [num [dict get $point slew]] [num [dict get $point load]]"
            lappend sections [point_text $setup $receivers $receiver_levels $method $settings $ceiling $tstop $head]
            incr count
        }
        incr sweep
    }
    if {!$count} {
        return [dict create deck "" points 0]
    }
    set levels [dict get [lindex $tables 0] levels]
    set sides [::nisense::deck::side_sources $arc $levels]
    if {[dict get $arc timing_type] eq "three_state_enable"} {
        set start [expr {[dict get $arc level] ? [dict get $levels low] : [dict get $levels high]}]
        lappend sides ".ic v($output)=[num $start]"
    }
    set receiver_netlist ""
    if {[dict get $receiver cell] ne $cell} {
        set receiver_netlist [string trimright [::nisense::netlist::emit [dict get $receiver netlist]]]
    }
    set map [list \
        @CELL@ $cell \
        @ARC@ [::nisense::arcs::label $arc] \
        @RECEIVER@ [dict get $receiver cell] \
        @MODELS@ [dict get $kit models] \
        @PROCESS@ [dict get $corner process] \
        @TEMP@ [num [dict get $header operating_conditions temperature]] \
        @SLEW0@ [num [lindex $first 0]] \
        @REST0@ [num [lindex $first 1]] \
        @VFROM0@ [num [lindex $first 2]] \
        @VTO0@ [num [lindex $first 3]] \
        @RAMP0@ [num [lindex $first 4]] \
        @NETLIST@ [string trimright [::nisense::netlist::emit $netlist]] \
        @RECEIVER_NETLIST@ $receiver_netlist \
        @PINS@ [join [dict get $netlist ports]] \
        @SUPPLIES@ [join [::nisense::deck::supply_sources $roles $header] \n] \
        @SIDES@ [join $sides \n] \
        @INPUT@ [dict get $arc input] \
        @OUTPUT@ $output \
        @TSTART@ [num [expr {[dict get $method tstart_ns] * 1e-9}]] \
        @CHAIN_PINS@ [receiver_pins $receiver $output ychain] \
        @SAMPLED_PINS@ [receiver_pins $receiver psampled ysampled] \
        @NEXT_LOAD@ [num $next_load] \
        @INIT@ [init_text {chain sampled}]]
    set frame [string map $map [::nisense::deck::template playback_chain]]
    return [dict create deck [string map [list @POINTS@ [join $sections \n]] $frame] points $count]
}

# measuring

# The receiver's delay and transition (seconds) from the fields of NAME in
# a point line's VALUES. The receiver must have settled at its rail,
# crossed each threshold once and its slew thresholds in order.
proc ::nisense::playback::receiver_figures {values name levels derate tolerance same} {
    set rising [expr {[dict get $levels out_edge] eq "rise"}]
    set rail [expr {$rising ? [dict get $levels high] : [dict get $levels low]}]
    set final [dict get $values ${name}final]
    if {abs($final - $rail) > $tolerance * [dict get $levels swing]} {
        return -code error "the $name receiver ends [format %.4g [expr {abs($final - $rail)}]] V from its rail"
    }
    foreach key {in out outlast lo lolast hi hilast} {
        if {[dict get $values $name$key] <= 0} {
            return -code error "the $name receiver has no crossing $key"
        }
    }
    foreach what {out lo hi} {
        if {abs([dict get $values $name${what}last] - [dict get $values $name$what]) > $same} {
            return -code error "the $name receiver crosses its $what threshold more than once"
        }
    }
    set span [expr {$rising ? [dict get $values ${name}hi] - [dict get $values ${name}lo]
                            : [dict get $values ${name}lo] - [dict get $values ${name}hi]}]
    if {$span <= 0} {
        return -code error "the $name receiver crosses its slew thresholds in the wrong order"
    }
    return [dict create input [dict get $values ${name}in] \
        delay [expr {[dict get $values ${name}out] - [dict get $values ${name}in]}] \
        transition [expr {$span / $derate}]]
}

# A comparison row of PLAYBACK against REFERENCE (seconds) within the
# bound of SETTINGS.
proc ::nisense::playback::compare {reference playback settings} {
    set error [expr {$playback - $reference}]
    set allowed [expr {max(abs($reference) * [dict get $settings bound_pct] / 100.0, [dict get $settings bound_ps] * 1e-12)}]
    return [dict create reference $reference playback $playback error $error allowed $allowed \
        share [expr {abs($error) / $allowed}]]
}

# The worst of ROWS by share, the first of equals.
proc ::nisense::playback::worst {rows} {
    if {![llength $rows]} {
        return -code error "no rows to pick the worst from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row share] > [dict get $best share]} {
            set best $row
        }
    }
    return $best
}

# Rows of one playback deck's log: for each table (a sweep) and point, the
# receiver's delay and transition compared both ways. WAY is sampled (the
# deck plays the sampled and full-resolution waveforms) or chain.
proc ::nisense::playback::rows {log tables way receiver header method settings} {
    set names [lmap table $tables {dict get $table table}]
    set sweeps {}
    set k 0
    foreach table $tables {
        lappend sweeps $k
        incr k
    }
    set parts [::nisense::measure::sweeps $log $sweeps]
    set derate [dict get $header slew_derate_from_library]
    set tolerance [dict get $method rail_tolerance]
    set same [expr {[dict get $method crossing_tolerance_ns] * 1e-9}]
    set pair [expr {$way eq "sampled" ? {sampled full} : {sampled chain}}]
    set required {tstop extensions}
    foreach name $pair {
        foreach suffix {in out outlast lo lolast hi hilast final} {
            lappend required $name$suffix
        }
    }
    set rows {}
    set problems {}
    set k 0
    foreach table $tables {
        set levels [receiver_levels $receiver $header [dict get $table levels out_edge]]
        set expected {}
        foreach point [dict get $table points] {
            dict set expected [list [dict get $point i] [dict get $point j]] $point
        }
        set lines [dict get $parts $k]
        incr k
        set found {}
        foreach line [split $lines \n] {
            if {[regexp {^nisense point (\d+) (\d+) } $line -> i j]} {
                dict set found [list $i $j] $line
            }
        }
        dict for {place line} $found {
            lassign $place i j
            if {![dict exists $expected $place]} {
                return -code error "[dict get $table cell] [dict get $table label]: the deck printed point $i $j, which is not in the plan"
            }
            set point [dict get $expected $place]
            set values [line_values $line $required]
            set name "[dict get $table cell] [dict get $table label] [dict get $table table] point [dict get $point k] ($i,$j)"
            if {[catch {
                set a [receiver_figures $values [lindex $pair 0] $levels $derate $tolerance $same]
                set b [receiver_figures $values [lindex $pair 1] $levels $derate $tolerance $same]
            } message]} {
                lappend problems "$name: $message"
                continue
            }
            # each source must carry its waveform, which its own threshold
            # crossing shows; a chain's other input is the cell itself
            set sources [list $a sampled_in "sampled source"]
            if {$way eq "sampled"} {
                lappend sources $b full_in "full-resolution sources"
            }
            set tolerance_s [expr {[dict get $settings source_tolerance_ps] * 1e-12}]
            set wrong ""
            foreach {figures key what} $sources {
                set expected_in [dict get $point $key]
                if {$expected_in eq "" || abs([dict get $figures input] - $expected_in) > $tolerance_s} {
                    set wrong [format "%s: the receiver input driven by the %s crosses its threshold at %.6g s, the waveform at %s s" \
                        $name $what [dict get $figures input] $expected_in]
                    break
                }
            }
            if {$wrong ne ""} {
                lappend problems $wrong
                continue
            }
            foreach what {delay transition} {
                set row [compare [dict get $b $what] [dict get $a $what] $settings]
                lappend rows [dict merge $row [dict create cell [dict get $table cell] arc [dict get $table label] \
                    timing_type [dict get $table arc timing_type] timing_sense [dict get $table arc timing_sense] \
                    table [dict get $table table] i $i j $j k [dict get $point k] \
                    slew [dict get $point slew] load [dict get $point written_load] way $way what $what]]
            }
        }
        foreach place [dict keys $expected] {
            if {![dict exists $found $place] && ($way eq "sampled" || [dict get $expected $place reachable])} {
                lappend problems "[dict get $table cell] [dict get $table label] [dict get $table table]: no line for point $place"
            }
        }
    }
    return [dict create rows $rows problems $problems]
}

# The tables of TABLES whose KEY is VALUE.
proc ::nisense::playback::tables_where {tables key value} {
    set found {}
    foreach table $tables {
        if {[dict get $table $key] eq $value} {
            lappend found $table
        }
    }
    return $found
}

# The fields of one point line as name -> number. Every name of REQUIRED
# must appear once, and no other.
proc ::nisense::playback::line_values {line required} {
    set words [split [regsub -all {\s+} [string trim $line] " "] " "]
    set values {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z][a-z0-9]*)=(.*)$} $word -> key value]} {
            return -code error "garbled field $word in: $line"
        }
        if {$key ni $required || [dict exists $values $key]} {
            return -code error "unknown or repeated field $key in: $line"
        }
        if {![is_number $value]} {
            return -code error "$key is not a number in: $line"
        }
        dict set values $key $value
    }
    foreach key $required {
        if {![dict exists $values $key]} {
            return -code error "no $key in: $line"
        }
    }
    return $values
}

# the check

# Playback of CELLS' library in build/SCOPE at CORNER_NAME on WORKERS
# ngspice processes.
proc ::nisense::playback::run {cells corner_name scope workers} {
    set settings [settings]
    set kit [::nisense::config::kit]
    set corner [::nisense::config::corner $corner_name]
    set decks [::nisense::characterise::decks $cells $corner_name $scope]
    set header [dict get $decks header]
    set method [dict get $decks method]
    set library [file join [dict get $decks where lib] [::nisense::liberty::library_name $header].lib]
    set result [dict create settings $settings library $library rows {} problems {} refused "" \
        absent {} unreachable {} figures {}]

    # a malformed waveform is refused before anything runs
    if {[catch {read_waveforms $library $cells $header} waveforms]} {
        dict set result refused $waveforms
        return $result
    }
    set receiver [receiver $library [dict get $settings receiver] $kit]
    set receiver_cap [dict get $receiver capacitance]
    set next_load [expr {[dict get $settings fanout] * $receiver_cap * [dict get $header load_scale]}]
    dict set result receiver [dict create cell [dict get $receiver cell] capacitance $receiver_cap \
        next_load $next_load]

    set grid_run [::nisense::steps::timed_pool [dict get $decks jobs] $workers]
    set results [dict get $grid_run results]
    set plan [plan $decks $results $waveforms $cells $corner_name [::nisense::characterise::listed_arcs]]
    dict set result absent [dict get $plan absent]
    dict set result problems [dict get $plan problems]

    # the points the chain cannot reach, and the full-resolution crossing
    # that shows each series of sources took its waveform
    set tables {}
    set unreachable {}
    foreach table [dict get $plan tables] {
        set levels [receiver_levels $receiver $header [dict get $table levels out_edge]]
        set points {}
        foreach point [dict get $table points] {
            set reachable [expr {[dict get $point load] > $receiver_cap}]
            dict set point reachable $reachable
            if {!$reachable} {
                dict lappend unreachable [list [dict get $table cell] [dict get $table label] [dict get $table table]] \
                    [list [dict get $point i] [dict get $point j] [dict get $point slew] [dict get $point written_load]]
            }
            lassign [rails [dict get $table levels]] from to
            if {[catch {sampled_pwl [dict get $point tin] [dict get $point times] [dict get $point voltages] $from $to} pwl]} {
                dict lappend result problems "[dict get $table cell] [dict get $table label] [dict get $table table] point [dict get $point k]: $pwl"
                continue
            }
            set pwl_times {}
            set pwl_values {}
            foreach {time value} $pwl {
                lappend pwl_times $time
                lappend pwl_values $value
            }
            dict set point sampled_in [crossing $pwl_times $pwl_values [dict get $levels vin]]
            dict set point pwl $pwl
            lappend points $point
        }
        dict set table points $points
        lappend tables $table
    }
    dict set result unreachable $unreachable

    # one sampled deck a cell and one chain deck an arc
    set jobs {}
    set entries {}
    set where [file join $::nisense::root build runs playback $scope $corner_name]
    foreach cell $cells {
        set own [tables_where $tables cell $cell]
        if {![llength $own]} {
            continue
        }
        set points 0
        foreach table $own {
            incr points [llength [dict get $table points]]
        }
        if {[catch {sampled_deck $cell $own $receiver $settings $header $kit $corner $method $next_load} sampled]} {
            dict lappend result problems "$cell: $sampled"
            continue
        }
        dict set jobs $cell/sampled [dict create folder [file join $where $cell sampled] \
            deck [dict get $sampled deck] points $points]
        dict set entries $cell/sampled [dict create way sampled tables [dict get $sampled tables]]

        set data [dict get $decks prepared $cell]
        foreach arc [concat [dict get $data arcs] [dict get $data three_state]] {
            set arc_tables [tables_where $own label [::nisense::arcs::label $arc]]
            if {![llength $arc_tables]} {
                continue
            }
            set chain [chain_deck $data $arc $arc_tables $receiver $settings $header $kit $corner $method \
                $next_load $receiver_cap]
            if {[dict get $chain points]} {
                set tag [::nisense::deck::tag $arc]
                dict set jobs $cell/$tag-chain [dict create folder [file join $where $cell $tag-chain] \
                    deck [dict get $chain deck] points [dict get $chain points]]
                dict set entries $cell/$tag-chain [dict create way chain tables $arc_tables]
            }
        }
    }
    set run [::nisense::steps::timed_pool $jobs $workers]
    dict set result figures [dict get $run figures]
    dict set result grid_figures [dict get $grid_run figures]
    set rows {}
    set problems [dict get $result problems]
    dict for {id entry} $entries {
        set outcome [dict get $run results $id]
        if {![dict get $outcome ok]} {
            lappend problems "$id: [dict get $outcome reason]"
            continue
        }
        if {[catch {rows [dict get $outcome log] [dict get $entry tables] [dict get $entry way] \
                $receiver $header $method $settings} found]} {
            lappend problems "$id: $found"
            continue
        }
        lappend rows {*}[dict get $found rows]
        lappend problems {*}[dict get $found problems]
    }
    dict set result rows $rows
    dict set result problems $problems
    return $result
}

proc ::nisense::playback::passed {result} {
    if {[dict get $result refused] ne "" || [llength [dict get $result problems]] || ![llength [dict get $result rows]]} {
        return 0
    }
    foreach row [dict get $result rows] {
        if {[dict get $row share] > 1} {
            return 0
        }
    }
    return 1
}

# reports

proc ::nisense::playback::row_words {row} {
    return [format "%s %s %s point %d (%d,%d; slew %.4g ns, load %.4g pF), %s way, receiver %s %.3f ps against %.3f ps, %.3f of the allowed error" \
        [dict get $row cell] [dict get $row arc] [dict get $row table] [dict get $row k] [dict get $row i] [dict get $row j] \
        [dict get $row slew] [dict get $row load] [dict get $row way] [dict get $row what] \
        [expr {[dict get $row playback] * 1e12}] [expr {[dict get $row reference] * 1e12}] [dict get $row share]]
}

# Summary lines of a check, ending with its verdict.
proc ::nisense::playback::summary {result} {
    set lines {}
    set settings [dict get $result settings]
    if {[dict get $result refused] ne ""} {
        lappend lines "refused waveform: [dict get $result refused]" "PLAYBACK FAIL"
        return $lines
    }
    set rows [dict get $result rows]
    set by {}
    foreach row $rows {
        dict lappend by [list [dict get $row cell] [dict get $row way]] $row
    }
    foreach key [lsort [dict keys $by]] {
        lappend lines "worst of [lindex $key 0], [lindex $key 1] way: [row_words [worst [dict get $by $key]]]"
    }
    set misses 0
    set counts {sampled 0 chain 0}
    foreach row $rows {
        if {[dict get $row share] > 1} {
            incr misses
        }
        dict incr counts [dict get $row way]
    }
    set unreached 0
    dict for {key list} [dict get $result unreachable] {
        incr unreached [llength $list]
    }
    if {[dict exists $result figures cpu]} {
        lappend lines [::nisense::steps::figures_line "playback decks" [dict get $result figures]]
    }
    lappend lines [format "%d comparisons of the sampled way and %d of the chain within %s%% or %s ps, %d outside the bound; %d points below the receiver's input capacitance of %.4g pF, which the chain cannot reach; %d problems; %d arcs left out as listed" \
        [expr {[dict get $counts sampled] / 2}] [expr {[dict get $counts chain] / 2}] \
        [dict get $settings bound_pct] [dict get $settings bound_ps] $misses $unreached \
        [dict get $result receiver capacitance] [llength [dict get $result problems]] [llength [dict get $result absent]]]
    foreach key [dict get $result absent] {
        lappend lines "left out as listed in signoff/pending: brief:arc:$key"
    }
    foreach problem [dict get $result problems] {
        lappend lines "problem: [string map {\n " | "} $problem]"
    }
    foreach row $rows {
        if {[dict get $row share] > 1} {
            lappend lines "MISS: [row_words $row]"
        }
    }
    lappend lines [expr {[passed $result] ? "PLAYBACK PASS" : "PLAYBACK FAIL"}]
    return $lines
}

# The report: how the check ran, the worst of each table both ways, the
# points the chain cannot reach by table and load, and the summary. In scope
# ci it names the committed cells, which are NLDM only in that library.
proc ::nisense::playback::report {result corner_name scope command} {
    set settings [dict get $result settings]
    set lines [list "# ECSM playback ($corner_name, $scope library)" "" \
        "Written by `$command` at [::nisense::util::commit_words], from the library [file tail [dict get $result library]]." ""]
    set committed {}
    if {$scope eq "ci"} {
        set committed [list "The committed cells [join [::nisense::committed::cells] {, }] are NLDM only in the CI library. Their waveforms are written and played in the full library by `make check-ecsm-full`."]
    }
    if {[dict get $result refused] ne ""} {
        lappend lines "The ECSM reader refused a waveform, so nothing was played." {*}$committed ""
        foreach line [summary $result] {
            lappend lines "- $line"
        }
        return [join $lines \n]\n
    }
    set receiver "[dict get $result receiver cell], which drives [format %.4g [expr {[dict get $result receiver next_load] * 1e15}]] fF ([dict get $settings fanout] times its input capacitance of [format %.4g [expr {[dict get $result receiver capacitance] * 1e3}]] fF in this library)"
    if {$scope eq "ci"} {
        lappend lines "Every waveform of every grid point of the cells that CI characterises ([join [::nisense::config::cells ci] {, }]) is played into $receiver." \
            {*}$committed
    } else {
        lappend lines "Every waveform of every grid point is played into $receiver."
    }
    lappend lines \
        "The sampled way plays the 13 ECSM points, extended along their end segments to the rails, against every sample of the same characterisation run. The chain way plays them against the cell itself driving the receiver and the rest of the grid load, from the same input ramp." \
        "The receiver's delay and transition must agree within [dict get $settings bound_pct]% or [dict get $settings bound_ps] ps, whichever is larger. Share is the larger ratio of error to allowed error in the table." "" \
        "| cell | arc | table | points | sampled worst | chain points | chain worst | loads the chain cannot reach (pF) |" \
        "|---|---|---|---|---|---|---|---|"
    set by {}
    foreach row [dict get $result rows] {
        dict lappend by [list [dict get $row cell] [dict get $row arc] [dict get $row table] [dict get $row way]] $row
    }
    set tables {}
    foreach row [dict get $result rows] {
        set key [list [dict get $row cell] [dict get $row arc] [dict get $row table]]
        if {$key ni $tables} {
            lappend tables $key
        }
    }
    foreach key $tables {
        set cells [list {*}$key]
        foreach way {sampled chain} {
            if {[dict exists $by [concat $key $way]]} {
                set list [dict get $by [concat $key $way]]
                set worst [worst $list]
                lappend cells [expr {[llength $list] / 2}] [format "%.3f (%s at %d,%d)" [dict get $worst share] \
                    [dict get $worst what] [dict get $worst i] [dict get $worst j]]
            } else {
                lappend cells 0 -
            }
        }
        set loads {}
        if {[dict exists $result unreachable $key]} {
            foreach place [dict get $result unreachable $key] {
                set load [format %.6g [lindex $place 3]]
                if {$load ni $loads} {
                    lappend loads $load
                }
            }
        }
        lappend cells [expr {[llength $loads] ? "[join $loads {, }] (every slew)" : "none"}]
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines ""
    foreach line [summary $result] {
        lappend lines "- $line"
    }
    return [join $lines \n]\n
}

# Every row as tab-separated text for the histograms, times in ps and loads
# in fF.
proc ::nisense::playback::rows_text {result} {
    set lines [list [join {cell arc timing_type timing_sense table i j slew_ps load_ff way what reference_ps playback_ps error_pct share} \t]]
    foreach row [dict get $result rows] {
        lappend lines [join [list [dict get $row cell] [dict get $row arc] [dict get $row timing_type] \
            [dict get $row timing_sense] [dict get $row table] [dict get $row i] [dict get $row j] \
            [format %.4f [expr {[dict get $row slew] * 1e3}]] [format %.5f [expr {[dict get $row load] * 1e3}]] \
            [dict get $row way] [dict get $row what] \
            [format %.4f [expr {[dict get $row reference] * 1e12}]] [format %.4f [expr {[dict get $row playback] * 1e12}]] \
            [format %.4f [expr {[dict get $row error] / [dict get $row reference] * 100}]] \
            [format %.4f [dict get $row share]]] \t]
    }
    return [join $lines \n]\n
}
