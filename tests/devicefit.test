source [file join [file dirname [info script]] setup.tcl]

proc near {value expected {relative 1e-9} {absolute 1e-15}} {
    return [expr {abs($value - $expected) <= max($absolute, $relative * abs($expected))}]
}

# A deck log of a level 1 device in the deck's own format: the transfer curve
# at VDS = VDD in 0.02 V steps, then output curves in 0.05 V steps at GATES.
# A p-channel device is swept with every voltage and current negated.
proc level1_log {params {gates {0.9 1.08 1.26 1.44 1.62 1.8}} {vdd 1.8}} {
    set sign [expr {[dict get $params type] eq "pmos" ? -1.0 : 1.0}]
    set lines {}
    for {set column 0} {$column <= 90} {incr column} {
        set vg [expr {$sign * $column * $vdd / 90}]
        set vd [expr {$sign * $vdd}]
        set id [nisense::squarelaw::drain_current $params $vg $vd 0.0]
        lappend lines [format "nisense point 0 %d %.6g %.6g %.6E" $column $vg $vd $id]
    }
    set row 1
    foreach gate $gates {
        set vg [expr {$sign * $gate}]
        for {set column 0} {$column <= 36} {incr column} {
            set vd [expr {$sign * $column * $vdd / 36}]
            set id [nisense::squarelaw::drain_current $params $vg $vd 0.0]
            lappend lines [format "nisense point %d %d %.6g %.6g %.6E" $row $column $vg $vd $id]
        }
        incr row
    }
    lappend lines "nisense end"
    return [join $lines \n]\n
}

# A sweep dict of the n-channel view, for extract alone.
proc sweep_of {transfer curves {vdd 1.8}} {
    return [dict create vdd $vdd transfer $transfer curves $curves]
}

set nisense::devicefit::runs [scratch devicefit-runs]

# the level 1 device that the synthetic sweeps come from
set nlevel1 {type nmos k 250e-6 vt0 0.4 lambda 0.17}
set plevel1 {type pmos k 140e-6 vt0 -0.67 lambda 0.3}
set nsweep [nisense::devicefit::parse [level1_log $nlevel1] nmos]

# least-squares line

test devicefit-line-1 {a line through exact points gives back its intercept and slope} {
    lassign [nisense::devicefit::line {0 1 2 3} {1.0 3.0 5.0 7.0}] intercept slope
    list [near $intercept 1.0] [near $slope 2.0]
} {1 1}

test devicefit-line-2 {one point, unequal lists or a single abscissa are refused} {
    list [catch {nisense::devicefit::line {1} {2}} message] $message \
        [catch {nisense::devicefit::line {1 2} {2}}] \
        [catch {nisense::devicefit::line {1 1 1} {2 3 4}} message] $message
} {1 {a line needs two or more points, not 1} 1 1 {a line needs two or more distinct abscissae}}

# extraction from level 1 sweeps, which must give back their own parameters

test devicefit-extract-1 {an n-channel level 1 sweep gives back k, VTO and LAMBDA} {
    set fit [nisense::devicefit::extract $nsweep 0.65 0.15]
    list [near [dict get $fit k] 250e-6 1e-5] [near [dict get $fit vt] 0.4 1e-5] \
        [near [dict get $fit lambda] 0.17 1e-5] \
        [near [dict get $fit kp] [expr {250e-6 * 0.15 / 0.65}] 1e-5] \
        [near [dict get $fit kp_without_lambda] [expr {250e-6 * 1.306 * 0.15 / 0.65}] 1e-5] \
        [expr {[dict get $fit residual window] < 1e-5}] [expr {[dict get $fit residual sweep] < 1e-5}]
} {1 1 1 1 1 1 1}

test devicefit-extract-2 {a p-channel level 1 sweep gives back its parameters in the n-channel view} {
    set fit [nisense::devicefit::extract [nisense::devicefit::parse [level1_log $plevel1] pmos] 1 0.15]
    list [near [dict get $fit k] 140e-6 1e-5] [near [dict get $fit vt] 0.67 1e-5] \
        [near [dict get $fit lambda] 0.3 1e-5]
} {1 1 1}

