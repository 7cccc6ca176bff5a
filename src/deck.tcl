# Arc decks: one deck an arc and side state, sweeping the whole grid for
# each input edge in one ngspice session. Every voltage in a deck (rails,
# side inputs, thresholds) follows the corner's header, and the ramp's 20%
# to 80% time (the header's slew thresholds) is the index slew times the
# slew derate.

namespace eval ::nisense::deck {
    namespace import ::nisense::util::*
    # the fractions of the supply whose crossings make an ECSM waveform, the
    # 13 that Liberate writes in its ECSM views
    variable ecsm_fractions {0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98}
}

proc ::nisense::deck::template {name} {
    return [slurp [file join $::nisense::root decks $name.sp]]
}

# Output edge of an arc for an input edge. An enable arc drives the output
# to its level, whichever way the enable pin moves.
proc ::nisense::deck::output_edge {arc edge} {
    if {[dict exists $arc level]} {
        return [expr {[dict get $arc level] ? "rise" : "fall"}]
    }
    if {[dict get $arc timing_sense] eq "positive_unate"} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Levels and thresholds of a deck, from the header. The swing runs from the
# ground rail to the power rail of the cell's supplies.
proc ::nisense::deck::levels {header roles arc edge} {
    set low 0.0
    set high 0.0
    dict for {port role} $roles {
        switch -- $role {
            power  { set high [::nisense::header::level $header $port] }
            ground { set low [::nisense::header::level $header $port] }
        }
    }
    set swing [expr {$high - $low}]
    set out [output_edge $arc $edge]
    set in_lower [dict get $header slew_lower_threshold_pct_$edge]
    set in_upper [dict get $header slew_upper_threshold_pct_$edge]
    set derate [dict get $header slew_derate_from_library]
    set levels [dict create low $low high $high swing $swing out_edge $out \
        ramp [expr {$derate * 100.0 / ($in_upper - $in_lower)}] \
        vin [expr {$low + $swing * [dict get $header input_threshold_pct_$edge] / 100.0}] \
        vout [expr {$low + $swing * [dict get $header output_threshold_pct_$out] / 100.0}] \
        vlo [expr {$low + $swing * [dict get $header slew_lower_threshold_pct_$out] / 100.0}] \
        vhi [expr {$low + $swing * [dict get $header slew_upper_threshold_pct_$out] / 100.0}]]
    return $levels
}

# The ECSM points of LEVELS in the order the output crosses them, as a
# list of name and voltage (w2 0.036 w5 0.09 ... for a rising output).
proc ::nisense::deck::ecsm_points {levels} {
    variable ecsm_fractions
    set fractions $ecsm_fractions
    if {[dict get $levels out_edge] eq "fall"} {
        set fractions [lreverse $fractions]
    }
    set points {}
    foreach fraction $fractions {
        lappend points w[expr {round($fraction * 100)}] \
            [expr {[dict get $levels low] + $fraction * [dict get $levels swing]}]
    }
    return $points
}

# Names of the ECSM fields of a point line.
proc ::nisense::deck::ecsm_fields {} {
    variable ecsm_fractions
    set names {}
    foreach fraction $ecsm_fractions {
        lappend names w[expr {round($fraction * 100)}]
    }
    return $names
}

# Crossings a deck measures: name, level and which crossing. Each first
# crossing of a delay or slew threshold has a last one of the same level,
# so a second crossing shows. The ECSM levels are taken on the output's own
# edge, the one through its delay threshold: a level the output reaches
# before that threshold at its last crossing (before), a later one at its
# first (after). A glitch of a few percent as the input starts to move
# (seen on xnor3_1, fa_2, o2bb2ai_4 and ebufn_8 at a 10 ps input and
# 0.5 fF) is thereby no part of the waveform, and a glitch that reaches
# back across the delay threshold fails the point as a second crossing.
# A meas bounded by from= or to= at the delay crossing is not used, because
# it fails as out of interval when both crossings fall in one time step.
proc ::nisense::deck::crossing_list {levels} {
    set list {}
    foreach {name key} {out vout lo vlo hi vhi} {
        lappend list $name [dict get $levels $key] 1 ${name}last [dict get $levels $key] last
    }
    set rising [expr {[dict get $levels out_edge] eq "rise"}]
    set vout [dict get $levels vout]
    foreach {name level} [ecsm_points $levels] {
        if {$level == $vout} {
            set which 1
        } elseif {($level < $vout) == $rising} {
            set which before
        } else {
            set which after
        }
        lappend list $name $level $which
    }
    return $list
}

# The meas arguments that pick crossing WHICH of a crossing_list entry.
proc ::nisense::deck::crossing_text {which} {
    switch -- $which {
        before { return "cross=last" }
        after  { return "cross=1" }
        default { return "cross=$which" }
    }
}

# Names of the first crossings, which convergence compares.
proc ::nisense::deck::compared {levels} {
    set names {}
    foreach {name level cross} [crossing_list $levels] {
        if {$cross ne "last"} {
            lappend names $name
        }
    }
    return $names
}

# Control-block text: measures and checks of one run, the values kept for
# the convergence comparison, the comparison itself, and the printed fields.
# With WAVE, the output of each kept run is also written to the run folder
# as wave-WAVE-ROW-COLUMN.txt, the full-resolution waveform that ECSM
# playback sets against the sampled one. With ONLY, convergence compares
# those first crossings alone, and the transition.
proc ::nisense::deck::blocks {input output levels method {wave ""} {only {}}} {
    set rail [expr {[dict get $levels out_edge] eq "rise" ? [dict get $levels high] : [dict get $levels low]}]
    set tolerance [expr {[dict get $method rail_tolerance] * [dict get $levels swing]}]
    set same [expr {[dict get $method crossing_tolerance_ns] * 1e-9}]
    set list [crossing_list $levels]

    # Measures and checks. An output that has not settled is not measured,
    # so that no measure fails and prints an error the pool would count.
    set lines [list \
        "      let final = v($output)\[length(v($output)) - 1\]" \
        "      let settled = 0" \
        "      if abs(final - [num $rail]) <= [num $tolerance]" \
        "        let settled = 1" \
        "      end" \
        "      let good = settled" \
        "      let tin = -1" \
        "      let qin = 0"]
    foreach {name level cross} $list {
        lappend lines "      let t$name = -1"
    }
    lappend lines "      if settled = 1" \
        "        meas tran tin when v($input)=[num [dict get $levels vin]] cross=1"
    foreach {name level cross} $list {
        lappend lines "        meas tran t$name when v($output)=[num $level] [crossing_text $cross]"
    }
    lappend lines "        meas tran qin integ i(vin) from=0 to=\$&tstop" \
        "      end" \
        "      if tin <= 0" \
        "        let good = 0" \
        "      end"
    foreach {name level cross} $list {
        lappend lines "      if t$name <= 0" "        let good = 0" "      end"
        if {$cross eq "last"} {
            set first [string range $name 0 end-4]
            lappend lines "      if abs(t$name - t$first) > [num $same]" "        let good = 0" "      end"
        }
    }
    set measures [join $lines \n]

    # the run kept: every value it measured, for printing, and the values
    # that the next run is compared with
    set compared [compared $levels]
    if {[llength $only]} {
        foreach name $only {
            if {$name ni $compared} {
                return -code error "$name is not a first crossing that convergence can compare"
            }
        }
        set compared $only
    }
    set lines [list "            let bestin = tin" "            let bestqin = qin" \
        "            let bestfinal = final"]
    foreach {name level cross} $list {
        lappend lines "            let best$name = t$name"
    }
    foreach name $compared {
        lappend lines "            let keep$name = t$name - tin"
    }
    lappend lines "            let keeptransition = abs(thi - tlo)"
    if {$wave ne ""} {
        lappend lines "            set wavefile = \"wave-$wave-{\$&row}-{\$&column}.txt\"" \
            "            wrdata \$wavefile v($output)"
    }
    set save [join $lines \n]

    # the worst gap as a share of its allowance, and the gap itself
    set allowance_share [expr {[dict get $method converge_pct] / 100.0}]
    set allowance_floor [expr {[dict get $method converge_ps] * 1e-12}]
    set lines [list "          let worst = 0" "          let spread = 0"]
    foreach name [concat $compared transition] {
        if {$name eq "transition"} {
            lappend lines "          let now = abs(thi - tlo)"
        } else {
            lappend lines "          let now = t$name - tin"
        }
        lappend lines \
            "          let gap = abs(now - keep$name)" \
            "          let allowed = [num $allowance_share] * abs(keep$name)" \
            "          if allowed < [num $allowance_floor]" \
            "            let allowed = [num $allowance_floor]" \
            "          end" \
            "          if gap / allowed > worst" \
            "            let worst = gap / allowed" \
            "            let spread = gap" \
            "          end"
    }
    set compare [join $lines \n]

    # printed fields of the kept run, each relative to the input crossing
    # or the word fail
    set lines {}
    set fields {}
    foreach {name level cross} $list {
        lappend lines "    set ${name}text = fail" \
            "    if best$name > 0" \
            "      if bestin > 0" \
            "        let $name = best$name - bestin" \
            "        set ${name}text = \"\$&$name\"" \
            "      end" \
            "    end"
        lappend fields "$name=\$${name}text"
    }
    # vectors that outlive a run
    set names {
        row column slewnow loadnow edge2080 tramp ceiling lead tstop
        transients phase halvings extensions converged spread finished
        kept keptceiling tmaxnow neighbourgood neighbourdelay neighbourtrans
        rerun worst now gap allowed good settled
        tin qin final keeptransition bestin bestqin bestfinal
    }
    foreach {name level cross} $list {
        lappend names t$name $name best$name
    }
    foreach name $compared {
        lappend names keep$name
    }
    set init {}
    foreach name $names {
        lappend init "let $name = 0"
    }
    return [dict create measures $measures save $save compare $compare \
        texts [join $lines \n] fields [join $fields] init [join $init \n]]
}

# A ceiling that is not positive would leave ngspice its default step, so
# every setting that a ceiling or stop time is made of must be positive.
proc ::nisense::deck::check_method {method} {
    foreach key {ceiling_divisor delay_span edge_span rerun_ceilings smallest_ceiling_ns
                 probe_settle_ns converge_pct converge_ps} {
        if {![string is double -strict [dict get $method $key]] || [dict get $method $key] <= 0} {
            return -code error "method setting $key must be a positive number, not [dict get $method $key]"
        }
    }
}

# The parts of a deck template NAME: its frame (the text before the first
# section marker) and each section of NAMES, as name -> text. A section
# starts at its marker line "* @NAME@ ..." and runs to the next marker; the
# comment lines at its start that begin in the first column describe it and
# are not part of it. Every section of NAMES must appear once.
proc ::nisense::deck::sections {text template names} {
    set parts [dict create frame ""]
    set current frame
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^\* @([A-Z]+)@} $line -> name]} {
            if {$name ni $names} {
                return -code error "the $template template has an unknown section $name"
            }
            if {[dict exists $parts $name]} {
                return -code error "the $template template has two $name sections"
            }
            set current $name
            dict set parts $name ""
            set describing 1
            continue
        }
        if {$current ne "frame" && $describing && [string match {\**} $line]} {
            continue
        }
        set describing 0
        dict append parts $current $line\n
    }
    foreach name $names {
        if {![dict exists $parts $name]} {
            return -code error "the $template template has no $name section"
        }
        dict set parts $name [string trimright [dict get $parts $name] \n]
    }
    return $parts
}

