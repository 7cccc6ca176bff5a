source [file join [file dirname [info script]] setup.tcl]

# The three-state gate: its judge, its plan of a small three-state library,
# the reading of report_dcalc, and OpenSTA's lookup at the total load.

set settings {bound_pct 5 bound_ps 2 grid_point {0 1} grid_cell {1 1}}
set library [file join $::cases zgate_tbuf.lib]

proc ps {value} {
    return [expr {$value * 1e-12}]
}

# the outcome of one OpenSTA value against ngspice's (ps)
proc judged {sta ngspice} {
    set result [nisense::zgate::judge [list [dict create table t sta [ps $sta] ngspice [ps $ngspice]]] {} $::settings]
    list [dict get $result passed] [dict get $result misses] [format %.4f [dict get $result worst share]]
}

# the arcs of the test library's buffer, as arcs::find gives them
proc arc {input type sense side args} {
    dict create input $input output Z side $side when [nisense::arcs::when_text $side] \
        timing_type $type timing_sense $sense {*}$args
}
set arcs [list [arc A combinational positive_unate {TE_B 0}] \
    [arc TE_B three_state_enable negative_unate {A 0} input_edge fall level 0] \
    [arc TE_B three_state_disable positive_unate {A 0} input_edge rise level 0] \
    [arc TE_B three_state_enable negative_unate {A 1} input_edge fall level 1] \
    [arc TE_B three_state_disable positive_unate {A 1} input_edge rise level 1]]

proc small_plan {{path {}}} {
    if {$path eq ""} {
        set path $::library
    }
    nisense::zgate::plan $path zgate_tbuf Z $::arcs $::settings
}

# what the report texts of tests/cases hold: the A arcs at a grid point and
# the TE_B arcs at a centre of a disable table
set report_points {
    {id 0.grid line {A ^ -> Z ^} slew 0.01 dimensions 2}
    {id 5.centre line {TE_B ^ -> Z 1Z} slew 0.8 dimensions 1}
}

proc read_case {name {status 0}} {
    nisense::zgate::read_report [nisense::util::slurp [file join $::cases $name]] $status $::report_points
}

# a copy of the test library in FOLDER with one text replaced
proc library_with {folder from to} {
    set text [nisense::util::slurp $::library]
    if {[string first $from $text] < 0} {
        error "the test library holds no $from"
    }
    set path [file join $folder zgate_tbuf.lib]
    nisense::util::write_file $path [string map [list $from $to] $text]
    return $path
}

# judge

test zgate-1 {just inside 5% passes} {
    judged 104.99 100.0
} {1 0 0.9980}

test zgate-2 {just past 5% fails} {
    judged 94.99 100.0
} {0 1 1.0020}

test zgate-3 {just inside 2 ps passes where 5% is less} {
    judged 21.99 20.0
} {1 0 0.9950}

test zgate-4 {just past 2 ps fails where 5% is less} {
    judged 17.99 20.0
} {0 1 1.0050}

test zgate-5 {the worst of unequal shares, the larger second} {
    set rows [list [dict create table a sta [ps 101] ngspice [ps 100]] \
        [dict create table b sta [ps 104] ngspice [ps 100]]]
    set result [nisense::zgate::judge $rows {} $settings]
    list [dict get $result worst table] [format %.2f [dict get $result worst share]] [dict get $result passed]
} {b 0.80 1}

test zgate-6 {the worst of unequal shares, the larger first} {
    set rows [list [dict create table b sta [ps 104] ngspice [ps 100]] \
        [dict create table a sta [ps 101] ngspice [ps 100]]]
    set result [nisense::zgate::judge $rows {} $settings]
    list [dict get $result worst table] [format %.2f [dict get $result worst share]] [dict get $result passed]
} {b 0.80 1}

test zgate-7 {a problem, no rows or fewer rows than planned fail with every value in the bound} {
    set row [dict create table a sta [ps 100] ngspice [ps 100]]
    list [dict get [nisense::zgate::judge [list $row] {{a deck failed}} $settings] passed] \
        [dict get [nisense::zgate::judge {} {} $settings] passed] \
        [dict get [nisense::zgate::judge [list $row] {} $settings 2] passed] \
        [dict get [nisense::zgate::judge [list $row] {} $settings 1] passed]
} {0 0 0 1}

