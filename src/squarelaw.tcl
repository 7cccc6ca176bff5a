# The Shichman-Hodges (SPICE level 1) model as the reference "Shichman-Hodges
# model" gives it: drain current in cutoff, linear and saturation with the
# channel-length factor (1 + lambda VDS) in both regions, the body-effect
# threshold, gm, gds and gmb, the inverter switching threshold and the
# discharge time. A p-channel device is evaluated with every voltage and the
# current negated, and VDS below zero swaps drain and source.

namespace eval ::nisense::squarelaw {
    namespace import ::nisense::util::*
    variable defaults {gamma 0.0 phi 0.7 lambda 0.0}
}

# A device's parameters with defaults filled in and k worked out. Give either
# k (A/V^2) or kp with w and l; vt0 is positive for n-channel and negative for
# p-channel devices.
proc ::nisense::squarelaw::device {params} {
    variable defaults
    set device [dict merge $defaults $params]
    foreach key {type vt0} {
        if {![dict exists $device $key]} {
            return -code error "missing parameter $key"
        }
    }
    if {[dict get $device type] ni {nmos pmos}} {
        return -code error "type must be nmos or pmos, not [dict get $device type]"
    }
    if {![dict exists $device k]} {
        foreach key {kp w l} {
            if {![dict exists $device $key]} {
                return -code error "missing parameter $key (or k)"
            }
        }
    }
    foreach key {k kp w l vt0 gamma phi lambda} {
        if {[dict exists $device $key] && ![string is double -strict [dict get $device $key]]} {
            return -code error "$key is not a number: [dict get $device $key]"
        }
    }
    foreach key {w l} {
        if {[dict exists $device $key] && [dict get $device $key] <= 0} {
            return -code error "$key must be positive, not [dict get $device $key]"
        }
    }
    if {![dict exists $device k]} {
        dict set device k [expr {[dict get $device kp] * [dict get $device w] / [dict get $device l]}]
    }
    if {[dict get $device k] <= 0} {
        return -code error "k must be positive, not [dict get $device k]"
    }
    if {[dict get $device phi] <= 0} {
        return -code error "phi must be positive, not [dict get $device phi]"
    }
    foreach key {gamma lambda} {
        if {[dict get $device $key] < 0} {
            return -code error "$key must not be negative, not [dict get $device $key]"
        }
    }

    # Refuse a threshold of the other sign. ngspice reads it as a depletion
    # device, while threshold below takes only its magnitude.
    set vt0 [dict get $device vt0]
    if {[dict get $device type] eq "nmos" && $vt0 < 0} {
        return -code error "vt0 of an nmos device must not be negative, not $vt0"
    }
    if {[dict get $device type] eq "pmos" && $vt0 > 0} {
        return -code error "vt0 of a pmos device must not be positive, not $vt0"
    }
    return $device
}

# Threshold magnitude of an n-channel view of the device at VBS (n-channel
# polarity, so VBS <= 0 is reverse bias).
proc ::nisense::squarelaw::threshold {device vbs} {
    set phi [dict get $device phi]
    set vt0 [expr {abs([dict get $device vt0])}]
    if {[dict get $device gamma] == 0} {
        return $vt0
    }
    if {$phi - $vbs <= 0} {
        return -code error "phi - vbs must be positive, not [expr {$phi - $vbs}]"
    }
    return [expr {$vt0 + [dict get $device gamma] * (sqrt($phi - $vbs) - sqrt($phi))}]
}