# Placeholders that the guess and point sections share, for a deck of
# SLEWS and LOADS (seconds and farads) picked by ROW and COLUMN, or by the
# vector index named in PICK.
proc ::nisense::deck::common {method slews loads tstart derate {pick {}}} {
    set slew_index [expr {$pick eq "" ? "row" : $pick}]
    set load_index [expr {$pick eq "" ? "column" : $pick}]
    # ngspice takes a one-value vector for a scalar, which cannot be indexed
    return [list \
        @TSTART@ [num $tstart] \
        @DERATE@ [num $derate] \
        @CEILING_DIVISOR@ [num [dict get $method ceiling_divisor]] \
        @DELAY_SPAN@ [num [dict get $method delay_span]] \
        @EDGE_SPAN@ [num [dict get $method edge_span]] \
        @PROBE_SETTLE@ [num [expr {[dict get $method probe_settle_ns] * 1e-9}]] \
        @PROBE_SETTLE_PER_LOAD@ [num [expr {[dict get $method probe_settle_ns_per_ff] * 1e-9 / 1e-15}]] \
        @RERUN_CEILINGS@ [num [dict get $method rerun_ceilings]] \
        @SMALLEST_CEILING@ [num [expr {[dict get $method smallest_ceiling_ns] * 1e-9}]] \
        @MOST_EXTENSIONS@ [dict get $method most_extensions] \
        @MOST_HALVINGS@ [dict get $method most_halvings] \
        @SLEW_PICK@ [expr {[llength $slews] > 1 ? "slews\[$slew_index\]" : {slews}}] \
        @LOAD_PICK@ [expr {[llength $loads] > 1 ? "loads\[$load_index\]" : {loads}}]]
}

