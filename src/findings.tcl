# Our functions and arcs set against the kit's shipped Liberty. Of a shipped
# cell we read its pins, their direction, function and three_state, and the
# related_pin, timing_type, timing_sense and when of each timing group, and
# none of it reaches a Liberty we write. Functions are compared by truth table
# and arcs by the side states each timing group covers.

namespace eval ::nisense::findings {
    namespace import ::nisense::util::*
    variable types {combinational three_state_enable three_state_disable}
}

# reading the shipped cell

# Value and line of simple attribute NAME among STATEMENTS, or {} when absent.
proc ::nisense::findings::attribute_at {statements name} {
    foreach statement [::nisense::libread::all $statements attr $name] {
        return [list [lindex $statement 2] [lindex $statement 3]]
    }
    return {}
}

# Names a Liberty Boolean expression refers to.
proc ::nisense::findings::names_of {text} {
    set names {}
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*} $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# An expression read at FILE:LINE, failing there when it cannot be read.
proc ::nisense::findings::checked {text file line what} {
    if {[catch {::nisense::logic::compile $text} message]} {
        fail_at $file $line "$what: $message"
    }
    return $text
}

# Pins and timing groups of CELL in the Liberty file at PATH. Each pin is a
# dict of direction, function and three_state with their lines, and each
# timing group a dict of input, output, timing_type, timing_sense, when and
# line, one a related pin.
proc ::nisense::findings::read_cell {path cell} {
    lassign [::nisense::libread::cell_text $path $cell] text first
    set group [lindex [::nisense::libread::parse $text $path $first] 0]
    if {[lindex $group 0] ne "group" || [lindex $group 1] ne "cell"} {
        fail_at $path $first "cell $cell has no group"
    }

    set pins {}
    set timing {}
    foreach statement [::nisense::libread::all [::nisense::libread::children $group] group pin] {
        set children [::nisense::libread::children $statement]
        set line [lindex $statement 3]
        set pin [dict create line $line direction "" function "" three_state ""]
        foreach name {direction function three_state} {
            set found [attribute_at $children $name]
            if {[llength $found]} {
                lassign $found value at
                if {$name ne "direction"} {
                    checked $value $path $at "$name of pin [lindex $statement 2 0]"
                }
                dict set pin $name $value
                dict set pin ${name}_line $at
            }
        }
        foreach name [lindex $statement 2] {
            if {[dict exists $pins $name]} {
                fail_at $path $line "pin $name is given twice"
            }
            dict set pins $name $pin
            foreach group [::nisense::libread::all $children group timing] {
                lappend timing {*}[timing_groups $path $name $group]
            }
        }
    }
    return [dict create cell $cell file $path line [lindex $group 3] pins $pins timing $timing]
}

proc ::nisense::findings::timing_groups {path output group} {
    set statements [::nisense::libread::children $group]
    set line [lindex $group 3]
    set related [attribute_at $statements related_pin]
    if {![llength $related] || ![llength [lindex $related 0]]} {
        fail_at $path $line "timing group of pin $output has no related_pin"
    }
    set entry [dict create output $output line $line timing_type combinational \
        timing_sense "" when ""]
    foreach name {timing_type timing_sense when} {
        set found [attribute_at $statements $name]
        if {[llength $found]} {
            dict set entry $name [lindex $found 0]
        }
    }
    if {[dict get $entry when] ne ""} {
        checked [dict get $entry when] $path [lindex [attribute_at $statements when] 1] \
            "when of a timing group of pin $output"
    }
    set groups {}
    foreach input [lindex $related 0] {
        lappend groups [dict replace $entry input $input]
    }
    return $groups
}

# our side

# Pins, truth table and arcs of CELL from the kit's netlist, as make arcs finds them.
proc ::nisense::findings::ours {cell} {
    set kit [::nisense::config::kit]
    set netlist [::nisense::netlist::read [dict get $kit spice] $cell $kit]
    set roles [::nisense::netlist::classify $netlist $kit]
    return [ours_of_table $cell [::nisense::logic::table $netlist $roles]]
}

proc ::nisense::findings::ours_of_table {cell table} {
    set pins {}
    foreach input [dict get $table inputs] {
        dict set pins $input input
    }
    foreach output [dict get $table outputs] {
        dict set pins $output output
    }
    return [dict create cell $cell pins $pins table $table \
        arcs [::nisense::arcs::find $table]]
}

