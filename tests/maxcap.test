source [file join [file dirname [info script]] setup.tcl]

set kit [nisense::config::kit]
set corner [nisense::config::corner tt]
set header [nisense::header::read [dict get $corner liberty]]
set method [nisense::config::method]
set limit [expr {[dict get $header default_max_transition] * [dict get $header time_scale]}]

proc case_log {name} {
    nisense::util::slurp [file join $::cases maxcap_$name.txt]
}

# slowest arc

test maxcap-1 {the slower of two arcs is picked when it comes second} {
    dict get [nisense::maxcap::slowest [list \
        {label A1-Y edge rise transition 1.2e-09 row 3} \
        {label B1-Y edge fall transition 1.3e-09 row 4}]] label
} B1-Y

test maxcap-2 {the slower of two arcs is picked when it comes first, with its other keys} {
    nisense::maxcap::slowest [list \
        {label B1-Y edge fall transition 1.3e-09 row 4} \
        {label A1-Y edge rise transition 1.2e-09 row 3}]
} {label B1-Y edge fall transition 1.3e-09 row 4}

test maxcap-3 {of two equal transitions the first is kept} {
    dict get [nisense::maxcap::slowest [list \
        {label C1-Y edge rise transition 1.3e-09} \
        {label D1-Y edge fall transition 1.3e-09}]] label
} C1-Y

test maxcap-4 {no candidates fails} -body {
    nisense::maxcap::slowest {}
} -returnCodes error -result {no arc to take max_capacitance from}

test maxcap-5 {a transition that is not a number or is missing fails, first or second} {
    set outcomes {}
    foreach candidates [list \
            {{label A1-Y edge rise transition fail} {label B1-Y edge rise transition 1e-09}} \
            {{label A1-Y edge rise transition 1e-09} {label B1-Y edge rise transition 1.3e-09ns}} \
            {{label A1-Y edge rise transition 1e-09} {label B1-Y edge rise}}] {
        catch {nisense::maxcap::slowest $candidates} message
        lappend outcomes $message
    }
    join $outcomes \n
} {candidate 0 has a transition that is not a number: fail
candidate 1 has a transition that is not a number: 1.3e-09ns
candidate 1 has no transition: label B1-Y edge rise}

# Logs of the deck, written for these cases with the transition a straight
# line in load that reaches the limit at 3.470825e-13 F. The logs carry six
# digits, as ngspice prints them.
set crossing 3.470825e-13

test maxcap-6 {a whole bisection gives the load where the line reaches the limit} {
    set found [nisense::maxcap::measure [case_log bisection] $header Y]
    list [expr {abs([dict get $found load] / $crossing - 1) < 1e-5}] [dict get $found low] \
        [dict get $found high] [dict get $found runs]
} {1 3.46754e-13 3.47339e-13 14}

test maxcap-7 {a final bracket 0.49% wide is within tolerance_pct} {
    set found [nisense::maxcap::measure [case_log inside] $header Y]
    list [dict get $found low] [dict get $found high] [expr {abs([dict get $found load] / $crossing - 1) < 1e-5}] \
        [dict get $found transition_low] [dict get $found transition_high]
} {3.4617e-13 3.47866e-13 1 1.49637e-09 1.50312e-09}

test maxcap-8 {a final bracket 0.51% wide fails} -body {
    nisense::maxcap::measure [case_log outside] $header Y
} -returnCodes error -result {max_capacitance of output Y: the final bracket 3.4617e-13 F to 3.47935e-13 F is 0.510% wide, more than tolerance_pct 0.5%}

test maxcap-9 {a top of the bracket still below the limit fails, naming the output} -body {
    nisense::maxcap::measure [case_log short] $header Y
} -returnCodes error -result {output Y never reaches default_max_transition within 4.98206e-13 F, the top of its bracket: its transition there is 1.116e-09 s, below 1.5e-09 s}

