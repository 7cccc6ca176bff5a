source [file join [file dirname [info script]] setup.tcl]

# The disable bench's probe on ebufn_8 (A=1, TE_B rising, Z held at half the
# supply) at the kit's slews. It holds the case of the second plan review: at
# slow inputs the pull-up is cut off before the input reaches its threshold,
# so the delay to the last fall of the current through 10% is negative.

proc probe_lines {} {
    set kit [nisense::config::kit]
    set deck [string map [list @MODELS@ [dict get $kit models] @SPICE@ [dict get $kit spice]] \
        [nisense::util::slurp [file join $::cases probe_disable_ebufn_8.sp]]]
    set folder [scratch disable-probe]
    nisense::util::write_file [file join $folder deck.sp] $deck
    nisense::util::write_file [file join $folder .spiceinit] $::nisense::pool::spiceinit
    set ::env(OMP_NUM_THREADS) 1
    set output [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
    set lines {}
    foreach {line slew first last} [regexp -all -line -inline \
            {^slew (\S+) i0=\S+ first=(\S+) last=(\S+) ramp_start=\S+$} $output] {
        lappend lines [list $slew $first $last]
    }
    if {[llength $lines] != 4} {
        return -code error "the probe printed [llength $lines] of 4 lines: $output"
    }
    return $lines
}

test disable-probe-1 {the 1-to-Z delay of ebufn_8 is positive at 10 ps and negative at 651 ps and 1.5 ns} {
    set signs {}
    foreach line [probe_lines] {
        lassign $line slew first last
        puts [format "ebufn_8 A=1 disable probe: slew %.4g ns, last fall through 10%% at %+.1f ps" \
            [expr {$slew * 1e9}] [expr {$last * 1e12}]]
        lappend signs [expr {$last > 0 ? "+" : "-"}]
    }
    set signs
} {+ + - -}

cleanupTests
