source [file join [file dirname [info script]] setup.tcl]

set method [nisense::config::method]
set sweep [nisense::util::slurp [file join $::cases measure_a2111oi_sweep.txt]]

# a 1.8 V swing, one set of levels for each output edge
set falling [dict create low 0.0 high 1.8 swing 1.8 out_edge fall]
set rising [dict create low 0.0 high 1.8 swing 1.8 out_edge rise]

# A derate of 0.5 doubles every transition, so a lost or doubled derate shows.
set half [dict create slew_derate_from_library 0.5]
set whole [dict create slew_derate_from_library 1.0]

proc close_to {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * abs($expected)}]
}

# rows of numbers against expected rows, as a list of the places that differ
proc table_differences {name actual expected} {
    set differences {}
    if {[llength $actual] != [llength $expected]} {
        return [list "$name has [llength $actual] rows"]
    }
    foreach got_row $actual want_row $expected {
        if {[llength $got_row] != [llength $want_row]} {
            lappend differences "$name row of [llength $got_row]"
            continue
        }
        foreach got $got_row want $want_row {
            if {![close_to $got $want]} {
                lappend differences "$name $got, not $want"
            }
        }
    }
    return $differences
}

# the tables of a one-point log
proc one_point {line levels {header {}}} {
    if {$header eq ""} {
        set header $::half
    }
    return [nisense::measure::arc "$line\nnisense end\n" 1 1 $levels $header $::method]
}

# the error of a log, or the word passed
proc points_error {log rows columns} {
    if {[catch {nisense::measure::points $log $rows $columns} message]} {
        return $message
    }
    return passed
}

# the delay, transition and charge of a measured one-point table
proc first_point {tables} {
    set values {}
    foreach key {delay transition charge} {
        lappend values [lindex [dict get $tables $key] 0 0]
    }
    return $values
}

# values within 1e-9 of their expected values, else the values themselves
proc match {values expected} {
    foreach got $values want $expected {
        if {![close_to $got $want]} {
            return $values
        }
    }
    return match
}

# delay and transition against the crossing times

test measure-sweep-1 {a real 2x2 log with a derate of 0.5} {
    set tables [nisense::measure::arc $sweep 2 2 $falling $half $method]
    concat \
        [table_differences delay [dict get $tables delay] \
            {{1.33371e-11 2.49213e-11} {3.22808e-11 5.83987e-11}}] \
        [table_differences transition [dict get $tables transition] \
            {{1.539108e-11 4.4492e-11} {4.88318e-11 8.09806e-11}}] \
        [table_differences charge [dict get $tables charge] \
            {{3.70155e-15 3.70141e-15} {3.70158e-15 3.70157e-15}}]
} {}

test measure-sweep-2 {the same log with a derate of 1 halves every transition} {
    set tables [nisense::measure::arc $sweep 2 2 $falling $whole $method]
    table_differences transition [dict get $tables transition] \
        {{7.69554e-12 2.2246e-11} {2.44159e-11 4.04903e-11}}
} {}

test measure-point-1 {a falling output: delay, 20-80 time over the derate, charge} {
    match [first_point [one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling]] \
        {1.3337e-11 1.544002e-11 3.70268e-15}
} match

test measure-point-2 {a rising output: delay, 20-80 time over the derate, charge} {
    match [first_point [one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=2.1E-11 outlast=2.1E-11 lo=1.2E-11 lolast=1.2E-11 hi=3.3E-11 hilast=3.3E-11 qin=3.1E-15 final=1.79999 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $rising]] \
        {2.1e-11 4.2e-11 3.1e-15}
} match

test measure-point-3 {a falling output read as rising fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=1.8 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $rising
} -returnCodes error -match glob -result {*slew thresholds in the wrong order*}

test measure-point-4 {a rising output read as falling fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=2.1E-11 outlast=2.1E-11 lo=1.2E-11 lolast=1.2E-11 hi=3.3E-11 hilast=3.3E-11 qin=3.1E-15 final=0 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling
} -returnCodes error -match glob -result {*slew thresholds in the wrong order*}

