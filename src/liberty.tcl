# Liberty writer: a file a cell, joined under the kit's header for the corner.

namespace eval ::nisense::liberty {
    namespace import ::nisense::util::*
}

proc ::nisense::liberty::quote {text} {
    return "\"$text\""
}

# The SDF condition of a `when` of the form A&!B, as A == 1'b1 && B == 1'b0.
# Without it OpenSTA writes every conditional arc of a pin pair as a bare
# IOPATH, and reading the SDF back gives each arc the delay of the last.
proc ::nisense::liberty::sdf_cond {when} {
    if {$when eq ""} {
        return -code error "an empty when has no SDF condition"
    }
    set terms {}
    foreach literal [split $when &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $literal -> not name]} {
            return -code error "when \"$when\" is not a product of pins"
        }
        lappend terms "$name == 1'b[expr {$not eq "" ? 1 : 0}]"
    }
    return [join $terms " && "]
}

# VALUE in plain decimal with seven significant digits and no trailing
# zeros. The digits are taken from the %e form, so a value of any size keeps
# them and none becomes zero.
proc ::nisense::liberty::number {value} {
    if {![string is double -strict $value] || [catch {format %.6e $value} text]
            || ![regexp {^(-?)(\d)\.(\d{6})e([-+]\d+)$} $text -> sign first rest exponent]} {
        return -code error "not a finite number: $value"
    }
    if {$value == 0} {
        return 0
    }
    set digits $first$rest
    set exponent [scan $exponent %d]
    if {$exponent < 0} {
        set text 0.[string repeat 0 [expr {-$exponent - 1}]]$digits
    } elseif {$exponent >= 6} {
        set text $digits[string repeat 0 [expr {$exponent - 6}]]
    } else {
        set text [string range $digits 0 $exponent].[string range $digits $exponent+1 end]
    }
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $sign$text
}

proc ::nisense::liberty::list_text {values} {
    set parts {}
    foreach value $values {
        lappend parts [number $value]
    }
    return [quote [join $parts {, }]]
}

# A table of one row and no columns is one-dimensional in input slew.
proc ::nisense::liberty::template_name {rows columns} {
    if {$columns eq ""} {
        return nisense_delay_$rows
    }
    return nisense_delay_${rows}x$columns
}

# Library name of a corner's file (nisense__tt_025C_1v80).
proc ::nisense::liberty::library_name {header} {
    return nisense__[dict get $header operating_conditions name]
}

# Opening of the library group, up to and including the table templates.
proc ::nisense::liberty::header_text {header sizes} {
    set out {}
    lappend out "library ([quote [library_name $header]]) \{"
    lappend out "  technology (cmos);"
    lappend out "  delay_model : [dict get $header delay_model];"
    foreach key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        lappend out "  $key : [quote [dict get $header $key]];"
    }
    lassign [dict get $header capacitive_load_unit] scale unit
    lappend out "  capacitive_load_unit ($scale, $unit);"
    foreach key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
        default_max_transition
    } {
        lappend out "  $key : [dict get $header $key];"
    }
    dict for {net level} [dict get $header voltage_map] {
        lappend out "  voltage_map ([quote $net], $level);"
    }
    set conditions [dict get $header operating_conditions]
    lappend out "  operating_conditions ([quote [dict get $conditions name]]) \{"
    foreach key {process temperature voltage} {
        lappend out "    $key : [dict get $conditions $key];"
    }
    if {[dict get $conditions tree_type] ne ""} {
        lappend out "    tree_type : [quote [dict get $conditions tree_type]];"
    }
    lappend out "  \}"
    lappend out "  default_operating_conditions : [quote [dict get $header default_operating_conditions]];"
    foreach size [lsort -unique $sizes] {
        lassign $size rows columns
        set first {}
        for {set i 1} {$i <= $rows} {incr i} {
            lappend first $i
        }
        set second {}
        for {set i 1} {$columns ne "" && $i <= $columns} {incr i} {
            lappend second $i
        }
        lappend out "  lu_table_template ([template_name $rows $columns]) \{"
        lappend out "    variable_1 : input_net_transition;"
        if {$columns ne ""} {
            lappend out "    variable_2 : total_output_net_capacitance;"
        }
        lappend out "    index_1 ([list_text $first]);"
        if {$columns ne ""} {
            lappend out "    index_2 ([list_text $second]);"
        }
        lappend out "  \}"
    }
    return [join $out \n]\n
}