# states and coverage

# A side state named by its literals in input order (A1&!B1).
proc ::nisense::findings::state_text {inputs input k} {
    set literals {}
    dict for {name level} [::nisense::logic::vector $inputs $k] {
        if {$name ne $input} {
            lappend literals [expr {$level ? $name : "!$name"}]
        }
    }
    if {![llength $literals]} {
        return "(no side input)"
    }
    return [join $literals &]
}

proc ::nisense::findings::states_text {inputs input states} {
    set texts {}
    foreach k [lsort -integer $states] {
        lappend texts `[state_text $inputs $input $k]`
    }
    if {[llength $texts] < 3} {
        return [join $texts " and "]
    }
    return "[join [lrange $texts 0 end-1] ", "] and [lindex $texts end]"
}

# Column of the kit's function and three_state over INPUTS, 0, 1 or Z a vector.
proc ::nisense::findings::kit_column {inputs pin} {
    set function [::nisense::logic::compile [dict get $pin function]]
    set floats 0
    if {[dict get $pin three_state] ne ""} {
        set floats [::nisense::logic::compile [dict get $pin three_state]]
    }
    set column {}
    for {set k 0} {$k < (1 << [llength $inputs])} {incr k} {
        set vector [::nisense::logic::vector $inputs $k]
        if {[::nisense::logic::evaluate $floats $vector]} {
            lappend column Z
        } else {
            lappend column [::nisense::logic::evaluate $function $vector]
        }
    }
    return $column
}

# Sense in which an input edge from LOW to HIGH at the output makes an arc of
# TYPE, or "" when it makes none. A three-state arc is unate in the input edge
# that enables or disables the output.
proc ::nisense::findings::move {type low high} {
    switch -- $type {
        combinational {
            if {$low ne $high && "Z" ni [list $low $high]} {
                return [expr {$high ? "positive_unate" : "negative_unate"}]
            }
        }
        three_state_enable {
            if {$low eq "Z" && $high ne "Z"} {
                return positive_unate
            }
            if {$high eq "Z" && $low ne "Z"} {
                return negative_unate
            }
        }
        three_state_disable {
            if {$high eq "Z" && $low ne "Z"} {
                return positive_unate
            }
            if {$low eq "Z" && $high ne "Z"} {
                return negative_unate
            }
        }
    }
    return ""
}

# Side states (vectors with the input at 0) a kit group without `when` covers,
# and whether the group claims its sense there: those where the input moves the
# output in the group's sense. Where it never moves in that sense, the group
# covers every state where it moves at all and claims its sense there, so that
# a wrong sense shows as a sense difference rather than as an empty group.
proc ::nisense::findings::moving_states {inputs input column type sense} {
    set bit [expr {1 << ([llength $inputs] - 1 - [lsearch -exact $inputs $input])}]
    set matching {}
    set moving {}
    for {set k 0} {$k < [llength $column]} {incr k} {
        if {$k & $bit} {
            continue
        }
        set moved [move $type [lindex $column $k] [lindex $column [expr {$k | $bit}]]]
        if {$moved eq ""} {
            continue
        }
        lappend moving $k
        if {[matches $sense $moved]} {
            lappend matching $k
        }
    }
    if {[llength $matching]} {
        return [list $matching 0]
    }
    return [list $moving 1]
}

proc ::nisense::findings::when_states {inputs input when} {
    set bit [expr {1 << ([llength $inputs] - 1 - [lsearch -exact $inputs $input])}]
    set compiled [::nisense::logic::compile $when]
    set states {}
    for {set k 0} {$k < (1 << [llength $inputs])} {incr k} {
        if {$k & $bit} {
            continue
        }
        set side [::nisense::logic::vector $inputs $k]
        dict unset side $input
        if {[::nisense::logic::evaluate $compiled $side]} {
            lappend states $k
        }
    }
    return $states
}

# A kit sense left out, or non_unate, matches either sense.
proc ::nisense::findings::matches {kit_sense sense} {
    return [expr {$kit_sense in {"" non_unate} || $kit_sense eq $sense}]
}

# names in messages

proc ::nisense::findings::sense_name {sense} {
    return [expr {$sense eq "" ? "no timing_sense" : $sense}]
}

