source [file join [file dirname [info script]] setup.tcl]

set bound [dict create bound_pct 5 bound_ps 2]
set a2111oi sky130_fd_sc_hd__a2111oi_1
set combinational_arc {A1-Y@A2&!B1&!C1&!D1}
set rails [dict create voltage_map {VPWR 1.8 VGND 0}]

# 0.02 to 0.98 of 1.8 V, as the ECSM points are written
set rising_volts {0.036 0.09 0.18 0.36 0.54 0.72 0.9 1.08 1.26 1.44 1.62 1.71 1.764}
set falling_volts [lreverse $rising_volts]
set rising_times {-20e-12 -14e-12 -8e-12 0 5e-12 10e-12 15e-12 20e-12 30e-12 40e-12 50e-12 60e-12 66e-12}
set falling_times {-30e-12 -21e-12 -12e-12 -5e-12 0 5e-12 10e-12 20e-12 30e-12 40e-12 55e-12 70e-12 79e-12}

set rise_levels [dict create low 0 high 1.8 swing 1.8 out_edge rise vin 0.9 vout 0.9 vlo 0.36 vhi 1.44]
set fall_levels [dict replace $rise_levels out_edge fall]

# the numbers of ACTUAL that differ from EXPECTED by more than a part in 1e9
proc numbers_apart {actual expected} {
    if {[llength $actual] != [llength $expected]} {
        return [list "[llength $actual] numbers, not [llength $expected]: $actual"]
    }
    set apart {}
    foreach got $actual want $expected {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want)} {
            lappend apart "$got, not $want"
        }
    }
    return $apart
}

proc fields {row keys} {
    return [lmap key $keys {dict get $row $key}]
}

# the value of a PWL's POINTS at TIME, held flat before and after them
proc pwl_at {points time} {
    set previous_time ""
    foreach {point_time value} $points {
        if {$time <= $point_time} {
            if {$previous_time eq ""} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($point_time - $previous_time)}]
        }
        set previous_time $point_time
        set previous_value $value
    }
    return $previous_value
}

proc segments_sum {segments time} {
    set sum 0.0
    foreach segment $segments {
        set sum [expr {$sum + [pwl_at $segment $time]}]
    }
    return $sum
}

# the fields of a settled rising receiver named sampled, with ARGS replaced
proc rising_fields {args} {
    set values [dict create sampledin 1.0e-10 sampledout 1.3e-10 sampledoutlast 1.3e-10 \
        sampledlo 1.2e-10 sampledlolast 1.2e-10 sampledhi 1.5e-10 sampledhilast 1.5e-10 sampledfinal 1.79]
    return [dict replace $values {*}$args]
}

proc rising_figures {args} {
    return [nisense::playback::receiver_figures [rising_fields {*}$args] sampled $::rise_levels 0.5 0.01 1e-15]
}

# compare
test playback-compare-pct-inside {4.99 ps on 100 ps is inside 5%} -body {
    numbers_apart [fields [nisense::playback::compare 100e-12 104.99e-12 $bound] {error allowed share}] \
        [list 4.99e-12 5e-12 [expr {4.99 / 5}]]
} -result {}

test playback-compare-pct-past {5.01 ps on 100 ps is past 5%} -body {
    numbers_apart [fields [nisense::playback::compare 100e-12 105.01e-12 $bound] {error allowed share}] \
        [list 5.01e-12 5e-12 [expr {5.01 / 5}]]
} -result {}

test playback-compare-ps-inside {on 10 ps the 2 ps allowance is larger than 5%, and 1.99 ps is inside it} -body {
    numbers_apart [fields [nisense::playback::compare 10e-12 11.99e-12 $bound] {error allowed share}] \
        [list 1.99e-12 2e-12 [expr {1.99 / 2}]]
} -result {}

test playback-compare-ps-past {on 10 ps, 2.01 ps is past the 2 ps allowance} -body {
    numbers_apart [fields [nisense::playback::compare 10e-12 12.01e-12 $bound] {error allowed share}] \
        [list 2.01e-12 2e-12 [expr {2.01 / 2}]]
} -result {}

test playback-compare-sign {a playback below its reference keeps a negative error and a positive share} -body {
    numbers_apart [fields [nisense::playback::compare 100e-12 96e-12 $bound] {reference playback error allowed share}] \
        [list 100e-12 96e-12 -4e-12 5e-12 [expr {4.0 / 5}]]
} -result {}

test playback-compare-negative-reference {a negative reference is allowed 5% of its size} -body {
    numbers_apart [fields [nisense::playback::compare -100e-12 -103e-12 $bound] {error allowed share}] \
        [list -3e-12 5e-12 [expr {3.0 / 5}]]
} -result {}

# worst
test playback-worst-larger-last {the larger share wins when it comes last} -body {
    dict get [nisense::playback::worst {{share 0.4 what delay} {share 0.9 what transition}}] what
} -result transition

