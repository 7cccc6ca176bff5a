source [file join [file dirname [info script]] setup.tcl]

# Targets of the Makefile, run on a copy of it in a scratch folder, whose
# build tree the test lays out.

proc make_in {folder args} {
    file copy -force [file join $::root Makefile] $folder
    set status 0
    if {[catch {exec make -s -C $folder {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "make did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

test make-rebuild-1 {make rebuild with no library built fails and says why} {
    lassign [make_in [scratch make-rebuild-1] rebuild] status output
    list [expr {$status != 0}] [string match "*no library under build/ci/lib or build/full/lib*" $output]
} {1 1}

test make-rebuild-2 {with the CI library built, make rebuild remakes it and only it} {
    set folder [scratch make-rebuild-2]
    file mkdir [file join $folder build ci lib]
    lassign [make_in $folder -n rebuild] status output
    list $status [string match "*characterise --scope ci *" $output] \
        [string match "*characterise --scope full *" $output]
} {0 1 0}

cleanupTests
