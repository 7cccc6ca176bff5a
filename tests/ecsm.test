source [file join [file dirname [info script]] setup.tcl]

set a2111oi sky130_fd_sc_hd__a2111oi_1
set ebufn sky130_fd_sc_hd__ebufn_8
set combinational_arc {A1-Y@A2&!B1&!C1&!D1}

proc case_path {name} {
    return [file join $::cases ecsm $name.lib]
}

# the waveform of ARC, TABLE and point K among WAVEFORMS
proc waveform_at {waveforms arc table k} {
    foreach waveform $waveforms {
        if {[dict get $waveform arc] eq $arc && [dict get $waveform table] eq $table
                && [dict get $waveform k] == $k} {
            return $waveform
        }
    }
    return -code error "no waveform of $arc $table point $k"
}

# The parts of PARTS that the error of reading case NAME lacks, with the
# message, or nothing when the message holds all of them.
proc refusal_lacks {name parts} {
    if {![catch {nisense::ecsm::read [case_path $name]} message]} {
        return "read without error"
    }
    set lacking {}
    foreach part $parts {
        if {[string first $part $message] < 0} {
            lappend lacking $part
        }
    }
    if {[llength $lacking]} {
        return [list $lacking $message]
    }
    return {}
}

# good libraries
test ecsm-read-good-rise {a rise waveform off the first row and column, as written} -body {
    set waveform [waveform_at [nisense::ecsm::read [case_path good]] $combinational_arc rise_transition 3]
    dict remove $waveform times
} -result [dict create cell sky130_fd_sc_hd__a2111oi_1 pin Y related_pin A1 \
    when {A2&!B1&!C1&!D1} timing_type combinational arc {A1-Y@A2&!B1&!C1&!D1} \
    table rise_transition k 3 i 1 j 1 slew 1.5 load 0.0311379 \
    voltages {0.036 0.09 0.18 0.36 0.54 0.72 0.9 1.08 1.26 1.44 1.62 1.71 1.764}]

test ecsm-read-good-times {times are kept as the file writes them} -body {
    set waveforms [nisense::ecsm::read [case_path good]]
    list [dict get [waveform_at $waveforms $combinational_arc rise_transition 3] times] \
        [dict get [waveform_at $waveforms $combinational_arc fall_transition 1] times]
} -result [list \
    {-0.08226 -0.06648 -0.04019 0.01241 0.065 0.1176 0.1702 0.2228 0.2754 0.328 0.3806 0.4069 0.4226} \
    {-0.1002 -0.08713 -0.06531 -0.02165 0.022 0.06565 0.1093 0.153 0.1966 0.2403 0.2839 0.3057 0.3188}]

test ecsm-read-good-fall {a fall waveform in the second column keeps its grid place and falling voltages} -body {
    set waveform [waveform_at [nisense::ecsm::read [case_path good]] $combinational_arc fall_transition 1]
    dict with waveform {
        list $cell $pin $table $k $i $j $slew $load [lindex $voltages 0] [lindex $voltages end] [llength $times]
    }
} -result {sky130_fd_sc_hd__a2111oi_1 Y fall_transition 1 0 1 0.01 0.0311379 1.764 0.036 13}

test ecsm-read-good-count {every waveform of the good library is read, in file order} -body {
    set points {}
    foreach waveform [nisense::ecsm::read [case_path good]] {
        lappend points [dict get $waveform arc]/[dict get $waveform table]/[dict get $waveform k]
    }
    set points
} -result [list \
    {A1-Y@A2&!B1&!C1&!D1/rise_transition/0} {A1-Y@A2&!B1&!C1&!D1/rise_transition/1} \
    {A1-Y@A2&!B1&!C1&!D1/rise_transition/2} {A1-Y@A2&!B1&!C1&!D1/rise_transition/3} \
    {A1-Y@A2&!B1&!C1&!D1/fall_transition/0} {A1-Y@A2&!B1&!C1&!D1/fall_transition/1} \
    {A1-Y@A2&!B1&!C1&!D1/fall_transition/2} {A1-Y@A2&!B1&!C1&!D1/fall_transition/3} \
    {TE_B-Z@!A~three_state_enable/fall_transition/0} {TE_B-Z@!A~three_state_enable/fall_transition/1} \
    {TE_B-Z@!A~three_state_enable/fall_transition/2} {TE_B-Z@!A~three_state_enable/fall_transition/3} \
    {TE_B-Z@A~three_state_enable/rise_transition/0} {TE_B-Z@A~three_state_enable/rise_transition/1} \
    {TE_B-Z@A~three_state_enable/rise_transition/2} {TE_B-Z@A~three_state_enable/rise_transition/3}]

