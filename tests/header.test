source [file join [file dirname [info script]] setup.tcl]

set kit [nisense::config::kit]
set corner [nisense::config::corner tt]
set method [nisense::config::method]
set tt_path [dict get $corner liberty]
set hot_path [file join $::cases hot_1v40.lib]

proc close_to {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}]
}

# a dict compared key by key, numbers by value and text exactly
proc dict_differences {actual expected} {
    set differences {}
    if {[lsort [dict keys $actual]] ne [lsort [dict keys $expected]]} {
        lappend differences "keys [lsort [dict keys $actual]]"
    }
    dict for {key value} $expected {
        if {![dict exists $actual $key]} {
            continue
        }
        set got [dict get $actual $key]
        if {[string is double -strict $value]} {
            if {![string is double -strict $got] || ![close_to $got $value]} {
                lappend differences "$key=$got"
            }
        } elseif {$got ne $value} {
            lappend differences "$key=$got"
        }
    }
    return $differences
}

# The hot header with one piece of text replaced, in a scratch file. The text
# must occur exactly once, so that a test cannot change nothing.
proc hot_variant {name from to} {
    set text [nisense::util::slurp $::hot_path]
    set count [llength [regexp -all -inline -indices ***=$from $text]]
    if {$count != 1} {
        return -code error "\"$from\" occurs $count times"
    }
    set path [file join [scratch header-$name] $name.lib]
    nisense::util::write_file $path [string map [list $from $to] $text]
    return $path
}

proc hot_without {name line} {
    return [hot_variant $name $line\n ""]
}

# the tokeniser and parser, with @ for a backslash that braces would eat
set sample {a : 1 ;
b ("x", y) ;
group_name ("n") {
  c : "q r" ;
  /* a comment
     on two lines */
  d : 2 ;
}
values ("1, 2", @
  "3, 4");
e : "joined @
here";
}
set sample [string map {@ \\} $sample]

test parse-1 {attributes, complex attributes and groups, with their lines} {
    nisense::libread::parse $sample sample.lib
} {{attr a 1 1} {complex b {x y} 2} {group group_name n 3 {{attr c {q r} 4} {attr d 2 7}}} {complex values {{1, 2} {3, 4}} 9} {attr e {joined here} 11}}

test parse-2 {a first line other than one is counted from} {
    lindex [nisense::libread::parse "\n\nz : 3 ;" sample.lib 40] 0
} {attr z 3 42}

test parse-bad-1 {a closing brace with no group fails at its line} -body {
    nisense::libread::parse "$sample\}\n" sample.lib
} -returnCodes error -result "sample.lib:13: \} closes no group"

test parse-bad-2 {an attribute without a semicolon fails} -body {
    nisense::libread::parse "a : 1 ;\nb : 2\n" sample.lib
} -returnCodes error -result {sample.lib:2: attribute b has no ;}