proc ::nisense::findings::kit_name {group} {
    set label [dict get $group input]-[dict get $group output]
    if {[dict get $group when] ne ""} {
        append label @[dict get $group when]
    }
    return "`$label` ([dict get $group timing_type], [sense_name [dict get $group timing_sense]], line [dict get $group line])"
}

proc ::nisense::findings::our_name {group} {
    return "`[dict get $group label]` ([dict get $group timing_type], [dict get $group timing_sense])"
}

proc ::nisense::findings::count_text {count} {
    set words {zero one two three four five six seven eight nine}
    return [expr {$count < [llength $words] ? [lindex $words $count] : $count}]
}

# comparison

# Differences between our pins, functions and arcs and the kit's, as a dict
# of the counts for the summary and the list of messages.
proc ::nisense::findings::compare {ours kit} {
    set messages {}
    set our_pins [dict get $ours pins]
    set kit_pins [dict get $kit pins]

    dict for {name direction} $our_pins {
        if {![dict exists $kit_pins $name]} {
            lappend messages "Pin `$name` ($direction) is ours only."
        } elseif {[dict get $kit_pins $name direction] ne $direction} {
            lappend messages "Pin `$name` is an $direction of ours and has direction\
                `[dict get $kit_pins $name direction]` in the kit (line [dict get $kit_pins $name line])."
        }
    }
    dict for {name pin} $kit_pins {
        if {![dict exists $our_pins $name]} {
            lappend messages "Pin `$name` (line [dict get $pin line]) is the kit's only."
        }
    }

    set table [dict get $ours table]
    set inputs [dict get $table inputs]
    set kit_inputs {}
    dict for {name pin} $kit_pins {
        if {[dict get $pin direction] eq "input"} {
            lappend kit_inputs $name
        }
    }
    set functions "not compared"
    set grouping 0
    if {[lsort $inputs] ne [lsort $kit_inputs]} {
        lappend messages "Functions and arcs are not compared because the inputs differ."
    } else {
        lassign [compare_functions $table $kit] functions columns function_messages
        lappend messages {*}$function_messages
        lassign [compare_arcs $ours $kit $columns] arc_messages grouping
        lappend messages {*}$arc_messages
    }
    return [dict create cell [dict get $ours cell] functions $functions \
        ours [llength [dict get $ours arcs]] kit [llength [dict get $kit timing]] \
        grouping $grouping messages $messages]
}

# Functions of every output both sides have: "equal" or "differ", the kit's
# columns by output, and the messages.
proc ::nisense::findings::compare_functions {table kit} {
    set inputs [dict get $table inputs]
    set total [expr {1 << [llength $inputs]}]
    set messages {}
    set columns {}
    foreach output [dict get $table outputs] {
        if {![dict exists $kit pins $output]} {
            continue
        }
        set pin [dict get $kit pins $output]
        if {[dict get $pin function] eq ""} {
            lappend messages "The kit gives no function for `$output` (line [dict get $pin line]),\
                so its arcs are not compared."
            continue
        }
        set unknown {}
        foreach name [names_of "[dict get $pin function] [dict get $pin three_state]"] {
            if {$name ni $inputs} {
                lappend unknown `$name`
            }
        }
        if {[llength $unknown]} {
            lappend messages "The kit's function of `$output` names [join $unknown ", "],\
                which are not inputs, so its arcs are not compared."
            continue
        }
        set mine [dict get $table columns $output]
        set theirs [kit_column $inputs $pin]
        dict set columns $output $theirs

        set floating {}
        set driven {}
        for {set k 0} {$k < $total} {incr k} {
            set a [lindex $mine $k]
            set b [lindex $theirs $k]
            if {($a eq "Z") != ($b eq "Z")} {
                lappend floating $k
            } elseif {$a ne "Z" && $a ne $b} {
                lappend driven $k
            }
        }
        if {[llength $floating]} {
            set k [lindex $floating 0]
            set where [expr {[dict get $pin three_state] eq ""
                ? "the kit gives no three_state" : "line [dict get $pin three_state_line]"}]
            set ours_level [expr {[lindex $mine $k] eq "Z" ? "floats" : "drives"}]
            set kit_level [expr {[lindex $theirs $k] eq "Z" ? "floats" : "drives"}]
            lappend messages "Whether `$output` floats differs at [llength $floating] of $total vectors\
                ($where), first at `[state_text $inputs "" $k]` where ours $ours_level\
                and the kit's $kit_level."
        }
        if {[llength $driven]} {
            set k [lindex $driven 0]
            lappend messages "The function of `$output` differs at [llength $driven] of $total vectors\
                (line [dict get $pin function_line]), first at `[state_text $inputs "" $k]` where we\
                have [lindex $mine $k] and the kit [lindex $theirs $k]."
        }
    }
    set functions [expr {[llength $messages] ? "differ" : "equal"}]
    return [list $functions $columns $messages]
}

