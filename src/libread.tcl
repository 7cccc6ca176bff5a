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

proc ::nisense::libread::last_line {text} {
    return [expr {[regexp -all \n $text] + ([string index $text end] ne "\n")}]
}

# Text of cell CELL in the Liberty file at PATH and its first line. A missing
# } inside a cell still lets the braces count out, one group later, so each }
# is also checked against the indent of the line that opened its group. The
# indent only says where a fault is, and the file fails only when the braces
# after the cell do not close the library.
proc ::nisense::libread::cell_text {path cell} {
    # a missing file has no line to name, so the message gives line 0
    if {![file readable $path]} {
        fail_at $path 0 "cannot read the file"
    }
    set text [slurp $path]
    set name [regsub -all {[][\\.*+?(){}|^$]} $cell {\\&}]
    set pattern "(^|\n)\\s*cell\\s*\\(\\s*\"?$name\"?\\s*\\)"
    if {![regexp -indices $pattern $text where]} {
        fail_at $path [last_line $text] "no cell $cell up to the end of the file"
    }
    set start [lindex $where 0]
    if {[string index $text $start] eq "\n"} {
        incr start
    }
    set first [expr {[regexp -all \n [string range $text 0 $start-1]] + 1}]

    set line $first
    set line_start $start
    set position $start
    set stack {}
    set misplaced {}
    while 1 {
        if {![regexp -start $position -indices {[{}"\n]|/\*} $text found]} {
            set open [lindex $stack end]
            fail_at $path [expr {[llength $misplaced] ? [lindex $misplaced 0] : [lindex $open 0]}] \
                "group [lindex $open 2] is not closed"
        }
        set position [lindex $found 0]
        set char [string index $text $position]
        if {$char eq "\n"} {
            incr line
            set line_start [incr position]
            continue
        }
        if {$char eq "/"} {
            set close [string first "*/" $text $position+2]
            if {$close < 0} {
                fail_at $path $line "comment is not closed"
            }
            incr line [regexp -all \n [string range $text $position $close]]
            set line_start [expr {[string last \n $text $close] + 1}]
            set position [expr {$close + 2}]
            continue
        }
        if {$char eq "\""} {
            if {![regexp -start [expr {$position + 1}] -indices {\A(?:[^"\\\n]|\\.)*"} $text string]} {
                fail_at $path $line "string is not terminated"
            }
            incr line [regexp -all \n [string range $text $position [lindex $string 1]]]
            set line_start [expr {max($line_start, [string last \n $text [lindex $string 1]] + 1)}]
            set position [expr {[lindex $string 1] + 1}]
            continue
        }
        regexp -start $line_start {[ \t]*} $text indent
        if {$char eq "\{"} {
            regexp -start $line_start {\s*(\w*)} $text -> name
            lappend stack [list $line [string length $indent] $name]
        } else {
            lassign [lindex $stack end] open_line open_indent open_name
            if {$open_indent != [string length $indent] && ![llength $misplaced]} {
                set misplaced [list $open_line $open_name $line]
            }
            set stack [lrange $stack 0 end-1]
            if {![llength $stack]} {
                incr position
                break
            }
        }
        incr position
    }

    # the rest of the file must close the library and nothing more
    set rest [string range $text $position end]
    set net [expr {[regexp -all {\{} $rest] - [regexp -all {\}} $rest]}]
    if {$net != -1} {
        if {[llength $misplaced]} {
            lassign $misplaced open_line open_name close_line
            fail_at $path $open_line "unbalanced braces, the \} at line $close_line that closes\
                group $open_name has another indent"
        }
        fail_at $path [last_line $text] "the braces of the file are unbalanced"
    }
    return [list [string range $text $start $position-1] $first]
}

# The statement of cell group CELL of the Liberty file at PATH.
proc ::nisense::libread::cell {path cell} {
    lassign [cell_text $path $cell] text first
    set statement [lindex [parse $text $path $first] 0]
    if {[lindex $statement 0] ne "group" || [lindex $statement 1] ne "cell"} {
        fail_at $path $first "cell $cell has no group"
    }
    return $statement
}
