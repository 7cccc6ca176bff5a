#!/usr/bin/env tclsh
# Runs every *.test file in its own tclsh and counts the results. A failing
# case listed as tests:FILE:CASE in signoff/pending is a listed miss, and a
# listed case that passes is an error until its row is removed. A case name
# that comes up twice among the files run fails, within a file or across
# files, because the rows of signoff/pending find a case by its name.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# tclsh all.tcl ?-folder FOLDER? ?PATTERN?
set folder $here
if {[lindex $argv 0] eq "-folder"} {
    set folder [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

proc listed_cases {path} {
    set listed {}
    if {![file exists $path]} {
        return $listed
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:([^:\s]+):(\S+)\s} $line -> file case]} {
            dict set listed $file:$case 1
        }
    }
    close $channel
    return $listed
}

set listed [listed_cases [file join $root signoff pending]]
set passed 0
set failed 0
set misses 0
set problems {}
set names {}
foreach file [lsort [glob -directory $folder $pattern]] {
    set name [file tail $file]
    set command [list [info nameofexecutable] $file -verbose pe]
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> case]} {
            set outcome passed
        } elseif {[regexp {^==== (\S+) FAILED} $line -> case]} {
            set outcome failed
        } else {
            if {[regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+(\d+)} $line -> skipped]
                    && $skipped > 0} {
                incr failed
                lappend problems "$name skipped $skipped cases"
            }
            continue
        }
        incr seen
        if {[dict exists $names $case]} {
            incr failed
            lappend problems "$name:$case $outcome but repeats the name of [dict get $names $case]:$case"
            continue
        }
        dict set names $case $name
        if {$outcome eq "passed"} {
            if {[dict exists $listed $name:$case]} {
                incr failed
                lappend problems "$name:$case passes but is listed in signoff/pending"
            } else {
                incr passed
            }
        } elseif {[dict exists $listed $name:$case]} {
            incr misses
            lappend problems "$name:$case fails as listed"
        } else {
            incr failed
            lappend problems "$name:$case failed"
        }
    }
    if {![regexp {Total\s+\d+} $output] || ($status && !$seen)} {
        incr failed
        lappend problems "$name did not run to its end"
    }
}
foreach problem $problems {
    puts $problem
}
puts "$misses listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