# plan

test zgate-8 {the plan places the loads outside the pin, names report_dcalc's arcs and takes every slew interval of a disable table} {
    set plan [small_plan]
    set lines {}
    foreach group [dict get $plan groups] {
        set points {}
        foreach point [dict get $group points] {
            lappend points [list [dict get $point kind] [dict get $point slew] [dict get $point load]]
        }
        lappend lines [list [dict get $group line] [dict get $group delay] [dict get $group transition] $points]
    }
    join $lines \n
} [join {
    {{A ^ -> Z ^} cell_rise rise_transition {{grid 0.01 0.004} {centre 0.8 0.017}}}
    {{A v -> Z v} cell_fall fall_transition {{grid 0.01 0.004} {centre 0.8 0.017}}}
    {{TE_B v -> Z Z0} cell_fall fall_transition {{grid 0.01 0.004} {centre 0.8 0.017}}}
    {{TE_B ^ -> Z 0Z} cell_rise {} {{grid 0.01 {}} {centre 0.055 {}} {centre 0.8 {}}}}
    {{TE_B v -> Z Z1} cell_rise rise_transition {{grid 0.01 0.004} {centre 0.8 0.017}}}
    {{TE_B ^ -> Z 1Z} cell_fall {} {{grid 0.01 {}} {centre 0.055 {}} {centre 0.8 {}}}}
} \n]

test zgate-9 {a guess comes from the point itself or from its cell's slower, heavier corner} {
    set group [lindex [dict get [small_plan] groups] 0]
    set guesses {}
    foreach point [dict get $group points] {
        lappend guesses [format "%.0f %.0f" [expr {[dict get $point delay] * 1e12}] \
            [expr {[dict get $point transition] * 1e12}]]
    }
    set guesses
} {{62 72} {740 820}}

test zgate-10 {a library that lacks a table of a planned arc fails} {
    set folder [scratch zgate-10]
    set path [library_with $folder {when : "A";} {when : "A & TE_B";}]
    list [catch {small_plan $path} message] $message
} {1 {the library has no cell_rise of TE_B-Z@A~three_state_enable}}

test zgate-11 {a disable group's transition that is not zero fails, as no arc plans it} {
    set folder [scratch zgate-11]
    set path [library_with $folder {values ("0");} {values ("0.01");}]
    list [catch {small_plan $path} message] $message
} {1 {the library holds rise_transition of Z from TE_B (three_state_disable, when "!A"), which no arc of zgate_tbuf plans}}