# Deck text for ARC of NETLIST over GRID ({index_1 slews index_2 loads} in
# the header's units), one sweep of the grid for each input edge of EDGES
# (rise, fall or both, in that order), all in one ngspice session. Each
# sweep prints "nisense sweep K", K its place in EDGES, before its points.
proc ::nisense::deck::arc {netlist roles arc edges header grid corner kit method} {
    if {![llength $edges]} {
        return -code error "a deck needs at least one input edge"
    }
    foreach edge $edges {
        if {$edge ni {rise fall}} {
            return -code error "unknown input edge $edge"
        }
    }
    if {[llength [lsort -unique $edges]] != [llength $edges]} {
        return -code error "an input edge appears twice in $edges"
    }
    check_method $method
    set input [dict get $arc input]
    set output [dict get $arc output]
    set time_scale [dict get $header time_scale]
    set load_scale [dict get $header load_scale]

    set supplies [supply_sources $roles $header]
    set levels [levels $header $roles $arc [lindex $edges 0]]
    set sides [side_sources $arc $levels]

    # an enabled output starts at the other rail, where the floating net
    # is held by .ic until the driver takes it
    if {[dict get $arc timing_type] eq "three_state_enable"} {
        set start [expr {[dict get $arc level] ? [dict get $levels low] : [dict get $levels high]}]
        lappend sides ".ic v($output)=[num $start]"
    }
    set slews {}
    foreach slew [dict get $grid index_1] {
        lappend slews [num [expr {$slew * $time_scale}]]
    }
    set loads {}
    foreach load [dict get $grid index_2] {
        if {![string is double -strict $load] || $load <= 0} {
            return -code error "[dict get $netlist cell] [::nisense::arcs::label $arc]: a deck places no load of $load, because ngspice stops or hangs on a capacitor that is not positive"
        }
        lappend loads [num [expr {$load * $load_scale}]]
    }
    set tstart [expr {[dict get $method tstart_ns] * 1e-9}]
    set derate [dict get $header slew_derate_from_library]

    set parts [sections [template arc_sweep] arc_sweep {SWEEP GUESS POINT}]
    set frame [dict get $parts frame]
    set sweep [string map [list @GUESS@ [dict get $parts GUESS] @POINT@ [dict get $parts POINT]] \
        [dict get $parts SWEEP]\n]

    # ngspice takes a one-value vector for a scalar, which cannot be indexed
    set common [common $method $slews $loads $tstart $derate]

    set sweeps {}
    set init {}
    set first {}
    foreach edge $edges {
        set levels [levels $header $roles $arc $edge]
        set blocks [blocks $input $output $levels $method [llength $sweeps]]
        lassign [ramp_ends $levels $edge] from to
        if {![llength $first]} {
            set first [list $from $to [dict get $levels ramp]]
        }
        foreach line [split [dict get $blocks init] \n] {
            if {$line ni $init} {
                lappend init $line
            }
        }
        lappend sweeps [string map [concat $common [list \
            @SWEEP_INDEX@ [llength $sweeps] \
            @VFROM@ [num $from] \
            @VTO@ [num $to] \
            @RAMP@ [num [dict get $levels ramp]] \
            @MEASURES@ [dict get $blocks measures] \
            @SAVE@ [dict get $blocks save] \
            @COMPARE@ [dict get $blocks compare] \
            @TEXTS@ [dict get $blocks texts] \
            @FIELDS@ [dict get $blocks fields]]] $sweep]
    }

    set map [list \
        @CELL@ [dict get $netlist cell] \
        @ARC@ [::nisense::arcs::label $arc] \
        @EDGES@ [join $edges " then "] \
        @MODELS@ [dict get $kit models] \
        @PROCESS@ [dict get $corner process] \
        @TEMP@ [num [dict get $header operating_conditions temperature]] \
        @SLEW0@ [lindex $slews 0] \
        @LOAD0@ [lindex $loads 0] \
        @VFROM0@ [num [lindex $first 0]] \
        @VTO0@ [num [lindex $first 1]] \
        @RAMP0@ [num [lindex $first 2]] \
        @NETLIST@ [string trimright [::nisense::netlist::emit $netlist]] \
        @PINS@ [join [dict get $netlist ports]] \
        @SUPPLIES@ [join $supplies \n] \
        @SIDES@ [join $sides \n] \
        @INPUT@ $input \
        @OUTPUT@ $output \
        @TSTART@ [num $tstart] \
        @SLEWS@ [join $slews] \
        @LOADS@ [join $loads] \
        @INIT@ [join $init \n]]
    # the sweeps go in last, so that no placeholder of theirs is mapped twice
    set text [string map $map $frame]
    return [string map [list @SWEEPS@ [string trimright [join $sweeps \n] \n]] $text]
}