# Arcs by input, output and timing type: groups with no counterpart, senses,
# side states covered by one side only, and grouping. Returns the messages
# and how many of them are grouping alone.
proc ::nisense::findings::compare_arcs {ours kit columns} {
    variable types
    set table [dict get $ours table]
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]

    # groups of both sides by input, output and type
    set ours_by_key {}
    foreach arc [dict get $ours arcs] {
        set output [dict get $arc output]
        if {[dict exists $kit pins $output] && ![dict exists $columns $output]} {
            continue
        }
        set k 0
        dict for {name level} [dict get $arc side] {
            set k [expr {$k | ($level << ([llength $inputs] - 1 - [lsearch -exact $inputs $name]))}]
        }
        set group [dict create label [::nisense::arcs::label $arc] \
            timing_type [dict get $arc timing_type] timing_sense [dict get $arc timing_sense] \
            states [list $k]]
        dict lappend ours_by_key [list [dict get $arc input] [dict get $arc output] \
            [dict get $arc timing_type]] $group
    }
    set kit_by_key {}
    set messages {}
    foreach group [dict get $kit timing] {
        set input [dict get $group input]
        set output [dict get $group output]
        set type [dict get $group timing_type]
        set key [list $input $output $type]
        if {$input ni $inputs || $output ni $outputs} {
            lappend messages [list $key "The kit's group [kit_name $group] has no counterpart of ours,\
                as we have no arc from `$input` to `$output`."]
            continue
        }
        if {![dict exists $columns $output]} {
            continue
        }
        if {[dict get $group when] ne ""} {
            set side [lsearch -all -inline -exact -not $inputs $input]
            set strangers {}
            foreach name [names_of [dict get $group when]] {
                if {$name ni $side} {
                    lappend strangers `$name`
                }
            }
            if {[llength $strangers]} {
                lappend messages [list $key "The kit's group [kit_name $group] has a when that names\
                    [join $strangers ", "], which is not a side input."]
                continue
            }
            set states [when_states $inputs $input [dict get $group when]]
            set claims 1
        } elseif {$type in $types} {
            lassign [moving_states $inputs $input [dict get $columns $output] $type \
                [dict get $group timing_sense]] states claims
        } else {
            set states {}
        }
        if {![llength $states]} {
            lappend messages [list $key "The kit's group [kit_name $group] covers no side state."]
            continue
        }
        dict lappend kit_by_key $key [dict replace $group states $states claims $claims]
    }

    set grouping 0
    set keys [lsort -unique [concat [dict keys $ours_by_key] [dict keys $kit_by_key]]]
    foreach key $keys {
        lassign $key input output type
        set mine [expr {[dict exists $ours_by_key $key] ? [dict get $ours_by_key $key] : {}}]
        set theirs [expr {[dict exists $kit_by_key $key] ? [dict get $kit_by_key $key] : {}}]
        lassign [compare_key $inputs $key $mine $theirs] found count
        foreach message $found {
            lappend messages [list $key $message]
        }
        incr grouping $count
    }

    # in order of output, input and type, then as found
    set ranked {}
    set serial 0
    foreach entry $messages {
        lassign $entry key message
        lassign $key input output type
        set rank [list [rank $outputs $output] [rank $inputs $input] [rank $types $type] [incr serial]]
        lappend ranked [list $rank $message]
    }
    set sorted {}
    foreach entry [lsort -command compare_ranks -index 0 $ranked] {
        lappend sorted [lindex $entry 1]
    }
    return [list $sorted $grouping]
}

proc ::nisense::findings::rank {names name} {
    set index [lsearch -exact $names $name]
    return [expr {$index < 0 ? [llength $names] : $index}]
}

