source [file join [file dirname [info script]] setup.tcl]

# the stub simulator, copied out of the tree and made executable
set stub_folder [scratch pool-stub]
set stub [file join $stub_folder ngspice_stub]
file copy -force [file join $::cases pool_stub.sh] $stub
file attributes $stub -permissions 0755
set nisense::pool::simulator $stub
set runs [scratch pool-runs]
set cache [scratch pool-cache]
set nisense::pool::cache_folder $cache

# Run JOBS under a watchdog, so that a pool that never finishes fails its test
# instead of stopping the suite. Gives the pool's answer, or the word hung.
proc guarded_run {jobs workers {seconds 60}} {
    file delete -force $::cache
    set ::nisense::pool::version_text ""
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

test pool-missing-1 {a missing simulator fails the run without hanging} -setup {
    set nisense::pool::simulator [file join $stub_folder no_such_simulator]
} -body {
    verdict absent $good_deck 2
} -cleanup {
    set nisense::pool::simulator $stub
} -returnCodes error -match glob -result {cannot ask */no_such_simulator for its version*}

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
        [regexp -line {^set ng_nomodcheck$} $log] \
        [regexp -line {^set num_threads=1$} $log]
} -result {1 1 1 1 1}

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

# the cache

# a job whose stub notes each time it really runs
proc counted_deck {note} {
    return "* pool test: a counted job
*stub echo ran >> $note
*stub echo \"nisense point 0 0 1E-11 5E-16 in=1E-10\"
*stub echo \"nisense end\"
"
}

proc runs_noted {note} {
    if {![file exists $note]} {
        return 0
    }
    return [llength [split [string trim [nisense::util::slurp $note]] \n]]
}

test pool-error-1 {a log line with Error fails the job} -body {
    verdict error {* pool test: an error among good lines
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub echo "Error: measure  tout  when(WHEN) : out of interval"
*stub echo "nisense end"
} 1
} -match glob -result {0 {ngspice reported an error: Error: measure*}}

test pool-cache-1 {a second run of the same job comes from the cache} {
    set note [file join $runs cache-1.note]
    file delete -force $note
    set jobs [dict create counted [job counted [counted_deck $note] 1]]
    set first [guarded_run $jobs 1]
    set second [nisense::pool::run $jobs 1]
    list [dict get $first counted cached] [dict get $second counted cached] \
        [dict get $second counted ok] [runs_noted $note] \
        [regexp -all {nisense point} [dict get $second counted log]]
} {0 1 1 1 1}

test pool-cache-2 {the key follows the deck, the .spiceinit, the models and the version} -setup {
    set models [scratch pool-models]
    nisense::util::write_file [file join $models a.spice] "* one\n"
    nisense::util::write_file [file join $models sub b.spice] "* two\n"
    set nisense::pool::models_folder $models
    set nisense::pool::models_digest ""
    set nisense::pool::version_text ""
    set saved_init $nisense::pool::spiceinit
} -body {
    set deck "* a deck\n"
    set keys [list [nisense::pool::cache_key $deck]]
    lappend keys [nisense::pool::cache_key "* another deck\n"]

    set nisense::pool::spiceinit "$saved_init* one more line\n"
    lappend keys [nisense::pool::cache_key $deck]
    set nisense::pool::spiceinit $saved_init

    nisense::util::write_file [file join $models sub b.spice] "* two, changed\n"
    set nisense::pool::models_digest ""
    lappend keys [nisense::pool::cache_key $deck]

    set ::env(STUB_VERSION) 2
    set nisense::pool::version_text ""
    lappend keys [nisense::pool::cache_key $deck]
    unset ::env(STUB_VERSION)

    list [llength $keys] [llength [lsort -unique $keys]]
} -cleanup {
    set nisense::pool::spiceinit $saved_init
    set nisense::pool::models_folder ""
    set nisense::pool::models_digest ""
    set nisense::pool::version_text ""
    unset -nocomplain ::env(STUB_VERSION)
} -result {5 5}

test pool-cache-3 {a version that differs only below the banner line changes the key} -body {
    set nisense::pool::version_text ""
    set first [nisense::pool::version_text]
    set ::env(STUB_VERSION) 3
    set nisense::pool::version_text ""
    set second [nisense::pool::version_text]
    list [expr {[lindex [split $first \n] 0] eq [lindex [split $second \n] 0]}] \
        [expr {[nisense::pool::sha256 $first] ne [nisense::pool::sha256 $second]}]
} -cleanup {
    unset -nocomplain ::env(STUB_VERSION)
    set nisense::pool::version_text ""
} -result {1 1}

# a cached entry damaged in a way, then the job asked for again
proc damaged_rerun {name damage} {
    set note [file join $::runs $name.note]
    file delete -force $note
    set jobs [dict create $name [job $name [counted_deck $note] 1]]
    guarded_run $jobs 1
    set key [nisense::pool::cache_key [counted_deck $note]]
    set path [nisense::pool::cache_path $key]
    nisense::util::write_file $path [{*}$damage [nisense::util::slurp $path]]
    set again [nisense::pool::run $jobs 1]
    return [list [dict get $again $name cached] [dict get $again $name ok] [runs_noted $note] \
        [string match "nisense cache $key\n*nisense end\n" [nisense::util::slurp $path]]]
}

proc truncated {text} {
    return [string range $text 0 end-12]
}

proc garbled {text} {
    return [string map {"in=1E-10" "in=1E-1O"} $text]
}

proc other_key {text} {
    return [regsub {^nisense cache \S+} $text "nisense cache 0123"]
}

