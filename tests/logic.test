source [file join [file dirname [info script]] setup.tcl]

set kit [nisense::config::kit]
set spice [dict get $kit spice]
set prefix [dict get $kit prefix]

proc kit_cell {name} {
    set netlist [nisense::netlist::read $::spice $::prefix$name $::kit]
    return [list $netlist [nisense::netlist::classify $netlist $::kit]]
}

proc case_cell {file cell} {
    set netlist [nisense::netlist::read [file join $::cases $file] $cell $::kit]
    return [list $netlist [nisense::netlist::classify $netlist $::kit]]
}

proc table_of {pair} {
    return [nisense::logic::table {*}$pair]
}

proc stages_of {pair} {
    return [nisense::stages::build {*}$pair]
}

# Rows of inputs then output, in counting order, to the output column. A row
# out of order is an error, so the literal tables below cannot drift.
proc column_of {inputs rows} {
    set count [llength $inputs]
    set width [expr {$count + 1}]
    set column {}
    set k 0
    for {set i 0} {$i < [llength $rows]} {incr i $width} {
        set row [lrange $rows $i [expr {$i + $width - 1}]]
        set bits {}
        for {set j 0} {$j < $count} {incr j} {
            lappend bits [expr {($k >> ($count - 1 - $j)) & 1}]
        }
        if {[lrange $row 0 end-1] ne $bits} {
            return -code error "row $k is out of order: $row"
        }
        lappend column [lindex $row end]
        incr k
    }
    if {$k != (1 << $count)} {
        return -code error "$k rows for $count inputs"
    }
    return $column
}

# A function text evaluated over every vector, to compare with a column.
proc column_from_function {inputs text} {
    set compiled [nisense::logic::compile $text]
    set column {}
    for {set k 0} {$k < (1 << [llength $inputs])} {incr k} {
        lappend column [nisense::logic::evaluate $compiled [nisense::logic::vector $inputs $k]]
    }
    return $column
}

proc arc_rows {arcs} {
    set rows {}
    foreach arc $arcs {
        lappend rows [list [dict get $arc input] [dict get $arc output] \
            [dict get $arc when] [dict get $arc timing_sense]]
    }
    return [lsort $rows]
}

# Arcs checked against a column. Each arc's output differs across its input
# under its side state in its sense, its `when` holds there only, and every
# input and side state where the output differs has an arc.
proc arcs_agree {inputs column arcs} {
    set count [llength $inputs]
    set sensitive 0
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {1 << ($count - 1 - $i)}]
        for {set k 0} {$k < (1 << $count)} {incr k} {
            if {!($k & $bit) && [lindex $column $k] ne [lindex $column [expr {$k | $bit}]]} {
                incr sensitive
            }
        }
    }
    if {$sensitive != [llength $arcs]} {
        return "[llength $arcs] arcs for $sensitive sensitive states"
    }
    foreach arc $arcs {
        set input [dict get $arc input]
        set side [dict get $arc side]
        set levels {}
        foreach level {0 1} {
            set k 0
            foreach name $inputs {
                set bit [expr {$name eq $input ? $level : [dict get $side $name]}]
                set k [expr {($k << 1) | $bit}]
            }
            lappend levels [lindex $column $k]
        }
        set sense [expr {$levels eq {0 1} ? "positive_unate"
                         : $levels eq {1 0} ? "negative_unate" : "none"}]
        if {$sense ne [dict get $arc timing_sense]} {
            return "[nisense::arcs::label $arc] is $sense in the table"
        }
        if {[dict get $arc when] ne ""} {
            set when [nisense::logic::compile [dict get $arc when]]
            set others [lsearch -all -inline -not -exact $inputs $input]
            for {set k 0} {$k < (1 << [llength $others])} {incr k} {
                set vector [nisense::logic::vector $others $k]
                if {[nisense::logic::evaluate $when $vector] != ($vector eq $side)} {
                    return "[nisense::arcs::label $arc] has a when that is not its side state"
                }
            }
        }
    }
    return agree
}

# Y under every vector at a pass limit, or the error code where it fails
proc evaluate_all {pair limit} {
    lassign $pair netlist roles
    set stages [nisense::stages::build $netlist $roles]
    set inputs [nisense::netlist::ports_of $roles input]
    set outcomes {}
    for {set k 0} {$k < (1 << [llength $inputs])} {incr k} {
        set vector [nisense::logic::vector $inputs $k]
        if {[catch {nisense::switch::evaluate $netlist $stages $vector $limit} values options]} {
            lappend outcomes [dict get $options -errorcode]
        } else {
            lappend outcomes [dict get $values Y]
        }
    }
    return $outcomes
}

# the error code and message of a script that should fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none $message]
    }
    return [list [dict get $options -errorcode] $message]
}