test devicefit-extract-3 {the window runs from the least VGS holding 10% of the current at VDD} {
    set fit [nisense::devicefit::extract $nsweep 0.65 0.15]
    # 10% of (k/2) 1.4^2 (1 + 0.17 1.8) is reached at VGS = 0.4 + 1.4 sqrt(0.1) = 0.843 V
    list [dict get $fit window vgs_low] [dict get $fit window vgs_high] \
        [dict get $fit window transfer_points] [dict get $fit window curves]
} {0.86 1.8 48 6}

test devicefit-extract-4 {a point just at the window fraction is in, one just past it is out} {
    set transfer [dict get $nsweep transfer]
    set imax [lindex $transfer end 1]
    set edge [lindex $transfer 43]
    set fraction [expr {[lindex $edge 1] / $imax}]
    set in [nisense::devicefit::extract $nsweep 0.65 0.15 $fraction]
    set out [nisense::devicefit::extract $nsweep 0.65 0.15 [expr {$fraction * (1 + 1e-9)}]]
    list [lindex $edge 0] [dict get $in window vgs_low] [dict get $out window vgs_low]
} {0.86 0.86 0.88}

test devicefit-extract-5 {the fit does not depend on the order of points or curves} {
    set transfer [dict get $nsweep transfer]
    set curves {}
    foreach curve [dict get $nsweep curves] {
        lassign $curve vgs pairs
        lappend curves [list $vgs [lreverse $pairs]]
    }
    set reversed [sweep_of [lreverse $transfer] [lreverse $curves]]
    set forward [nisense::devicefit::extract $nsweep 0.65 0.15]
    set backward [nisense::devicefit::extract $reversed 0.65 0.15]
    expr {$forward eq $backward}
} 1

test devicefit-extract-6 {a dip below the fraction ends the window above it, wherever the dip lies} {
    set results {}
    foreach index {60 70} {
        set transfer [dict get $nsweep transfer]
        lset transfer $index 1 [expr {0.01 * [lindex $transfer end 1]}]
        set fit [nisense::devicefit::extract [sweep_of $transfer [dict get $nsweep curves]] 0.65 0.15]
        lappend results [dict get $fit window vgs_low]
    }
    set results
} {1.22 1.42}

test devicefit-extract-7 {a transfer curve that stops short of VDD is refused} {
    set transfer [lrange [dict get $nsweep transfer] 0 end-1]
    list [catch {nisense::devicefit::extract [sweep_of $transfer [dict get $nsweep curves]] 0.65 0.15} message] $message
} {1 {the transfer curve stops at 1.78 V, short of vdd 1.8 V}}

test devicefit-extract-8 {a window of two points is refused, three are taken} {
    set transfer [dict get $nsweep transfer]
    set imax [lindex $transfer end 1]
    set third [expr {[lindex $transfer end-2 1] / $imax}]
    set second [expr {[lindex $transfer end-1 1] / $imax}]
    list [catch {nisense::devicefit::extract $nsweep 0.65 0.15 $third}] \
        [catch {nisense::devicefit::extract $nsweep 0.65 0.15 $second} message] $message
} {0 1 {the strong-inversion window holds 2 points, a fit needs 3}}

test devicefit-extract-9 {an output curve with too few saturated points, or none in the window, is refused} {
    set short {}
    foreach curve [dict get $nsweep curves] {
        lassign $curve vgs pairs
        lappend short [list $vgs [lrange $pairs 0 end-34]]
    }
    set low {{0.5 {{0.0 0.0} {1.0 1e-6} {1.8 1.1e-6}}}}
    list [catch {nisense::devicefit::extract [sweep_of [dict get $nsweep transfer] $short] 0.65 0.15} message] $message \
        [catch {nisense::devicefit::extract [sweep_of [dict get $nsweep transfer] $low] 0.65 0.15} message] $message
} {1 {the output curve at 0.9 V has 0 saturated points, a fit needs 3} 1 {no output curve lies in the window from 0.86 V}}

