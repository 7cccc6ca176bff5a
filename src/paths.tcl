# Timed paths. OpenSTA times each chain of config/paths.tcl on our Liberty
# with a SPEF we write, and its write_path_spice writes the same path as an
# ngspice deck on the kit's SPICE, which we run and measure at every stage.
# The whole-path delays must agree within the bound. OpenSTA also writes the
# chain's SDF and reads it back, and the path must keep its delay.

namespace eval ::nisense::paths {
    namespace import ::nisense::util::*
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

# settings

proc ::nisense::paths::settings {} {
    return [check_settings [::nisense::config::load paths]]
}

proc ::nisense::paths::check_settings {settings} {
    foreach key {bound_pct sdf_digits power ground chains} {
        if {![dict exists $settings $key]} {
            return -code error "config/paths.tcl has no $key"
        }
    }
    set bound [dict get $settings bound_pct]
    if {![string is double -strict $bound] || $bound <= 0} {
        return -code error "config/paths.tcl: bound_pct must be a positive number, not $bound"
    }
    set digits [dict get $settings sdf_digits]
    if {![string is integer -strict $digits] || $digits < 1 || $digits > 12} {
        return -code error "config/paths.tcl: sdf_digits must be a whole number from 1 to 12, not $digits"
    }
    if {[catch {dict size [dict get $settings chains]} count] || $count == 0} {
        return -code error "config/paths.tcl: chains must name at least one chain"
    }
    dict for {name chain} [dict get $settings chains] {
        foreach key {verilog input output slew_ps wire_ff} {
            if {![dict exists $chain $key]} {
                return -code error "config/paths.tcl: chain $name has no $key"
            }
        }
        set slew [dict get $chain slew_ps]
        if {![string is double -strict $slew] || $slew <= 0} {
            return -code error "config/paths.tcl: chain $name has a slew of $slew ps"
        }
        if {[catch {dict size [dict get $chain wire_ff]}]} {
            return -code error "config/paths.tcl: the wire capacitances of chain $name are not a dict"
        }
    }
    return $settings
}

# OpenSTA

# Run sta/paths.tcl at STEP for CHAIN (its settings with top, library,
# folder and the files of the step) and keep its log in the folder. A
# non-zero exit, a warning or an error fails.
proc ::nisense::paths::sta_step {step chain} {
    set folder [dict get $chain folder]
    file mkdir $folder
    set inputs [dict create \
        NISENSE_PATHS_STEP $step \
        NISENSE_PATHS_LIBERTY [file normalize [dict get $chain library]] \
        NISENSE_PATHS_VERILOG [file normalize [dict get $chain verilog]] \
        NISENSE_PATHS_TOP [dict get $chain top] \
        NISENSE_PATHS_INPUT [dict get $chain input] \
        NISENSE_PATHS_OUTPUT [dict get $chain output] \
        NISENSE_PATHS_FOLDER [file normalize $folder]]
    foreach {name key} {SPEF spef SLEW slew SUBCKTS subckts MODELS models POWER power
            GROUND ground SDF_DIGITS sdf_digits} {
        if {[dict exists $chain $key]} {
            dict set inputs NISENSE_PATHS_$name [dict get $chain $key]
        }
    }
    set command [list sta -no_init -no_splash -exit [file join $::nisense::root sta paths.tcl]]
    lassign [run_tool OpenSTA $command $inputs] status text
    write_file [file join $folder $step.log] $text\n
    if {$status != 0} {
        return -code error "OpenSTA's $step step exited with status $status: [::nisense::pool::tail $text 4]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(warning|error)} $line]} {
            return -code error "OpenSTA's $step step: [string trim $line]"
        }
    }
    if {![regexp -line {^paths end$} $text]} {
        return -code error "OpenSTA's $step step stopped before its end"
    }
    return $text
}

