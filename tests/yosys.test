source [file join [file dirname [info script]] setup.tcl]

set prover [file join $::root synth prove_functions.tcl]
set library [nisense::config::cells library]
set prefix [dict get [nisense::config::kit] prefix]

# Y floats at A=1 B=0, W is the exclusive or
set small {inputs {A B} outputs {Y W} columns {Y {1 0 Z 1} W {0 1 1 0}}}
set tie {inputs {} outputs {HI LO} columns {HI 1 LO 0}}

# the function models of the six cells, written once
proc library_folder {} {
    if {![info exists ::library_models]} {
        set folder [scratch yosys-library]
        nisense::models::write_all $::library $folder
        set ::library_models $folder
    }
    return $::library_models
}

proc copied {name} {
    set folder [scratch yosys-$name]
    foreach part {functions.lib models.v} {
        file copy [file join [library_folder] $part] $folder
    }
    return $folder
}

# A copy of the library models with the one occurrence of FROM in FILE
# replaced by TO.
proc planted {name file from to} {
    set folder [copied $name]
    set path [file join $folder $file]
    set text [nisense::util::slurp $path]
    set at [string first $from $text]
    if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
        return -code error "$from does not occur exactly once in $path"
    }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    nisense::util::write_file $path $text
    return $folder
}

# Names of the cells that a failed proof complains about, or "passed".
proc failing_cells {folder} {
    if {![catch {nisense::models::prove $folder} message]} {
        return passed
    }
    set cells {}
    foreach line [split $message \n] {
        if {[regexp {^prove_functions: (\S+) (differs|has inputs|has outputs|has no module)} $line -> cell]} {
            lappend cells $cell
        }
    }
    return [lsort -unique $cells]
}

