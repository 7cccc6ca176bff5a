source [file join [file dirname [info script]] setup.tcl]

# The worked example of the reference "Shichman-Hodges model" (sections What
# it counts and Known results in the model): k = 100 uA/V^2, VT = 1 V and
# lambda = 0.02 /V.
set example {type nmos k 100e-6 vt0 1.0 lambda 0.02}
set example_p {type pmos k 100e-6 vt0 -1.0 lambda 0.02}
set body {type nmos k 100e-6 vt0 1.0 lambda 0.02 gamma 0.4 phi 0.7}

proc near {value expected {relative 1e-9} {absolute 1e-18}} {
    return [expr {abs($value - $expected) <= max($absolute, $relative * abs($expected))}]
}

proc field {params vgs vds vbs key} {
    return [dict get [nisense::squarelaw::evaluate $params $vgs $vds $vbs] $key]
}

# central differences of the current against each terminal voltage
proc slopes {params vgs vds vbs {step 1e-6}} {
    set result {}
    foreach {name index} {gm 0 gds 1 gmb 2} {
        set up [list $vgs $vds $vbs]
        set down [list $vgs $vds $vbs]
        lset up $index [expr {[lindex $up $index] + $step}]
        lset down $index [expr {[lindex $down $index] - $step}]
        set difference [expr {[nisense::squarelaw::drain_current $params {*}$up]
            - [nisense::squarelaw::drain_current $params {*}$down]}]
        dict set result $name [expr {$difference / (2.0 * $step)}]
    }
    return $result
}

# conductances against their central differences, as a list of mismatches
proc slope_mismatches {params vgs vds vbs} {
    set mismatches {}
    set found [nisense::squarelaw::evaluate $params $vgs $vds $vbs]
    dict for {name value} [slopes $params $vgs $vds $vbs] {
        if {![near [dict get $found $name] $value 1e-6 1e-12]} {
            lappend mismatches "$name [dict get $found $name] against $value"
        }
    }
    return $mismatches
}

# the worked values

test squarelaw-worked-1 {saturated at VDS = 5 V the current is 220 uA} {
    set found [nisense::squarelaw::evaluate $example 3.0 5.0 0.0]
    list [near [dict get $found id] 220e-6] [dict get $found region]
} {1 saturation}

test squarelaw-worked-2 {linear at VDS = 1 V the current is 153 uA} {
    set found [nisense::squarelaw::evaluate $example 3.0 1.0 0.0]
    list [near [dict get $found id] 153e-6] [dict get $found region]
} {1 linear}

test squarelaw-worked-3 {both formulas give 208 uA at VDS = Vov = 2 V} {
    list [near [nisense::squarelaw::drain_current $example 3.0 2.0 0.0] 208e-6] \
        [near [nisense::squarelaw::drain_current $example 3.0 [expr {2.0 - 1e-12}] 0.0] 208e-6 1e-9]
} {1 1}

test squarelaw-worked-4 {gm 220 uS, gds 4 uS and a gain of 55 at VDS = 5 V} {
    set found [nisense::squarelaw::evaluate $example 3.0 5.0 0.0]
    set gm [dict get $found gm]
    set gds [dict get $found gds]
    list [near $gm 220e-6] [near $gds 4e-6] [near [expr {$gm / $gds}] 55.0]
} {1 1 1}

test squarelaw-worked-5 {gds equals lambda ID / (1 + lambda VDS) in saturation} {
    set found [nisense::squarelaw::evaluate $example 3.0 5.0 0.0]
    near [dict get $found gds] [expr {0.02 * [dict get $found id] / (1.0 + 0.02 * 5.0)}]
} 1

test squarelaw-worked-6 {gm equals sqrt(2 k ID) and 2 ID / Vov with lambda 0} {
    set params {type nmos k 100e-6 vt0 1.0}
    set found [nisense::squarelaw::evaluate $params 3.0 5.0 0.0]
    set id [dict get $found id]
    list [near [dict get $found gm] [expr {sqrt(2.0 * 100e-6 * $id)}]] \
        [near [dict get $found gm] [expr {2.0 * $id / 2.0}]]
} {1 1}