# The nets of the nets step: net -> {pins {{pin direction}..} ports {..}}.
proc ::nisense::paths::read_nets {text} {
    set nets {}
    set net ""
    set ended 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {$ended} {
            return -code error "a line after the end of the nets: $line"
        }
        if {[regexp {^paths net (\S+)$} $line -> net]} {
            if {[dict exists $nets $net]} {
                return -code error "net $net is listed twice"
            }
            dict set nets $net [dict create pins {} ports {}]
        } elseif {[regexp {^paths (pin|port) (\S+) (input|output|bidirect|tristate)$} $line -> kind name direction]} {
            if {$net eq ""} {
                return -code error "$kind $name comes before any net"
            }
            dict with nets $net {
                lappend ${kind}s [list $name $direction]
            }
        } elseif {$line eq "paths end"} {
            set ended 1
        } else {
            return -code error "an unknown line among the nets: $line"
        }
    }
    if {!$ended} {
        return -code error "the nets stop before their end"
    }
    return $nets
}

# SPEF

# The driver and loads of each net that something drives. A net that only
# constants reach has no driver and is left out; two drivers are an error.
proc ::nisense::paths::net_ends {nets} {
    set ends {}
    dict for {net entry} $nets {
        set drivers {}
        set loads {}
        foreach pin [dict get $entry pins] {
            lassign $pin name direction
            if {$direction eq "input"} {
                lappend loads [list pin $name I]
            } else {
                lappend drivers [list pin $name O]
            }
        }
        foreach port [dict get $entry ports] {
            lassign $port name direction
            if {$direction eq "input"} {
                lappend drivers [list port $name I]
            } else {
                lappend loads [list port $name O]
            }
        }
        if {[llength $drivers] > 1} {
            return -code error "net $net has [llength $drivers] drivers"
        }
        if {[llength $drivers]} {
            dict set ends $net [dict create driver [lindex $drivers 0] loads $loads]
        }
    }
    return $ends
}

proc ::nisense::paths::spef_node {end} {
    lassign $end kind name
    if {$kind eq "port"} {
        return $name
    }
    return [string map {/ :} $name]
}

# The SPEF of DESIGN with NETS (read_nets) and a lumped capacitance (fF) at
# the driver of each driven net from CAPACITANCES. Each load hangs from the
# driver on a 0.1 Ohm resistor, because OpenSTA leaves out the capacitance
# of a pin that no resistor joins to the driver.
proc ::nisense::paths::spef_text {design nets capacitances} {
    set ends [net_ends $nets]
    dict for {net value} $capacitances {
        if {![dict exists $ends $net]} {
            return -code error "a wire capacitance is given for $net, which is no driven net of $design"
        }
        if {![string is double -strict $value] || $value < 0} {
            return -code error "net $net has a wire capacitance of $value fF"
        }
    }
    set lines [list {*SPEF "IEEE 1481-1998"} "*DESIGN \"$design\"" {*DATE "not dated"} \
        {*VENDOR "nisense"} {*PROGRAM "nisense paths"} {*VERSION "1"} \
        {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} "" *PORTS]
    set ports {}
    dict for {net end} $ends {
        foreach item [list [dict get $end driver] {*}[dict get $end loads]] {
            lassign $item kind name direction
            if {$kind eq "port"} {
                lappend ports "$name $direction"
            }
        }
    }
    lappend lines {*}[lsort -unique $ports]
    dict for {net end} $ends {
        if {![dict exists $capacitances $net]} {
            return -code error "net $net of $design has no wire capacitance"
        }
        set value [dict get $capacitances $net]
        set driver [dict get $end driver]
        lappend lines "" "*D_NET $net [num $value]" *CONN
        foreach item [list $driver {*}[dict get $end loads]] {
            lassign $item kind name direction
            lappend lines "[expr {$kind eq "port" ? "*P" : "*I"}] [spef_node $item] $direction"
        }
        lappend lines *CAP "1 [spef_node $driver] [num $value]"
        if {[llength [dict get $end loads]]} {
            lappend lines *RES
            set n 0
            foreach load [dict get $end loads] {
                lappend lines "[incr n] [spef_node $driver] [spef_node $load] 0.1"
            }
        }
        lappend lines *END
    }
    return [join $lines \n]\n
}

# report_checks

