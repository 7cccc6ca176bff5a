# How far one Liberty's timing tables lie from another's for the same cell,
# point by point, as used to size a planted fault before signoff relies on it.

namespace eval ::nisense::shift {
    namespace import ::nisense::util::*
}

proc ::nisense::shift::numbers {text} {
    set values {}
    foreach part [split $text ,] {
        set part [string trim $part]
        if {![is_number $part]} {
            return -code error "not a number in a table: $part"
        }
        lappend values $part
    }
    return $values
}

# Timing tables of CELL in the Liberty file at PATH, keyed by
# {output related_pin timing_type when table}, each {index_1 index_2 rows}.
proc ::nisense::shift::tables {path cell} {
    set group [::nisense::libread::cell $path $cell]
    set tables {}
    foreach pin [::nisense::libread::all [::nisense::libread::children $group] group pin] {
        set output [lindex $pin 2 0]
        foreach timing [::nisense::libread::all [::nisense::libread::children $pin] group timing] {
            set body [::nisense::libread::children $timing]
            set related [::nisense::libread::attribute $body related_pin]
            set type [::nisense::libread::attribute $body timing_type combinational]
            set when [::nisense::libread::attribute $body when {}]
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                foreach table [::nisense::libread::all $body group $name] {
                    set parts [::nisense::libread::children $table]
                    set entry {}
                    foreach axis {index_1 index_2} {
                        set found [::nisense::libread::all $parts complex $axis]
                        dict set entry $axis [numbers [lindex $found 0 2 0]]
                    }
                    set rows {}
                    foreach row [lindex [::nisense::libread::all $parts complex values] 0 2] {
                        lappend rows [numbers $row]
                    }
                    dict set entry rows $rows
                    dict set tables [list $output $related $type $when $name] $entry
                }
            }
        }
    }
    return $tables
}

# Every point of every table the two files share: key, row, column, the
# clean and the shifted value, and the shift in percent and in the file's
# time unit. Tables on different grids, or in one file only, are an error.
proc ::nisense::shift::compare {clean shifted cell} {
    set before [tables $clean $cell]
    set after [tables $shifted $cell]
    if {[lsort [dict keys $before]] ne [lsort [dict keys $after]]} {
        return -code error "$cell: the two files hold different timing tables"
    }
    set points {}
    dict for {key entry} $before {
        set other [dict get $after $key]
        foreach axis {index_1 index_2} {
            if {[dict get $entry $axis] ne [dict get $other $axis]} {
                return -code error "$cell [join $key /]: the two tables have different $axis"
            }
        }
        set i 0
        foreach row [dict get $entry rows] row_after [dict get $other rows] {
            set j 0
            foreach value $row value_after $row_after {
                set difference [expr {$value_after - $value}]
                set percent [expr {$value != 0 ? 100.0 * $difference / abs($value) : 0.0}]
                lappend points [list $key $i $j $value $value_after $percent $difference]
                incr j
            }
            incr i
        }
    }
    return $points
}

# Smallest shift of each table, as {key percent difference row column
# margin}, smallest margin first. The margin is the shift over the larger of
# PERCENT of the clean value and ABSOLUTE (time unit), the bound within which
# signoff takes a table to agree with ngspice, so past 1 it is caught.
proc ::nisense::shift::smallest {points percent absolute} {
    set best {}
    foreach point $points {
        lassign $point key i j value after shift difference
        set bound [expr {max($percent / 100.0 * abs($value), $absolute)}]
        set margin [expr {abs($difference) / $bound}]
        if {![dict exists $best $key] || $margin < [lindex [dict get $best $key] 0]} {
            dict set best $key [list $margin $shift $difference $i $j]
        }
    }
    set rows {}
    dict for {key entry} $best {
        lassign $entry margin shift difference i j
        lappend rows [list $key $shift $difference $i $j $margin]
    }
    return [lsort -real -index 5 $rows]
}

# Every item of CHECK in the signoff report.json at PATH, in its order, as
# {name status text}. A file that is missing or is no JSON, a report without
# the check, and an item without a name, with a status other than pass or
# fail, or named twice are errors that name the file.
proc ::nisense::shift::signoff_items {path check} {
    package require json
    set text [slurp $path]
    if {![::json::validate $text] || [catch {::json::json2dict $text} report]} {
        return -code error "$path: not a JSON report of signoff"
    }
    if {[catch {dict get $report checks $check items} items]} {
        return -code error "$path: the report holds no items of the $check check"
    }
    set result {}
    set seen {}
    foreach item $items {
        if {[catch {dict get $item name} name] || [catch {dict get $item status} status]} {
            return -code error "$path: an item of the $check check has no name or status: $item"
        }
        if {$status ni {pass fail}} {
            return -code error "$path: item $name of the $check check has status $status"
        }
        if {[dict exists $seen $name]} {
            return -code error "$path: item $name of the $check check is listed twice"
        }
        dict set seen $name 1
        set description [expr {[dict exists $item text] ? [dict get $item text] : ""}]
        lappend result [list $name $status $description]
    }
    return $result
}