test ecsm-read-three-state {the scalar and one-dimensional tables of the disable arcs are passed over} -body {
    set found {}
    foreach waveform [nisense::ecsm::read [case_path good] [list $ebufn]] {
        dict with waveform {
            dict incr found "$cell $pin $related_pin $when $timing_type $table [llength $voltages]"
        }
    }
    set found
} -result [dict create \
    {sky130_fd_sc_hd__ebufn_8 Z TE_B !A three_state_enable fall_transition 7} 4 \
    {sky130_fd_sc_hd__ebufn_8 Z TE_B A three_state_enable rise_transition 7} 4]

test ecsm-read-cells {only the named cells are read} -body {
    set cells {}
    foreach waveform [nisense::ecsm::read [case_path good] [list $a2111oi]] {
        dict incr cells [dict get $waveform cell]
    }
    set cells
} -result {sky130_fd_sc_hd__a2111oi_1 8}

test ecsm-read-corners {each point of three slews by two loads has its own slew, load and times} -body {
    set points {}
    foreach waveform [nisense::ecsm::read [case_path corners]] {
        dict with waveform {
            lappend points [list $k $i $j $slew $load [lindex $times 0]]
        }
    }
    set points
} -result {{0 0 0 0.01 0.0005 0.03924} {1 0 1 0.01 0.0311379 0.0003469} {2 1 0 0.2 0.0005 0.0461} {3 1 1 0.2 0.0311379 0.007207} {4 2 0 1.5 0.0005 0.0463} {5 2 1 1.5 0.0311379 0.007407}}

test ecsm-read-no-when {an arc without a when is labelled by its pins alone} -body {
    set waveform [lindex [nisense::ecsm::read [case_path corners]] 0]
    list [dict get $waveform arc] [dict get $waveform when] [dict get $waveform timing_type]
} -result {A-Y {} combinational}

test ecsm-read-small {the library that the faulty cases change reads} -body {
    llength [nisense::ecsm::read [case_path small]]
} -result 8

# faulty waveforms
test ecsm-read-times-reversed {times that run backwards} -body {
    refusal_lacks bad_times_reversed [list bad_times_reversed.lib:64: "cell $a2111oi" \
        "arc $combinational_arc" "fall_transition point 3 (slew 1.5, load 0.0311379)" \
        "times do not increase from entry 1 (0.3416) to entry 2 (0.2364) of 5"]
} -result {}

test ecsm-read-points-reversed {a waveform with its points in reverse order is refused by its times} -body {
    refusal_lacks bad_points_reversed [list "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition point 2 (slew 1.5, load 0.0005)" "times do not increase from entry 1"]
} -result {}

test ecsm-read-times-equal {a time given twice does not increase} -body {
    refusal_lacks bad_times_equal [list "cell $a2111oi" "arc $combinational_arc" \
        "rise_transition point 1 (slew 0.01, load 0.0311379)" \
        "times do not increase from entry 2 (0.055) to entry 3 (0.055)"]
} -result {}

test ecsm-read-short-values {one time fewer than voltages} -body {
    refusal_lacks bad_short_values [list "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition point 1 (slew 0.01, load 0.0311379)" "4 times" "5 voltages"]
} -result {}

test ecsm-read-one-point {a waveform of one point} -body {
    refusal_lacks bad_one_point [list "cell $a2111oi" "arc $combinational_arc" \
        "rise_transition point 0 (slew 0.01, load 0.0005)" "this one has 1"]
} -result {}

test ecsm-read-k-outside {K equal to the number of points of the table} -body {
    refusal_lacks bad_k_outside [list "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition point 4: outside the table" "points are 0 to 3"]
} -result {}

test ecsm-read-k-negative {a negative K} -body {
    refusal_lacks bad_k_negative [list "cell $a2111oi" "arc $combinational_arc" \
        "rise_transition point -1: outside the table"]
} -result {}

test ecsm-read-k-fraction {a K that is not a whole number} -body {
    refusal_lacks bad_k_fraction [list "cell $a2111oi" "arc $combinational_arc" \
        "rise_transition: ecsm_waveform (1.5) does not name its point by a whole number"]
} -result {}

test ecsm-read-k-twice {a K given twice} -body {
    refusal_lacks bad_k_twice [list bad_k_twice.lib:64: "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition point 2 (slew 1.5, load 0.0005)" "second ecsm_waveform" "line 60"]
} -result {}