test parse-bad-3 {a name followed by neither colon nor parenthesis fails} -body {
    nisense::libread::parse "a : 1 ;\n\nb c ;" sample.lib
} -returnCodes error -result {sample.lib:3: expected : or ( after b}

test parse-bad-4 {an open parenthesis left open fails} -body {
    nisense::libread::parse "b (x, y ;" sample.lib
} -returnCodes error -result {sample.lib:1: ( after b is not closed}

test parse-bad-5 {a comment left open fails where it starts} -body {
    nisense::libread::parse "a : 1 ;\n/* open\n\n" sample.lib
} -returnCodes error -result {sample.lib:2: comment is not closed}

test parse-bad-6 {a group left open fails at its own line} -body {
    nisense::libread::parse [string map {< \{ > \}} "a : 1 ;\nouter () <\n  inner () <\n  >\n"] sample.lib
} -returnCodes error -result {sample.lib:2: group outer is not closed}

test parse-bad-7 {the innermost open group is the one named} -body {
    nisense::libread::parse [string map {< \{} "outer () <\n  inner () <\n    a : 1 ;\n"] sample.lib
} -returnCodes error -result {sample.lib:2: group inner is not closed}

test attribute-1 {a present attribute, a default and a missing one} {
    set statements [nisense::libread::parse "a : 1 ;\nb : \"two\" ;" sample.lib]
    set missing [catch {nisense::libread::attribute $statements c} message options]
    list [nisense::libread::attribute $statements b] [nisense::libread::attribute $statements c none] \
        $missing $message [dict get $options -errorcode]
} {two none 1 {missing attribute c} {NISENSE MISSING}}

test all-1 {every statement of a kind and name} {
    set statements [nisense::libread::parse "v (a, 1) ;\nw : 2 ;\nv (b, 2) ;\nv : 3 ;" sample.lib]
    nisense::libread::all $statements complex v
} {{complex v {a 1} 1} {complex v {b 2} 3}}

# cells of the kit Liberty
test cell-1 {a2111oi_1 is cut out at its own line} {
    set number [expr {[lsearch -regexp [split [nisense::util::slurp $tt_path] \n] \
        {^\s*cell \("sky130_fd_sc_hd__a2111oi_1"\)}] + 1}]
    set group [nisense::libread::cell $tt_path sky130_fd_sc_hd__a2111oi_1]
    list [lrange $group 0 2] [expr {[lindex $group 3] == $number}] \
        [lmap pin [nisense::libread::all [nisense::libread::children $group] group pin] {lindex $pin 2}]
} {{group cell sky130_fd_sc_hd__a2111oi_1} 1 {A1 A2 B1 C1 D1 Y}}

test cell-bad-1 {a cell name is matched whole, not as a prefix} -body {
    nisense::libread::cell $tt_path sky130_fd_sc_hd__a2111oi
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__tt_025C_1v80.lib:*: no cell sky130_fd_sc_hd__a2111oi up to the end of the file}

test cell-bad-2 {a cell of another kit name is not there} -body {
    nisense::libread::cell $tt_path nokit__inv_1
} -returnCodes error -match glob -result {*: no cell nokit__inv_1 up to the end of the file}

# the kit's tt header
test header-tt-1 {every field of the tt header} {
    set header [nisense::header::read $tt_path]
    set scalars [dict remove $header voltage_map operating_conditions capacitive_load_unit]
    list [dict_differences $scalars [dict create \
        file $tt_path library sky130_fd_sc_hd__tt_025C_1v80 \
        delay_model table_lookup time_unit 1ns voltage_unit 1V current_unit 1mA \
        leakage_power_unit 1nW pulling_resistance_unit 1kohm \
        default_max_transition 1.5 default_operating_conditions tt_025C_1v80 \
        input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
        output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 \
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 \
        slew_derate_from_library 1 nom_process 1 nom_temperature 25 nom_voltage 1.8 \
        time_scale 1e-9 load_scale 1e-12 voltage_scale 1]] \
        [dict_differences [dict get $header voltage_map] {
            VSS 0 KAPWR 1.8 LOWLVPWR 1.8 VGND 0 VNB 0 VPB 1.8 VPWR 1.8 VPWRIN 1.8}] \
        [dict_differences [dict get $header operating_conditions] {
            name tt_025C_1v80 voltage 1.8 process 1 temperature 25 tree_type balanced_tree}] \
        [lindex [dict get $header capacitive_load_unit] 1] \
        [close_to [lindex [dict get $header capacitive_load_unit] 0] 1]
} {{} {} {} pf 1}

test header-tt-2 {supply levels of the kit ports} {
    set header [nisense::header::read $tt_path]
    lmap port {VPWR VGND VPB VNB} {expr {double([nisense::header::level $header $port])}}
} {1.8 0.0 1.8 0.0}

test header-tt-3 {a port without a voltage_map fails} -body {
    nisense::header::level [nisense::header::read $tt_path] nokit
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__tt_025C_1v80.lib: voltage_map has no nokit}

# the hot header of the cases
test header-hot-1 {every field of the hot header} {
    set header [nisense::header::read $hot_path]
    set scalars [dict remove $header voltage_map operating_conditions capacitive_load_unit]
    list [dict_differences $scalars [dict create \
        file $hot_path library sky130_fd_sc_hd__hot_100C_1v40 \
        delay_model table_lookup time_unit 1ns voltage_unit 1V current_unit 1uA \
        leakage_power_unit 1pW pulling_resistance_unit 1ohm \
        default_max_transition 10 default_operating_conditions hot_100C_1v40 \
        input_threshold_pct_rise 40 input_threshold_pct_fall 60 \
        output_threshold_pct_rise 45 output_threshold_pct_fall 55 \
        slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 30 \
        slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 70 \
        slew_derate_from_library 0.5 nom_process 1 nom_temperature 100 nom_voltage 1.4 \
        time_scale 1e-9 load_scale 1e-15 voltage_scale 1]] \
        [dict_differences [dict get $header voltage_map] {VPWR 1.4 VPB 1.4 VGND 0 VNB 0}] \
        [dict_differences [dict get $header operating_conditions] {
            name hot_100C_1v40 voltage 1.4 process 1 temperature 100 tree_type balanced_tree}] \
        [dict get $header capacitive_load_unit]
} {{} {} {} {1 ff}}

test header-hot-2 {the default conditions are found first or last among the groups} {
    set text [nisense::util::slurp $hot_path]
    regexp {    default_operating_conditions[^\n]*\n    operating_conditions \("hot_100C_1v40"\) \{[^\}]*\}\n} $text block
    set rest [string map [list $block ""] $text]
    set results {}
    foreach {name anchor} {
        first {    operating_conditions ("cold_n40C_1v60")}
        last {    voltage_map ("VPWR", 1.40);}
    } {
        set path [file join [scratch header-conditions-$name] $name.lib]
        nisense::util::write_file $path [string map [list $anchor $block$anchor] $rest]
        set conditions [dict get [nisense::header::read $path] operating_conditions]
        lappend results [dict get $conditions temperature] [dict get $conditions voltage]
    }
    set results
} {100 1.40 100 1.40}

test header-hot-3 {a header with no cells reads the same} {
    set text [nisense::util::slurp $hot_path]
    set cut [string first "    cell (" $text]
    set path [file join [scratch header-no-cells] no_cells.lib]
    nisense::util::write_file $path "[string range $text 0 $cut-1]\}\n"
    dict remove [nisense::header::read $path] file
} [dict remove [nisense::header::read $hot_path] file]

test header-missing-1 {each simple attribute left out fails naming it} {
    set results {}
    foreach name {
        delay_model time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit default_max_transition default_operating_conditions
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    } {
        set text [nisense::util::slurp $hot_path]
        regexp -line "^\\s*$name\\s*:.*\$" $text line
        set path [hot_without missing-$name $line]
        catch {nisense::header::read $path} message
        if {$message ne "$path: the header has no $name"} {
            lappend results $message
        }
    }
    set results
} {}

test header-missing-2 {no capacitive_load_unit} -body {
    set path [hot_without missing-load-unit {    capacitive_load_unit (1, "ff");}]
    nisense::header::read $path
} -returnCodes error -match glob -result {*missing-load-unit.lib: the header has no capacitive_load_unit}

test header-missing-3 {no voltage_map at all} -body {
    set path [hot_variant missing-voltage-map {    voltage_map ("VPWR", 1.40);
    voltage_map ("VPB", 1.40);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
} ""]
    nisense::header::read $path
} -returnCodes error -match glob -result {*missing-voltage-map.lib: the header has no voltage_map}

test header-missing-4 {the default conditions without a voltage} -body {
    nisense::header::read [hot_without missing-condition-voltage {        voltage : 1.40;}]
} -returnCodes error -match glob -result {*: operating_conditions hot_100C_1v40 has no voltage}

test header-missing-5 {the default conditions without a temperature} -body {
    nisense::header::read [hot_without missing-condition-temperature {        temperature : 100;}]
} -returnCodes error -match glob -result {*: operating_conditions hot_100C_1v40 has no temperature}

test header-missing-6 {default conditions named but not defined} -body {
    nisense::header::read [hot_variant missing-conditions \
        {default_operating_conditions : "hot_100C_1v40";} {default_operating_conditions : "nokit_corner";}]
} -returnCodes error -match glob -result {*: the header has no operating_conditions nokit_corner}

test header-bad-1 {a threshold that is no number fails} -body {
    nisense::header::read [hot_variant bad-threshold {input_threshold_pct_rise : 40.0;} \
        {input_threshold_pct_rise : "forty";}]
} -returnCodes error -match glob -result {*: input_threshold_pct_rise is not a number: forty}

test header-bad-2 {a supply level that is no number fails} -body {
    nisense::header::read [hot_variant bad-level {voltage_map ("VPB", 1.40);} {voltage_map ("VPB", "high");}]
} -returnCodes error -match glob -result {*: voltage_map of VPB is not a number}

test header-bad-3 {a time unit that cannot be read fails} -body {
    nisense::header::read [hot_variant bad-unit {time_unit : "1ns";} {time_unit : "1 fortnight";}]
} -returnCodes error -match glob -result {*: cannot read unit 1 fortnight}

test header-bad-4 {an unterminated string fails at its line} -body {
    nisense::header::read [file join $::cases bad_string.lib]
} -returnCodes error -match glob -result {*/bad_string.lib:3: string is not terminated}

test header-bad-5 {a string running into the end of the file fails at its line} -body {
    nisense::header::read [file join $::cases bad_string_end.lib]
} -returnCodes error -match glob -result {*/bad_string_end.lib:3: string is not terminated}

test header-bad-6 {a group left open fails at the line of the open group} -body {
    nisense::header::read [file join $::cases bad_group_open.lib]
} -returnCodes error -match glob -result {*/bad_group_open.lib:1: group library is not closed}

test header-bad-7 {a brace too many fails at the first brace that closes nothing} -body {
    nisense::header::read [file join $::cases bad_group_close.lib]
} -returnCodes error -match glob -result "*/bad_group_close.lib:5: \} closes no group"

test header-bad-8 {a file that does not start with a library group fails} -body {
    set path [file join [scratch header-not-library] not_library.lib]
    nisense::util::write_file $path "delay_model : \"table_lookup\" ;\n"
    nisense::header::read $path
} -returnCodes error -match glob -result {*not_library.lib: does not start with a library group}

test header-bad-9 {a Liberty of another kit name is not there} -body {
    nisense::header::read [file join [dict get $kit liberty_dir] nokit__tt_025C_1v80.lib]
} -returnCodes error -match glob -result {cannot read */nokit__tt_025C_1v80.lib}

test header-threshold-1 {a slew window with its ends equal fails} -body {
    nisense::header::read [hot_variant equal-window {slew_lower_threshold_pct_fall : 30.0;} \
        {slew_lower_threshold_pct_fall : 70.0;}]
} -returnCodes error -match glob -result {*: slew_lower_threshold_pct_fall is not below slew_upper_threshold_pct_fall}

test header-threshold-2 {a slew window upside down fails} -body {
    nisense::header::read [hot_variant upside-down-window {slew_upper_threshold_pct_rise : 90.0;} \
        {slew_upper_threshold_pct_rise : 5.0;}]
} -returnCodes error -match glob -result {*: slew_lower_threshold_pct_rise is not below slew_upper_threshold_pct_rise}

test header-threshold-3 {a slew window just open reads} {
    set path [hot_variant narrow-window {slew_lower_threshold_pct_fall : 30.0;} \
        {slew_lower_threshold_pct_fall : 69.5;}]
    dict get [nisense::header::read $path] slew_lower_threshold_pct_fall
} 69.5

test header-threshold-4 {thresholds at the rails fail, and just inside them read} {
    set results {}
    foreach {value} {0 100 0.5 99.5} {
        set path [hot_variant threshold-$value {output_threshold_pct_rise : 45.0;} \
            "output_threshold_pct_rise : $value;"]
        if {[catch {nisense::header::read $path} message]} {
            lappend results [string range $message [string length $path] end]
        } else {
            lappend results [dict get $message output_threshold_pct_rise]
        }
    }
    set results
} {{: output_threshold_pct_rise is 0, not between 0 and 100} {: output_threshold_pct_rise is 100, not between 0 and 100} 0.5 99.5}

test header-threshold-5 {a slew derate of zero fails and a small one reads} {
    set results {}
    foreach value {0 0.01} {
        set path [hot_variant derate-$value {slew_derate_from_library : 0.5;} \
            "slew_derate_from_library : $value;"]
        if {[catch {nisense::header::read $path} message]} {
            lappend results [string range $message [string length $path] end]
        } else {
            lappend results [dict get $message slew_derate_from_library]
        }
    }
    set results
} {{: slew_derate_from_library is not positive} 0.01}

test unit-1 {units of time, load and voltage} {
    lmap {text scale} {
        1ns 1e-9  1ps 1e-12  10ps 1e-11  1fs 1e-15  1us 1e-6
        1pf 1e-12  1ff 1e-15  1.0PF 1e-12  1V 1  1mV 1e-3
    } {
        close_to [nisense::header::unit_scale x $text] $scale
    }
} {1 1 1 1 1 1 1 1 1 1}

test unit-2 {units outside the table fail} {
    lmap text {1kohm 1mA ns {} 1xs} {catch {nisense::header::unit_scale x $text}}
} {1 1 1 1 1}

# index points of the kit's tables
test grid-1 {a2111oi_1/Y has seven slews from 0.01 and seven loads} {
    set grid [nisense::header::grid $tt_path sky130_fd_sc_hd__a2111oi_1 Y]
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    list [dict keys $grid] [llength $slews] [close_to [lindex $slews 0] 0.01] \
        [close_to [lindex $slews end] 1.5] [llength $loads] [close_to [lindex $loads 0] 0.0005] \
        [close_to [lindex $loads end] 0.0311379] \
        [expr {[lsort -real $slews] eq $slews && [lsort -real $loads] eq $loads}]
} {{index_1 index_2} 7 1 1 7 1 1 1}

test grid-2 {a cell whose name starts another's is told apart} {
    list [nisense::header::grid $hot_path inv_case Y] [nisense::header::grid $hot_path inv_case_2 Y]
} {{index_1 {0.5 1.0 2.0} index_2 {1.0 4.0}} {index_1 {0.25 3.0} index_2 {2.0 8.0}}}

test grid-bad-1 {an input pin has no timing tables} -body {
    nisense::header::grid $tt_path sky130_fd_sc_hd__a2111oi_1 A1
} -returnCodes error -match glob -result {*: sky130_fd_sc_hd__a2111oi_1 has no combinational table on A1}

test grid-bad-2 {a cell of another kit name is not there} -body {
    nisense::header::grid $tt_path nokit__inv_1 Y
} -returnCodes error -match glob -result {*: no cell nokit__inv_1 up to the end of the file}

test grid-bad-3 {a table without index_2 fails at its line} -body {
    nisense::header::grid $hot_path no_index_2_case Y
} -returnCodes error -match glob -result {*/hot_1v40.lib:94: cell_rise of no_index_2_case/Y has no index_2}

test grid-bad-4 {an index point that is no number fails} -body {
    nisense::header::grid $hot_path bad_point_case Y
} -returnCodes error -match glob -result {*/hot_1v40.lib:107: index_1 holds fast}

test grid-bad-5 {enable tables are not combinational} -body {
    nisense::header::grid $hot_path enable_only_case Y
} -returnCodes error -match glob -result {*: enable_only_case has no combinational table on Y}

# cell areas from the LEF
test lef-1 {a2111oi_1 is 3.68 by 2.72} {
    close_to [nisense::lef::area [dict get $kit lef] sky130_fd_sc_hd__a2111oi_1] [expr {3.68 * 2.72}]
} 1

test lef-2 {macros whose names start one another, in either order} {
    set path [file join $::cases small.lef]
    lmap cell {inv_case inv_case_big no_end_case_big} {
        close_to [nisense::lef::area $path $cell] [dict get {
            inv_case 1.2512 inv_case_big 2.5024 no_end_case_big 7.5072} $cell]
    }
} {1 1 1}

test lef-bad-1 {a missing macro fails} -body {
    nisense::lef::area [dict get $kit lef] nokit__inv_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hd.lef: no MACRO nokit__inv_1}

test lef-bad-2 {a macro name is matched whole} -body {
    nisense::lef::area [dict get $kit lef] sky130_fd_sc_hd__a2111oi
} -returnCodes error -match glob -result {*: no MACRO sky130_fd_sc_hd__a2111oi}

test lef-bad-3 {a macro without SIZE fails at its line} -body {
    nisense::lef::area [file join $::cases small.lef] no_size_case
} -returnCodes error -match glob -result {*/small.lef:16: MACRO no_size_case has no SIZE}

test lef-bad-4 {a macro without END fails at its line, not borrowing the next one's} -body {
    nisense::lef::area [file join $::cases small.lef] no_end_case
} -returnCodes error -match glob -result {*/small.lef:20: MACRO no_end_case has no END}

test lef-bad-5 {a missing LEF fails} -body {
    nisense::lef::area [file join $::cases nokit.lef] inv_case
} -returnCodes error -match glob -result {cannot read */nokit.lef}

# deck voltages follow the header
set mux [nisense::netlist::read [dict get $kit spice] sky130_fd_sc_hd__mux2i_1 $kit]
set mux_roles [nisense::netlist::classify $mux $kit]
set mux_arcs [nisense::arcs::find [nisense::logic::table $mux $mux_roles]]

# the S arc under one side state
proc s_arc {side} {
    foreach arc $::mux_arcs {
        if {[dict get $arc input] eq "S" && [dict get $arc side] eq $side} {
            return $arc
        }
    }
    return -code error "no S arc under $side"
}

set hot_grid {index_1 {0.05 0.4 2.5} index_2 {1 12}}

proc mux_deck {header arc edge grid} {
    return [nisense::deck::arc $::mux $::mux_roles $arc $edge $header $grid \
        $::corner $::kit $::method]
}

# The facts of a deck that carry a voltage, a temperature or a sweep.
proc deck_facts {text} {
    set facts {}
    regexp -line {^\.temp\s+(\S+)$} $text -> temperature
    dict set facts temp $temperature
    set sources {}
    foreach {-> name node value} [regexp -all -line -inline {^v(\S+)\s+(\S+)\s+0\s+(\S+)$} $text] {
        if {[nisense::util::is_number $value]} {
            dict set sources $node $value
        }
    }
    dict set facts sources $sources
    # the ramp's levels and length are parameters that the sweep sets, and
    # the deck's own .param line must agree with the first sweep
    if {![regexp -line {^vin\s+(\S+)\s+0\s+pwl\(0\s+'vfrom'\s+(\S+)\s+'vfrom'\s+'(\S+)\+slew\*ramp'\s+'vto'\)$} \
            $text -> node t1 t2]} {
        return -code error "no input ramp in the deck"
    }
    foreach name {vfrom vto ramp} {
        if {![regexp -line "^alterparam $name = (\\S+)\$" $text -> swept($name)]} {
            return -code error "the sweep sets no $name"
        }
        if {![regexp -line "^\\.param .* $name=(\\S+)( |\$)" $text -> initial]} {
            return -code error "the deck's .param line has no $name"
        }
        if {$initial ne $swept($name)} {
            return -code error "$name is $initial in .param and $swept($name) in the sweep"
        }
    }
    dict set facts ramp [list $node $swept(vfrom) $swept(vfrom) $swept(vto) $swept(ramp)]
    set levels {}
    foreach {-> node level} [regexp -all -line -inline {meas tran \S+ when v\((\S+)\)=(\S+)} $text] {
        if {[list $node $level] ni $levels} {
            lappend levels [list $node $level]
        }
    }
    dict set facts thresholds [lsort $levels]
    regexp -line {^\s*compose slews values (.*)$} $text -> slews
    regexp -line {^\s*compose loads values (.*)$} $text -> loads
    regexp -line {^\.param slew=(\S+) load=(\S+) } $text -> slew load
    dict set facts slews $slews
    dict set facts loads $loads
    dict set facts first [list $slew $load]
    return $facts
}

proc numbers_match {actual expected} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach a $actual e $expected {
        if {![close_to $a $e]} {
            return 0
        }
    }
    return 1
}

proc thresholds_match {actual expected} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach a [lsort -index 1 -real $actual] e [lsort -index 1 -real $expected] {
        if {[lindex $a 0] ne [lindex $e 0] || ![close_to [lindex $a 1] [lindex $e 1]]} {
            return 0
        }
    }
    return 1
}

