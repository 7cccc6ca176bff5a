source [file join [file dirname [info script]] setup.tcl]

test bench-timed-1 {every transient of a deck is followed by its own timing line, indent kept} {
    nisense::bench::timed "* deck\n    tran 1p 2n 0 1p\n      tran \$&ceiling \$&tstop 0 \$&ceiling\nquit\n"
} "* deck\n    tran 1p 2n 0 1p\n    rusage trantime\n      tran \$&ceiling \$&tstop 0 \$&ceiling\n      rusage trantime\nquit\n"

test bench-floor-1 {the transient times of a log are summed} {
    nisense::bench::transient_seconds "Transient analysis time = 0.25\nnoise\nTransient analysis time = 1.5\n"
} 1.75

test bench-floor-2 {a log with no timing line fails} -body {
    nisense::bench::transient_seconds "nisense end\n"
} -returnCodes error -result {the log has no transient analysis time}

test bench-floor-3 {a timing line without a plain number fails, whatever stands in its place} {
    set outcomes {}
    foreach value {nan inf -0.25 0x10 {} 0.25s {0.25 0.5}} {
        lappend outcomes [catch {nisense::bench::transient_seconds \
            "Transient analysis time = 0.25\nTransient analysis time = $value\n"}]
    }
    set outcomes
} {1 1 1 1 1 1 1}

test bench-floor-4 {a timing line with a prefix or a changed wording fails} -body {
    nisense::bench::transient_seconds "Transient analysis time = 0.25\nTotal Transient analysis time: 0.5\n"
} -returnCodes error -result {garbled timing line: Total Transient analysis time: 0.5}

test bench-floor-5 {whole seconds and exponents are numbers} {
    nisense::bench::transient_seconds "Transient analysis time = 2\nTransient analysis time = 5e-01\n"
} 2.5

# the timing lines against the transients the point lines report

proc point_log {transients timings} {
    set lines [list "nisense sweep 0"]
    set column 0
    foreach count $transients {
        for {set i 0} {$i < $count && $timings > 0} {incr i; incr timings -1} {
            lappend lines "Transient analysis time = 0.25"
        }
        lappend lines "nisense point 0 $column 1E-11 5E-16 tstop=1e-9 transients=$count converged=1 spread=0"
        incr column
    }
    for {} {$timings > 0} {incr timings -1} {
        lappend lines "Transient analysis time = 0.25"
    }
    lappend lines "nisense end"
    return [join $lines \n]\n
}

test bench-count-1 {a line for every transient gives the floor and the count} {
    nisense::bench::figures [point_log {2 3} 5]
} {floor 1.25 transients 5}

test bench-count-2 {one timing line fewer than the transients fails} -body {
    nisense::bench::figures [point_log {2 3} 4]
} -returnCodes error -result {4 timing lines for 5 transients}

test bench-count-3 {one timing line more than the transients fails} -body {
    nisense::bench::figures [point_log {2 3} 6]
} -returnCodes error -result {6 timing lines for 5 transients}

test bench-count-4 {a point line without its transient count fails} -body {
    nisense::bench::figures [string map {transients=3 transients=} [point_log {2 3} 5]]
} -returnCodes error -match glob -result {point line without a transient count: nisense point 0 1 *}

test bench-count-5 {a one-point run with no timing line fails} -body {
    nisense::bench::figures [point_log {2} 0]
} -returnCodes error -result {the log has no transient analysis time}

test bench-count-6 {a garbled timing line fails even when the count agrees} -body {
    nisense::bench::figures [string map {{time = 0.25} {time = x}} [point_log {1} 1]]
} -returnCodes error -result {garbled timing line: Transient analysis time = x}

# the worst error of a way against the reference

proc error_row {i delay transition} {
    return [dict create i $i j 0 delay_share $delay delay_error ${delay}e-12 \
        transition_share $transition transition_error ${transition}e-12]
}

test bench-worst-1 {the worst delay and transition each from their own row, in one order} {
    nisense::bench::worst_errors [list [error_row 0 0.9 0.1] [error_row 1 0.2 0.7]]
} {delay {share 0.9 error 0.9e-12 i 0 j 0} transition {share 0.7 error 0.7e-12 i 1 j 0}}

test bench-worst-2 {the worst delay and transition each from their own row, in the other order} {
    nisense::bench::worst_errors [list [error_row 1 0.2 0.7] [error_row 0 0.9 0.1]]
} {delay {share 0.9 error 0.9e-12 i 0 j 0} transition {share 0.7 error 0.7e-12 i 1 j 0}}

test bench-worst-3 {a way with no compared point fails} -body {
    nisense::bench::worst_errors {}
} -returnCodes error -result {no rows to pick the worst from}

# one run through the pool, with a stand-in for ngspice

set stub_folder [scratch bench-stub]
set stub [file join $stub_folder ngspice_stub]
file copy -force [file join $::cases pool_stub.sh] $stub
file attributes $stub -permissions 0755
set nisense::pool::simulator $stub
set nisense::pool::version_text ""
set nisense::pool::cache_folder [file join $stub_folder cache]

proc stub_deck {status} {
    return [join [list "* bench stub" \
        {*stub i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done} \
        {*stub echo "nisense sweep 0"} \
        {*stub echo "Transient analysis time = 0.25"} \
        {*stub echo "nisense point 0 0 1E-11 5E-16 transients=1"} \
        {*stub echo "nisense end"} \
        "*stub exit $status"] \n]\n
}

test bench-run-1 {a run reports the CPU seconds of its process beside its wall time, and its log} {
    set figures [nisense::bench::run_one [file join $stub_folder run] [stub_deck 0] 1]
    list [expr {[dict get $figures cpu] > 0.05}] \
        [expr {[dict get $figures cpu] <= [dict get $figures wall] + 0.05}] \
        [dict get $figures floor] [dict get $figures transients] \
        [string match "*nisense point 0 0 *" [dict get $figures log]]
} {1 1 0.25 1 1}

test bench-run-2 {a failed run fails the benchmark} -body {
    nisense::bench::run_one [file join $stub_folder failed] [stub_deck 3] 1
} -returnCodes error -match glob -result {benchmark deck failed: ngspice exited with status 3*}

cleanupTests
