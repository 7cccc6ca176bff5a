source [file join [file dirname [info script]] setup.tcl]
source [file join $::cases simulate_setup.tcl]

interp alias {} largest {} ::nisense::characterise::largest

# the greatest of a list

test capacitance-largest-1 {the greater value first} {
    largest {2.4e-15 1.9e-15}
} 2.4e-15

test capacitance-largest-2 {the greater value second} {
    largest {1.9e-15 2.4e-15}
} 2.4e-15

test capacitance-largest-3 {the greatest in the middle of three} {
    largest {1e-15 3e-15 2e-15}
} 3e-15

test capacitance-largest-4 {values compare as numbers, not as text} {
    list [largest {9e-16 1.2e-15}] [largest {1.2e-15 9e-16}]
} {1.2e-15 1.2e-15}

test capacitance-largest-5 {negative values} {
    list [largest {-3 -1 -2}] [largest {-1 -3}]
} {-1 -1}

test capacitance-largest-6 {a single value} {
    largest {2.661e-15}
} 2.661e-15

test capacitance-largest-7 {an empty list fails} -body {
    largest {}
} -returnCodes error -result {no values to pick the largest from}

# every side state and edge of an input gives its charge

interp alias {} pin_capacitance {} ::nisense::characterise::pin_capacitance
set two_states {{!B rise} {!B fall} {C rise} {C fall}}

test capacitance-states-1 {each edge takes its largest state and the pin the larger edge} {
    pin_capacitance A $two_states {{!B rise} 0.0021 {!B fall} 0.0017 {C rise} 0.0024 {C fall} 0.0016}
} {rise_capacitance 0.0024 fall_capacitance 0.0017 capacitance 0.0024}

test capacitance-states-2 {the larger edge wins in either order} {
    list [dict get [pin_capacitance A $two_states {{!B rise} 0.0015 {!B fall} 0.0019 {C rise} 0.0014 {C fall} 0.0018}] capacitance] \
        [dict get [pin_capacitance A $two_states {{!B rise} 0.0019 {!B fall} 0.0015 {C rise} 0.0018 {C fall} 0.0014}] capacitance]
} {0.0019 0.0019}

test capacitance-states-3 {one edge of one state missing gives no capacitance and names it} -body {
    pin_capacitance A $two_states {{!B rise} 0.0021 {!B fall} 0.0017 {C rise} 0.0024}
} -returnCodes error -result {A has no capacitance, because no charge was measured under C (fall)}

test capacitance-states-4 {no charge at all names every state and edge} -body {
    pin_capacitance A $two_states {}
} -returnCodes error -result {A has no capacitance, because no charge was measured under !B (rise), !B (fall), C (rise), C (fall)}

test capacitance-states-5 {a charge of a state the input does not have is not taken} {
    pin_capacitance A {{!B rise} {!B fall}} {{!B rise} 0.0021 {!B fall} 0.0017 {C rise} 0.0090 {C fall} 0.0090}
} {rise_capacitance 0.0021 fall_capacitance 0.0017 capacitance 0.0021}

test capacitance-states-6 {two outputs under one side state need a charge each} -body {
    set arcs {}
    foreach output {SUM COUT} {
        lappend arcs [dict create input A output $output when "!B" timing_type combinational]
    }
    set states [nisense::characterise::input_states [dict create arcs $arcs three_state {}] A]
    pin_capacitance A $states {{A-SUM@!B rise} 0.0021 {A-SUM@!B fall} 0.0017}
} -returnCodes error -result {A has no capacitance, because no charge was measured under A-COUT@!B (rise), A-COUT@!B (fall)}

# An enable pin falls in its enable decks and rises in its disable decks,
# so each three-state arc asks for the charge of its one edge.
proc enable_pin_data {} {
    set arcs {}
    foreach level {0 1} when {!A A} {
        lappend arcs [dict create input TE_B output Z when $when timing_type three_state_enable \
            input_edge fall level $level]
        lappend arcs [dict create input TE_B output Z when $when timing_type three_state_disable \
            input_edge rise level $level]
    }
    return [dict create arcs {} three_state $arcs]
}

test capacitance-states-7 {an enable pin takes its fall from the enable arcs and its rise from the disable arcs} {
    set states [nisense::characterise::input_states [enable_pin_data] TE_B]
    pin_capacitance TE_B $states [dict create \
        {TE_B-Z@!A~three_state_enable fall} 0.0091 {TE_B-Z@A~three_state_enable fall} 0.0095 \
        {TE_B-Z@!A~three_state_disable rise} 0.0112 {TE_B-Z@A~three_state_disable rise} 0.0108]
} {rise_capacitance 0.0112 fall_capacitance 0.0095 capacitance 0.0112}

test capacitance-states-8 {an enable pin without the charge of one disable arc has no capacitance} -body {
    set states [nisense::characterise::input_states [enable_pin_data] TE_B]
    pin_capacitance TE_B $states [dict create \
        {TE_B-Z@!A~three_state_enable fall} 0.0091 {TE_B-Z@A~three_state_enable fall} 0.0095 \
        {TE_B-Z@!A~three_state_disable rise} 0.0112]
} -returnCodes error -result {TE_B has no capacitance, because no charge was measured under TE_B-Z@A~three_state_disable (rise)}

