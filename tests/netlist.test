source [file join [file dirname [info script]] setup.tcl]

set kit [nisense::config::kit]
set spice [dict get $kit spice]
set prefix [dict get $kit prefix]

proc case_path {name} {
    return [file join $::cases $name]
}

proc read_case {file cell} {
    return [nisense::netlist::read [case_path $file] $cell $::kit]
}

# one device without its line number, the only field a round trip may change
proc device_row {device} {
    set row {}
    foreach key {name type model d g s b} {
        lappend row [dict get $device $key]
    }
    set params {}
    foreach key [lsort [dict keys [dict get $device params]]] {
        lappend params $key [expr {double([dict get $device params $key])}]
    }
    lappend row $params
    return $row
}

proc device_rows {netlist} {
    set rows {}
    foreach device [dict get $netlist devices] {
        lappend rows [device_row $device]
    }
    return $rows
}

proc device_named {netlist name} {
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq $name} {
            return [device_row $device]
        }
    }
    return -code error "no device $name"
}

proc parasitic_rows {netlist} {
    set rows {}
    foreach cap [dict get $netlist parasitics] {
        lappend rows [list [dict get $cap name] [dict get $cap plus] \
            [dict get $cap minus] [expr {double([dict get $cap value])}]]
    }
    return $rows
}

# parse, emit, write, parse again
proc round_trip {netlist name} {
    set path [file join [scratch netlist-$name] $name.spice]
    nisense::util::write_file $path [nisense::netlist::emit $netlist]
    return [nisense::netlist::read $path [dict get $netlist cell] $::kit]
}

proc same_netlist {first second} {
    foreach key {cell ports} {
        if {[dict get $first $key] ne [dict get $second $key]} {
            return "$key differs: [dict get $first $key] / [dict get $second $key]"
        }
    }
    if {[device_rows $first] ne [device_rows $second]} {
        return "devices differ"
    }
    if {[parasitic_rows $first] ne [parasitic_rows $second]} {
        return "parasitics differ"
    }
    return same
}

proc close_to {value expected} {
    return [expr {abs($value - $expected) <= 1e-12 * max(1.0, abs($expected))}]
}

# numbers with engineering suffixes
test util-number-1 {the kit's widths and lengths} {
    list [nisense::util::spice_number 650000u] [nisense::util::spice_number 1e+06u] \
        [nisense::util::spice_number 150000u]
} {0.65 1.0 0.15}

test util-number-2 {every suffix, in either case} {
    set results {}
    foreach {text expected} {
        2.5meg 2.5e6  2.5MEG 2.5e6  1mil 25.4e-6  3t 3e12  3g 3e9  3k 3e3
        3m 3e-3  3M 3e-3  3u 3e-6  3n 3e-9  3p 3e-12  3f 3e-15  3a 3e-18
        10pF 1e-11  1meter 1e-3  .5n 5e-10  -2k -2e3  +4 4.0  1E3 1e3  7 7.0
    } {
        lappend results [close_to [nisense::util::spice_number $text] $expected]
    }
    lsort -unique $results
} 1

test util-number-3 {milli and mega are told apart} {
    expr {[nisense::util::spice_number 1m] < [nisense::util::spice_number 1meg]}
} 1

test util-number-4 {an unknown suffix fails} -body {
    nisense::util::spice_number 650000q
} -returnCodes error -result {unknown suffix in number: 650000q}

test util-number-5 {text that is no number fails} -body {
    set failures 0
    foreach text {abc {} 1.2.3 u 1e+ --1 {1 u}} {
        incr failures [catch {nisense::util::spice_number $text}]
    }
    set failures
} -result 7

test util-num-1 {the shortest text that reads back the same} {
    list [nisense::util::num 0.65] [nisense::util::num 1.0] [nisense::util::num 1e-15] \
        [nisense::util::num [expr {0.1 + 0.2}]] [nisense::util::num -2.5e6]
} {0.65 1 1e-15 0.3 -2500000}

test util-is-number-1 {plain decimal numbers} {
    lmap text {1.5 -2e-3 .5 5. 1.8000000000 +7 1E+06} {nisense::util::is_number $text}
} {1 1 1 1 1 1 1}

