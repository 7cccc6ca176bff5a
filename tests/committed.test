source [file join [file dirname [info script]] setup.tcl]

# committed cell files against the tree, on scratch copies; no deck runs

set corner tt
set cell sky130_fd_sc_hd__mux2i_1
set source [file join $::cases committed_mux2i_1.lib]
set ecsm_source [file join $::cases committed_mux2i_1_ecsm.lib]
set writer_names {liberty characterise measure maxcap}

# A scratch folder holding copies of the grid file and of the writer's Tcl
# files, with the committed module pointed at them.
proc scratch_set {name} {
    set folder [scratch $name]
    file copy [file join $::root config grids.tcl] $folder
    set writer {}
    foreach file $::writer_names {
        file copy [file join $::root src $file.tcl] $folder
        lappend writer [file join $folder $file.tcl]
    }
    set ::nisense::grids::path [file join $folder grids.tcl]
    set ::nisense::committed::writer $writer
    set ::nisense::committed::folder [file join $folder committed]
    return $folder
}

proc restore {} {
    set ::nisense::grids::path {}
    set ::nisense::committed::writer {}
    set ::nisense::committed::folder {}
    set ::nisense::root $::root
}

# Replace line NUMBER (from 0) of the file at PATH with TEXT.
proc change_line {path number text} {
    set lines [split [nisense::util::slurp $path] \n]
    if {$number >= [llength $lines]} {
        return -code error "$path has no line $number"
    }
    nisense::util::write_file $path [join [lreplace $lines $number $number $text] \n]
}