test maxcap-10 {a low end already at the limit fails} -body {
    nisense::maxcap::measure [case_log low] $header Y
} -returnCodes error -result {output Y already reaches default_max_transition at 5e-16 F, the low end of its bracket: its transition there is 1.602e-09 s, not below 1.5e-09 s}

test maxcap-11 {a run whose output never settles fails, with its stop time} -body {
    nisense::maxcap::measure [case_log unsettled] $header Y
} -returnCodes error -result {max_capacitance of output Y: run 5 at 3.23599e-13 F: the output ends at 0.0712 V, off its rail, at 2.71079e-07 s after 3 transients}

test maxcap-12 {a garbled field fails} -body {
    nisense::maxcap::measure [case_log garbled] $header Y
} -returnCodes error -result {line 8: transition is not a number: 1.55319e-09settled=1}

test maxcap-13 {a log without its end marker fails} -body {
    nisense::maxcap::measure [case_log noend] $header Y
} -returnCodes error -result {the log has no end marker}

test maxcap-14 {a log one point line short fails} -body {
    set log [case_log bisection]
    nisense::maxcap::measure [regsub -line {^nisense point 13 .*\n} $log ""] $header Y
} -returnCodes error -result {the log has 13 point lines, where a maxcap deck prints 14}

# The deck prints which side of the limit each run is on, because its six
# printed digits may round a transition onto the other side.
proc side_log {transition above} {
    string map [list "transition=1.50102e-09 settled=1 above=1" "transition=$transition settled=1 above=$above"] \
        [case_log bisection]
}

test maxcap-15 {a transition printed less than 1e-5 below the limit still counts as above it when the deck says so} {
    dict get [nisense::maxcap::measure [side_log 1.49999e-09 1] $header Y] transition_high
} 1.49999e-09

test maxcap-16 {a transition printed just more than 1e-5 below the limit, but above it by the deck, fails} -body {
    nisense::maxcap::measure [side_log 1.49998e-09 1] $header Y
} -returnCodes error -result {max_capacitance of output Y: run 12 at 3.47339e-13 F puts its transition 1.49998e-09 s on the wrong side of the limit (above=1)}

test maxcap-17 {a transition well above the limit but below it by the deck fails} -body {
    nisense::maxcap::measure [side_log 1.50102e-09 0] $header Y
} -returnCodes error -result {max_capacitance of output Y: run 12 at 3.47339e-13 F puts its transition 1.50102e-09 s on the wrong side of the limit (above=0)}

# the written max_capacitance of a plain and a three-state output

# A stub cell with a plain output Y and a three-state output Z in the port
# order ORDER, no arcs, and Z's charge log. Z's charge is 2.25e-14 C on its
# rising point and 2.16e-14 C on its falling one, so over 1.8 V its own
# capacitance is 0.0125 pF.
proc stub_outputs {order} {
    set cell stub_outputs
    set ports [concat {A TE_B VGND VPWR} $order]
    set roles [dict create A input TE_B input VGND ground VPWR power Y output Z output]
    set data [dict create cell $cell area 5.0 roles $roles \
        netlist [dict create ports $ports] \
        functions [dict create Y {function !A} Z {function !A three_state TE_B}] \
        floating [dict create Z {{A 1 TE_B 1}}] \
        arcs {} three_state {} skipped {} grids {} kit_grids {}]
    set log "nisense point 0 0 1e-10 0 q=-2.25e-14 final=1.8\nnisense point 1 0 1e-10 0 q=2.16e-14 final=0\nnisense end\n"
    set results [dict create $cell/Z-charge [dict create ok 1 log $log seconds 1.0 cached 1 reason ""]]
    return [dict create data $data results $results]
}