test util-is-number-2 {text with a unit or no digits} {
    lmap text {1.5V {} abc 1e . nan inf 650000u {1 2} 0x10} {nisense::util::is_number $text}
} {0 0 0 0 0 0 0 0 0 0}

test util-slurp-1 {a missing file fails naming it} -body {
    nisense::util::slurp [case_path nokit__missing.spice]
} -returnCodes error -match glob -result {cannot read */tests/cases/nokit__missing.spice}

test util-write-1 {a written file reads back and leaves no temporary} {
    set folder [scratch util-write]
    set path [file join $folder deeper here.txt]
    nisense::util::write_file $path "one\ntwo\n"
    list [nisense::util::slurp $path] [glob -nocomplain -tails -directory [file dirname $path] *]
} [list "one\ntwo\n" here.txt]

test util-fail-1 {an input error names the file and line} -body {
    catch {nisense::util::fail_at some.spice 12 "a message"} message options
    list $message [dict get $options -errorcode]
} -result {{some.spice:12: a message} {NISENSE INPUT some.spice 12}}

# kit and corner configuration
test config-kit-1 {kit paths are made absolute below PDK_ROOT} {
    set results {}
    foreach key {spice lef liberty_dir models} {
        set path [dict get $kit $key]
        lappend results [expr {[file pathtype $path] eq "absolute"
            && [string first [nisense::config::pdk_root] $path] == 0
            && [file exists $path]}]
    }
    set results
} {1 1 1 1}

test config-kit-2 {the kit's names, supplies and device types} {
    list [dict get $kit name] [dict get $kit prefix] [dict merge {} [dict get $kit supplies]] \
        [dict get $kit devices sky130_fd_pr__nfet_01v8] \
        [dict get $kit devices sky130_fd_pr__pfet_01v8_hvt]
} {sky130_fd_sc_hd sky130_fd_sc_hd__ {VPWR power VGND ground VPB nwell VNB pwell} nmos pmos}

test config-corner-1 {the tt corner names its kit Liberty} {
    set corner [nisense::config::corner tt]
    list [dict get $corner name] [dict get $corner process] [file tail [dict get $corner liberty]] \
        [file exists [dict get $corner liberty]]
} {tt tt sky130_fd_sc_hd__tt_025C_1v80.lib 1}

test config-corner-2 {an unknown corner fails naming it} -body {
    nisense::config::corner nokit
} -returnCodes error -result {unknown corner nokit (known: tt)}

test config-load-1 {a missing configuration file fails} -body {
    nisense::config::load nokit
} -returnCodes error -match glob -result {cannot read */config/nokit.tcl}

