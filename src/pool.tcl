# Runs ngspice jobs, at most WORKERS at once, through Tcl's event loop, and
# keeps every passed job's result in a cache. Each job has its own run folder
# with its deck, a .spiceinit and the log. A job passes only with exit status
# 0, the end marker, a line for every grid point and no line with Error;
# anything else fails it with the tail of its log. The cache key hashes the
# deck, the .spiceinit, every model file and the whole ngspice --version.

namespace eval ::nisense::pool {
    namespace import ::nisense::util::*
    # ngspice 45 starts a second thread despite OMP_NUM_THREADS=1, unless
    # num_threads is set here
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    variable simulator ngspice
    variable cache_folder {}
    variable models_folder {}
    variable models_digest {}
    variable version_text {}
}

proc ::nisense::pool::tail {text {count 8}} {
    set lines [split [string trimright $text \n] \n]
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# Judge a finished job from its exit status and log.
proc ::nisense::pool::judge {status log points} {
    if {$status != 0} {
        return "ngspice exited with status $status"
    }
    if {![regexp -line {^nisense end\s*$} $log]} {
        return "the deck stopped before its end marker"
    }
    if {[regexp -line {^.*Error.*$} $log line]} {
        return "ngspice reported an error: [string trim $line]"
    }
    # a deck of several sweeps marks each; a point is one of its sweep
    set seen {}
    set sweep ""
    set count 0
    foreach line [split $log \n] {
        if {[regexp {^nisense sweep (\S+)\s*$} $line -> sweep]} {
            continue
        }
        if {[regexp {^nisense point (\S+) (\S+)} $line -> row column]} {
            dict set seen [list $sweep $row $column] 1
            incr count
        }
    }
    if {$count != $points || [dict size $seen] != $points} {
        return "the deck printed $count point lines for [dict size $seen] of $points points"
    }
    return ""
}

# cache

proc ::nisense::pool::sha256 {text} {
    set digest [exec sha256sum << $text]
    return [lindex $digest 0]
}

# One digest of every file under the kit's model folder, taken once a run.
proc ::nisense::pool::models_digest {} {
    variable models_digest
    variable models_folder
    if {$models_digest eq ""} {
        set folder $models_folder
        if {$folder eq ""} {
            set folder [file dirname [dict get [::nisense::config::kit] models]]
        }
        set files [lsort [files_under $folder]]
        if {![llength $files]} {
            return -code error "no model files under $folder"
        }
        set models_digest [sha256 [exec sha256sum {*}$files]]
    }
    return $models_digest
}

proc ::nisense::pool::files_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[files_under $path]
        } else {
            lappend found $path
        }
    }
    return $found
}

# The whole output of the simulator's --version, whose first line is only a
# banner of asterisks.
proc ::nisense::pool::version_text {} {
    variable version_text
    variable simulator
    if {$version_text eq ""} {
        if {[catch {exec $simulator --version 2>@1} text]} {
            return -code error "cannot ask $simulator for its version: $text"
        }
        set version_text $text
    }
    return $version_text
}

proc ::nisense::pool::cache_key {deck} {
    variable spiceinit
    return [sha256 [join [list $deck $spiceinit [models_digest] [version_text]] "\n\0\n"]]
}

proc ::nisense::pool::cache_path {key} {
    variable cache_folder
    set folder $cache_folder
    if {$folder eq ""} {
        set folder [file join $::nisense::root build cache]
    }
    return [file join $folder $key.meas]
}

# A cached result holds the key, then the deck's result lines (those that
# start with "nisense") and the end marker.
proc ::nisense::pool::cache_text {key log} {
    set lines [list "nisense cache $key"]
    foreach line [split $log \n] {
        if {[string match "nisense *" $line] && $line ne "nisense end"} {
            lappend lines $line
        }
    }
    lappend lines "nisense end"
    return [join $lines \n]\n
}

# The waveform bundle of KEY: every wave-S-R-C.txt that a deck wrote with
# wrdata (time and value, one sample a line), kept as ngspice wrote them
# under a line "wave S R C N" of each, gzipped. The files themselves are
# then deleted from the run folder.
proc ::nisense::pool::waves_path {key} {
    return [file rootname [cache_path $key]].waves
}

