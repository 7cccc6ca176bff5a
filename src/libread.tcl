# A small Liberty reader. It parses text into statements, each a list:
#   attr NAME VALUE LINE            name : value ;
#   complex NAME ARGS LINE          name (a, b) ;
#   group NAME ARGS LINE CHILDREN   name (args) { ... }
# Quotes are removed from values and arguments. Errors name the file and line.

namespace eval ::nisense::libread {
    namespace import ::nisense::util::*
}

# Tokens of TEXT as {kind text line}, kind being word, string or one of : ; ( ) { } ,
proc ::nisense::libread::tokens {text file {first_line 1}} {
    set tokens {}
    set position 0
    set line $first_line
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq "\n"} {
            incr line
            incr position
            continue
        }
        if {[string is space $char]} {
            incr position
            continue
        }
        if {$char eq "\\" && [regexp -start $position {\A\\[ \t]*\r?\n} $text match]} {
            incr line
            incr position [string length $match]
            continue
        }
        if {$char eq "/" && [string index $text $position+1] eq "*"} {
            set close [string first "*/" $text $position+2]
            if {$close < 0} {
                fail_at $file $line "comment is not closed"
            }
            incr line [regexp -all \n [string range $text $position $close]]
            set position [expr {$close + 2}]
            continue
        }
        if {$char eq "\""} {
            set start $line
            set value ""
            incr position
            while 1 {
                if {$position >= $length} {
                    fail_at $file $start "string is not terminated"
                }
                set c [string index $text $position]
                if {$c eq "\""} {
                    incr position
                    break
                }
                if {$c eq "\\"} {
                    set next [string index $text $position+1]
                    if {$next eq "\n"} {
                        incr line
                        incr position 2
                        continue
                    }
                    if {$next eq "\r" && [string index $text $position+2] eq "\n"} {
                        incr line
                        incr position 3
                        continue
                    }
                    append value $next
                    incr position 2
                    continue
                }
                if {$c eq "\n"} {
                    fail_at $file $start "string is not terminated"
                }
                append value $c
                incr position
            }
            lappend tokens [list string $value $start]
            continue
        }
        if {$char in {: ; ( ) \{ \} ,}} {
            lappend tokens [list $char $char $line]
            incr position
            continue
        }
        if {![regexp -start $position {\A[^\s:;(){},"]+} $text word]} {
            fail_at $file $line "unreadable character $char"
        }
        lappend tokens [list word $word $line]
        incr position [string length $word]
    }
    return $tokens
}

# Statements of TEXT.
proc ::nisense::libread::parse {text file {first_line 1}} {
    set tokens [tokens $text $file $first_line]
    set position 0
    return [statements $tokens position $file 0]
}

proc ::nisense::libread::statements {tokens positionVar file depth} {
    upvar 1 $positionVar position
    set result {}
    set count [llength $tokens]
    while {$position < $count} {
        lassign [lindex $tokens $position] kind text line
        if {$kind eq "\}"} {
            if {$depth == 0} {
                fail_at $file $line "\} closes no group"
            }
            incr position
            return $result
        }
        if {$kind ni {word string}} {
            fail_at $file $line "expected a name, found $text"
        }
        incr position
        lassign [lindex $tokens $position] next
        if {$next eq ":"} {
            incr position
            set value {}
            while {$position < $count && [lindex $tokens $position 0] ni {; \} \{}} {
                lappend value [lindex $tokens $position 1]
                incr position
            }
            if {[lindex $tokens $position 0] ne ";"} {
                fail_at $file $line "attribute $text has no ;"
            }
            incr position
            lappend result [list attr $text [join $value] $line]
            continue
        }
        if {$next ne "("} {
            fail_at $file $line "expected : or ( after $text"
        }
        incr position
        set arguments {}
        set current {}
        while 1 {
            if {$position >= $count} {
                fail_at $file $line "( after $text is not closed"
            }
            lassign [lindex $tokens $position] k t
            incr position
            if {$k eq ")"} {
                break
            }
            if {$k eq ","} {
                lappend arguments [join $current]
                set current {}
                continue
            }
            if {$k in {; \{ \}}} {
                fail_at $file $line "( after $text is not closed"
            }
            lappend current $t
        }
        if {[llength $current] || [llength $arguments]} {
            lappend arguments [join $current]
        }
        lassign [lindex $tokens $position] after
        if {$after eq "\{"} {
            incr position
            if {[catch {statements $tokens position $file [expr {$depth + 1}]} children options]} {
                if {[dict get $options -errorcode] eq {NISENSE UNCLOSED}} {
                    fail_at $file $line "group $text is not closed"
                }
                return -options $options $children
            }
            lappend result [list group $text $arguments $line $children]
            continue
        }
        if {$after eq ";"} {
            incr position
        }
        lappend result [list complex $text $arguments $line]
    }
    # the innermost open group reports itself with its own line
    if {$depth > 0} {
        return -code error -errorcode {NISENSE UNCLOSED} "group is not closed"
    }
    return $result
}

# Children of a group statement.
proc ::nisense::libread::children {statement} {
    return [lindex $statement 4]
}

# Value of simple attribute NAME among STATEMENTS, or DEFAULT_VALUE; with no
# default a missing attribute is an error.
proc ::nisense::libread::attribute {statements name args} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "attr" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    return -code error -errorcode {NISENSE MISSING} "missing attribute $name"
}

# Every statement of KIND (attr, complex, group) and NAME among STATEMENTS.
proc ::nisense::libread::all {statements kind name} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] eq $kind && [lindex $statement 1] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

# The library group of the file at PATH read up to its first cell, so that
# its header can be read without the cells.
proc ::nisense::libread::header {path} {
    set text [slurp $path]
    if {[regexp -indices {\n\s*cell\s*\(} $text where]} {
        set text "[string range $text 0 [lindex $where 0]]\}\n"
    }
    set statements [parse $text $path]
    set library [lindex $statements 0]
    if {[llength $statements] != 1 || [lindex $library 0] ne "group"
            || [lindex $library 1] ne "library"} {
        return -code error "$path: does not start with a library group"
    }
    return $library
}

# The statement of cell group CELL of the Liberty file at PATH. The group is
# cut out by counting braces first, so that only its own text is tokenised.
proc ::nisense::libread::cell {path cell} {
    set text [slurp $path]
    set pattern "(^|\n)\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)"
    if {![regexp -indices $pattern $text where]} {
        return -code error "$path: no cell $cell"
    }
    set start [lindex $where 0]
    if {[string index $text $start] eq "\n"} {
        incr start
    }
    set line [expr {[regexp -all \n [string range $text 0 $start-1]] + 1}]
    set open [string first "\{" $text $start]
    set depth 0
    set position $open
    while 1 {
        set next_open [string first "\{" $text $position]
        set next_close [string first "\}" $text $position]
        if {$next_close < 0} {
            fail_at $path $line "cell $cell is not closed"
        }
        if {$next_open >= 0 && $next_open < $next_close} {
            incr depth
            set position [expr {$next_open + 1}]
        } else {
            incr depth -1
            set position [expr {$next_close + 1}]
            if {$depth == 0} {
                break
            }
        }
    }
    set statements [parse [string range $text $start $position-1] $path $line]
    return [lindex $statements 0]
}
