# Reads one subcircuit of a SPICE file into ports and devices, classifies its
# ports, and writes it back as SPICE text for the decks. SPICE is read without
# regard to case: node names take the spelling of the port they match, or of
# their first use, and keywords, models and parameters are compared in lower case.

namespace eval ::nisense::netlist {
    namespace import ::nisense::util::*
}

# Logical lines with their first physical line number.
proc ::nisense::netlist::logical_lines {path} {
    set lines {}
    set number 0
    foreach raw [split [slurp $path] \n] {
        incr number
        set text [string trim [string map {\r {}} $raw]]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        foreach mark {" $ " ";"} {
            set cut [string first $mark $text]
            if {$cut >= 0} {
                set text [string trimright [string range $text 0 $cut-1]]
            }
        }
        if {[string index $text 0] eq "+"} {
            if {![llength $lines]} {
                fail_at $path $number "continuation line with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $text 1 end]"
            continue
        }
        lappend lines [list $number $text]
    }
    return $lines
}

# Split "w=1 l = 2" into words, keeping key=value pairs and braced
# expressions such as {wn * 2} whole.
proc ::nisense::netlist::words {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {[^\s\{]*\{[^\}]*\}\S*|\S+} $text]
}

proc ::nisense::netlist::value {path line text params} {
    set text [string tolower $text]
    if {[regexp {^\{(.*)\}$} $text -> expression]} {
        set expression [string map {" " ""} $expression]
        foreach name [lsort -decreasing [dict keys $params]] {
            regsub -all "\\m$name\\M" $expression [dict get $params $name] expression
        }
        if {[catch {expr $expression} result]} {
            fail_at $path $line "cannot evaluate {$expression}"
        }
        return $result
    }
    if {[dict exists $params $text]} {
        return [dict get $params $text]
    }
    if {[catch {spice_number $text} result]} {
        fail_at $path $line $result
    }
    return $result
}

# Read subcircuit CELL of PATH. Device models are checked against KIT's list.
proc ::nisense::netlist::read {path cell kit} {
    set known [dict get $kit devices]
    set lines [logical_lines $path]
    set params {}
    set open ""
    set found {}
    foreach entry $lines {
        lassign $entry line text
        set fields [words $text]
        set keyword [string tolower [lindex $fields 0]]
        switch -- $keyword {
            .subckt {
                if {$open ne ""} {
                    fail_at $path $line ".subckt inside .subckt [lindex $open 0] (opened at line [lindex $open 1])"
                }
                if {[llength $fields] < 2} {
                    fail_at $path $line ".subckt without a name"
                }
                set open [list [lindex $fields 1] $line]
                if {[string equal -nocase [lindex $fields 1] $cell]} {
                    if {[dict exists $found start]} {
                        fail_at $path $line "subcircuit $cell is defined again (first at line [dict get $found start])"
                    }
                    set ports {}
                    foreach port [lrange $fields 2 end] {
                        if {[string match *=* $port] || [string equal -nocase $port params:]} {
                            break
                        }
                        lappend ports $port
                    }
                    dict set found start $line
                    dict set found spelled [lindex $fields 1]
                    dict set found ports $ports
                    dict set found body {}
                }
                continue
            }
            .ends {
                if {$open eq ""} {
                    fail_at $path $line ".ends without .subckt"
                }
                if {[dict exists $found start] && ![dict exists $found end]
                        && [string equal -nocase [lindex $open 0] $cell]} {
                    dict set found end $line
                }
                set open ""
                continue
            }
            .param {
                foreach pair [lrange $fields 1 end] {
                    if {![regexp {^([^=]+)=(.+)$} $pair -> key text]} {
                        fail_at $path $line "garbled .param: $pair"
                    }
                    dict set params [string tolower $key] [value $path $line $text $params]
                }
                continue
            }
        }
        if {$open ne "" && [string equal -nocase [lindex $open 0] $cell]} {
            dict lappend found body [list $line $fields]
        }
    }
    if {$open ne ""} {
        fail_at $path [lindex $open 1] ".subckt [lindex $open 0] has no .ends"
    }
    if {![dict exists $found start]} {
        return -code error "$path: no subcircuit $cell"
    }

    # node names follow the port spelling, else their first use
    set spelling {}
    foreach port [dict get $found ports] {
        dict set spelling [string tolower $port] $port
    }
    set devices {}
    set parasitics {}
    foreach entry [dict get $found body] {
        lassign $entry line fields
        set name [lindex $fields 0]
        set letter [string tolower [string index $name 0]]
        set nodes {}
        set settings {}
        foreach field [lrange $fields 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $field -> key text]} {
                dict set settings [string tolower $key] [value $path $line $text $params]
            } else {
                lappend nodes $field
            }
        }
        set canonical {}
        foreach node $nodes {
            set key [string tolower $node]
            if {![dict exists $spelling $key]} {
                dict set spelling $key $node
            }
            lappend canonical [dict get $spelling $key]
        }
        switch -- $letter {
            x - m {
                if {[llength $canonical] < 2} {
                    fail_at $path $line "device $name has no model"
                }
                set model [string tolower [lindex $canonical end]]
                set terminals [lrange $canonical 0 end-1]
                if {![dict exists $known $model]} {
                    if {[llength $terminals] < 4} {
                        fail_at $path $line "device $name has [llength $terminals] terminals, a transistor needs 4"
                    }
                    fail_at $path $line "device $name has unknown model [lindex $nodes end]"
                }
                if {[llength $terminals] != 4} {
                    fail_at $path $line "device $name has [llength $terminals] terminals, a transistor needs 4"
                }
                foreach key {w l} {
                    if {![dict exists $settings $key]} {
                        fail_at $path $line "device $name has no $key"
                    }
                    if {[dict get $settings $key] <= 0} {
                        fail_at $path $line "device $name has $key=[dict get $settings $key]"
                    }
                }
                lassign $terminals drain gate source bulk
                lappend devices [dict create name $name type [dict get $known $model] \
                    model $model d $drain g $gate s $source b $bulk \
                    params $settings line $line]
            }
            c {
                if {[llength $canonical] != 3} {
                    fail_at $path $line "capacitor $name needs two nodes and a value"
                }
                lassign $canonical plus minus text
                lappend parasitics [dict create name $name plus $plus minus $minus \
                    value [value $path $line $text $params] line $line]
            }
            default {
                fail_at $path $line "unsupported element $name"
            }
        }
    }
    if {![llength $devices]} {
        fail_at $path [dict get $found start] "subcircuit $cell has no transistors"
    }
    return [dict create cell [dict get $found spelled] file $path line [dict get $found start] \
        ports [dict get $found ports] devices $devices parasitics $parasitics]
}