# One report of the time or sdf step: the pins of the path in order, each
# {pin cell edge time slew cap}, cap empty at a load pin, and the arrival at its end (library units).
proc ::nisense::paths::read_path {lines} {
    variable number
    set pins {}
    set arrival ""
    foreach line $lines {
        set line [string trimright $line]
        if {$line eq "" || [regexp {^-+$} $line]
                || [regexp {^(Startpoint|Endpoint|Path Group|Path Type): } $line]
                || [regexp {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$} $line]
                || $line eq "(Path is unconstrained)"} {
            continue
        }
        if {[regexp "^\\s+($number)\\s+($number)\\s+(\\^|v) input external delay$" $line]} {
            continue
        }
        if {[regexp "^\\s+($number)\\s+data arrival time$" $line -> arrival]} {
            continue
        }
        if {[regexp "^\\s*((?:$number\\s+){2,3})($number)\\s+(\\^|v) (\\S+) \\((\\S+)\\)$" $line \
                -> values time mark pin cell]} {
            set cap [expr {[llength $values] == 3 ? [lindex $values 0] : ""}]
            lappend pins [dict create pin $pin cell $cell edge [expr {$mark eq "^" ? "rise" : "fall"}] \
                time $time slew [lindex $values end-1] cap $cap]
            continue
        }
        return -code error "an unknown line in report_checks: $line"
    }
    if {![llength $pins]} {
        return -code error "report_checks gave no path"
    }
    if {$arrival eq ""} {
        return -code error "report_checks gave no data arrival time"
    }
    return [dict create pins $pins arrival $arrival]
}

# The reports of a time or sdf step: edge -> read_path.
proc ::nisense::paths::read_reports {text} {
    set reports {}
    set edge ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^paths (edge (rise|fall)|end)$} $line -> what next]} {
            if {$edge ne ""} {
                dict set reports $edge [read_path $lines]
            }
            set edge $next
            set lines {}
            if {$what eq "end"} {
                break
            }
            continue
        }
        if {$edge ne ""} {
            lappend lines $line
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $reports $edge]} {
            return -code error "OpenSTA reported no path from an input $edge"
        }
    }
    return $reports
}

# the kit's subcircuits

# The kit's .subckt blocks of CELLS, verbatim: cell -> {header block}.
proc ::nisense::paths::kit_blocks {path cells} {
    set blocks {}
    set cell ""
    foreach line [split [slurp $path] \n] {
        if {$cell eq ""} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name in $cells} {
                set cell $name
                set header [string trim $line]
                set text $line\n
            }
            continue
        }
        append text $line\n
        if {[regexp -nocase {^\.ends\M} $line]} {
            dict set blocks $cell [dict create header $header block $text]
            set cell ""
        }
    }
    if {$cell ne ""} {
        return -code error "$path: .subckt $cell has no .ends"
    }
    foreach cell $cells {
        if {![dict exists $blocks $cell]} {
            return -code error "$path has no .subckt $cell"
        }
    }
    return $blocks
}

# The subcircuit file that OpenSTA reads: the kit's .subckt lines with empty
# bodies. OpenSTA 3.1 takes the last word of every X line inside a body for
# a subcircuit it must copy too, which on the kit's devices is l=150000u, so
# it stops with error 1605 on the kit's own file. The bodies are put back
# from the kit into each deck.
proc ::nisense::paths::stub_text {blocks} {
    set lines {}
    dict for {cell entry} $blocks {
        lappend lines [dict get $entry header] .ends
    }
    return [join $lines \n]\n
}

# ngspice