proc ::nisense::pool::bundle_waves {key folder} {
    set parts [list "nisense waves $key"]
    set files [lsort -dictionary [glob -nocomplain -directory $folder wave-*.txt]]
    foreach path $files {
        if {![regexp {^wave-(\d+)-(\d+)-(\d+)\.txt$} [file tail $path] -> sweep row column]} {
            return -code error "a waveform file with a garbled name: [file tail $path]"
        }
        set text [string trim [slurp $path]]
        set count [llength [split $text \n]]
        if {$text eq ""} {
            return -code error "the waveform file [file tail $path] is empty"
        }
        lappend parts "wave $sweep $row $column $count" $text
    }
    lappend parts "nisense end"
    set temporary [waves_path $key].[pid]
    file mkdir [file dirname $temporary]
    set channel [open $temporary wb]
    puts -nonewline $channel [zlib gzip [encoding convertto utf-8 [join $parts \n]\n]]
    close $channel
    file rename -force $temporary [waves_path $key]

    # the bundle is the one copy kept
    foreach path $files {
        file delete $path
    }
}

# The waveforms of a bundle as {sweep row column} -> {times values}. A
# bundle that does not read whole is an error.
proc ::nisense::pool::read_waves {path} {
    if {![file exists $path]} {
        return -code error "no waveform bundle $path"
    }
    set data [slurp $path 1]
    if {[catch {encoding convertfrom utf-8 [zlib gunzip $data]} text]} {
        return -code error "the waveform bundle $path does not unzip: $text"
    }
    set lines [split [string trimright $text \n] \n]
    if {![string match "nisense waves *" [lindex $lines 0]] || [lindex $lines end] ne "nisense end"} {
        return -code error "the waveform bundle $path is not whole"
    }
    set waves {}
    set index 1
    set last [expr {[llength $lines] - 1}]
    while {$index < $last} {
        set line [lindex $lines $index]
        if {![regexp {^wave (\d+) (\d+) (\d+) (\d+)$} $line -> sweep row column count]} {
            return -code error "$path line [expr {$index + 1}]: garbled waveform header: $line"
        }
        if {$index + $count >= $last} {
            return -code error "$path: waveform $sweep $row $column stops short of its $count samples"
        }
        set times {}
        set values {}
        foreach sample [lrange $lines $index+1 $index+$count] {
            if {[scan $sample " %g %g %s" time value extra] != 2} {
                return -code error "$path: waveform $sweep $row $column has a garbled sample: $sample"
            }
            lappend times $time
            lappend values $value
        }
        dict set waves [list $sweep $row $column] [list $times $values]
        incr index [expr {$count + 1}]
    }
    return $waves
}

# The cached log of KEY, or "" when there is none. An entry that does not
# parse is deleted, so the job runs again.
proc ::nisense::pool::cached {key points} {
    set path [cache_path $key]
    if {![file exists $path]} {
        return ""
    }
    set text [slurp $path]
    set lines [split [string trimright $text \n] \n]
    set ok [expr {[lindex $lines 0] eq "nisense cache $key" && [lindex $lines end] eq "nisense end"
                  && [judge 0 $text $points] eq ""}]
    if {$ok} {
        foreach line [lrange $lines 1 end-1] {
            if {![well_formed $line]} {
                set ok 0
                break
            }
        }
    }
    if {!$ok} {
        file delete -force $path
        return ""
    }
    return $text
}

# A result line: a point line whose indices are whole numbers, or another
# line of a name and values, where every value is a number, the word fail or
# key=value with such a value.
proc ::nisense::pool::well_formed {line} {
    set words [split $line " "]
    if {[lindex $words 0] ne "nisense" || [llength $words] < 3} {
        return 0
    }
    set values [lrange $words 2 end]
    if {[lindex $words 1] eq "point"} {
        lassign $values row column
        if {![regexp {^\d+$} $row] || ![regexp {^\d+$} $column] || [llength $values] < 3} {
            return 0
        }
        set values [lrange $values 2 end]
    } elseif {![regexp {^[a-z_]+$} [lindex $words 1]]} {
        return 0
    }
    foreach word $values {
        regexp {^[a-z][a-z0-9]*=(.*)$} $word -> word
        if {$word ne "fail" && ![is_number $word]} {
            return 0
        }
    }
    return 1
}

# running

proc ::nisense::pool::start {id} {
    variable state
    variable simulator
    set job [dict get $state(jobs) $id]
    set folder [file normalize [dict get $job folder]]

    # a run folder is emptied first, so it must lie inside the build tree
    set build [file join $::nisense::root build]
    if {![string match $build/?* $folder]} {
        return -code error "run folder $folder is not inside $build"
    }
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder deck.sp] [dict get $job deck]
    write_file [file join $folder .spiceinit] $::nisense::pool::spiceinit
    set command [list sh -c {cd "$1" && exec "$2" -b deck.sp} sh $folder $simulator]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0 -translation lf
    set state(log,$id) ""
    set state(start,$id) [clock milliseconds]
    fileevent $channel readable [list ::nisense::pool::collect $id $channel]
    incr state(running)
}