# Y and W of the small table module under every vector, as Yosys evaluates them
proc evaluated {path} {
    set commands [list read_verilog $path \; proc -norom]
    foreach vector {{0 0} {0 1} {1 0} {1 1}} {
        lassign $vector a b
        lappend commands \; eval -set A $a -set B $b -show Y -show W small_table
    }
    set log [exec yosys -p [join $commands] 2>@1]
    return [regexp -all -inline {Eval result: \\[YW] = 1'[01zx]} $log]
}

test yosys-1 {yosys is on PATH, since every proof below needs it} {
    expr {[auto_execok yosys] ne ""}
} 1

# writers on small tables
test module-1 {the table module of a small table with a floating vector} {
    string equal [nisense::models::module_text small $small] \
        [nisense::util::slurp [file join $::cases yosys_small_table.v]]
} 1

test module-2 {Yosys reads back every vector of the small module, z included} {
    set path [file join [scratch yosys-module-2] small.v]
    nisense::util::write_file $path [nisense::models::module_text small $small]
    evaluated $path
} {{Eval result: \Y = 1'1} {Eval result: \W = 1'0} {Eval result: \Y = 1'0} {Eval result: \W = 1'1} {Eval result: \Y = 1'z} {Eval result: \W = 1'1} {Eval result: \Y = 1'1} {Eval result: \W = 1'0}}

test module-3 {a cell without inputs is a continuous assignment} {
    nisense::models::module_text tie $tie
} {module tie_table (HI, LO);
  output HI;
  output LO;

  assign {HI, LO} = 2'b10;
endmodule
}

test module-4 {one input and one output need no concatenation on the left} {
    nisense::models::module_text one {inputs {A} outputs {Y} columns {Y {Z 0}}}
} {module one_table (A, Y);
  input A;
  output reg Y;

  always @*
    case ({A})
      1'b0: Y = 1'bz;
      1'b1: Y = 1'b0;
    endcase
endmodule
}

test liberty-1 {function models carry function and three_state and nothing else} {
    nisense::models::liberty_text little [dict create small $small tie $tie]
} {library (little) {
  cell ("small") {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!B | A";
      three_state : "A&!B";
    }
    pin (W) {
      direction : output;
      function : "(!A&B) | (A&!B)";
    }
  }
  cell ("tie") {
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
}
}

# tables the writers refuse
test table-1 {a column one row short} -body {
    nisense::models::module_text small {inputs {A B} outputs {Y} columns {Y {1 0 1}}}
} -returnCodes error -result {small: Y has 3 rows, 2 inputs need 4}

test table-2 {a column one row long} -body {
    nisense::models::module_text small {inputs {A B} outputs {Y} columns {Y {1 0 1 0 1}}}
} -returnCodes error -result {small: Y has 5 rows, 2 inputs need 4}

test table-3 {an unknown level is not written as a model} -body {
    nisense::models::module_text small {inputs {A B} outputs {Y} columns {Y {1 0 X 0}}}
} -returnCodes error -result {small: Y has level "X", only 0, 1 and Z are written}

test table-4 {a bus pin is not a plain Verilog name} -body {
    nisense::models::liberty_text little {small {inputs {D[0] B} outputs {Y} columns {Y {1 0 1 0}}}}
} -returnCodes error -result {small: "D[0]" is not a plain Verilog name}

test table-5 {an output without its column} -body {
    nisense::models::module_text small {inputs {A} outputs {Y W} columns {Y {1 0}}}
} -returnCodes error -result {small: no column for W}

test table-6 {a pin named twice} -body {
    nisense::models::module_text small {inputs {A} outputs {A} columns {A {1 0}}}
} -returnCodes error -result {small: a pin is named twice}

test table-7 {a table without outputs} -body {
    nisense::models::module_text small {inputs {A} outputs {} columns {}}
} -returnCodes error -result {small: table has no outputs}

test table-8 {a table without columns} -body {
    nisense::models::module_text small {inputs {A} outputs {Y}}
} -returnCodes error -result {small: table has no columns}

test write-1 {no cells to write} -body {
    nisense::models::write_all {} [scratch yosys-write-1]
} -returnCodes error -result {no cells to model}

test write-2 {a cell that the kit netlist lacks} -body {
    nisense::models::write_all [list nokit__inv_1] [scratch yosys-write-2]
} -returnCodes error -match glob -result {*nokit__inv_1*}

# proofs on small tables
test prove-1 {the small tables prove equal to their own function models} {
    set folder [scratch yosys-prove-1]
    set tables [dict create small $small tie $tie one {inputs {A} outputs {Y} columns {Y {Z 0}}}]
    nisense::util::write_file [file join $folder functions.lib] \
        [nisense::models::liberty_text little $tables]
    nisense::util::write_file [file join $folder models.v] [nisense::models::verilog_text $tables]
    nisense::models::prove $folder
} "prove_functions: 3 cells of [file join $::root build tests yosys-prove-1 functions.lib] equal their tables"

test prove-2 {a small model that drives where the function floats} {
    set folder [scratch yosys-prove-2]
    nisense::util::write_file [file join $folder functions.lib] \
        [nisense::models::liberty_text little [dict create small $small]]
    nisense::util::write_file [file join $folder models.v] [nisense::models::module_text small \
        {inputs {A B} outputs {Y W} columns {Y {1 0 1 1} W {0 1 1 0}}}]
    failing_cells $folder
} small

# the six cells of the library
test library-1 {every cell of the library equals its truth table} {
    nisense::models::prove [library_folder]
} "prove_functions: 8 cells of [file join [library_folder] functions.lib] equal their tables"

test library-2 {the proof runs as the make target calls it, from the top folder} {
    set here [pwd]
    cd $::root
    set status [catch {
        exec env NISENSE_MODELS=[library_folder] yosys -q -c synth/prove_functions.tcl 2>@1
    } output]
    cd $here
    list $status $output
} [list 0 "prove_functions: 8 cells of [file join [library_folder] functions.lib] equal their tables"]

test library-3 {the folder may also come as an argument of the tcl command} {
    exec yosys -q -p "tcl $prover [library_folder]" 2>@1
} "prove_functions: 8 cells of [file join [library_folder] functions.lib] equal their tables"

test library-4 {ebufn_8 floats under TE_B and follows A} {
    set text [nisense::util::slurp [file join [library_folder] functions.lib]]
    regexp {cell \("sky130_fd_sc_hd__ebufn_8"\).*?pin \(Z\) \{\s*direction : output;\s*function : "A";\s*three_state : "TE_B";} $text
} 1

test library-5 {every cell has its table module} {
    set text [nisense::util::slurp [file join [library_folder] models.v]]
    lmap cell $library {regexp -- "module ${cell}_table \\(" $text}
} {1 1 1 1 1 1 1 1}

# planted faults that the proof must catch and name
test planted-1 {mux2i_1 with its data inputs swapped} {
    failing_cells [planted planted-1 functions.lib {"(!A0&!S) | (!A1&S)"} {"(!A1&!S) | (!A0&S)"}]
} ${prefix}mux2i_1

test planted-2 {ebufn_8 with its three_state inverted} {
    failing_cells [planted planted-2 functions.lib {three_state : "TE_B";} {three_state : "!TE_B";}]
} ${prefix}ebufn_8

test planted-3 {ebufn_8 without its three_state drives where the table floats} {
    failing_cells [planted planted-3 functions.lib {three_state : "TE_B";} {}]
} ${prefix}ebufn_8

test planted-4 {ebufn_8 floating only when A is low as well} {
    failing_cells [planted planted-4 functions.lib {three_state : "TE_B";} {three_state : "TE_B&!A";}]
} ${prefix}ebufn_8

test planted-5 {the table of ebufn_8 driving low in one floating vector} {
    failing_cells [planted planted-5 models.v "2'b01: Z = 1'bz;" "2'b01: Z = 1'b0;"]
} ${prefix}ebufn_8

test planted-6 {the table of ebufn_8 floating in one driven vector} {
    failing_cells [planted planted-6 models.v "2'b10: Z = 1'b1;" "2'b10: Z = 1'bz;"]
} ${prefix}ebufn_8

test planted-7 {one wrong minterm of fa_2 SUM} {
    failing_cells [planted planted-7 functions.lib {(A&B&CIN)"} {(A&B&!CIN)"}]
} ${prefix}fa_2

test planted-8 {one wrong vector of the a2111oi_1 table} {
    failing_cells [planted planted-8 models.v "5'b11000: Y = 1'b0;" "5'b11000: Y = 1'b1;"]
} ${prefix}a2111oi_1

test planted-9 {a table module with a pin that the cell lacks} {
    failing_cells [planted planted-9 models.v {(A1_N, A2_N, B1, B2, Y);
  input A1_N;} {(A1_N, A2_N, B1, B2, B3, Y);
  input A1_N;
  input B3;}]
} ${prefix}o2bb2ai_4

test planted-10 {a cell without its table module} {
    failing_cells [planted planted-10 models.v "module ${prefix}xnor3_1_table " "module ${prefix}xnor3_other "]
} ${prefix}xnor3_1

test planted-11 {the function may differ where the output floats} {
    failing_cells [planted planted-11 functions.lib {function : "A";} {function : "A | TE_B";}]
} passed

test planted-12 {a module that is the table of no cell} -body {
    nisense::models::prove [planted planted-12 models.v "module ${prefix}xnor3_1_table " "module ${prefix}xnor3_other "]
} -returnCodes error -match glob -result "*models.v has module ${prefix}xnor3_other, which is the table of no cell*"

# missing and garbled input
test input-1 {no function Liberty} -body {
    set folder [copied input-1]
    file delete [file join $folder functions.lib]
    nisense::models::prove $folder
} -returnCodes error -match glob -result "*prove_functions: cannot read *functions.lib"

test input-2 {no Verilog models} -body {
    set folder [copied input-2]
    file delete [file join $folder models.v]
    nisense::models::prove $folder
} -returnCodes error -match glob -result "*prove_functions: cannot read *models.v"

test input-3 {a folder that does not exist} -body {
    nisense::models::prove [file join [scratch yosys-input-3] none]
} -returnCodes error -match glob -result "*prove_functions: cannot read *none*functions.lib"

test input-4 {a Liberty cut off inside a function string} -body {
    set folder [copied input-4]
    file copy -force [file join $::cases yosys_truncated.lib] [file join $folder functions.lib]
    nisense::models::prove $folder
} -returnCodes error -match glob -result "*ERROR: *"

test input-5 {a Liberty without its last two closing braces} -body {
    set folder [copied input-5]
    set path [file join $folder functions.lib]
    set lines [split [string trimright [nisense::util::slurp $path]] \n]
    nisense::util::write_file $path [join [lrange $lines 0 end-2] \n]\n
    nisense::models::prove $folder
} -returnCodes error -match glob -result "*ERROR: Syntax error in liberty file*Unexpected end of file"

test input-6 {an x in a table is refused, since the proof would read it as floating} -body {
    nisense::models::prove [planted input-6 models.v "2'b11: Z = 1'bz;" "2'b11: Z = 1'bx;"]
} -returnCodes error -match glob -result "*models.v has an x bit*"

test input-7 {a function over a pin that the cell lacks} -body {
    nisense::models::prove [planted input-7 functions.lib {"(!A0&!S) | (!A1&S)"} {"(!A0&!S) | (!Q&S)"}]
} -returnCodes error -match glob -result "*Q*${prefix}mux2i_1*"

test input-8 {a function Liberty without cells} -body {
    set folder [copied input-8]
    nisense::util::write_file [file join $folder functions.lib] "library (empty) \{\n\}\n"
    nisense::models::prove $folder
} -returnCodes error -match glob -result "*functions.lib holds no cells"

test input-9 {no yosys on PATH is an error, not a pass} -body {
    set path $::env(PATH)
    set ::env(PATH) ""
    set status [catch {nisense::models::prove [library_folder]} message]
    set ::env(PATH) $path
    list $status $message
} -match glob -result {1 {function proof failed on *yosys-library:
couldn't execute "yosys": no such file or directory}}

cleanupTests