test config-root-1 {an empty PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
} -body {
    nisense::config::kit
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test config-root-2 {an unset PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    nisense::config::pdk_root
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test config-cells-1 {the characterised sample is part of the library} {
    set library [nisense::config::cells library]
    lmap cell [nisense::config::cells characterised] {expr {$cell in $library}}
} {1 1 1 1 1 1 1 1}

# reading the inverter case
test read-inv-1 {cell, ports and line, asked in another case} {
    set netlist [read_case inv.spice INV_CASE]
    list [dict get $netlist cell] [dict get $netlist ports] [dict get $netlist line] \
        [file tail [dict get $netlist file]]
} {inv_case {A Y VPWR VGND VPB VNB} 4 inv.spice}

test read-inv-2 {devices take the port spelling, the kit's model name and plain numbers} {
    device_rows [read_case inv.spice inv_case]
} {{Xp1 pmos sky130_fd_pr__pfet_01v8_hvt Y A VPWR VPB {l 0.15 w 1.0}} {xn1 nmos sky130_fd_pr__nfet_01v8 Y A VGND VNB {l 0.15 w 0.65}}}

test read-inv-3 {a device keeps the line it starts on} {
    lmap device [dict get [read_case inv.spice inv_case] devices] {dict get $device line}
} {5 7}

test read-inv-4 {the wiring capacitance is kept apart from the devices} {
    set netlist [read_case inv.spice inv_case]
    list [parasitic_rows $netlist] [dict get [lindex [dict get $netlist parasitics] 0] line]
} {{{Cwire Y VGND 2.1e-16}} 9}

# reading the NAND2 case
test read-nand2-1 {parameters, brace expressions and continuations} {
    device_rows [read_case nand2.spice nand2_case]
} {{X1 pmos sky130_fd_pr__pfet_01v8_hvt Y A VPWR VPB {l 0.15 w 1.0}} {X2 pmos sky130_fd_pr__pfet_01v8_hvt VPWR B Y VPB {l 0.15 w 1.0}} {X3 nmos sky130_fd_pr__nfet_01v8 Y A mid VNB {l 0.15 w 0.65}} {X4 nmos sky130_fd_pr__nfet_01v8 mid B VGND VNB {l 0.15 w 0.65}}}

test read-nand2-2 {continued devices keep their first line} {
    lmap device [dict get [read_case nand2.spice nand2_case] devices] {dict get $device line}
} {9 10 13 15}

test read-xor-1 {the TG XOR reads twelve devices} {
    set netlist [read_case xor_tg.spice xor_tg]
    list [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [device_named $netlist XT1P]
} {{A B VGND VNB VPB VPWR Y} 12 {XT1P pmos sky130_fd_pr__pfet_01v8_hvt an bn Y VPB {l 0.15 w 1.0}}}

# reading the kit
test read-kit-1 {a2111oi_1 from the kit netlist} {
    set netlist [nisense::netlist::read $spice ${prefix}a2111oi_1 $kit]
    list [dict get $netlist cell] [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [device_named $netlist X2] [device_named $netlist X6]
} {sky130_fd_sc_hd__a2111oi_1 {A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y} 10 {X2 pmos sky130_fd_pr__pfet_01v8_hvt a_316_297# B1 a_420_297# VPB {l 0.15 w 1.0}} {X6 nmos sky130_fd_pr__nfet_01v8 a_568_47# A2 VGND VNB {l 0.15 w 0.65}}}

test read-kit-2 {mux2i_1 from the kit netlist} {
    set netlist [nisense::netlist::read $spice ${prefix}mux2i_1 $kit]
    list [dict get $netlist ports] [llength [dict get $netlist devices]] [device_named $netlist X4]
} {{A0 A1 S VGND VNB VPB VPWR Y} 10 {X4 pmos sky130_fd_pr__pfet_01v8_hvt a_204_297# a_283_205# VPWR VPB {l 0.15 w 1.0}}}

test read-kit-3 {a cell of another kit name is not in the kit netlist} -body {
    nisense::netlist::read $spice nokit__inv_1 $kit
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd.spice: no subcircuit nokit__inv_1}

test read-kit-4 {a cell name is matched whole, not as a prefix} -body {
    nisense::netlist::read $spice ${prefix}a2111oi $kit
} -returnCodes error -match glob -result {*: no subcircuit sky130_fd_sc_hd__a2111oi}

test read-kit-5 {a kit without the hvt pfet does not know the cell's model} -body {
    set narrow $kit
    dict unset narrow devices sky130_fd_pr__pfet_01v8_hvt
    nisense::netlist::read $spice ${prefix}a2111oi_1 $narrow
} -returnCodes error -match regexp -result {sky130_fd_sc_hd\.spice:\d+: device X2 has unknown model sky130_fd_pr__pfet_01v8_hvt$}

# missing and garbled netlists
test read-bad-1 {a missing file fails} -body {
    read_case nokit__missing.spice inv_case
} -returnCodes error -match glob -result {cannot read */tests/cases/nokit__missing.spice}

test read-bad-2 {a .subckt with no .ends fails at its own line} -body {
    read_case bad_no_ends.spice open_case
} -returnCodes error -match glob -result {*/bad_no_ends.spice:8: .subckt open_case has no .ends}

test read-bad-3 {the open .subckt spoils the good cell before it} -body {
    read_case bad_no_ends.spice good_case
} -returnCodes error -match glob -result {*/bad_no_ends.spice:8: .subckt open_case has no .ends}

test read-bad-4 {a .subckt opened inside an open one fails} -body {
    read_case bad_nested.spice good_case
} -returnCodes error -match glob -result {*/bad_nested.spice:7: .subckt inside .subckt open_case (opened at line 3)}

test read-bad-5 {an .ends with no .subckt fails at its line} -body {
    read_case bad_orphan_ends.spice good_case
} -returnCodes error -match glob -result {*/bad_orphan_ends.spice:8: .ends without .subckt}

test read-bad-duplicate-1 {a cell defined twice fails at the second definition} -body {
    read_case bad_duplicate.spice twice_case
} -returnCodes error -match glob -result {*/bad_duplicate.spice:13: subcircuit twice_case is defined again (first at line 3)}

test read-bad-duplicate-2 {the other cell of that file reads} {
    llength [dict get [read_case bad_duplicate.spice other_case] devices]
} 2

test read-bad-6 {a continuation with nothing to continue fails} -body {
    read_case bad_continuation.spice good_case
} -returnCodes error -match glob -result {*/bad_continuation.spice:2: continuation line with nothing to continue}

test read-bad-7 {the good cell beside the faulty ones reads} {
    llength [dict get [read_case bad_devices.spice good_case] devices]
} 2

test read-bad-8 {three terminals fail at the device's first line} -body {
    read_case bad_devices.spice three_terminals_case
} -returnCodes error -match glob -result {*/bad_devices.spice:11: device X2 has 3 terminals, a transistor needs 4}

test read-bad-9 {five terminals fail} -body {
    read_case bad_devices.spice five_terminals_case
} -returnCodes error -match glob -result {*/bad_devices.spice:17: device X2 has 5 terminals, a transistor needs 4}

test read-bad-10 {an unknown model fails naming it} -body {
    read_case bad_devices.spice unknown_model_case
} -returnCodes error -match glob -result {*/bad_devices.spice:22: device X2 has unknown model nokit__nfet}

test read-bad-11 {a device with nothing after its name fails} -body {
    read_case bad_devices.spice no_model_case
} -returnCodes error -match glob -result {*/bad_devices.spice:27: device X2 has no model}

test read-bad-12 {an element other than a transistor or capacitor fails} -body {
    read_case bad_devices.spice resistor_case
} -returnCodes error -match glob -result {*/bad_devices.spice:33: unsupported element R1}

test read-bad-13 {a transistor without a width fails} -body {
    read_case bad_devices.spice no_width_case
} -returnCodes error -match glob -result {*/bad_devices.spice:38: device X2 has no w}

test read-bad-14 {a zero width fails} -body {
    read_case bad_devices.spice zero_width_case
} -returnCodes error -match glob -result {*/bad_devices.spice:43: device X2 has w=0.0}

test read-bad-15 {a small positive width reads} {
    set row [device_named [read_case bad_devices.spice small_width_case] X2]
    list [lrange $row 0 6] [close_to [dict get [lindex $row 7] w] 1e-6]
} {{X2 nmos sky130_fd_pr__nfet_01v8 Y A VGND VNB} 1}

test read-bad-16 {a number with an unknown suffix fails at its line} -body {
    read_case bad_devices.spice bad_number_case
} -returnCodes error -match glob -result {*/bad_devices.spice:53: unknown suffix in number: 650000q}

test read-bad-17 {a capacitor with three nodes fails} -body {
    read_case bad_devices.spice three_node_cap_case
} -returnCodes error -match glob -result {*/bad_devices.spice:59: capacitor C1 needs two nodes and a value}

test read-bad-18 {a cell with no transistors fails at its .subckt} -body {
    read_case bad_devices.spice empty_case
} -returnCodes error -match glob -result {*/bad_devices.spice:62: subcircuit empty_case has no transistors}

test read-bad-19 {an expression that cannot be evaluated fails} -body {
    set path [file join [scratch netlist-expression] expression.spice]
    nisense::util::write_file $path [join {
        ".subckt expression_case A VGND VNB VPB VPWR Y"
        "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={nowhere*2} l=150000u"
        "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
        ".ends"
    } \n]\n
    nisense::netlist::read $path expression_case $kit
} -returnCodes error -match glob -result {*/expression.spice:2: cannot evaluate {nowhere*2}}

# parse, emit and parse again
test emit-1 {the inverter case is written with plain numbers} {
    nisense::netlist::emit [read_case inv.spice inv_case]
} ".subckt inv_case A Y VPWR VGND VPB VNB
Xp1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xn1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cwire Y VGND 2.1e-16
.ends
"

test round-trip-1 {a2111oi_1 from the kit} {
    set netlist [nisense::netlist::read $spice ${prefix}a2111oi_1 $kit]
    same_netlist $netlist [round_trip $netlist a2111oi_1]
} same

test round-trip-2 {mux2i_1 from the kit} {
    set netlist [nisense::netlist::read $spice ${prefix}mux2i_1 $kit]
    same_netlist $netlist [round_trip $netlist mux2i_1]
} same

test round-trip-3 {each case netlist} {
    set results {}
    foreach {file cell} {
        inv.spice inv_case  nand2.spice nand2_case  xor_tg.spice xor_tg
        solver.spice fight_case  solver.spice tinv_case  solver.spice latch_case
    } {
        set netlist [read_case $file $cell]
        lappend results $cell [same_netlist $netlist [round_trip $netlist $cell]]
    }
    set results
} {inv_case same nand2_case same xor_tg same fight_case same tinv_case same latch_case same}

test round-trip-4 {the comparison notices a changed device} {
    set netlist [read_case nand2.spice nand2_case]
    set devices [dict get $netlist devices]
    lset devices 3 [dict replace [lindex $devices 3] g A]
    same_netlist $netlist [dict replace $netlist devices $devices]
} {devices differ}

# port roles from the netlist alone
test classify-1 {a2111oi_1} {
    nisense::netlist::classify [nisense::netlist::read $spice ${prefix}a2111oi_1 $kit] $kit
} {A1 input A2 input B1 input C1 input D1 input VGND ground VNB pwell VPB nwell VPWR power Y output}

test classify-2 {mux2i_1} {
    nisense::netlist::classify [nisense::netlist::read $spice ${prefix}mux2i_1 $kit] $kit
} {A0 input A1 input S input VGND ground VNB pwell VPB nwell VPWR power Y output}

test classify-3 {the case netlists} {
    set results {}
    foreach {file cell} {inv.spice inv_case nand2.spice nand2_case xor_tg.spice xor_tg} {
        lappend results [nisense::netlist::classify [read_case $file $cell] $kit]
    }
    set results
} {{A input Y output VPWR power VGND ground VPB nwell VNB pwell} {A input B input VGND ground VNB pwell VPB nwell VPWR power Y output} {A input B input VGND ground VNB pwell VPB nwell VPWR power Y output}}

test classify-4 {both latch outputs gate the other side and are outputs} {
    nisense::netlist::classify [read_case solver.spice latch_case] $kit
} {SN input RN input VGND ground VNB pwell VPB nwell VPWR power Q output QN output}

test classify-5 {ports_of keeps the port order} {
    set roles [nisense::netlist::classify [nisense::netlist::read $spice ${prefix}a2111oi_1 $kit] $kit]
    list [nisense::netlist::ports_of $roles input] [nisense::netlist::ports_of $roles output] \
        [nisense::netlist::ports_of $roles nokit]
} {{A1 A2 B1 C1 D1} Y {}}

test classify-bad-1 {a port that reaches no device fails} -body {
    nisense::netlist::classify [read_case bad_ports.spice dangling_case] $kit
} -returnCodes error -match glob -result {*/bad_ports.spice:3: port B reaches no device}

test classify-bad-2 {a cell without the power port fails} -body {
    nisense::netlist::classify [read_case bad_ports.spice no_power_case] $kit
} -returnCodes error -match glob -result {*/bad_ports.spice:8: no power port}

test classify-bad-3 {a cell without the ground port fails} -body {
    nisense::netlist::classify [read_case bad_ports.spice no_ground_case] $kit
} -returnCodes error -match glob -result {*/bad_ports.spice:13: no ground port}

cleanupTests
