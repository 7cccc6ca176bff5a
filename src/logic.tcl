# Truth tables from switch-level evaluation, and minimum sum-of-products
# functions in Liberty syntax by Quine-McCluskey with an exact cover. Vector k
# gives the first input the most significant bit. A three-state output gets
# its function over the driven vectors and three_state over the floating ones.

namespace eval ::nisense::logic {
    namespace import ::nisense::util::*
    variable most_inputs 12
}

proc ::nisense::logic::vector {inputs k} {
    set n [llength $inputs]
    set vector {}
    for {set i 0} {$i < $n} {incr i} {
        dict set vector [lindex $inputs $i] [expr {($k >> ($n - 1 - $i)) & 1}]
    }
    return $vector
}

# Truth table of every output: a list of 0, 1 or Z a vector.
proc ::nisense::logic::table {netlist roles} {
    variable most_inputs
    set inputs [::nisense::netlist::ports_of $roles input]
    set outputs [::nisense::netlist::ports_of $roles output]
    if {[llength $inputs] > $most_inputs} {
        return -code error "[dict get $netlist cell] has [llength $inputs] inputs, at most $most_inputs are handled"
    }
    set stages [::nisense::stages::build $netlist $roles]
    set columns {}
    for {set k 0} {$k < (1 << [llength $inputs])} {incr k} {
        set vector [vector $inputs $k]
        set values [::nisense::switch::evaluate $netlist $stages $vector]
        foreach output $outputs {
            set level [dict get $values $output]
            if {$level eq "X"} {
                return -code error "[dict get $netlist cell]: $output is X under [::nisense::switch::vector_text $vector]"
            }
            dict lappend columns $output $level
        }
    }
    return [dict create inputs $inputs outputs $outputs columns $columns]
}

# Prime implicants of ON plus DONTCARE over N variables, as {value mask} pairs
# where mask bits are the variables that were merged away.
proc ::nisense::logic::primes {n on dontcare} {
    set current {}
    foreach m [concat $on $dontcare] {
        dict set current [list $m 0] 1
    }
    set primes {}
    while {[dict size $current]} {
        set next {}
        set used {}
        set terms [dict keys $current]
        foreach a $terms {
            lassign $a va ma
            foreach b $terms {
                lassign $b vb mb
                if {$ma != $mb || $vb <= $va} {
                    continue
                }
                set diff [expr {$va ^ $vb}]
                if {($diff & ($diff - 1)) == 0} {
                    dict set next [list [expr {$va & ~$diff}] [expr {$ma | $diff}]] 1
                    dict set used $a 1
                    dict set used $b 1
                }
            }
        }
        foreach term $terms {
            if {![dict exists $used $term]} {
                lappend primes $term
            }
        }
        set current $next
    }
    return $primes
}

proc ::nisense::logic::covers {term m} {
    lassign $term value mask
    return [expr {($m & ~$mask) == $value}]
}

proc ::nisense::logic::literal_count {n term} {
    set mask [lindex $term 1]
    set count 0
    for {set i 0} {$i < $n} {incr i} {
        if {!(($mask >> $i) & 1)} {
            incr count
        }
    }
    return $count
}

# Smallest set of PRIMES covering every minterm of ON: fewest terms, then
# fewest literals, by a search after the essential primes are taken.
proc ::nisense::logic::cover {n on primes} {
    set chosen {}
    set left $on
    while 1 {
        set essential {}
        foreach m $left {
            set hits {}
            foreach p $primes {
                if {[covers $p $m]} {
                    lappend hits $p
                }
            }
            if {[llength $hits] == 1 && [lindex $hits 0] ni $essential} {
                lappend essential [lindex $hits 0]
            }
        }
        if {![llength $essential]} {
            break
        }
        foreach p $essential {
            lappend chosen $p
            set remaining {}
            foreach m $left {
                if {![covers $p $m]} {
                    lappend remaining $m
                }
            }
            set left $remaining
        }
    }
    if {![llength $left]} {
        return $chosen
    }
    variable best {}
    variable best_cost {}
    search $n $left $primes {}
    return [concat $chosen $best]
}

proc ::nisense::logic::cost {n terms} {
    set literals 0
    foreach t $terms {
        incr literals [literal_count $n $t]
    }
    return [list [llength $terms] $literals]
}

proc ::nisense::logic::better {a b} {
    if {$b eq ""} {
        return 1
    }
    lassign $a ta la
    lassign $b tb lb
    return [expr {$ta < $tb || ($ta == $tb && $la < $lb)}]
}

proc ::nisense::logic::search {n left primes picked} {
    variable best
    variable best_cost
    if {![llength $left]} {
        set here [cost $n $picked]
        if {[better $here $best_cost]} {
            set best $picked
            set best_cost $here
        }
        return
    }
    if {$best_cost ne "" && [llength $picked] >= [lindex $best_cost 0]} {
        return
    }
    set m [lindex $left 0]
    foreach p $primes {
        if {![covers $p $m]} {
            continue
        }
        set remaining {}
        foreach other $left {
            if {![covers $p $other]} {
                lappend remaining $other
            }
        }
        search $n $remaining $primes [concat $picked [list $p]]
    }
}

