# The mapping check: synth/map.tcl maps the design tests/cases/map/map_top.v
# onto a library and proves the netlist equal to the design with the
# library's function models. The census then requires an instance of every
# library cell in the netlist and none of any other cell.

namespace eval ::nisense::map {
    namespace import ::nisense::util::*
    variable yosys yosys
    variable top map_top
}

proc ::nisense::map::design {} {
    return [file join $::nisense::root tests cases map map_top.v]
}

# A path inside the tree as the tree names it.
proc ::nisense::map::tree_name {path} {
    set root [file normalize $::nisense::root]/
    set path [file normalize $path]
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

# Runs synth/map.tcl on LIBRARY in MODE (map writes NETLIST and proves it,
# prove proves a NETLIST written before), with its log in FOLDER. Returns
# the levels that floating nets were read as in the proofs that passed.
proc ::nisense::map::run {library netlist folder {mode map}} {
    variable yosys
    variable top
    if {[auto_execok $yosys] eq ""} {
        return -code error "$yosys is not on PATH"
    }
    if {![file isfile $library]} {
        return -code error "there is no library at $library"
    }
    file mkdir $folder
    set log [file join $folder map.log]
    file delete $log
    set inputs [dict create \
        NISENSE_MAP_LIBERTY [file normalize $library] \
        NISENSE_MAP_DESIGN [design] \
        NISENSE_MAP_TOP $top \
        NISENSE_MAP_NETLIST [file normalize $netlist] \
        NISENSE_MAP_MODE $mode]
    set command [list $yosys -q -l $log -c [file join $::nisense::root synth map.tcl]]
    lassign [run_tool $yosys $command $inputs] status text
    if {$status != 0} {
        if {[string trim $text] eq "" && [file readable $log]} {
            set text [slurp $log]
        }
        return -code error "synth/map.tcl exited with status $status (log [tree_name $log]):\
            [::nisense::pool::tail $text]"
    }

    # a run that prints no verdict is not a pass
    set levels {}
    foreach level {0 1} {
        if {[regexp -line "^map: proof SUCCESS with floating read as $level\$" $text]} {
            lappend levels $level
        }
    }
    if {[llength $levels] != 2 || ![regexp -line {^map: \S+ equals } $text]} {
        return -code error "synth/map.tcl ended without its verdict (log [tree_name $log]):\
            [::nisense::pool::tail $text]"
    }
    return $levels
}

# The instances of the netlist at PATH as {cell name} pairs. The netlist
# must be one module as write_verilog -noattr writes it, and a line of any
# other form fails.
proc ::nisense::map::instances {path} {
    set text [slurp $path]
    set name {(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)}
    set range {\[[0-9]+:[0-9]+\]}
    set state outside
    set modules 0
    set list {}
    set count 0
    foreach line [split $text \n] {
        incr count
        set trimmed [string trim $line]
        if {$trimmed eq "" || [regexp {^//} $trimmed] || [regexp {^/\*.*\*/$} $trimmed]} {
            continue
        }
        switch -- $state {
            outside {
                if {![regexp "^module ($name)\\s*\\((.*)\$" $trimmed -> module rest]} {
                    fail_at $path $count "does not parse: $trimmed"
                }
                if {[incr modules] > 1} {
                    fail_at $path $count "a second module $module, where the netlist must be one module"
                }
                set state [expr {[regexp {\);$} $rest] ? "body" : "header"}]
            }
            header {
                if {![regexp {^[A-Za-z0-9_$\\.\[\]:, ]*(\);)?$} $trimmed -> end]} {
                    fail_at $path $count "does not parse as a port list: $trimmed"
                }
                if {$end ne ""} {
                    set state body
                }
            }
            body {
                if {$trimmed eq "endmodule"} {
                    set state outside
                } elseif {[regexp "^(input|output|inout|wire|reg)\\s+(signed\\s+)?($range\\s+)?$name\\s*;\$" $trimmed]} {
                    continue
                } elseif {[regexp {^assign\s.*;$} $trimmed]} {
                    continue
                } elseif {[regexp "^($name)\\s+($name)\\s*\\(\$" $trimmed -> cell instance]} {
                    set pins 0
                    set state instance
                } else {
                    fail_at $path $count "does not parse: $trimmed"
                }
            }
            instance {
                if {[regexp {^\.[A-Za-z_][A-Za-z0-9_]*\(.*\),?$} $trimmed]} {
                    incr pins
                } elseif {$trimmed eq ");"} {
                    if {!$pins} {
                        fail_at $path $count "instance $instance of $cell has no pins"
                    }
                    lappend list [list $cell $instance]
                    set state body
                } else {
                    fail_at $path $count "does not parse as a pin of $instance: $trimmed"
                }
            }
        }
    }
    if {!$modules} {
        return -code error "$path holds no module"
    }
    if {$state ne "outside"} {
        return -code error "$path ends inside its module"
    }
    return $list
}

# Instances by cell in the netlist at PATH, in order of first appearance.
proc ::nisense::map::count {path} {
    set counts {}
    foreach pair [instances $path] {
        dict incr counts [lindex $pair 0]
    }
    return $counts
}

# Instances of each of CELLS in the netlist at PATH. A cell of CELLS
# without an instance fails, and so does an instance of any other cell.
proc ::nisense::map::census {path cells} {
    set counts [count $path]
    set missing {}
    foreach cell $cells {
        if {![dict exists $counts $cell]} {
            lappend missing $cell
        }
    }
    set foreign {}
    dict for {cell number} $counts {
        if {$cell ni $cells} {
            lappend foreign "$cell ($number)"
        }
    }
    set problems {}
    if {[llength $missing]} {
        lappend problems "no instance of [join $missing {, }]"
    }
    if {[llength $foreign]} {
        lappend problems "instances of cells outside the library: [join $foreign {, }]"
    }
    if {[llength $problems]} {
        return -code error "[tree_name $path]: [join $problems {; }]"
    }
    set ordered {}
    foreach cell $cells {
        dict set ordered $cell [dict get $counts $cell]
    }
    return $ordered
}

# The check of LIBRARY with CELLS, in FOLDER. Without NETLIST the design is
# mapped into FOLDER/mapped.v and proved, and with it that netlist is
# proved as it is. Either netlist then goes through the census.
proc ::nisense::map::check {library cells folder {netlist {}}} {
    set start [clock milliseconds]
    set mode prove
    if {$netlist eq ""} {
        set mode map
        set netlist [file join $folder mapped.v]
        file delete $netlist
    }
    set problems {}
    set levels {}
    set counts {}
    set counted 0
    set mapped 1
    try {
        set levels [run $library $netlist $folder $mode]
    } on error message {
        lappend problems "mapping and proof: $message"
        set mapped [expr {$mode eq "prove"}]
    }
    if {$mapped} {
        if {[catch {census $netlist $cells} message]} {
            lappend problems "census: $message"
        }
        if {[catch {count $netlist} counts]} {
            set counts {}
        } else {
            set counted 1
        }
    }
    return [dict create passed [expr {![llength $problems]}] library $library cells $cells \
        netlist $netlist mode $mode counted $counted counts $counts proof $levels problems $problems \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc ::nisense::map::report {result {command ""}} {
    set library [tree_name [dict get $result library]]
    set netlist [tree_name [dict get $result netlist]]
    set lines [list "# Yosys mapping ([file rootname [file tail $library]])" ""]
    if {$command ne ""} {
        lappend lines "Written by `$command` at [commit_words], from the library $library."
    } else {
        lappend lines "From the library $library."
    }
    if {[dict get $result mode] eq "map"} {
        lappend lines "synth/map.tcl maps [tree_name [design]] into $netlist and proves the netlist equal to the design with the library's function models."
    } else {
        lappend lines "synth/map.tcl proves $netlist, written before, equal to [tree_name [design]] with the library's function models."
    }
    lappend lines "The check needs an instance of every cell of the library and none of any other cell." "" \
        "| cell | instances |" "|---|---|"
    set counts [dict get $result counts]
    set cells [dict get $result cells]
    set placed 0
    foreach cell $cells {
        if {![dict get $result counted]} {
            lappend lines "| $cell | not counted |"
        } elseif {[dict exists $counts $cell]} {
            lappend lines "| $cell | [dict get $counts $cell] |"
            incr placed
        } else {
            lappend lines "| $cell | 0 MISSING |"
        }
    }
    dict for {cell number} $counts {
        if {$cell ni $cells} {
            lappend lines "| $cell | $number OUTSIDE THE LIBRARY |"
        }
    }
    lappend lines ""
    if {[dict get $result proof] eq {0 1}} {
        lappend lines "- proof: SUCCESS with floating nets read as 0 and as 1"
    } else {
        lappend lines "- proof: not passed"
    }
    lappend lines [format "- %d of %d library cells placed, %d problems, in %.1f s" \
        $placed [llength $cells] [llength [dict get $result problems]] [dict get $result seconds]]
    foreach problem [dict get $result problems] {
        lappend lines "- problem: [string map {\n " | "} $problem]"
    }
    lappend lines [expr {[dict get $result passed] ? "- MAP PASS" : "- MAP FAIL"}]
    return [join $lines \n]\n
}
