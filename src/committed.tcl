# Committed NLDM groups of the cells that CI does not characterise afresh.
# Each file's record holds its deck keys and digests of its grid, the
# Liberty writer and its own body, which CI recomputes without running ngspice.

namespace eval ::nisense::committed {
    namespace import ::nisense::util::*
    # the folder of committed files; tests point it elsewhere
    variable folder {}
    # the files of the Liberty writer; tests point it at scratch copies
    variable writer {}
    variable fields {cell corner command commit grid writer body}
}

proc ::nisense::committed::folder {} {
    variable folder
    if {$folder ne ""} {
        return $folder
    }
    return [file join $::nisense::root liberty committed]
}

proc ::nisense::committed::path {cell corner_name} {
    return [file join [folder] $corner_name $cell.lib]
}

# PATH as the tree names it, for messages.
proc ::nisense::committed::shown {path} {
    set root $::nisense::root/
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

# The committed cells, which must stay out of the sample that CI characterises.
proc ::nisense::committed::cells {} {
    set cells [lrange [::nisense::config::cells committed] 0 end]
    set sample [::nisense::config::cells ci]
    foreach cell $cells {
        if {$cell in $sample} {
            return -code error "$cell is both committed and in the CI sample of config/cells.tcl"
        }
    }
    return $cells
}

# Files whose text turns the logs into Liberty: the writer and measurement,
# the function, arc, header and area readers, and the settings that only
# measurement reads. The maxcap deck is built from the arc decks' results and
# so has no deck key of its own, which is why its template counts here.
proc ::nisense::committed::writer_files {} {
    variable writer
    if {[llength $writer]} {
        return $writer
    }
    set files {}
    foreach name {src/liberty.tcl src/characterise.tcl src/measure.tcl src/maxcap.tcl decks/maxcap.sp
                  config/maxcap.tcl config/method.tcl src/header.tcl src/logic.tcl src/arcs.tcl src/lef.tcl} {
        lappend files [file join $::nisense::root $name]
    }
    return $files
}

proc ::nisense::committed::writer_digest {} {
    set files [writer_files]
    foreach file $files {
        if {![file isfile $file] || ![file readable $file]} {
            return -code error "cannot digest the Liberty writer: [shown $file] is missing"
        }
    }

    # file contents only, in order, so scratch copies digest alike
    set sums {}
    foreach line [split [exec sha256sum -- {*}$files] \n] {
        lappend sums [lindex $line 0]
    }
    return [::nisense::pool::sha256 [join $sums \n]]
}

# Digest of the index points of CELL's outputs at CORNER_NAME, and nothing
# else of the grid file.
proc ::nisense::committed::grid_digest {cell corner_name} {
    set grids [::nisense::grids::read $corner_name]
    if {![dict exists $grids $cell]} {
        return -code error "[::nisense::grids::path] has no grid of $cell at $corner_name"
    }
    set lines {}
    foreach output [lsort [dict keys [dict get $grids $cell]]] {
        set grid [dict get $grids $cell $output]
        lappend lines [list $output index_1 [list {*}[dict get $grid index_1]] \
            index_2 [list {*}[dict get $grid index_2]]]
    }
    return [::nisense::pool::sha256 [join $lines \n]]
}

# What CELL's group at CORNER_NAME depends on, as {decks {tag key ...} grid
# DIGEST writer DIGEST}. The decks are written as text and never run.
proc ::nisense::committed::record {cell corner_name} {
    set jobs [dict get [::nisense::characterise::decks [list $cell] $corner_name full] jobs]
    set keys {}
    foreach id [lsort [dict keys $jobs]] {
        set tag [string range $id [string length $cell/] end]
        dict set keys $tag [::nisense::pool::cache_key [dict get $jobs $id deck]]
    }
    if {![dict size $keys]} {
        return -code error "$cell has no decks at $corner_name"
    }
    return [dict create decks $keys grid [grid_digest $cell $corner_name] writer [writer_digest]]
}

# Statements of TEXT, which must be the one cell group of CELL, or an error
# naming FILE.
proc ::nisense::committed::statements {cell text file} {
    if {[catch {::nisense::libread::parse $text $file} statements]} {
        if {![string match "$file:*" $statements]} {
            set statements "$file: $statements"
        }
        return -code error $statements
    }
    if {[llength $statements] != 1} {
        return -code error "$file holds [llength $statements] statements, not the one cell group of $cell"
    }
    lassign [lindex $statements 0] kind name arguments
    if {$kind ne "group" || $name ne "cell" || $arguments ne [list $cell]} {
        return -code error "$file holds no cell group of $cell"
    }
    return $statements
}

# The ecsm_waveform groups among STATEMENTS, at any depth.
proc ::nisense::committed::waveforms {statements} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] ne "group"} {
            continue
        }
        if {[lindex $statement 1] eq "ecsm_waveform"} {
            lappend found $statement
        } else {
            lappend found {*}[waveforms [::nisense::libread::children $statement]]
        }
    }
    return $found
}

