source [file join [file dirname [info script]] setup.tcl]

set length_patch [file join $::tests faults length_doubled.patch]
set kit [nisense::config::kit]
set cell sky130_fd_sc_hd__a2111oi_1
set renamed [file join $::cases fault_a2111oi_1_renamed.spice]

proc source_copy {name} {
    set folder [scratch $name]
    file copy [file join $::root src] [file join $folder src]
    return $folder
}

# Applied with -p1 as make fault-shift applies it. --batch keeps patch from
# asking a question and --forward refuses a patch that looks applied already,
# so any hunk that does not apply fails the exec.
proc apply_patch {folder patch} {
    exec patch -p1 --forward --batch -d $folder -i $patch
}

# The netlist of CELL in SPICE as emitted by the package under FOLDER/src.
# The child refuses to emit when it loaded any other copy of the package.
proc emit_in {folder spice cell} {
    set script [file join $folder emit.tcl]
    set channel [open $script w]
    puts $channel {
        lassign $argv source spice cell kit
        set auto_path [linsert $auto_path 0 $source]
        package require nisense
        if {$::nisense::root ne [file dirname $source]} {
            error "loaded nisense from $::nisense::root"
        }
        puts -nonewline [nisense::netlist::emit [nisense::netlist::read $spice $cell $kit]]
    }
    close $channel
    return [exec -keepnewline [info nameofexecutable] $script [file join $folder src] $spice $cell $::kit]
}

proc emit_here {spice cell} {
    return [nisense::netlist::emit [nisense::netlist::read $spice $cell $::kit]]
}

# Every device line that differs, as name, gate, model, l before and after,
# and whether l exactly doubled. A line that differs in more than l fails.
proc length_changes {before after} {
    set old [split $before \n]
    set new [split $after \n]
    if {[llength $old] != [llength $new]} {
        return -code error "emits have [llength $old] and [llength $new] lines"
    }
    set changes {}
    foreach a $old b $new {
        if {$a eq $b} {
            continue
        }
        if {![regexp {\ml=(\S+)} $a -> la] || ![regexp {\ml=(\S+)} $b -> lb]
                || [regsub {\ml=\S+} $a l= ] ne [regsub {\ml=\S+} $b l= ]} {
            return -code error "changed in more than l: $a / $b"
        }
        lassign [split $b] name drain gate source bulk model
        lappend changes [list $name $gate $model $la $lb [expr {$lb == 2 * $la}]]
    }
    return $changes
}

proc device_line {text name} {
    return [lsearch -inline -glob [split $text \n] "$name *"]
}

test faults-length-1 {the length patch doubles l of the D1 pfet of the kit's a2111oi_1 alone} {
    set folder [source_copy faults-length-kit]
    apply_patch $folder $length_patch
    set spice [dict get $kit spice]
    length_changes [emit_here $spice $cell] [emit_in $folder $spice $cell]
} {{X4 D1 sky130_fd_pr__pfet_01v8_hvt 0.15 0.3 1}}

test faults-length-2 {with the devices renamed, the patch still picks the D1 pfet (X8) and not X4} {
    set folder [source_copy faults-length-renamed]
    apply_patch $folder $length_patch
    set clean [emit_here $renamed $cell]
    list [lrange [split [device_line $clean X4]] 2 5] \
        [length_changes $clean [emit_in $folder $renamed $cell]]
} {{A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt} {{X8 D1 sky130_fd_pr__pfet_01v8_hvt 0.15 0.3 1}}}

test faults-length-3 {the patch fails on a netlist.tcl whose emit loop has changed} -body {
    set folder [source_copy faults-length-context]
    set path [file join $folder src netlist.tcl]
    set text [nisense::util::slurp $path]
    set channel [open $path w]
    puts -nonewline $channel [string map {{lappend settings $key=[num $number]} {lappend settings $key=$number}} $text]
    close $channel
    apply_patch $folder $length_patch
} -returnCodes error -match glob -result {*1 out of 1 hunk FAILED*}

test faults-length-4 {a missing patch file fails} -body {
    apply_patch [source_copy faults-length-missing] [file join $::tests faults no_such.patch]
} -returnCodes error -match glob -result {*Can't open patch file*no_such.patch*}

# the planted faults that signoff applies to a copy of the tree
proc fault_patches {} {
    set patches {}
    foreach line [split [nisense::util::slurp [file join $::root signoff nisense.toml]] \n] {
        if {[regexp {^patch = "([^"]+)"$} $line -> patch]} {
            lappend patches $patch
        }
    }
    return $patches
}

test faults-apply-1 {every planted fault of signoff/nisense.toml applies to the tree without a reject} {
    set results {}
    foreach patch [fault_patches] {
        set folder [scratch faults-apply]
        foreach name {src decks config} {
            file copy [file join $::root $name] [file join $folder $name]
        }
        lappend results [file tail $patch] [catch {apply_patch $folder [file join $::root $patch]}]
    }
    set results
} {length_doubled.patch 0 load_unit.patch 0 xnor3_parity.patch 0 ecsm_reversed.patch 0}

test faults-apply-2 {a planted fault whose context the tree no longer holds fails to apply} -body {
    set folder [source_copy faults-apply-stale]
    set path [file join $folder src liberty.tcl]
    set text [nisense::util::slurp $path]
    nisense::util::write_file $path [string map {{timing_sense : [dict get $group timing_sense]} {timing_sense : [dict get $group sense]}} $text]
    apply_patch $folder [file join $::tests faults xnor3_parity.patch]
} -returnCodes error -match glob -result {*FAILED*}

cleanupTests
