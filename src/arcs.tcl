# Timing arcs by Boolean difference. An arc from input x to output y exists
# under each side state where y(x=0) and y(x=1) are both driven and differ, and
# each such state becomes one unate timing group with its own `when`.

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

# Arcs of a truth table from logic::table, each a dict with input, output,
# side (input -> level), when, timing_type and timing_sense.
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
                if {$low eq $high || "Z" in [list $low $high]} {
                    continue
                }
                set side [::nisense::logic::vector $inputs $k]
                dict unset side $input
                lappend arcs [dict create input $input output $output side $side \
                    when [when_text $side] timing_type combinational \
                    timing_sense [expr {$high ? "positive_unate" : "negative_unate"}]]
            }
        }
    }
    return $arcs
}

# Name of an arc as signoff prints it (D1-Y, S-Y@A0&!A1).
proc ::nisense::arcs::label {arc} {
    set text [dict get $arc input]-[dict get $arc output]
    if {[dict get $arc when] ne ""} {
        append text @[dict get $arc when]
    }
    return $text
}
