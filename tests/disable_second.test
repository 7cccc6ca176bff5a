source [file join [file dirname [info script]] setup.tcl]

# The disable arc of ebufn_8 by a second method, held against our library

set written [file join $::root build ci lib tt nisense__tt_025C_1v80.lib]
set made_up [file join $::cases disable_second_table.lib]
set cell sky130_fd_sc_hd__ebufn_8

# A delay agrees with a table value within 10% of the table value or 5 ps,
# whichever is larger. Both are in ns.
proc agrees {measured expected} {
    foreach value [list $measured $expected] {
        if {![string is double -strict $value]} {
            return -code error "the delay $value is not a number"
        }
    }
    return [expr {abs($measured - $expected) <= max(0.1 * abs($expected), 0.005)}]
}

# Numbers of a Liberty list such as "0.01, 0.1, 1.5"
proc numbers {arguments what} {
    set numbers {}
    foreach word [split [join $arguments ,] ", \t\n"] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            return -code error "$what holds $word"
        }
        lappend numbers $word
    }
    return $numbers
}

# Value at SLEW (ns) of table TABLE in the TE_B three_state_disable group of
# pin Z of CELL whose when is WHEN. The table must be one-dimensional, and
# SLEW must be one of its index_1 points because no value is interpolated.
proc disable_value {path cell when table slew} {
    set header [nisense::libread::children [nisense::libread::header $path]]
    set unit [nisense::libread::attribute $header time_unit {}]
    if {$unit ne "1ns"} {
        return -code error "$path: the time unit is \"$unit\", not 1ns"
    }

    # the one matching group
    set groups {}
    foreach pin [nisense::libread::all [nisense::libread::children \
            [nisense::libread::cell $path $cell]] group pin] {
        if {[lindex $pin 2 0] ne "Z"} {
            continue
        }
        foreach timing [nisense::libread::all [nisense::libread::children $pin] group timing] {
            set body [nisense::libread::children $timing]
            if {[nisense::libread::attribute $body related_pin {}] eq "TE_B"
                    && [nisense::libread::attribute $body timing_type {}] eq "three_state_disable"
                    && [nisense::libread::attribute $body when {}] eq $when} {
                lappend groups $timing
            }
        }
    }
    if {[llength $groups] != 1} {
        return -code error "$path: cell $cell has [llength $groups] three_state_disable\
            groups from TE_B to Z with when \"$when\""
    }
    set group [lindex $groups 0]
    set where "$path:[lindex $group 3]: the group with when \"$when\""

    # its table
    set tables [nisense::libread::all [nisense::libread::children $group] group $table]
    if {[llength $tables] != 1} {
        return -code error "$where has [llength $tables] $table tables"
    }
    set body [nisense::libread::children [lindex $tables 0]]
    if {[llength [nisense::libread::all $body complex index_2]]} {
        return -code error "$where has a $table with index_2"
    }
    set index [nisense::libread::all $body complex index_1]
    set values [nisense::libread::all $body complex values]
    if {[llength $index] != 1 || [llength $values] != 1} {
        return -code error "$where has a $table without one index_1 and one values"
    }
    set index [numbers [lindex $index 0 2] "index_1 of $table"]
    set values [numbers [lindex $values 0 2] "values of $table"]
    if {[llength $values] != [llength $index]} {
        return -code error "$where has [llength $values] values of $table for\
            [llength $index] points of index_1"
    }
    foreach point $index value $values {
        if {abs($point - $slew) <= 1e-9} {
            return $value
        }
    }
    return -code error "$where has no $table point at $slew ns (index_1 $index)"
}

# The made-up library with one piece of text replaced, in a file of its own
proc altered {name from to} {
    set text [nisense::util::slurp $::made_up]
    if {[string first $from $text] < 0} {
        return -code error "the made-up library holds no $from"
    }
    set path [file join $::altered_folder $name.lib]
    nisense::util::write_file $path [string map [list $from $to] $text]
    return $path
}
set altered_folder [scratch disable-second-lib]

