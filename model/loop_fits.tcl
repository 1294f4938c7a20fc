# Loop fits for the model and fits benches

# Start the ring sweep and the filter fit
proc start_loop_fits {work header netlist root vdd} {
    spice_start $work ring [ring_deck $header $netlist $root]
    spice_start $work filter [filter_deck $header $netlist $vdd]
}

# Finish the loop fits
# Waits for the ring and the filter, then fits the pump and the PFD at the
# ring's own reference current.
proc finish_loop_fits {work header netlist vdd} {
    set v_low [expr {0.22 * $vdd}]
    set v_high [expr {0.78 * $vdd}]
    set filter [fit_values [spice_wait $work filter] "fit filter" {r_ohm c1_f c2_f}]

    # Fit the ring
    set curve [ring_curve [spice_wait $work ring]]
    set volts_all {}
    set currents {}
    dict for {code point} $curve {
        lappend volts_all [dict get $point volts]
        lappend currents [dict get $point current]
    }
    set reference [polyfit $volts_all $currents 1]
    set fits [dict create vdd $vdd f_ref 50e6 v_low $v_low curve $curve card [ring_model_card $curve $vdd] \
        cubics [band_cubics $curve $v_low] reference $reference filter $filter]

    # Fit the pump and the PFD at the ring's reference current
    set pump_points {}
    foreach volts [list $v_low [expr {0.5 * $vdd}] $v_high] {
        lappend pump_points [list $volts [reference_current $fits $volts]]
    }
    set middle [expr {0.5 * $vdd}]
    spice_start $work pump [pump_deck $header $netlist $vdd $pump_points]
    spice_start $work pfd [pfd_deck $header $netlist $vdd $middle [reference_current $fits $middle]]
    set pump_rows [fit_rows [spice_wait $work pump] "fit pump" {vctrl iref up dn}]
    set pfd_output [spice_wait $work pfd]
    dict set fits pfd [fit_values $pfd_output "fit pfd" {up_s dn_s charge_c}]
    dict set fits pfd_power [fit_values $pfd_output "power" {pfd_w pump_w}]
    dict set fits pump [pump_table $pump_rows]
    return $fits
}

# Pump gains from the pump fit's rows
# Each point is a control voltage with UP and DN as shares of icp_ref.
proc pump_table {rows} {
    set points {}
    foreach row $rows {
        if {[dict get $row up] <= 0 || [dict get $row dn] <= 0 || [dict get $row iref] <= 0} {
            error "model: the pump gives no current at vctrl [dict get $row vctrl] V"
        }
        lappend points [list [dict get $row vctrl] [expr {[dict get $row up] / [dict get $row iref]}] \
            [expr {[dict get $row dn] / [dict get $row iref]}]]
    }
    if {[llength $points] < 2} {
        error "model: the pump fit needs at least two control voltages"
    }
    return [lsort -real -index 0 $points]
}

# Reference current at a control voltage, from the ring's straight-line fit
proc reference_current {fits volts} {
    lassign [dict get $fits reference] intercept slope
    expr {$intercept + $slope * $volts}
}