proc ::nisense::findings::compare_ranks {a b} {
    foreach x $a y $b {
        if {$x != $y} {
            return [expr {$x < $y ? -1 : 1}]
        }
    }
    return 0
}

# Messages for one input, output and type, and how many are grouping alone.
proc ::nisense::findings::compare_key {inputs key mine theirs} {
    lassign $key input output type
    set arc "`$input-$output` ($type)"
    set messages {}
    set grouping 0

    # which groups of the other side share a side state with each group
    set our_states {}
    set our_senses {}
    set i 0
    foreach group $mine {
        foreach k [dict get $group states] {
            dict lappend our_states $k $i
            dict lappend our_senses $k [dict get $group timing_sense]
        }
        incr i
    }
    set kit_states {}
    set kit_senses {}
    set claimed {}
    set i 0
    foreach group $theirs {
        foreach k [dict get $group states] {
            dict lappend kit_states $k $i
            dict lappend kit_senses $k [dict get $group timing_sense]
            if {[dict get $group claims]} {
                dict lappend claimed $k [dict get $group timing_sense]
            }
        }
        incr i
    }

    # groups with no counterpart
    set alone {}
    foreach group $mine {
        set shared 0
        foreach k [dict get $group states] {
            if {[dict exists $kit_states $k]} {
                set shared 1
            }
        }
        if {!$shared} {
            lappend messages "Our group [our_name $group] has no counterpart in the kit."
            lappend alone {*}[dict get $group states]
        }
    }
    foreach group $theirs {
        set shared 0
        foreach k [dict get $group states] {
            if {[dict exists $our_states $k]} {
                set shared 1
            }
        }
        if {!$shared} {
            lappend messages "The kit's group [kit_name $group] has no counterpart of ours."
            lappend alone {*}[dict get $group states]
        }
    }

    # side states one side covers and the other does not
    set ours_only {}
    dict for {k members} $our_states {
        if {![dict exists $kit_states $k] && $k ni $alone} {
            lappend ours_only $k
        }
    }
    set kit_only {}
    dict for {k members} $kit_states {
        if {![dict exists $our_states $k] && $k ni $alone} {
            lappend kit_only $k
        }
    }
    if {[llength $ours_only]} {
        lappend messages "We cover $arc at [states_text $inputs $input $ours_only], which the kit does not."
    }
    if {[llength $kit_only]} {
        lappend messages "The kit covers $arc at [states_text $inputs $input $kit_only], which we do not."
    }

    # senses where both cover a state, states joined when they differ alike
    set differing {}
    foreach k [lsort -integer [dict keys $our_states]] {
        if {![dict exists $kit_states $k]} {
            continue
        }
        set ours_set [lsort -unique [dict get $our_senses $k]]
        set kit_set [lsort -unique [dict get $kit_senses $k]]
        set claimed_set [expr {[dict exists $claimed $k] ? [dict get $claimed $k] : {}}]
        set differs 0
        foreach sense $ours_set {
            set found 0
            foreach kit_sense $kit_set {
                if {[matches $kit_sense $sense]} {
                    set found 1
                }
            }
            if {!$found} {
                set differs 1
            }
        }
        # a group that claims its sense at a state must have it there
        foreach kit_sense $claimed_set {
            if {$kit_sense ni [list "" non_unate {*}$ours_set]} {
                set differs 1
            }
        }
        if {$differs} {
            dict lappend differing [list $ours_set $kit_set] $k
        }
    }
    dict for {pair states} $differing {
        lassign $pair ours_set kit_set
        set kit_names {}
        foreach sense $kit_set {
            lappend kit_names [sense_name $sense]
        }
        lappend messages "The sense of $arc at [states_text $inputs $input $states] is\
            [join $ours_set " and "] for us and [join $kit_names " and "] in the kit."
    }

    # one group on one side against several on the other
    foreach group $theirs {
        set members {}
        foreach k [dict get $group states] {
            if {[dict exists $our_states $k]} {
                lappend members {*}[dict get $our_states $k]
            }
        }
        set members [lsort -unique $members]
        if {[llength $members] < 2} {
            continue
        }
        set single 1
        foreach i $members {
            if {[llength [dict get [lindex $mine $i] states]] != 1} {
                set single 0
            }
        }
        set kind [expr {[dict get $group when] eq "" ? "has no when and covers" : "covers"}]
        set text "The kit's group [kit_name $group] $kind\
            [count_text [llength [dict get $group states]]] side states, where we have\
            [count_text [llength $members]] groups"
        lappend messages [expr {$single ? "$text of one side state each." : "$text."}]
        incr grouping
    }
    foreach group $mine {
        set members {}
        foreach k [dict get $group states] {
            if {[dict exists $kit_states $k]} {
                lappend members {*}[dict get $kit_states $k]
            }
        }
        set members [lsort -unique $members]
        if {[llength $members] < 2} {
            continue
        }
        set lines {}
        foreach i $members {
            lappend lines [dict get [lindex $theirs $i] line]
        }
        lappend messages "Our group [our_name $group] has [count_text [llength $members]]\
            counterparts in the kit (lines [join $lines ", "])."
        incr grouping
    }
    return [list $messages $grouping]
}