test playback-worst-larger-first {the larger share wins when it comes first} -body {
    dict get [nisense::playback::worst {{share 0.9 what transition} {share 0.4 what delay}}] what
} -result transition

test playback-worst-equal {of equal shares the first is kept} -body {
    dict get [nisense::playback::worst {{share 0.7 what delay} {share 0.7 what transition}}] what
} -result delay

test playback-worst-empty {no rows fail} -body {
    nisense::playback::worst {}
} -returnCodes error -result {no rows to pick the worst from}

# sampled_pwl
test playback-sampled-pwl-rising {a rising waveform's 6 ps end segments of 0.054 V reach the rails, 0.036 V away, 4 ps beyond their ends} -body {
    numbers_apart [nisense::playback::sampled_pwl 100e-12 $rising_times $rising_volts 0 1.8] [list \
        0 0 76e-12 0 \
        80e-12 0.036 86e-12 0.09 92e-12 0.18 100e-12 0.36 105e-12 0.54 110e-12 0.72 115e-12 0.9 \
        120e-12 1.08 130e-12 1.26 140e-12 1.44 150e-12 1.62 160e-12 1.71 166e-12 1.764 \
        170e-12 1.8]
} -result {}

test playback-sampled-pwl-falling {a falling waveform's 9 ps end segments reach the rails 6 ps beyond their ends} -body {
    numbers_apart [nisense::playback::sampled_pwl 100e-12 $falling_times $falling_volts 1.8 0] [list \
        0 1.8 64e-12 1.8 \
        70e-12 1.764 79e-12 1.71 88e-12 1.62 95e-12 1.44 100e-12 1.26 105e-12 1.08 110e-12 0.9 \
        120e-12 0.72 130e-12 0.54 140e-12 0.36 155e-12 0.18 170e-12 0.09 179e-12 0.036 \
        185e-12 0]
} -result {}

test playback-sampled-pwl-start-inside {an extension that starts 1 fs after time 0 is kept} -body {
    numbers_apart [lrange [nisense::playback::sampled_pwl 24.001e-12 $rising_times $rising_volts 0 1.8] 0 3] \
        {0 0 1e-15 0}
} -result {}

test playback-sampled-pwl-start-past {an extension that would start 1 fs before time 0 fails} -body {
    nisense::playback::sampled_pwl 23.999e-12 $rising_times $rising_volts 0 1.8
} -returnCodes error -match glob -result {*starts at -1e-15 s*}

test playback-sampled-pwl-before-zero {an extension that would start at -14 ps fails} -body {
    nisense::playback::sampled_pwl 10e-12 $rising_times $rising_volts 0 1.8
} -returnCodes error -result {a sampled waveform extended to its rails starts at -1.4e-11 s and ends at 8e-11 s}

test playback-sampled-pwl-counts {13 times and 12 voltages fail} -body {
    nisense::playback::sampled_pwl 100e-12 $rising_times [lrange $rising_volts 0 end-1] 0 1.8
} -returnCodes error -result {a sampled waveform needs as many times as voltages, two at least}

