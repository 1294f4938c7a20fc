# Loop fits for the model and fits benches

# Start the ring sweep and the filter fit
# With whole at 0 the sweep times only the seed codes, and finish_loop_fits
# times what the loop sweep reads beyond them.
proc start_loop_fits {work header netlist root vdd {whole 1}} {
    if {$whole} {
        spice_start $work ring [ring_deck $header $netlist $root]
    } else {
        spice_start $work ring_1 [ring_deck $header $netlist $root [ring_plan [sweep_seed] {}]]
    }
    spice_start $work filter [filter_deck $header $netlist $vdd]
}

# Finish the loop fits
# Waits for the ring and the filter, then fits the pump and the PFD at the
# ring's own reference current. With whole at 0 the ring curve holds only
# the codes that the loop sweep reads, and the fits have no model card.
proc finish_loop_fits {work header netlist vdd {whole 1} {root {}}} {
    set f_ref 50e6
    set v_low [expr {0.22 * $vdd}]
    set v_high [expr {0.78 * $vdd}]
    set filter [fit_values [spice_wait $work filter] "fit filter" {r_ohm c1_f c2_f}]

    # Fit the ring
    if {$whole} {
        set curve [ring_curve [spice_wait $work ring]]
        set cubics [band_cubics $curve $v_low]
    } else {
        set curve [used_ring_curve $work $header $netlist $root $f_ref]
        set cubics [timed_cubics $curve $v_low]
    }
    set volts_all {}
    set currents {}
    dict for {code point} $curve {
        lappend volts_all [dict get $point volts]
        lappend currents [dict get $point current]
    }
    set reference [polyfit $volts_all $currents 1]
    set fits [dict create vdd $vdd f_ref $f_ref v_low $v_low curve $curve cubics $cubics reference $reference filter $filter]
    if {$whole} {
        dict set fits card [ring_model_card $curve $vdd]
    }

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

# Codes that every ring sweep of the fits bench times first
# Tap 0 of bands 1 to 3 decides the SAR's band bits, and band 2's ends are
# where the fallback starts.
proc sweep_seed {} { list 16 32 47 48 }

# Ring plan from the codes to time and those that need only the pump current
proc ring_plan {timed current_only} {
    set plan {}
    for {set code 0} {$code < 64} {incr code} {
        lappend plan [expr {$code in $timed ? 2 : ($code in $current_only ? 1 : 0)}]
    }
    return $plan
}

# Untimed codes that the loop sweep would read
# Each N's SAR and fallback run on the timed frequencies. A search that reads
# an untimed code wants that code's band, and one that ends wants its own
# band, because the band's cubic and lock point read every tap. ns and
# searches narrow the sweep to the given N and searches.
proc sweep_wants {points f_ref {ns {10 11 12 13 14 15}} {searches {sar_search fallback_band}}} {
    set lookup [list apply {{points code} {
        if {![dict exists $points $code frequency]} {
            return -code error -errorcode [list RING UNTIMED $code] "loop: code $code is untimed"
        }
        dict get $points $code frequency
    }} $points]
    if {![llength $ns] || ![llength $searches]} {
        error "loop: a ring sweep needs at least one N and one search"
    }
    set bands {}
    foreach n $ns {
        if {![string is integer -strict $n] || $n < 10 || $n > 15} {
            error "loop: N = '$n' is outside 10 to 15"
        }
        set f_target [expr {$n * $f_ref}]
        foreach search $searches {
            if {$search ni {sar_search fallback_band}} {
                error "loop: '$search' is neither sar_search nor fallback_band"
            }
            if {[catch {$search $lookup $f_target} result options]} {
                lassign [dict get $options -errorcode] kind reason code
                if {$kind ne "RING" || $reason ne "UNTIMED"} {
                    return -options $options $result
                }
                lappend bands [expr {$code >> 4}]
            } elseif {$search eq "sar_search"} {
                lappend bands [expr {$result >> 4}]
            } else {
                lappend bands [lindex $result 0]
            }
        }
    }
    set wanted {}
    foreach band [lsort -unique -integer $bands] {
        for {set code [expr {$band * 16}]} {$code < $band * 16 + 16} {incr code} {
            if {![dict exists $points $code frequency]} { lappend wanted $code }
        }
    }
    return $wanted
}

# Ring curve of the codes that the loop sweep reads
# Each round times what sweep_wants asks for and takes the pump current alone
# at every code still without one. A round that leaves a wanted code untimed
# fails, so the rounds end. ns and searches go to sweep_wants.
proc used_ring_curve {work header netlist root f_ref {ns {10 11 12 13 14 15}} {searches {sar_search fallback_band}}} {
    set output [spice_wait $work ring_1]
    for {set round 2} {1} {incr round} {
        set points [ring_points $output]
        set wanted [sweep_wants $points $f_ref $ns $searches]
        set current_only {}
        for {set code 0} {$code < 64} {incr code} {
            if {$code ni $wanted && ![dict exists $points $code]} { lappend current_only $code }
        }
        if {![llength $wanted] && ![llength $current_only]} break
        spice_start $work ring_$round [ring_deck $header $netlist $root [ring_plan $wanted $current_only]]
        append output [spice_wait $work ring_$round]
        set points [ring_points $output]
        foreach code $wanted {
            if {![dict exists $points $code frequency]} {
                error "loop: ring run $round left band [expr {$code >> 4}] tap [expr {$code & 15}] untimed"
            }
        }
    }
    set timed [dict keys [dict filter $points script {code point} {dict exists $point frequency}]]
    puts "loop: ring timed at [llength $timed] of 64 codes in [expr {$round - 1}] runs"
    return [ring_curve $output $timed]
}

# Band cubics of the fully timed bands, an empty list for the others
proc timed_cubics {curve v_low} {
    band_cubics $curve $v_low 1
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

# Filter, pump and PFD fits for a behavioural loop
# Fits what a loop with the DAC undriven and no logic needs, at the ring
# curve's own reference current, and returns the figures that fitted_blocks
# takes. The DAC, rail and divider clock figures are typed, because with
# drive low the DAC never reaches vint and divclk only feeds the logic.
proc loop_block_fits {work header netlist vdd curve} {
    spice_start $work filter [filter_deck $header $netlist $vdd]
    set volts_all {}
    set currents {}
    dict for {code point} $curve {
        lappend volts_all [dict get $point volts]
        lappend currents [dict get $point current]
    }
    set fits [dict create reference [polyfit $volts_all $currents 1]]
    set pump_points {}
    foreach volts [list [expr {0.22 * $vdd}] [expr {0.5 * $vdd}] [expr {0.78 * $vdd}]] {
        lappend pump_points [list $volts [reference_current $fits $volts]]
    }
    set middle [expr {0.5 * $vdd}]
    spice_start $work pump [pump_deck $header $netlist $vdd $pump_points]
    spice_start $work pfd [pfd_deck $header $netlist $vdd $middle [reference_current $fits $middle]]
    set filter [fit_values [spice_wait $work filter] "fit filter" {r_ohm c1_f c2_f}]
    set pump [pump_table [fit_rows [spice_wait $work pump] "fit pump" {vctrl iref up dn}]]
    set pfd [fit_values [spice_wait $work pfd] "fit pfd" {up_s dn_s charge_c}]
    set cpu 0.0
    foreach name {filter pump pfd} {
        set cpu [expr {$cpu + [spice_seconds $work $name]}]
    }

    # Average the pump ratios over the fitted points
    set gain_up 0.0
    set gain_dn 0.0
    foreach point $pump {
        lassign $point volts up dn
        set gain_up [expr {$gain_up + $up / [llength $pump]}]
        set gain_dn [expr {$gain_dn + $dn / [llength $pump]}]
    }
    return [dict create on_time_s [expr {max([dict get $pfd up_s], [dict get $pfd dn_s])}] gain_up $gain_up gain_dn $gain_dn \
        r_ohm [dict get $filter r_ohm] c1_f [dict get $filter c1_f] c2_f [dict get $filter c2_f] \
        tap_first_v [expr {0.22 * $vdd}] tap_step_v [expr {0.56 * $vdd / 15}] dac_ohms 4e3 \
        rail_low_v [expr {0.22 * $vdd}] rail_high_v [expr {0.78 * $vdd}] divclk_s 100e-12 cpu $cpu]
}
