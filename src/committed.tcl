# Committed NLDM groups of the cells that CI does not characterise afresh.
# make committed copies each such cell's group from the full library to
# liberty/committed/CORNER/CELL.lib under a comment that records what made
# it: the cache key of every deck, a digest of the cell's own grid and a
# digest of the code that writes Liberty from the logs. CI builds the same
# decks as text, without running them, and fails when any of these differ.

namespace eval ::nisense::committed {
    namespace import ::nisense::util::*
    # the folder of committed files; tests point it elsewhere
    variable folder {}
    # the files of the Liberty writer; tests point it at scratch copies
    variable writer {}
    variable fields {cell corner command commit grid writer}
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

# The one cell group of CELL in TEXT, or an error naming FILE.
proc ::nisense::committed::group {cell text file} {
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
    return $text
}

# Text of a committed file: the record comment, then the group.
proc ::nisense::committed::text {cell corner_name command commit record source body} {
    set lines [list "/* $cell at corner $corner_name for the CI library, copied from" \
        "   [shown $source]" \
        "   by $command at $commit." \
        "   nisense committed --check compares the record below with the tree," \
        "   and make committed writes the file again."]
    foreach {field value} [list cell $cell corner $corner_name command $command commit $commit] {
        lappend lines [list record $field $value]
    }
    dict for {tag key} [dict get $record decks] {
        lappend lines [list record deck $tag $key]
    }
    foreach field {grid writer} {
        lappend lines [list record $field [dict get $record $field]]
    }
    lappend lines "*/"
    return [join $lines \n]\n$body
}

# Copy CELL's group from the full library at CORNER_NAME (or from SOURCE) to
# its committed file, under the record of the tree as it stands.
proc ::nisense::committed::write {cell corner_name command {source {}}} {
    if {$source eq ""} {
        set source [file join [dict get [::nisense::characterise::folders full $corner_name] cells] $cell.lib]
    }
    if {![file exists $source]} {
        return -code error "[shown $source] is missing; make all writes it"
    }
    set body [group $cell [slurp $source] [shown $source]]
    set record [record $cell $corner_name]

    # our own committed files are what this writes, so they do not count as changes
    set commit [commit_words [list . ":(exclude)[shown [folder]]"]]
    set path [path $cell $corner_name]
    write_file $path [text $cell $corner_name $command $commit $record $source $body]
    return $path
}

# The record and group of a committed file's TEXT as {cell .. corner ..
# command .. commit .. decks {tag key ...} grid .. writer .. body ..}.
# FILE names it in errors.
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
        if {$field in {grid writer} && ![regexp {^[0-9a-f]{64}$} $value]} {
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
    dict set parsed body [string range $text [string length $whole] end]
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

# Compare the committed file of CELL at CORNER_NAME with the tree. Passes
# only when the deck tags are the same set and every key, the grid digest
# and the writer digest match; otherwise the error names what differs.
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
    set shown [shown [path $cell $corner_name]]
    if {[llength $differences]} {
        return -code error "$shown is out of date ([join $differences {; }]); make committed writes it again"
    }
    return "$shown matches its [dict size $wanted] deck keys, grid and writer"
}

# Put the group of every committed cell at CORNER_NAME into FOLDER/cells,
# where nisense liberty merges it with the cells CI characterised. The
# record comment stays behind. Every file is read before any is written, so
# a bad one installs none.
proc ::nisense::committed::install {corner_name folder} {
    set bodies {}
    foreach cell [cells] {
        set parsed [read $cell $corner_name]
        dict set bodies $cell [group $cell [dict get $parsed body] [shown [path $cell $corner_name]]]
    }

    set written {}
    dict for {cell body} $bodies {
        set target [file join $folder cells $cell.lib]
        write_file $target $body
        lappend written $target
    }
    return $written
}