# the expected levels, worked out from the hot header's numbers
proc hot_expected {edge out_edge} {
    set vdd 1.4
    set input_pct [dict get {rise 40 fall 60} $edge]
    set output_pct [dict get {rise 45 fall 55} $out_edge]
    lassign [dict get {rise {10 90} fall {30 70}} $out_edge] lower upper
    lassign [dict get {rise {10 90} fall {30 70}} $edge] in_lower in_upper
    set ramp [expr {0.5 * 100.0 / ($in_upper - $in_lower)}]
    set from [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0.0}]
    set thresholds [list [list S [expr {$vdd * $input_pct / 100.0}]] \
        [list Y [expr {$vdd * $output_pct / 100.0}]] \
        [list Y [expr {$vdd * $lower / 100.0}]] \
        [list Y [expr {$vdd * $upper / 100.0}]]]
    return [dict create ramp [list $from $from $to $ramp] \
        thresholds [with_ecsm_levels $thresholds Y $vdd]]
}

# THRESHOLDS with the ECSM levels of output NODE at supply VDD added, each
# level once: 2, 5, 10 to 90 in steps of 10, 95 and 98% of the supply
proc with_ecsm_levels {thresholds node vdd} {
    foreach percent {2 5 10 20 30 40 50 60 70 80 90 95 98} {
        set level [expr {$vdd * $percent / 100.0}]
        set known 0
        foreach threshold $thresholds {
            if {[lindex $threshold 0] eq $node && [close_to [lindex $threshold 1] $level]} {
                set known 1
            }
        }
        if {!$known} {
            lappend thresholds [list $node $level]
        }
    }
    return $thresholds
}