# The deck of one path: the deck TEXT that write_path_spice wrote, with its
# model file (MODELS, holding MODEL_TEXT) and its subcircuit file (SUBCKT,
# holding the stubs it copied) put in place from BLOCKS, its print line
# dropped, and the control block MEASURES before its end.
proc ::nisense::paths::deck_text {title text models model_text subckt blocks measures} {
    set body {}
    set included {}
    set lines [split [string trimright $text \n] \n]
    if {![string match {\* Path from *} [lindex $lines 0]]} {
        return -code error "the path deck does not start with its path line"
    }
    if {[lindex $lines end] ne ".end"} {
        return -code error "the path deck does not end with .end"
    }
    set copied [stub_cells $subckt]
    set runs [lsearch -all -regexp $lines {^\.tran }]
    if {[llength $runs] != 1
            || ![regexp {^\.tran (\S+) (\S+)$} [lindex $lines [lindex $runs 0]] -> step stop]
            || ![is_number $step] || ![is_number $stop] || $step <= 0 || $stop <= 0} {
        return -code error "the path deck has no single .tran line with a step and a stop time"
    }
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^\.include "([^"]+)"$} $line -> file]} {
            if {$file eq $models} {
                lappend body "* models" [string trimright $model_text \n]
                lappend included models
            } elseif {$file eq [file tail [dict get $subckt path]]} {
                foreach {cell header} $copied {
                    if {![dict exists $blocks $cell]} {
                        return -code error "the path deck needs $cell, which is not among the kit's subcircuits"
                    }
                    if {[dict get $blocks $cell header] ne $header} {
                        return -code error "OpenSTA copied the pins of $cell as \"$header\""
                    }
                    lappend body [string trimright [dict get $blocks $cell block] \n]
                }
                lappend included subckt
            } else {
                return -code error "the path deck includes an unknown file $file"
            }
            continue
        }
        if {[string match {.print *} $line]} {
            continue
        }
        lappend body $line
    }
    if {[lsort $included] ne {models subckt}} {
        return -code error "the path deck includes [join $included { and }] rather than the model and subcircuit files"
    }
    return [string map [list @TITLE@ $title @CIRCUIT@ [join $body \n] @MEASURES@ $measures \
        @STEP@ $step @STOP@ [num [expr {2 * $stop}]]] [::nisense::deck::template path]]
}

# The .subckt lines of the subcircuit file SUBCKT ({path text}) that
# OpenSTA wrote: a flat list cell header.
proc ::nisense::paths::stub_cells {subckt} {
    set copied {}
    foreach line [split [dict get $subckt text] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            lappend copied $cell [string trim $line]
        }
    }
    if {![llength $copied]} {
        return -code error "OpenSTA copied no subcircuit into [dict get $subckt path]"
    }
    return $copied
}

# The measured nodes of a path from OpenSTA's report: the path's input,
# each driver pin in the path and its output port, each {node edge role}.
proc ::nisense::paths::nodes {report output_pins} {
    set pins [dict get $report pins]
    set nodes [list [dict create node [dict get [lindex $pins 0] pin] edge [dict get [lindex $pins 0] edge] \
        role input stage {} cell {}]]
    foreach pin [lrange $pins 1 end-1] {
        if {[dict get $pin pin] in $output_pins} {
            set instance [lindex [split [dict get $pin pin] /] 0]
            lappend nodes [dict create node [dict get $pin pin] edge [dict get $pin edge] role stage \
                stage $instance cell [dict get $pin cell]]
        }
    }
    set last [lindex $pins end]
    lappend nodes [dict create node [dict get $last pin] edge [dict get $last edge] role output stage {} cell {}]
    return $nodes
}

# The meas lines of NODES at the delay threshold and the two slew
# thresholds of each node's edge, and a point line a node.
proc ::nisense::paths::measures {nodes header} {
    set vdd [dict get $header operating_conditions voltage]
    set lines {}
    set n 0
    foreach node $nodes {
        set edge [dict get $node edge]
        set kind [expr {[dict get $node role] eq "input" ? "input" : "output"}]
        set levels [list [dict get $header ${kind}_threshold_pct_$edge] \
            [dict get $header slew_lower_threshold_pct_$edge] [dict get $header slew_upper_threshold_pct_$edge]]
        set names {}
        foreach level $levels suffix {d l h} {
            set name p${n}$suffix
            lappend lines "meas tran $name when v([dict get $node node])=[num [expr {$vdd * $level / 100.0}]] $edge=1"
            lappend names "\$&$name"
        }
        lappend lines "echo nisense point $n 0 [join $names]"
        incr n
    }
    return [join $lines \n]
}

# The times of the COUNT point lines of LOG: index -> {delay lower upper} (s).
proc ::nisense::paths::read_points {log count} {
    variable number
    set points {}
    foreach line [split $log \n] {
        if {![string match "nisense point *" $line]} {
            continue
        }
        if {![regexp "^nisense point (\\d+) 0 ($number) ($number) ($number)\\s*$" $line -> n delay lower upper]} {
            return -code error "a point line does not parse: $line"
        }
        dict set points $n [dict create delay $delay lower $lower upper $upper]
    }
    for {set n 0} {$n < $count} {incr n} {
        if {![dict exists $points $n]} {
            return -code error "the deck printed no line for node $n"
        }
    }
    return $points
}