# Rewrite the scratch grid file through the grid writer, with SCRIPT run on
# its whole dict in the variable grids and on its header lines in header.
proc rewrite_grids {script} {
    set path [nisense::grids::path]
    set header {}
    foreach line [split [nisense::util::slurp $path] \n] {
        if {[regexp {^# ?(.*)$} $line -> text]} {
            lappend header $text
        }
    }
    set grids [nisense::grids::whole $::corner]
    eval $script
    nisense::util::write_file $path [nisense::grids::text $header $grids]
}

# The index_1 of CELL's output OUTPUT with the midpoint of its first interval added.
proc split_first {grids cell output} {
    set axis [dict get $grids $::corner cells $cell $output index_1]
    return [nisense::grids::split_interval $axis 0]
}

# The committed file of the case's cell with its record lines passed
# through SCRIPT, which sees them in the variable lines.
proc edit_record {script} {
    set path [nisense::committed::path $::cell $::corner]
    set text [nisense::util::slurp $path]
    regexp {\A/\*.*?\*/\n} $text comment
    set lines [split $comment \n]
    eval $script
    nisense::util::write_file $path [join $lines \n][string range $text [string length $comment] end]
}

proc record_index {lines field} {
    return [lsearch -glob $lines "record $field *"]
}

# The committed file of the case's cell with the text after its record
# passed through SCRIPT, which sees it in the variable group.
proc edit_group {script} {
    set path [nisense::committed::path $::cell $::corner]
    set text [nisense::util::slurp $path]
    regexp {\A/\*.*?\*/\n} $text comment
    set group [string range $text [string length $comment] end]
    eval $script
    nisense::util::write_file $path $comment$group
}

# TEXT from its cell group on, without the comment of a case file.
proc from_cell {text} {
    return [string range $text [string first "  cell (" $text] end]
}

# The four timing tables of a cell group's TEXT, each as written.
proc timing_tables {text} {
    return [regexp -all -inline {(?:cell|rise|fall)_(?:rise|fall|transition) \(nisense_delay_2x2\) \{[^{}]*\}} $text]
}

# A committed file of every committed cell, each holding GROUP with the
# case's cell renamed, under a record of stand-in keys.
proc write_all {group} {
    set record [dict create decks [list A-Y-0 $::stand_in] grid $::stand_in writer $::stand_in]
    foreach name [nisense::committed::cells] {
        nisense::util::write_file [nisense::committed::path $name $::corner] \
            [nisense::committed::text $name $::corner "committed.test" "commit 0000000" $record $::source \
                [string map [list $::cell $name] $group]]
    }
}

# A playback result in the form run gives, with one row of inv_1, refused
# when REFUSED names a waveform.
proc playback_result {{refused ""}} {
    set row [dict create cell sky130_fd_sc_hd__inv_1 arc A-Y timing_type combinational \
        timing_sense negative_unate table rise_transition i 0 j 1 k 1 slew 0.01 load 0.005 \
        way sampled what delay reference 2.5e-11 playback 2.4e-11 error -1e-12 allowed 2e-12 share 0.5]
    return [dict create settings {bound_pct 5 bound_ps 2 fanout 4} \
        library [file join $::root build ci lib tt nisense__tt_025C_1v80.lib] \
        rows [list $row] problems {} refused $refused absent {} unreachable {} figures {} \
        receiver {cell sky130_fd_sc_hd__inv_1 capacitance 0.002056 next_load 8.224e-15}]
}

set stand_in [string repeat 0 64]

test committed-1 {a written record reads back as it was made, with the group after it} -setup {
    scratch_set committed-1
} -body {
    nisense::committed::write $cell $corner "committed.test" $source
    set parsed [nisense::committed::read $cell $corner]
    set fresh [nisense::committed::record $cell $corner]
    list [dict get $parsed cell] [dict get $parsed corner] [dict get $parsed command] \
        [string match "commit *" [dict get $parsed commit]] \
        [expr {[dict get $parsed decks] eq [dict get $fresh decks]}] \
        [dict size [dict get $parsed decks]] \
        [expr {[dict get $parsed grid] eq [dict get $fresh grid]}] \
        [expr {[dict get $parsed writer] eq [dict get $fresh writer]}] \
        [expr {[dict get $parsed group] eq [nisense::util::slurp $source]}] \
        [expr {[dict get $parsed body] eq [nisense::pool::sha256 [nisense::util::slurp $source]]}]
} -cleanup restore -result {sky130_fd_sc_hd__mux2i_1 tt committed.test 1 1 6 1 1 1 1}

test committed-2 {the check passes on a fresh record} -setup {
    scratch_set committed-2
} -body {
    nisense::committed::write $cell $corner "committed.test" $source
    nisense::committed::check $cell $corner
} -cleanup restore -match glob -result {*sky130_fd_sc_hd__mux2i_1.lib matches its 6 deck keys, grid, writer and body}

test committed-3 {one new point in the cell's own grid fails the check, naming the grid and make committed} -setup {
    scratch_set committed-3
} -body {
    nisense::committed::write $cell $corner "committed.test" $source
    rewrite_grids {
        dict set grids $::corner cells $::cell Y index_1 [split_first $grids $::cell Y]
    }
    nisense::committed::check $cell $corner
} -cleanup restore -returnCodes error \
    -match glob -result {*out of date (changed decks *the grid of sky130_fd_sc_hd__mux2i_1 at tt); make committed writes it again}

test committed-4 {one changed line in any one file of the Liberty writer fails the check, naming the writer} -setup {
    set folder [scratch_set committed-4]
} -body {
    nisense::committed::write $cell $corner "committed.test" $source
    set results {}
    foreach file $writer_names {
        set path [file join $folder $file.tcl]
        set original [nisense::util::slurp $path]
        change_line $path 0 "[lindex [split $original \n] 0] changed"
        catch {nisense::committed::check $cell $corner} message
        lappend results [string match "*out of date (the Liberty writer); make committed writes it again" $message]
        nisense::util::write_file $path $original
    }
    lappend results [string match "*matches*" [nisense::committed::check $cell $corner]]
} -cleanup restore -result {1 1 1 1 1}

test committed-5 {one changed line of the arc deck template, in a scratch copy of the tree, fails the check on every deck} -setup {
    set folder [scratch_set committed-5]
    set tree [file join $folder tree]
    file mkdir $tree
    exec git -C $::root archive HEAD | tar -x -C $tree
    # the templates as they stand in the work tree, not as committed
    foreach deck [glob -directory [file join $::root decks] *.sp] {
        file copy -force $deck [file join $tree decks]
    }
    set ::nisense::root $tree
} -body {
    nisense::committed::write $cell $corner "committed.test" $source
    set before [string match "*matches*" [nisense::committed::check $cell $corner]]
    change_line [file join $tree decks arc_sweep.sp] 1 "* one sweep of the grid for each input edge"
    catch {nisense::committed::check $cell $corner} message
    regexp {changed decks ([^;)]*)} $message -> changed
    list $before [llength [split $changed ,]] [string match "*make committed*" $message] \
        [string match "*grid*" $message] [string match "*writer*" $message]
} -cleanup restore -result {1 6 1 0 0}

test committed-6 {a new point in another cell's grid leaves the check passing} -setup {
    scratch_set committed-6
} -body {
    nisense::committed::write $cell $corner "committed.test" $source
    set other sky130_fd_sc_hd__a2111oi_1
    rewrite_grids {
        dict set grids $::corner cells $::other Y index_1 [split_first $grids $::other Y]
    }
    list [llength [dict get [nisense::grids::read $corner] $other Y index_1]] \
        [string match "*matches*" [nisense::committed::check $cell $corner]]
} -cleanup restore -result {10 1}

test committed-7 {what make refine rewrites besides the cell's index points leaves the check passing} -setup {
    scratch_set committed-7
} -body {
    nisense::committed::write $cell $corner "committed.test" $source
    rewrite_grids {
        set header [list "Generated by a later make refine" {*}$header]
        dict set grids $::corner cost $::cell deck_seconds 1.0
        dict set grids $::corner cells $::cell Y added {}
        dict set grids $::corner cells $::cell Y unseen {share 0.5 arc S-Y@A0&!A1 edge fall cell 1,1}
    }
    nisense::committed::check $cell $corner
} -cleanup restore -match glob -result {*matches its 6 deck keys, grid, writer and body}

test committed-8 {a deck the record lacks or one the tree no longer makes fails the check} -setup {
    scratch_set committed-8
} -body {
    nisense::committed::write $cell $corner "committed.test" $source
    set results {}
    edit_record {
        set index [record_index $lines deck]
        set ::dropped [lindex $lines $index 2]
        set lines [lreplace $lines $index $index]
    }
    catch {nisense::committed::check $cell $corner} message
    lappend results [string match "*(decks the record lacks $dropped); make committed*" $message]

    nisense::committed::write $cell $corner "committed.test" $source
    edit_record {
        set index [record_index $lines deck]
        set lines [linsert $lines $index [list record deck Z-Y-00 $::stand_in]]
    }
    catch {nisense::committed::check $cell $corner} message
    lappend results [string match "*(recorded decks the tree no longer makes Z-Y-00); make committed*" $message]

    nisense::committed::write $cell $corner "committed.test" $source
    edit_record {
        set index [record_index $lines deck]
        set ::swapped [lindex $lines $index 2]
        lset lines $index [list record deck $::swapped $::stand_in]
    }
    catch {nisense::committed::check $cell $corner} message
    lappend results [string match "*(changed decks $swapped); make committed*" $message]
} -cleanup restore -result {1 1 1}

test committed-9 {a missing committed file fails, naming make committed} -setup {
    scratch_set committed-9
} -body {
    nisense::committed::check $cell $corner
} -cleanup restore -returnCodes error \
    -match glob -result {*sky130_fd_sc_hd__mux2i_1.lib is missing; make committed writes it}

test committed-10 {a garbled record fails, naming make committed} -setup {
    scratch_set committed-10
} -body {
    set edits [list \
        {set lines [lrange $lines 1 end]} \
        {lset lines [record_index $lines grid] "record grid [string repeat 0 63]"} \
        {lset lines [record_index $lines writer] "record writer [string repeat g 64]"} \
        {lset lines [record_index $lines deck] "record deck A0-Y-00"} \
        {lset lines [record_index $lines command] "record command \{unclosed"} \
        {lset lines [record_index $lines commit] "record colour blue"} \
        {set lines [linsert $lines 1 [lindex $lines [record_index $lines corner]]]} \
        {set lines [linsert $lines 1 [lindex $lines [record_index $lines deck]]]} \
        {lset lines [record_index $lines cell] "record cell sky130_fd_sc_hd__fa_2"}]
    set results {}
    foreach edit $edits {
        nisense::committed::write $cell $corner "committed.test" $source
        edit_record $edit
        set code [catch {nisense::committed::check $cell $corner} message]
        lappend results [expr {$code == 1 && [string match "*make committed writes it again" $message]}]
    }
    set results
} -cleanup restore -result {1 1 1 1 1 1 1 1 1}

test committed-11 {a record that lacks any one field fails, naming the field} -setup {
    scratch_set committed-11
} -body {
    set results {}
    foreach field {cell corner command commit deck grid writer body} {
        nisense::committed::write $cell $corner "committed.test" $source
        edit_record {
            set lines [lsearch -all -inline -not -glob $lines "record $::field *"]
        }
        catch {nisense::committed::check $cell $corner} message
        lappend results [regexp {records no (\w+)} $message -> named] $named
    }
    set results
} -cleanup restore -result {1 cell 1 corner 1 command 1 commit 1 deck 1 grid 1 writer 1 body}

test committed-12 {the Liberty writer is these files, and a missing one fails} -setup {
    scratch_set committed-12
} -body {
    set ::nisense::committed::writer {}
    set names [lmap path [nisense::committed::writer_files] {nisense::committed::shown $path}]
    set ::nisense::committed::writer [list [file join [nisense::committed::folder] absent.tcl]]
    list $names [catch {nisense::committed::writer_digest} message] \
        [string match "cannot digest the Liberty writer: *absent.tcl is missing" $message]
} -cleanup restore -result {{src/liberty.tcl src/characterise.tcl src/measure.tcl src/maxcap.tcl decks/maxcap.sp config/maxcap.tcl config/method.tcl src/header.tcl src/logic.tcl src/arcs.tcl src/lef.tcl} 1 1}

test committed-13 {install puts each committed group, without its record, where the CI library merges it} -setup {
    set folder [scratch_set committed-13]
} -body {
    set group [nisense::util::slurp $source]
    set record [dict create decks [list A-Y-0 $stand_in] grid $stand_in writer $stand_in]
    foreach name [nisense::committed::cells] {
        set body [string map [list $cell $name] $group]
        nisense::util::write_file [nisense::committed::path $name $corner] \
            [nisense::committed::text $name $corner "committed.test" "commit 0000000" $record $source $body]
    }
    set lib [file join $folder lib]
    set installed [nisense::committed::install $corner $lib]
    set header [nisense::header::read [dict get [nisense::config::corner $corner] liberty]]
    set output [nisense::liberty::merge $header $lib [file join $lib merged.lib] "made by committed.test"]
    set text [nisense::util::slurp $output]
    set body [nisense::libread::children [lindex [nisense::libread::parse $text merged.lib] 0]]
    list [lmap path $installed {file tail $path}] \
        [expr {[nisense::util::slurp [lindex $installed 0]] eq [string map [list $cell [lindex [nisense::committed::cells] 0]] $group]}] \
        [lsort [lmap statement [nisense::libread::all $body group cell] {lindex $statement 2}]] \
        [lmap statement [nisense::libread::all $body group lu_table_template] {lindex $statement 2}] \
        [string match "*record*" $text]
} -cleanup restore -result {{sky130_fd_sc_hd__mux2i_1.lib sky130_fd_sc_hd__fa_2.lib sky130_fd_sc_hd__o2bb2ai_4.lib} 1 {sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__o2bb2ai_4} nisense_delay_2x2 0}

test committed-14 {install fails on a missing or garbled file, and on a body that is not the cell's one group, installing none} -setup {
    set folder [scratch_set committed-14]
} -body {
    set record [dict create decks [list A-Y-0 $stand_in] grid $stand_in writer $stand_in]
    set group [nisense::util::slurp $source]
    set results {}
    set lib [file join $folder lib]
    foreach body [list "" [string map {mux2i_1 mux2_1} $group] "$group$group" [string range $group 0 end-3]] \
            pattern {"*holds 0 statements*" "*holds no cell group*" "*holds 2 statements*" "*not closed"} {
        foreach name [nisense::committed::cells] {
            nisense::util::write_file [nisense::committed::path $name $corner] \
                [nisense::committed::text $name $corner "committed.test" "commit 0000000" $record $source \
                    [string map [list $cell $name] $group]]
        }
        nisense::util::write_file [nisense::committed::path $cell $corner] \
            [nisense::committed::text $cell $corner "committed.test" "commit 0000000" $record $source $body]
        lappend results [expr {[catch {nisense::committed::install $corner $lib} message]
            && [string match $pattern $message]}]
    }
    set last [lindex [nisense::committed::cells] end]
    nisense::util::write_file [nisense::committed::path $cell $corner] \
        [nisense::committed::text $cell $corner "committed.test" "commit 0000000" $record $source $group]
    nisense::util::write_file [nisense::committed::path $last $corner] \
        [nisense::committed::text $last $corner "committed.test" "commit 0000000" $record $source ""]
    lappend results [catch {nisense::committed::install $corner $lib}] [file exists [file join $lib cells]]

    set path [nisense::committed::path $cell $corner]
    nisense::util::write_file $path [string map {"record grid" "record grit"} [nisense::util::slurp $path]]
    lappend results [catch {nisense::committed::install $corner $lib} message] \
        [string match "*make committed writes it again" $message]
    file delete $path
    lappend results [catch {nisense::committed::install $corner $lib} message] \
        [string match "*make committed writes it" $message]
} -cleanup restore -result {1 1 1 1 1 0 1 1 1 1}

test committed-15 {write refuses a missing source and one that holds another cell's group} -setup {
    set folder [scratch_set committed-15]
} -body {
    set other [file join $folder other.lib]
    nisense::util::write_file $other [string map {mux2i_1 mux2_1} [nisense::util::slurp $source]]
    list [catch {nisense::committed::write $cell $corner "committed.test" [file join $folder absent.lib]} message] \
        [string match "*absent.lib is missing; make all writes it" $message] \
        [catch {nisense::committed::write $cell $corner "committed.test" $other} message] \
        [string match "*holds no cell group of $cell" $message] \
        [file exists [nisense::committed::path $cell $corner]]
} -cleanup restore -result {1 1 1 1 0}

test committed-16 {the committed cells are the three outside the CI sample} {
    set committed [nisense::committed::cells]
    list $committed [lmap name $committed {expr {$name in [nisense::config::cells ci]}}]
} {{sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__o2bb2ai_4} {0 0 0}}

test committed-17 {a source whose transition tables carry ecsm_waveform groups is committed without them, its timing tables and every other byte of its group kept} -setup {
    scratch_set committed-17
} -body {
    set path [nisense::committed::write $cell $corner "committed.test" $ecsm_source]
    set text [nisense::util::slurp $path]
    set group [dict get [nisense::committed::read $cell $corner] group]
    set plain [nisense::util::slurp $source]
    set carried [nisense::committed::waveforms \
        [nisense::committed::statements $cell [nisense::util::slurp $ecsm_source] source]]
    list [llength $carried] [string first ecsm_waveform $text] \
        [llength [timing_tables $group]] [expr {[timing_tables $group] eq [timing_tables $plain]}] \
        [expr {[from_cell $group] eq [from_cell $plain]}] \
        [string match "*matches*" [nisense::committed::check $cell $corner]]
} -cleanup restore -result {8 -1 4 1 1 1}

test committed-18 {a waveform group the Liberty writer would not write, and waveform text in a comment, fail by line and write nothing} -setup {
    set folder [scratch_set committed-18]
} -body {
    set original [nisense::util::slurp $ecsm_source]
    set nested [file join $folder nested.lib]
    regsub {ecsm_waveform \(0\) \{\n} $original "&            extra () \{\n            \}\n" text
    nisense::util::write_file $nested $text
    set shared [file join $folder shared.lib]
    regsub {(ecsm_waveform \(0\) \{\n[^\n]*\n[^\n]*\n *\})\n} $original "\\1 cell_fall_spare : 1;\n" text
    nisense::util::write_file $shared $text
    set commented [file join $folder commented.lib]
    regsub {\*/\n} $original "*/\n/*\n  ecsm_waveform (9) \{ \}\n*/\n" text
    nisense::util::write_file $commented $text
    set results {}
    foreach path [list $nested $shared $commented] \
            pattern {"*nested.lib:51: the ecsm_waveform group of sky130_fd_sc_hd__mux2i_1 is not written as the*"
                     "*shared.lib:51: the ecsm_waveform group of sky130_fd_sc_hd__mux2i_1 is not written as the*"
                     "*commented.lib:5: text in the form of an ecsm_waveform group lies outside the statements of sky130_fd_sc_hd__mux2i_1*"} {
        lappend results [catch {nisense::committed::write $cell $corner "committed.test" $path} message] \
            [string match $pattern $message]
    }
    lappend results [file exists [nisense::committed::path $cell $corner]]
} -cleanup restore -result {1 1 1 1 1 1 0}

test committed-19 {an edited value, or one added space, in the group of a committed file fails the check, naming the cell and make committed} -setup {
    scratch_set committed-19
} -body {
    set results {}
    foreach edit {
        {regsub {"0.03, 0.04"} $group {"0.03, 0.05"} group}
        {regsub {area : 10;} $group {area : 10; } group}
    } {
        nisense::committed::write $cell $corner "committed.test" $source
        lappend results [string match "*matches*" [nisense::committed::check $cell $corner]]
        edit_group $edit
        catch {nisense::committed::check $cell $corner} message
        lappend results [string match "*sky130_fd_sc_hd__mux2i_1.lib is out of date (the group of sky130_fd_sc_hd__mux2i_1, which differs from its recorded digest); make committed writes it again" $message]
    }
    set results
} -cleanup restore -result {1 1 1 1}

test committed-20 {a missing body digest, and one of 63 or 65 digits, a letter past f or in capitals, fails; a well-formed digest of other text fails the check} -setup {
    scratch_set committed-20
} -body {
    set results {}
    nisense::committed::write $cell $corner "committed.test" $source
    edit_record {
        set lines [lsearch -all -inline -not -glob $lines "record body *"]
    }
    catch {nisense::committed::check $cell $corner} message
    lappend results [string match "*records no body; make committed writes it again" $message]

    foreach digest [list [string repeat a 63] [string repeat a 65] "[string repeat a 63]g" [string repeat A 64]] {
        nisense::committed::write $cell $corner "committed.test" $source
        edit_record {
            lset lines [record_index $lines body] "record body $::digest"
        }
        catch {nisense::committed::check $cell $corner} message
        lappend results [string match "*has a garbled body digest ($digest); make committed writes it again" $message]
    }

    nisense::committed::write $cell $corner "committed.test" $source
    edit_record {
        lset lines [record_index $lines body] "record body [string repeat a 64]"
    }
    catch {nisense::committed::check $cell $corner} message
    lappend results [string match "*(the group of sky130_fd_sc_hd__mux2i_1, which differs from its recorded digest); make committed*" $message]
} -cleanup restore -result {1 1 1 1 1 1}

test committed-21 {install refuses a group that differs from its digest and one that holds waveforms, installing none} -setup {
    set folder [scratch_set committed-21]
} -body {
    set group [nisense::util::slurp $source]
    set lib [file join $folder lib]
    set results {}
    write_all $group
    edit_group {regsub {"0.03, 0.04"} $group {"0.03, 0.05"} group}
    lappend results [catch {nisense::committed::install $corner $lib} message] \
        [string match "*sky130_fd_sc_hd__mux2i_1.lib: the group of sky130_fd_sc_hd__mux2i_1 differs from its recorded digest; make committed writes it again" $message]
    write_all [nisense::util::slurp $ecsm_source]
    lappend results [catch {nisense::committed::install $corner $lib} message] \
        [string match "*sky130_fd_sc_hd__mux2i_1.lib: the group of sky130_fd_sc_hd__mux2i_1 holds 8 ecsm_waveform groups, but a committed file is NLDM only; make committed writes it again" $message] \
        [file exists [file join $lib cells]]
    write_all $group
    lappend results [llength [nisense::committed::install $corner $lib]]
} -cleanup restore -result {1 1 1 1 0 3}

test committed-22 {the playback report of the CI library names the committed cells as NLDM only, also when a waveform was refused, and the full library's report does not} -body {
    set ci [nisense::playback::report [playback_result] $corner ci "committed.test"]
    set refused [nisense::playback::report [playback_result "a refused waveform"] $corner ci "committed.test"]
    set full [nisense::playback::report [playback_result] $corner full "committed.test"]
    set named "The committed cells sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__fa_2, sky130_fd_sc_hd__o2bb2ai_4 are NLDM only in the CI library. Their waveforms are written and played in the full library by `make check-ecsm-full`."
    set sample "Every waveform of every grid point of the cells that CI characterises (sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__xnor3_1, sky130_fd_sc_hd__ebufn_8, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1) is played into sky130_fd_sc_hd__inv_1,"
    set every "Every waveform of every grid point is played into"
    list [expr {[string first $named $ci] >= 0}] [expr {[string first $sample $ci] >= 0}] \
        [expr {[string first $every $ci] >= 0}] \
        [expr {[string first $named $refused] >= 0}] \
        [expr {[string first "NLDM only" $full] >= 0}] [expr {[string first $every $full] >= 0}]
} -result {1 1 0 1 0 1}

test committed-23 {every committed file of the tree is NLDM only} {
    set files [glob -directory [file join $::root liberty committed $corner] *.lib]
    set found {}
    foreach path [lsort $files] {
        lappend found [file tail $path] [regexp -all {ecsm_waveform} [nisense::util::slurp $path]]
    }
    list [llength $files] $found
} {3 {sky130_fd_sc_hd__fa_2.lib 0 sky130_fd_sc_hd__mux2i_1.lib 0 sky130_fd_sc_hd__o2bb2ai_4.lib 0}}

cleanupTests
