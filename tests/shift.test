source [file join [file dirname [info script]] setup.tcl]

set clean [file join $::cases shift_clean.lib]
set faulty [file join $::cases shift_faulty.lib]

test shift-compare-1 {every point of both tables, with its shift} {
    set rows {}
    foreach point [nisense::shift::compare $clean $faulty small_inv] {
        lassign $point key i j value after percent difference
        lappend rows [list [lindex $key end] $i $j [format %.2f $percent] [format %.4f $difference]]
    }
    set rows
} {{cell_rise 0 0 6.00 0.0060} {cell_rise 0 1 5.50 0.0110} {cell_rise 1 0 4.90 0.0147} {cell_rise 1 1 7.50 0.0300} {cell_fall 0 0 21.00 0.0021} {cell_fall 0 1 11.00 0.0022} {cell_fall 1 0 7.67 0.0023} {cell_fall 1 1 6.00 0.0024}}

test shift-smallest-1 {the smallest shift of each table, smallest margin first} {
    set rows {}
    foreach row [nisense::shift::smallest [nisense::shift::compare $clean $faulty small_inv] 5 0.002] {
        lassign $row key percent difference i j margin
        lappend rows [list [lindex $key end] $i $j [format %.3f $margin]]
    }
    set rows
} {{cell_rise 1 0 0.980} {cell_fall 0 0 1.050}}

test shift-smallest-2 {the same points presented in the other order give the same picks} {
    set points [lreverse [nisense::shift::compare $clean $faulty small_inv]]
    set rows {}
    foreach row [nisense::shift::smallest $points 5 0.002] {
        lappend rows [lindex $row 0 end] [lindex $row 3] [lindex $row 4]
    }
    set rows
} {cell_rise 1 0 cell_fall 0 0}

test shift-smallest-3 {2.1 ps on 10 ps is just past a 2 ps floor and just inside a 2.2 ps one} {
    set points [nisense::shift::compare $clean $faulty small_inv]
    set key {Y A combinational {} cell_fall}
    list [format %.3f [lindex [lsearch -inline -index 0 [nisense::shift::smallest $points 5 0.002] $key] 5]] \
        [format %.3f [lindex [lsearch -inline -index 0 [nisense::shift::smallest $points 5 0.0022] $key] 5]]
} {1.050 0.955}

test shift-grid-1 {tables on different grids are refused} -body {
    nisense::shift::compare $clean [file join $::cases shift_grid.lib] small_inv
} -returnCodes error -match glob -result {*different index_2}

test shift-missing-1 {a file without the cell fails} -body {
    nisense::shift::compare $clean [file join $::cases hot_1v40.lib] small_inv
} -returnCodes error -match glob -result {*no cell small_inv*}

set clean_report [file join $::cases shift_clean_report.json]
set fault_report [file join $::cases shift_fault_report.json]

# the report of the shift case, with or without signoff's two reports
proc shift_report {args} {
    nisense::shift::report $::clean $::faulty small_inv rise 5 0.002 "shift.test" "Shift case" {*}$args
}

test shift-report-1 {the report lists the tables smallest first and the items the fault caught} {
    set text [shift_report $clean_report $fault_report]
    list [regexp -line {^\| A-Y cell_rise \| \+4\.9% \(\+14\.70 ps\) \| 1, 0 \| 0\.98 \|$} $text] \
        [regexp {Of 1 tables of the rising output, 0 move past the bound} $text] \
        [regexp -line {^- `small_inv/tt/delay/A-Y/rise`: the table gives 112 ps, ngspice 100 ps$} $text] \
        [regexp -line {^- `small_inv/tt/slew/A-Y/rise`: the table gives 95 ps} $text] \
        [regexp {failed 4 items with the fault planted} $text] \
        [regexp {leave out 1 failures that the clean run failed too and 1 that the clean run does not hold} $text] \
        [regexp -all -line {^- } $text] \
        [string match "*cell_fall*" [lindex [split $text \n] 8]]
} {1 1 1 1 1 1 2 0}

test shift-report-2 {without signoff's reports the report says the items are not listed} {
    string match "*items it checked are not listed*" [shift_report]
} 1

test shift-report-3 {one of signoff's two reports without the other is refused} -body {
    shift_report $clean_report
} -returnCodes error -match glob -result {*must be named together*}

test shift-report-4 {a named clean report that is missing fails, naming it} -body {
    shift_report [file join $::cases shift_absent_report.json] $fault_report
} -returnCodes error -match glob -result {*shift_absent_report.json*}

