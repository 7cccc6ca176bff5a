source [file join [file dirname [info script]] setup.tcl]

set corner [nisense::config::corner tt]
set header [nisense::header::read [dict get $corner liberty]]

proc small_cell {} {
    set rows {{0.01 0.02} {0.03 0.04}}
    set group [dict create related_pin A timing_type combinational \
        timing_sense negative_unate when "" index_1 {0.01 0.1} index_2 {0.0005 0.002} \
        cell_rise $rows cell_fall $rows rise_transition $rows fall_transition $rows]
    return [dict create name small_inv area 3.75 \
        pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} \
        power VPWR ground VGND \
        pins [list \
            [dict create name A direction input capacitance 0.0021 \
                rise_capacitance 0.0021 fall_capacitance 0.0019] \
            [dict create name Y direction output function "!A" timing [list $group]]]]
}

proc parsed {text} {
    return [nisense::libread::parse $text liberty.test]
}

test liberty-number-1 {numbers keep seven digits and never use exponents} {
    list [nisense::liberty::number 0.0123456789] [nisense::liberty::number 1e-5] \
        [nisense::liberty::number -0.0371] [nisense::liberty::number 1.5]
} {0.01234568 0.00001 -0.0371 1.5}

proc reads_back {text value} {
    expr {![regexp {[eE]} $text] && abs($text - $value) <= 1e-6 * abs($value)}
}

test liberty-number-2 {values far below the old zero limit keep their digits} {
    lmap value {4e-11 1.234567e-15} {
        set text [nisense::liberty::number $value]
        list $text [reads_back $text $value]
    }
} {{0.00000000004 1} {0.000000000000001234567 1}}

test liberty-number-3 {a value just under the old limit of 5e-11 is not zero} {
    set text [nisense::liberty::number 4.9e-11]
    list $text [expr {$text != 0}] [reads_back $text 4.9e-11]
} {0.000000000049 1 1}

test liberty-number-4 {small negative values keep their sign and digits} {
    lmap value {-4.9e-11 -1.234567e-15 -0.00001234567} {
        set text [nisense::liberty::number $value]
        list $text [reads_back $text $value]
    }
} {{-0.000000000049 1} {-0.000000000000001234567 1} {-0.00001234567 1}}

test liberty-number-5 {zero in every spelling is written 0} {
    lmap value {0 0.0 -0.0 0e-12} {nisense::liberty::number $value}
} {0 0 0 0}

test liberty-number-6 {large values keep seven digits} {
    lmap value {123456.7 1234567.8 12345678 250} {nisense::liberty::number $value}
} {123456.7 1234568 12345680 250}

test liberty-number-7 {rounding that carries into a new digit stays plain} {
    lmap value {9.9999996 0.099999996 -999999.96} {nisense::liberty::number $value}
} {10 0.1 -1000000}

test liberty-number-8 {a word, an empty value, NaN and infinity fail} {
    set outcomes {}
    foreach value {abc {} nan inf -inf 1.5e-12ps} {
        lappend outcomes [catch {nisense::liberty::number $value}]
    }
    list $outcomes [catch {nisense::liberty::number 0.5ns} message] $message
} {{1 1 1 1 1 1} 1 {not a finite number: 0.5ns}}

test liberty-cell-1 {a cell reads back with its pins, function and tables} {
    set cell [lindex [parsed [nisense::liberty::cell_text [small_cell]]] 0]
    set body [nisense::libread::children $cell]
    set pins {}
    foreach pin [nisense::libread::all $body group pin] {
        lappend pins [lindex $pin 2 0] [nisense::libread::attribute [lindex $pin 4] direction]
    }
    set y [lindex [nisense::libread::all $body group pin] 1]
    set timing [lindex [nisense::libread::all [lindex $y 4] group timing] 0]
    set rise [lindex [nisense::libread::all [lindex $timing 4] group cell_rise] 0]
    list [lindex $cell 2] [nisense::libread::attribute $body area] $pins \
        [nisense::libread::attribute [lindex $y 4] function] \
        [nisense::libread::attribute [lindex $timing 4] timing_sense] \
        [nisense::libread::all [lindex $timing 4] attr when] \
        [lindex $rise 2] [lindex [nisense::libread::all [lindex $rise 4] complex values] 0 2]
} {small_inv 3.75 {A input Y output} !A negative_unate {} nisense_delay_2x2 {{0.01, 0.02} {0.03, 0.04}}}