proc check_hot_deck {arc edge out_edge side_levels} {
    set header [nisense::header::read $::hot_path]
    set facts [deck_facts [mux_deck $header $arc $edge $::hot_grid]]
    set expected [hot_expected $edge $out_edge]
    set problems {}
    if {![close_to [dict get $facts temp] 100]} {
        lappend problems "temp [dict get $facts temp]"
    }
    set sources [dict get $facts sources]
    set wanted [dict merge {VPWR 1.4 VPB 1.4 VGND 0 VNB 0} $side_levels]
    if {[lsort [dict keys $sources]] ne [lsort [dict keys $wanted]]} {
        lappend problems "sources on [lsort [dict keys $sources]]"
    }
    dict for {node level} $wanted {
        if {![dict exists $sources $node] || ![close_to [dict get $sources $node] $level]} {
            lappend problems "source on $node"
        }
    }
    lassign [dict get $facts ramp] node from v1 to ramp
    if {$node ne "S" || ![numbers_match [list $from $v1 $to $ramp] [dict get $expected ramp]]} {
        lappend problems "ramp [dict get $facts ramp]"
    }
    if {![thresholds_match [dict get $facts thresholds] [dict get $expected thresholds]]} {
        lappend problems "thresholds [dict get $facts thresholds]"
    }
    if {![numbers_match [dict get $facts slews] {5e-11 4e-10 2.5e-9}]
            || ![numbers_match [dict get $facts loads] {1e-15 1.2e-14}]
            || ![numbers_match [dict get $facts first] {5e-11 1e-15}]} {
        lappend problems "sweep [dict get $facts slews] / [dict get $facts loads]"
    }
    return $problems
}