test shift-report-5 {a named fault report that is missing fails, naming it} -body {
    shift_report $clean_report [file join $::cases shift_absent_report.json]
} -returnCodes error -match glob -result {*shift_absent_report.json*}

test shift-report-6 {a log given where a report is wanted fails, naming it} -body {
    shift_report $clean_report [file join $::cases shift_signoff.txt]
} -returnCodes error -match glob -result {*shift_signoff.txt: not a JSON report*}

test shift-items-1 {only items that passed clean and failed with the fault are caught, in the fault run's order} {
    set items [nisense::shift::caught_items $clean_report $fault_report]
    set names {}
    foreach item [dict get $items caught] {
        lappend names [lindex $item 0]
    }
    list $names [dict get $items failed] [dict get $items both] [dict get $items absent]
} {{small_inv/tt/slew/A-Y/rise small_inv/tt/delay/A-Y/rise} 4 1 1}

test shift-items-2 {the two reports swapped catch what failed clean and passed with the fault} {
    set items [nisense::shift::caught_items $fault_report $clean_report]
    list [lmap item [dict get $items caught] {lindex $item 0}] \
        [dict get $items failed] [dict get $items both] [dict get $items absent]
} {small_inv/tt/slew/A-Y/fall 2 1 0}

test shift-items-3 {a failure of another check is no item of the arcs check} {
    lmap item [nisense::shift::signoff_items $fault_report liberty] {lindex $item 1}
} fail

test shift-items-4 {a truncated report fails, naming it} -body {
    nisense::shift::caught_items $clean_report [file join $::cases shift_truncated_report.json]
} -returnCodes error -match glob -result {*shift_truncated_report.json: not a JSON report*}

test shift-items-5 {a report without the arcs check fails, naming it} -body {
    nisense::shift::caught_items [file join $::cases shift_noarcs_report.json] $fault_report
} -returnCodes error -match glob -result {*shift_noarcs_report.json: the report holds no items of the arcs check}

test shift-items-6 {an item with a status other than pass or fail fails} -body {
    nisense::shift::caught_items $clean_report [file join $::cases shift_status_report.json]
} -returnCodes error -match glob -result {*shift_status_report.json: item small_inv/tt/slew/A-Y/rise of the arcs check has status open}

test shift-items-7 {an item named twice fails} -body {
    nisense::shift::caught_items [file join $::cases shift_twice_report.json] $fault_report
} -returnCodes error -match glob -result {*shift_twice_report.json: item small_inv/tt/delay/A-Y/rise of the arcs check is listed twice}

test shift-items-8 {an item without a name fails} -body {
    nisense::shift::caught_items $clean_report [file join $::cases shift_noname_report.json]
} -returnCodes error -match glob -result {*shift_noname_report.json: an item of the arcs check has no name or status*}

# The recipe of make fault-shift as make -n prints it, with its continued
# lines joined. MAKEFLAGS of an outer make is dropped so that it adds nothing.
proc fault_recipe {} {
    set recipe [exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -n --no-print-directory -C $::root fault-shift]
    return [string map [list "\\\n" " "] $recipe]
}

test shift-make-1 {make fault-shift sets a clean archive copy of HEAD against a patched one} {
    set recipe [fault_recipe]
    set copies [lmap {line folder} [regexp -all -inline -line {^git archive HEAD \| tar -xf - -C (\S+)$} $recipe] {set folder}]
    set patched [lmap {line folder} [regexp -all -inline -line {^cd (\S+) && patch -p1 < \S+$} $recipe] {set folder}]
    regexp -- {--clean (\S+)} $recipe -> clean
    regexp -- {--faulty (\S+)} $recipe -> faulty
    set result {}
    foreach library [list $clean $faulty] {
        set home {}
        foreach folder $copies {
            if {[string match $folder/* $library]} {
                set home $folder
            }
        }
        lappend result [expr {$home ne ""}] [expr {$home in $patched}] \
            [string range $library [string length $home] end]
    }
    lappend result [llength $copies] [llength $patched]
} {1 0 /build/fault/lib/tt/nisense__tt_025C_1v80.lib 1 1 /build/fault/lib/tt/nisense__tt_025C_1v80.lib 2 1}

test shift-make-2 {make fault-shift names both signoff reports it reads} {
    set recipe [fault_recipe]
    list [regexp -- {--clean-report build/signoff/nisense-ci/report\.json} $recipe] \
        [regexp -- {--fault-report build/signoff/nisense-ci/faults/length_doubled/run/report\.json} $recipe]
} {1 1}

cleanupTests
