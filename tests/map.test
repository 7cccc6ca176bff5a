source [file join [file dirname [info script]] setup.tcl]
if {![namespace exists ::nisense::map]} {
    source [file join $::root src map.tcl]
}

# The mapping check: the census of the committed netlist and its failures,
# and the proof of that netlist under the CI library.

set cells [nisense::config::cells library]
set mapped [file join $::cases map mapped_ci.v]
set ci_library [file join $::root build ci lib tt nisense__tt_025C_1v80.lib]

# A copy of the committed netlist in a scratch folder, with every FROM
# replaced by TO.
proc netlist_with {name from to} {
    set text [nisense::util::slurp $::mapped]
    if {[string first $from $text] < 0} {
        error "the committed netlist holds no $from"
    }
    set path [file join [scratch map-$name] mapped.v]
    nisense::util::write_file $path [string map [list $from $to] $text]
    return $path
}

proc census_message {path} {
    if {![catch {nisense::map::census $path $::cells} message]} {
        return passed
    }
    return $message
}

# the committed netlist
test map-committed-1 {the committed netlist was written by synth/map.tcl from the CI library} {
    set channel [open $mapped r]
    set line [gets $channel]
    close $channel
    set line
} {// Written by synth/map.tcl from build/ci/lib/tt/nisense__tt_025C_1v80.lib}

test map-census-1 {every library cell is placed in the committed netlist, fa_2 twice} {
    nisense::map::census $mapped $cells
} {sky130_fd_sc_hd__a2111oi_1 1 sky130_fd_sc_hd__mux2i_1 1 sky130_fd_sc_hd__fa_2 2 sky130_fd_sc_hd__xnor3_1 1 sky130_fd_sc_hd__o2bb2ai_4 1 sky130_fd_sc_hd__ebufn_8 1 sky130_fd_sc_hd__inv_1 1 sky130_fd_sc_hd__nand2_1 1}

# census failures
test map-census-2 {o2bb2ai_4 replaced by a2111oi_1 fails naming o2bb2ai_4 alone} {
    set path [netlist_with replaced "sky130_fd_sc_hd__o2bb2ai_4 " "sky130_fd_sc_hd__a2111oi_1 "]
    set message [census_message $path]
    list [string match "*no instance of sky130_fd_sc_hd__o2bb2ai_4" $message] \
        [regexp -all {sky130_fd_sc_hd__\w+} $message]
} {1 1}

test map-census-3 {both fa_2 instances replaced fails naming fa_2} {
    set path [netlist_with adders "sky130_fd_sc_hd__fa_2 " "sky130_fd_sc_hd__xnor3_1 "]
    string match "*no instance of sky130_fd_sc_hd__fa_2" [census_message $path]
} 1

test map-census-4 {an instance of a cell outside the library fails naming it} {
    set extra "  sky130_fd_sc_hd__buf_1 _extra_ (\n    .A(ia),\n    .X(y_inv)\n  );\nendmodule"
    set path [netlist_with foreign "endmodule" $extra]
    string match "*instances of cells outside the library: sky130_fd_sc_hd__buf_1 (1)" [census_message $path]
} 1

test map-census-5 {a missing netlist fails} {
    string match "cannot read *" [census_message [file join [scratch map-missing] mapped.v]]
} 1

test map-census-6 {a line that is not Verilog fails with its number} {
    set path [netlist_with garbled "  assign " "  assign this line was cut\n  assign "]
    regexp {mapped\.v:\d+: does not parse: assign this line was cut} [census_message $path]
} 1

test map-census-7 {a netlist cut off inside its module fails} {
    set path [netlist_with truncated "endmodule" ""]
    string match "*ends inside its module" [census_message $path]
} 1

test map-census-8 {an instance without pins fails} {
    set path [netlist_with empty "  sky130_fd_sc_hd__inv_1 _5_ (\n    .A(ia),\n    .Y(y_inv)\n  );" \
        "  sky130_fd_sc_hd__inv_1 _5_ (\n  );"]
    string match "*instance _5_ of sky130_fd_sc_hd__inv_1 has no pins" [census_message $path]
} 1

# the whole check, which fails rather than skips without the CI library
test map-check-1 {the committed netlist is proved equal to the design under the CI library} {
    set result [nisense::map::check $ci_library $cells [scratch map-check-1] $mapped]
    list [dict get $result passed] [dict get $result proof] [dict get $result problems]
} {1 {0 1} {}}

test map-check-2 {a netlist with swapped multiplexer inputs fails the proof} {
    set path [netlist_with swapped ".A0(mux_a0)" ".A0(mux_a1)"]
    set result [nisense::map::check $ci_library $cells [scratch map-check-2] $path]
    list [dict get $result passed] [dict get $result proof] \
        [string match "*at y_mux2i (design *, netlist *)*" [dict get $result problems]]
} {0 {} 1}

test map-check-3 {a bus driver that never floats fails the proof} {
    set path [netlist_with driven ".TE_B(bus_te_b)" ".TE_B(1'b0)"]
    set result [nisense::map::check $ci_library $cells [scratch map-check-3] $path]
    list [dict get $result passed] [string match "*at bus (design *, netlist *)*" [dict get $result problems]]
} {0 1}

test map-check-4 {a missing library fails before Yosys runs} {
    set result [nisense::map::check [file join $::root build no-such.lib] $cells [scratch map-check-4]]
    list [dict get $result passed] [dict get $result counted] [string match "*there is no library at *" [dict get $result problems]]
} {0 0 1}

test map-check-5 {a missing yosys fails} {
    set saved $nisense::map::yosys
    set nisense::map::yosys nisense-no-yosys
    try {
        set result [nisense::map::check $ci_library $cells [scratch map-check-5]]
    } finally {
        set nisense::map::yosys $saved
    }
    list [dict get $result passed] [string match "*nisense-no-yosys is not on PATH*" [dict get $result problems]]
} {0 1}

test map-check-6 {a census failure fails the check even when the proof passes} {
    set result [nisense::map::check $ci_library [lrange $cells 0 end-1] [scratch map-check-6] $mapped]
    list [dict get $result passed] [dict get $result proof] [dict get $result problems]
} {0 {0 1} {{census: tests/cases/map/mapped_ci.v: instances of cells outside the library: sky130_fd_sc_hd__nand2_1 (1)}}}

# report
test map-report-1 {the report of a passed check names its cells, proof and verdict} {
    set result [nisense::map::check $ci_library $cells [scratch map-report-1] $mapped]
    set text [nisense::map::report $result "bin/nisense map --scope ci --corner tt"]
    list [regexp {Written by `bin/nisense map --scope ci --corner tt` at commit \w+} $text] \
        [string match "*| sky130_fd_sc_hd__fa_2 | 2 |*" $text] \
        [string match "*- proof: SUCCESS with floating nets read as 0 and as 1*" $text] \
        [string match "*- MAP PASS\n" $text]
} {1 1 1 1}

test map-report-2 {the report of a failed census marks the missing cell} {
    set path [netlist_with report "sky130_fd_sc_hd__xnor3_1 " "sky130_fd_sc_hd__inv_1 "]
    set result [nisense::map::check $ci_library $cells [scratch map-report-2] $path]
    set text [nisense::map::report $result]
    list [string match "*| sky130_fd_sc_hd__xnor3_1 | 0 MISSING |*" $text] [string match "*- MAP FAIL\n" $text]
} {1 1}

cleanupTests