test deck-levels-1 {levels of a rising input on the positive S arc} {
    set levels [nisense::deck::levels [nisense::header::read $hot_path] $mux_roles \
        [s_arc {A0 1 A1 0}] rise]
    dict_differences $levels {low 0 high 1.4 swing 1.4 out_edge rise ramp 0.625
        vin 0.56 vout 0.63 vlo 0.14 vhi 1.26}
} {}

test deck-levels-2 {levels of a falling input on the negative S arc} {
    set levels [nisense::deck::levels [nisense::header::read $hot_path] $mux_roles \
        [s_arc {A0 0 A1 1}] fall]
    dict_differences $levels {low 0 high 1.4 swing 1.4 out_edge rise ramp 1.25
        vin 0.84 vout 0.63 vlo 0.14 vhi 1.26}
} {}

test deck-hot-1 {positive arc, rising input} {
    check_hot_deck [s_arc {A0 1 A1 0}] rise rise {A0 1.4 A1 0}
} {}

test deck-hot-2 {positive arc, falling input} {
    check_hot_deck [s_arc {A0 1 A1 0}] fall fall {A0 1.4 A1 0}
} {}

test deck-hot-3 {negative arc, rising input} {
    check_hot_deck [s_arc {A0 0 A1 1}] rise fall {A0 0 A1 1.4}
} {}

