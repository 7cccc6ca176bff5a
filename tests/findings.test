source [file join [file dirname [info script]] setup.tcl]

set shipped [dict get [nisense::config::corner tt] liberty]
set a2111oi [file join $::fixtures findings_a2111oi_1.lib]
set ebufn [file join $::fixtures findings_ebufn_8.lib]
set nokit [file join $::cases findings_nokit.lib]
set folder [scratch findings]

# our side of each kit cell, found once
set ours {}
foreach name {a2111oi_1 mux2i_1 ebufn_8} {
    dict set ours $name [nisense::findings::ours sky130_fd_sc_hd__$name]
}

# A case file with one piece of text replaced, in a scratch file. The text must
# occur exactly once, so that a test cannot change nothing.
proc variant {name base from to} {
    set text [nisense::util::slurp $base]
    set count [llength [regexp -all -inline -indices ***=$from $text]]
    if {$count != 1} {
        return -code error "$from occurs $count times in $base"
    }
    set path [file join $::folder $name]
    nisense::util::write_file $path [string map [list $from $to] $text]
    return $path
}

proc messages {name path} {
    set kit [nisense::findings::read_cell $path sky130_fd_sc_hd__$name]
    return [dict get [nisense::findings::compare [dict get $::ours $name] $kit] messages]
}

proc without_lines {messages} {
    set result {}
    foreach message $messages {
        lappend result [regsub -all {line \d+} $message {line N}]
    }
    return $result
}