test measure-order-1 {lines out of order land in their own row and column} {
    set log "nisense point 1 1 2E-10 4E-15 in=1E-10 out=4E-11 outlast=4E-11 lo=5E-11 lolast=5E-11 hi=3E-11 hilast=3E-11 qin=-4E-15 final=0 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0
nisense point 0 1 1E-11 4E-15 in=1E-10 out=2E-11 outlast=2E-11 lo=3E-11 lolast=3E-11 hi=1E-11 hilast=1E-11 qin=-2E-15 final=0 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0
nisense point 1 0 2E-10 5E-16 in=1E-10 out=3E-11 outlast=3E-11 lo=4.5E-11 lolast=4.5E-11 hi=1.5E-11 hilast=1.5E-11 qin=-3E-15 final=0 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0
nisense point 0 0 1E-11 5E-16 in=1E-10 out=1E-11 outlast=1E-11 lo=1.2E-11 lolast=1.2E-11 hi=0.8E-11 hilast=0.8E-11 qin=-1E-15 final=0 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0
nisense end"
    set tables [nisense::measure::arc $log 2 2 $falling $whole $method]
    concat \
        [table_differences delay [dict get $tables delay] {{1e-11 2e-11} {3e-11 4e-11}}] \
        [table_differences transition [dict get $tables transition] {{4e-12 2e-11} {3e-11 2e-11}}] \
        [table_differences charge [dict get $tables charge] {{1e-15 2e-15} {3e-15 4e-15}}]
} {}

test measure-order-2 {a bad point is named by its row and column} -body {
    set log "nisense point 0 0 1E-11 5E-16 in=1E-10 out=1E-11 outlast=1E-11 lo=1.2E-11 lolast=1.2E-11 hi=0.8E-11 hilast=0.8E-11 qin=-1E-15 final=0 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0
nisense point 0 1 1E-11 4E-15 in=1E-10 out=2E-11 outlast=2E-11 lo=3E-11 lolast=3E-11 hi=1E-11 hilast=1E-11 qin=-2E-15 final=0 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0
nisense point 1 0 2E-10 5E-16 in=1E-10 out=fail outlast=3E-11 lo=4.5E-11 lolast=4.5E-11 hi=1.5E-11 hilast=1.5E-11 qin=-3E-15 final=0 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0
nisense point 1 1 2E-10 4E-15 in=1E-10 out=4E-11 outlast=4E-11 lo=5E-11 lolast=5E-11 hi=3E-11 hilast=3E-11 qin=-4E-15 final=0 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0"
    nisense::measure::arc $log 2 2 $falling $whole $method
} -returnCodes error -match glob -result {point 1 0 (slew 2E-10 s, load 5E-16 F): failed measure of out}

# point lines that must not be read

test measure-lines-1 {a missing point line fails} {
    points_error {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} 1 2
} {no line for point 0 1}

test measure-lines-2 {the real log less one line fails} {
    set lines {}
    foreach line [split $sweep \n] {
        if {![string match "nisense point 1 0 *" $line]} {
            lappend lines $line
        }
    }
    points_error [join $lines \n] 2 2
} {no line for point 1 0}

test measure-lines-3 {a point line twice fails} -body {
    points_error {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0
nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0
nisense point 0 1 1E-11 4E-15 in=5.83333E-11 out=2.49135E-11 outlast=2.49135E-11 lo=3.69521E-11 lolast=3.69521E-11 hi=1.46991E-11 hilast=1.46991E-11 qin=-3.70185E-15 final=4.66458E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} 1 2
} -match glob -result {line 2: point 0 0 appears twice}

test measure-lines-4 {garbled numbers fail} {
    list \
        [points_error {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-1l outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} 1 1] \
        [points_error {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76.253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} 1 1] \
        [points_error {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final= tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} 1 1] \
        [points_error {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=nan final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} 1 1] \
        [points_error {nisense point 0 0 1E-11s 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} 1 1]
} {{line 1: out is not a number: 1.3337E-1l} {line 1: lo is not a number: 1.76.253E-11} {line 1: final is not a number: } {line 1: qin is not a number: nan} {line 1: garbled slew or load: nisense point 0 0 1E-11s 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}}

test measure-lines-5 {an unknown field fails} {
    points_error {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0 mid=1.1E-11} 1 1
} {line 1: unknown field mid}