test deck-hot-4 {negative arc, falling input} {
    check_hot_deck [s_arc {A0 0 A1 1}] fall rise {A0 0 A1 1.4}
} {}

test deck-hot-5 {no level of the tt corner is left in a hot deck} {
    set header [nisense::header::read $hot_path]
    set text [mux_deck $header [s_arc {A0 1 A1 0}] rise $hot_grid]
    regexp -all {(^|[^0-9.e])(1\.8|0\.9)([^0-9]|$)} $text
} 0

test deck-tt-1 {the same deck from the tt header holds the tt levels} {
    set header [nisense::header::read $tt_path]
    set facts [deck_facts [mux_deck $header [s_arc {A0 1 A1 0}] rise $hot_grid]]
    list [dict get $facts temp] \
        [dict_differences [dict get $facts sources] {VGND 0 VNB 0 VPB 1.8 VPWR 1.8 A0 1.8 A1 0}] \
        [thresholds_match [dict get $facts thresholds] [with_ecsm_levels {{S 0.9} {Y 0.9} {Y 0.36} {Y 1.44}} Y 1.8]] \
        [numbers_match [dict get $facts slews] {5e-11 4e-10 2.5e-9}] \
        [numbers_match [dict get $facts loads] {1e-12 1.2e-11}]
} {25 {} 1 1 1}