# a2111oi_1 pulls Y low through A1 and A2 in series, or B1, C1 or D1 alone
set a2111oi_inputs {A1 A2 B1 C1 D1}
set a2111oi_rows {
    0 0 0 0 0  1
    0 0 0 0 1  0
    0 0 0 1 0  0
    0 0 0 1 1  0
    0 0 1 0 0  0
    0 0 1 0 1  0
    0 0 1 1 0  0
    0 0 1 1 1  0
    0 1 0 0 0  1
    0 1 0 0 1  0
    0 1 0 1 0  0
    0 1 0 1 1  0
    0 1 1 0 0  0
    0 1 1 0 1  0
    0 1 1 1 0  0
    0 1 1 1 1  0
    1 0 0 0 0  1
    1 0 0 0 1  0
    1 0 0 1 0  0
    1 0 0 1 1  0
    1 0 1 0 0  0
    1 0 1 0 1  0
    1 0 1 1 0  0
    1 0 1 1 1  0
    1 1 0 0 0  0
    1 1 0 0 1  0
    1 1 0 1 0  0
    1 1 0 1 1  0
    1 1 1 0 0  0
    1 1 1 0 1  0
    1 1 1 1 0  0
    1 1 1 1 1  0
}

# mux2i_1 pulls Y low through S and A1, or through S inverted and A0
set mux2i_inputs {A0 A1 S}
set mux2i_rows {
    0 0 0  1
    0 0 1  1
    0 1 0  1
    0 1 1  0
    1 0 0  0
    1 0 1  1
    1 1 0  0
    1 1 1  0
}

# the literal tables themselves
test rows-1 {the literal tables are complete and in counting order} {
    list [column_of $a2111oi_inputs $a2111oi_rows] [column_of $mux2i_inputs $mux2i_rows]
} {{1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0} {1 1 1 0 0 1 0 0}}

test rows-2 {a row out of order is caught} -body {
    column_of {A B} {0 0 1  1 0 1  0 1 1  1 1 0}
} -returnCodes error -result {row 1 is out of order: 1 0 1}

test rows-3 {a missing row is caught} -body {
    column_of {A B} {0 0 1  0 1 1  1 0 1}
} -returnCodes error -result {3 rows for 2 inputs}

test vector-1 {the first input is the most significant bit} {
    list [nisense::logic::vector {A B C} 4] [nisense::logic::vector {A B C} 1] \
        [nisense::logic::vector {} 0]
} {{A 1 B 0 C 0} {A 0 B 0 C 1} {}}

# channel-connected stages
test stages-1 {the inverter is one stage} {
    stages_of [case_cell inv.spice inv_case]
} {stages {{nets Y devices {0 1} gates A from {}}} order 0 rails {VPWR 1 VGND 0} owner {Y 0}}