test ecsm-read-no-waveform {a grid point without a waveform} -body {
    refusal_lacks bad_no_waveform [list "cell $a2111oi" "arc $combinational_arc" \
        "rise_transition point 2 (slew 1.5, load 0.0005): no ecsm_waveform"]
} -result {}

test ecsm-read-voltages-fall {rising voltages in a fall_transition} -body {
    refusal_lacks bad_voltages_fall [list "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition point 1 (slew 0.01, load 0.0311379)" \
        "voltages do not fall from entry 1 (0.18) to entry 2 (0.54)"]
} -result {}

test ecsm-read-voltages-rise {two swapped voltages in a rise_transition} -body {
    refusal_lacks bad_voltages_rise [list "cell $a2111oi" "arc $combinational_arc" \
        "rise_transition point 3 (slew 1.5, load 0.0311379)" \
        "voltages do not rise from entry 2 (0.9) to entry 3 (0.54)"]
} -result {}

test ecsm-read-number {a garbled time} -body {
    refusal_lacks bad_number [list "cell $a2111oi" "arc $combinational_arc" \
        "rise_transition point 1 (slew 0.01, load 0.0311379)" "entry 2 of 5" {"0.0s5"}]
} -result {}

test ecsm-read-no-index-1 {a waveform without voltages} -body {
    refusal_lacks bad_no_index_1 [list "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition point 0 (slew 0.01, load 0.0005)" "has no index_1"]
} -result {}

test ecsm-read-no-values {a waveform without times} -body {
    refusal_lacks bad_no_values [list "cell $a2111oi" "arc $combinational_arc" \
        "rise_transition point 3 (slew 1.5, load 0.0311379)" "has no values"]
} -result {}

test ecsm-read-index-twice {a waveform that gives its voltages twice} -body {
    refusal_lacks bad_index_twice [list "cell $a2111oi" "arc $combinational_arc" \
        "rise_transition point 2 (slew 1.5, load 0.0005)" "index_1 twice"]
} -result {}

# faulty tables and libraries
test ecsm-read-slew {a garbled slew of a table} -body {
    refusal_lacks bad_slew [list "cell $a2111oi" "arc $combinational_arc" \
        "rise_transition index_1" {"1..5"}]
} -result {}

test ecsm-read-no-index-2 {a table of waveforms without loads} -body {
    refusal_lacks bad_no_index_2 [list "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition" "no index_2"]
} -result {}

test ecsm-read-waveform-1d {a table of slews only that holds waveforms} -body {
    refusal_lacks bad_waveform_1d [list "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition" "no index_2"]
} -result {}

test ecsm-read-rows-no-index-2 {a table of two rows without loads or waveforms} -body {
    refusal_lacks bad_rows_no_index_2 [list "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition" "no index_2"]
} -result {}

test ecsm-read-table-no-index-1 {a table of waveforms without slews} -body {
    refusal_lacks bad_table_no_index_1 [list "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition" "no index_1"]
} -result {}

test ecsm-read-table-index-twice {a table that gives its loads twice} -body {
    refusal_lacks bad_table_index_twice [list "cell $a2111oi" "arc $combinational_arc" \
        "fall_transition: index_2 is given twice"]
} -result {}

test ecsm-read-no-related-pin {a timing group without related_pin} -body {
    refusal_lacks bad_no_related_pin [list "cell $a2111oi pin Y" "no related_pin"]
} -result {}

test ecsm-read-truncated {a file that ends inside a table} -body {
    refusal_lacks bad_truncated [list bad_truncated.lib "not closed"]
} -result {}

test ecsm-read-no-cell {a library without cells} -body {
    refusal_lacks bad_no_cell [list bad_no_cell.lib "no cell"]
} -result {}

test ecsm-read-unknown-cell {a named cell that the library lacks} -body {
    catch {nisense::ecsm::read [case_path good] {sky130_fd_sc_hd__inv_1}} message
    string match "*good.lib:*no cell sky130_fd_sc_hd__inv_1*" $message
} -result 1

test ecsm-read-missing-file {a file that does not exist} -body {
    set path [file join [scratch ecsm] missing.lib]
    list [catch {nisense::ecsm::read $path} message] $message
} -result [list 1 "[file join $::root build tests ecsm missing.lib]:0: cannot read the file"]

test ecsm-read-errorcode {a refusal carries the file and line in its error code} -body {
    catch {nisense::ecsm::read [case_path bad_times_reversed]} message options
    lrange [dict get $options -errorcode] 0 1
} -result {NISENSE INPUT}

cleanupTests
