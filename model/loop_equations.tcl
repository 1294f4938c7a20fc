# Loop equations

# Filter impedance Z(s) at s = j omega, as magnitude and phase
# Z = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
proc filter_impedance {omega r c1 c2} {
    set c_series [expr {$c1 * $c2 / ($c1 + $c2)}]
    set zero [expr {$omega * $r * $c1}]
    set pole [expr {$omega * $r * $c_series}]
    set magnitude [expr {sqrt(1 + $zero ** 2) / ($omega * ($c1 + $c2) * sqrt(1 + $pole ** 2))}]
    set phase [expr {atan($zero) - acos(-1) / 2 - atan($pole)}]
    return [list $magnitude $phase]
}

# Open-loop gain with injection off, as magnitude and phase
# The divider cancels the ring's N, so L(s) = I_cp k_n f_ref Z(s) / s, and the
# pump's sampling adds a delay of half a reference period.
proc open_loop {omega loop} {
    dict with loop {
        lassign [filter_impedance $omega $r $c1 $c2] z_magnitude z_phase
        set magnitude [expr {$i_cp * $k_n * $f_ref * $z_magnitude / $omega}]
        set phase [expr {$z_phase - acos(-1) / 2 - $omega / (2 * $f_ref)}]
    }
    return [list $magnitude $phase]
}

# Crossover and phase margin of the injection-off loop
# |L| falls monotonically, so the crossover is bisected on log omega between
# 1 kHz and 1 GHz. loop is a dict of i_cp, k_n, f_ref, r, c1 and c2.
proc loop_margins {loop} {
    foreach key {i_cp k_n f_ref r c1 c2} {
        if {![dict exists $loop $key] || ![string is double -strict [dict get $loop $key]] || [dict get $loop $key] <= 0} {
            error "model: the loop needs a positive $key"
        }
    }
    set low [expr {log(2 * acos(-1) * 1e3)}]
    set high [expr {log(2 * acos(-1) * 1e9)}]
    if {[lindex [open_loop [expr {exp($low)}] $loop] 0] < 1 || [lindex [open_loop [expr {exp($high)}] $loop] 0] > 1} {
        error "model: the loop does not cross unity gain between 1 kHz and 1 GHz"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [open_loop [expr {exp($middle)}] $loop] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set omega [expr {exp(($low + $high) / 2)}]
    set phase [lindex [open_loop $omega $loop] 1]
    return [dict create bw_hz [expr {$omega / (2 * acos(-1))}] pm_deg [expr {180 + $phase * 180 / acos(-1)}]]
}

# Injecting loop's integral gain a reference cycle
# The reference resets the ring's phase every cycle, so only the integral path
# tracks frequency: T_ref k_n I_cp / (C1 + C2).
proc injecting_gain {loop} {
    dict with loop {
        return [expr {$k_n * $i_cp / ($f_ref * ($c1 + $c2))}]
    }
}

# Normalised ring gain from a band's cubic
# k_n = d ln f / d vctrl, with x = vctrl - v_low.
proc ring_gain {coefficients v_low volts} {
    lassign $coefficients c0 c1 c2 c3
    set x [expr {$volts - $v_low}]
    return [expr {$c1 + 2 * $c2 * $x + 3 * $c3 * $x * $x}]
}

# Band cubics of ln f against vctrl - v_low, one list per band
# With partial set, a band with an untimed tap gets an empty list, and a
# figure that reads it fails.
proc band_cubics {curve v_low {partial 0}} {
    set result {}
    for {set band 0} {$band < 4} {incr band} {
        set xs {}
        set ys {}
        for {set tap 0} {$tap < 16} {incr tap} {
            set point [dict get $curve [expr {$band * 16 + $tap}]]
            if {$partial && ![dict exists $point frequency]} break
            lappend xs [expr {[dict get $point volts] - $v_low}]
            lappend ys [expr {log([dict get $point frequency])}]
        }
        lappend result [expr {[llength $ys] == 16 ? [polyfit $xs $ys 3] : {}}]
    }
    return $result
}

# Band that the fallback stepper ends in
# It starts in band 2 and steps one band towards the rail that vint reaches:
# down while the target is below the band's bottom tap, up while above its top.
proc fallback_band {lookup f_target} {
    set band 2
    set steps 0
    while {1} {
        set bottom [{*}$lookup [expr {$band * 16}]]
        set top [{*}$lookup [expr {$band * 16 + 15}]]
        if {$f_target < $bottom} {
            incr band -1
        } elseif {$f_target > $top} {
            incr band
        } else {
            return [list $band $steps]
        }
        incr steps
        if {$band < 0 || $band > 3} {
            error "model: no band reaches [format %.1f [expr {$f_target / 1e6}]] MHz"
        }
    }
}

# Smallest and largest of a list, with their positions
proc extremes {values} {
    if {[llength $values] == 0} {
        error "model: no values to compare"
    }
    set low 0
    set high 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $low]} { set low $index }
        if {[lindex $values $index] > [lindex $values $high]} { set high $index }
    }
    return [list $low $high]
}