test zgate-12 {the grid against the library's index_2 less the pin's capacitance} {
    set plan [small_plan]
    set good {index_1 {0.01 0.1 1.5} index_2 {0.0005 0.004 0.03}}
    set bad {index_1 {0.01 0.1 1.5} index_2 {0.0005 0.0041 0.03}}
    list [catch {nisense::zgate::check_grid $plan $good}] [catch {nisense::zgate::check_grid $plan $bad} message] $message
} {0 1 {A-Z@!TE_B: the library's index_2 gives 0.004 where the grid holds 0.0041}}

# reading report_dcalc

test zgate-13 {a whole report gives each point's delay, slew and total load} {
    set found [read_case zgate_report.txt]
    list [dict get $found 0.grid] [dict get $found 5.centre]
} {{delay 0.062000 slew 0.072000 input 0.010000 total 0.016500} {delay -0.044500 slew 0.000000 input 0.800000 total {}}}

test zgate-14 {a report that lacks a point's arc fails} {
    list [catch {read_case zgate_missing_arc.txt} message] $message
} {1 {point 5.centre: the OpenSTA report holds 0 arcs TE_B ^ -> Z 1Z}}

test zgate-15 {a garbled line fails} {
    list [catch {read_case zgate_garbled.txt} message] $message
} {1 {OpenSTA line 14 does not parse: Delay =}}

test zgate-16 {a warning fails} {
    list [catch {read_case zgate_warning.txt} message] $message
} {1 {OpenSTA line 1: Warning 1130: zgate_tbuf.lib line 71, when references unknown port B.}}

test zgate-17 {a whole report with a non-zero status, or cut before its end marker, fails} {
    set text [nisense::util::slurp [file join $::cases zgate_report.txt]]
    set cut [string range $text 0 [string last "zgate end" $text]-1]
    list [catch {read_case zgate_report.txt 1}] \
        [catch {nisense::zgate::read_report $cut 0 $report_points} message] $message
} {1 1 {the OpenSTA report stops before its end marker}}

test zgate-18 {a point's slew that OpenSTA did not look up fails} {
    set points [lreplace $report_points 0 0 {id 0.grid line {A ^ -> Z ^} slew 0.0125 dimensions 2}]
    list [catch {nisense::zgate::read_report [nisense::util::slurp [file join $::cases zgate_report.txt]] 0 $points} message] $message
} {1 {point 0.grid: OpenSTA looked up an input slew of 0.010000 where the point has 0.0125}}

# OpenSTA

test zgate-19 {OpenSTA's warning on reading the library fails the OpenSTA side} {
    set folder [scratch zgate-19]
    set path [library_with $folder {when : "A";} {when : "A & B";}]
    set plan [dict replace [small_plan] library $path]
    list [catch {nisense::zgate::sta_side $plan [file join $folder sta]} message] \
        [string match "OpenSTA line 1: Warning * when references unknown port B." $message]
} {1 1}

test zgate-20 {OpenSTA's value off the grid in both axes, in the last interval, against our bilinear lookup at the total load} {
    set folder [scratch zgate-20]
    set plan [small_plan]

    # the rising output of A at slew 1.2 ns and 9 fF outside the pin (21.5
    # fF in all); by hand, dx = 1.1/1.4 and dy = 0.005/0.026 between rows
    # 0.101 0.390 and 0.360 0.740 of cell_rise
    set group [lindex [dict get $plan groups] 0]
    dict set group points [list [dict create id 0.off kind centre i 1 j 1 slew 1.2 load 0.009]]
    dict set plan groups [list $group]
    set found [dict get [nisense::zgate::sta_side $plan $folder] 0.off]
    set own [dict get $plan pin capacitance]
    set results {}
    foreach {name key} {cell_rise delay rise_transition slew} {
        set table [dict get $group tables $name]
        set ours [nisense::lookup::bilinear [dict get $table index_1] [dict get $table index_2] \
            [dict get $table rows] 1.2 [expr {0.009 + $own}]]
        lappend results [format %.6f $ours] [expr {abs([dict get $found $key] - $ours) < 1e-6}]
    }
    list [dict get $found total] {*}$results
} {0.021500 0.373827 1 0.440393 1}

test zgate-21 {an OpenSTA that is not on the path fails the OpenSTA side} {
    set folder [scratch zgate-21]
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        set status [catch {nisense::zgate::sta_side [small_plan] $folder} message]
    } finally {
        set ::env(PATH) $path
    }
    list $status [string match {OpenSTA could not run: *"sta"*} $message]
} {1 1}

# report

test zgate-22 {the report marks a miss, names a problem and fails} {
    set rows [list [dict create table {A-Z@!TE_B cell_rise} kind centre i 1 j 1 slew 8e-10 load 1.7e-14 \
        total 2.95e-14 sta [ps 110] ngspice [ps 100]]]
    set result [dict merge [nisense::zgate::judge $rows {{a deck failed}} $settings] \
        [dict create library zgate_tbuf.lib plan {} settings [dict merge $settings {cell zgate_tbuf output Z}] \
        figures {} seconds 1.0]]
    set lines [split [nisense::zgate::report $result] \n]
    list [lsearch -inline -glob $lines {| A-Z@!TE_B*}] [lindex $lines end-1]
} {{| A-Z@!TE_B cell_rise | centre 1,1 | 800.00 | 17.0000 | 29.5000 | 110.000 | 100.000 | 2.000 MISS |} {- ZGATE FAIL}}

test zgate-23 {the report names its command and commit, and a library of the tree by its path in the tree} {
    set result [dict merge [nisense::zgate::judge {} {} $settings] \
        [dict create library [file join $::root build ci lib tt x.lib] plan {} \
        settings [dict merge $settings {cell zgate_tbuf output Z}] figures {} seconds 1.0]]
    set line [lindex [split [nisense::zgate::report $result "bin/nisense zgate --scope ci"] \n] 2]
    string match "Written by `bin/nisense zgate --scope ci` at commit *, from the library build/ci/lib/tt/x.lib." $line
} 1

cleanupTests
