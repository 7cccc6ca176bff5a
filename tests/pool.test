source [file join [file dirname [info script]] setup.tcl]

# the stub simulator, copied out of the tree and made executable
set stub_folder [scratch pool-stub]
set stub [file join $stub_folder ngspice_stub]
file copy -force [file join $::cases pool_stub.sh] $stub
file attributes $stub -permissions 0755
set nisense::pool::simulator $stub
set runs [scratch pool-runs]

# Run JOBS under a watchdog, so that a pool that never finishes fails its test
# instead of stopping the suite. Gives the pool's answer, or the word hung.
proc guarded_run {jobs workers {seconds 60}} {
    set ::hung 0
    set watchdog [after [expr {$seconds * 1000}] {
        set ::hung 1
        set ::nisense::pool::state(finished) 1
    }]
    try {
        set results [nisense::pool::run $jobs $workers]
    } finally {
        after cancel $watchdog
    }
    if {$::hung} {
        return hung
    }
    return $results
}

proc job {name deck points} {
    return [dict create folder [file join $::runs $name] deck $deck points $points]
}

# one job through the pool, as {ok reason}
proc verdict {name deck points} {
    set results [guarded_run [dict create $name [job $name $deck $points]] 1]
    if {$results eq "hung"} {
        return hung
    }
    set result [dict get $results $name]
    set reason ""
    if {[dict exists $result reason]} {
        set reason [dict get $result reason]
    }
    return [list [dict get $result ok] $reason]
}

# the greatest number of stubs alive at once, from their start and end lines
proc most_at_once {path} {
    set events {}
    foreach line [split [string trim [nisense::util::slurp $path]] \n] {
        lassign $line kind time
        lappend events [list $time [expr {$kind eq "start" ? 1 : -1}]]
    }

    # at one instant a start counts before an end, so a tie never hides overlap
    set events [lsort -integer -index 0 [lsort -integer -decreasing -index 1 $events]]
    set live 0
    set most 0
    foreach event $events {
        incr live [lindex $event 1]
        if {$live > $most} {
            set most $live
        }
    }
    return $most
}

proc event_count {path kind} {
    return [regexp -all -line "^$kind " [nisense::util::slurp $path]]
}

set good_deck {* pool test: a deck that runs to its end
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub echo "nisense point 0 1 1E-11 4E-15 in=1E-10"
*stub echo "nisense end"
}

# judging a finished job

test pool-judge-1 {a deck with both points and its end marker passes} {
    set results [guarded_run [dict create good [job good $good_deck 2]] 1]
    set result [dict get $results good]
    set folder [file join $runs good]
    list [dict get $result ok] \
        [regexp -all -line {^nisense point } [dict get $result log]] \
        [expr {[nisense::util::slurp [file join $folder run.log]] eq [dict get $result log]}] \
        [expr {[nisense::util::slurp [file join $folder deck.sp]] eq $good_deck}]
} {1 2 1 1}

test pool-judge-2 {a deck that stops before its end marker fails} -body {
    verdict short {* pool test: no end marker
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub echo "nisense point 0 1 1E-11 4E-15 in=1E-10"
} 2
} -match glob -result {0 {the deck stopped before its end marker*}}

test pool-judge-3 {a deck that omits a point line fails} -body {
    verdict missing {* pool test: one point line of two
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub echo "nisense end"
} 2
} -match glob -result {0 {the deck printed 1 point lines for 1 of 2 points*}}

test pool-judge-4 {a deck with one point line too many fails} -body {
    verdict extra {* pool test: three point lines of two
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub echo "nisense point 0 1 1E-11 4E-15 in=1E-10"
*stub echo "nisense point 0 1 1E-11 4E-15 in=1E-10"
*stub echo "nisense end"
} 2
} -match glob -result {0 {the deck printed 3 point lines for 2 of 2 points*}}

test pool-judge-5 {a deck that exits non-zero fails though its log is whole} -body {
    verdict status {* pool test: a whole log, then exit status 3
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub echo "nisense point 0 1 1E-11 4E-15 in=1E-10"
*stub echo "nisense end"
*stub exit 3
} 2
} -match glob -result {0 {ngspice exited with status 3*}}

test pool-judge-6 {a simulator killed by a signal fails} -body {
    verdict killed {* pool test: a whole log, then a kill
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub echo "nisense point 0 1 1E-11 4E-15 in=1E-10"
*stub echo "nisense end"
*stub kill -KILL $$
} 2
} -match glob -result {0 {ngspice exited with status *}}

test pool-judge-7 {the reason carries the tail of the log} -body {
    lindex [verdict tail {* pool test: last words, then exit status 2
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub echo "pool stub last words"
*stub exit 2
} 1] 1
} -match glob -result "ngspice exited with status 2*log tail:*pool stub last words"

test pool-judge-8 {a deck with no point lines and no points to give passes} {
    verdict empty {* pool test: end marker only
*stub echo "nisense end"
} 0
} {1 {}}

