# Reader of the ECSM waveforms in the rise_transition and fall_transition
# tables of a Liberty library. Each waveform is checked as it is read, and the
# first fault stops the read with a message that names the cell, arc, table
# and grid point. Every point of a two-dimensional transition table must have
# exactly one waveform, whose voltages run in the order the output crosses
# them and whose times increase.

namespace eval ::nisense::ecsm {
    namespace import ::nisense::util::*
}

# Waveforms of the library at PATH, or of its cells CELLS only, as a list of
# dicts with cell, pin, related_pin, when, timing_type, arc, table, k, i, j,
# slew, load, voltages and times. Numbers are kept as the file writes them.
# Inside this namespace `read` names this proc, so files are read through slurp.
proc ::nisense::ecsm::read {path {cells {}}} {
    if {![file readable $path]} {
        fail_at $path 0 "cannot read the file"
    }
    if {[llength $cells]} {
        set groups {}
        foreach cell $cells {
            lappend groups [::nisense::libread::cell $path $cell]
        }
    } else {
        set groups [library_cells $path]
    }

    set waveforms {}
    foreach group $groups {
        lappend waveforms {*}[cell_waveforms $path $group]
    }
    return $waveforms
}

# Cell groups of the whole library at PATH.
proc ::nisense::ecsm::library_cells {path} {
    set statements [::nisense::libread::parse [slurp $path] $path]
    set library [lindex $statements 0]
    if {[llength $statements] != 1 || [lindex $library 0] ne "group"
            || [lindex $library 1] ne "library"} {
        fail_at $path [expr {[llength $statements] ? [lindex $library 3] : 1}] \
            "the file does not hold exactly one library group"
    }
    set cells [::nisense::libread::all [::nisense::libread::children $library] group cell]
    if {![llength $cells]} {
        fail_at $path [lindex $library 3] "the library holds no cell"
    }
    return $cells
}

proc ::nisense::ecsm::cell_waveforms {path group} {
    set cell [lindex $group 2 0]
    set waveforms {}
    foreach pin [::nisense::libread::all [::nisense::libread::children $group] group pin] {
        set output [lindex $pin 2 0]
        foreach timing [::nisense::libread::all [::nisense::libread::children $pin] group timing] {
            set body [::nisense::libread::children $timing]
            if {[catch {::nisense::libread::attribute $body related_pin} related]} {
                fail_at $path [lindex $timing 3] "cell $cell pin $output: a timing group has no related_pin"
            }
            set arc [dict create input $related output $output \
                when [::nisense::libread::attribute $body when {}] \
                timing_type [::nisense::libread::attribute $body timing_type combinational]]
            set base [dict create cell $cell pin $output related_pin $related \
                when [dict get $arc when] timing_type [dict get $arc timing_type] \
                arc [::nisense::arcs::label $arc]]
            foreach table $body {
                if {[lindex $table 0] eq "group"
                        && [lindex $table 1] in {rise_transition fall_transition}} {
                    lappend waveforms {*}[table_waveforms $path $base $table]
                }
            }
        }
    }
    return $waveforms
}

