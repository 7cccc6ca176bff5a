source [file join [file dirname [info script]] setup.tcl]
source [file join $::cases simulate_setup.tcl]

set cell sky130_fd_sc_hd__a2111oi_1
set side {A1 0 A2 1 B1 0 C1 0}

# An arc deck with the cell's emitted subcircuit replaced by an .include of
# the kit's own netlist. The block must occur exactly once.
proc kit_deck {deck cell spice} {
    if {[regexp -all -line {^\.subckt } $deck] != 1} {
        return -code error "the deck holds [regexp -all -line {^\.subckt } $deck] subcircuits, not one"
    }
    set start [string first "\n.subckt $cell " $deck]
    set end [string first "\n.ends\n" $deck $start]
    if {$start < 0 || $end < 0} {
        return -code error "the deck holds no block of $cell"
    }
    return [string replace $deck [expr {$start + 1}] [expr {$end + 5}] ".include \"$spice\""]
}

# Places where two tables differ by more than LIMIT seconds.
proc table_differences {name first second limit} {
    set differences {}
    if {[llength $first] != [llength $second]} {
        return [list "$name: [llength $first] rows against [llength $second]"]
    }
    set i 0
    foreach first_row $first second_row $second {
        if {[llength $first_row] != [llength $second_row]} {
            lappend differences "$name row $i: [llength $first_row] columns against [llength $second_row]"
        }
        set j 0
        foreach a $first_row b $second_row {
            if {![string is double -strict $a] || ![string is double -strict $b]
                    || abs($a - $b) > $limit} {
                lappend differences "$name $i $j: $a against $b"
            }
            incr j
        }
        incr i
    }
    return $differences
}

# the comparison itself, just inside and just past 0.1 ps

test simulate-compare-1 {tables 0.09 ps apart agree} {
    table_differences delay {{5.0e-11 6.0e-11}} {{5.009e-11 5.991e-11}} 1e-13
} {}

test simulate-compare-2 {tables 0.11 ps apart differ, in either order} {
    list [llength [table_differences delay {{5.0e-11}} {{5.011e-11}} 1e-13]] \
        [llength [table_differences delay {{5.011e-11}} {{5.0e-11}} 1e-13]]
} {1 1}

test simulate-compare-3 {a missing or garbled entry differs} {
    list [llength [table_differences delay {{5.0e-11 6.0e-11}} {{5.0e-11}} 1e-13]] \
        [llength [table_differences delay {{5.0e-11}} {{fail}} 1e-13]]
} {2 1}

test simulate-kit-deck-1 {the kit deck swaps the emitted block for the .include} {
    set data [kit_arc $cell D1 $side]
    set grid [sub_grid [dict get $data grid] {3} {3}]
    set deck [arc_deck $data rise $grid]
    set spice [dict get $data kit spice]
    set other [kit_deck $deck $cell $spice]
    set block [string trimright [nisense::netlist::emit [dict get $data netlist]]]
    list [regexp -all -line {^\.subckt } $other] [regexp -all -line {^\.ends} $other] \
        [expr {[string map [list $block ".include \"$spice\""] $deck] eq $other}]
} {0 0 1}

test simulate-kit-deck-2 {a deck with no emitted block fails} -body {
    kit_deck "* no cell\n.end\n" $cell x
} -returnCodes error -result {the deck holds 0 subcircuits, not one}

# The deck cannot sweep an axis of a single value (ngspice will not index a
# one-element vector), so the comparison runs the 2x2 grid of slew and load
# indices 0 and 3 and reports the point at index 3 and 3.
test simulate-kit-1 {emitted netlist and kit netlist agree within 0.1 ps} {
    set data [kit_arc $cell D1 $side]
    set grid [sub_grid [dict get $data grid] {0 3} {0 3}]
    set deck [arc_deck $data rise $grid]
    set folder [scratch simulate-kit-1]
    set logs [pool_logs [dict create \
        emitted [dict create folder [file join $folder emitted] deck $deck points 4] \
        kit [dict create folder [file join $folder kit] \
            deck [kit_deck $deck $cell [dict get $data kit spice]] points 4]] 2]
    set emitted [arc_tables $data rise $grid [dict get $logs emitted]]
    set kit [arc_tables $data rise $grid [dict get $logs kit]]
    set lines {}
    foreach key {delay transition} {
        lappend lines [format "%s %.4f ps emitted, %.4f ps kit" $key \
            [expr {[lindex [dict get $emitted $key] 1 1] * 1e12}] \
            [expr {[lindex [dict get $kit $key] 1 1] * 1e12}]]
    }
    puts "a2111oi_1 D1 rise at slew index 3, load index 3: [join $lines {; }]"
    concat [table_differences delay [dict get $emitted delay] [dict get $kit delay] 1e-13] \
        [table_differences transition [dict get $emitted transition] [dict get $kit transition] 1e-13]
} {}

test simulate-one-1 {a one-point grid runs and matches the same point of a 2x2 grid} {
    set data [kit_arc $cell D1 $side]
    set single [sub_grid [dict get $data grid] {3} {3}]
    set square [sub_grid [dict get $data grid] {0 3} {0 3}]
    set folder [scratch simulate-one-1]
    set logs [pool_logs [dict create \
        single [dict create folder [file join $folder single] \
            deck [arc_deck $data rise $single] points 1] \
        square [dict create folder [file join $folder square] \
            deck [arc_deck $data rise $square] points 4]] 2]
    set one [arc_tables $data rise $single [dict get $logs single]]
    set four [arc_tables $data rise $square [dict get $logs square]]
    set differences {}
    foreach key {delay transition} {
        set a [lindex [dict get $one $key] 0 0]
        set b [lindex [dict get $four $key] 1 1]
        if {abs($a - $b) > 1e-13} {
            lappend differences "$key $a against $b"
        }
    }
    set differences
} {}

cleanupTests