# A table with no index_2 is one-dimensional, its ROWS one row. ECSM, when
# given, is {voltages {..} times {..}}: the levels the output crosses, in
# that order, and for each point in the order of values its crossing times,
# each written as one ecsm_waveform group numbered by that order.
proc ::nisense::liberty::table_text {name index_1 index_2 rows indent {ecsm {}}} {
    set columns [expr {[llength $index_2] ? [llength $index_2] : ""}]
    set template [template_name [llength $index_1] $columns]
    set out [list "$indent$name ($template) \{" \
        "$indent  index_1 ([list_text $index_1]);"]
    if {$columns ne ""} {
        lappend out "$indent  index_2 ([list_text $index_2]);"
    }
    set lines {}
    foreach row $rows {
        lappend lines [list_text $row]
    }
    lappend out "$indent  values ([join $lines ", \\\n$indent    "]);"
    if {[llength $ecsm]} {
        set count [expr {[llength $index_1] * max(1, [llength $index_2])}]
        set waveforms [dict get $ecsm times]
        if {[llength $waveforms] != $count} {
            return -code error "$name has [llength $waveforms] ECSM waveforms for $count points"
        }
        set voltages [list_text [dict get $ecsm voltages]]
        set k 0
        foreach times $waveforms {
            lappend out "$indent  ecsm_waveform ($k) \{" \
                "$indent    index_1 ($voltages);" \
                "$indent    values ([list_text $times]);" \
                "$indent  \}"
            incr k
        }
    }
    lappend out "$indent\}"
    return [join $out \n]
}

# Text of one cell group. CELL is a dict:
#   name, area
#   pg_pins   {VPWR primary_power ...}
#   pins      list of pin dicts in port order: name direction, and for
#             inputs capacitance rise_capacitance fall_capacitance, for
#             outputs function (and three_state, capacitances and
#             max_capacitance) and timing, a list of groups {related_pin
#             timing_type timing_sense when index_1 index_2 and any of
#             cell_rise cell_fall rise_transition fall_transition, and
#             ecsm_rise and ecsm_fall for the waveforms of the transition
#             tables (see table_text)}; a group with an empty index_2 holds
#             one-dimensional tables, and one with zero_transition EDGE a
#             scalar zero EDGE_transition
#   power, ground: the pins named as related_power_pin and related_ground_pin
proc ::nisense::liberty::cell_text {cell} {
    set out [list "  cell ([quote [dict get $cell name]]) \{" \
        "    area : [number [dict get $cell area]];"]
    dict for {pin type} [dict get $cell pg_pins] {
        lappend out "    pg_pin ([quote $pin]) \{" \
            "      pg_type : $type;" \
            "      voltage_name : [quote $pin];" \
            "    \}"
    }
    foreach pin [dict get $cell pins] {
        lappend out "    pin ([quote [dict get $pin name]]) \{" \
            "      direction : [dict get $pin direction];" \
            "      related_power_pin : [quote [dict get $cell power]];" \
            "      related_ground_pin : [quote [dict get $cell ground]];"
        foreach key {capacitance rise_capacitance fall_capacitance max_capacitance} {
            if {[dict exists $pin $key]} {
                lappend out "      $key : [number [dict get $pin $key]];"
            }
        }
        foreach key {function three_state} {
            if {[dict exists $pin $key]} {
                lappend out "      $key : [quote [dict get $pin $key]];"
            }
        }
        if {[dict exists $pin timing]} {
            foreach group [dict get $pin timing] {
                lappend out "      timing () \{" \
                    "        related_pin : [quote [dict get $group related_pin]];" \
                    "        timing_type : [dict get $group timing_type];" \
                    "        timing_sense : [dict get $group timing_sense];"
                if {[dict get $group when] ne ""} {
                    lappend out "        when : [quote [dict get $group when]];" \
                        "        sdf_cond : [quote [sdf_cond [dict get $group when]]];"
                }
                foreach table {cell_rise rise_transition cell_fall fall_transition} {
                    if {[dict exists $group $table]} {
                        set ecsm {}
                        if {[regexp {^(rise|fall)_transition$} $table -> edge] && [dict exists $group ecsm_$edge]} {
                            set ecsm [dict get $group ecsm_$edge]
                        }
                        lappend out [table_text $table [dict get $group index_1] \
                            [dict get $group index_2] [dict get $group $table] "        " $ecsm]
                    }
                }

                # A disable arc leaves the output with no edge, yet OpenSTA
                # warns of a group without a transition, so it gets the
                # scalar zero that the kit's own disable groups carry.
                if {[dict exists $group zero_transition]} {
                    lappend out "        [dict get $group zero_transition]_transition (scalar) \{" \
                        "          values (\"0\");" \
                        "        \}"
                }
                lappend out "      \}"
            }
        }
        lappend out "    \}"
    }
    lappend out "  \}"
    return [join $out \n]\n
}

# Join the cell files of FOLDER/cells under one header into OUTPUT, or of
# the cells ONLY alone, each of which must have its file.
proc ::nisense::liberty::merge {header folder output generator {only {}}} {
    set cells [lsort [glob -nocomplain -directory [file join $folder cells] *.lib]]
    if {[llength $only]} {
        set cells {}
        foreach cell [lsort $only] {
            set path [file join $folder cells $cell.lib]
            if {![file exists $path]} {
                return -code error "no cell file $path"
            }
            lappend cells $path
        }
    }
    if {![llength $cells]} {
        return -code error "no cell files under [file join $folder cells]"
    }
    set sizes {}
    set bodies {}
    foreach path $cells {
        set text [slurp $path]
        foreach {match rows columns} [regexp -all -inline {nisense_delay_(\d+)(?:x(\d+))?} $text] {
            lappend sizes [list $rows $columns]
        }
        lappend bodies $text
    }
    set text "/* $generator */\n[header_text $header $sizes][join $bodies {}]\}\n"
    write_file $output $text
    return $output
}