# Waveforms of one transition table, in the order the file writes them.
proc ::nisense::ecsm::table_waveforms {path base table} {
    set name [lindex $table 1]
    set body [::nisense::libread::children $table]
    set where "cell [dict get $base cell] arc [dict get $base arc] $name"
    set groups [::nisense::libread::all $body group ecsm_waveform]

    # table axes
    set axes {}
    foreach axis {index_1 index_2} {
        set entries [::nisense::libread::all $body complex $axis]
        if {[llength $entries] > 1} {
            fail_at $path [lindex $entries 1 3] "$where: $axis is given twice"
        }
        if {[llength $entries]} {
            dict set axes $axis [numbers $path [lindex $entries 0] "$where $axis"]
        }
    }

    # A table that is neither indexed by load nor holds rows of values is the
    # scalar or one-dimensional table of a disable arc, which has no waveform.
    set rows_of_values [lindex [::nisense::libread::all $body complex values] 0 2]
    if {[dict size $axes] < 2} {
        if {[dict exists $axes index_2] || [llength $rows_of_values] > 1 || [llength $groups]} {
            set missing [expr {[dict exists $axes index_1] ? "index_2" : "index_1"}]
            fail_at $path [lindex $table 3] "$where: the table holds waveforms or rows of values but no $missing"
        }
        return {}
    }

    set slews [dict get $axes index_1]
    set loads [dict get $axes index_2]
    set columns [llength $loads]
    set count [expr {[llength $slews] * $columns}]
    set seen {}
    set waveforms {}
    foreach group $groups {
        set line [lindex $group 3]
        set arguments [lindex $group 2]
        if {[llength $arguments] != 1 || ![regexp {^[-+]?[0-9]+$} [lindex $arguments 0]]} {
            fail_at $path $line "$where: ecsm_waveform ([join $arguments {, }]) does not name\
                its point by a whole number"
        }
        scan [lindex $arguments 0] %d k
        if {$k < 0 || $k >= $count} {
            fail_at $path $line "$where point $k: outside the table of [llength $slews] slews\
                by $columns loads, whose points are 0 to [expr {$count - 1}]"
        }
        set i [expr {$k / $columns}]
        set j [expr {$k % $columns}]
        set slew [lindex $slews $i]
        set load [lindex $loads $j]
        set point "$where point $k (slew $slew, load $load)"
        if {[dict exists $seen $k]} {
            fail_at $path $line "$point: a second ecsm_waveform, the first is at line [dict get $seen $k]"
        }
        dict set seen $k $line

        lassign [waveform $path $group $point $name] voltages times
        lappend waveforms [dict merge $base [dict create table $name k $k i $i j $j \
            slew $slew load $load voltages $voltages times $times]]
    }

    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $seen $k]} {
            set slew [lindex $slews [expr {$k / $columns}]]
            set load [lindex $loads [expr {$k % $columns}]]
            fail_at $path [lindex $table 3] "$where point $k (slew $slew, load $load): no ecsm_waveform"
        }
    }
    return $waveforms
}

# Voltages and times of the ecsm_waveform GROUP of a TABLE named rise_transition
# or fall_transition, checked for their count and order.
proc ::nisense::ecsm::waveform {path group point table} {
    set body [::nisense::libread::children $group]
    set line [lindex $group 3]
    foreach axis {index_1 values} {
        set entries [::nisense::libread::all $body complex $axis]
        if {![llength $entries]} {
            fail_at $path $line "$point: ecsm_waveform has no $axis"
        }
        if {[llength $entries] > 1} {
            fail_at $path [lindex $entries 1 3] "$point: ecsm_waveform gives $axis twice"
        }
        set axis_numbers($axis) [numbers $path [lindex $entries 0] "$point ecsm_waveform $axis"]
    }
    set voltages $axis_numbers(index_1)
    set times $axis_numbers(values)

    if {[llength $times] != [llength $voltages]} {
        fail_at $path $line "$point: values hold [llength $times] times but index_1 holds\
            [llength $voltages] voltages"
    }
    if {[llength $voltages] < 2} {
        fail_at $path $line "$point: a waveform needs two points or more, this one has [llength $voltages]"
    }

    # Times are checked first, so that a waveform written backwards is
    # reported by its times, which playback depends on.
    check_order $path $line $point $times 1 "times do not increase"
    set rising [expr {$table eq "rise_transition"}]
    check_order $path $line $point $voltages $rising \
        "voltages do not [expr {$rising ? "rise" : "fall"}]"
    return [list $voltages $times]
}

# Fail unless NUMBERS strictly increase (INCREASING) or strictly decrease.
proc ::nisense::ecsm::check_order {path line point numbers increasing message} {
    set count [llength $numbers]
    # numbers are compared after scan, because expr reads 010 as octal
    set values [scan [join $numbers " "] [string repeat "%g " $count]]
    set direction [expr {$increasing ? "-increasing" : "-decreasing"}]
    if {[lsort -real $direction -unique $values] eq $values} {
        return
    }
    for {set n 1} {$n < $count} {incr n} {
        set previous [lindex $values $n-1]
        set value [lindex $values $n]
        if {$increasing ? $value <= $previous : $value >= $previous} {
            fail_at $path $line "$point: $message from entry $n ([lindex $numbers $n-1])\
                to entry [expr {$n + 1}] ([lindex $numbers $n]) of $count"
        }
    }
}

# Numbers of the complex attribute STATEMENT, one quoted list of decimals.
proc ::nisense::ecsm::numbers {path statement where} {
    set entries [lmap entry [split [join [lindex $statement 2] ,] ,] {string trim $entry}]
    # the pattern of is_number, applied to the whole list at once
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set bad [lsearch -not -regexp $entries $pattern]
    if {$bad >= 0} {
        fail_at $path [lindex $statement 3] "$where: entry [expr {$bad + 1}] of [llength $entries]\
            does not parse as a number: \"[lindex $entries $bad]\""
    }
    return $entries
}