# the report

# Path of FILE as the report shows it: below $PDK_ROOT, below the project, or its name.
proc ::nisense::findings::shown_path {file} {
    set file [file normalize $file]
    set bases {}
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        lappend bases [file normalize $::env(PDK_ROOT)] "below `\$PDK_ROOT`"
    }
    lappend bases $::nisense::root "in the project"
    foreach {base where} $bases {
        if {[string first $base/ $file] == 0} {
            return "`[string range $file [string length $base/] end]` $where"
        }
    }
    return "`[file tail $file]`"
}

proc ::nisense::findings::commit {{root {}}} {
    if {$root eq ""} {
        set root $::nisense::root
    }
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        return -code error "git cannot name the commit of $root: $hash"
    }
    set text "commit $hash"

    # the reports themselves are left out, so that rewriting one is no change
    if {[catch {exec git -C $root status --porcelain -- . :!reports} status]} {
        return -code error "git cannot tell whether $root has uncommitted changes: $status"
    }
    if {$status ne ""} {
        append text " with uncommitted changes"
    }
    return $text
}

# Markdown report comparing CELLS with the shipped Liberty at LIBERTY.
proc ::nisense::findings::report {cells liberty} {
    set results {}
    foreach cell $cells {
        set kit [read_cell $liberty $cell]
        lappend results [compare [ours $cell] $kit]
    }
    set prefix [dict get [::nisense::config::load kit] prefix]

    set lines {}
    lappend lines "# Findings against the shipped Liberty" ""
    lappend lines "This report was written by `make arcs` at [commit]."
    lappend lines "It sets the functions and arcs that nisense finds in the transistor netlists\
        against those of the kit's shipped Liberty [shown_path $liberty], for\
        [count_text [llength $cells]] [expr {[llength $cells] == 1 ? "cell" : "cells"}]."
    lappend lines "From the shipped file we read only pins, directions, `function`, `three_state`\
        and the `related_pin`, `timing_type`, `timing_sense` and `when` of each timing group,\
        and nothing read there reaches a Liberty we write." ""
    lappend lines "Functions are compared by truth table over every input vector, and a three-state\
        output by where it floats and by its function where both sides drive it."
    lappend lines "Arcs are compared by input, output and timing type over the side states each\
        timing group covers."
    lappend lines "A group with `when` covers the side states where its `when` holds."
    lappend lines "A group without `when` covers those where its input moves the output in the\
        group's sense, or enables or disables it by that edge for the three-state types."
    lappend lines "We write one group a side state, so each kit group without `when` over several\
        side states counts as a grouping difference." ""
    lappend lines "| cell | functions | arcs ours/kit | differences | of them grouping |"
    lappend lines "|---|---|---|---|---|"
    foreach result $results {
        set name [dict get $result cell]
        if {[string first $prefix $name] == 0} {
            set name [string range $name [string length $prefix] end]
        }
        lappend lines "| $name | [dict get $result functions] | [dict get $result ours]/[dict get $result kit]\
            | [llength [dict get $result messages]] | [dict get $result grouping] |"
    }
    foreach result $results {
        lappend lines "" "## [dict get $result cell]" ""
        if {![llength [dict get $result messages]]} {
            lappend lines "No differences."
        }
        foreach message [dict get $result messages] {
            lappend lines "- $message"
        }
    }
    return [join $lines \n]\n
}

# Writes the report to PATH and returns PATH.
proc ::nisense::findings::write_report {cells liberty path} {
    write_file $path [report $cells $liberty]
    return $path
}
