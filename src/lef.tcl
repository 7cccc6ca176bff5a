# Cell area from the SIZE of its MACRO in the kit's LEF.

namespace eval ::nisense::lef {
    namespace import ::nisense::util::*
}

proc ::nisense::lef::area {path cell} {
    set text [slurp $path]
    set start [string first "\nMACRO $cell\n" $text]
    if {$start < 0} {
        return -code error "$path: no MACRO $cell"
    }
    # Match END on the whole name. A macro without its END would otherwise
    # take the END of a later macro whose name starts with its own.
    set name [regsub -all {\W} $cell {\\&}]
    if {[regexp -indices -start $start "\nEND\[ \t\]+$name\[ \t\r\]*(\n|\$)" $text where]} {
        set end [lindex $where 0]
    } else {
        set line [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
        fail_at $path $line "MACRO $cell has no END"
    }
    set body [string range $text $start $end]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> width height]} {
        set line [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
        fail_at $path $line "MACRO $cell has no SIZE"
    }
    return [expr {$width * $height}]
}