# The written cell of the stub in ORDER with the bisection results MAXCAP,
# as the dict of write_cell and the pins' max_capacitance as written.
proc written_outputs {name order maxcap} {
    set stub [stub_outputs $order]
    set folder [scratch $name]
    set where [dict create lib $folder cells [file join $folder cells] runs [file join $folder runs]]
    file mkdir [dict get $where cells]
    set written [nisense::characterise::write_cell [dict get $stub data] [dict get $stub results] \
        $::header $::method tt $where {} $maxcap]
    set path [file join $folder cells stub_outputs.lib]
    set limits {}
    if {[file exists $path]} {
        set cell [lindex [nisense::libread::parse [nisense::util::slurp $path] $path] 0]
        foreach pin [nisense::libread::all [nisense::libread::children $cell] group pin] {
            dict set limits [lindex $pin 2 0] \
                [nisense::libread::attribute [nisense::libread::children $pin] max_capacitance none]
        }
    }
    return [dict create written $written limits $limits file [file exists $path]]
}

test maxcap-written-1 {Y is written as its found load alone and Z as its found load plus Z's own capacitance, in either port order} {
    lmap order {{Y Z} {Z Y}} {
        set found [written_outputs maxcap-written-1 $order {Y 2.5e-13 Z 4e-13}]
        list [dict get $found written cell_failed] [dict get $found limits Y] [dict get $found limits Z]
    }
} {{{} 0.25 0.4125} {{} 0.25 0.4125}}

test maxcap-written-2 {an output without a found load takes the cell away with the bisection's reason} {
    set found [written_outputs maxcap-written-2 {Y Z} {Y 2.5e-13 failed {Z {no arc of Z was measured}}}]
    list [dict get $found file] [dict get $found written cell_failed]
} {0 {Z has no max_capacitance: no arc of Z was measured}}

test maxcap-written-4 {an output that the bisection neither found nor failed takes the cell away, where an empty bisection writes no limit} {
    set missing [written_outputs maxcap-written-4 {Y Z} {Y 2.5e-13}]
    set none [written_outputs maxcap-written-4b {Y Z} {}]
    list [dict get $missing file] [dict get $missing written cell_failed] [dict get $none file] [dict get $none written cell_failed]
} {0 {Z has no max_capacitance, and the bisection gave no reason} 1 {}}

test maxcap-written-3 {a three-state output whose charge deck failed takes the cell away, with no limit written} {
    set stub [stub_outputs {Y Z}]
    set folder [scratch maxcap-written-3]
    set where [dict create lib $folder cells [file join $folder cells] runs [file join $folder runs]]
    file mkdir [dict get $where cells]
    set results [dict create stub_outputs/Z-charge [dict create ok 0 log "" seconds 1.0 cached 0 reason "planted failure"]]
    set written [nisense::characterise::write_cell [dict get $stub data] $results \
        $header $method tt $where {} {Y 2.5e-13 Z 4e-13}]
    list [file exists [file join $folder cells stub_outputs.lib]] [dict get $written cell_failed]
} {0 {Z has no capacitance, because its charge deck failed: planted failure}}

# one real bisection, then a finer plain transient at the load it found

# The circuit of DATA's ARC at SLEW and LOAD (seconds, farads) with one
# transient at a ceiling of a 400th of the limit and reltol 1e-5.
proc check_deck {data arc slew load} {
    set circuit [nisense::deck::circuit [dict get $data netlist] [dict get $data roles] $arc rise \
        $::header [dict get $data grids Y] $::corner $::kit $::method]
    set circuit [regsub -line {^(\.param .*)\mslew=\S+} $circuit "\\1slew=[nisense::util::num $slew]"]
    set circuit [regsub -line {^(\.param .*)\mload=\S+} $circuit "\\1load=[nisense::util::num $load]"]
    set levels [nisense::deck::levels $::header [dict get $data roles] $arc rise]
    set ceiling [nisense::util::num [expr {$::limit / 400.0}]]
    set tstop [expr {[dict get $::method tstart_ns] * 1e-9 + $slew * [dict get $levels ramp]
        + [dict get $::method probe_settle_ns] * 1e-9 + $load * [dict get $::method probe_settle_ns_per_ff] * 1e6}]
    return [join [list "* maxcap check: [dict get $data cell] [nisense::arcs::label $arc], input rise" \
        $circuit \
        ".options reltol=1e-5" \
        ".control" \
        "tran $ceiling [nisense::util::num $tstop] 0 $ceiling" \
        "let final = v(Y)\[length(v(Y)) - 1\]" \
        "meas tran tlo when v(Y)=[nisense::util::num [dict get $levels vlo]] cross=1" \
        "meas tran thi when v(Y)=[nisense::util::num [dict get $levels vhi]] cross=1" \
        "let transition = abs(thi - tlo) / [nisense::util::num [dict get $::header slew_derate_from_library]]" \
        "echo \"nisense point 0 0 [nisense::util::num $slew] [nisense::util::num $load] transition=\$&transition final=\$&final\"" \
        "echo nisense end" \
        "quit" \
        ".endc" \
        ".end"] \n]\n
}