# comparing

# The stages and the whole path of one report against ngspice's times.
# Arrivals count from the input's threshold crossing, and slews are the
# threshold times over the library's slew derate (s).
proc ::nisense::paths::path_row {chain edge report nodes points header} {
    set time_scale [dict get $header time_scale]
    set derate [dict get $header slew_derate_from_library]
    set start [dict get $points 0 delay]
    set times {}
    foreach pin [dict get $report pins] {
        dict set times [dict get $pin pin] [dict create time [dict get $pin time] slew [dict get $pin slew]]
    }
    set stages {}
    set previous 0.0
    set previous_sta 0.0
    set n 0
    foreach node $nodes {
        set point [dict get $points $n]
        incr n
        if {[dict get $node role] ne "stage"} {
            continue
        }
        set arrival [expr {[dict get $point delay] - $start}]
        set sta [expr {[dict get $times [dict get $node node] time] * $time_scale}]
        lappend stages [dict create stage [dict get $node stage] cell [dict get $node cell] \
            pin [dict get $node node] edge [dict get $node edge] \
            sta_delay [expr {$sta - $previous_sta}] ngspice_delay [expr {$arrival - $previous}] \
            sta_slew [expr {[dict get $times [dict get $node node] slew] * $time_scale}] \
            ngspice_slew [expr {abs([dict get $point upper] - [dict get $point lower]) / $derate}]]
        set previous $arrival
        set previous_sta $sta
    }
    set end [dict get $points [expr {[llength $nodes] - 1}] delay]
    return [dict create chain $chain edge $edge stages $stages \
        sta [expr {[dict get $report arrival] * $time_scale}] ngspice [expr {$end - $start}]]
}

# Each path of ROWS against the bound: error is OpenSTA's delay over
# ngspice's less one, share its size over the bound. The check passes when
# no share exceeds 1 and there is no problem. The worst row has the largest
# share, the first of equals.
proc ::nisense::paths::judge {rows problems settings} {
    set judged {}
    set misses 0
    set worst {}
    foreach row $rows {
        set ngspice [dict get $row ngspice]
        if {![string is double -strict $ngspice] || $ngspice <= 0} {
            lappend problems "[dict get $row chain] [dict get $row edge]: ngspice's path delay is $ngspice"
            continue
        }
        set error [expr {[dict get $row sta] / $ngspice - 1.0}]
        dict set row error $error
        dict set row share [expr {abs($error) * 100.0 / [dict get $settings bound_pct]}]
        if {[dict get $row share] > 1} {
            incr misses
        }
        if {$worst eq "" || [dict get $row share] > [dict get $worst share]} {
            set worst $row
        }
        lappend judged $row
    }
    if {![llength $judged]} {
        lappend problems "no path was compared"
    }
    set passed [expr {$misses == 0 && ![llength $problems]}]
    return [dict create rows $judged worst $worst misses $misses problems $problems passed $passed]
}

# SDF read back: the arrival of each edge against the one before, within
# half a unit of the last digit for every pin that the report lists (the
# path's input, each driver and its output) and for each of the two printed
# arrivals.
proc ::nisense::paths::sdf_rows {chain before after digits} {
    set rows {}
    foreach edge {rise fall} {
        set first [dict get $before $edge]
        set second [dict get $after $edge]
        set pins [llength [dict get $first pins]]
        set tolerance [expr {($pins + 2) * 0.5 * 10.0 ** -$digits}]
        set difference [expr {[dict get $second arrival] - [dict get $first arrival]}]
        lappend rows [dict create chain $chain edge $edge before [dict get $first arrival] \
            after [dict get $second arrival] tolerance $tolerance \
            passed [expr {abs($difference) <= $tolerance}]]
    }
    return $rows
}

# one chain, both tools