test devicefit-extract-10 {a size or window fraction that is not a positive number is refused} {
    list [catch {nisense::devicefit::extract $nsweep 0.65 -0.15} message] $message \
        [catch {nisense::devicefit::extract $nsweep wide 0.15} message] $message \
        [catch {nisense::devicefit::extract $nsweep 0.65 0.15 1.0} message] $message
} {1 {l must be a positive number, not -0.15} 1 {w must be a positive number, not wide} 1 {the window fraction must lie between 0 and 1, not 1.0}}

# reading a deck's log

test devicefit-parse-1 {a log gives the transfer curve and the output curves in order} {
    set sweep [nisense::devicefit::parse [level1_log $nlevel1] nmos]
    list [dict get $sweep vdd] [llength [dict get $sweep transfer]] [llength [dict get $sweep curves]] \
        [lindex [dict get $sweep curves] 2 0] [llength [lindex [dict get $sweep curves] 2 1]]
} {1.8 91 6 1.26 37}

test devicefit-parse-2 {a p-channel log is read in the n-channel view} {
    set sweep [nisense::devicefit::parse [level1_log $plevel1] pmos]
    list [dict get $sweep vdd] [lindex [dict get $sweep transfer] end 0] \
        [expr {[lindex [dict get $sweep transfer] end 1] > 0}]
} {1.8 1.8 1}

test devicefit-parse-3 {a garbled line, a missing end and a repeated point each fail} {
    set log [level1_log $nlevel1]
    set results {}
    foreach {from to} {
        "nisense point 0 5 0.1 1.8 0.000000E+00" "nisense point 0 5 0.1 1.8 nan"
        "nisense point 0 5 0.1 1.8 0.000000E+00" "nisense point 0 5 0.1 1.8"
        "nisense point 0 5 0.1 1.8 0.000000E+00" "nisense point 0 x 0.1 1.8 0.0"
        "nisense end" ""
        "nisense point 0 5 0.1 1.8 0.000000E+00" "nisense point 0 4 0.1 1.8 0.0"
    } {
        if {[string first $from $log] < 0} {
            return -code error "$from is not in the log"
        }
        lappend results [catch {nisense::devicefit::parse [string map [list $from $to] $log] nmos} message] $message
    }
    set results
} {1 {garbled sweep line: nisense point 0 5 0.1 1.8 nan} 1 {garbled sweep line: nisense point 0 5 0.1 1.8} 1 {garbled sweep line: nisense point 0 x 0.1 1.8 0.0} 1 {the sweep has no end marker} 1 {the sweep repeats row 0 column 4}}

test devicefit-parse-4 {a short sweep fails: a missing column, a missing row, the transfer curve alone} {
    set lines [split [string trim [level1_log $nlevel1]] \n]
    set without_column [lreplace $lines 20 20]
    set without_row [lsearch -all -inline -not -regexp $lines {^nisense point 3 }]
    set transfer_only [concat [lsearch -all -inline -regexp $lines {^nisense point 0 }] [list "nisense end"]]
    set results {}
    foreach variant [list $without_column $without_row $transfer_only] {
        lappend results [catch {nisense::devicefit::parse [join $variant \n] nmos} message] $message
    }
    set results
} {1 {row 0 of the sweep has no column 20} 1 {the sweep has no row 3} 1 {the sweep holds no output curve}}

test devicefit-parse-5 {a transfer curve whose drain voltage moves, or an output curve whose gate moves, fails} {
    set log [level1_log $nlevel1]
    list [catch {nisense::devicefit::parse [string map {"nisense point 0 7 0.14 1.8 " "nisense point 0 7 0.14 1.7 "} $log] nmos} message] $message \
        [catch {nisense::devicefit::parse [string map {"nisense point 2 7 1.08 " "nisense point 2 7 1.1 "} $log] nmos} message] $message
} {1 {the transfer curve changes its drain voltage (1.7 against 1.8)} 1 {an output curve changes its gate voltage (1.1 against 1.08)}}