proc run_fixture {} {
    set kit [nisense::config::kit]
    set deck [string map [list @MODELS@ [dict get $kit models] @SPICE@ [dict get $kit spice]] \
        [nisense::util::slurp [file join $::cases disable_second_ebufn_8.sp]]]
    set folder [scratch disable-second]
    nisense::util::write_file [file join $folder deck.sp] $deck
    nisense::util::write_file [file join $folder .spiceinit] $::nisense::pool::spiceinit
    set ::env(OMP_NUM_THREADS) 1
    set output [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
    if {[regexp -line {^.*(Error|failed).*$} $output line]} {
        return -code error "the fixture deck printed: $line"
    }

    set delays {}
    foreach {line level slew delay} [regexp -all -line -inline \
            {^second A=(\S+) slew=(\S+) delay=(\S+)$} $output] {
        if {![string is double -strict $slew] || ![string is double -strict $delay]} {
            return -code error "the fixture deck printed: $line"
        }
        dict set delays $level [list $slew $delay]
    }
    if {[dict keys $delays] ne {1 0}} {
        return -code error "the fixture deck printed runs for A=[dict keys $delays]: $output"
    }
    foreach {level slew} {1 1.5e-9 0 10e-12} {
        if {abs([lindex [dict get $delays $level] 0] - $slew) > 1e-15} {
            return -code error "the fixture deck ran A=$level at [lindex [dict get $delays $level] 0] s"
        }
    }
    return $delays
}

# Fixture delays as A level -> {slew delay}, in seconds. The deck runs once
# for every case, and a failed run fails each case that asks for it.
proc fixture_delays {} {
    if {![info exists ::fixture]} {
        catch run_fixture result options
        set ::fixture [list $result $options]
    }
    lassign $::fixture result options
    return -options $options $result
}

# delay comparison
test disable-second-1 {a delay agrees within 10% of a 100 ps table value, not beyond} {
    lmap measured {0.1099 0.1101 0.0901 0.0899} {agrees $measured 0.1}
} {1 0 1 0}

test disable-second-2 {a delay agrees within 5 ps of a 20 ps table value, not beyond} {
    lmap measured {0.0249 0.0251 0.0151 0.0149} {agrees $measured 0.02}
} {1 0 1 0}

test disable-second-3 {a delay agrees within 10% of a -100 ps table value, not beyond} {
    lmap measured {-0.1099 -0.1101 -0.0901 -0.0899} {agrees $measured -0.1}
} {1 0 1 0}

test disable-second-4 {a delay agrees within 5 ps of a -20 ps table value, not beyond} {
    lmap measured {-0.0249 -0.0251 -0.0151 -0.0149} {agrees $measured -0.02}
} {1 0 1 0}

test disable-second-5 {a positive delay agrees with a -2 ps table value within 5 ps, not beyond} {
    lmap measured {0.0029 0.0031} {agrees $measured -0.002}
} {1 0}

test disable-second-6 {a delay that is not a number fails} -body {
    agrees {} 0.1
} -returnCodes error -result {the delay  is not a number}

# lookup in the made-up library
test disable-second-7 {the made-up library gives cell_fall at 1.5 ns for A and cell_rise at 0.01 ns for !A} {
    list [disable_value $made_up $cell A cell_fall 1.5] [disable_value $made_up $cell !A cell_rise 0.01]
} {-0.1 0.04}

test disable-second-8 {a slew between the index_1 points fails} -body {
    disable_value $made_up $cell A cell_fall 1.0
} -returnCodes error -match glob -result {*has no cell_fall point at 1.0 ns*}

test disable-second-9 {a missing group fails} -body {
    disable_value $made_up $cell A&!TE_B cell_fall 1.5
} -returnCodes error -match glob -result {*has 0 three_state_disable groups*}

test disable-second-10 {a missing cell fails} -body {
    disable_value $made_up sky130_fd_sc_hd__ebufn_4 A cell_fall 1.5
} -returnCodes error -match glob -result {*no cell sky130_fd_sc_hd__ebufn_4*}

test disable-second-11 {a missing library fails} -body {
    disable_value [file join $altered_folder absent.lib] $cell A cell_fall 1.5
} -returnCodes error -match glob -result {*absent.lib*}

test disable-second-12 {the A=1 delay agrees with cell_fall of A and misses cell_rise of !A} {
    list [agrees -0.1 [disable_value $made_up $cell A cell_fall 1.5]] \
        [agrees -0.1 [disable_value $made_up $cell !A cell_rise 1.5]]
} {1 0}

test disable-second-13 {the group of A has no cell_rise} -body {
    disable_value $made_up $cell A cell_rise 1.5
} -returnCodes error -match glob -result {*has 0 cell_rise tables}

test disable-second-14 {a value that is not a number fails} -body {
    disable_value [altered word {"0.05, 0.03, -0.02, -0.1"} {"0.05, 0.03, x, -0.1"}] \
        $cell A cell_fall 1.5
} -returnCodes error -result {values of cell_fall holds x}

test disable-second-15 {a table short of one value fails} -body {
    disable_value [altered short {"0.05, 0.03, -0.02, -0.1"} {"0.05, 0.03, -0.02"}] \
        $cell A cell_fall 0.01
} -returnCodes error -match glob -result {*has 3 values of cell_fall for 4 points of index_1}

test disable-second-16 {a two-dimensional table fails} -body {
    disable_value [altered two {values ("0.05,} {index_2 ("0.001, 0.01"); values ("0.05,}] \
        $cell A cell_fall 1.5
} -returnCodes error -match glob -result {*has a cell_fall with index_2}

test disable-second-17 {a time unit other than 1ns fails} -body {
    disable_value [altered unit {"1ns"} {"1ps"}] $cell A cell_fall 1.5
} -returnCodes error -match glob -result {*the time unit is "1ps", not 1ns}

# the fixture deck in ngspice
test disable-second-18 {ebufn_8 floats before TE_B's threshold with A=1 at 1.5 ns and after it with A=0 at 10 ps} {
    set signs {}
    dict for {level run} [fixture_delays] {
        lassign $run slew delay
        puts [format "ebufn_8 A=%s disable, second method: slew %.4g ns, delay %+.1f ps" \
            $level [expr {$slew * 1e9}] [expr {$delay * 1e12}]]
        lappend signs [expr {$delay > 0 ? "+" : "-"}]
    }
    set signs
} {- +}

# against the written library
test disable-second-19 {the A=1 delay at 1.5 ns agrees with cell_fall of the group with when A} {
    set delay [expr {[lindex [dict get [fixture_delays] 1] 1] * 1e9}]
    set value [disable_value $written $cell A cell_fall 1.5]
    puts [format "ebufn_8 1-to-Z at 1.5 ns: second method %+.2f ps, library %+.2f ps" [expr {$delay * 1e3}] [expr {$value * 1e3}]]
    agrees $delay $value
} 1

test disable-second-20 {the A=0 delay at 10 ps agrees with cell_rise of the group with when !A} {
    set delay [expr {[lindex [dict get [fixture_delays] 0] 1] * 1e9}]
    set value [disable_value $written $cell !A cell_rise 0.01]
    puts [format "ebufn_8 0-to-Z at 0.01 ns: second method %+.2f ps, library %+.2f ps" [expr {$delay * 1e3}] [expr {$value * 1e3}]]
    agrees $delay $value
} 1

cleanupTests