test measure-lines-6 {a word without a value fails} {
    points_error {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final 2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} 1 1
} {line 1: garbled field final}

test measure-lines-7 {a missing field fails} {
    points_error {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} 1 1
} {line 1: point 0 0 has no qin}

test measure-lines-8 {a field given twice in one line fails} {
    points_error {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0 out=2.5E-11} 1 1
} {line 1: field out appears twice}

test measure-lines-9 {a line cut after its indices fails} {
    points_error "nisense point 0 0" 1 1
} {line 1: garbled slew or load: nisense point 0 0}

test measure-grid-1 {indices just outside a 2x2 grid fail} {
    set outcomes {}
    foreach indices {{2 0} {0 2} {-1 0} {0 -1}} {
        lappend outcomes [string match "*out of the grid*" [points_error "nisense point $indices 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0" 2 2]]
    }
    set outcomes
} {1 1 1 1}

test measure-grid-2 {the corner point of a 2x2 grid is inside it} {
    dict size [nisense::measure::points $sweep 2 2]
} 4

test measure-grid-3 {indices that are not plain decimal fail, next to a good line} {
    set outcomes {}
    foreach index {00 0x0 +0 -0 0.0 {}} {
        lappend outcomes [points_error "nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0
nisense point $index 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0" 1 1]
    }
    set failed 0
    foreach outcome $outcomes {
        if {[string match "line 2: *" $outcome]} {
            incr failed
        }
    }
    set failed
} 6

# judgement of one point

test measure-fail-1 {a fail in any measure fails the point} {
    set outcomes {}
    foreach line {
        {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=fail outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}
        {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=fail lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}
        {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=fail lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}
        {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=fail hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}
        {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=fail hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}
        {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=fail qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}
        {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=fail final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}
        {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=fail tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}
        {nisense point 0 0 1E-11 5E-16 in=fail out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}
    } {
        catch {one_point $line $falling} message
        lappend outcomes [regsub {^point 0 0 \([^)]*\): } $message ""]
    }
    set outcomes
} {{failed measure of out} {failed measure of outlast} {failed measure of lo} {failed measure of lolast} {failed measure of hi} {failed measure of hilast} {failed measure of qin} {failed measure of final} {failed measure of in}}

test measure-fail-2 {an input that never crossed its threshold fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=-1 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling
} -returnCodes error -match glob -result {*the input never crossed its threshold}

# The crossing tolerance is 1e-6 ns, so last crossings 2e-15 s after the
# first fail and 5e-16 s after pass.

test measure-cross-1 {a second crossing of the output threshold fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=4.1E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling
} -returnCodes error -match glob -result {*crosses its out threshold more than once}

test measure-cross-2 {a last output crossing just past the tolerance fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3339E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling
} -returnCodes error -match glob -result {*crosses its out threshold more than once}

test measure-cross-3 {a last output crossing within the tolerance passes} {
    match [first_point [one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.33375E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling]] \
        {1.3337e-11 1.544002e-11 3.70268e-15}
} match

test measure-cross-4 {a second crossing of the lower slew threshold fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76273E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling
} -returnCodes error -match glob -result {*crosses its lo threshold more than once}

test measure-cross-5 {a last lower crossing within the tolerance passes} {
    match [first_point [one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76258E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling]] \
        {1.3337e-11 1.544002e-11 3.70268e-15}
} match

test measure-cross-6 {a second crossing of the upper slew threshold fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90729E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling
} -returnCodes error -match glob -result {*crosses its hi threshold more than once}

test measure-cross-7 {a last upper crossing within the tolerance passes} {
    match [first_point [one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90579E-12 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling]] \
        {1.3337e-11 1.544002e-11 3.70268e-15}
} match

# The rail tolerance is 1% of the 1.8 V swing, 18 mV.

test measure-rail-1 {a falling output 18.1 mV above ground fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=0.0181 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling
} -returnCodes error -match glob -result {*the output ends 0.0181 V from its rail}

test measure-rail-2 {a falling output 17.9 mV above ground passes} {
    match [first_point [one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=0.0179 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling]] \
        {1.3337e-11 1.544002e-11 3.70268e-15}
} match

