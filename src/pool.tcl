# Runs ngspice jobs, at most WORKERS at once, through Tcl's event loop. Each
# job has its own run folder with its deck, a .spiceinit and the log. A job
# passes only with exit status 0, the end marker and a line for every grid
# point it was given; anything else fails it with the tail of its log.

namespace eval ::nisense::pool {
    namespace import ::nisense::util::*
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\n"
    variable simulator ngspice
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
    set seen {}
    foreach {line row column} [regexp -all -line -inline {^nisense point (\S+) (\S+)} $log] {
        dict set seen [list $row $column] 1
    }
    set count [regexp -all -line {^nisense point } $log]
    if {$count != $points || [dict size $seen] != $points} {
        return "the deck printed $count point lines for [dict size $seen] of $points points"
    }
    return ""
}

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
    if {$reason eq ""} {
        dict set state(results) $id [dict create ok 1 log $log seconds $seconds]
    } else {
        dict set state(results) $id [dict create ok 0 log $log seconds $seconds \
            reason "$reason; log tail:\n[tail $log]"]
    }
    incr state(running) -1
    incr state(done)
    if {$state(progress)} {
        puts stderr "nisense: $state(done) of $state(total) jobs done"
    }
    next
}

proc ::nisense::pool::next {} {
    variable state
    while {$state(running) < $state(workers) && [llength $state(queue)]} {
        set id [lindex $state(queue) 0]
        set state(queue) [lrange $state(queue) 1 end]

        # A job that cannot start fails alone. Left to the event loop, the
        # error would stop this loop and leave run waiting forever.
        if {[catch {start $id} message]} {
            dict set state(results) $id [dict create ok 0 log "" seconds 0 \
                reason "the job could not start: $message"]
            incr state(done)
        }
    }
    if {$state(running) == 0 && ![llength $state(queue)]} {
        set state(finished) 1
    }
}

# Run JOBS, a dict id -> {folder deck points}, and return id -> {ok log
# seconds reason}.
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
    array set state [list jobs $jobs queue [dict keys $jobs] running 0 done 0 \
        total [dict size $jobs] workers $workers results {} finished 0 \
        progress $progress]
    if {![dict size $jobs]} {
        return {}
    }
    next
    if {!$state(finished)} {
        vwait ::nisense::pool::state(finished)
    }
    return $state(results)
}