test playback-sampled-pwl-flat-end {a flat last segment cannot be extended} -body {
    nisense::playback::sampled_pwl 100e-12 $rising_times [lreplace $rising_volts end end 1.71] 0 1.8
} -returnCodes error -result {a sampled waveform's end segments have no slope}

# full_segments
set sample_times {0 1e-11 2e-11 3e-11 4e-11 5e-11 6e-11}
set sample_values {0 0.05 0.3 0.9 1.5 1.75 1.8}

test playback-full-segments-sum {the segments of 7 samples by 3 sum to every sample} -body {
    set segments [nisense::playback::full_segments $sample_times $sample_values 3]
    numbers_apart [lmap time $sample_times {segments_sum $segments $time}] $sample_values
} -result {}

test playback-full-segments-halfway {the segments sum to the straight line halfway between samples} -body {
    set segments [nisense::playback::full_segments $sample_times $sample_values 3]
    numbers_apart [lmap time {0.5e-11 1.5e-11 2.5e-11 3.5e-11 4.5e-11 5.5e-11} {segments_sum $segments $time}] \
        [list [expr {0.05 / 2}] [expr {(0.05 + 0.3) / 2}] [expr {(0.3 + 0.9) / 2}] \
            [expr {(0.9 + 1.5) / 2}] [expr {(1.5 + 1.75) / 2}] [expr {(1.75 + 1.8) / 2}]]
} -result {}

test playback-full-segments-points {7 samples by 3 share their joints, so three segments of 3 points} -body {
    lmap segment [nisense::playback::full_segments $sample_times $sample_values 3] {expr {[llength $segment] / 2}}
} -result {3 3 3}

test playback-full-segments-repeat {a repeated time is dropped with its second value} -body {
    set segments [nisense::playback::full_segments {0 1e-11 1e-11 2e-11} {0 0.6 0.7 1.8} 3]
    list [llength $segments] [numbers_apart [lindex $segments 0] {0 0 1e-11 0.6 2e-11 1.8}]
} -result {1 {}}

test playback-full-segments-one {one sample fails} -body {
    nisense::playback::full_segments {1e-11} {0.9} 3
} -returnCodes error -result {a full-resolution waveform needs two samples at least}

test playback-full-segments-one-time {two samples at one time leave one, which fails} -body {
    nisense::playback::full_segments {1e-11 1e-11} {0.2 0.9} 3
} -returnCodes error -result {a full-resolution waveform needs two samples at distinct times at least}

# crossing
test playback-crossing-between {0.9 V lies 5/8 of the way from 0.4 V to 1.2 V} -body {
    numbers_apart [list [nisense::playback::crossing {0 1e-11 2e-11 3e-11} {0 0.4 1.2 1.8} 0.9]] \
        [list [expr {1e-11 + 1e-11 * 5 / 8}]]
} -result {}

test playback-crossing-last {1.5 V is crossed halfway along the last interval} -body {
    numbers_apart [list [nisense::playback::crossing {0 1e-11 2e-11 3e-11} {0 0.4 1.2 1.8} 1.5]] \
        [list [expr {2e-11 + 1e-11 / 2}]]
} -result {}

test playback-crossing-falling {a falling 0.9 V crossing lies 3/8 of the way from 1.2 V to 0.4 V} -body {
    numbers_apart [list [nisense::playback::crossing {0 1e-11 2e-11 3e-11} {1.8 1.2 0.4 0} 0.9]] \
        [list [expr {1e-11 + 1e-11 * 3 / 8}]]
} -result {}

test playback-crossing-never {a level above every sample is never crossed} -body {
    nisense::playback::crossing {0 1e-11 2e-11 3e-11} {0 0.4 1.2 1.8} 1.9
} -result {}

# line_values
set required {sampledin sampledout tstop extensions}

test playback-line-values-good {the fields from the 7th word on} -body {
    nisense::playback::line_values "nisense point 2 3 0.05 0.001 sampledin=1e-10 sampledout=1.25e-10 tstop=1e-9 extensions=0" $required
} -result {sampledin 1e-10 sampledout 1.25e-10 tstop 1e-9 extensions 0}

test playback-line-values-missing {a line without sampledout fails} -body {
    nisense::playback::line_values "nisense point 2 3 0.05 0.001 sampledin=1e-10 tstop=1e-9 extensions=0" $required
} -returnCodes error -match glob -result {no sampledout in: *}

test playback-line-values-unknown {a field that is not required fails} -body {
    nisense::playback::line_values "nisense point 2 3 0.05 0.001 sampledin=1e-10 sampledout=1.25e-10 fullin=1e-10 tstop=1e-9 extensions=0" $required
} -returnCodes error -match glob -result {unknown or repeated field fullin in: *}

test playback-line-values-repeated {a field given twice fails} -body {
    nisense::playback::line_values "nisense point 2 3 0.05 0.001 sampledin=1e-10 sampledout=1.25e-10 tstop=1e-9 tstop=2e-9 extensions=0" $required
} -returnCodes error -match glob -result {unknown or repeated field tstop in: *}

test playback-line-values-word {a word for a number fails} -body {
    nisense::playback::line_values "nisense point 2 3 0.05 0.001 sampledin=1e-10 sampledout=nan tstop=1e-9 extensions=0" $required
} -returnCodes error -match glob -result {sampledout is not a number in: *}

# receiver_figures
test playback-receiver-rising {delay is out - in and transition the 20%-80% time over the derate of 0.5} -body {
    set figures [rising_figures]
    numbers_apart [fields $figures {input delay transition}] \
        [list 1.0e-10 [expr {1.3e-10 - 1.0e-10}] [expr {(1.5e-10 - 1.2e-10) / 0.5}]]
} -result {}

test playback-receiver-falling {a falling output's 20%-80% time runs from its high to its low crossing} -body {
    set values [dict create sampledin 1.0e-10 sampledout 1.3e-10 sampledoutlast 1.3e-10 \
        sampledlo 1.5e-10 sampledlolast 1.5e-10 sampledhi 1.2e-10 sampledhilast 1.2e-10 sampledfinal 0.01]
    set figures [nisense::playback::receiver_figures $values sampled $fall_levels 0.5 0.01 1e-15]
    numbers_apart [fields $figures {delay transition}] \
        [list [expr {1.3e-10 - 1.0e-10}] [expr {(1.5e-10 - 1.2e-10) / 0.5}]]
} -result {}

test playback-receiver-rail-inside {an end 17.9 mV off the rail is inside 1% of 1.8 V} -body {
    numbers_apart [fields [rising_figures sampledfinal 1.7821] delay] [list [expr {1.3e-10 - 1.0e-10}]]
} -result {}

test playback-receiver-rail-past {an end 18.1 mV off the rail is past 1% of 1.8 V} -body {
    rising_figures sampledfinal 1.7819
} -returnCodes error -result {the sampled receiver ends 0.0181 V from its rail}

test playback-receiver-no-crossing {a crossing of -1 was not measured} -body {
    rising_figures sampledhi -1 sampledhilast -1
} -returnCodes error -result {the sampled receiver has no crossing hi}

test playback-receiver-same-inside {a last out crossing 0.5 fs after the first is the same crossing} -body {
    numbers_apart [fields [rising_figures sampledoutlast [expr {1.3e-10 + 0.5e-15}]] delay] \
        [list [expr {1.3e-10 - 1.0e-10}]]
} -result {}

test playback-receiver-twice {a last out crossing 2 fs after the first is a second crossing} -body {
    rising_figures sampledoutlast [expr {1.3e-10 + 2e-15}]
} -returnCodes error -result {the sampled receiver crosses its out threshold more than once}

test playback-receiver-order {a rising output that crosses 80% before 20% fails} -body {
    rising_figures sampledlo 1.5e-10 sampledlolast 1.5e-10 sampledhi 1.2e-10 sampledhilast 1.2e-10
} -returnCodes error -result {the sampled receiver crosses its slew thresholds in the wrong order}

# read_waveforms
test playback-read-inside {every voltage of the small library lies inside 0 to 1.8 V} -body {
    set points {}
    foreach waveform [nisense::playback::read_waveforms [file join $::cases ecsm small.lib] [list $a2111oi] $rails] {
        lappend points [dict get $waveform table]/[dict get $waveform k]
    }
    set points
} -result {rise_transition/0 rise_transition/1 rise_transition/2 rise_transition/3 fall_transition/0 fall_transition/1 fall_transition/2 fall_transition/3}

test playback-read-above-rail {a voltage of 1.9 V names its cell, arc, table and point} -body {
    nisense::playback::read_waveforms [file join $::cases playback rail_high.lib] [list $a2111oi] $rails
} -returnCodes error -match glob \
    -result "cell $a2111oi arc $combinational_arc rise_transition point 2 (slew 1.5, load 0.0005): the voltage 1.9 leaves the rails *"

test playback-read-times-reversed {the reader's refusal of reversed times comes through} -body {
    nisense::playback::read_waveforms [file join $::cases ecsm bad_times_reversed.lib] [list $a2111oi] $rails
} -returnCodes error -match glob \
    -result "*bad_times_reversed.lib:64: cell $a2111oi arc $combinational_arc fall_transition point 3 (slew 1.5, load 0.0311379): times do not increase*"

test playback-read-no-waveform {the reader's refusal of a missing point comes through} -body {
    nisense::playback::read_waveforms [file join $::cases ecsm bad_no_waveform.lib] [list $a2111oi] $rails
} -returnCodes error -match glob \
    -result "*cell $a2111oi arc $combinational_arc rise_transition point 2 (slew 1.5, load 0.0005): no ecsm_waveform"

test playback-read-point-missing {a waveform one point short is refused with its point named} -body {
    nisense::playback::read_waveforms [file join $::cases ecsm bad_short_values.lib] [list $a2111oi] $rails
} -returnCodes error -match glob \
    -result "*cell $a2111oi arc $combinational_arc fall_transition point 1 (slew 0.01, load 0.0311379): values hold 4 times but index_1 holds 5 voltages"

# rows, passed, plan and table_points
set nand2 sky130_fd_sc_hd__nand2_1
set play_settings [nisense::playback::settings]
set play_method [nisense::config::method]
set play_header [dict create voltage_map {VPWR 1.8 VGND 0} \
    input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
    output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 \
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 \
    slew_derate_from_library 1 time_scale 1e-9 load_scale 1e-12]
set inv_receiver [dict create cell sky130_fd_sc_hd__inv_1 input A output Y \
    roles {A input VGND ground VNB pwell VPB nwell VPWR power Y output}]
set nand2_arc [dict create input A output Y side {B 1} when {} \
    timing_type combinational timing_sense negative_unate]

# The fall_transition table of nand2_1's A-Y as run hands it to rows. The
# load of point 0 0 lies below inv_1's input capacitance, so the chain deck
# leaves it out.
proc rows_tables {{full_in 2e-10}} {
    set points [list \
        [dict create i 0 j 0 k 0 slew 0.01 load 0.0005 written_load 0.0005 \
            sampled_in 1e-10 full_in 1e-10 reachable 0] \
        [dict create i 0 j 1 k 1 slew 0.01 load 0.005 written_load 0.005 \
            sampled_in 2e-10 full_in $full_in reachable 1]]
    return [list [dict create cell $::nand2 label A-Y arc $::nand2_arc table fall_transition \
        levels {out_edge fall} points $points]]
}

# The fields of one receiver in a point line as ngspice echoes them. Its
# input falls through 0.9 V at IN, its output rises through 0.9 V DELAY
# later and from 20% to 80% in 25 ps.
proc receiver_words {name in {delay 25e-12}} {
    set out [expr {$in + $delay}]
    set lo [expr {$out - 10e-12}]
    set hi [expr {$out + 15e-12}]
    set words {}
    foreach {suffix time} [list in $in out $out outlast $out lo $lo lolast $lo hi $hi hilast $hi] {
        lappend words $name$suffix=[format %.6G $time]
    }
    lappend words ${name}final=1.79999
    return [join $words]
}

proc sampled_line {i j slew load sampled_in full_in {delay 25e-12}} {
    return "nisense point $i $j $slew $load [receiver_words sampled $sampled_in $delay] [receiver_words full $full_in] tstop=6.1E-10 extensions=0"
}

proc chain_line {i j slew load chain_in sampled_in} {
    return "nisense point $i $j $slew $load [receiver_words chain $chain_in] [receiver_words sampled $sampled_in] tstop=6.1E-10 extensions=0"
}

proc playback_log {way lines} {
    return [join [list "" "Circuit: * nisense playback, $way: $::nand2 into sky130_fd_sc_hd__inv_1" "" \
        "nisense sweep 0" {*}$lines "nisense end" ""] \n]
}

# the count of rows and the problems of rows on a log of LINES
proc play_rows {way lines {tables ""}} {
    if {$tables eq ""} {
        set tables [rows_tables]
    }
    set found [nisense::playback::rows [playback_log $way $lines] $tables $way \
        $::inv_receiver $::play_header $::play_method $::play_settings]
    return [list [llength [dict get $found rows]] [dict get $found problems]]
}

test playback-rows-sampled-source-inside {a sampled source that crosses 0.049 ps after the waveform passes} -body {
    play_rows sampled [list [sampled_line 0 0 0.01 0.0005 1e-10 1e-10] [sampled_line 0 1 0.01 0.005 2.00049e-10 2e-10]]
} -result {4 {}}

test playback-rows-sampled-source-past {a sampled source that crosses 0.051 ps after the waveform fails, naming the point} -body {
    play_rows sampled [list [sampled_line 0 0 0.01 0.0005 1e-10 1e-10] [sampled_line 0 1 0.01 0.005 2.00051e-10 2e-10]]
} -match glob -result [list 2 [list "$nand2 A-Y fall_transition point 1 (0,1): *sampled source*"]]

test playback-rows-full-source-inside {full-resolution sources that cross 0.049 ps before the waveform pass} -body {
    play_rows sampled [list [sampled_line 0 0 0.01 0.0005 1e-10 1e-10] [sampled_line 0 1 0.01 0.005 2e-10 1.99951e-10]]
} -result {4 {}}

test playback-rows-full-source-past {full-resolution sources that cross 0.051 ps before the waveform fail, naming the point} -body {
    play_rows sampled [list [sampled_line 0 0 0.01 0.0005 1e-10 1e-10] [sampled_line 0 1 0.01 0.005 2e-10 1.99949e-10]]
} -match glob -result [list 2 [list "$nand2 A-Y fall_transition point 1 (0,1): *full-resolution sources*"]]

test playback-rows-full-source-never {a full-resolution waveform that never crosses the threshold fails its point} -body {
    play_rows sampled [list [sampled_line 0 0 0.01 0.0005 1e-10 1e-10] [sampled_line 0 1 0.01 0.005 2e-10 2e-10]] \
        [rows_tables ""]
} -match glob -result [list 2 [list "$nand2 A-Y fall_transition point 1 (0,1): *full-resolution sources*"]]

test playback-rows-chain-source-inside {in the chain way a sampled source that crosses 0.049 ps after the waveform passes} -body {
    play_rows chain [list [chain_line 0 1 0.01 0.005 2.0002e-10 2.00049e-10]]
} -result {2 {}}

test playback-rows-chain-source-past {in the chain way a sampled source that crosses 0.051 ps after the waveform fails, naming the point} -body {
    play_rows chain [list [chain_line 0 1 0.01 0.005 2.0002e-10 2.00051e-10]]
} -match glob -result [list 0 [list "$nand2 A-Y fall_transition point 1 (0,1): *sampled source*"]]

test playback-rows-figures {the sampled receiver 1 ps late on a 25 ps delay uses half the 2 ps allowance} -body {
    set found [nisense::playback::rows [playback_log sampled [list \
        [sampled_line 0 0 0.01 0.0005 1e-10 1e-10] [sampled_line 0 1 0.01 0.005 2e-10 2e-10 26e-12]]] \
        [rows_tables] sampled $inv_receiver $play_header $play_method $play_settings]
    set rows [dict get $found rows]
    list [lmap row $rows {list {*}[fields $row {cell arc table i j k slew load way what}] [format %.4f [dict get $row share]]}] \
        [numbers_apart [fields [lindex $rows 2] {reference playback error allowed}] {25e-12 26e-12 1e-12 2e-12}] \
        [dict get $found problems]
} -result [list [list \
    [list $nand2 A-Y fall_transition 0 0 0 0.01 0.0005 sampled delay 0.0000] \
    [list $nand2 A-Y fall_transition 0 0 0 0.01 0.0005 sampled transition 0.0000] \
    [list $nand2 A-Y fall_transition 0 1 1 0.01 0.005 sampled delay 0.5000] \
    [list $nand2 A-Y fall_transition 0 1 1 0.01 0.005 sampled transition 0.0000]] {} {}]

test playback-rows-sampled-line-missing {a sampled deck's log without the line of point 0 0 fails, naming it} -body {
    play_rows sampled [list [sampled_line 0 1 0.01 0.005 2e-10 2e-10]]
} -result [list 2 [list "$nand2 A-Y fall_transition: no line for point 0 0"]]

test playback-rows-chain-unreachable {the chain deck prints no line for point 0 0, whose load lies below inv_1's input capacitance} -body {
    play_rows chain [list [chain_line 0 1 0.01 0.005 2.0002e-10 2e-10]]
} -result {2 {}}

test playback-rows-chain-line-missing {a chain deck's log without the line of point 0 1 fails, naming it and not point 0 0} -body {
    play_rows chain {}
} -result [list 0 [list "$nand2 A-Y fall_transition: no line for point 0 1"]]

test playback-rows-unplanned {a line of a point that is not in the plan fails} -body {
    play_rows sampled [list [sampled_line 0 0 0.01 0.0005 1e-10 1e-10] [sampled_line 0 1 0.01 0.005 2e-10 2e-10] \
        [sampled_line 1 0 0.5 0.0005 3e-10 3e-10]]
} -returnCodes error -result "$nand2 A-Y: the deck printed point 1 0, which is not in the plan"

test playback-rows-no-sweep {a log without its sweep line fails} -body {
    nisense::playback::rows [string map {"nisense sweep 0\n" ""} [playback_log sampled [list \
        [sampled_line 0 0 0.01 0.0005 1e-10 1e-10] [sampled_line 0 1 0.01 0.005 2e-10 2e-10]]]] \
        [rows_tables] sampled $inv_receiver $play_header $play_method $play_settings
} -returnCodes error -match glob -result {line *: a point line before the first sweep line}

test playback-rows-garbled {a field that is not a number fails} -body {
    play_rows sampled [list [sampled_line 0 0 0.01 0.0005 1e-10 1e-10] \
        [string map {sampledout=2.25E-10 sampledout=nan} [sampled_line 0 1 0.01 0.005 2e-10 2e-10]]]
} -returnCodes error -match glob -result {sampledout is not a number in: nisense point 0 1 *}

# the verdict on rows of SHARES, with no problem and nothing refused
proc verdict {shares} {
    set rows [lmap share $shares {dict create share $share what delay}]
    return [nisense::playback::passed [dict create refused "" problems {} rows $rows]]
}

test playback-passed-empty {no rows do not pass} -body {
    verdict {}
} -result 0

test playback-passed-inside-last {a worst share of 0.999 after 0.5 passes} -body {
    verdict {0.5 0.999}
} -result 1

test playback-passed-inside-first {a worst share of 0.999 before 0.5 passes} -body {
    verdict {0.999 0.5}
} -result 1

test playback-passed-past-last {a worst share of 1.001 after 0.5 fails} -body {
    verdict {0.5 1.001}
} -result 0

test playback-passed-past-first {a worst share of 1.001 before 0.5 fails} -body {
    verdict {1.001 0.5}
} -result 0

test playback-passed-problem {rows inside the bound with one problem fail} -body {
    nisense::playback::passed [dict create refused "" problems {{a deck failed}} rows {{share 0.5}}]
} -result 0

test playback-passed-no-share {a row without a share fails} -body {
    nisense::playback::passed [dict create refused "" problems {} rows {{share 0.5} {what delay}}]
} -returnCodes error -match glob -result {*share*}

# the ECSM waveforms of nand2_1's A-Y on a 2 by 2 grid as ecsm::read gives
# them, times in ns
proc nand2_waveforms {tables} {
    set waveforms {}
    foreach table $tables {
        if {$table eq "rise_transition"} {
            set times $::rising_times
            set volts $::rising_volts
        } else {
            set times $::falling_times
            set volts $::falling_volts
        }
        foreach k {0 1 2 3} {
            set i [expr {$k / 2}]
            set j [expr {$k % 2}]
            lappend waveforms [dict create cell $::nand2 pin Y related_pin A when {} \
                timing_type combinational arc A-Y table $table k $k i $i j $j \
                slew [lindex {0.01 0.5} $i] load [lindex {0.0005 0.005} $j] voltages $volts \
                times [lmap time $times {expr {$time * 1e9}}]]
        }
    }
    return $waveforms
}

set nand2_grid {index_1 {0.01 0.5} index_2 {0.0005 0.005}}
set nand2_data [dict create cell $nand2 arcs [list $nand2_arc] three_state {} grids [list Y $nand2_grid] \
    roles {A input B input VGND ground VNB pwell VPB nwell VPWR power Y output}]
set nand2_decks [dict create header $play_header method $play_method prepared [dict create $nand2 $nand2_data]]
set arc_log [nisense::util::slurp [file join $::cases playback nand2_arc_sweep.log]]
# the waveform bundle is named and never read here
set nand2_result [dict create ok 1 log $arc_log waves nand2_A-Y-1.waves]

proc plan_of {results waveforms {listed {}}} {
    return [nisense::playback::plan $::nand2_decks $results $waveforms [list $::nand2] tt $listed]
}

# each table of a plan with its sweep, edges, bundle and points (i j k load)
proc plan_tables {plan} {
    lmap table [dict get $plan tables] {
        list [dict get $table table] [dict get $table sweep] [dict get $table edge] \
            [dict get $table levels out_edge] [dict get $table waves] \
            [lmap point [dict get $table points] {fields $point {i j k load}}]
    }
}

test playback-plan-points {both tables of A-Y are planned with every point, the light load too} -body {
    set plan [plan_of [dict create $nand2/A-Y-1 $nand2_result] [nand2_waveforms {rise_transition fall_transition}]]
    list [plan_tables $plan] [dict get $plan absent] [dict get $plan problems]
} -result [list [list \
    {fall_transition 0 rise fall nand2_A-Y-1.waves {{0 0 0 0.0005} {0 1 1 0.005} {1 0 2 0.0005} {1 1 3 0.005}}} \
    {rise_transition 1 fall rise nand2_A-Y-1.waves {{0 0 0 0.0005} {0 1 1 0.005} {1 0 2 0.0005} {1 1 3 0.005}}}] {} {}]

test playback-plan-sweeps {each table takes its figures from its own sweep of the arc deck} -body {
    set plan [plan_of [dict create $nand2/A-Y-1 $nand2_result] [nand2_waveforms {rise_transition fall_transition}]]
    lmap table [dict get $plan tables] {
        lmap point [dict get $table points] {format %.4g [expr {[dict get $point edge2080] * 1e12}]}
    }
} -result {{12 37 36 56} {14 46 42 77}}

test playback-plan-listed-absent {an arc that signoff/pending leaves out and the library lacks is absent} -body {
    set plan [plan_of [dict create $nand2/A-Y-1 $nand2_result] {} [dict create $nand2/A-Y/tt "transition off by 6%"]]
    list [dict get $plan tables] [dict get $plan absent] [dict get $plan problems]
} -result [list {} [list $nand2/A-Y/tt] {}]

test playback-plan-listed-held {an arc that signoff/pending leaves out yet the library holds fails in both tables} -body {
    set plan [plan_of [dict create $nand2/A-Y-1 $nand2_result] [nand2_waveforms {rise_transition fall_transition}] \
        [dict create $nand2/A-Y/tt "transition off by 6%"]]
    list [dict get $plan tables] [llength [dict get $plan problems]] [dict get $plan absent]
} -result {{} 2 {}}

test playback-plan-no-waveform {a table without waveforms in the library fails and the other is planned} -body {
    set plan [plan_of [dict create $nand2/A-Y-1 $nand2_result] [nand2_waveforms fall_transition]]
    list [lmap table [dict get $plan tables] {dict get $table table}] [llength [dict get $plan problems]] \
        [string match "$nand2 A-Y rise_transition: *" [lindex [dict get $plan problems] 0]]
} -result {fall_transition 1 1}

test playback-plan-deck-failed {an arc whose deck failed fails in both tables} -body {
    set plan [plan_of [dict create $nand2/A-Y-1 [dict create ok 0 reason "ngspice exited 1" log "" waves ""]] \
        [nand2_waveforms {rise_transition fall_transition}]]
    list [dict get $plan tables] [llength [dict get $plan problems]]
} -result {{} 2}

test playback-plan-sweep-missing {an arc deck log that lacks its second sweep fails in both tables} -body {
    set cut [string range $arc_log 0 [string first "nisense sweep 1" $arc_log]-1]
    set plan [plan_of [dict create $nand2/A-Y-1 [dict replace $nand2_result log $cut]] \
        [nand2_waveforms {rise_transition fall_transition}]]
    list [dict get $plan tables] [llength [dict get $plan problems]]
} -result {{} 2}

test playback-plan-no-result {an arc without a characterisation result fails} -body {
    plan_of {} [nand2_waveforms {rise_transition fall_transition}]
} -returnCodes error -match glob -result "*$nand2/A-Y-1*"

# table_points on the first sweep of the arc deck (input rise, output fall)
set rise_part [dict get [nisense::measure::sweeps $arc_log {rise fall}] rise]
set fall_levels_nand2 [nisense::deck::levels $play_header [dict get $nand2_data roles] $nand2_arc rise]

# table_points on WAVEFORMS, with the log, header or result that ARGS
# replaces
proc points_of {waveforms args} {
    set inputs [dict merge [dict create log $::rise_part header $::play_header result $::nand2_result] $args]
    return [nisense::playback::table_points $::nand2_data $::nand2_arc rise 0 $::fall_levels_nand2 \
        $waveforms [dict get $inputs log] $::nand2_grid [dict get $inputs header] $::play_method [dict get $inputs result]]
}

test playback-table-points-values {each point keeps its place, the run's input crossing, stop time and 20%-80% time, and its waveform in seconds} -body {
    set points [points_of [nand2_waveforms fall_transition] header [dict replace $play_header slew_derate_from_library 0.5]]
    set last [lindex $points end]
    list [lmap point $points {fields $point {i j k slew load written_load}}] \
        [numbers_apart [fields $last {tin tstop edge2080 transition}] {4.66667e-10 2.06667e-9 56e-12 0.112}] \
        [numbers_apart [dict get $last times] $falling_times] [dict get $last voltages]
} -result [list {{0 0 0 0.01 0.0005 0.0005} {0 1 1 0.01 0.005 0.005} {1 0 2 0.5 0.0005 0.0005} {1 1 3 0.5 0.005 0.005}} \
    {} {} $falling_volts]

test playback-table-points-count {three waveforms for a grid of four points fail} -body {
    points_of [lrange [nand2_waveforms fall_transition] 0 2]
} -returnCodes error -result {3 waveforms for a grid of 4 points}

test playback-table-points-slew-inside {a waveform slew 0.8 ppm off its grid slew is the grid's} -body {
    set waveforms [nand2_waveforms fall_transition]
    lset waveforms 2 [dict replace [lindex $waveforms 2] slew 0.5000004]
    lmap point [points_of $waveforms] {dict get $point slew}
} -result {0.01 0.01 0.5 0.5}

test playback-table-points-slew-past {a waveform slew 1.2 ppm off its grid slew fails, naming the point} -body {
    set waveforms [nand2_waveforms fall_transition]
    lset waveforms 2 [dict replace [lindex $waveforms 2] slew 0.5000006]
    points_of $waveforms
} -returnCodes error -result {point 2 lies at slew 0.5000006 in the library and 0.5 in the grid}

test playback-table-points-failed-point {a point whose input crossing the run failed to measure fails} -body {
    points_of [nand2_waveforms fall_transition] log [string map {"nisense point 1 0 5E-10 5E-16 in=4.66667E-10" "nisense point 1 0 5E-10 5E-16 in=fail"} $rise_part]
} -returnCodes error -result {point 1 0 of the run has no in}

test playback-table-points-line-missing {a sweep without the line of point 1 1 fails} -body {
    regsub -line {^nisense point 1 1 .*\n} $rise_part {} cut
    points_of [nand2_waveforms fall_transition] log $cut
} -returnCodes error -result {no line for point 1 1}

test playback-table-points-garbled {a field that is neither a number nor fail fails} -body {
    points_of [nand2_waveforms fall_transition] log [string map {tstop=6.66667E-10 tstop=6.66667E-1O} $rise_part]
} -returnCodes error -match glob -result {*tstop is not a number: 6.66667E-1O}

test playback-table-points-no-waves {a run that kept no waveforms fails} -body {
    points_of [nand2_waveforms fall_transition] result [dict remove $nand2_result waves]
} -returnCodes error -result {its characterisation run kept no waveforms}

# rows_text
test playback-rows-text {one row in ps, fF and percent of its reference} -body {
    set row [dict create cell sky130_fd_sc_hd__inv_1 arc A-Y timing_type combinational \
        timing_sense negative_unate table rise_transition i 1 j 2 k 5 slew 0.05 load 0.0012 \
        way sampled what delay reference 2.5e-11 playback 2.4e-11 error -1e-12 allowed 2e-12 share 0.5]
    nisense::playback::rows_text [dict create rows [list $row]]
} -result [join [list \
    [join {cell arc timing_type timing_sense table i j slew_ps load_ff way what reference_ps playback_ps error_pct share} \t] \
    [join {sky130_fd_sc_hd__inv_1 A-Y combinational negative_unate rise_transition 1 2 50.0000 1.20000 sampled delay 25.0000 24.0000 -4.0000 0.5000} \t] \
    ""] \n]

cleanupTests