# The items of signoff's arcs check that the fault caught: those that
# passed in the clean run (report.json at CLEAN) and failed in the fault
# run (report.json at FAULTY). Returns a dict of caught ({name text}, in the
# fault run's order), failed (how many failed in the fault run), both (how
# many of those failed in the clean run too) and absent (how many the clean
# run does not hold).
proc ::nisense::shift::caught_items {clean faulty} {
    set before {}
    foreach item [signoff_items $clean arcs] {
        dict set before [lindex $item 0] [lindex $item 1]
    }
    set result [dict create caught {} failed 0 both 0 absent 0]
    foreach item [signoff_items $faulty arcs] {
        lassign $item name status text
        if {$status ne "fail"} {
            continue
        }
        dict incr result failed
        if {![dict exists $before $name]} {
            dict incr result absent
        } elseif {[dict get $before $name] eq "fail"} {
            dict incr result both
        } else {
            dict lappend result caught [list $name $text]
        }
    }
    return $result
}

# Markdown report of a planted fault's shifts on CELL, smallest first, for
# the tables of OUTPUT_EDGE (rise or fall) that the fault is meant to move.
# CLEAN_REPORT and FAULT_REPORT are signoff's report.json of a clean run and
# of its fault run, both or neither.
proc ::nisense::shift::report {clean shifted cell edge percent absolute command title {clean_report {}} {fault_report {}}} {
    if {($clean_report eq "") != ($fault_report eq "")} {
        return -code error "signoff's clean report and fault report must be named together"
    }
    set points [compare $clean $shifted $cell]
    set rows [smallest $points $percent $absolute]
    set lines [list "# $title" "" \
        "This report was written by `$command` at [::nisense::findings::commit]." \
        "It compares every table of $cell in `$clean` with the same table in `$shifted`, which was characterised with the fault planted, point by point over the grid." \
        "A point is caught when its shift is larger than ${percent}% of the clean value or $absolute ns, whichever is larger, which is the bound of signoff's arcs check." \
        "" "| table | smallest shift | at slew, load (index) | margin over the bound |" "|---|---|---|---|"]
    set caught 0
    set moved 0
    foreach row $rows {
        lassign $row key shift difference i j margin
        lassign $key output related type when table
        if {![string match *$edge* $table]} {
            continue
        }
        incr moved
        if {$margin > 1} {
            incr caught
        }
        set name "$related-$output[expr {$when ne "" ? "@$when" : ""}] $table"
        lappend lines [format "| %s | %+.1f%% (%+.2f ps) | %d, %d | %.2f |" \
            $name $shift [expr {$difference * 1000.0}] $i $j $margin]
    }
    set word [dict get {rise rising fall falling} $edge]
    lappend lines "" "Of $moved tables of the $word output, $caught move past the bound at every point of the grid."
    set others {}
    foreach row $rows {
        lassign $row key shift difference i j margin
        if {![string match *$edge* [lindex $key end]] && $margin > 1} {
            lappend others [lindex $key 1]-[lindex $key 0]@[lindex $key 3]/[lindex $key end]
        }
    }
    if {[llength $others]} {
        lappend lines "Tables of the other edge that also move past it everywhere: [join $others {, }]."
    }

    # items of signoff's arcs check
    lappend lines "" "## Items signoff caught" ""
    if {$clean_report eq ""} {
        lappend lines "No report of signoff was named, so the items it checked are not listed here."
        return [join $lines \n]\n
    }
    set items [caught_items $clean_report $fault_report]
    set listed [llength [dict get $items caught]]
    lappend lines "Signoff's arcs check failed [dict get $items failed] items with the fault planted (`$fault_report`)." \
        "The $listed listed below passed in the clean run (`$clean_report`)."
    set both [dict get $items both]
    set absent [dict get $items absent]
    if {$both || $absent} {
        lappend lines "We leave out $both failures that the clean run failed too and $absent that the clean run does not hold."
    }
    lappend lines ""
    foreach item [dict get $items caught] {
        lappend lines "- `[lindex $item 0]`: [lindex $item 1]"
    }
    if {!$listed} {
        lappend lines "- none"
    }
    return [join $lines \n]\n
}
