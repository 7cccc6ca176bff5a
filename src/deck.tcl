# Arc decks: one deck an arc, side state and input edge, sweeping the whole
# grid in one ngspice session. Every voltage in a deck (rails, side inputs,
# thresholds) follows the corner's header, and the ramp's 20% to 80% time
# (the header's slew thresholds) is the index slew times the slew derate.

namespace eval ::nisense::deck {
    namespace import ::nisense::util::*
}

proc ::nisense::deck::template {name} {
    return [slurp [file join $::nisense::root decks $name.sp]]
}

# Output edge of an arc for an input edge.
proc ::nisense::deck::output_edge {arc edge} {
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

# Crossings a deck measures: name, level and which crossing. Each first
# crossing has a last one of the same level, so a second crossing shows.
proc ::nisense::deck::crossing_list {levels} {
    set list {}
    foreach {name key} {out vout lo vlo hi vhi} {
        lappend list $name [dict get $levels $key] 1 ${name}last [dict get $levels $key] last
    }
    return $list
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
proc ::nisense::deck::blocks {input output levels method} {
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
        lappend lines "        meas tran t$name when v($output)=[num $level] cross=$cross"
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

    # values kept for the next comparison
    set compared [compared $levels]
    set lines {}
    foreach name $compared {
        lappend lines "            let keep$name = t$name - tin"
    }
    lappend lines "            let keeptransition = abs(thi - tlo)"
    set keep [join $lines \n]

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

    # printed fields, each relative to the input crossing or the word fail
    set lines {}
    set fields {}
    foreach {name level cross} $list {
        lappend lines "    set ${name}text = fail" \
            "    if t$name > 0" \
            "      if tin > 0" \
            "        let $name = t$name - tin" \
            "        set ${name}text = \"\$&$name\"" \
            "      end" \
            "    end"
        lappend fields "$name=\$${name}text"
    }
    # vectors that outlive a run
    set names {
        row column slewnow loadnow edge2080 tramp faster ceiling lead tstop
        transients phase halvings extensions converged spread finished
        neighbourdelay neighbourtrans rerun worst now gap allowed good settled
        tin qin final keeptransition
    }
    foreach {name level cross} $list {
        lappend names t$name $name
    }
    foreach name $compared {
        lappend names keep$name
    }
    set init {}
    foreach name $names {
        lappend init "let $name = 0"
    }
    return [dict create measures $measures keep $keep compare $compare \
        texts [join $lines \n] fields [join $fields] init [join $init \n]]
}

# Deck text for ARC of NETLIST, input EDGE (rise or fall), over GRID
# ({index_1 slews index_2 loads} in the header's units).
proc ::nisense::deck::arc {netlist roles arc edge header grid corner kit method} {
    set levels [levels $header $roles $arc $edge]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set time_scale [dict get $header time_scale]
    set load_scale [dict get $header load_scale]

    set supplies {}
    dict for {port role} $roles {
        if {$role in {power ground nwell pwell}} {
            lappend supplies "v$port $port 0 [num [::nisense::header::level $header $port]]"
        }
    }
    set sides {}
    dict for {pin level} [dict get $arc side] {
        set volts [expr {$level ? [dict get $levels high] : [dict get $levels low]}]
        lappend sides "v$pin $pin 0 [num $volts]"
    }
    set slews {}
    foreach slew [dict get $grid index_1] {
        lappend slews [num [expr {$slew * $time_scale}]]
    }
    set loads {}
    foreach load [dict get $grid index_2] {
        lappend loads [num [expr {$load * $load_scale}]]
    }
    set blocks [blocks $input $output $levels $method]
    if {$edge eq "rise"} {
        set from [dict get $levels low]
        set to [dict get $levels high]
    } else {
        set from [dict get $levels high]
        set to [dict get $levels low]
    }
    set tstart [expr {[dict get $method tstart_ns] * 1e-9}]
    set derate [dict get $header slew_derate_from_library]

    # ngspice takes a one-value vector for a scalar, which cannot be indexed
    set map [list \
        @CELL@ [dict get $netlist cell] \
        @ARC@ [::nisense::arcs::label $arc] \
        @EDGE@ $edge \
        @MODELS@ [dict get $kit models] \
        @PROCESS@ [dict get $corner process] \
        @TEMP@ [num [dict get $header operating_conditions temperature]] \
        @SLEW0@ [lindex $slews 0] \
        @LOAD0@ [lindex $loads 0] \
        @NETLIST@ [string trimright [::nisense::netlist::emit $netlist]] \
        @PINS@ [join [dict get $netlist ports]] \
        @SUPPLIES@ [join $supplies \n] \
        @SIDES@ [join $sides \n] \
        @INPUT@ $input \
        @OUTPUT@ $output \
        @VFROM@ [num $from] \
        @VTO@ [num $to] \
        @TSTART@ [num $tstart] \
        @RAMP@ [num [dict get $levels ramp]] \
        @SLEWS@ [join $slews] \
        @LOADS@ [join $loads] \
        @DERATE@ [num $derate] \
        @CEILING_DIVISOR@ [num [dict get $method ceiling_divisor]] \
        @DELAY_SPAN@ [num [dict get $method delay_span]] \
        @EDGE_SPAN@ [num [dict get $method edge_span]] \
        @PROBE_SETTLE@ [num [expr {[dict get $method probe_settle_ns] * 1e-9}]] \
        @PROBE_SETTLE_PER_LOAD@ [num [expr {[dict get $method probe_settle_ns_per_ff] * 1e-9 / 1e-15}]] \
        @RERUN_CEILINGS@ [num [dict get $method rerun_ceilings]] \
        @SMALLEST_CEILING@ [num [expr {[dict get $method smallest_ceiling_ns] * 1e-9}]] \
        @MOST_EXTENSIONS@ [dict get $method most_extensions] \
        @FINE_RELTOL@ [num [dict get $method fine_reltol]] \
        @MOST_HALVINGS@ [dict get $method most_halvings] \
        @SLEW_PICK@ [expr {[llength $slews] > 1 ? {slews[row]} : {slews}}] \
        @LOAD_PICK@ [expr {[llength $loads] > 1 ? {loads[column]} : {loads}}] \
        @INIT@ [dict get $blocks init] \
        @MEASURES@ [dict get $blocks measures] \
        @KEEP@ [dict get $blocks keep] \
        @COMPARE@ [dict get $blocks compare] \
        @TEXTS@ [dict get $blocks texts] \
        @FIELDS@ [dict get $blocks fields]]
    return [string map $map [template arc_sweep]]
}

# A tag for file names: input, output, side bits and edge (B1-Y-010-rise).
proc ::nisense::deck::tag {arc edge} {
    set bits ""
    dict for {pin level} [dict get $arc side] {
        append bits $level
    }
    set tag [dict get $arc input]-[dict get $arc output]
    if {$bits ne ""} {
        append tag -$bits
    }
    return $tag-$edge
}
