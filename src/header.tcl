# The corner's header, read from the kit's Liberty for that corner, and the
# kit's index points for a cell. Only index points are read from a cell's
# tables, never a value. A missing attribute is an error.

namespace eval ::nisense::header {
    namespace import ::nisense::util::*
    variable simple {
        delay_model time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit default_max_transition default_operating_conditions
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable numeric {
        default_max_transition input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable scales {
        fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1
        ff 1e-15 pf 1e-12 nf 1e-9 uf 1e-6
        mv 1e-3 v 1
    }
}

proc ::nisense::header::unit_scale {file text} {
    variable scales
    if {![regexp -nocase {^\s*([0-9.eE+-]+)\s*([a-z]+)\s*$} $text -> number unit]
            || ![dict exists $scales [string tolower $unit]]} {
        return -code error "$file: cannot read unit $text"
    }
    return [expr {$number * [dict get $scales [string tolower $unit]]}]
}

# Header of the Liberty file at PATH as a dict.
proc ::nisense::header::read {path} {
    variable simple
    variable numeric
    set library [::nisense::libread::header $path]
    set statements [::nisense::libread::children $library]
    set header [dict create file $path library [lindex $library 2 0]]
    foreach name $simple {
        if {[catch {::nisense::libread::attribute $statements $name} value]} {
            return -code error "$path: the header has no $name"
        }
        if {$name in $numeric && ![is_number $value]} {
            return -code error "$path: $name is not a number: $value"
        }
        dict set header $name $value
    }

    # Refuse thresholds outside the swing and slew windows upside down. The
    # decks divide by the window and measure at every threshold.
    foreach edge {rise fall} {
        foreach kind {input output slew_lower slew_upper} {
            set value [dict get $header ${kind}_threshold_pct_$edge]
            if {$value <= 0 || $value >= 100} {
                return -code error "$path: ${kind}_threshold_pct_$edge is $value, not between 0 and 100"
            }
        }
        if {[dict get $header slew_lower_threshold_pct_$edge] >= [dict get $header slew_upper_threshold_pct_$edge]} {
            return -code error "$path: slew_lower_threshold_pct_$edge is not below slew_upper_threshold_pct_$edge"
        }
    }
    if {[dict get $header slew_derate_from_library] <= 0} {
        return -code error "$path: slew_derate_from_library is not positive"
    }

    set load_unit [::nisense::libread::all $statements complex capacitive_load_unit]
    if {[llength $load_unit] != 1} {
        return -code error "$path: the header has no capacitive_load_unit"
    }
    lassign [lindex $load_unit 0 2] number unit
    dict set header capacitive_load_unit [list $number $unit]
    dict set header time_scale [unit_scale $path [dict get $header time_unit]]
    dict set header load_scale [unit_scale $path "$number$unit"]
    dict set header voltage_scale [unit_scale $path [dict get $header voltage_unit]]

    set maps {}
    foreach entry [::nisense::libread::all $statements complex voltage_map] {
        lassign [lindex $entry 2] net level
        if {![is_number $level]} {
            return -code error "$path: voltage_map of $net is not a number"
        }
        dict set maps $net $level
    }
    if {![dict size $maps]} {
        return -code error "$path: the header has no voltage_map"
    }
    dict set header voltage_map $maps

    set conditions_name [dict get $header default_operating_conditions]
    set conditions {}
    foreach group [::nisense::libread::all $statements group operating_conditions] {
        if {[lindex $group 2 0] eq $conditions_name} {
            set conditions $group
        }
    }
    if {$conditions eq ""} {
        return -code error "$path: the header has no operating_conditions $conditions_name"
    }
    set values {}
    foreach name {voltage process temperature} {
        if {[catch {::nisense::libread::attribute [::nisense::libread::children $conditions] $name} value]
                || ![is_number $value]} {
            return -code error "$path: operating_conditions $conditions_name has no $name"
        }
        dict set values $name $value
    }
    dict set values tree_type [::nisense::libread::attribute \
        [::nisense::libread::children $conditions] tree_type {}]
    dict set header operating_conditions [dict create name $conditions_name {*}$values]
    return $header
}

# Supply level of a kit port, from voltage_map.
proc ::nisense::header::level {header port} {
    set maps [dict get $header voltage_map]
    if {![dict exists $maps $port]} {
        return -code error "[dict get $header file]: voltage_map has no $port"
    }
    return [dict get $maps $port]
}

# The kit's index points of the timing tables of output PIN of CELL, as
# {index_1 {...} index_2 {...}} in the file's own units.
proc ::nisense::header::grid {path cell pin} {
    return [tables_grid $path $cell $pin timing {cell_rise cell_fall rise_transition fall_transition}]
}

# The kit's grid of output PIN of CELL in external loads: the slews of its
# timing tables and the loads of its internal power tables, whose index_2
# is the capacitor outside the pin. A three-state output carries its own
# capacitance, which STA adds to the load, so its timing tables are indexed
# by total capacitance and their index_2 is not the capacitor a deck places.
proc ::nisense::header::external_grid {path cell pin} {
    set timing [grid $path $cell $pin]
    set power [tables_grid $path $cell $pin internal_power {rise_power fall_power} 0]
    return [dict create index_1 [dict get $timing index_1] index_2 [dict get $power index_2]]
}

# The one grid shared by every table of the NAMES groups inside the KIND
# groups of PIN (timing groups of combinational type only, when COMBINATIONAL).
proc ::nisense::header::tables_grid {path cell pin kind names {combinational 1}} {
    set group [::nisense::libread::cell $path $cell]
    set found {}
    foreach pin_group [::nisense::libread::all [::nisense::libread::children $group] group pin] {
        if {[lindex $pin_group 2 0] ne $pin} {
            continue
        }
        foreach timing [::nisense::libread::all [::nisense::libread::children $pin_group] group $kind] {
            set body [::nisense::libread::children $timing]
            set type [::nisense::libread::attribute $body timing_type combinational]
            if {$combinational && $type ne "combinational"} {
                continue
            }
            foreach table $names {
                foreach statement [::nisense::libread::all $body group $table] {
                    set indices {}
                    foreach axis {index_1 index_2} {
                        set entry [::nisense::libread::all [::nisense::libread::children $statement] complex $axis]
                        if {[llength $entry] != 1} {
                            return -code error "$path:[lindex $statement 3]: $table of $cell/$pin has no $axis"
                        }
                        set points {}
                        foreach point [split [lindex $entry 0 2 0] ,] {
                            set point [string trim $point]
                            if {![is_number $point]} {
                                return -code error "$path:[lindex $statement 3]: $axis holds $point"
                            }
                            lappend points $point
                        }
                        dict set indices $axis $points
                    }
                    lappend found $indices
                }
            }
        }
    }
    if {![llength $found]} {
        if {$kind eq "timing"} {
            return -code error "$path: $cell has no combinational table on $pin"
        }
        return -code error "$path: $cell has no $kind table on $pin"
    }
    foreach indices [lrange $found 1 end] {
        if {$indices ne [lindex $found 0]} {
            return -code error "$path: the tables of $cell/$pin do not share one grid"
        }
    }
    return [lindex $found 0]
}