# Port roles: the kit's supplies, then input (gates only) or output (a drain or source).
proc ::nisense::netlist::classify {netlist kit} {
    set supplies [dict get $kit supplies]
    set roles {}
    foreach port [dict get $netlist ports] {
        if {[dict exists $supplies $port]} {
            dict set roles $port [dict get $supplies $port]
            continue
        }
        set gate 0
        set channel 0
        foreach device [dict get $netlist devices] {
            if {[dict get $device g] eq $port} {
                set gate 1
            }
            if {[dict get $device d] eq $port || [dict get $device s] eq $port} {
                set channel 1
            }
        }
        if {$channel} {
            dict set roles $port output
        } elseif {$gate} {
            dict set roles $port input
        } else {
            fail_at [dict get $netlist file] [dict get $netlist line] \
                "port $port reaches no device"
        }
    }
    foreach role {power ground} {
        if {$role ni [dict values $roles]} {
            fail_at [dict get $netlist file] [dict get $netlist line] "no $role port"
        }
    }
    return $roles
}

proc ::nisense::netlist::ports_of {roles role} {
    set ports {}
    dict for {port kind} $roles {
        if {$kind eq $role} {
            lappend ports $port
        }
    }
    return $ports
}

# SPICE text of the parsed cell, with plain numbers and the kit's model names.
proc ::nisense::netlist::emit {netlist} {
    set out [list ".subckt [dict get $netlist cell] [join [dict get $netlist ports]]"]
    foreach device [dict get $netlist devices] {
        set settings {}
        dict for {key number} [dict get $device params] {
            lappend settings $key=[num $number]
        }
        lappend out [join [list [dict get $device name] [dict get $device d] \
            [dict get $device g] [dict get $device s] [dict get $device b] \
            [dict get $device model] {*}$settings]]
    }
    foreach cap [dict get $netlist parasitics] {
        lappend out [join [list [dict get $cap name] [dict get $cap plus] \
            [dict get $cap minus] [num [dict get $cap value]]]]
    }
    lappend out .ends
    return [join $out \n]\n
}