# input capacitance of a2111oi_1 D1, transient charge against a small-signal sweep

# The AC sweep's bias step (V) and frequency (Hz).
set ac_step 0.005
set ac_frequency 1e6

# Small-signal input capacitance C(V) at each bias step, as {bias farads ...}.
proc ac_curve {log steps step} {
    set curve {}
    set expected 0
    foreach line [split $log \n] {
        if {![regexp {^nisense ac (\S+) (\S+) (\S+)\s*$} $line -> count bias cap]} {
            continue
        }
        if {$count != $expected || abs($bias - $count * $step) > 1e-9} {
            return -code error "AC step $count at $bias V out of order"
        }
        if {![nisense::util::is_number $cap] || $cap <= 0} {
            return -code error "AC step $count at $bias V gives capacitance $cap"
        }
        lappend curve $bias $cap
        incr expected
    }
    if {$expected != $steps + 1} {
        return -code error "the AC sweep gave $expected steps of [expr {$steps + 1}]"
    }
    return $curve
}

# The trapezoid integral of C(V) over the swing, divided by the swing.
proc mean_capacitance {curve} {
    set charge 0.0
    foreach {bias cap} [lrange $curve 0 end-2] {next_bias next_cap} [lrange $curve 2 end] {
        set charge [expr {$charge + ($cap + $next_cap) / 2.0 * ($next_bias - $bias)}]
    }
    return [expr {$charge / ([lindex $curve end-1] - [lindex $curve 0])}]
}

proc ac_deck {data load} {
    set netlist [dict get $data netlist]
    set header [dict get $data header]
    set roles [dict get $data roles]
    set arc [dict get $data arc]
    set high 0.0
    set low 0.0
    set supplies {}
    dict for {port role} $roles {
        if {$role in {power ground nwell pwell}} {
            set level [nisense::header::level $header $port]
            lappend supplies "v$port $port 0 $level"
            switch -- $role {
                power  { set high $level }
                ground { set low $level }
            }
        }
    }
    set sides {}
    dict for {pin level} [dict get $arc side] {
        lappend sides "v$pin $pin 0 [expr {$level ? $high : $low}]"
    }
    set steps [expr {round(($high - $low) / $::ac_step)}]
    set map [list \
        @CELL@ [dict get $netlist cell] \
        @INPUT@ [dict get $arc input] \
        @OUTPUT@ [dict get $arc output] \
        @MODELS@ [dict get $data kit models] \
        @PROCESS@ [dict get $data corner process] \
        @TEMP@ [dict get $header operating_conditions temperature] \
        @SPICE@ [dict get $data kit spice] \
        @PINS@ [join [dict get $netlist ports]] \
        @SUPPLIES@ [join $supplies \n] \
        @SIDES@ [join $sides \n] \
        @LOAD@ $load \
        @STEPS@ $steps \
        @STEP@ $::ac_step \
        @FREQUENCY@ $::ac_frequency]
    set deck [string map $map [nisense::util::slurp [file join $::cases capacitance_ac.sp]]]
    if {[regexp {@[A-Z]+@} $deck]} {
        return -code error "the AC deck still holds a placeholder"
    }
    return [list $deck $steps $high $low]
}

# The deck cannot sweep an axis of a single value (ngspice will not index a
# one-element vector), so the grid pairs the capacitance point with another
# index point on each axis and the test reads the capacitance point only.
test capacitance-ac-1 {a2111oi_1 D1 rising: |qin|/vdd within 0.75 to 1.33 of the AC integral} {
    set data [kit_arc sky130_fd_sc_hd__a2111oi_1 D1 {A1 0 A2 1 B1 0 C1 0}]
    lassign [dict get $data method capacitance_point] row column
    set grid [sub_grid [dict get $data grid] [list [expr {$row ? 0 : 1}] $row] \
        [list [expr {$column ? 0 : 1}] $column]]
    set load [expr {[lindex [dict get $grid index_2] 1] * [dict get $data header load_scale]}]
    lassign [ac_deck $data $load] ac_text steps high low
    set folder [scratch capacitance-ac-1]
    set logs [pool_logs [dict create \
        transient [dict create folder [file join $folder transient] \
            deck [arc_deck $data rise $grid] points 4] \
        ac [dict create folder [file join $folder ac] deck $ac_text points 0]] 2]

    set tables [arc_tables $data rise $grid [dict get $logs transient]]
    set transient [expr {[lindex [dict get $tables charge] 1 1] / ($high - $low)}]
    set small_signal [mean_capacitance [ac_curve [dict get $logs ac] $steps $::ac_step]]
    set ratio [expr {$transient / $small_signal}]
    puts [format "a2111oi_1 D1 input capacitance: |qin|/vdd %.4f fF, AC integral %.4f fF, ratio %.5f" \
        [expr {$transient * 1e15}] [expr {$small_signal * 1e15}] $ratio]
    expr {$ratio >= 0.75 && $ratio <= 1.33 ? "agree" : "ratio $ratio"}
} agree

cleanupTests
