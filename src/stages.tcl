# Channel-connected stages: nets joined through drain and source, with the
# supply rails as boundaries. Stages are ordered so that each one comes after
# every stage that drives one of its gates; a stage may drive its own gates.

namespace eval ::nisense::stages {
    namespace import ::nisense::util::*
}

proc ::nisense::stages::find {parent net} {
    upvar 1 $parent up
    while {$up($net) ne $net} {
        set up($net) $up($up($net))
        set net $up($net)
    }
    return $net
}

# Stages of NETLIST given port ROLES from netlist::classify.
proc ::nisense::stages::build {netlist roles} {
    set rails {}
    dict for {port role} $roles {
        if {$role in {power ground}} {
            dict set rails $port [expr {$role eq "power" ? 1 : 0}]
        }
    }

    # union of nets through each channel
    array set up {}
    set devices [dict get $netlist devices]
    foreach device $devices {
        foreach key {d s g} {
            set net [dict get $device $key]
            if {![dict exists $rails $net] && ![info exists up($net)]} {
                set up($net) $net
            }
        }
    }
    foreach device $devices {
        set drain [dict get $device d]
        set source [dict get $device s]
        if {[dict exists $rails $drain] || [dict exists $rails $source]} {
            continue
        }
        set a [find up $drain]
        set b [find up $source]
        if {$a ne $b} {
            set up($a) $b
        }
    }

    # group devices by the stage of their channel
    set members {}
    set index 0
    foreach device $devices {
        set drain [dict get $device d]
        set source [dict get $device s]
        if {[dict exists $rails $drain] && [dict exists $rails $source]
                && [dict get $rails $drain] != [dict get $rails $source]} {
            fail_at [dict get $netlist file] [dict get $device line] \
                "device [dict get $device name] joins the two rails"
        }
        set anchor ""
        foreach key {d s} {
            set net [dict get $device $key]
            if {![dict exists $rails $net]} {
                set anchor [find up $net]
                break
            }
        }
        if {$anchor ne ""} {
            dict lappend members $anchor $index
        }
        incr index
    }
    set inputs [::nisense::netlist::ports_of $roles input]
    set stages {}
    set owner {}
    dict for {anchor list} $members {
        set nets {}
        foreach i $list {
            foreach key {d s} {
                set net [dict get [lindex $devices $i] $key]
                if {![dict exists $rails $net] && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
        foreach net $nets {
            dict set owner $net [llength $stages]
        }
        lappend stages [dict create nets [lsort $nets] devices $list]
    }

    # gate nets of each stage and the stages they come from
    set needs {}
    set number 0
    foreach stage $stages {
        set gates {}
        set from {}
        foreach i [dict get $stage devices] {
            set net [dict get [lindex $devices $i] g]
            if {$net ni $gates} {
                lappend gates $net
            }
            if {[dict exists $owner $net]} {
                set source [dict get $owner $net]
                if {$source != $number && $source ni $from} {
                    lappend from $source
                }
            } elseif {![dict exists $rails $net] && $net ni $inputs} {
                fail_at [dict get $netlist file] [dict get $netlist line] \
                    "gate net $net is driven by nothing"
            }
        }
        lset stages $number [dict replace $stage gates [lsort $gates] from $from]
        incr number
    }

    # topological order of the stage graph
    set order {}
    set placed {}
    while {[llength $order] < [llength $stages]} {
        set progress 0
        for {set i 0} {$i < [llength $stages]} {incr i} {
            if {[dict exists $placed $i]} {
                continue
            }
            set ready 1
            foreach source [dict get [lindex $stages $i] from] {
                if {![dict exists $placed $source]} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                lappend order $i
                dict set placed $i 1
                set progress 1
            }
        }
        if {!$progress} {
            fail_at [dict get $netlist file] [dict get $netlist line] \
                "stages drive each other in a loop, so the cell is not combinational"
        }
    }
    return [dict create stages $stages order $order rails $rails owner $owner]
}