test squarelaw-worked-7 {tpHL of 100 fF from 5 V through k = 100 uA/V^2 is about 322 ps} {
    set tphl [nisense::squarelaw::discharge_time 100e-6 1.0 5.0 100e-15]
    list [expr {abs($tphl - 322e-12) < 0.5e-12}] \
        [near $tphl [expr {2.5e-10 * (0.5 + log(2.2))}]]
} {1 1}

# The discharge integrated with RK4 in steps of C/(k Vov)/2000, independent of
# the closed form, through the device's own current at VGS = VDD.
proc integrated_discharge {k vt vdd cl} {
    set params [list type nmos k $k vt0 $vt]
    set v $vdd
    set t 0.0
    set step [expr {$cl / ($k * ($vdd - $vt)) / 2000.0}]
    set rate {{params vdd cl v} {
        expr {-[nisense::squarelaw::drain_current $params $vdd $v 0.0] / $cl}
    }}
    while {$v > $vdd / 2.0} {
        set a [apply $rate $params $vdd $cl $v]
        set b [apply $rate $params $vdd $cl [expr {$v + 0.5 * $step * $a}]]
        set c [apply $rate $params $vdd $cl [expr {$v + 0.5 * $step * $b}]]
        set d [apply $rate $params $vdd $cl [expr {$v + $step * $c}]]
        set next [expr {$v + $step * ($a + 2.0 * $b + 2.0 * $c + $d) / 6.0}]
        if {$next <= $vdd / 2.0} {
            return [expr {$t + $step * ($v - $vdd / 2.0) / ($v - $next)}]
        }
        set v $next
        set t [expr {$t + $step}]
    }
    return $t
}

test squarelaw-worked-8 {the closed-form discharge time matches the integrated one within 0.1%} {
    set results {}
    foreach {k vt vdd cl} {100e-6 1.0 5.0 100e-15 300e-6 0.45 1.8 5e-15} {
        set closed [nisense::squarelaw::discharge_time $k $vt $vdd $cl]
        lappend results [near $closed [integrated_discharge $k $vt $vdd $cl] 1e-3]
    }
    set results
} {1 1}

# switching threshold

