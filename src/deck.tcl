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

# The measure block: each crossing relative to the input threshold, or "fail".
proc ::nisense::deck::crossings {output levels} {
    set lines {}
    set fields {}
    foreach {name level cross} [list \
            out [dict get $levels vout] 1 outlast [dict get $levels vout] last \
            lo [dict get $levels vlo] 1 lolast [dict get $levels vlo] last \
            hi [dict get $levels vhi] 1 hilast [dict get $levels vhi] last] {
        lappend lines "    let t$name = -1" \
            "    meas tran t$name when v($output)=[num $level] cross=$cross" \
            "    set ${name}text = fail" \
            "    if t$name > 0 & tin > 0" \
            "      let $name = t$name - tin" \
            "      set ${name}text = \"\$&$name\"" \
            "    end"
        lappend fields "$name=\$${name}text"
    }
    return [list [join $lines \n] [join $fields]]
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
    lassign [crossings $output $levels] block fields
    if {$edge eq "rise"} {
        set from [dict get $levels low]
        set to [dict get $levels high]
    } else {
        set from [dict get $levels high]
        set to [dict get $levels low]
    }
    set tstart [expr {[dict get $method tstart_ns] * 1e-9}]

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
        @SETTLE@ [num [expr {[dict get $method settle_ns] * 1e-9}]] \
        @SETTLE_PER_LOAD@ [num [expr {[dict get $method settle_ns_per_ff] * 1e-9 / 1e-15}]] \
        @TMAX@ [num [expr {[dict get $method step_ceiling_ns] * 1e-9}]] \
        @VIN@ [num [dict get $levels vin]] \
        @SLEW_PICK@ [expr {[llength $slews] > 1 ? {slews[row]} : {slews}}] \
        @LOAD_PICK@ [expr {[llength $loads] > 1 ? {loads[column]} : {loads}}] \
        @CROSSINGS@ $block \
        @FIELDS@ $fields]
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
