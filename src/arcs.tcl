# Timing arcs by Boolean difference. An arc from input x to output y exists
# under each side state where y(x=0) and y(x=1) differ, and each such state
# becomes one unate timing group with its own `when`. Where one of the two is
# Z, the edge of x that drives the output is a three_state_enable arc and the
# other edge a three_state_disable arc, each unate in the edge that causes it.

namespace eval ::nisense::arcs {
    namespace import ::nisense::util::*
}

proc ::nisense::arcs::when_text {side} {
    set literals {}
    dict for {name level} $side {
        lappend literals [expr {$level ? $name : "!$name"}]
    }
    return [join $literals &]
}

proc ::nisense::arcs::sense_of_edge {edge} {
    return [expr {$edge eq "rise" ? "positive_unate" : "negative_unate"}]
}

# Arcs of a truth table from logic::table, each a dict with input, output,
# side (input -> level), when, timing_type and timing_sense. A three-state
# arc also has input_edge (the edge of the input) and level (the driven level).
proc ::nisense::arcs::find {table} {
    set inputs [dict get $table inputs]
    set n [llength $inputs]
    set arcs {}
    foreach output [dict get $table outputs] {
        set column [dict get $table columns $output]
        for {set i 0} {$i < $n} {incr i} {
            set input [lindex $inputs $i]
            set bit [expr {1 << ($n - 1 - $i)}]
            for {set k 0} {$k < (1 << $n)} {incr k} {
                if {$k & $bit} {
                    continue
                }
                set low [lindex $column $k]
                set high [lindex $column [expr {$k | $bit}]]
                if {$low eq $high} {
                    continue
                }
                set side [::nisense::logic::vector $inputs $k]
                dict unset side $input
                set arc [dict create input $input output $output side $side \
                    when [when_text $side]]
                if {"Z" ni [list $low $high]} {
                    lappend arcs [dict replace $arc timing_type combinational \
                        timing_sense [expr {$high ? "positive_unate" : "negative_unate"}]]
                    continue
                }
                set driving [expr {$low eq "Z" ? "rise" : "fall"}]
                set floating [expr {$driving eq "rise" ? "fall" : "rise"}]
                set level [expr {$low eq "Z" ? $high : $low}]
                lappend arcs [dict replace $arc timing_type three_state_enable \
                    timing_sense [sense_of_edge $driving] input_edge $driving level $level]
                lappend arcs [dict replace $arc timing_type three_state_disable \
                    timing_sense [sense_of_edge $floating] input_edge $floating level $level]
            }
        }
    }
    return $arcs
}

# The input edges an arc is timed for: both for a combinational arc, the
# one that causes it for a three-state arc.
proc ::nisense::arcs::edges {arc} {
    if {[dict exists $arc input_edge]} {
        return [list [dict get $arc input_edge]]
    }
    return {rise fall}
}

# Name of an arc as signoff prints it (D1-Y, S-Y@A0&!A1).
proc ::nisense::arcs::label {arc} {
    set text [dict get $arc input]-[dict get $arc output]
    if {[dict get $arc when] ne ""} {
        append text @[dict get $arc when]
    }
    if {[dict get $arc timing_type] ne "combinational"} {
        append text ~[dict get $arc timing_type]
    }
    return $text
}

# Readable listing of a cell: functions, then one line an arc.
proc ::nisense::arcs::listing {cell functions arcs} {
    set lines [list "cell $cell"]
    dict for {output entry} $functions {
        dict for {key value} $entry {
            lappend lines "  $output $key \"$value\""
        }
    }
    foreach arc $arcs {
        lappend lines [format "  %-6s -> %-6s %-19s %-15s when \"%s\"" \
            [dict get $arc input] [dict get $arc output] [dict get $arc timing_type] \
            [dict get $arc timing_sense] [dict get $arc when]]
    }
    return [join $lines \n]\n
}