# Current and conductances of the n-channel equations for VDS >= 0.
proc ::nisense::squarelaw::forward {device vgs vds vbs} {
    set k [dict get $device k]
    set lambda [dict get $device lambda]
    set vt [threshold $device $vbs]
    set vov [expr {$vgs - $vt}]
    set clm [expr {1.0 + $lambda * $vds}]
    if {$vov <= 0} {
        return [dict create id 0.0 gm 0.0 gds 0.0 gmb 0.0 region cutoff vt $vt]
    }
    if {$vds < $vov} {
        set id [expr {$k * ($vov - 0.5 * $vds) * $vds * $clm}]
        set gm [expr {$k * $vds * $clm}]
        set gds [expr {$k * ($vov - $vds) * $clm + $k * $lambda * ($vov - 0.5 * $vds) * $vds}]
        set region linear
    } else {
        set id [expr {0.5 * $k * $vov * $vov * $clm}]
        set gm [expr {$k * $vov * $clm}]
        set gds [expr {0.5 * $k * $lambda * $vov * $vov}]
        set region saturation
    }
    set gmb 0.0
    if {[dict get $device gamma] != 0} {
        set gmb [expr {$gm * [dict get $device gamma] / (2.0 * sqrt([dict get $device phi] - $vbs))}]
    }
    return [dict create id $id gm $gm gds $gds gmb $gmb region $region vt $vt]
}

# Drain current (into the drain), gm, gds, gmb and region at terminal
# voltages VGS, VDS and VBS, for either polarity and either sign of VDS.
# When swapped is 1 the conductances are those of the swapped device, taken
# against VGD, VSD and VBD as SPICE keeps them, and not against VGS and VDS.
proc ::nisense::squarelaw::evaluate {params vgs vds vbs} {
    set device [device $params]
    foreach name {vgs vds vbs} {
        if {![string is double -strict [set $name]]} {
            return -code error "$name is not a number: [set $name]"
        }
    }
    set sign [expr {[dict get $device type] eq "pmos" ? -1.0 : 1.0}]

    # n-channel view of the voltages
    set vgs [expr {$sign * $vgs}]
    set vds [expr {$sign * $vds}]
    set vbs [expr {$sign * $vbs}]

    # below zero drain and source trade places
    set swapped [expr {$vds < 0}]
    if {$swapped} {
        set vgd [expr {$vgs - $vds}]
        set vbd [expr {$vbs - $vds}]
        set result [forward $device $vgd [expr {-$vds}] $vbd]
        dict set result id [expr {-[dict get $result id]}]
    } else {
        set result [forward $device $vgs $vds $vbs]
    }
    dict set result id [expr {$sign * [dict get $result id]}]
    dict set result swapped $swapped
    return $result
}

proc ::nisense::squarelaw::drain_current {params vgs vds vbs} {
    return [dict get [evaluate $params $vgs $vds $vbs] id]
}

# Switching threshold of an inverter with lambda = 0: kn and vtn of the
# n-channel device, kp and the magnitude of the p-channel threshold, supply vdd.
proc ::nisense::squarelaw::switching_threshold {kn vtn kp vtp vdd} {
    foreach name {kn vtn kp vtp vdd} {
        if {![string is double -strict [set $name]]} {
            return -code error "$name is not a number: [set $name]"
        }
    }
    if {$kn <= 0 || $kp <= 0} {
        return -code error "kn and kp must be positive"
    }

    # both devices are saturated at V_M only if the supply exceeds both thresholds
    if {$vtn < 0 || $vdd <= $vtn + abs($vtp)} {
        return -code error "the switching threshold needs vtn not below 0 and vdd above vtn + |vtp| (vtn $vtn, vtp $vtp, vdd $vdd)"
    }
    set r [expr {sqrt($kp / $kn)}]
    return [expr {($vtn + $r * ($vdd - abs($vtp))) / (1.0 + $r)}]
}

# Time for one device of transconductance k (lambda = 0) to discharge CL from
# vdd to vdd/2 after its gate steps to vdd. The formula needs VT < vdd/2.
proc ::nisense::squarelaw::discharge_time {k vt vdd cl} {
    set vt [expr {abs($vt)}]
    if {$k <= 0 || $cl < 0} {
        return -code error "k must be positive and cl not negative"
    }
    if {$vt >= $vdd / 2.0} {
        return -code error "the discharge time needs VT below vdd/2 (VT $vt, vdd $vdd)"
    }
    set vov [expr {$vdd - $vt}]
    return [expr {$cl / ($k * $vov) * (2.0 * $vt / $vov + log(3.0 - 4.0 * $vt / $vdd))}]
}