# The levels an input ramp of EDGE starts and ends at.
proc ::nisense::deck::ramp_ends {levels edge} {
    if {$edge eq "rise"} {
        return [list [dict get $levels low] [dict get $levels high]]
    }
    return [list [dict get $levels high] [dict get $levels low]]
}

# Levels of a ramp of EDGE driven onto output pin OUTPUT itself, as a
# pin-charge deck drives it.
proc ::nisense::deck::pin_levels {header roles output edge} {
    return [levels $header $roles [dict create input $output output $output side {} \
        timing_type combinational timing_sense positive_unate] $edge]
}

# DC sources that hold the side inputs of ARC at their rails.
proc ::nisense::deck::side_sources {arc levels} {
    set sides {}
    dict for {pin level} [dict get $arc side] {
        set volts [expr {$level ? [dict get $levels high] : [dict get $levels low]}]
        lappend sides "v$pin $pin 0 [num $volts]"
    }
    return $sides
}

# Supply sources of a cell's power, ground and well ports.
proc ::nisense::deck::supply_sources {roles header} {
    set supplies {}
    dict for {port role} $roles {
        if {$role in {power ground nwell pwell}} {
            lappend supplies "v$port $port 0 [num [::nisense::header::level $header $port]]"
        }
    }
    return $supplies
}