test liberty-cell-2 {rows of a table stay in slew order with loads across} {
    set text [nisense::liberty::cell_text [small_cell]]
    regexp {cell_fall \(nisense_delay_2x2\) \{\s+index_1 \("([^"]*)"\);\s+index_2 \("([^"]*)"\);} $text -> first second
    list $first $second
} {{0.01, 0.1} {0.0005, 0.002}}

test liberty-cell-3 {a when is written when the group has one} {
    set cell [small_cell]
    set pins [dict get $cell pins]
    set y [lindex $pins 1]
    set group [lindex [dict get $y timing] 0]
    dict set group when "B&!C"
    dict set y timing [list $group]
    dict set cell pins [list [lindex $pins 0] $y]
    regexp -inline {when : "[^"]*";} [nisense::liberty::cell_text $cell]
} {{when : "B&!C";}}

test liberty-header-1 {the header repeats the kit's header for the corner} {
    set library [lindex [parsed "[nisense::liberty::header_text $header {{7 7}}]\}"] 0]
    set body [nisense::libread::children $library]
    set differences {}
    foreach key {delay_model time_unit voltage_unit current_unit leakage_power_unit
            pulling_resistance_unit input_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall
            slew_derate_from_library nom_voltage nom_temperature nom_process
            default_max_transition default_operating_conditions} {
        if {[nisense::libread::attribute $body $key] ne [dict get $header $key]} {
            lappend differences $key
        }
    }
    set maps {}
    foreach entry [nisense::libread::all $body complex voltage_map] {
        lappend maps {*}[lindex $entry 2]
    }
    if {$maps ne [dict get $header voltage_map]} {
        lappend differences voltage_map
    }
    set conditions [lindex [nisense::libread::all $body group operating_conditions] 0]
    foreach key {voltage temperature process} {
        if {[nisense::libread::attribute [lindex $conditions 4] $key] ne [dict get $header operating_conditions $key]} {
            lappend differences $key
        }
    }
    list [lindex $library 2] $differences
} {nisense__tt_025C_1v80 {}}

test liberty-merge-1 {cells are joined under one header with the templates they use} {
    set folder [scratch liberty-merge]
    file mkdir [file join $folder cells]
    nisense::util::write_file [file join $folder cells small_inv.lib] \
        [nisense::liberty::cell_text [small_cell]]
    set output [nisense::liberty::merge $header $folder [file join $folder all.lib] "made by liberty.test"]
    set text [nisense::util::slurp $output]
    set library [lindex [parsed $text] 0]
    set body [nisense::libread::children $library]
    list [string range $text 0 22] \
        [lindex [nisense::libread::all $body group lu_table_template] 0 2] \
        [lindex [nisense::libread::all $body group cell] 0 2]
} {{/* made by liberty.test} nisense_delay_2x2 small_inv}

test liberty-merge-2 {a folder with no cell files fails} -body {
    set folder [scratch liberty-empty]
    nisense::liberty::merge $header $folder [file join $folder all.lib] "made by liberty.test"
} -returnCodes error -match glob -result {no cell files under *}

test liberty-merge-3 {the named cells alone are joined, the others left out} {
    set folder [scratch liberty-merge-some]
    file mkdir [file join $folder cells]
    foreach name {first_inv second_inv} {
        nisense::util::write_file [file join $folder cells $name.lib] \
            [nisense::liberty::cell_text [dict replace [small_cell] name $name]]
    }
    set output [nisense::liberty::merge $header $folder [file join $folder some.lib] "made by liberty.test" second_inv]
    set body [nisense::libread::children [lindex [parsed [nisense::util::slurp $output]] 0]]
    lmap cell [nisense::libread::all $body group cell] {lindex $cell 2 0}
} second_inv

test liberty-merge-4 {a named cell without its file fails} -body {
    set folder [scratch liberty-merge-missing]
    file mkdir [file join $folder cells]
    nisense::util::write_file [file join $folder cells first_inv.lib] \
        [nisense::liberty::cell_text [dict replace [small_cell] name first_inv]]
    nisense::liberty::merge $header $folder [file join $folder some.lib] "made by liberty.test" {first_inv other_inv}
} -returnCodes error -match glob -result {no cell file *other_inv.lib}

test liberty-ecsm-1 {a transition table holds one waveform a point, numbered in the order of its values} {
    set text [nisense::liberty::table_text fall_transition {0.01 1.5} {0.001 0.01} {{0.02 0.2} {0.5 0.9}} "" \
        {voltages {1.764 0.9 0.036} times {{0.001 0.002 0.003} {0.011 0.012 0.013} {0.021 0.022 0.023} {0.031 0.032 0.033}}}]
    set found {}
    foreach {-> k index values} [regexp -all -inline {ecsm_waveform \((\d+)\) \{\s*index_1 \("([^"]*)"\);\s*values \("([^"]*)"\);} $text] {
        lappend found $k $index $values
    }
    set found
} {0 {1.764, 0.9, 0.036} {0.001, 0.002, 0.003} 1 {1.764, 0.9, 0.036} {0.011, 0.012, 0.013} 2 {1.764, 0.9, 0.036} {0.021, 0.022, 0.023} 3 {1.764, 0.9, 0.036} {0.031, 0.032, 0.033}}

test liberty-ecsm-2 {a waveform count other than the table's points fails} -body {
    nisense::liberty::table_text rise_transition {0.01 1.5} {0.001 0.01} {{0.02 0.2} {0.5 0.9}} "" \
        {voltages {0.036 0.9 1.764} times {{0.001 0.002 0.003} {0.011 0.012 0.013} {0.021 0.022 0.023}}}
} -returnCodes error -result {rise_transition has 3 ECSM waveforms for 4 points}

test characterise-listed-1 {brief:arc rows are read with their reasons} {
    set rows [nisense::characterise::listed_arcs]
    set keys {}
    foreach key [dict keys $rows] {
        if {![regexp {^sky130_fd_sc_hd__[a-z0-9_]+/[A-Z0-9_]+-[A-Z0-9_]+(@\S+)?/[a-z]+$} $key]} {
            lappend keys $key
        }
    }
    set keys
} {}

test liberty-sdf-cond-1 {each when is written as its SDF condition} {
    list [nisense::liberty::sdf_cond "A2&!B1&!C1"] [nisense::liberty::sdf_cond "!S"]
} {{A2 == 1'b1 && B1 == 1'b0 && C1 == 1'b0} {S == 1'b0}}

test liberty-sdf-cond-2 {a when that is no product of pins fails} {
    list [catch {nisense::liberty::sdf_cond "A|B"}] [catch {nisense::liberty::sdf_cond ""}] \
        [catch {nisense::liberty::sdf_cond "A&&B"}]
} {1 1 1}

cleanupTests