# Pump gain at a control voltage
# The mean of UP and DN, interpolated between the fitted points and held at
# the end points outside them.
proc pump_gain {fits volts} {
    set points [dict get $fits pump]
    set last [expr {[llength $points] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        if {$volts <= [lindex $points $index+1 0] || $index == $last - 1} break
    }
    lassign [lindex $points $index] v0 up0 dn0
    lassign [lindex $points $index+1] v1 up1 dn1
    set fraction [expr {max(0.0, min(1.0, ($volts - $v0) / ($v1 - $v0)))}]
    set up [expr {$up0 + $fraction * ($up1 - $up0)}]
    set dn [expr {$dn0 + $fraction * ($dn1 - $dn0)}]
    return [expr {($up + $dn) / 2}]
}

# Loop at a control voltage in a band
proc loop_at {fits band volts} {
    set filter [dict get $fits filter]
    dict create i_cp [expr {[pump_gain $fits $volts] * [reference_current $fits $volts]}] \
        k_n [ring_gain [lindex [dict get $fits cubics] $band] [dict get $fits v_low] $volts] f_ref [dict get $fits f_ref] \
        r [dict get $filter r_ohm] c1 [dict get $filter c1_f] c2 [dict get $filter c2_f]
}

# Bandwidth and phase margin at every end code
# Each N is judged at the SAR's final code and at the lock point in the SAR's
# band and in the fallback's band. Returns a dict of lists: label, bw_mhz,
# pm_deg, injecting and, for each N, fallback_steps.
proc loop_sweep {fits tag} {
    set curve [dict get $fits curve]
    set lookup [list apply {{curve code} {dict get $curve $code frequency}} $curve]
    set sweep [dict create label {} bw_mhz {} pm_deg {} injecting {} fallback_steps {}]
    for {set n 10} {$n <= 15} {incr n} {
        set f_target [expr {$n * [dict get $fits f_ref]}]
        set sar_code [sar_search $lookup $f_target]
        lassign [fallback_band $lookup $f_target] fallback steps
        dict lappend sweep fallback_steps $steps
        set points [list "SAR code $sar_code tap" [expr {$sar_code >> 4}] [dict get $curve $sar_code volts]]
        foreach {kind band} [list SAR [expr {$sar_code >> 4}] fallback $fallback] {
            if {[catch {control_voltage $curve $band $f_target} volts]} {
                puts "$tag: N = $n, the $kind band $band does not reach the target"
                continue
            }
            lappend points "$kind band $band lock" $band $volts
        }
        foreach {label band volts} $points {
            set loop [loop_at $fits $band $volts]
            set result [loop_margins $loop]
            dict lappend sweep label "N = $n, $label at [format %.3f $volts] V"
            dict lappend sweep bw_mhz [expr {[dict get $result bw_hz] / 1e6}]
            dict lappend sweep pm_deg [dict get $result pm_deg]
            dict lappend sweep injecting [injecting_gain $loop]
            puts [format "%s: N = %d, %s at %.3f V: I_cp %.2f uA, k_n %.3f /V, bandwidth %.2f MHz, phase margin %.1f deg" \
                $tag $n $label $volts [expr {[dict get $loop i_cp] * 1e6}] [dict get $loop k_n] \
                [expr {[dict get $result bw_hz] / 1e6}] [dict get $result pm_deg]]
        }
    }
    return $sweep
}

# Print the narrowest and widest bandwidth and the least margin
proc report_sweep {sweep tag} {
    set labels [dict get $sweep label]
    lassign [extremes [dict get $sweep bw_mhz]] narrow wide
    lassign [extremes [dict get $sweep pm_deg]] worst_margin -
    lassign [extremes [dict get $sweep injecting]] slow_injecting fast_injecting
    puts "$tag: narrowest loop at [lindex $labels $narrow], widest at [lindex $labels $wide], least margin at [lindex $labels $worst_margin]"
    puts [format "bw_mhz = %.3f" [lindex [dict get $sweep bw_mhz] $narrow]]
    puts [format "bw_mhz = %.3f" [lindex [dict get $sweep bw_mhz] $wide]]
    puts [format "pm_deg = %.2f" [lindex [dict get $sweep pm_deg] $worst_margin]]
    puts [format "injecting_gain_min = %.4f" [lindex [dict get $sweep injecting] $slow_injecting]]
    puts [format "injecting_gain_max = %.4f" [lindex [dict get $sweep injecting] $fast_injecting]]
}

# Loop power from the block runs
# parts is a dict of block and watts. Every block of the loop must be there
# with a positive power. Returns the sum.
proc loop_power {parts} {
    set total 0.0
    foreach block {ring bias divider outbuf pfd pump dac} {
        if {![dict exists $parts $block]} {
            error "model: the loop power has no $block"
        }
        set watts [dict get $parts $block]
        if {![string is double -strict $watts] || $watts <= 0} {
            error "model: the $block draws '$watts' W"
        }
        set total [expr {$total + $watts}]
    }
    if {[dict size $parts] != 7} {
        error "model: the loop power has blocks other than its own: [dict keys $parts]"
    }
    return $total
}

# CPU seconds of the bench's finished runs
# ngspice here reports wall time as its analysis time, which grows with the
# machine's load, so the bench counts the user and system time that the kernel
# gives its finished child processes. The empty exec reaps the runs that have
# ended in the background.
proc finished_runs_cpu {} {
    after 500
    exec true
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    children_cpu $text [exec getconf CLK_TCK]
}
