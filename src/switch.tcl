# Ternary switch-level evaluation. For one input vector the stages are visited
# in order, and inside a stage the nets relax from X until nothing changes: a
# net is 1 when an on path reaches the power rail and no on or X path reaches
# ground, 0 in the mirror case, Z when no path reaches either rail, and X
# otherwise. Strength is not modelled, so on paths to both rails are a fight,
# which leaves the net X and stops the evaluation with an error.

namespace eval ::nisense::switch {
    namespace import ::nisense::util::*
}

proc ::nisense::switch::conduction {type gate} {
    switch -- $gate {
        1 { return [expr {$type eq "nmos" ? "on" : "off"}] }
        0 { return [expr {$type eq "nmos" ? "off" : "on"}] }
        default { return x }
    }
}

# Nets reached from the rails of VALUE through devices in ALLOWED states.
proc ::nisense::switch::reach {edges rails value allowed} {
    set seen {}
    set queue {}
    dict for {rail level} $rails {
        if {$level == $value} {
            lappend queue $rail
        }
    }
    while {[llength $queue]} {
        set net [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {![dict exists $edges $net]} {
            continue
        }
        foreach {next state} [dict get $edges $net] {
            if {$state ni $allowed || [dict exists $seen $next]
                    || [dict exists $rails $next]} {
                continue
            }
            dict set seen $next 1
            lappend queue $next
        }
    }
    return $seen
}

# Values of every net for VECTOR (input port -> 0 or 1). LIMIT caps the
# relaxation passes of a stage; by default twice the stage's net count.
proc ::nisense::switch::evaluate {netlist stages vector {limit {}}} {
    set devices [dict get $netlist devices]
    set rails [dict get $stages rails]
    set values $rails
    dict for {net level} $vector {
        dict set values $net $level
    }
    foreach number [dict get $stages order] {
        set stage [lindex [dict get $stages stages] $number]
        set nets [dict get $stage nets]
        foreach net $nets {
            dict set values $net X
        }
        set most [expr {$limit eq "" ? 2 * [llength $nets] : $limit}]
        set passes 0
        while 1 {
            incr passes
            if {$passes > $most} {
                return -code error -errorcode {NISENSE LIMIT} \
                    "stage with [join [lrange $nets 0 3] {, }] did not settle within $most passes under [vector_text $vector]"
            }
            set edges {}
            foreach i [dict get $stage devices] {
                set device [lindex $devices $i]
                set gate [dict get $values [dict get $device g]]
                set state [conduction [dict get $device type] $gate]
                if {$state eq "off"} {
                    continue
                }
                set drain [dict get $device d]
                set source [dict get $device s]
                dict lappend edges $drain $source $state
                dict lappend edges $source $drain $state
            }
            set high_on [reach $edges $rails 1 on]
            set high_any [reach $edges $rails 1 {on x}]
            set low_on [reach $edges $rails 0 on]
            set low_any [reach $edges $rails 0 {on x}]
            set changed 0
            set fight {}
            foreach net $nets {
                set high [dict exists $high_on $net]
                set low [dict exists $low_on $net]
                if {$high && $low} {
                    set next X
                    lappend fight $net
                } elseif {$high && ![dict exists $low_any $net]} {
                    set next 1
                } elseif {$low && ![dict exists $high_any $net]} {
                    set next 0
                } elseif {![dict exists $high_any $net] && ![dict exists $low_any $net]} {
                    set next Z
                } else {
                    set next X
                }
                if {[dict get $values $net] ne $next} {
                    dict set values $net $next
                    set changed 1
                }
            }
            if {[llength $fight]} {
                return -code error -errorcode {NISENSE FIGHT} \
                    "rails fight on [join $fight {, }] under [vector_text $vector]"
            }
            if {!$changed} {
                break
            }
        }
    }
    return $values
}

proc ::nisense::switch::vector_text {vector} {
    set words {}
    dict for {net level} $vector {
        lappend words $net=$level
    }
    return [join $words]
}
