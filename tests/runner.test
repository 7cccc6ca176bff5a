source [file join [file dirname [info script]] setup.tcl]

# Case names as all.tcl counts them. Pending rows find a case by its name,
# so these run all.tcl on tiny test files in a scratch folder.

# FILES is a dict of file name to case names, each with pass or fail. The
# result is all.tcl's exit status, its problem lines and its count line.
proc run_all {folder files} {
    set folder [scratch alltcl/$folder]
    dict for {file cases} $files {
        set lines [list {package require tcltest 2} {namespace import ::tcltest::*} \
            {configure {*}$argv}]
        foreach {case outcome} $cases {
            lappend lines [list test $case {} {set x 1} [expr {$outcome eq "pass" ? 1 : 2}]]
        }
        lappend lines cleanupTests
        nisense::util::write_file [file join $folder $file] [join $lines \n]\n
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::tests all.tcl] -folder $folder 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "all.tcl did not run: $output"
        }
        set status [lindex $code 2]
    }
    set lines [split $output \n]
    return [list $status [lsearch -all -inline -regexp $lines {^alltcl_\S+\.test:\S+ }] \
        [lsearch -all -inline -regexp $lines {^\d+ passed, \d+ failed$}]]
}

test alltcl-names-1 {names that differ across two files pass} {
    run_all distinct {alltcl_one.test {alltcl-x-1 pass} alltcl_two.test {alltcl-x-2 pass}}
} {0 {} {{2 passed, 0 failed}}}

test alltcl-names-2 {a name given twice in one file fails, naming the file and case} {
    run_all within {alltcl_one.test {alltcl-x-1 pass alltcl-x-2 pass alltcl-x-1 pass}}
} {1 {{alltcl_one.test:alltcl-x-1 passed but repeats the name of alltcl_one.test:alltcl-x-1}} {{2 passed, 1 failed}}}

test alltcl-names-3 {a name given in two files fails, naming both files} {
    run_all across {alltcl_one.test {alltcl-x-1 pass alltcl-x-2 pass} alltcl_two.test {alltcl-x-3 pass alltcl-x-2 pass}}
} {1 {{alltcl_two.test:alltcl-x-2 passed but repeats the name of alltcl_one.test:alltcl-x-2}} {{3 passed, 1 failed}}}

test alltcl-names-4 {a repeat that fails is counted once, as the repeat} {
    run_all failing {alltcl_one.test {alltcl-x-1 pass} alltcl_two.test {alltcl-x-1 fail}}
} {1 {{alltcl_two.test:alltcl-x-1 failed but repeats the name of alltcl_one.test:alltcl-x-1}} {{1 passed, 1 failed}}}

cleanupTests
