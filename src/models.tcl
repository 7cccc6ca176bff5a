# Function models of the library's cells for Yosys. The Liberty model carries
# the minimised function and three_state strings of logic.tcl, while the
# Verilog model (module CELL_table) is the switch-level truth table itself, so
# that synth/prove_functions.tcl can prove the strings against the table.

namespace eval ::nisense::models {
    namespace import ::nisense::util::*
    variable prover [file join $::nisense::root synth prove_functions.tcl]
}

# Truth table of each cell of the kit netlist, keyed by cell name.
proc ::nisense::models::tables {cells} {
    set kit [::nisense::config::kit]
    set tables {}
    foreach cell $cells {
        set netlist [::nisense::netlist::read [dict get $kit spice] $cell $kit]
        set roles [::nisense::netlist::classify $netlist $kit]
        dict set tables $cell [::nisense::logic::table $netlist $roles]
    }
    return $tables
}

# Refuse a table that the writers below would turn into a wrong model.
proc ::nisense::models::check_table {cell table} {
    foreach key {inputs outputs columns} {
        if {![dict exists $table $key]} {
            return -code error "$cell: table has no $key"
        }
    }
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    if {![llength $outputs]} {
        return -code error "$cell: table has no outputs"
    }
    foreach name [concat [list $cell] $inputs $outputs] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            return -code error "$cell: \"$name\" is not a plain Verilog name"
        }
    }
    if {[llength [lsort -unique [concat $inputs $outputs]]] != [llength $inputs] + [llength $outputs]} {
        return -code error "$cell: a pin is named twice"
    }
    set rows [expr {1 << [llength $inputs]}]
    foreach output $outputs {
        if {![dict exists $table columns $output]} {
            return -code error "$cell: no column for $output"
        }
        set column [dict get $table columns $output]
        if {[llength $column] != $rows} {
            return -code error "$cell: $output has [llength $column] rows, [llength $inputs] inputs need $rows"
        }
        foreach level $column {
            if {$level ni {0 1 Z}} {
                return -code error "$cell: $output has level \"$level\", only 0, 1 and Z are written"
            }
        }
    }
}

# Liberty function-model library of TABLES, with no timing.
proc ::nisense::models::liberty_text {name tables} {
    set out [list "library ($name) \{"]
    dict for {cell table} $tables {
        check_table $cell $table
        set functions [::nisense::logic::functions $table]
        lappend out "  cell ([::nisense::liberty::quote $cell]) \{"
        foreach input [dict get $table inputs] {
            lappend out "    pin ($input) \{" \
                "      direction : input;" \
                "    \}"
        }
        foreach output [dict get $table outputs] {
            set entry [dict get $functions $output]
            lappend out "    pin ($output) \{" \
                "      direction : output;" \
                "      function : [::nisense::liberty::quote [dict get $entry function]];"
            if {[dict exists $entry three_state]} {
                lappend out "      three_state : [::nisense::liberty::quote [dict get $entry three_state]];"
            }
            lappend out "    \}"
        }
        lappend out "  \}"
    }
    lappend out "\}"
    return [join $out \n]\n
}

# Verilog module CELL_table with one case item a vector of TABLE.
proc ::nisense::models::module_text {cell table} {
    check_table $cell $table
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set n [llength $inputs]
    set width [llength $outputs]
    set out [list "module ${cell}_table ([join [concat $inputs $outputs] {, }]);"]
    foreach input $inputs {
        lappend out "  input $input;"
    }
    set target [expr {$width > 1 ? "\{[join $outputs {, }]\}" : [lindex $outputs 0]}]

    # An always block with no input in it would never run in a simulator, so
    # a cell without inputs gets its one vector by a continuous assignment.
    if {$n == 0} {
        foreach output $outputs {
            lappend out "  output $output;"
        }
        set bits [join [lmap output $outputs {dict get $table columns $output}] ""]
        lappend out "" "  assign $target = $width'b[string tolower $bits];"
        lappend out "endmodule"
        return [join $out \n]\n
    }

    foreach output $outputs {
        lappend out "  output reg $output;"
    }
    lappend out "" "  always @*" "    case (\{[join $inputs {, }]\})"
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set bits ""
        foreach output $outputs {
            append bits [string tolower [lindex [dict get $table columns $output] $k]]
        }
        lappend out "      $n'b[format %0*b $n $k]: $target = $width'b$bits;"
    }
    lappend out "    endcase"
    lappend out "endmodule"
    return [join $out \n]\n
}

proc ::nisense::models::verilog_text {tables} {
    set parts {}
    dict for {cell table} $tables {
        lappend parts [module_text $cell $table]
    }
    return [join $parts \n]
}

# FOLDER/functions.lib and FOLDER/models.v for CELLS, as a dict of their paths.
proc ::nisense::models::write_all {cells folder} {
    if {![llength $cells]} {
        return -code error "no cells to model"
    }
    set tables [tables $cells]
    set name [dict get [::nisense::config::kit] name]_functions
    set paths [dict create liberty [file join $folder functions.lib] \
        verilog [file join $folder models.v]]
    write_file [dict get $paths liberty] [liberty_text $name $tables]
    write_file [dict get $paths verilog] [verilog_text $tables]
    return $paths
}

# Run the Yosys proof on FOLDER and return what it printed. A cell that
# differs, a missing file or a missing yosys raises an error with the output.
proc ::nisense::models::prove {folder} {
    variable prover
    set saved [array get ::env NISENSE_MODELS]
    set ::env(NISENSE_MODELS) $folder
    set status [catch {exec yosys -q -c $prover 2>@1} output]
    unset ::env(NISENSE_MODELS)
    array set ::env $saved
    if {$status} {
        regsub {\n?child process exited abnormally$} $output "" output
        return -code error "function proof failed on $folder:\n$output"
    }
    return $output
}
