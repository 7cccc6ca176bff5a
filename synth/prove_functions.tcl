# Proves each cell of functions.lib equal to its truth-table module CELL_table
# of models.v. The sat pass takes a constant z for a plain 0, so every z and
# undriven net is set to 0 for one proof and to 1 for a second one. A vector
# passes both only where the two models float together or drive one level.

set root [file dirname [file dirname [file normalize [info script]]]]

# folder from argument, NISENSE_MODELS or build/arcs
if {[info exists argv] && [llength $argv]} {
    set folder [lindex $argv 0]
} elseif {[info exists env(NISENSE_MODELS)] && $env(NISENSE_MODELS) ne ""} {
    set folder $env(NISENSE_MODELS)
} else {
    set folder [file join $root build arcs]
}
set liberty [file join $folder functions.lib]
set models [file join $folder models.v]

proc give_up {message} {
    puts stderr "prove_functions: $message"
    exit 1
}

proc captured {args} {
    return [yosys tee -s result.string {*}$args]
}

foreach path [list $liberty $models] {
    if {![file isfile $path] || ![file readable $path]} {
        give_up "cannot read $path"
    }
}

# The proof reads an x like a floating level, so an x in a table module is
# refused here rather than passed as a float.
set channel [open $models r]
set text [read $channel]
close $channel
if {[regexp {'[sS]?[bBoOdDhH][0-9a-fA-FzZxX?_]*[xX]} $text]} {
    give_up "$models has an x bit, which the proof would take for floating"
}

proc modules {} {
    set names {}
    foreach line [split [captured ls] \n] {
        if {[regexp {^  (\S+)$} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# load both models
yosys logger -nowarn {limited support for tri-state logic}
yosys read_liberty $liberty
set cells [modules]
yosys read_verilog $models
set tables {}
foreach name [modules] {
    if {$name ni $cells} {
        lappend tables $name
    }
}

# proc_rom would turn a long case into a ROM, which sat has no model for
yosys proc -norom -latches error

# tribuf -formal would turn a lone three-state driver into a plain wire and
# lose the floating condition, so the buffers become multiplexers to z instead.
yosys techmap -map [file join $root synth tribuf_map.v] {t:$tribuf}
yosys select -assert-none {t:$tribuf} {t:$_TBUF_}

# pair each cell with its table
if {![llength $cells]} {
    give_up "$liberty holds no cells"
}
set failures {}
set paired {}
foreach cell $cells {
    if {"${cell}_table" in $tables} {
        lappend paired $cell
    } else {
        lappend failures "$cell has no module ${cell}_table in $models"
    }
}
foreach name $tables {
    if {![string match *_table $name] || [string range $name 0 end-6] ni $cells} {
        lappend failures "$models has module $name, which is the table of no cell in $liberty"
    }
}

proc ports {module kind} {
    set names {}
    foreach line [split [captured select -list $module/$kind:*] \n] {
        if {[regexp {^[^/\s]+/(\S+)$} $line -> name]} {
            lappend names $name
        }
    }
    return [lsort $names]
}

# compare pins
set proved {}
foreach cell $paired {
    set same 1
    foreach {kind label} {i inputs o outputs} {
        set expected [ports $cell $kind]
        set found [ports ${cell}_table $kind]
        if {$expected ne $found} {
            lappend failures "$cell has $label {$expected} but its table has {$found}"
            set same 0
        }
    }
    if {$same} {
        lappend proved $cell
    }
}

# prove with floating read as 0, then as 1
set labels {in "" gold "liberty " gate "table "}
yosys design -save loaded
foreach cell $proved {
    foreach level {zero one} {
        yosys design -load loaded
        yosys setundef -undriven -$level $cell ${cell}_table
        yosys miter -equiv -flatten -make_outputs $cell ${cell}_table miter
        set report [captured sat -prove trigger 0 -show-inputs -show-outputs miter]
        if {[string first "SAT proof finished - no model found: SUCCESS!" $report] >= 0} {
            continue
        }
        set values {in {} gold {} gate {}}
        foreach line [split $report \n] {
            if {[regexp {^\s+\\(in|gold|gate)_(\S+)\s+\S+\s+\S+\s+(\S+)$} $line -> side pin bits]} {
                dict lappend values $side "[dict get $labels $side]$pin=$bits"
            }
        }
        set values [concat {*}[dict values $values]]
        set reading [expr {$level eq "zero" ? 0 : 1}]
        lappend failures "$cell differs from its table with floating read as $reading: [join $values {, }]"
    }
}

if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "prove_functions: $failure"
    }
    exit 1
}
puts "prove_functions: [llength $cells] cells of $liberty equal their tables"