# OpenSTA's side of CHAIN: its nets, SPEF, reports, decks and SDF read back.
# Returns {reports sdf jobs} with a job an input edge.
proc ::nisense::paths::chain_side {name chain settings blocks header folder} {
    set chain [dict merge $chain [dict create top $name folder [file join $folder sta]]]
    set nets [read_nets [sta_step nets $chain]]
    set output_pins {}
    dict for {net entry} $nets {
        foreach pin [dict get $entry pins] {
            if {[lindex $pin 1] ne "input"} {
                lappend output_pins [lindex $pin 0]
            }
        }
    }
    set spef [file join $folder sta $name.spef]
    write_file $spef [spef_text $name $nets [dict get $chain wire_ff]]
    dict set chain spef [file normalize $spef]
    dict set chain slew [num [expr {[dict get $chain slew_ps] * 1e-12 / [dict get $header time_scale]}]]
    set reports [read_reports [sta_step time $chain]]
    set after [read_reports [sta_step sdf $chain]]
    set sdf [sdf_rows $name $reports $after [dict get $settings sdf_digits]]

    set jobs {}
    set sta_folder [dict get $chain folder]
    foreach edge {rise fall} {
        set written [glob -nocomplain -directory $sta_folder -tails ${edge}_*.sp]
        if {$written ne "${edge}_1.sp"} {
            return -code error "write_path_spice wrote {$written} for the $edge path rather than one deck"
        }
        set subckt_path [file join $sta_folder ${edge}_1.subckt]
        set nodes [nodes [dict get $reports $edge] $output_pins]
        set deck [deck_text "$name, input $edge" [slurp [file join $sta_folder ${edge}_1.sp]] \
            [dict get $chain models] [slurp [dict get $chain models]] \
            [dict create path $subckt_path text [slurp $subckt_path]] $blocks \
            [measures $nodes $header]]
        dict set jobs $name-$edge [dict create folder [file join $folder ngspice-$edge] deck $deck \
            points [llength $nodes] chain $name edge $edge nodes $nodes]
    }
    return [dict create reports $reports sdf $sdf jobs $jobs]
}

# Every chain on the Liberty at LIBRARY, at CORNER_NAME, with at most
# WORKERS ngspice runs at once, in folders under FOLDER.
proc ::nisense::paths::run {library corner_name workers folder} {
    set start [clock milliseconds]
    set problems {}
    set rows {}
    set sdf {}
    set figures {}
    set settings {}
    try {
        set settings [settings]
        set kit [::nisense::config::kit]
        set corner [::nisense::config::corner $corner_name]
        set header [::nisense::header::read [dict get $corner liberty]]
        set blocks [kit_blocks [dict get $kit spice] [::nisense::config::cells library]]
        file mkdir $folder
        set stubs [file join $folder kit_stubs.sp]
        write_file $stubs [stub_text $blocks]
        set models [file normalize [file join $folder models.sp]]
        write_file $models ".lib \"[dict get $kit models]\" [dict get $corner process]\n.temp [num [dict get $header operating_conditions temperature]]\n"
    } on error message {
        lappend problems "the check cannot be set up: $message"
    }
    set jobs {}
    set sides {}
    if {![llength $problems]} {
        dict for {name chain} [dict get $settings chains] {
            set chain [dict merge $chain [dict create library $library \
                verilog [file join $::nisense::root [dict get $chain verilog]] \
                subckts [file normalize $stubs] models $models \
                power [dict get $settings power] ground [dict get $settings ground] \
                sdf_digits [dict get $settings sdf_digits]]]
            if {[catch {chain_side $name $chain $settings $blocks $header [file join $folder $name]} side]} {
                lappend problems "$name: $side"
                continue
            }
            dict set sides $name $side
            set jobs [dict merge $jobs [dict get $side jobs]]
            lappend sdf {*}[dict get $side sdf]
        }
    }
    if {[dict size $jobs]} {
        set pool_jobs {}
        dict for {id job} $jobs {
            dict set pool_jobs $id [dict filter $job key folder deck points]
        }
        set run [::nisense::steps::timed_pool $pool_jobs $workers]
        set figures [dict get $run figures]
        dict for {id job} $jobs {
            set name [dict get $job chain]
            set edge [dict get $job edge]
            try {
                set log [::nisense::steps::passed_log "the deck of $name from an input $edge" \
                    [dict get $run results $id]]
                set points [read_points $log [dict get $job points]]
                lappend rows [path_row $name $edge [dict get $sides $name reports $edge] \
                    [dict get $job nodes] $points $header]
            } on error message {
                lappend problems "$name $edge: $message"
            }
        }
    }
    foreach row $sdf {
        if {![dict get $row passed]} {
            lappend problems [format "%s %s: the SDF read back gives %s ns against %s ns" \
                [dict get $row chain] [dict get $row edge] [dict get $row after] [dict get $row before]]
        }
    }
    # without settings there are no rows, and the set-up problem fails the check
    set judged [judge $rows $problems $settings]
    return [dict merge $judged [dict create library $library settings $settings sdf $sdf \
        figures $figures seconds [expr {([clock milliseconds] - $start) / 1000.0}]]]
}

