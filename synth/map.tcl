# Maps a design onto the library and proves the netlist equal to it with the
# Liberty's function models. fa_2 and ebufn_8 are placed by extract_fa,
# tribuf and techmaps, since ABC takes only single-output cells without
# high impedance, and ABC maps the rest. With NISENSE_MAP_MODE prove, a
# netlist written before is proved without mapping.

set root [file dirname [file dirname [file normalize [info script]]]]

proc give_up {message} {
    puts stderr "map: $message"
    exit 1
}

proc captured {args} {
    return [yosys tee -s result.string {*}$args]
}

foreach name {NISENSE_MAP_LIBERTY NISENSE_MAP_DESIGN NISENSE_MAP_TOP NISENSE_MAP_NETLIST NISENSE_MAP_MODE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        give_up "$name is not set"
    }
}
set liberty [file normalize $::env(NISENSE_MAP_LIBERTY)]
set design [file normalize $::env(NISENSE_MAP_DESIGN)]
set top $::env(NISENSE_MAP_TOP)
set netlist [file normalize $::env(NISENSE_MAP_NETLIST)]
set mode $::env(NISENSE_MAP_MODE)
if {$mode ni {map prove}} {
    give_up "NISENSE_MAP_MODE must be map or prove, not $mode"
}
set inputs [list $liberty $design]
if {$mode eq "prove"} {
    lappend inputs $netlist
}
foreach path $inputs {
    if {![file isfile $path] || ![file readable $path]} {
        give_up "cannot read $path"
    }
}

# a path inside the tree as the tree names it
proc tree_name {path} {
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

yosys logger -nowarn {limited support for tri-state logic}

# The default script of abc -liberty maps with &nf, which crashes on a
# library without a buffer cell such as ours (Yosys reports ABC status B).
# The classic mapper is used instead. It maps each module for least delay
# and then recovers area only within the delay of the module's slowest output.
set abc_script {+strash;dch,-f;map}

if {$mode eq "map"} {
    # generic logic
    yosys read_liberty -lib $liberty
    yosys read_verilog $design
    yosys hierarchy -check -top $top
    yosys proc
    yosys tribuf
    yosys synth -top $top -noabc

    # cells ABC cannot place
    yosys extract_fa -fa
    yosys techmap -map [file join $root synth map_fa.v]
    yosys techmap -map [file join $root synth map_tbuf.v]
    yosys techmap
    yosys opt -fast

    # the rest by ABC, a module at a time
    yosys abc -liberty $liberty -script $abc_script
    yosys flatten -noscopeinfo
    yosys opt_clean -purge
    yosys hierarchy -check -top $top
    yosys select -assert-none {t:$*}

    file mkdir [file dirname $netlist]
    yosys write_verilog -noattr $netlist.body
    set channel [open $netlist.body r]
    set body [read $channel]
    close $channel
    file delete $netlist.body
    set channel [open $netlist w]
    puts -nonewline $channel "// Written by synth/map.tcl from [tree_name $liberty]\n$body"
    close $channel
    puts "map: wrote [tree_name $netlist]"
}

# The netlist is checked for unknown cells before the design is read, so
# that a module of the design can never stand in for a cell.
yosys design -reset
yosys read_liberty $liberty
yosys read_verilog $netlist
yosys hierarchy -check
yosys rename $top mapped
yosys read_verilog $design
yosys hierarchy -check
yosys rename $top rtl
yosys proc
yosys flatten -noscopeinfo

# ebufn_8's model as a multiplexer to z, as in prove_functions.tcl
yosys techmap -map [file join $root synth tribuf_map.v] {t:$tribuf}
yosys select -assert-none {t:$tribuf} {t:$_TBUF_}

# The sat pass takes a constant z for a plain 0, so floating nets are set
# to 0 for one proof and to 1 for a second one.
yosys design -save loaded
foreach level {zero one} {
    yosys design -load loaded
    yosys setundef -undriven -$level rtl mapped
    yosys miter -equiv -flatten -make_outputs rtl mapped miter
    set report [captured sat -prove trigger 0 -show-inputs -show-outputs miter]
    set reading [expr {$level eq "zero" ? 0 : 1}]
    if {[string first "SAT proof finished - no model found: SUCCESS!" $report] < 0} {
        set values {in {} gold {} gate {}}
        foreach line [split $report \n] {
            if {[regexp {^\s+\\(in|gold|gate)_(\S+)\s+\S+\s+\S+\s+(\S+)$} $line -> side pin bits]} {
                dict set values $side $pin $bits
            }
        }
        set outputs {}
        dict for {pin bits} [dict get $values gold] {
            if {[dict exists $values gate $pin] && [dict get $values gate $pin] ne $bits} {
                lappend outputs "$pin (design $bits, netlist [dict get $values gate $pin])"
            }
        }
        set inputs {}
        dict for {pin bits} [dict get $values in] {
            lappend inputs $pin=$bits
        }
        if {![llength $outputs]} {
            set outputs [list "no output that the report names"]
        }
        give_up "[tree_name $netlist] differs from $top of [tree_name $design] with floating read as $reading,\
            at [join $outputs {, }] for [join $inputs {, }]"
    }
    puts "map: proof SUCCESS with floating read as $reading"
}
puts "map: [tree_name $netlist] equals $top of [tree_name $design] under [tree_name $liberty]"