test deck-tt-2 {the kit's own axis of a2111oi_1 is what the deck sweeps} {
    set grid [nisense::header::grid $tt_path sky130_fd_sc_hd__a2111oi_1 Y]
    set facts [deck_facts [mux_deck [nisense::header::read $tt_path] [s_arc {A0 1 A1 0}] rise $grid]]
    list [numbers_match [dict get $facts slews] [lmap slew [dict get $grid index_1] {expr {$slew * 1e-9}}]] \
        [numbers_match [dict get $facts loads] [lmap load [dict get $grid index_2] {expr {$load * 1e-12}}]]
} {1 1}

test deck-bad-1 {a header without the level of a cell's supply fails} -body {
    set path [hot_without deck-no-vnb {    voltage_map ("VNB", 0.0);}]
    mux_deck [nisense::header::read $path] [s_arc {A0 1 A1 0}] rise $hot_grid
} -returnCodes error -match glob -result {*deck-no-vnb.lib: voltage_map has no VNB}

test grid-bad-6 {tables of one pin on two grids fail} -body {
    nisense::header::grid [file join $::cases grid_mismatch.lib] two_grids Y
} -returnCodes error -match glob -result {*two_grids/Y do not share one grid}

test grid-agree-1 {the same tables with one grid pass} {
    dict get [nisense::header::grid $tt_path sky130_fd_sc_hd__mux2i_1 Y] index_1
} {0.0100000000 0.0230506000 0.0531329000 0.1224740000 0.2823110000 0.6507430000 1.5000000000}

