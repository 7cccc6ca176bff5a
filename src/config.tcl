# Configuration files are Tcl dicts, with comment lines starting with #.

namespace eval ::nisense::config {}

proc ::nisense::config::load {name} {
    set path [file join $::nisense::root config $name.tcl]
    set lines {}
    foreach line [split [::nisense::util::slurp $path] \n] {
        if {![string match {#*} [string trimleft $line]]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        return -code error "$path: not a dict"
    }
    return $text
}

proc ::nisense::config::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# The kit dict with its paths made absolute.
proc ::nisense::config::kit {} {
    set kit [load kit]
    set root [pdk_root]
    foreach key {spice lef liberty_dir models} {
        dict set kit $key [file join $root [dict get $kit $key]]
    }
    return $kit
}

# One corner, with the path of its kit Liberty.
proc ::nisense::config::corner {name} {
    set corners [load corners]
    if {![dict exists $corners $name]} {
        return -code error "unknown corner $name (known: [dict keys $corners])"
    }
    set corner [dict get $corners $name]
    set kit [kit]
    dict set corner name $name
    dict set corner liberty [file join [dict get $kit liberty_dir] [dict get $corner liberty]]
    return $corner
}

proc ::nisense::config::cells {which} {
    return [dict get [load cells] $which]
}

proc ::nisense::config::method {} {
    return [load method]
}
