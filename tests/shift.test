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

test shift-report-1 {the report lists the tables smallest first and the items signoff failed} {
    set text [nisense::shift::report $clean $faulty small_inv rise 5 0.002 "shift.test" "Shift case" \
        [file join $::cases shift_signoff.txt]]
    list [regexp -line {^\| A-Y cell_rise \| \+4\.9% \(\+14\.70 ps\) \| 1, 0 \| 0\.98 \|$} $text] \
        [regexp {Of 1 tables of the rising output, 0 move past the bound} $text] \
        [regexp -line {^- `small_inv/tt/delay/A-Y/rise`: the table gives 112 ps} $text] \
        [string match "*cell_fall*" [lindex [split $text \n] 8]]
} {1 1 1 0}

test shift-report-2 {without a signoff log the report says the points are not listed} {
    string match "*points it checked are not listed*" \
        [nisense::shift::report $clean $faulty small_inv rise 5 0.002 "shift.test" "Shift case"]
} 1

cleanupTests