# Liberty text of a sum of products over INPUTS.
proc ::nisense::logic::sop_text {inputs terms} {
    set n [llength $inputs]
    if {![llength $terms]} {
        return 0
    }
    set texts {}
    foreach term $terms {
        lassign $term value mask
        set literals {}
        for {set i 0} {$i < $n} {incr i} {
            set bit [expr {$n - 1 - $i}]
            if {($mask >> $bit) & 1} {
                continue
            }
            set name [lindex $inputs $i]
            lappend literals [expr {($value >> $bit) & 1 ? $name : "!$name"}]
        }
        if {![llength $literals]} {
            return 1
        }
        lappend texts [list [llength $literals] [join $literals &]]
    }
    set parts {}
    foreach entry [lsort -index 1 $texts] {
        lassign $entry count text
        lappend parts [expr {$count > 1 && [llength $texts] > 1 ? "($text)" : $text}]
    }
    return [join $parts " | "]
}

# Minimum sum of products for the vectors in ON, with DONTCARE free.
proc ::nisense::logic::minimise {inputs on {dontcare {}}} {
    set n [llength $inputs]
    if {![llength $on]} {
        return 0
    }
    set primes [primes $n $on $dontcare]
    return [sop_text $inputs [cover $n $on $primes]]
}

# function and three_state of each output, each checked back against the table.
proc ::nisense::logic::functions {table} {
    set inputs [dict get $table inputs]
    set result {}
    foreach output [dict get $table outputs] {
        set on {}
        set floating {}
        set k 0
        foreach level [dict get $table columns $output] {
            switch -- $level {
                1 { lappend on $k }
                Z { lappend floating $k }
            }
            incr k
        }
        set entry [dict create function [minimise $inputs $on $floating]]
        if {[llength $floating]} {
            dict set entry three_state [minimise $inputs $floating]
        }
        check $inputs [dict get $table columns $output] $entry $output
        dict set result $output $entry
    }
    return $result
}

proc ::nisense::logic::check {inputs column entry output} {
    set function [compile [dict get $entry function]]
    set floats [expr {[dict exists $entry three_state]
                      ? [compile [dict get $entry three_state]] : 0}]
    set k 0
    foreach level $column {
        set vector [vector $inputs $k]
        set z [evaluate $floats $vector]
        if {($level eq "Z") != $z
                || ($level ne "Z" && [evaluate $function $vector] != $level)} {
            return -code error "function of $output disagrees with its table at [::nisense::switch::vector_text $vector]"
        }
        incr k
    }
}

# A Liberty Boolean expression compiled to a Tcl expression over array v.
proc ::nisense::logic::compile {text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!&|^()'*+]|\S} $text]
    set position 0
    set result [parse_or $tokens position $text]
    if {$position != [llength $tokens]} {
        return -code error "cannot read function \"$text\" at [lindex $tokens $position]"
    }
    return $result
}

proc ::nisense::logic::parse_or {tokens positionVar text} {
    upvar 1 $positionVar position
    set left [parse_xor $tokens position $text]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set left "($left || [parse_xor $tokens position $text])"
    }
    return $left
}

proc ::nisense::logic::parse_xor {tokens positionVar text} {
    upvar 1 $positionVar position
    set left [parse_and $tokens position $text]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set left "(($left) ^ ([parse_and $tokens position $text]))"
    }
    return $left
}

proc ::nisense::logic::parse_and {tokens positionVar text} {
    upvar 1 $positionVar position
    set left [parse_not $tokens position $text]
    while 1 {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ^ ) '}} {
            break
        }
        set left "($left && [parse_not $tokens position $text])"
    }
    return $left
}

proc ::nisense::logic::parse_not {tokens positionVar text} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        set operand "(![parse_not $tokens position $text])"
    } elseif {$token eq "("} {
        incr position
        set operand [parse_or $tokens position $text]
        if {[lindex $tokens $position] ne ")"} {
            return -code error "unbalanced parentheses in \"$text\""
        }
        incr position
    } elseif {$token in {0 1}} {
        incr position
        set operand $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        incr position
        # escape bus brackets (D[0]) so that expr reads them as part of the name
        set operand "\$v([string map {[ \\[ ] \\]} $token])"
    } else {
        return -code error "cannot read function \"$text\" at \"$token\""
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set operand "(!$operand)"
    }
    return $operand
}

# Value (0 or 1) of a compiled expression under VECTOR.
proc ::nisense::logic::evaluate {compiled vector} {
    array set v $vector
    return [expr "($compiled) ? 1 : 0"]
}