# The cell group of CELL in TEXT with every ecsm_waveform group cut out, its
# lines with it, and every other byte kept. Only a waveform group that has
# its lines to itself and holds no brace of its own is cut, as the Liberty
# writer writes them. A waveform group of another form is left behind and
# fails here, and so does a cut that is none of the group's own waveforms
# (one inside a comment). Both are named by their line in FILE.
proc ::nisense::committed::nldm {cell text file} {
    set wanted {}
    foreach group [waveforms [statements $cell $text $file]] {
        dict set wanted [lindex $group 3] 1
    }

    # each cut starts at the newline that ends the line before its group
    set pattern {\n[ \t]*ecsm_waveform[ \t]*\([^(){}\n]*\)[ \t]*\{[^{}]*\}[ \t]*(?=\n)}
    set stripped ""
    set position 0
    set newlines 0
    set cut {}
    foreach match [regexp -all -inline -indices $pattern $text] {
        lassign $match start end
        incr newlines [regexp -all \n [string range $text $position $start-1]]
        set line [expr {$newlines + 2}]
        if {![dict exists $wanted $line]} {
            return -code error "$file:$line: text in the form of an ecsm_waveform group lies outside\
                the statements of $cell, so the waveforms cannot be cut out alone"
        }
        dict set cut $line 1
        append stripped [string range $text $position $start-1]
        incr newlines [regexp -all \n [string range $text $start $end]]
        set position [expr {$end + 1}]
    }
    append stripped [string range $text $position end]

    foreach line [dict keys $wanted] {
        if {![dict exists $cut $line]} {
            return -code error "$file:$line: the ecsm_waveform group of $cell is not written as the\
                Liberty writer writes one, so it cannot be cut out"
        }
    }
    return $stripped
}

# Text of a committed file: the record comment, then the group. The record
# ends with the digest of BODY, the text after the comment.
proc ::nisense::committed::text {cell corner_name command commit record source body} {
    set lines [list "/* $cell at corner $corner_name for the CI library, NLDM only, copied from" \
        "   [shown $source]" \
        "   without its ECSM waveforms by $command at $commit." \
        "   nisense committed --check compares the record below with the tree and with" \
        "   the cell group after it, and make committed writes the file again."]
    foreach {field value} [list cell $cell corner $corner_name command $command commit $commit] {
        lappend lines [list record $field $value]
    }
    dict for {tag key} [dict get $record decks] {
        lappend lines [list record deck $tag $key]
    }
    foreach field {grid writer} {
        lappend lines [list record $field [dict get $record $field]]
    }
    lappend lines [list record body [::nisense::pool::sha256 $body]]
    lappend lines "*/"
    return [join $lines \n]\n$body
}

# Copy CELL's group from the full library at CORNER_NAME (or from SOURCE),
# less its ecsm_waveform groups, to its committed file under the record of
# the tree as it stands.
proc ::nisense::committed::write {cell corner_name command {source {}}} {
    if {$source eq ""} {
        set source [file join [dict get [::nisense::characterise::folders full $corner_name] cells] $cell.lib]
    }
    if {![file exists $source]} {
        return -code error "[shown $source] is missing; make all writes it"
    }
    set body [nldm $cell [slurp $source] [shown $source]]
    set record [record $cell $corner_name]

    # our own committed files are what this writes, so they do not count as changes
    set commit [commit_words [list . ":(exclude)[shown [folder]]"]]
    set path [path $cell $corner_name]
    write_file $path [text $cell $corner_name $command $commit $record $source $body]
    return $path
}