test stages-2 {a2111oi_1 is one stage of ten devices} {
    set stages [stages_of [kit_cell a2111oi_1]]
    set stage [lindex [dict get $stages stages] 0]
    list [llength [dict get $stages stages]] [dict get $stage nets] [dict get $stage devices] \
        [dict get $stage gates] [dict get $stage from] [dict get $stages rails]
} {1 {Y a_217_297# a_316_297# a_420_297# a_568_47#} {0 1 2 3 4 5 6 7 8 9} {A1 A2 B1 C1 D1} {} {VGND 0 VPWR 1}}

test stages-3 {mux2i_1 inverts S in a stage of its own, ordered first} {
    set stages [stages_of [kit_cell mux2i_1]]
    set rows {}
    foreach number [dict get $stages order] {
        set stage [lindex [dict get $stages stages] $number]
        set from [lmap source [dict get $stage from] {
            dict get [lindex [dict get $stages stages] $source] nets}]
        lappend rows [list [dict get $stage nets] [dict get $stage gates] $from]
    }
    set rows
} {{a_283_205# S {}} {{Y a_193_47# a_204_297# a_27_297# a_27_47#} {A0 A1 S a_283_205#} a_283_205#}}

test stages-4 {the TG XOR stage holds the pass gates and the A inverters and gates itself} {
    set stages [stages_of [case_cell xor_tg.spice xor_tg]]
    set rows {}
    foreach number [dict get $stages order] {
        set stage [lindex [dict get $stages stages] $number]
        set from [lmap source [dict get $stage from] {
            dict get [lindex [dict get $stages stages] $source] nets}]
        lappend rows [list [dict get $stage nets] [llength [dict get $stage devices]] \
            [dict get $stage gates] [lsort $from]]
    }
    set rows
} {{bn 2 B {}} {bp 2 bn bn} {{Y an ap} 8 {A an bn bp} {bn bp}}}

test stages-5 {each stage comes after every stage that drives its gates} {
    set results {}
    foreach pair [list [kit_cell mux2i_1] [case_cell xor_tg.spice xor_tg] \
            [case_cell solver.spice tinv_case] [kit_cell fa_2]] {
        set stages [stages_of $pair]
        set order [dict get $stages order]
        set good 1
        foreach number $order {
            foreach source [dict get [lindex [dict get $stages stages] $number] from] {
                if {[lsearch $order $source] >= [lsearch $order $number]} {
                    set good 0
                }
            }
        }
        lappend results [expr {$good && [lsort -integer $order] eq [lsort -integer [lsearch -all $order *]]}]
    }
    set results
} {1 1 1 1}

test stages-bad-1 {cross-coupled NAND gates form a loop} -body {
    stages_of [case_cell solver.spice latch_case]
} -returnCodes error -match glob -result {*/solver.spice:27: stages drive each other in a loop, so the cell is not combinational}

test stages-bad-2 {a gate net driven by nothing fails} -body {
    stages_of [case_cell solver.spice undriven_case]
} -returnCodes error -match glob -result {*/solver.spice:39: gate net loose is driven by nothing}

# ternary switch-level evaluation
test switch-1 {the inverter} {
    evaluate_all [case_cell inv.spice inv_case] {}
} {1 0}

test switch-2 {every net of the TG XOR under A=1 B=0} {
    lassign [case_cell xor_tg.spice xor_tg] netlist roles
    set values [nisense::switch::evaluate $netlist [nisense::stages::build $netlist $roles] {A 1 B 0}]
    lmap net {an ap bn bp Y} {dict get $values $net}
} {0 1 1 0 1}

test switch-multi-pass-1 {the TG XOR settles in three passes of its shared stage} {
    evaluate_all [case_cell xor_tg.spice xor_tg] 3
} {0 1 1 0}

test switch-multi-pass-2 {two passes are one short for every vector} {
    evaluate_all [case_cell xor_tg.spice xor_tg] 2
} {{NISENSE LIMIT} {NISENSE LIMIT} {NISENSE LIMIT} {NISENSE LIMIT}}

test switch-multi-pass-3 {the limit names the stage and the vector} {
    lassign [case_cell xor_tg.spice xor_tg] netlist roles
    failure {nisense::switch::evaluate $netlist [nisense::stages::build $netlist $roles] {A 0 B 1} 2}
} {{NISENSE LIMIT} {stage with Y, an, ap did not settle within 2 passes under A=0 B=1}}

test switch-multi-pass-4 {a plain inverter settles in two passes, counting the one that confirms} {
    list [evaluate_all [case_cell inv.spice inv_case] 2] [evaluate_all [case_cell inv.spice inv_case] 1]
} {{1 0} {{NISENSE LIMIT} {NISENSE LIMIT}}}

test switch-multi-pass-5 {the default limit lets the TG XOR settle} {
    evaluate_all [case_cell xor_tg.spice xor_tg] {}
} {0 1 1 0}

test switch-fight-1 {on paths to both rails are a fight} {
    lassign [case_cell solver.spice fight_case] netlist roles
    failure {nisense::switch::evaluate $netlist [nisense::stages::build $netlist $roles] {A 0 B 1}}
} {{NISENSE FIGHT} {rails fight on Y under A=0 B=1}}

test switch-fight-2 {the fight case drives, fights and floats} {
    evaluate_all [case_cell solver.spice fight_case] {}
} {1 {NISENSE FIGHT} Z 0}

test switch-float-1 {a floating gate leaves the output unknown} {
    lassign [case_cell solver.spice float_gate_case] netlist roles
    set stages [nisense::stages::build $netlist $roles]
    set low [nisense::switch::evaluate $netlist $stages {A 0}]
    set high [nisense::switch::evaluate $netlist $stages {A 1}]
    list [dict get $low n] [dict get $low Y] [dict get $high n] [dict get $high Y]
} {1 0 Z X}

test switch-float-2 {the enabled inverter floats while EN is low} {
    evaluate_all [case_cell solver.spice tinv_case] {}
} {Z 1 Z 0}

test switch-conduction-1 {device states for every gate level} {
    lmap {type gate} {nmos 1 nmos 0 nmos X nmos Z pmos 1 pmos 0 pmos X pmos Z} {
        nisense::switch::conduction $type $gate
    }
} {on off x x off on x x}

# truth tables
test table-a2111oi-1 {a2111oi_1 against its literal table} {
    set table [table_of [kit_cell a2111oi_1]]
    list [dict get $table inputs] [dict get $table outputs] \
        [expr {[dict get $table columns Y] eq [column_of $a2111oi_inputs $a2111oi_rows]}]
} {{A1 A2 B1 C1 D1} Y 1}

test table-mux2i-1 {mux2i_1 against its literal table} {
    set table [table_of [kit_cell mux2i_1]]
    list [dict get $table inputs] [dict get $table outputs] \
        [expr {[dict get $table columns Y] eq [column_of $mux2i_inputs $mux2i_rows]}]
} {{A0 A1 S} Y 1}

test table-cases-1 {inverter, NAND2 and TG XOR} {
    lmap {file cell} {inv.spice inv_case nand2.spice nand2_case xor_tg.spice xor_tg} {
        dict get [table_of [case_cell $file $cell]] columns Y
    }
} {{1 0} {1 1 1 0} {0 1 1 0}}

test table-two-outputs-1 {fa_2 gives both outputs of a full adder} {
    set table [table_of [kit_cell fa_2]]
    list [dict get $table inputs] [dict get $table outputs] \
        [dict get $table columns COUT] [dict get $table columns SUM]
} {{A B CIN} {COUT SUM} {0 0 0 1 0 1 1 1} {0 1 1 0 1 0 0 1}}

test table-bad-1 {an unknown output level fails} -body {
    table_of [case_cell solver.spice float_gate_case]
} -returnCodes error -result {float_gate_case: Y is X under A=1}

test table-bad-2 {a fight stops the table} {
    lindex [failure {table_of [case_cell solver.spice fight_case]}] 0
} {NISENSE FIGHT}

test table-bad-3 {a latch has no table} -body {
    table_of [case_cell solver.spice latch_case]
} -returnCodes error -match glob -result {*: stages drive each other in a loop, so the cell is not combinational}

# a NOR of N inputs, written to a scratch file
proc nor_cell {count} {
    set inputs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend inputs I$i
    }
    set lines [list ".subckt nor$count [join $inputs] VGND VNB VPB VPWR Y"]
    set above VPWR
    for {set i 0} {$i < $count} {incr i} {
        set below [expr {$i == $count - 1 ? "Y" : "p$i"}]
        lappend lines "XP$i $below I$i $above VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" \
            "XN$i Y I$i VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
        set above $below
    }
    lappend lines .ends
    set path [file join [scratch logic-nor$count] nor$count.spice]
    nisense::util::write_file $path [join $lines \n]\n
    set netlist [nisense::netlist::read $path nor$count $::kit]
    return [list $netlist [nisense::netlist::classify $netlist $::kit]]
}

test table-limit-1 {twelve inputs are handled} {
    set column [dict get [table_of [nor_cell 12]] columns Y]
    list [llength $column] [lindex $column 0] [lsort -unique [lrange $column 1 end]]
} {4096 1 0}

test table-limit-2 {thirteen inputs are refused} -body {
    table_of [nor_cell 13]
} -returnCodes error -result {nor13 has 13 inputs, at most 12 are handled}

# functions found from the tables
test function-a2111oi-1 {a2111oi_1 function reproduces the literal table} {
    set functions [nisense::logic::functions [table_of [kit_cell a2111oi_1]]]
    set text [dict get $functions Y function]
    list [expr {[column_from_function $a2111oi_inputs $text] eq [column_of $a2111oi_inputs $a2111oi_rows]}] \
        [dict exists $functions Y three_state] [dict keys $functions]
} {1 0 Y}

test function-a2111oi-2 {a2111oi_1 function text} {
    dict get [nisense::logic::functions [table_of [kit_cell a2111oi_1]]] Y function
} {(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)}

test function-mux2i-1 {mux2i_1 function reproduces the literal table} {
    set text [dict get [nisense::logic::functions [table_of [kit_cell mux2i_1]]] Y function]
    expr {[column_from_function $mux2i_inputs $text] eq [column_of $mux2i_inputs $mux2i_rows]}
} 1

test function-mux2i-2 {mux2i_1 function text} {
    dict get [nisense::logic::functions [table_of [kit_cell mux2i_1]]] Y function
} {(!A0&!S) | (!A1&S)}

test function-cases-1 {inverter, NAND2 and TG XOR function texts} {
    lmap {file cell} {inv.spice inv_case nand2.spice nand2_case xor_tg.spice xor_tg} {
        dict get [nisense::logic::functions [table_of [case_cell $file $cell]]] Y function
    }
} {!A {!A | !B} {(!A&B) | (A&!B)}}

test function-cases-2 {inverter, NAND2 and TG XOR functions evaluate to their tables} {
    lmap {file cell expected} {
        inv.spice inv_case {1 0}  nand2.spice nand2_case {1 1 1 0}  xor_tg.spice xor_tg {0 1 1 0}
    } {
        set table [table_of [case_cell $file $cell]]
        expr {[column_from_function [dict get $table inputs] \
            [dict get [nisense::logic::functions $table] Y function]] eq $expected}
    }
} {1 1 1}

test function-three-state-1 {the enabled inverter has a function and a three_state} {
    nisense::logic::functions [table_of [case_cell solver.spice tinv_case]]
} {Y {function !A three_state !EN}}

test function-two-outputs-1 {fa_2 functions evaluate to a full adder} {
    set table [table_of [kit_cell fa_2]]
    set functions [nisense::logic::functions $table]
    list [column_from_function {A B CIN} [dict get $functions COUT function]] \
        [column_from_function {A B CIN} [dict get $functions SUM function]]
} {{0 0 0 1 0 1 1 1} {0 1 1 0 1 0 0 1}}

# Quine-McCluskey
test minimise-1 {a don't-care widens the only term} {
    list [nisense::logic::minimise {A B C} {7} {6}] [nisense::logic::minimise {A B C} {7}]
} {A&B A&B&C}

test minimise-2 {don't-cares reduce a function to one literal} {
    list [nisense::logic::minimise {A B C} {1 3} {5 7}] [nisense::logic::minimise {A B C} {1 3}]
} {C !A&C}

test minimise-3 {don't-cares are never forced on} {
    list [nisense::logic::minimise {A B C} {} {1 2 3}] \
        [nisense::logic::minimise {A B C} {0} {7}]
} {0 !A&!B&!C}

test minimise-4 {the constant functions} {
    list [nisense::logic::minimise {A B C} {}] [nisense::logic::minimise {A B C} {0 1 2 3 4 5 6 7}] \
        [nisense::logic::minimise {A B} {0 1} {2 3}] [nisense::logic::minimise {} {0}]
} {0 1 1 1}

test minimise-5 {a cyclic function with no essential prime needs three terms} {
    set text [nisense::logic::minimise {A B C} {0 1 2 5 6 7}]
    list [llength [split $text |]] [column_from_function {A B C} $text]
} {3 {1 1 1 0 0 1 1 1}}

test minimise-6 {the function of four inputs with don't-cares covers its table} {
    set on {4 8 10 11 12 15}
    set dontcare {9 14}
    set text [nisense::logic::minimise {A B C D} $on $dontcare]
    set column [column_from_function {A B C D} $text]
    set wrong {}
    for {set k 0} {$k < 16} {incr k} {
        if {$k in $dontcare} {
            continue
        }
        if {[lindex $column $k] != ($k in $on)} {
            lappend wrong $k
        }
    }
    list $wrong [llength [split $text |]]
} {{} 3}

test primes-1 {a two-input OR has the primes B {1 2} and A {2 1}} {
    lsort [nisense::logic::primes 2 {1 2 3} {}]
} {{1 2} {2 1}}

test cost-1 {fewer terms win, then fewer literals, in either order} {
    list [nisense::logic::better {2 9} {3 2}] [nisense::logic::better {3 2} {2 9}] \
        [nisense::logic::better {2 3} {2 4}] [nisense::logic::better {2 4} {2 3}] \
        [nisense::logic::better {2 3} {2 3}] [nisense::logic::better {5 5} {}]
} {1 0 1 0 0 1}

test cost-2 {terms and literals of a cover} {
    nisense::logic::cost 3 {{0 1} {6 0} {0 7}}
} {3 5}

test check-1 {a correct function passes the check} {
    nisense::logic::check {A B} {0 1 1 0} {function {(!A&B) | (A&!B)}} Y
} {}

test check-2 {a wrong function is caught} -body {
    nisense::logic::check {A B} {0 1 1 0} {function {A&B}} Y
} -returnCodes error -result {function of Y disagrees with its table at A=0 B=1}

test check-3 {a floating vector without a three_state is caught} -body {
    nisense::logic::check {A EN} {Z 1 Z 0} {function !A} Y
} -returnCodes error -result {function of Y disagrees with its table at A=0 EN=0}

test check-4 {a three_state on a driven vector is caught} -body {
    nisense::logic::check {A EN} {0 1 1 0} {function {(!A&EN) | (A&!EN)} three_state !EN} Y
} -returnCodes error -result {function of Y disagrees with its table at A=0 EN=0}

test check-5 {a function wrong only on the last vector is caught} -body {
    nisense::logic::check {A B} {1 1 1 0} {function 1} Y
} -returnCodes error -result {function of Y disagrees with its table at A=1 B=1}

# Liberty expressions
proc truth {text inputs} {
    return [column_from_function $inputs $text]
}

test compile-1 {not, and, or, xor} {
    list [truth !A A] [truth A&B {A B}] [truth A|B {A B}] [truth A^B {A B}]
} {{1 0} {0 0 0 1} {0 1 1 1} {0 1 1 0}}

test compile-2 {the other spellings of and, or and not} {
    list [truth {A*B} {A B}] [truth {A B} {A B}] [truth {A+B} {A B}] [truth {A'} A] \
        [truth {(A&B)'} {A B}] [truth {A''} A]
} {{0 0 0 1} {0 0 0 1} {0 1 1 1} {1 0} {1 1 1 0} {0 1}}

test compile-3 {and binds tighter than xor, and xor tighter than or} {
    list [truth {A|B&C} {A B C}] [truth {A^B&C} {A B C}] [truth {A|B^C} {A B C}]
} {{0 0 0 1 1 1 1 1} {0 0 0 1 1 1 1 0} {0 1 1 0 1 1 1 1}}

test compile-4 {parentheses override precedence} {
    list [truth {(A|B)&C} {A B C}] [truth {!(A|B)} {A B}] [truth {((A))} A]
} {{0 0 0 1 0 1 0 1} {1 0 0 0} {0 1}}

test compile-5 {constants} {
    list [truth 1 A] [truth 0 A] [truth {A|1} A] [truth {A&0} A]
} {{1 1} {0 0} {1 1} {0 0}}

test compile-6 {bus pins} {
    set compiled [nisense::logic::compile {D[0]&!D[1]}]
    lmap vector {{D[0] 1 D[1] 0} {D[0] 1 D[1] 1} {D[0] 0 D[1] 0}} {
        nisense::logic::evaluate $compiled $vector
    }
} {1 0 0}

test compile-bad-1 {garbled expressions fail} {
    lmap text {{A &} {(A|B} {A|)} {&A} {A#B} {} {A B)} {!} {A^}} {
        catch {nisense::logic::compile $text}
    }
} {1 1 1 1 1 1 1 1 1}

test compile-bad-2 {the message names the expression and the token} -body {
    nisense::logic::compile {A#B}
} -returnCodes error -result {cannot read function "A#B" at "#"}

test compile-bad-3 {unbalanced parentheses are named} -body {
    nisense::logic::compile {(A|B}
} -returnCodes error -result {unbalanced parentheses in "(A|B"}

test evaluate-bad-1 {a pin missing from the vector fails} -body {
    nisense::logic::evaluate [nisense::logic::compile A&C] {A 1 B 1}
} -returnCodes error -match glob -result {*no such element in array*}

# timing arcs
test arcs-a2111oi-1 {a2111oi_1 has eleven arcs} {
    set arcs [nisense::arcs::find [table_of [kit_cell a2111oi_1]]]
    set counts {}
    foreach arc $arcs {
        dict incr counts [dict get $arc input]
    }
    list [llength $arcs] $counts
} {11 {A1 1 A2 1 B1 3 C1 3 D1 3}}

test arcs-a2111oi-2 {a2111oi_1 arcs, with when and sense} {
    arc_rows [nisense::arcs::find [table_of [kit_cell a2111oi_1]]]
} [lsort {
    {A1 Y A2&!B1&!C1&!D1 negative_unate}
    {A2 Y A1&!B1&!C1&!D1 negative_unate}
    {B1 Y !A1&!A2&!C1&!D1 negative_unate}
    {B1 Y !A1&A2&!C1&!D1 negative_unate}
    {B1 Y A1&!A2&!C1&!D1 negative_unate}
    {C1 Y !A1&!A2&!B1&!D1 negative_unate}
    {C1 Y !A1&A2&!B1&!D1 negative_unate}
    {C1 Y A1&!A2&!B1&!D1 negative_unate}
    {D1 Y !A1&!A2&!B1&!C1 negative_unate}
    {D1 Y !A1&A2&!B1&!C1 negative_unate}
    {D1 Y A1&!A2&!B1&!C1 negative_unate}
}]

test arcs-a2111oi-3 {a2111oi_1 arcs agree with the literal table} {
    arcs_agree $a2111oi_inputs [column_of $a2111oi_inputs $a2111oi_rows] \
        [nisense::arcs::find [table_of [kit_cell a2111oi_1]]]
} agree

test arcs-mux2i-1 {mux2i_1 arcs, with when and sense} {
    arc_rows [nisense::arcs::find [table_of [kit_cell mux2i_1]]]
} [lsort {
    {A0 Y !A1&!S negative_unate}
    {A0 Y A1&!S negative_unate}
    {A1 Y !A0&S negative_unate}
    {A1 Y A0&S negative_unate}
    {S Y !A0&A1 negative_unate}
    {S Y A0&!A1 positive_unate}
}]

test arcs-mux2i-2 {S is negative under one side state and positive under the other} {
    set senses {}
    foreach arc [nisense::arcs::find [table_of [kit_cell mux2i_1]]] {
        if {[dict get $arc input] eq "S"} {
            lappend senses [dict get $arc side] [dict get $arc timing_sense]
        }
    }
    set senses
} {{A0 0 A1 1} negative_unate {A0 1 A1 0} positive_unate}

test arcs-mux2i-3 {mux2i_1 arcs agree with the literal table} {
    arcs_agree $mux2i_inputs [column_of $mux2i_inputs $mux2i_rows] \
        [nisense::arcs::find [table_of [kit_cell mux2i_1]]]
} agree

test arcs-agree-1 {the arc check notices a missing arc} {
    set arcs [lrange [nisense::arcs::find [table_of [kit_cell mux2i_1]]] 0 end-1]
    arcs_agree $mux2i_inputs [column_of $mux2i_inputs $mux2i_rows] $arcs
} {5 arcs for 6 sensitive states}

test arcs-agree-2 {the arc check notices a wrong sense} {
    set arcs [nisense::arcs::find [table_of [kit_cell mux2i_1]]]
    lset arcs end [dict replace [lindex $arcs end] timing_sense negative_unate]
    arcs_agree $mux2i_inputs [column_of $mux2i_inputs $mux2i_rows] $arcs
} {S-Y@A0&!A1 is positive_unate in the table}

test arcs-cases-1 {inverter, NAND2 and TG XOR arcs} {
    lmap {file cell} {inv.spice inv_case nand2.spice nand2_case xor_tg.spice xor_tg} {
        arc_rows [nisense::arcs::find [table_of [case_cell $file $cell]]]
    }
} {{{A Y {} negative_unate}} {{A Y B negative_unate} {B Y A negative_unate}} {{A Y !B positive_unate} {A Y B negative_unate} {B Y !A positive_unate} {B Y A negative_unate}}}

test arcs-cases-2 {every case arc is combinational and agrees with its table} {
    lmap {file cell} {inv.spice inv_case nand2.spice nand2_case xor_tg.spice xor_tg} {
        set table [table_of [case_cell $file $cell]]
        set arcs [nisense::arcs::find $table]
        list [lsort -unique [lmap arc $arcs {dict get $arc timing_type}]] \
            [arcs_agree [dict get $table inputs] [dict get $table columns Y] $arcs]
    }
} {{combinational agree} {combinational agree} {combinational agree}}

test arcs-three-state-1 {an active-high enable gives enable and disable arcs under each side state} {
    set rows {}
    foreach arc [nisense::arcs::find [table_of [case_cell solver.spice tinv_case]]] {
        set row [list [dict get $arc input] [dict get $arc when] [dict get $arc timing_type] \
            [dict get $arc timing_sense]]
        if {[dict exists $arc input_edge]} {
            lappend row [dict get $arc input_edge] [dict get $arc level]
        }
        lappend rows $row
    }
    lsort $rows
} {{A EN combinational negative_unate} {EN !A three_state_disable negative_unate fall 1} {EN !A three_state_enable positive_unate rise 1} {EN A three_state_disable negative_unate fall 0} {EN A three_state_enable positive_unate rise 0}}

test arcs-label-1 {labels with and without a side state} {
    set inverter [lindex [nisense::arcs::find [table_of [case_cell inv.spice inv_case]]] 0]
    set mux [lindex [nisense::arcs::find [table_of [kit_cell mux2i_1]]] end]
    list [nisense::arcs::label $inverter] [nisense::arcs::label $mux]
} {A-Y S-Y@A0&!A1}

test stages-rail-short-1 {a transistor across the rails fails at its line} -body {
    stages_of [case_cell solver.spice rail_short_case]
} -returnCodes error -match glob -result {*solver.spice:*: device XS joins the two rails}

# the other four cells of the library

# fa_2: COUT is the majority of A, B and CIN, SUM their parity
set fa_inputs {A B CIN}
set fa_cout_rows {
    0 0 0  0
    0 0 1  0
    0 1 0  0
    0 1 1  1
    1 0 0  0
    1 0 1  1
    1 1 0  1
    1 1 1  1
}
set fa_sum_rows {
    0 0 0  0
    0 0 1  1
    0 1 0  1
    0 1 1  0
    1 0 0  1
    1 0 1  0
    1 1 0  0
    1 1 1  1
}

# xnor3_1: X is high when an even number of A, B and C are high
set xnor3_inputs {A B C}
set xnor3_rows {
    0 0 0  1
    0 0 1  0
    0 1 0  0
    0 1 1  1
    1 0 0  0
    1 0 1  1
    1 1 0  1
    1 1 1  0
}

# o2bb2ai_4: Y = !((!A1_N | !A2_N) & (B1 | B2))
set o2bb2ai_inputs {A1_N A2_N B1 B2}
set o2bb2ai_rows {
    0 0 0 0  1
    0 0 0 1  0
    0 0 1 0  0
    0 0 1 1  0
    0 1 0 0  1
    0 1 0 1  0
    0 1 1 0  0
    0 1 1 1  0
    1 0 0 0  1
    1 0 0 1  0
    1 0 1 0  0
    1 0 1 1  0
    1 1 0 0  1
    1 1 0 1  1
    1 1 1 0  1
    1 1 1 1  1
}

# ebufn_8: Z follows A while TE_B is low and floats while it is high
set ebufn_inputs {A TE_B}
set ebufn_rows {
    0 0  0
    0 1  Z
    1 0  1
    1 1  Z
}

# arcs of one output only
proc arcs_of {arcs output} {
    set kept {}
    foreach arc $arcs {
        if {[dict get $arc output] eq $output} {
            lappend kept $arc
        }
    }
    return $kept
}

# side states a input, counted by input and sense
proc state_counts {arcs} {
    set counts {}
    foreach arc $arcs {
        dict incr counts "[dict get $arc input] [dict get $arc timing_type] [dict get $arc timing_sense]"
    }
    return [lsort -stride 2 $counts]
}

test table-fa-1 {fa_2 has two outputs, each against its literal table} {
    set table [table_of [kit_cell fa_2]]
    list [dict get $table inputs] [dict get $table outputs] \
        [expr {[dict get $table columns COUT] eq [column_of $fa_inputs $fa_cout_rows]}] \
        [expr {[dict get $table columns SUM] eq [column_of $fa_inputs $fa_sum_rows]}]
} {{A B CIN} {COUT SUM} 1 1}

test table-xnor3-1 {xnor3_1 and its pass gates against the literal table} {
    set table [table_of [kit_cell xnor3_1]]
    list [dict get $table inputs] [dict get $table outputs] \
        [expr {[dict get $table columns X] eq [column_of $xnor3_inputs $xnor3_rows]}]
} {{A B C} X 1}

test table-o2bb2ai-1 {o2bb2ai_4 against its literal table} {
    set table [table_of [kit_cell o2bb2ai_4]]
    list [dict get $table inputs] [dict get $table outputs] \
        [expr {[dict get $table columns Y] eq [column_of $o2bb2ai_inputs $o2bb2ai_rows]}]
} {{A1_N A2_N B1 B2} Y 1}

test table-ebufn-1 {ebufn_8 floats where the literal table says Z} {
    set table [table_of [kit_cell ebufn_8]]
    list [dict get $table inputs] [dict get $table outputs] \
        [expr {[dict get $table columns Z] eq [column_of $ebufn_inputs $ebufn_rows]}]
} {{A TE_B} Z 1}

test function-four-1 {functions of the four cells evaluate back to their literal tables} {
    set results {}
    foreach {cell output inputs rows} [list \
            fa_2 COUT $fa_inputs $fa_cout_rows fa_2 SUM $fa_inputs $fa_sum_rows \
            xnor3_1 X $xnor3_inputs $xnor3_rows o2bb2ai_4 Y $o2bb2ai_inputs $o2bb2ai_rows] {
        set function [dict get [nisense::logic::functions [table_of [kit_cell $cell]]] $output function]
        lappend results [expr {[column_from_function $inputs $function] eq [column_of $inputs $rows]}]
    }
    set results
} {1 1 1 1}

test function-four-2 {the strings of today's functions} {
    set strings {}
    foreach cell {fa_2 xnor3_1 o2bb2ai_4 ebufn_8} {
        lappend strings $cell [nisense::logic::functions [table_of [kit_cell $cell]]]
    }
    set strings
} {fa_2 {COUT {function {(A&B) | (A&CIN) | (B&CIN)}} SUM {function {(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)}}} xnor3_1 {X {function {(!A&!B&!C) | (!A&B&C) | (A&!B&C) | (A&B&!C)}}} o2bb2ai_4 {Y {function {(!B1&!B2) | (A1_N&A2_N)}}} ebufn_8 {Z {function A three_state TE_B}}}

test arcs-fa-1 {fa_2: two side states an input on COUT and four on SUM} {
    set arcs [nisense::arcs::find [table_of [kit_cell fa_2]]]
    list [state_counts [arcs_of $arcs COUT]] [state_counts [arcs_of $arcs SUM]]
} {{{A combinational positive_unate} 2 {B combinational positive_unate} 2 {CIN combinational positive_unate} 2} {{A combinational negative_unate} 2 {A combinational positive_unate} 2 {B combinational negative_unate} 2 {B combinational positive_unate} 2 {CIN combinational negative_unate} 2 {CIN combinational positive_unate} 2}}

test arcs-fa-2 {fa_2 arcs agree with the literal tables, output by output} {
    set arcs [nisense::arcs::find [table_of [kit_cell fa_2]]]
    list [arcs_agree $fa_inputs [column_of $fa_inputs $fa_cout_rows] [arcs_of $arcs COUT]] \
        [arcs_agree $fa_inputs [column_of $fa_inputs $fa_sum_rows] [arcs_of $arcs SUM]]
} {agree agree}

test arcs-xnor3-1 {xnor3_1: four side states an input, two of each sense} {
    state_counts [nisense::arcs::find [table_of [kit_cell xnor3_1]]]
} {{A combinational negative_unate} 2 {A combinational positive_unate} 2 {B combinational negative_unate} 2 {B combinational positive_unate} 2 {C combinational negative_unate} 2 {C combinational positive_unate} 2}

test arcs-xnor3-2 {xnor3_1 arcs, with when and sense} {
    arc_rows [nisense::arcs::find [table_of [kit_cell xnor3_1]]]
} [lsort {
    {A X !B&!C negative_unate} {A X !B&C positive_unate} {A X B&!C positive_unate} {A X B&C negative_unate}
    {B X !A&!C negative_unate} {B X !A&C positive_unate} {B X A&!C positive_unate} {B X A&C negative_unate}
    {C X !A&!B negative_unate} {C X !A&B positive_unate} {C X A&!B positive_unate} {C X A&B negative_unate}
}]

test arcs-xnor3-3 {xnor3_1 arcs agree with the literal table} {
    arcs_agree $xnor3_inputs [column_of $xnor3_inputs $xnor3_rows] \
        [nisense::arcs::find [table_of [kit_cell xnor3_1]]]
} agree

test arcs-o2bb2ai-1 {o2bb2ai_4 arcs, with when and sense} {
    arc_rows [nisense::arcs::find [table_of [kit_cell o2bb2ai_4]]]
} [lsort {
    {A1_N Y A2_N&!B1&B2 positive_unate} {A1_N Y A2_N&B1&!B2 positive_unate} {A1_N Y A2_N&B1&B2 positive_unate}
    {A2_N Y A1_N&!B1&B2 positive_unate} {A2_N Y A1_N&B1&!B2 positive_unate} {A2_N Y A1_N&B1&B2 positive_unate}
    {B1 Y !A1_N&!A2_N&!B2 negative_unate} {B1 Y !A1_N&A2_N&!B2 negative_unate} {B1 Y A1_N&!A2_N&!B2 negative_unate}
    {B2 Y !A1_N&!A2_N&!B1 negative_unate} {B2 Y !A1_N&A2_N&!B1 negative_unate} {B2 Y A1_N&!A2_N&!B1 negative_unate}
}]

test arcs-o2bb2ai-2 {o2bb2ai_4 arcs agree with the literal table} {
    arcs_agree $o2bb2ai_inputs [column_of $o2bb2ai_inputs $o2bb2ai_rows] \
        [nisense::arcs::find [table_of [kit_cell o2bb2ai_4]]]
} agree

test arcs-ebufn-1 {ebufn_8: A under TE_B low, and TE_B enabling on its fall and disabling on its rise} {
    set rows {}
    foreach arc [nisense::arcs::find [table_of [kit_cell ebufn_8]]] {
        set row [list [dict get $arc input] [dict get $arc when] [dict get $arc timing_type] \
            [dict get $arc timing_sense]]
        if {[dict exists $arc input_edge]} {
            lappend row [dict get $arc input_edge] [dict get $arc level]
        }
        lappend rows $row
    }
    lsort $rows
} {{A !TE_B combinational positive_unate} {TE_B !A three_state_disable positive_unate rise 0} {TE_B !A three_state_enable negative_unate fall 0} {TE_B A three_state_disable positive_unate rise 1} {TE_B A three_state_enable negative_unate fall 1}}

test arcs-listing-1 {the listing names every function and arc of a cell} {
    set table [table_of [kit_cell ebufn_8]]
    nisense::arcs::listing sky130_fd_sc_hd__ebufn_8 [nisense::logic::functions $table] \
        [lrange [nisense::arcs::find $table] 0 1]
} {cell sky130_fd_sc_hd__ebufn_8
  Z function "A"
  Z three_state "TE_B"
  A      -> Z      combinational       positive_unate  when "!TE_B"
  TE_B   -> Z      three_state_enable  negative_unate  when "!A"
}

cleanupTests
