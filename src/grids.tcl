# The committed grids: the index points of every cell output at each corner,
# as make refine wrote them to config/grids.tcl. Characterisation reads them
# and never refines on its own. A grid starts from the kit's index points
# and only gains points, so each committed grid must hold all of the kit's.

namespace eval ::nisense::grids {
    namespace import ::nisense::util::*
    # the most points an axis may have
    variable most_points 11
    # the file read; tests point it elsewhere
    variable path {}
}

proc ::nisense::grids::path {} {
    variable path
    if {$path ne ""} {
        return $path
    }
    return [file join $::nisense::root config grids.tcl]
}

# One axis of points: numbers, strictly increasing, positive, at least two
# and at most most_points.
proc ::nisense::grids::check_axis {points what} {
    variable most_points
    if {[llength $points] < 2 || [llength $points] > $most_points} {
        return -code error "$what has [llength $points] points, where 2 to $most_points are allowed"
    }
    set last ""
    foreach point $points {
        if {![string is double -strict $point] || $point <= 0} {
            return -code error "$what holds $point, which is not a positive number"
        }
        if {$last ne "" && $point <= $last} {
            return -code error "$what does not increase at $point"
        }
        set last $point
    }
}

# Every grid of CORNER_NAME in the file, as cell -> output -> {index_1
# index_2 ...}. A missing file, a file that is not a dict, a missing corner
# or a garbled axis fails, naming the file.
proc ::nisense::grids::read {corner_name} {
    return [dict get [corner $corner_name] cells]
}

# The whole entry of CORNER_NAME: {cells {cell output grid} cost {...}}.
proc ::nisense::grids::corner {corner_name} {
    return [dict get [whole $corner_name] $corner_name]
}

# The whole file as a dict, with the entry of CORNER_NAME checked.
proc ::nisense::grids::whole {corner_name} {
    set file [path]
    if {![file exists $file]} {
        return -code error "$file is missing; make refine writes it"
    }
    set lines {}
    foreach line [split [slurp $file] \n] {
        if {![string match {#*} [string trimleft $line]]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        return -code error "$file: not a dict"
    }
    if {![dict exists $text $corner_name]} {
        return -code error "$file has no grids of corner $corner_name; make refine writes them"
    }
    set entry [dict get $text $corner_name]
    if {[catch {dict size $entry}] || ![dict exists $entry cells]} {
        return -code error "$file: the entry of $corner_name is not a dict with cells"
    }
    set corner [dict get $entry cells]
    if {[catch {dict size $corner}]} {
        return -code error "$file: the grids of $corner_name are not a dict"
    }
    dict for {cell outputs} $corner {
        if {[catch {dict size $outputs}]} {
            return -code error "$file: the grids of $cell are not a dict"
        }
        dict for {output grid} $outputs {
            if {[catch {dict size $grid}]} {
                return -code error "$file: the grid of $cell/$output is not a dict"
            }
            foreach axis {index_1 index_2} {
                if {![dict exists $grid $axis]} {
                    return -code error "$file: the grid of $cell/$output has no $axis"
                }
                check_axis [dict get $grid $axis] "$file: $axis of $cell/$output"
            }
        }
    }
    return $text
}

# The committed grid of CELL/OUTPUT at CORNER_NAME as {index_1 .. index_2
# ..}, which must hold every point of KIT_GRID (the kit's own index points).
proc ::nisense::grids::get {corner_name cell output kit_grid} {
    set grids [read $corner_name]
    if {![dict exists $grids $cell $output]} {
        return -code error "[path] has no grid of $cell/$output at $corner_name; make refine writes it"
    }
    set grid [dict get $grids $cell $output]
    foreach axis {index_1 index_2} {
        foreach point [dict get $kit_grid $axis] {
            if {![contains [dict get $grid $axis] $point]} {
                return -code error "[path]: $axis of $cell/$output lacks the kit's point $point; make refine writes it again"
            }
        }
    }
    return [dict create index_1 [dict get $grid index_1] index_2 [dict get $grid index_2]]
}

# The place of VALUE in POINTS to seven significant digits, or -1.
proc ::nisense::grids::position {points value} {
    set k 0
    foreach point $points {
        if {abs($point - $value) <= 1e-7 * abs($value)} {
            return $k
        }
        incr k
    }
    return -1
}

# Whether POINTS holds VALUE to seven significant digits.
proc ::nisense::grids::contains {points value} {
    return [expr {[position $points $value] >= 0}]
}

# The arithmetic midpoint of interval K of AXIS, to seven significant
# digits, as the Liberty writer prints it.
proc ::nisense::grids::midpoint {axis k} {
    if {$k < 0 || $k >= [llength $axis] - 1} {
        return -code error "interval $k is not one of the axis's [expr {[llength $axis] - 1}]"
    }
    set value [expr {([lindex $axis $k] + [lindex $axis $k+1]) / 2.0}]
    return [::nisense::liberty::number $value]
}

# AXIS with its interval K split at its midpoint.
proc ::nisense::grids::split_interval {axis k} {
    set middle [midpoint $axis $k]
    return [linsert $axis [expr {$k + 1}] $middle]
}

# Text of the grid file: HEADER lines (each written as a comment) and the
# entry of each corner, CORNERS being corner -> {cost {key value ...} cells
# {cell -> output -> grid dict}}.
proc ::nisense::grids::text {header corners} {
    set out {}
    foreach line $header {
        lappend out [string trimright "# $line"]
    }
    dict for {corner entry} $corners {
        lappend out "$corner \{"
        lappend out "    cost [list [dict get $entry cost]]"
        lappend out "    cells \{"
        dict for {cell outputs} [dict get $entry cells] {
            lappend out "        $cell \{"
            dict for {output grid} $outputs {
                lappend out "            $output \{"
                dict for {key value} $grid {
                    lappend out "                $key [list $value]"
                }
                lappend out "            \}"
            }
            lappend out "        \}"
        }
        lappend out "    \}"
        lappend out "\}"
    }
    return [join $out \n]\n
}