test pool-missing-1 {a missing simulator fails the job without hanging} -setup {
    set nisense::pool::simulator [file join $stub_folder no_such_simulator]
} -body {
    verdict absent $good_deck 2
} -cleanup {
    set nisense::pool::simulator $stub
} -match glob -result {0 {ngspice exited with status 127*}}

test pool-env-1 {a job runs in its folder with .spiceinit and one thread} -setup {
    set ::env(OMP_NUM_THREADS) 4
} -body {
    set results [guarded_run [dict create env [job env {* pool test: report the settings
*stub echo "threads=$OMP_NUM_THREADS"
*stub cat .spiceinit
*stub echo "nisense end"
} 0]] 1]
    set log [dict get $results env log]
    list [dict get $results env ok] \
        [regexp -line {^threads=1$} $log] \
        [regexp -line {^set ngbehavior=hsa$} $log] \
        [regexp -line {^set ng_nomodcheck$} $log]
} -result {1 1 1 1}

# workers

# Each stub writes its start and end times to one shared file and sleeps
# between them, so overlapping runs show in the file.
proc slow_jobs {name count events} {
    set jobs {}
    for {set k 0} {$k < $count} {incr k} {
        set deck [string map [list @EVENTS@ $events] {* pool test: a slow deck
*stub echo "start $(date +%s%N)" >> "@EVENTS@"
*stub sleep 0.3
*stub echo "end $(date +%s%N)" >> "@EVENTS@"
*stub echo "nisense end"
}]
        dict set jobs $name-$k [job $name-$k $deck 0]
    }
    return $jobs
}

proc all_passed {results} {
    set passed 0
    dict for {id result} $results {
        incr passed [dict get $result ok]
    }
    return $passed
}

test pool-workers-1 {five jobs on two workers never run three at once} {
    set events [file join [scratch pool-workers-1] events]
    set results [guarded_run [slow_jobs two 5 $events] 2]
    list [all_passed $results] [event_count $events start] [event_count $events end] \
        [most_at_once $events]
} {5 5 5 2}

test pool-workers-2 {three jobs on one worker run one at a time} {
    set events [file join [scratch pool-workers-2] events]
    set results [guarded_run [slow_jobs one 3 $events] 1]
    list [all_passed $results] [event_count $events start] [most_at_once $events]
} {3 3 1}

test pool-workers-3 {a worker count of 0 fails} -body {
    guarded_run [dict create zero [job zero $good_deck 2]] 0
} -returnCodes error -result {the worker count must be a positive integer, not 0}

test pool-workers-4 {worker counts that are not whole positive numbers fail} {
    set outcomes {}
    foreach workers {two -1 1.5 {}} {
        lappend outcomes [catch {guarded_run [dict create bad [job bad $good_deck 2]] $workers}]
    }
    set outcomes
} {1 1 1 1}

# jobs that cannot run

test pool-start-1 {a job that cannot start after a good one fails alone} {
    set blocker [file join [scratch pool-start-1] plain_file]
    nisense::util::write_file $blocker ""
    set jobs [dict create good [job start-good $good_deck 2] \
        blocked [dict create folder [file join $blocker run] deck $good_deck points 2]]
    set results [guarded_run $jobs 1 30]
    if {$results eq "hung"} {
        return hung
    }
    list [dict get $results good ok] [dict get $results blocked ok] \
        [string match "the job could not start: *" [dict get $results blocked reason]]
} {1 0 1}

test pool-start-2 {a job that cannot start before a good one fails alone} {
    set blocker [file join [scratch pool-start-2] plain_file]
    nisense::util::write_file $blocker ""
    set jobs [dict create blocked [dict create folder [file join $blocker run] deck $good_deck points 2] \
        good [job start-good $good_deck 2]]
    set results [guarded_run $jobs 1 30]
    if {$results eq "hung"} {
        return hung
    }
    list [dict get $results good ok] [dict get $results blocked ok] \
        [string match "the job could not start: *" [dict get $results blocked reason]]
} {1 0 1}

test pool-jobs-1 {a job without its point count fails before anything runs} -body {
    guarded_run [dict create nocount [dict create folder [file join $runs nocount] deck $good_deck]] 1 30
} -returnCodes error -result {job nocount has no points}

test pool-jobs-2 {a garbled point count fails before anything runs} -body {
    guarded_run [dict create garbled [job garbled $good_deck two]] 1 30
} -returnCodes error -result {job garbled: the point count two is not a whole number}

test pool-jobs-3 {no jobs give no results} {
    guarded_run {} 2
} {}

test pool-judge-9 {a repeated point line cannot stand in for a missing one} -body {
    verdict repeated {* pool test: point 0 0 twice and 0 1 missing
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub echo "nisense end"
} 2
} -match glob -result {0 {the deck printed 2 point lines for 1 of 2 points*}}

test pool-folder-1 {a run folder outside the build tree is refused, not emptied} -body {
    set results [guarded_run [dict create outside [dict create folder [file join $::root tests] \
        deck "* outside\n" points 1]] 1]
    list [file exists [file join $::root tests all.tcl]] [dict get $results outside ok] \
        [string match "*is not inside*" [dict get $results outside reason]]
} -result {1 0 1}

cleanupTests