# Deck text of a three_state_disable ARC over the input slews SLEWS (the
# header's units): the output held at half the supply, one point a slew.
# Each point prints the delay to the last fall of the held current through
# a tenth of its value before the edge, with its sign.
proc ::nisense::deck::disable {netlist roles arc header slews corner kit method} {
    if {[dict get $arc timing_type] ne "three_state_disable"} {
        return -code error "[::nisense::arcs::label $arc] is no three_state_disable arc"
    }
    if {![llength $slews]} {
        return -code error "a disable deck needs at least one slew"
    }
    check_method $method
    set edge [dict get $arc input_edge]
    set levels [levels $header $roles $arc $edge]
    set time_scale [dict get $header time_scale]
    set list {}
    foreach slew $slews {
        if {![string is double -strict $slew] || $slew <= 0} {
            return -code error "a disable deck runs no slew of $slew"
        }
        lappend list [num [expr {$slew * $time_scale}]]
    }
    lassign [ramp_ends $levels $edge] from to
    set tstart [expr {[dict get $method tstart_ns] * 1e-9}]
    set hold [expr {([dict get $levels low] + [dict get $levels high]) / 2.0}]
    set map [list \
        @CELL@ [dict get $netlist cell] \
        @ARC@ [::nisense::arcs::label $arc] \
        @EDGE@ $edge \
        @MODELS@ [dict get $kit models] \
        @PROCESS@ [dict get $corner process] \
        @TEMP@ [num [dict get $header operating_conditions temperature]] \
        @SLEW0@ [lindex $list 0] \
        @VFROM@ [num $from] \
        @VTO@ [num $to] \
        @RAMP@ [num [dict get $levels ramp]] \
        @NETLIST@ [string trimright [::nisense::netlist::emit $netlist]] \
        @PINS@ [join [dict get $netlist ports]] \
        @SUPPLIES@ [join [supply_sources $roles $header] \n] \
        @SIDES@ [join [side_sources $arc $levels] \n] \
        @INPUT@ [dict get $arc input] \
        @OUTPUT@ [dict get $arc output] \
        @VHOLD@ [num $hold] \
        @VIN@ [num [dict get $levels vin]] \
        @TSTART@ [num $tstart] \
        @DERATE@ [num [dict get $header slew_derate_from_library]] \
        @CEILING_DIVISOR@ [num [dict get $method ceiling_divisor]] \
        @PROBE_SETTLE@ [num [expr {[dict get $method probe_settle_ns] * 1e-9}]] \
        @MOST_EXTENSIONS@ [dict get $method most_extensions] \
        @MOST_HALVINGS@ [dict get $method most_halvings] \
        @CONVERGE_SHARE@ [num [expr {[dict get $method converge_pct] / 100.0}]] \
        @CONVERGE_FLOOR@ [num [expr {[dict get $method converge_ps] * 1e-12}]] \
        @SLEWS@ [join $list] \
        @SLEW_PICK@ [expr {[llength $list] > 1 ? {slews[row]} : {slews}}]]
    return [string map $map [template arc_disable]]
}

