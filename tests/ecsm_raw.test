# Written ECSM waveforms against the raw output vector of the same run.
source [file join [file dirname [info script]] setup.tcl]

set cell sky130_fd_sc_hd__inv_1
set grid {index_1 {0.0230506 0.122474} index_2 {0.00133517 0.00952062}}

# inv_1 characterised on a 2 x 2 grid in a scope of its own, written and
# read back, with the run's point lines and kept waveforms
proc raw_run {} {
    set folder [scratch ecsm-raw]
    set nisense::pool::cache_folder [file join $folder cache]
    set decks [nisense::characterise::decks [list $::cell] tt test-ecsm [dict create $::cell [dict create Y $::grid]]]
    set results [nisense::pool::run [dict get $decks jobs] 2]
    set data [dict get $decks prepared $::cell]
    set header [dict get $decks header]
    set where [dict get $decks where]
    file delete -force [dict get $where lib]
    set written [nisense::characterise::write_cell $data $results $header [dict get $decks method] tt $where {}]
    if {[dict get $written cell_failed] ne "" || [dict size [dict get $written failed]]} {
        error "inv_1 was not written: $written"
    }
    set library [file join [dict get $where lib] test.lib]
    nisense::liberty::merge $header [dict get $where lib] $library "written by tests/ecsm_raw.test"
    set arc [lindex [dict get $data arcs] 0]
    set result [dict get $results $::cell/[nisense::deck::tag $arc]]
    return [dict create waveforms [nisense::ecsm::read $library] \
        parts [nisense::measure::sweeps [dict get $result log] {rise fall}] \
        waves [nisense::pool::read_waves [dict get $result waves]]]
}
set run [raw_run]

# The largest gap (s) between the written crossing times of TABLE at grid
# point 1 1, taken SCALE times and placed after the input crossing of
# SWEEP's run, and the crossings that the raw vector of SWEEP shows.
proc largest_gap {table sweep scale} {
    set waveform {}
    foreach candidate [dict get $::run waveforms] {
        if {[dict get $candidate table] eq $table && [dict get $candidate k] == 3} {
            set waveform $candidate
        }
    }
    if {$waveform eq ""} {
        error "no $table waveform at point 3"
    }
    set edge [lindex {rise fall} $sweep]
    set points [nisense::measure::points [dict get $::run parts $edge] 2 2]
    set tin [dict get $points {1 1} in]
    lassign [dict get $::run waves [list $sweep 1 1]] times values
    set gap 0
    foreach voltage [dict get $waveform voltages] time [dict get $waveform times] {
        set raw [edge_crossing $times $values $voltage 0.9]
        if {$raw eq ""} {
            return "the raw vector never crosses $voltage V"
        }
        set gap [expr {max($gap, abs($tin + $scale * $time * 1e-9 - $raw))}]
    }
    return $gap
}

# The crossing of LEVEL on the edge through MIDDLE, read off the samples:
# the last crossing up to the middle's first one for a level on the start
# rail's side, else the first crossing from it
proc edge_crossing {times values level middle} {
    set found {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && ($previous_value - $level) * ($value - $level) <= 0 && $previous_value != $value} {
            lappend found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    set middle_time [nisense::playback::crossing $times $values $middle]
    set start_side [expr {([lindex $values 0] - $middle) * ($level - $middle) > 0}]
    set pick ""
    foreach crossing $found {
        if {$start_side && $crossing <= $middle_time} {
            set pick $crossing
        } elseif {!$start_side && $crossing >= $middle_time && $pick eq ""} {
            set pick $crossing
        }
    }
    return $pick
}

# Each gap is printed in ps, so that the run shows its figure.
proc printed_gap {what table sweep scale} {
    set gap [largest_gap $table $sweep $scale]
    if {![string is double -strict $gap]} {
        error $gap
    }
    puts [format "ecsm-raw: %s, largest gap %.5f ps" $what [expr {$gap * 1e12}]]
    return $gap
}

# the falling input's sweep (1) gives the rising output of inv_1
test ecsm-raw-1 {the rising waveform at one point lies within 0.01 ps of the raw vector's crossings} {
    expr {[printed_gap "rising waveform at point 1,1 against its own run" rise_transition 1 1] < 1e-14}
} 1

test ecsm-raw-2 {the falling waveform at one point lies within 0.01 ps of the raw vector's crossings} {
    expr {[printed_gap "falling waveform at point 1,1 against its own run" fall_transition 0 1] < 1e-14}
} 1

test ecsm-raw-3 {the falling waveform set against the rising run misses by more than a picosecond} {
    expr {[printed_gap "falling waveform against the rising run" fall_transition 1 1] > 1e-12}
} 1

test ecsm-raw-4 {the rising waveform's times doubled miss by more than a picosecond} {
    expr {[printed_gap "rising waveform with its times doubled" rise_transition 1 2] > 1e-12}
} 1

test ecsm-raw-5 {every point of both tables carries one waveform of 13 crossings} {
    set counts {}
    foreach waveform [dict get $run waveforms] {
        dict incr counts [dict get $waveform table]
        if {[llength [dict get $waveform times]] != 13} {
            error "point [dict get $waveform k] has [llength [dict get $waveform times]] crossings"
        }
    }
    lsort -stride 2 $counts
} {fall_transition 4 rise_transition 4}

cleanupTests
