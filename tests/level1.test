source [file join [file dirname [info script]] setup.tcl]

set deck_text [nisense::util::slurp [file join $::root decks level1_inverter.sp]]
set names {tphl tplh capacitance vm vm_skewed}

# The measured values of a level 1 run's log. Each name must appear once with
# a plain number, and the run must reach its end marker.
proc level1_results {log} {
    if {![regexp -line {^nisense end\s*$} $log]} {
        return -code error "the run stopped before its end marker"
    }
    set results {}
    foreach name $::names {
        set lines [regexp -all -line -inline "^nisense $name\\M.*$" $log]
        if {[llength $lines] != 1} {
            return -code error "the log has [llength $lines] lines for $name"
        }
        set fields [lrange [split [string trim [lindex $lines 0]]] 2 end]
        if {[llength $fields] != 1 || ![nisense::util::is_number [lindex $fields 0]]} {
            return -code error "garbled measurement: [lindex $lines 0]"
        }
        dict set results $name [expr {[lindex $fields 0]}]
    }
    return $results
}

# One deck through the pool in a scratch run folder, as its log.
proc level1_run {name deck} {
    set folder [scratch level1-$name]
    set results [nisense::pool::run [dict create $name [dict create folder $folder deck $deck points 0]] 1]
    set result [dict get $results $name]
    if {![dict get $result ok]} {
        return -code error "the level 1 run failed: [dict get $result reason]"
    }
    return [dict get $result log]
}

proc within {value expected limit} {
    return [expr {abs($value - $expected) <= $limit * abs($expected)}]
}

# The deck's own text with one piece replaced, which must occur exactly once.
proc deck_variant {from to} {
    set count [llength [regexp -all -inline -indices ***=$from $::deck_text]]
    if {$count != 1} {
        return -code error "\"$from\" occurs $count times in the deck"
    }
    return [string map [list $from $to] $::deck_text]
}

# the formulas of squarelaw.tcl at the deck's parameters
set k 100e-6
set expected [dict create \
    tphl [nisense::squarelaw::discharge_time $k 1.0 5.0 100e-15] \
    tplh [nisense::squarelaw::discharge_time $k -1.0 5.0 100e-15] \
    vm [nisense::squarelaw::switching_threshold $k 1.0 $k -1.0 5.0] \
    vm_skewed [nisense::squarelaw::switching_threshold $k 1.0 [expr {4.0 * $k}] -1.0 5.0]]

# the comparison and the reading of a log

test level1-within-1 {2% is taken and just past it is refused, above and below} {
    list [within 1.0199 1.0 0.02] [within 0.9801 1.0 0.02] \
        [within 1.0201 1.0 0.02] [within 0.9799 1.0 0.02]
} {1 1 0 0}

test level1-read-1 {a complete log gives every value} {
    level1_results "nisense tphl 3.22E-10\nnisense tplh 3.22E-10\nnisense capacitance 0\nnisense vm 2.5\nnisense vm_skewed 3\nnisense end\n"
} {tphl 3.22e-10 tplh 3.22e-10 capacitance 0 vm 2.5 vm_skewed 3}

test level1-read-2 {a failed measurement, which ngspice echoes as an empty value, fails} {
    list [catch {level1_results "nisense tphl \nnisense tplh 3.22E-10\nnisense capacitance 0\nnisense vm 2.5\nnisense vm_skewed 3\nnisense end\n"} message] $message
} {1 {garbled measurement: nisense tphl }}

test level1-read-3 {a garbled value, a missing line, a repeated line and a missing end each fail} {
    set good "nisense tplh 3.22E-10\nnisense capacitance 0\nnisense vm 2.5\nnisense vm_skewed 3\n"
    set results {}
    foreach log [list \
            "nisense tphl failed\n${good}nisense end\n" \
            "${good}nisense end\n" \
            "nisense tphl 1e-10\nnisense tphl 2e-10\n${good}nisense end\n" \
            "nisense tphl 1e-10 2e-10\n${good}nisense end\n" \
            "nisense tphl 1e-10\n$good"] {
        lappend results [catch {level1_results $log} message] $message
    }
    set results
} {1 {garbled measurement: nisense tphl failed} 1 {the log has 0 lines for tphl} 1 {the log has 2 lines for tphl} 1 {garbled measurement: nisense tphl 1e-10 2e-10} 1 {the run stopped before its end marker}}

# the deck itself

test level1-deck-1 {the model cards give no gate oxide, overlap or junction capacitance} {
    set found {}
    foreach line [regexp -all -line -inline {^\.model .*$} $deck_text] {
        foreach word {tox cgso cgdo cgbo cj cjsw cbd cbs} {
            if {[regexp -nocase "\\m$word\\s*=" $line]} {
                lappend found $word
            }
        }
    }
    list [llength [regexp -all -line -inline {^\.model } $deck_text]] $found
} {2 {}}

# a run that fails leaves a log that every reading below refuses
if {[catch {level1_run deck $deck_text} log]} {
    set log "run failed: $log"
}

test level1-run-1 {ngspice holds no gate or junction capacitance in any device} {
    expr {[dict get [level1_results $log] capacitance] == 0}
} 1

test level1-run-2 {tpHL within 2% of the discharge time of the square law} {
    set measured [dict get [level1_results $log] tphl]
    list [within $measured [dict get $expected tphl] 0.02] [format %.1f [expr {$measured * 1e12}]]
} {1 322.1}

test level1-run-3 {tpLH through the p-channel device within 2% of the same formula} {
    set measured [dict get [level1_results $log] tplh]
    within $measured [dict get $expected tplh] 0.02
} 1

test level1-run-4 {V_M of the symmetric inverter within 2% of VDD/2} {
    set measured [dict get [level1_results $log] vm]
    list [within $measured [dict get $expected vm] 0.02] [dict get $expected vm]
} {1 2.5}

test level1-run-5 {V_M of the inverter with kp = 4 kn within 2% of the formula} {
    set measured [dict get [level1_results $log] vm_skewed]
    list [within $measured [dict get $expected vm_skewed] 0.02] [format %.3f [dict get $expected vm_skewed]]
} {1 3.000}

test level1-run-6 {a measurement that cannot cross in ngspice fails the run on its error line} {
    list [catch {level1_run broken [deck_variant {when v(out)=2.5 fall=1} {when v(out)=6 fall=1}]} message] \
        [string match {the level 1 run failed: ngspice reported an error: Error: measure*} $message]
} {1 1}

test level1-run-6b {a result line with no value fails the reading} {
    list [catch {level1_results "nisense tphl \nnisense end\n"} message] $message
} {1 {garbled measurement: nisense tphl }}

test level1-run-7 {an oxide thickness on the n-channel model shows as capacitance} {
    set variant [level1_run tox [deck_variant {vto=1 lambda=0} {vto=1 lambda=0 tox=10n}]]
    expr {[dict get [level1_results $variant] capacitance] > 1e-15}
} 1

test level1-run-8 {a deck that ngspice cannot read fails the run} {
    list [catch {level1_run unreadable [deck_variant {mn out in 0 0 nlevel1} {mn out in 0 nlevel1}]}]
} 1

test level1-run-9 {a simulator that is not there fails the run} {
    set saved $nisense::pool::simulator
    set nisense::pool::simulator nisense-no-such-simulator
    try {
        set nisense::pool::version_text ""
        list [catch {level1_run missing $deck_text} message] [string match {cannot ask nisense-no-such-simulator for its version*} $message]
    } finally {
        set nisense::pool::simulator $saved
        set nisense::pool::version_text ""
    }
} {1 1}

cleanupTests