# report

proc ::nisense::paths::ps {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

# The report of a RESULT of run, as Markdown text.
proc ::nisense::paths::report {result {command ""}} {
    set library [dict get $result library]
    set root [file normalize $::nisense::root]/
    if {[string first $root [file normalize $library]] == 0} {
        set library [string range [file normalize $library] [string length $root] end]
    }
    set bound [expr {[dict get $result settings] eq "" ? "" : [dict get $result settings bound_pct]}]
    set lines [list "# Timed paths" ""]
    if {$command ne ""} {
        lappend lines "Written by `$command` at [::nisense::util::commit_words], from the library $library."
    } else {
        lappend lines "From the library $library."
    }
    lappend lines "" \
        "OpenSTA timed each chain of `config/paths.tcl` on this library with a SPEF that gives every net a lumped wire capacitance, and its `write_path_spice` wrote the same path as an ngspice deck on the kit's SPICE, with the same capacitances, input slew and output load." \
        "The whole-path delay must agree within $bound% of ngspice's. Stage rows are given for reading and are not judged." \
        "Times are in ps, an arrival counts from the input's threshold crossing, and error is OpenSTA's delay over ngspice's less one." ""
    foreach row [dict get $result rows] {
        set error [format %+.2f%% [expr {[dict get $row error] * 100}]]
        if {[dict get $row share] > 1} {
            append error " MISS"
        }
        lappend lines "## [dict get $row chain], input [dict get $row edge]" "" \
            "Path delay: OpenSTA [ps [dict get $row sta]], ngspice [ps [dict get $row ngspice]], error $error." "" \
            "| stage | cell | output | OpenSTA delay | ngspice delay | OpenSTA slew | ngspice slew |" \
            "|---|---|---|---|---|---|---|"
        foreach stage [dict get $row stages] {
            set cell [string map {sky130_fd_sc_hd__ ""} [dict get $stage cell]]
            lappend lines "| [dict get $stage stage] | $cell | [dict get $stage pin] [dict get $stage edge] | [ps [dict get $stage sta_delay]] | [ps [dict get $stage ngspice_delay]] | [ps [dict get $stage sta_slew]] | [ps [dict get $stage ngspice_slew]] |"
        }
        lappend lines ""
    }
    lappend lines "## SDF read back" "" \
        "OpenSTA wrote each chain's SDF and read it back without the SPEF, and the path's arrival must stay within rounding." "" \
        "| chain | input | reported (ns) | from the SDF (ns) | allowed difference (ns) |" "|---|---|---|---|---|"
    foreach row [dict get $result sdf] {
        lappend lines "| [dict get $row chain] | [dict get $row edge] | [dict get $row before] | [dict get $row after] | [format %.1e [dict get $row tolerance]] |"
    }
    lappend lines ""
    set worst [dict get $result worst]
    if {$worst ne ""} {
        lappend lines [format "- worst path: %s from an input %s, error %+.2f%%, %.3f of the bound" \
            [dict get $worst chain] [dict get $worst edge] [expr {[dict get $worst error] * 100}] [dict get $worst share]]
    }
    if {[dict size [dict get $result figures]]} {
        lappend lines "- [::nisense::steps::figures_line {ngspice decks} [dict get $result figures]]"
    }
    lappend lines [format "- %d paths compared, %d outside the bound, %d problems, in %.1f s" \
        [llength [dict get $result rows]] [dict get $result misses] [llength [dict get $result problems]] \
        [dict get $result seconds]]
    foreach problem [dict get $result problems] {
        lappend lines "- problem: [string map {\n " | "} $problem]"
    }
    lappend lines "- verdict: [expr {[dict get $result passed] ? "pass" : "FAIL"}]"
    return [join $lines \n]\n
}