proc ::nisense::pool::collect {id channel} {
    variable state
    append state(log,$id) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "unknown ($message)"
        }
    }
    set job [dict get $state(jobs) $id]
    set log $state(log,$id)
    unset state(log,$id)
    write_file [file join [dict get $job folder] run.log] $log
    set seconds [expr {([clock milliseconds] - $state(start,$id)) / 1000.0}]
    set reason [judge $status $log [dict get $job points]]
    if {$reason eq "" && [dict exists $job waves] && [dict get $job waves]} {
        set key [dict get $state(keys) $id]
        if {[catch {bundle_waves $key [dict get $job folder]} message]} {
            set reason "its waveforms could not be kept: $message"
        }
    }
    if {$reason eq ""} {
        set key [dict get $state(keys) $id]
        write_file [cache_path $key] [cache_text $key $log]
        set result [dict create ok 1 log $log seconds $seconds cached 0]
        if {[dict exists $job waves] && [dict get $job waves]} {
            dict set result waves [waves_path $key]
        }
        finish $id $result
    } else {
        finish $id [dict create ok 0 log $log seconds $seconds cached 0 \
            reason "$reason; log tail:\n[tail $log]"]
    }
    incr state(running) -1
    next
}

proc ::nisense::pool::finish {id result} {
    variable state
    dict set state(results) $id $result
    incr state(done)
    incr state(points_done) [dict get $state(jobs) $id points]
    if {[dict get $result cached]} {
        incr state(hits)
    }
    if {![dict get $result ok]} {
        incr state(failures)
    }
    if {$state(progress)} {
        puts stderr [format "nisense: %d of %d jobs, %d of %d points, %d from the cache, %d failed" \
            $state(done) $state(total) $state(points_done) $state(points_total) \
            $state(hits) $state(failures)]
    }
}

proc ::nisense::pool::next {} {
    variable state
    while {$state(running) < $state(workers) && [llength $state(queue)]} {
        set id [lindex $state(queue) 0]
        set state(queue) [lrange $state(queue) 1 end]

        # A job that cannot start fails alone. Left to the event loop, the
        # error would stop this loop and leave run waiting forever.
        if {[catch {start $id} message]} {
            finish $id [dict create ok 0 log "" seconds 0 cached 0 \
                reason "the job could not start: $message"]
        }
    }
    if {$state(running) == 0 && ![llength $state(queue)]} {
        set state(finished) 1
    }
}

# Run JOBS, a dict id -> {folder deck points}, and return id -> {ok log
# seconds cached reason}. A job whose result is in the cache does not run.
proc ::nisense::pool::run {jobs {workers 2} {progress 0}} {
    variable state
    if {![string is integer -strict $workers] || $workers < 1} {
        return -code error "the worker count must be a positive integer, not $workers"
    }
    dict for {id job} $jobs {
        foreach key {folder deck points} {
            if {![dict exists $job $key]} {
                return -code error "job $id has no $key"
            }
        }
        if {![string is integer -strict [dict get $job points]] || [dict get $job points] < 0} {
            return -code error "job $id: the point count [dict get $job points] is not a whole number"
        }
    }
    set ::env(OMP_NUM_THREADS) 1
    array unset state
    set points 0
    dict for {id job} $jobs {
        incr points [dict get $job points]
    }
    array set state [list jobs $jobs queue {} running 0 done 0 keys {} \
        total [dict size $jobs] workers $workers results {} finished 0 \
        progress $progress points_total $points points_done 0 hits 0 failures 0]

    # cached results first; a job that keeps its waveforms needs them too
    dict for {id job} $jobs {
        set key [cache_key [dict get $job deck]]
        dict set state(keys) $id $key
        set log [cached $key [dict get $job points]]
        set waves [expr {[dict exists $job waves] && [dict get $job waves]}]
        if {$log ne "" && (!$waves || [file exists [waves_path $key]])} {
            set result [dict create ok 1 log $log seconds 0 cached 1]
            if {$waves} {
                dict set result waves [waves_path $key]
            }
            finish $id $result
        } else {
            lappend state(queue) $id
        }
    }
    if {![dict size $jobs]} {
        return {}
    }
    next
    if {!$state(finished)} {
        vwait ::nisense::pool::state(finished)
    }
    return $state(results)
}