test measure-rail-3 {a falling output 18.1 mV below ground fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=-0.0181 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling
} -returnCodes error -match glob -result {*the output ends 0.0181 V from its rail}

test measure-rail-4 {a rising output 18.1 mV below the supply fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=2.1E-11 outlast=2.1E-11 lo=1.2E-11 lolast=1.2E-11 hi=3.3E-11 hilast=3.3E-11 qin=3.1E-15 final=1.7819 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $rising
} -returnCodes error -match glob -result {*the output ends 0.0181 V from its rail}

test measure-rail-5 {a rising output 17.9 mV below the supply passes} {
    match [first_point [one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=2.1E-11 outlast=2.1E-11 lo=1.2E-11 lolast=1.2E-11 hi=3.3E-11 hilast=3.3E-11 qin=3.1E-15 final=1.7821 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $rising]] \
        {2.1e-11 4.2e-11 3.1e-15}
} match

test measure-rail-6 {a rising output 18.1 mV above the supply fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=2.1E-11 outlast=2.1E-11 lo=1.2E-11 lolast=1.2E-11 hi=3.3E-11 hilast=3.3E-11 qin=3.1E-15 final=1.8181 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $rising
} -returnCodes error -match glob -result {*the output ends 0.0181 V from its rail}

# slew crossings out of order

test measure-slew-1 {a falling output that crosses 20% before 80% fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=9.90529E-12 lolast=9.90529E-12 hi=1.76253E-11 hilast=1.76253E-11 qin=-3.70268E-15 final=2.43719E-09 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $falling
} -returnCodes error -match glob -result {*slew thresholds in the wrong order}

test measure-slew-2 {a rising output that crosses 80% before 20% fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=2.1E-11 outlast=2.1E-11 lo=3.3E-11 lolast=3.3E-11 hi=1.2E-11 hilast=1.2E-11 qin=3.1E-15 final=1.8 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $rising
} -returnCodes error -match glob -result {*slew thresholds in the wrong order}

test measure-slew-3 {slew crossings at one instant fail} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=2.1E-11 outlast=2.1E-11 lo=2.1E-11 lolast=2.1E-11 hi=2.1E-11 hilast=2.1E-11 qin=3.1E-15 final=1.8 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0} $rising
} -returnCodes error -match glob -result {*slew thresholds in the wrong order}

# the printed slew and load against the grid

set scaled [dict create slew_derate_from_library 1.0 time_scale 1e-9 load_scale 1e-12]

test measure-ran-1 {points that ran the grid's own slews and loads pass} {
    set grid {index_1 {0.01 0.122474} index_2 {0.0005 0.00394575}}
    llength [dict get [nisense::measure::arc $sweep 2 2 $falling $scaled $method $grid] delay]
} 2

test measure-ran-2 {a load just past six digits of its grid value fails} -body {
    set grid {index_1 {0.01 0.122474} index_2 {0.0005 0.003945790}}
    nisense::measure::arc $sweep 2 2 $falling $scaled $method $grid
} -returnCodes error -result {point 0 1 ran load 3.94575E-15, the grid gives 3.94579e-15}

test measure-ran-3 {slews and loads swapped between the axes fail} -body {
    set grid {index_1 {0.0005 0.00394575} index_2 {0.01 0.122474}}
    nisense::measure::arc $sweep 2 2 $falling $scaled $method $grid
} -returnCodes error -match glob -result {point * ran slew *, the grid gives *}

# convergence as the deck reports it

test measure-converged-1 {a point whose runs never agreed fails with its spread} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=0 tmax=1e-12 tstop=1e-9 transients=5 converged=0 spread=2.5E-13} $falling
} -returnCodes error -match glob -result {*did not converge: the last pair of ceilings differs by 0.25 ps after 5 transients*}

test measure-converged-2 {a line without the convergence fields fails} -body {
    one_point {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=1.3337E-11 outlast=1.3337E-11 lo=1.76253E-11 lolast=1.76253E-11 hi=9.90529E-12 hilast=9.90529E-12 qin=-3.70268E-15 final=1.8 tmax=1e-12} $falling
} -returnCodes error -match glob -result {*has no tstop*}