test pool-cache-4 {a truncated entry runs again and is written anew} {
    damaged_rerun truncated truncated
} {0 1 2 1}

test pool-cache-5 {a garbled entry runs again and is written anew} {
    damaged_rerun garbled garbled
} {0 1 2 1}

test pool-cache-6 {an entry under another key runs again} {
    damaged_rerun other other_key
} {0 1 2 1}

test pool-cache-7 {a failed job leaves nothing in the cache} {
    set deck {* pool test: a failing job
*stub echo "nisense point 0 0 1E-11 5E-16 in=1E-10"
*stub exit 3
}
    guarded_run [dict create failing [job failing $deck 1]] 1
    file exists [nisense::pool::cache_path [nisense::pool::cache_key $deck]]
} 0

test pool-cache-8 {a stub ngspice on PATH with another version gives another key} -setup {
    set saved_path $::env(PATH)
    set saved_simulator $nisense::pool::simulator
    set nisense::pool::simulator ngspice
    set nisense::pool::version_text ""
} -body {
    set deck "* a deck\n"
    set real [nisense::pool::cache_key $deck]
    set bin [scratch pool-path]
    file copy -force $::stub [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set ::env(PATH) $bin:$saved_path
    set nisense::pool::version_text ""
    set stubbed [nisense::pool::cache_key $deck]
    list [string match "*pool_stub*" [nisense::pool::version_text]] [expr {$real ne $stubbed}]
} -cleanup {
    set ::env(PATH) $saved_path
    set nisense::pool::simulator $saved_simulator
    set nisense::pool::version_text ""
} -result {1 1}

# waveforms kept beside a result

proc wave_deck {note names} {
    set lines [list "* pool test: a job that writes waveforms" "*stub echo ran >> $note"]
    foreach name $names {
        lappend lines "*stub printf ' 0.00000000e+00  1.80000000e+00 \\n 1.00000000e-11  9.00000000e-01 \\n 2.00000000e-11  0.00000000e+00 \\n' > $name"
    }
    lappend lines "*stub echo \"nisense point 0 0 1E-11 5E-16 in=1E-10\"" "*stub echo \"nisense end\""
    return [join $lines \n]\n
}

test pool-waves-1 {a job's waveforms are bundled into the cache and leave its run folder} {
    set note [file join $runs waves-1.note]
    file delete -force $note
    set jobs [dict create waved [dict merge [job waved [wave_deck $note {wave-0-0-0.txt wave-1-0-0.txt}] 1] {waves 1}]]
    set result [dict get [guarded_run $jobs 1] waved]
    set waves [nisense::pool::read_waves [dict get $result waves]]
    list [dict get $result ok] [lsort [dict keys $waves]] [dict get $waves {1 0 0}] \
        [llength [glob -nocomplain -directory [file join $runs waved] wave-*]]
} {1 {{0 0 0} {1 0 0}} {{0.0 1e-11 2e-11} {1.8 0.9 0.0}} 0}

test pool-waves-2 {a cached result whose bundle is gone runs again} {
    set note [file join $runs waves-2.note]
    file delete -force $note
    set jobs [dict create waved [dict merge [job waved [wave_deck $note {wave-0-0-0.txt}] 1] {waves 1}]]
    set first [dict get [guarded_run $jobs 1] waved]
    set second [dict get [nisense::pool::run $jobs 1] waved]
    file delete [dict get $second waves]
    set third [dict get [nisense::pool::run $jobs 1] waved]
    list [dict get $first cached] [dict get $second cached] [dict get $third cached] [runs_noted $note] \
        [file exists [dict get $third waves]]
} {0 1 0 2 1}

test pool-waves-3 {a waveform file with a garbled name fails the job} -body {
    set note [file join $runs waves-3.note]
    set jobs [dict create waved [dict merge [job waved [wave_deck $note {wave-0-x-0.txt}] 1] {waves 1}]]
    set result [dict get [guarded_run $jobs 1] waved]
    list [dict get $result ok] [dict get $result reason]
} -match glob -result {0 {its waveforms could not be kept: a waveform file with a garbled name: wave-0-x-0.txt*}}

test pool-waves-4 {a bundle cut short does not read} -body {
    set note [file join $runs waves-4.note]
    set jobs [dict create waved [dict merge [job waved [wave_deck $note {wave-0-0-0.txt}] 1] {waves 1}]]
    set path [dict get [guarded_run $jobs 1] waved waves]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-12]
    close $channel
    nisense::pool::read_waves $path
} -returnCodes error -match glob -result {*does not unzip*}

test pool-waves-5 {a bundle with a garbled sample does not read} -body {
    set path [file join $runs garbled.waves]
    set channel [open $path wb]
    puts -nonewline $channel [zlib gzip "nisense waves x\nwave 0 0 0 2\n 0 1.8\n 1e-11 volts\nnisense end\n"]
    close $channel
    nisense::pool::read_waves $path
} -returnCodes error -match glob -result {*waveform 0 0 0 has a garbled sample:  1e-11 volts}

test pool-waves-6 {a bundle whose waveform runs past its end does not read} -body {
    set path [file join $runs short.waves]
    set channel [open $path wb]
    puts -nonewline $channel [zlib gzip "nisense waves x\nwave 0 0 0 3\n 0 1.8\n 1e-11 0.9\nnisense end\n"]
    close $channel
    nisense::pool::read_waves $path
} -returnCodes error -match glob -result {*waveform 0 0 0 stops short of its 3 samples}

cleanupTests