# Deck text of the charge that output OUTPUT of NETLIST draws with its
# driver off: a ramp on the pin under each input vector of STATES (each a
# dict input -> level that floats the output), rising then falling, at the
# input slew SLEW (the header's units). The charge over the swing is the
# pin's capacitance.
proc ::nisense::deck::pin_charge {netlist roles output states header slew corner kit method} {
    if {![llength $states]} {
        return -code error "[dict get $netlist cell] $output: no input state floats it, so it has no charge to measure"
    }
    if {![string is double -strict $slew] || $slew <= 0} {
        return -code error "a pin-charge deck runs no slew of $slew"
    }
    set levels [pin_levels $header $roles $output rise]
    set low [dict get $levels low]
    set high [dict get $levels high]
    set slew_seconds [expr {$slew * [dict get $header time_scale]}]
    set tstart [expr {[dict get $method tstart_ns] * 1e-9}]
    set ramp [dict get $levels ramp]
    set tstop [expr {$tstart + $slew_seconds * $ramp + [dict get $method probe_settle_ns] * 1e-9}]
    set ceiling [expr {$slew_seconds * [dict get $header slew_derate_from_library] / [dict get $method ceiling_divisor]}]

    # side inputs as parameters, so each state is one alterparam away
    set inputs [dict keys [lindex $states 0]]
    set sides {}
    set params {}
    foreach pin $inputs {
        set name side_[string tolower $pin]
        lappend sides "v$pin $pin 0 '$name'"
        lappend params "$name=[num $low]"
    }
    set parts [sections [template pin_charge] pin_charge {RUN}]
    set runs {}
    foreach state $states {
        if {[lsort [dict keys $state]] ne [lsort $inputs]} {
            return -code error "the states of $output do not all name the same inputs"
        }
        set alter {}
        dict for {pin level} $state {
            lappend alter "alterparam side_[string tolower $pin] = [num [expr {$level ? $high : $low}]]"
        }
        foreach {from to} [list $low $high $high $low] {
            lappend runs [string map [list @ALTER@ [join $alter \n] @FROM@ [num $from] @TO@ [num $to] \
                @CEILING@ [num $ceiling] @OUTPUT@ $output @SLEW@ [num $slew_seconds]] [dict get $parts RUN]]
        }
    }
    set map [list \
        @CELL@ [dict get $netlist cell] \
        @OUTPUT@ $output \
        @MODELS@ [dict get $kit models] \
        @PROCESS@ [dict get $corner process] \
        @TEMP@ [num [dict get $header operating_conditions temperature]] \
        @SLEW@ [num $slew_seconds] \
        @LOW@ [num $low] \
        @HIGH@ [num $high] \
        @STATE_PARAMS@ [join $params] \
        @NETLIST@ [string trimright [::nisense::netlist::emit $netlist]] \
        @PINS@ [join [dict get $netlist ports]] \
        @SUPPLIES@ [join [supply_sources $roles $header] \n] \
        @SIDES@ [join $sides \n] \
        @TSTART@ [num $tstart] \
        @RAMP@ [num $ramp] \
        @TSTOP@ [num $tstop]]
    set frame [string map $map [dict get $parts frame]]
    return [string map [list @RUNS@ [join $runs \n]] $frame]
}