test measure-transients-1 {the transient count of every point comes back with its tables} {
    dict get [nisense::measure::arc $sweep 2 2 $falling $whole $method] transients
} {{2 2} {3 2}}

# ECSM crossings: a rising line with 13 crossings 2 ps apart in the order the
# output crosses them, w2 first for a rising output and w98 first for a
# falling one

set rising_base {nisense point 0 0 1E-11 5E-16 in=5.83333E-11 out=2.1E-11 outlast=2.1E-11 lo=1.2E-11 lolast=1.2E-11 hi=3.3E-11 hilast=3.3E-11 qin=3.1E-15 final=1.79999 tmax=1e-12 tstop=1e-9 transients=2 converged=1 spread=0}
set percents {2 5 10 20 30 40 50 60 70 80 90 95 98}

# the line with ECSM fields in crossing order ORDER (a list of percents),
# the k-th crossed at 10 + 2k ps, CHANGES overriding fields by name
proc ecsm_line {order {changes {}}} {
    set line $::rising_base
    set k 0
    foreach percent $order {
        set time [expr {(10 + 2 * $k) * 1e-12}]
        set name w$percent
        set value $time
        if {[dict exists $changes $name]} {
            set value [dict get $changes $name]
        }
        append line " $name=$value"
        incr k
    }
    return $line
}

test measure-ecsm-1 {a rising output's crossings come back in its own order, w2 first} {
    set tables [one_point [ecsm_line $percents] $rising]
    lmap time [lindex [dict get $tables ecsm] 0 0] {format %.0f [expr {$time * 1e12}]}
} {10 12 14 16 18 20 22 24 26 28 30 32 34}

test measure-ecsm-2 {a falling output's crossings come back with w98 first} {
    set line [string map {final=1.79999 final=0 lo=1.2E-11 lo=3.3E-11 lolast=1.2E-11 lolast=3.3E-11 hi=3.3E-11 hi=1.2E-11 hilast=3.3E-11 hilast=1.2E-11} \
        [ecsm_line [lreverse $percents]]]
    set tables [one_point $line $falling]
    set times [lindex [dict get $tables ecsm] 0 0]
    list [format %.0f [expr {[lindex $times 0] * 1e12}]] [format %.0f [expr {[lindex $times end] * 1e12}]]
} {10 34}

test measure-ecsm-3 {the rising order read as a falling output fails, its crossings running backwards} -body {
    set line [string map {final=1.79999 final=0 lo=1.2E-11 lo=3.3E-11 lolast=1.2E-11 lolast=3.3E-11 hi=3.3E-11 hi=1.2E-11 hilast=3.3E-11 hilast=1.2E-11} \
        [ecsm_line $percents]]
    one_point $line $falling
} -returnCodes error -match glob -result {*ECSM level w95 (1.71 V) no later than w98*}

test measure-ecsm-4 {a failed ECSM measure fails the point} -body {
    one_point [ecsm_line $percents {w60 fail}] $rising
} -returnCodes error -match glob -result {*failed measure of the ECSM crossing w60*}

test measure-ecsm-6 {two ECSM levels crossed out of order fail the point} -body {
    one_point [ecsm_line $percents {w30 15e-12}] $rising
} -returnCodes error -match glob -result {*ECSM level w30 (0.54 V) no later than w20*}

test measure-ecsm-7 {a line with some ECSM fields and not others fails} -body {
    nisense::measure::points "$rising_base w2=1e-11\nnisense end\n" 1 1
} -returnCodes error -match glob -result {*point 0 0 has ECSM crossings but no w5*}

test measure-ecsm-8 {a grid whose points carry ECSM crossings only in part fails} -body {
    set with [ecsm_line $percents]
    set without [string map {{point 0 0} {point 0 1}} $rising_base]
    nisense::measure::arc "$with\n$without\nnisense end\n" 1 2 $rising $half $method
} -returnCodes error -result {1 of 2 points carry ECSM crossings}

test measure-ecsm-9 {a line without ECSM fields still reads, with no ecsm table} {
    dict exists [one_point $rising_base $rising] ecsm
} 0

cleanupTests