# The record and group of a committed file's TEXT as {cell .. corner ..
# command .. commit .. decks {tag key ...} grid .. writer .. body .. group ..},
# body being the recorded digest and group the text after the record. FILE
# names it in errors.
proc ::nisense::committed::parse {text file} {
    variable fields
    set advice "make committed writes it again"
    if {![regexp {\A/\*(.*?)\*/\n} $text whole comment]} {
        return -code error "$file does not start with its record; $advice"
    }
    set parsed [dict create decks {}]
    foreach line [split $comment \n] {
        if {![string match "record *" $line]} {
            continue
        }
        if {[catch {lrange $line 1 end} words]} {
            return -code error "$file has a garbled record line ($line); $advice"
        }
        set words [lassign $words field]
        if {$field eq "deck"} {
            lassign $words tag key
            if {[llength $words] != 2 || ![regexp {^[0-9a-f]{64}$} $key]} {
                return -code error "$file has a garbled deck line ($line); $advice"
            }
            if {[dict exists $parsed decks $tag]} {
                return -code error "$file records deck $tag twice; $advice"
            }
            dict set parsed decks $tag $key
            continue
        }
        if {$field ni $fields || [llength $words] != 1} {
            return -code error "$file has a garbled record line ($line); $advice"
        }
        if {[dict exists $parsed $field]} {
            return -code error "$file records $field twice; $advice"
        }
        set value [lindex $words 0]
        if {$field in {grid writer body} && ![regexp {^[0-9a-f]{64}$} $value]} {
            return -code error "$file has a garbled $field digest ($value); $advice"
        }
        dict set parsed $field $value
    }
    foreach field $fields {
        if {![dict exists $parsed $field]} {
            return -code error "$file records no $field; $advice"
        }
    }
    if {![dict size [dict get $parsed decks]]} {
        return -code error "$file records no deck keys; $advice"
    }
    dict set parsed group [string range $text [string length $whole] end]
    return $parsed
}

# The parsed committed file of CELL at CORNER_NAME, which must name both.
proc ::nisense::committed::read {cell corner_name} {
    set path [path $cell $corner_name]
    if {![file exists $path]} {
        return -code error "[shown $path] is missing; make committed writes it"
    }
    set parsed [parse [slurp $path] [shown $path]]
    foreach {field wanted} [list cell $cell corner $corner_name] {
        if {[dict get $parsed $field] ne $wanted} {
            return -code error "[shown $path] records $field [dict get $parsed $field], not $wanted; make committed writes it again"
        }
    }
    return $parsed
}

# Compare the committed file of CELL at CORNER_NAME with the tree and with
# itself. Passes only when the deck tags are the same set and every key, the
# grid digest, the writer digest and the digest of the group after the record
# match; otherwise the error names what differs.
proc ::nisense::committed::check {cell corner_name} {
    set parsed [read $cell $corner_name]
    set fresh [record $cell $corner_name]
    set recorded [dict get $parsed decks]
    set wanted [dict get $fresh decks]

    set gone {}
    set changed {}
    dict for {tag key} $recorded {
        if {![dict exists $wanted $tag]} {
            lappend gone $tag
        } elseif {[dict get $wanted $tag] ne $key} {
            lappend changed $tag
        }
    }
    set new {}
    foreach tag [dict keys $wanted] {
        if {![dict exists $recorded $tag]} {
            lappend new $tag
        }
    }

    set differences {}
    if {[llength $changed]} {
        lappend differences "changed decks [join $changed {, }]"
    }
    if {[llength $new]} {
        lappend differences "decks the record lacks [join $new {, }]"
    }
    if {[llength $gone]} {
        lappend differences "recorded decks the tree no longer makes [join $gone {, }]"
    }
    if {[dict get $parsed grid] ne [dict get $fresh grid]} {
        lappend differences "the grid of $cell at $corner_name"
    }
    if {[dict get $parsed writer] ne [dict get $fresh writer]} {
        lappend differences "the Liberty writer"
    }
    if {[dict get $parsed body] ne [::nisense::pool::sha256 [dict get $parsed group]]} {
        lappend differences "the group of $cell, which differs from its recorded digest"
    }
    set shown [shown [path $cell $corner_name]]
    if {[llength $differences]} {
        return -code error "$shown is out of date ([join $differences {; }]); make committed writes it again"
    }
    return "$shown matches its [dict size $wanted] deck keys, grid, writer and body"
}

# Put the group of every committed cell at CORNER_NAME into FOLDER/cells,
# where nisense liberty merges it with the cells CI characterised. The
# record comment stays behind. A group must match its recorded digest and
# hold no ecsm_waveform, because CI plays no waveform of a committed cell.
# Every file is read before any is written, so a bad one installs none.
proc ::nisense::committed::install {corner_name folder} {
    set bodies {}
    foreach cell [cells] {
        set parsed [read $cell $corner_name]
        set shown [shown [path $cell $corner_name]]
        set body [dict get $parsed group]
        if {[dict get $parsed body] ne [::nisense::pool::sha256 $body]} {
            return -code error "$shown: the group of $cell differs from its recorded digest; make committed writes it again"
        }
        set found [waveforms [statements $cell $body $shown]]
        if {[llength $found]} {
            return -code error "$shown: the group of $cell holds [llength $found] ecsm_waveform groups, but a committed file is NLDM only; make committed writes it again"
        }
        dict set bodies $cell $body
    }

    set written {}
    dict for {cell body} $bodies {
        set target [file join $folder cells $cell.lib]
        write_file $target $body
        lappend written $target
    }
    return $written
}