# The circuit of an arc deck for one input EDGE, everything between its
# title and notes and its control block, with the parameters slew and load
# at GRID's first point. Other benches give it a title and a control block
# of their own.
proc ::nisense::deck::circuit {netlist roles arc edge header grid corner kit method} {
    set text [arc $netlist $roles $arc [list $edge] $header $grid $corner $kit $method]
    set lines [split [string range $text 0 [string first "\n.control" $text]] \n]
    while {[llength $lines] && [string match {\**} [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    return [string trim [join $lines \n]]
}

# The placeholders of a deck's control block, from BLOCKS (deck::blocks).
proc ::nisense::deck::block_map {blocks} {
    return [list \
        @INIT@ [dict get $blocks init] \
        @MEASURES@ [dict get $blocks measures] \
        @SAVE@ [dict get $blocks save] \
        @COMPARE@ [dict get $blocks compare] \
        @TEXTS@ [dict get $blocks texts] \
        @FIELDS@ [dict get $blocks fields]]
}

# Deck text of ARC for input EDGE at points off the grid, each run in one
# ngspice session as the arc deck runs a grid point. POINTS is a list of
# dicts {slew load delay transition}: slew and load in the header's units,
# and the measured delay and output 20%-80% time (seconds) of the grid
# point that guesses the point's ceiling and stop time. The deck prints
# "nisense point 0 K ..." for the K-th point. GRID gives the circuit's
# parameters their first values.
proc ::nisense::deck::unseen {netlist roles arc edge header grid points corner kit method} {
    if {![llength $points]} {
        return -code error "an unseen-point deck needs at least one point"
    }
    check_method $method
    set time_scale [dict get $header time_scale]
    set load_scale [dict get $header load_scale]
    set slews {}
    set loads {}
    set delays {}
    set transitions {}
    set k 0
    foreach point $points {
        foreach key {slew load delay transition} {
            if {![dict exists $point $key] || ![is_number [dict get $point $key]]} {
                return -code error "unseen point $k has no $key"
            }
        }
        foreach key {slew load transition} {
            if {[dict get $point $key] <= 0} {
                return -code error "unseen point $k: $key [dict get $point $key] is not positive"
            }
        }
        lappend slews [num [expr {[dict get $point slew] * $time_scale}]]
        lappend loads [num [expr {[dict get $point load] * $load_scale}]]
        lappend delays [num [dict get $point delay]]
        lappend transitions [num [dict get $point transition]]
        incr k
    }
    set circuit [circuit $netlist $roles $arc $edge $header $grid $corner $kit $method]
    set levels [levels $header $roles $arc $edge]
    # an unseen point reads its delay and transition alone, so its early
    # ECSM crossings, which on slow edges can keep halving the ceiling past
    # the last halving allowed, take no part in its convergence
    set blocks [blocks [dict get $arc input] [dict get $arc output] $levels $method "" {out lo hi}]
    set parts [sections [template arc_sweep] arc_sweep {SWEEP GUESS POINT}]
    set derate [dict get $header slew_derate_from_library]
    set tstart [expr {[dict get $method tstart_ns] * 1e-9}]
    set many [expr {[llength $points] > 1}]
    set text [string map [list @GUESS@ [dict get $parts GUESS] @POINT@ [dict get $parts POINT]] \
        [template arc_unseen]]
    set map [concat [common $method $slews $loads $tstart $derate column] [block_map $blocks] [list \
        @CELL@ [dict get $netlist cell] \
        @ARC@ [::nisense::arcs::label $arc] \
        @EDGE@ $edge \
        @CIRCUIT@ $circuit \
        @SLEWS@ [join $slews] \
        @LOADS@ [join $loads] \
        @DELAYS@ [join $delays] \
        @TRANSITIONS@ [join $transitions] \
        @DELAY_PICK@ [expr {$many ? {guessdelays[column]} : {guessdelays}}] \
        @TRANSITION_PICK@ [expr {$many ? {guesstrans[column]} : {guesstrans}}] \
        @RAMP@ [num [dict get $levels ramp]]]]
    return [string map $map $text]
}

# A tag for file names: input, output, side bits, the three-state type and
# edge (B1-Y-010-rise, TE_B-Z-1-enable-fall), or with no edge for a deck of
# both edges (B1-Y-010).
proc ::nisense::deck::tag {arc {edge ""}} {
    set bits ""
    dict for {pin level} [dict get $arc side] {
        append bits $level
    }
    set tag [dict get $arc input]-[dict get $arc output]
    if {$bits ne ""} {
        append tag -$bits
    }
    switch -- [dict get $arc timing_type] {
        three_state_enable { append tag -enable }
        three_state_disable { append tag -disable }
    }
    if {$edge eq ""} {
        return $tag
    }
    return $tag-$edge
}