proc pool_result {id folder deck points} {
    set results [nisense::pool::run [dict create $id [dict create folder $folder deck $deck points $points]] 1]
    set result [dict get $results $id]
    if {![dict get $result ok]} {
        return -code error "the $id run failed: [dict get $result reason]"
    }
    return $result
}

test maxcap-18 {a2111oi_1 D1 rising: a finer transient at the found load gives the limit within 1%} {
    set folder [scratch maxcap-run]
    set nisense::pool::cache_folder [file join $folder cache]
    set data [nisense::characterise::prepare sky130_fd_sc_hd__a2111oi_1 $corner $kit $header]
    set arc {}
    foreach candidate [dict get $data arcs] {
        if {[dict get $candidate input] eq "D1"} {
            set arc $candidate
            break
        }
    }
    if {$arc eq ""} {
        error "a2111oi_1 has no arc from D1"
    }
    set deck [nisense::maxcap::deck [dict get $data netlist] [dict get $data roles] $arc rise \
        $header [dict get $data grids Y] $corner $kit $method]
    set bisection [pool_result bisection [file join $folder bisection] $deck [nisense::maxcap::points]]
    set found [nisense::maxcap::measure [dict get $bisection log] $header Y]

    set slew [expr {[lindex [dict get $data grids Y index_1] end] * [dict get $header time_scale]}]
    set check [pool_result check [file join $folder check] \
        [check_deck $data $arc $slew [dict get $found load]] 1]
    if {![regexp -line {^nisense point 0 0 \S+ \S+ transition=(\S+) final=(\S+)\s*$} \
            [dict get $check log] -> transition final]
            || ![nisense::util::is_number $transition] || ![nisense::util::is_number $final]} {
        error "the check run printed no transition"
    }
    set levels [nisense::deck::levels $header [dict get $data roles] $arc rise]
    set rail [dict get $levels [expr {[dict get $levels out_edge] eq "rise" ? "high" : "low"}]]
    if {abs($final - $rail) > [dict get $method rail_tolerance] * [dict get $levels swing]} {
        error "the check run's output ends at $final V, off its rail"
    }
    puts [format "a2111oi_1 %s rise: max load %.5g pF (bracket %.5g to %.5g pF, transitions %.5g and %.5g ns), %d runs in %.1f s; check transition %.5g ns at the found load in %.1f s" \
        [nisense::arcs::label $arc] [expr {[dict get $found load] * 1e12}] \
        [expr {[dict get $found low] * 1e12}] [expr {[dict get $found high] * 1e12}] \
        [expr {[dict get $found transition_low] * 1e9}] [expr {[dict get $found transition_high] * 1e9}] \
        [dict get $found runs] [dict get $bisection seconds] [expr {$transition * 1e9}] [dict get $check seconds]]
    set share [expr {$transition / $limit - 1}]
    expr {abs($share) <= 0.01 ? "within" : "off by [format %.3f%% [expr {$share * 100}]]"}
} within

cleanupTests