# V_M by bisection on the current balance of the two devices with input and
# output both at V, independent of the closed form
proc balanced_input {kn vtn kp vtp vdd} {
    set n [list type nmos k $kn vt0 $vtn]
    set p [list type pmos k $kp vt0 $vtp]
    set low $vtn
    set high [expr {$vdd - abs($vtp)}]
    for {set i 0} {$i < 200} {incr i} {
        set v [expr {0.5 * ($low + $high)}]
        set pull_down [nisense::squarelaw::drain_current $n $v $v 0.0]
        set pull_up [expr {-[nisense::squarelaw::drain_current $p [expr {$v - $vdd}] [expr {$v - $vdd}] 0.0]}]
        if {$pull_down > $pull_up} {
            set high $v
        } else {
            set low $v
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

test squarelaw-vm-1 {a symmetric inverter switches at VDD/2} {
    list [near [nisense::squarelaw::switching_threshold 100e-6 1.0 100e-6 -1.0 5.0] 2.5] \
        [near [nisense::squarelaw::switching_threshold 100e-6 1.0 100e-6 1.0 5.0] 2.5]
} {1 1}

test squarelaw-vm-2 {a skewed inverter against the current balance, either device the stronger} {
    set results {}
    foreach {kn kp} {100e-6 400e-6 400e-6 100e-6} {
        set closed [nisense::squarelaw::switching_threshold $kn 0.5 $kp -0.8 1.8]
        set balanced [balanced_input $kn 0.5 $kp -0.8 1.8]
        lappend results [near $closed $balanced 1e-9] [format %.4f $closed]
    }
    set results
} {1 0.8333 1 0.6667}

test squarelaw-vm-3 {unequal thresholds in both orders move V_M away from the higher one} {
    list [format %.4f [nisense::squarelaw::switching_threshold 100e-6 0.4 100e-6 -0.7 1.8]] \
        [format %.4f [nisense::squarelaw::switching_threshold 100e-6 0.7 100e-6 -0.4 1.8]]
} {0.7500 1.0500}

test squarelaw-vm-4 {a supply just above vtn + |vtp| is taken, one at or below it is refused} {
    list [catch {nisense::squarelaw::switching_threshold 100e-6 0.5 100e-6 -0.8 1.3000001}] \
        [catch {nisense::squarelaw::switching_threshold 100e-6 0.5 100e-6 -0.8 1.3} message] $message \
        [catch {nisense::squarelaw::switching_threshold 100e-6 0.5 100e-6 -0.8 1.2}]
} {0 1 {the switching threshold needs vtn not below 0 and vdd above vtn + |vtp| (vtn 0.5, vtp -0.8, vdd 1.3)} 1}

test squarelaw-vm-5 {a non-number or a k that is not positive is refused} {
    list [catch {nisense::squarelaw::switching_threshold 100e-6 x 100e-6 -0.8 1.8} message] $message \
        [catch {nisense::squarelaw::switching_threshold 0 0.5 100e-6 -0.8 1.8} message] $message
} {1 {vtn is not a number: x} 1 {kn and kp must be positive}}

test squarelaw-discharge-1 {VT just below VDD/2 is taken, at VDD/2 it is refused} {
    list [catch {nisense::squarelaw::discharge_time 100e-6 2.4999 5.0 100e-15}] \
        [catch {nisense::squarelaw::discharge_time 100e-6 2.5 5.0 100e-15} message] $message
} {0 1 {the discharge time needs VT below vdd/2 (VT 2.5, vdd 5.0)}}

# continuity at the region boundaries

test squarelaw-continuity-1 {ID, gm and gds agree on either side of VDS = Vov} {
    set below [nisense::squarelaw::evaluate $example 3.0 [expr {2.0 - 1e-9}] 0.0]
    set above [nisense::squarelaw::evaluate $example 3.0 [expr {2.0 + 1e-9}] 0.0]
    set results [list [dict get $below region] [dict get $above region]]
    foreach key {id gm gds} {
        lappend results [near [dict get $below $key] [dict get $above $key] 1e-7 1e-15]
    }
    set results
} {linear saturation 1 1 1}

test squarelaw-continuity-2 {the boundary itself is saturation and gives the limits of both sides} {
    set at [nisense::squarelaw::evaluate $example 3.0 2.0 0.0]
    list [dict get $at region] [near [dict get $at gm] [expr {100e-6 * 2.0 * 1.04}]] \
        [near [dict get $at gds] [expr {0.5 * 100e-6 * 0.02 * 4.0}]]
} {saturation 1 1}

test squarelaw-continuity-3 {ID, gm and gds go to zero on either side of the threshold} {
    set results {}
    foreach vgs [list [expr {1.0 - 1e-9}] 1.0 [expr {1.0 + 1e-9}]] {
        set found [nisense::squarelaw::evaluate $example $vgs 1.0 0.0]
        lappend results [dict get $found region]
        foreach key {id gm gds} {
            lappend results [expr {abs([dict get $found $key]) < 1e-12}]
        }
    }
    set results
} {cutoff 1 1 1 cutoff 1 1 1 saturation 1 1 1}

test squarelaw-continuity-4 {just past threshold the current is the saturation square law} {
    set found [nisense::squarelaw::evaluate $example [expr {1.0 + 1e-3}] 1.0 0.0]
    list [dict get $found region] [near [dict get $found id] [expr {0.5 * 100e-6 * 1e-6 * 1.02}]]
} {saturation 1}

test squarelaw-continuity-5 {with lambda in one region only the boundary would jump by k/2 lambda Vov^3} {
    # the jump the reference names, against the model's own current at the boundary
    set ours [nisense::squarelaw::drain_current $example 3.0 2.0 0.0]
    set saturation_only [expr {0.5 * 100e-6 * 4.0 * 1.04}]
    set linear_plain [expr {100e-6 * (2.0 - 1.0) * 2.0}]
    list [near [expr {$saturation_only - $linear_plain}] [expr {0.5 * 100e-6 * 0.02 * 8.0}]] \
        [near $ours $saturation_only]
} {1 1}

# conductances against finite differences

test squarelaw-slopes-1 {gm, gds and gmb match central differences in each region} {
    set results {}
    foreach {vgs vds vbs} {3.0 1.0 -1.0  3.0 4.0 -1.0  1.6 0.3 -0.5  2.0 2.5 0.0} {
        lappend results [slope_mismatches $body $vgs $vds $vbs]
    }
    set results
} {{} {} {} {}}

test squarelaw-slopes-2 {a p-channel device's conductances match central differences} {
    set pbody {type pmos k 100e-6 vt0 -1.0 lambda 0.02 gamma 0.4 phi 0.7}
    list [slope_mismatches $pbody -3.0 -1.0 1.0] [slope_mismatches $pbody -3.0 -4.0 1.0]
} {{} {}}

# drain and source swapped

test squarelaw-swap-1 {VDS below zero swaps drain and source and negates the current} {
    set found [nisense::squarelaw::evaluate $example 3.0 -1.0 0.0]
    # the swapped device has VGD = 4 V and VSD = 1 V
    list [dict get $found swapped] [dict get $found region] \
        [near [dict get $found id] [expr {-100e-6 * (3.0 - 0.5) * 1.0 * 1.02}]] \
        [near [dict get $found gm] [expr {100e-6 * 1.0 * 1.02}]]
} {1 linear 1 1}

test squarelaw-swap-2 {the sign of VDS just either side of zero} {
    set results {}
    foreach vds {-1e-9 0.0 1e-9} {
        set found [nisense::squarelaw::evaluate $example 3.0 $vds 0.0]
        lappend results [dict get $found swapped] \
            [expr {[dict get $found id] < 0 ? -1 : ([dict get $found id] > 0 ? 1 : 0)}]
    }
    set results
} {1 -1 0 0 0 1}

test squarelaw-swap-3 {swapping is antisymmetric: ID(VGS, -VDS) = -ID(VGD, VDS)} {
    set found [nisense::squarelaw::drain_current $body 2.5 -1.5 -2.0]
    set mirror [nisense::squarelaw::drain_current $body 4.0 1.5 -0.5]
    near $found [expr {-$mirror}]
} 1

# p-channel devices

test squarelaw-pmos-1 {a p-channel device gives the worked values with every sign negated} {
    list [near [nisense::squarelaw::drain_current $example_p -3.0 -5.0 0.0] -220e-6] \
        [near [nisense::squarelaw::drain_current $example_p -3.0 -1.0 0.0] -153e-6] \
        [near [field $example_p -3.0 -5.0 0.0 gm] 220e-6] \
        [field $example_p -3.0 -5.0 0.0 swapped]
} {1 1 1 0}

test squarelaw-pmos-2 {a p-channel device is off at VGS just above its threshold and on just below} {
    list [field $example_p -0.999 -5.0 0.0 region] [field $example_p -1.001 -5.0 0.0 region]
} {cutoff saturation}

test squarelaw-pmos-3 {positive VDS on a p-channel device swaps drain and source} {
    set found [nisense::squarelaw::evaluate $example_p -3.0 1.0 0.0]
    list [dict get $found swapped] [near [dict get $found id] [expr {100e-6 * 2.5 * 1.02}]]
} {1 1}

# body effect

test squarelaw-body-1 {the threshold rises with reverse body bias as the formula gives} {
    set device [nisense::squarelaw::device $body]
    list [near [nisense::squarelaw::threshold $device -1.0] [expr {1.0 + 0.4 * (sqrt(1.7) - sqrt(0.7))}]] \
        [near [nisense::squarelaw::threshold $device 0.0] 1.0] \
        [near [field $body 3.0 5.0 -1.0 vt] [expr {1.0 + 0.4 * (sqrt(1.7) - sqrt(0.7))}]]
} {1 1 1}

test squarelaw-body-2 {gmb is gm gamma / (2 sqrt(phi - VBS)) and matches a finite difference} {
    set found [nisense::squarelaw::evaluate $body 3.0 5.0 -1.0]
    set difference [dict get [slopes $body 3.0 5.0 -1.0] gmb]
    list [near [dict get $found gmb] [expr {[dict get $found gm] * 0.4 / (2.0 * sqrt(1.7))}]] \
        [near [dict get $found gmb] $difference 1e-6] [expr {[dict get $found gmb] > 0}]
} {1 1 1}

test squarelaw-body-3 {a p-channel device's threshold rises with its body above the source} {
    set pbody {type pmos k 100e-6 vt0 -1.0 gamma 0.4 phi 0.7}
    list [near [field $pbody -3.0 -5.0 1.0 vt] [expr {1.0 + 0.4 * (sqrt(1.7) - sqrt(0.7))}]] \
        [expr {abs([nisense::squarelaw::drain_current $pbody -3.0 -5.0 1.0])
            < abs([nisense::squarelaw::drain_current $pbody -3.0 -5.0 0.0])}]
} {1 1}

test squarelaw-body-4 {forward body bias just short of phi is taken, at phi it is refused} {
    list [catch {nisense::squarelaw::evaluate $body 3.0 5.0 0.6999}] \
        [catch {nisense::squarelaw::evaluate $body 3.0 5.0 0.7} message] $message
} {0 1 {phi - vbs must be positive, not 0.0}}

# parameters

test squarelaw-params-1 {kp with w and l gives k = kp w / l} {
    dict get [nisense::squarelaw::device {type nmos vt0 0.5 kp 50e-6 w 0.65 l 0.15}] k
} [expr {50e-6 * 0.65 / 0.15}]

test squarelaw-params-2 {a missing parameter fails with its name} {
    list [catch {nisense::squarelaw::device {type nmos k 1e-4}} message] $message \
        [catch {nisense::squarelaw::device {vt0 1 k 1e-4}} message] $message \
        [catch {nisense::squarelaw::device {type nmos vt0 1 kp 5e-5 w 1}} message] $message
} {1 {missing parameter vt0} 1 {missing parameter type} 1 {missing parameter l (or k)}}

test squarelaw-params-3 {a negative or zero length fails, a tiny positive one is taken} {
    list [catch {nisense::squarelaw::device {type nmos vt0 1 kp 5e-5 w 1 l -0.15}} message] $message \
        [catch {nisense::squarelaw::device {type nmos vt0 1 kp 5e-5 w 1 l 0}} message] $message \
        [catch {nisense::squarelaw::device {type nmos vt0 1 kp 5e-5 w 1 l 1e-9}}]
} {1 {l must be positive, not -0.15} 1 {l must be positive, not 0} 0}

test squarelaw-params-4 {a negative length is refused even when k is also given} {
    list [catch {nisense::squarelaw::device {type nmos vt0 1 k 1e-4 w 1 l -0.15}} message] $message
} {1 {l must be positive, not -0.15}}

test squarelaw-params-5 {a non-number fails with the parameter's name} {
    list [catch {nisense::squarelaw::device {type nmos vt0 1 kp abc w 1 l 0.15}} message] $message \
        [catch {nisense::squarelaw::device {type nmos vt0 1 k 1e-4 w 1x l 0.15}} message] $message \
        [catch {nisense::squarelaw::device {type nmos vt0 one k 1e-4}} message] $message \
        [catch {nisense::squarelaw::evaluate $::example 3.0 five 0.0} message] $message
} {1 {kp is not a number: abc} 1 {w is not a number: 1x} 1 {vt0 is not a number: one} 1 {vds is not a number: five}}

test squarelaw-params-6 {a threshold of the other sign is refused for either type} {
    list [catch {nisense::squarelaw::device {type nmos vt0 -0.1 k 1e-4}} message] $message \
        [catch {nisense::squarelaw::device {type pmos vt0 0.1 k 1e-4}} message] $message \
        [catch {nisense::squarelaw::device {type nmos vt0 0 k 1e-4}}] \
        [catch {nisense::squarelaw::device {type pmos vt0 0 k 1e-4}}]
} {1 {vt0 of an nmos device must not be negative, not -0.1} 1 {vt0 of a pmos device must not be positive, not 0.1} 0 0}

test squarelaw-params-7 {an unknown type, a negative lambda and a k of zero are refused} {
    list [catch {nisense::squarelaw::device {type jfet vt0 1 k 1e-4}} message] $message \
        [catch {nisense::squarelaw::device {type nmos vt0 1 k 1e-4 lambda -0.01}} message] $message \
        [catch {nisense::squarelaw::device {type nmos vt0 1 k 0}} message] $message
} {1 {type must be nmos or pmos, not jfet} 1 {lambda must not be negative, not -0.01} 1 {k must be positive, not 0}}

cleanupTests