# a job and its result

test devicefit-job-1 {an unknown device or a size that is not positive is refused before any run} {
    list [catch {nisense::devicefit::job nokit_nfet 0.65 0.15 tt} message] [string range $message 0 33] \
        [catch {nisense::devicefit::job sky130_fd_pr__nfet_01v8 0 0.15 tt} message] $message \
        [catch {nisense::devicefit::job sky130_fd_pr__nfet_01v8 0.65 0.15 nokit} message] [string range $message 0 19]
} {1 {unknown device nokit_nfet (the kit} 1 {w must be a positive number of microns, not 0} 1 {unknown corner nokit}}

test devicefit-job-4 {a model listed twice is refused before any run} {
    list [catch {nisense::devicefit::run {{sky130_fd_pr__nfet_01v8 0.65 0.15} {sky130_fd_pr__nfet_01v8 1 0.15}} tt} message] $message
} {1 {sky130_fd_pr__nfet_01v8 is listed twice, and its fits would share one key}}

test devicefit-job-2 {the deck names the device, its size, the corner and full drain voltage} {
    set job [nisense::devicefit::job sky130_fd_pr__pfet_01v8_hvt 1 0.15 tt]
    set deck [dict get $job deck]
    list [regexp -line {^x1 d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15$} $deck] \
        [regexp -line {^\.lib ".*/sky130\.lib\.spice" tt$} $deck] \
        [regexp -line {^\.temp 25$} $deck] [regexp -line {^vd d 0 -1\.8$} $deck] \
        [regexp {@[A-Z_]+@} $deck] [dict get $job points] [dict get $job type]
} {1 1 1 1 0 313 pmos}

test devicefit-job-3 {a failed run, a short log or a sweep at the wrong supply fails the fit} {
    set job [nisense::devicefit::job sky130_fd_pr__nfet_01v8 0.65 0.15 tt]
    set short [join [lrange [split [level1_log $nlevel1] \n] 0 100] \n]
    set other [level1_log $nlevel1 {0.9 1.8} 1.7]
    list [catch {nisense::devicefit::finish $job {ok 0 reason {ngspice exited with status 1} seconds 0}} message] $message \
        [catch {nisense::devicefit::finish $job [dict create ok 1 log $short seconds 0]} message] $message \
        [catch {nisense::devicefit::finish $job [dict create ok 1 log $other seconds 0]} message] $message
} {1 {the sweep of sky130_fd_pr__nfet_01v8 failed: ngspice exited with status 1} 1 {the sweep has no end marker} 1 {the sweep ran at 1.7 V, not the corner's 1.8 V}}

# the kit's devices in ngspice

if {[catch {nisense::devicefit::fits tt} fits]} {
    set fits [dict create error $fits]
}

# the transfer curve of a finished run, read from its log, as VGS -> ID in
# the n-channel view
# The transfer curve read straight from the sweep's result lines, which the
# cache holds whether or not this run simulated them.
proc raw_transfer {fit} {
    set sign [expr {[dict get $fit type] eq "pmos" ? -1.0 : 1.0}]
    set job [nisense::devicefit::job [dict get $fit model] [dict get $fit w] [dict get $fit l] \
        [dict get $fit corner]]
    set log [nisense::pool::cached [nisense::pool::cache_key [dict get $job deck]] [dict get $job points]]
    if {$log eq ""} {
        return -code error "the cache holds no result of the [dict get $fit model] sweep"
    }
    set points {}
    foreach {line vg id} [regexp -all -line -inline {^nisense point 0 \d+ (\S+) \S+ (\S+)$} $log] {
        dict set points [format %.2f [expr {$sign * $vg}]] [expr {$sign * $id}]
    }
    return $points
}

test devicefit-kit-1 {both devices are fitted, keyed by type and by model name} {
    list [lsort [dict keys $fits]] \
        [expr {[dict get $fits nmos] eq [dict get $fits sky130_fd_pr__nfet_01v8]}] \
        [expr {[dict get $fits pmos] eq [dict get $fits sky130_fd_pr__pfet_01v8_hvt]}]
} {{nmos pmos sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 1 1}

test devicefit-kit-2 {the thresholds carry the sign of the type and k is KP W/L} {
    set results {}
    foreach type {nmos pmos} {
        set fit [dict get $fits $type]
        lappend results [expr {[dict get $fit vt0] > 0}] \
            [near [dict get $fit k] [expr {[dict get $fit kp] * [dict get $fit w] / [dict get $fit l]}]] \
            [expr {[dict get $fit lambda] > 0}] [dict get $fit temperature]
    }
    set results
} {1 1 1 25 0 1 1 25}

# For a sqrt(ID) curve of constant curvature, the least-squares line over a
# window equals the chord through the two points at the window's centre plus
# and minus its half-width over sqrt(3). The chord is worked out here from the
# raw log, on the nearest sweep points, and must agree with the fit within
# 25 mV on VTO and 5% on k. The n-channel curve bends more than a parabola
# near the lower edge of its window, which puts its chord about 20 mV and 4%
# low, while a k left without the (1 + LAMBDA VDD) division is 30% off.
test devicefit-kit-3 {VTO and k agree with two points of the raw sweep} {
    set results {}
    foreach type {nmos pmos} {
        set fit [dict get $fits $type]
        set points [raw_transfer $fit]
        set low [dict get $fit window vgs_low]
        set high [dict get $fit window vgs_high]
        set centre [expr {0.5 * ($low + $high)}]
        set offset [expr {0.5 * ($high - $low) / sqrt(3.0)}]
        set v1 [format %.2f [expr {0.02 * round(($centre - $offset) / 0.02)}]]
        set v2 [format %.2f [expr {0.02 * round(($centre + $offset) / 0.02)}]]
        set s1 [expr {sqrt([dict get $points $v1])}]
        set s2 [expr {sqrt([dict get $points $v2])}]
        set slope [expr {($s2 - $s1) / ($v2 - $v1)}]
        set vt [expr {$v2 - $s2 / $slope}]
        set k [expr {2.0 * $slope * $slope / (1.0 + [dict get $fit lambda] * [dict get $fit vdd])}]
        lappend results [expr {abs($vt - abs([dict get $fit vt0])) <= 0.025}] \
            [near $k [dict get $fit k] 0.05]
    }
    set results
} {1 1 1 1}

test devicefit-kit-4 {the level 1 current at VGS = VDS = VDD is within 10% of ngspice} {
    set results {}
    foreach type {nmos pmos} {
        set fit [dict get $fits $type]
        set points [raw_transfer $fit]
        set vdd [dict get $fit vdd]
        set level1 [nisense::devicefit::level1 [dict get $fit k] [expr {abs([dict get $fit vt0])}] \
            [dict get $fit lambda] $vdd $vdd]
        lappend results [near $level1 [dict get $points [format %.2f $vdd]] 0.10]
    }
    set results
} {1 1}

test devicefit-kit-5 {the residuals and window are reported} {
    set results {}
    foreach type {nmos pmos} {
        set fit [dict get $fits $type]
        lappend results [expr {[dict get $fit residual window] > 0 && [dict get $fit residual window] < 1}] \
            [expr {[dict get $fit residual sweep_points] > 200}] [dict get $fit window vgs_high] \
            [dict get $fit window fraction]
    }
    set results
} {1 1 1.8 0.1 1 1 1.8 0.1}

test devicefit-kit-6 {one device fitted alone gives the same values as the pair} {
    set alone [nisense::devicefit::fit sky130_fd_pr__nfet_01v8 0.65 0.15 tt]
    set pair [dict get $fits nmos]
    set differences {}
    foreach key {kp vt0 lambda k residual window} {
        if {[dict get $alone $key] ne [dict get $pair $key]} {
            lappend differences $key
        }
    }
    set differences
} {}

cleanupTests
