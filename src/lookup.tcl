# Table lookup as OpenSTA does it for a two-axis NLDM table: find the
# interval of each axis that holds the point (the last interval for a point
# on the last index), then interpolate linearly in the index values along
# both axes (bilinear). Only points within the table are looked up here.

namespace eval ::nisense::lookup {}

# The interval K of AXIS with axis[K] <= X <= axis[K+1].
proc ::nisense::lookup::interval {axis x what} {
    set count [llength $axis]
    if {$count < 2} {
        return -code error "the $what axis has fewer than two points"
    }
    foreach value $axis {
        if {![string is double -strict $value]} {
            return -code error "the $what axis holds $value"
        }
    }
    if {![string is double -strict $x]} {
        return -code error "the $what value $x is not a number"
    }
    if {$x < [lindex $axis 0] || $x > [lindex $axis end]} {
        return -code error "$what $x lies outside the table ([lindex $axis 0] to [lindex $axis end])"
    }
    for {set k 0} {$k < $count - 2} {incr k} {
        if {$x < [lindex $axis $k+1]} {
            return $k
        }
    }
    return [expr {$count - 2}]
}

# VALUES (a list of rows, one row an index_1 point, one column an index_2
# point) at X on INDEX_1 and Y on INDEX_2.
proc ::nisense::lookup::bilinear {index_1 index_2 values x y} {
    if {[llength $values] != [llength $index_1]} {
        return -code error "the table has [llength $values] rows for [llength $index_1] points of index_1"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            return -code error "a row of the table has [llength $row] values for [llength $index_2] points of index_2"
        }
    }
    set i [interval $index_1 $x index_1]
    set j [interval $index_2 $y index_2]
    set x1 [lindex $index_1 $i]
    set x2 [lindex $index_1 $i+1]
    set y1 [lindex $index_2 $j]
    set y2 [lindex $index_2 $j+1]
    set v11 [lindex $values $i $j]
    set v12 [lindex $values $i $j+1]
    set v21 [lindex $values $i+1 $j]
    set v22 [lindex $values $i+1 $j+1]
    foreach value [list $v11 $v12 $v21 $v22] {
        if {![string is double -strict $value]} {
            return -code error "the table holds $value"
        }
    }
    set dx [expr {double($x - $x1) / ($x2 - $x1)}]
    set dy [expr {double($y - $y1) / ($y2 - $y1)}]
    return [expr {(1 - $dx) * (1 - $dy) * $v11 + $dx * (1 - $dy) * $v21
                  + (1 - $dx) * $dy * $v12 + $dx * $dy * $v22}]
}