# a2111oi_1 as the copy gives it, the three groups without when over several states
set grouping [list \
    {The kit's group `B1-Y` (combinational, negative_unate, line 50) has no when and covers three side states, where we have three groups of one side state each.} \
    {The kit's group `C1-Y` (combinational, negative_unate, line 55) has no when and covers three side states, where we have three groups of one side state each.} \
    {The kit's group `D1-Y` (combinational, negative_unate, line 60) has no when and covers three side states, where we have three groups of one side state each.}]

# the timing group of A1 to Y in the a2111oi_1 copy
set a1_group {                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";}

# reading

test findings-read-1 {pins and timing groups only, power groups and their when ignored} {
    set kit [nisense::findings::read_cell $a2111oi sky130_fd_sc_hd__a2111oi_1]
    set directions {}
    dict for {name pin} [dict get $kit pins] {
        lappend directions $name [dict get $pin direction]
    }
    set rows {}
    foreach group [dict get $kit timing] {
        lappend rows [list [dict get $group input] [dict get $group output] \
            [dict get $group timing_type] [dict get $group timing_sense] \
            [dict get $group when] [dict get $group line]]
    }
    list $directions [dict get $kit pins Y function] [dict get $kit pins Y function_line] $rows
} {{A1 input A2 input B1 input C1 input D1 input Y output} {(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)} 24 {{A1 Y combinational negative_unate {} 40} {A2 Y combinational negative_unate {} 45} {B1 Y combinational negative_unate {} 50} {C1 Y combinational negative_unate {} 55} {D1 Y combinational negative_unate {} 60}}}

test findings-read-2 {a timing group without timing_type is combinational} {
    set path [variant no_type.lib $a2111oi $a1_group \
        "                related_pin : \"A1\";\n                timing_sense : \"negative_unate\";"]
    set kit [nisense::findings::read_cell $path sky130_fd_sc_hd__a2111oi_1]
    dict get [lindex [dict get $kit timing] 0] timing_type
} combinational

test findings-read-3 {a related_pin naming two pins gives one group a pin} {
    set path [variant two_related.lib $a2111oi "related_pin : \"A1\";\n                timing_sense" \
        "related_pin : \"A1 A2\";\n                timing_sense"]
    set rows {}
    foreach group [dict get [nisense::findings::read_cell $path sky130_fd_sc_hd__a2111oi_1] timing] {
        lappend rows [dict get $group input]@[dict get $group line]
    }
    set rows
} {A1@40 A2@40 A2@45 B1@50 C1@55 D1@60}

test findings-read-4 {the shipped mux2i_1 has four timing groups, two of them from S} {
    set rows {}
    foreach group [dict get [nisense::findings::read_cell $shipped sky130_fd_sc_hd__mux2i_1] timing] {
        lappend rows [list [dict get $group input] [dict get $group timing_sense] [dict get $group when]]
    }
    set rows
} {{A0 negative_unate {}} {A1 negative_unate {}} {S negative_unate {}} {S positive_unate {}}}

test findings-read-5 {the shipped ebufn_8 gives three_state and both three-state types} {
    set kit [nisense::findings::read_cell $shipped sky130_fd_sc_hd__ebufn_8]
    set types {}
    foreach group [dict get $kit timing] {
        lappend types [dict get $group timing_type]
    }
    list [dict get $kit pins Z three_state] $types
} {(TE_B) {combinational three_state_enable three_state_disable}}

# reading errors

test findings-error-1 {a missing file fails with its name and line 0} -body {
    nisense::findings::read_cell [file join $::cases findings_none.lib] sky130_fd_sc_hd__a2111oi_1
} -returnCodes error -match glob -result {*/findings_none.lib:0: cannot read the file}

test findings-error-2 {a missing cell fails at the last line} -body {
    nisense::findings::read_cell $a2111oi sky130_fd_sc_hd__mux2i_1
} -returnCodes error -match glob -result {*/findings_a2111oi_1.lib:67: no cell sky130_fd_sc_hd__mux2i_1 up to the end of the file}

test findings-error-3 {a cell whose name only starts the same is missing} -body {
    nisense::findings::read_cell $a2111oi sky130_fd_sc_hd__a2111oi
} -returnCodes error -match glob -result {*/findings_a2111oi_1.lib:67: no cell sky130_fd_sc_hd__a2111oi up to*}

test findings-error-4 {a group left open inside the cell fails at that group} -body {
    nisense::findings::read_cell [file join $::cases findings_unbalanced.lib] sky130_fd_sc_hd__ebufn_8
} -returnCodes error -match glob -result "*/findings_unbalanced.lib:7: unbalanced braces, the \} at line 14 that closes group pin has another indent"

test findings-error-5 {an extra close inside the cell fails at the cell} -body {
    set path [variant extra_close.lib $ebufn "            direction : \"input\";\n        \}\n        pin (\"TE_B\")" \
        "            direction : \"input\";\n        \}\n        \}\n        pin (\"TE_B\")"]
    nisense::findings::read_cell $path sky130_fd_sc_hd__ebufn_8
} -returnCodes error -match glob -result "*/extra_close.lib:3: unbalanced braces, the \} at line 10 that closes group cell has another indent"

test findings-error-6 {a file that ends inside the cell fails at the open group} -body {
    set text [nisense::util::slurp $ebufn]
    set path [file join $folder cut.lib]
    nisense::util::write_file $path [string range $text 0 [string first "three_state :" $text]-1]
    nisense::findings::read_cell $path sky130_fd_sc_hd__ebufn_8
} -returnCodes error -match glob -result {*/cut.lib:13: group pin is not closed}

test findings-error-7 {braces that are unbalanced after the cell fail at the end of the file} -body {
    set path [variant library_open.lib $ebufn "    \}\n\}\n" "    \}\n"]
    nisense::findings::read_cell $path sky130_fd_sc_hd__ebufn_8
} -returnCodes error -match glob -result {*/library_open.lib:37: the braces of the file are unbalanced}

test findings-error-8 {an unterminated string fails at its line} -body {
    nisense::findings::read_cell [file join $::cases findings_string.lib] sky130_fd_sc_hd__ebufn_8
} -returnCodes error -match glob -result {*/findings_string.lib:12: string is not terminated}

test findings-error-9 {a function that cannot be read fails at its line} -body {
    set path [variant garbled.lib $a2111oi {(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)} {(!A1&!B1 | }]
    nisense::findings::read_cell $path sky130_fd_sc_hd__a2111oi_1
} -returnCodes error -match glob -result {*/garbled.lib:24: function of pin Y: *}

test findings-error-10 {a when that cannot be read fails at its line} -body {
    set path [variant bad_when.lib $nokit {when : "A";} {when : "A &";}]
    nisense::findings::read_cell $path nokit__andnot_1
} -returnCodes error -match glob -result {*/bad_when.lib:21: when of a timing group of pin X: *}

test findings-error-11 {a timing group without related_pin fails at the group} -body {
    set path [variant no_related.lib $a2111oi $a1_group \
        "                timing_sense : \"negative_unate\";\n                timing_type : \"combinational\";"]
    nisense::findings::read_cell $path sky130_fd_sc_hd__a2111oi_1
} -returnCodes error -match glob -result {*/no_related.lib:40: timing group of pin Y has no related_pin}

test findings-error-12 {a pin given twice fails at the second} -body {
    set path [variant twice.lib $a2111oi {pin ("A2")} {pin ("A1")}]
    nisense::findings::read_cell $path sky130_fd_sc_hd__a2111oi_1
} -returnCodes error -match glob -result {*/twice.lib:10: pin A1 is given twice}

test findings-error-13 {a string holding braces does not count as braces} {
    set path [variant braces_in_string.lib $ebufn {function : "(A)";} "function : \"(A)\"; comment : \"\{ \{ /*\";"]
    dict get [nisense::findings::read_cell $path sky130_fd_sc_hd__ebufn_8] pins Z function
} (A)

# functions

test findings-function-1 {the copy of a2111oi_1 gives only the grouping of B1, C1 and D1} {
    set kit [nisense::findings::read_cell $a2111oi sky130_fd_sc_hd__a2111oi_1]
    set result [nisense::findings::compare [dict get $ours a2111oi_1] $kit]
    expr {[dict get $result messages] eq $grouping
          && [dict get $result functions] eq "equal" && [dict get $result grouping] == 3
          && [dict get $result ours] == 11 && [dict get $result kit] == 5}
} 1

test findings-function-2 {an equal function written with ^ and factored is not reported} {
    expr {[messages a2111oi_1 [file join $::fixtures findings_a2111oi_1_rewritten.lib]] eq $grouping}
} 1

test findings-function-3 {an equal function with postfix ' and implicit & is not reported} {
    set path [variant postfix.lib $a2111oi {(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)} {(A1 A2)' (B1+C1+D1)'}]
    expr {[messages a2111oi_1 $path] eq $grouping}
} 1

test findings-function-4 {a function that differs names the count and the first vector} {
    set path [variant dropped.lib $a2111oi {(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)} {(!A1&!B1&!C1&!D1)}]
    lindex [messages a2111oi_1 $path] 0
} {The function of `Y` differs at 1 of 32 vectors (line 24), first at `A1&!A2&!B1&!C1&!D1` where we have 1 and the kit 0.}

test findings-function-5 {a three_state written in another form is not reported} {
    set path [variant three_state_form.lib $ebufn {three_state : "(TE_B)";} {three_state : "!(!TE_B)";}]
    llength [messages ebufn_8 $path]
} 2

test findings-function-6 {a three_state floating on the other vectors is reported} {
    set path [variant three_state_flipped.lib $ebufn {three_state : "(TE_B)";} {three_state : "!TE_B";}]
    lindex [messages ebufn_8 $path] 0
} {Whether `Z` floats differs at 4 of 4 vectors (line 20), first at `!A&!TE_B` where ours drives and the kit's floats.}

test findings-function-7 {a function differing only where the output floats is not reported} {
    set path [variant floating_function.lib $ebufn {function : "(A)";} {function : "A&!TE_B | TE_B";}]
    llength [messages ebufn_8 $path]
} 2

test findings-function-8 {a missing three_state is reported where we float} {
    set path [variant no_three_state.lib $ebufn {three_state : "(TE_B)";} {}]
    lindex [messages ebufn_8 $path] 0
} {Whether `Z` floats differs at 2 of 4 vectors (the kit gives no three_state), first at `!A&TE_B` where ours floats and the kit's drives.}

test findings-function-9 {an output without function is named and its arcs are left alone} {
    set path [variant no_function.lib $a2111oi {            function : "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)";
} {}]
    messages a2111oi_1 $path
} {{The kit gives no function for `Y` (line 22), so its arcs are not compared.}}

# pins

test findings-pins-1 {pins on one side only, and inputs that differ stop the comparison} {
    set path [variant renamed.lib $a2111oi {pin ("D1")} {pin ("E1")}]
    messages a2111oi_1 $path
} {{Pin `D1` (input) is ours only.} {Pin `E1` (line 19) is the kit's only.} {Functions and arcs are not compared because the inputs differ.}}

test findings-pins-2 {a direction that differs} {
    set path [variant inout.lib $a2111oi "direction : \"output\";" "direction : \"inout\";"]
    lindex [messages a2111oi_1 $path] 0
} {Pin `Y` is an output of ours and has direction `inout` in the kit (line 22).}

test findings-pins-3 {the summary says not compared when the inputs differ} {
    set path [variant renamed.lib $a2111oi {pin ("D1")} {pin ("E1")}]
    set kit [nisense::findings::read_cell $path sky130_fd_sc_hd__a2111oi_1]
    dict get [nisense::findings::compare [dict get $ours a2111oi_1] $kit] functions
} {not compared}

# arcs

test findings-arcs-1 {a flipped timing_sense is named with its side states} {
    set found [messages a2111oi_1 [file join $::fixtures findings_a2111oi_1_sense.lib]]
    lsearch -all -inline -not -exact $found [lindex $grouping 0]
} {{The kit's group `C1-Y` (combinational, negative_unate, line 55) has no when and covers three side states, where we have three groups of one side state each.} {The sense of `D1-Y` (combinational) at `!A1&!A2&!B1&!C1`, `!A1&A2&!B1&!C1` and `A1&!A2&!B1&!C1` is negative_unate for us and positive_unate in the kit.} {The kit's group `D1-Y` (combinational, positive_unate, line 60) has no when and covers three side states, where we have three groups of one side state each.}}

test findings-arcs-2 {a when on another side state leaves a group on each side with no counterpart} {
    messages mux2i_1 [file join $::fixtures findings_mux2i_1_when.lib]
} {{Our group `A0-Y@A1&!S` (combinational, negative_unate) has no counterpart in the kit.} {The kit's group `A0-Y@A1&S` (combinational, negative_unate, line 22) has no counterpart of ours.} {The kit's group `A1-Y` (combinational, negative_unate, line 28) has no when and covers two side states, where we have two groups of one side state each.}}

test findings-arcs-3 {the kit's S groups of each sense match ours one a side state} {
    set kit [nisense::findings::read_cell $shipped sky130_fd_sc_hd__mux2i_1]
    without_lines [dict get [nisense::findings::compare [dict get $ours mux2i_1] $kit] messages]
} {{The kit's group `A0-Y` (combinational, negative_unate, line N) has no when and covers two side states, where we have two groups of one side state each.} {The kit's group `A1-Y` (combinational, negative_unate, line N) has no when and covers two side states, where we have two groups of one side state each.}}

test findings-arcs-4 {a when over two states, one of them ours, names the other} {
    set path [variant wide_when.lib [file join $::fixtures findings_mux2i_1_when.lib] {when : "A1&S";} {when : "A1";}]
    messages mux2i_1 $path
} {{The kit covers `A0-Y` (combinational) at `A1&S`, which we do not.} {The kit's group `A1-Y` (combinational, negative_unate, line 28) has no when and covers two side states, where we have two groups of one side state each.}}

test findings-arcs-5 {a group of each sense without when over a unate arc claims the wrong one} {
    set path [variant both_senses.lib $a2111oi $a1_group \
        "$a1_group\n            \}\n            timing () \{\n[string map {negative positive} $a1_group]"]
    lrange [messages a2111oi_1 $path] 0 1
} {{The sense of `A1-Y` (combinational) at `A2&!B1&!C1&!D1` is negative_unate for us and negative_unate and positive_unate in the kit.} {Our group `A1-Y@A2&!B1&!C1&!D1` (combinational, negative_unate) has two counterparts in the kit (lines 40, 45).}}

test findings-arcs-6 {a non_unate group without when is no sense difference} {
    set path [variant non_unate.lib $a2111oi $a1_group [string map {negative_unate non_unate} $a1_group]]
    expr {[messages a2111oi_1 $path] eq $grouping}
} 1

test findings-arcs-7 {a timing type we never write covers no side state} {
    set path [variant rising.lib $a2111oi $a1_group [string map {combinational rising_edge} $a1_group]]
    lrange [messages a2111oi_1 $path] 0 1
} {{Our group `A1-Y@A2&!B1&!C1&!D1` (combinational, negative_unate) has no counterpart in the kit.} {The kit's group `A1-Y` (rising_edge, negative_unate, line 40) covers no side state.}}

test findings-arcs-8 {a when naming the related pin is reported, not evaluated} {
    set path [variant own_when.lib $nokit {when : "A";} {when : "B";}]
    set kit [nisense::findings::read_cell $path nokit__andnot_1]
    set table [dict create inputs {A B} outputs X columns {X {0 0 1 0}}]
    lindex [dict get [nisense::findings::compare [nisense::findings::ours_of_table nokit__andnot_1 $table] $kit] messages] 0
} {The kit's group `B-X@B` (combinational, negative_unate, line 17) has a when that names `B`, which is not a side input.}

test findings-arcs-9 {a kit group from an output has no counterpart} {
    set path [variant from_output.lib $nokit {related_pin : "A";} {related_pin : "X";}]
    set kit [nisense::findings::read_cell $path nokit__andnot_1]
    set table [dict create inputs {A B} outputs X columns {X {0 0 1 0}}]
    dict get [nisense::findings::compare [nisense::findings::ours_of_table nokit__andnot_1 $table] $kit] messages
} {{Our group `A-X@!B` (combinational, positive_unate) has no counterpart in the kit.} {The kit's group `X-X` (combinational, positive_unate, line 13) has no counterpart of ours, as we have no arc from `X` to `X`.}}

test findings-arcs-10 {three-state groups of the copy of ebufn_8 differ in grouping only} {
    messages ebufn_8 $ebufn
} {{The kit's group `TE_B-Z` (three_state_enable, negative_unate, line 26) has no when and covers two side states, where we have two groups of one side state each.} {The kit's group `TE_B-Z` (three_state_disable, positive_unate, line 31) has no when and covers two side states, where we have two groups of one side state each.}}

test findings-arcs-11 {a flipped three_state_enable sense is named} {
    set path [variant enable_sense.lib $ebufn "timing_sense : \"negative_unate\";\n                timing_type : \"three_state_enable\";" \
        "timing_sense : \"positive_unate\";\n                timing_type : \"three_state_enable\";"]
    lindex [messages ebufn_8 $path] 0
} {The sense of `TE_B-Z` (three_state_enable) at `!A` and `A` is negative_unate for us and positive_unate in the kit.}

test findings-arcs-12 {an enable group written as disable leaves our enable groups alone and a wrong sense} {
    set path [variant swapped.lib $ebufn "timing_type : \"three_state_enable\";" "timing_type : \"three_state_disable\";"]
    lrange [messages ebufn_8 $path] 0 2
} {{Our group `TE_B-Z@!A~three_state_enable` (three_state_enable, negative_unate) has no counterpart in the kit.} {Our group `TE_B-Z@A~three_state_enable` (three_state_enable, negative_unate) has no counterpart in the kit.} {The sense of `TE_B-Z` (three_state_disable) at `!A` and `A` is positive_unate for us and negative_unate and positive_unate in the kit.}}

test findings-arcs-13 {a timing_sense left out matches either sense} {
    set path [variant no_sense.lib $a2111oi $a1_group \
        "                related_pin : \"A1\";\n                timing_type : \"combinational\";"]
    expr {[without_lines [messages a2111oi_1 $path]] eq [without_lines $grouping]}
} 1

# orders

test findings-order-1 {pins in reverse order give the same findings} {
    set text [nisense::util::slurp $a2111oi]
    set first [string first "        pin (\"A1\")" $text]
    set last [string first "        pin (\"Y\")" $text]
    set blocks [regexp -all -inline {        pin \("[A-D][12]"\) \{\n[^\}]*\}\n} [string range $text $first $last-1]]
    set path [file join $folder reversed_pins.lib]
    nisense::util::write_file $path [string replace $text $first $last-1 [join [lreverse $blocks] ""]]
    list [llength $blocks] [expr {[messages a2111oi_1 $path] eq $grouping}]
} {5 1}

test findings-order-2 {timing groups in reverse order give the same findings in our order} {
    set text [nisense::util::slurp $a2111oi]
    set first [string first "            timing ()" $text]
    set last [string last "        \}\n    \}" $text]
    set blocks [regexp -all -inline {            timing \(\) \{\n[^\}]*\}\n} [string range $text $first $last-1]]
    set path [file join $folder reversed_timing.lib]
    nisense::util::write_file $path [string replace $text $first $last-1 [join [lreverse $blocks] ""]]
    list [llength $blocks] [messages a2111oi_1 $path]
} {5 {{The kit's group `B1-Y` (combinational, negative_unate, line 50) has no when and covers three side states, where we have three groups of one side state each.} {The kit's group `C1-Y` (combinational, negative_unate, line 45) has no when and covers three side states, where we have three groups of one side state each.} {The kit's group `D1-Y` (combinational, negative_unate, line 40) has no when and covers three side states, where we have three groups of one side state each.}}}

test findings-order-3 {our inputs in either order agree with the kit} {
    set kit [nisense::findings::read_cell $nokit nokit__andnot_1]
    set found {}
    foreach {inputs column} {{A B} {0 0 1 0} {B A} {0 1 0 0}} {
        set table [dict create inputs $inputs outputs X columns [list X $column]]
        lappend found [dict get [nisense::findings::compare \
            [nisense::findings::ours_of_table nokit__andnot_1 $table] $kit] messages]
    }
    set found
} {{} {}}

test findings-order-4 {the first differing vector is the least in our counting order, either order} {
    set kit [nisense::findings::read_cell $nokit nokit__andnot_1]
    set found {}
    foreach {inputs column} {{A B} {0 1 1 1} {B A} {0 1 1 1}} {
        set table [dict create inputs $inputs outputs X columns [list X $column]]
        lappend found [lindex [dict get [nisense::findings::compare \
            [nisense::findings::ours_of_table nokit__andnot_1 $table] $kit] messages] 0]
    }
    set found
} {{The function of `X` differs at 2 of 4 vectors (line 12), first at `!A&B` where we have 1 and the kit 0.} {The function of `X` differs at 2 of 4 vectors (line 12), first at `B&!A` where we have 1 and the kit 0.}}

# small pieces

test findings-move-1 {the sense of a move for each type} {
    set rows {}
    foreach type {combinational three_state_enable three_state_disable} {
        foreach {low high} {0 1 1 0 Z 1 1 Z Z 0 0 Z 1 1 Z Z} {
            lappend rows [nisense::findings::move $type $low $high]
        }
    }
    set rows
} {positive_unate negative_unate {} {} {} {} {} {} {} {} positive_unate negative_unate positive_unate negative_unate {} {} {} {} negative_unate positive_unate negative_unate positive_unate {} {}}

test findings-moving-1 {a sense that never occurs falls back to every moving state and claims it} {
    set column {1 1 1 0}
    list [nisense::findings::moving_states {A B} A $column combinational negative_unate] \
        [nisense::findings::moving_states {A B} A $column combinational positive_unate]
} {{1 0} {1 1}}

test findings-count-1 {counts are words up to nine and figures from ten} {
    list [nisense::findings::count_text 9] [nisense::findings::count_text 10]
} {nine 10}

test findings-states-1 {two states join with and, three with commas} {
    list [nisense::findings::states_text {A B C} A {2 0}] [nisense::findings::states_text {A B C} A {3 1 0}]
} {{`!B&!C` and `B&!C`} {`!B&!C`, `!B&C` and `B&C`}}

# the commit a report names

test findings-commit-1 {the project's own commit is named} {
    regexp {^commit [0-9a-f]{4,}( with uncommitted changes)?$} [nisense::findings::commit]
} 1

test findings-commit-2 {a folder outside any repository fails} -setup {
    close [file tempfile outside]
    file delete $outside
    file mkdir $outside
} -body {
    nisense::findings::commit $outside
} -cleanup {
    file delete -force $outside
} -returnCodes error -match glob -result {git cannot name the commit of *}

test findings-commit-3 {a git status that fails is an error, not a clean tree} -body {
    set folder [scratch findings-commit-3]
    nisense::util::write_file [file join $folder git] \
        "#!/bin/sh\ncase \" \$* \" in *\" rev-parse \"*) echo 1234abc ;; *) echo 'fatal: planted' >&2; exit 128 ;; esac\n"
    file attributes [file join $folder git] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    try {
        nisense::findings::commit
    } finally {
        set ::env(PATH) $saved
    }
} -returnCodes error -match glob -result {git cannot tell whether * has uncommitted changes: fatal: planted*}

# the report

test findings-report-1 {the report names its command, commit, file and cells} {
    set text [nisense::findings::report sky130_fd_sc_hd__a2111oi_1 $a2111oi]
    list [regexp {This report was written by `make arcs` at commit [0-9a-f]{4,}( with uncommitted changes)?\.\n} $text] \
        [regexp {`tests/fixtures/findings_a2111oi_1\.lib` in the project, for one cell\.} $text] \
        [regexp {\n\| a2111oi_1 \| equal \| 11/5 \| 3 \| 3 \|\n} $text] \
        [regexp {\n## sky130_fd_sc_hd__a2111oi_1\n\n- The kit's group `B1-Y`} $text]
} {1 1 1 1}

test findings-report-2 {the shipped file is named below PDK_ROOT} {
    set text [nisense::findings::report {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__ebufn_8} $shipped]
    list [regexp {`sky130A/libs\.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80\.lib` below `\$PDK_ROOT`, for two cells\.} $text] \
        [regexp {\n\| mux2i_1 \| equal \| 6/4 \| 2 \| 2 \|\n\| ebufn_8 \| equal \| 5/3 \| 2 \| 2 \|\n} $text]
} {1 1}

test findings-report-3 {a planted difference is named in its cell's section} {
    set text [nisense::findings::report sky130_fd_sc_hd__a2111oi_1 [file join $::fixtures findings_a2111oi_1_sense.lib]]
    list [regexp {\n\| a2111oi_1 \| equal \| 11/5 \| 4 \| 3 \|\n} $text] \
        [regexp {\n- The sense of `D1-Y` \(combinational\) at [^\n]* is negative_unate for us and positive_unate in the kit\.\n} $text]
} {1 1}

test findings-report-4 {a cell with no differences says so} {
    set path [variant both_when.lib $nokit {                timing_sense : "positive_unate";} \
        "                timing_sense : \"positive_unate\";\n                when : \"!B\";"]
    set table [dict create inputs {A B} outputs X columns {X {0 0 1 0}}]
    set result [nisense::findings::compare [nisense::findings::ours_of_table nokit__andnot_1 $table] \
        [nisense::findings::read_cell $path nokit__andnot_1]]
    dict get $result messages
} {}

test findings-report-5 {write_report writes the report to its path} {
    set path [file join $folder report.md]
    set written [nisense::findings::write_report sky130_fd_sc_hd__ebufn_8 $ebufn $path]
    list [expr {$written eq $path}] \
        [expr {[nisense::util::slurp $path] eq [nisense::findings::report sky130_fd_sc_hd__ebufn_8 $ebufn]}]
} {1 1}

cleanupTests