# ECSM levels are read on the output's own edge: the levels before the
# delay threshold at their last crossing, the others at their first

proc ecsm_crossings {text} {
    set found {}
    foreach {-> name cross} [regexp -all -line -inline {meas tran t(w\d+) when v\(Y\)=\S+ cross=(\S+)$} $text] {
        if {![dict exists $found $name]} {
            dict set found $name $cross
        }
    }
    return $found
}

test deck-ecsm-1 {a falling output's levels above the threshold take their last crossing} {
    set header [nisense::header::read $tt_path]
    ecsm_crossings [mux_deck $header [s_arc {A0 0 A1 1}] rise $hot_grid]
} {w98 last w95 last w90 last w80 last w70 last w60 last w50 1 w40 1 w30 1 w20 1 w10 1 w5 1 w2 1}

test deck-ecsm-2 {a rising output's levels below the threshold take their last crossing} {
    set header [nisense::header::read $tt_path]
    ecsm_crossings [mux_deck $header [s_arc {A0 1 A1 0}] rise $hot_grid]
} {w2 last w5 last w10 last w20 last w30 last w40 last w50 1 w60 1 w70 1 w80 1 w90 1 w95 1 w98 1}

test deck-ecsm-3 {the hot corner's 45% rising threshold puts w40 before it and w50 after} {
    set header [nisense::header::read $hot_path]
    set found [ecsm_crossings [mux_deck $header [s_arc {A0 1 A1 0}] rise $hot_grid]]
    list [dict get $found w40] [dict get $found w50]
} {last 1}

cleanupTests
