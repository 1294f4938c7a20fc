# Model bench

set root [pwd]
source [file join $root bench measure.tcl]
source [file join $root bench loop_decks.tcl]
source [file join $root bench cycles.tcl]
source [file join $root model fit_decks.tcl]
source [file join $root model loop_equations.tcl]
source [file join $root model behav_loop.tcl]
source [file join $root model jitter_decks.tcl]
source [file join $root model loop_fits.tcl]

# Read the corner
read_corner model {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP PYTHON_EXE} $root
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set work $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

set f_ref 50e6

# Start the block fits
puts "model: block fits at $corner"
start_loop_fits $work $header $netlist $root $vdd
spice_start $work dac [dac_deck $header $netlist $vdd]
set dac_output [spice_wait $work dac]
set dac_rows [fit_rows $dac_output "fit dac" {code volts ohms}]
set dac_rails [fit_values $dac_output "fit dac_rails" {high_v low_v}]
spice_start $work divider [divider_deck $header $netlist $vdd]
spice_start $work outbuf [outbuf_power_deck $header $netlist $vdd 750e6]

# Fit the DAC line
if {[llength $dac_rows] != 16} {
    puts stderr "model: the DAC fit gave [llength $dac_rows] of 16 codes"
    exit 1
}
set codes {}
set taps {}
set dac_ohms 0.0
foreach row $dac_rows {
    lappend codes [dict get $row code]
    lappend taps [dict get $row volts]
    set dac_ohms [expr {max($dac_ohms, [dict get $row ohms])}]
}
lassign [polyfit $codes $taps 1] tap_first tap_step
set tap_residual 0.0
foreach code $codes volts $taps {
    set tap_residual [expr {max($tap_residual, abs($volts - $tap_first - $tap_step * $code))}]
}

# Fit the ring, filter, pump and PFD, and the divider
set fits [finish_loop_fits $work $header $netlist $vdd]
set divider_output [spice_wait $work divider]
set divider [fit_values $divider_output "fit divider" {divclk_s sel_s}]
set power_parts [dict merge [fit_values $divider_output "power" {divider_w}] \
    [fit_values [spice_wait $work outbuf] "power" {outbuf_w}] [dict get $fits pfd_power]]
set curve [dict get $fits curve]
set filter [dict get $fits filter]
set pfd [dict get $fits pfd]
proc ring_frequency {code} {
    global curve
    dict get $curve $code frequency
}

set on_time [expr {max([dict get $pfd up_s], [dict get $pfd dn_s])}]
set i_mid [expr {[pump_gain $fits [expr {0.5 * $vdd}]] * [reference_current $fits [expr {0.5 * $vdd}]]}]
set offset [expr {[dict get $pfd charge_c] / $i_mid}]
lassign [dict get $fits reference] reference_intercept reference_slope
puts [format "model: filter R %.2f kOhm, C1 %.2f pF, C2 %.3f pF" \
    [expr {[dict get $filter r_ohm] / 1e3}] [expr {[dict get $filter c1_f] * 1e12}] [expr {[dict get $filter c2_f] * 1e12}]]
puts [format "model: DAC taps %.4f V + %.4f V a code (worst residual %.1f mV), Thevenin %.2f kOhm at worst" \
    $tap_first $tap_step [expr {$tap_residual * 1e3}] [expr {$dac_ohms / 1e3}]]
puts [format "model: DAC rails trip below %.4f V and above %.4f V" [dict get $dac_rails low_v] [dict get $dac_rails high_v]]
puts [format "model: divider clock to divclk %.0f ps, to sel %.0f ps" \
    [expr {[dict get $divider divclk_s] * 1e12}] [expr {[dict get $divider sel_s] * 1e12}]]
set gain_up 0.0
set gain_dn 0.0
foreach point [dict get $fits pump] {
    lassign $point volts up dn
    puts [format "model: pump at %.3f V, UP %.3f and DN %.3f of icp_ref" $volts $up $dn]
    set gain_up [expr {$gain_up + $up / [llength [dict get $fits pump]]}]
    set gain_dn [expr {$gain_dn + $dn / [llength [dict get $fits pump]]}]
}
puts [format "model: icp_ref %.2f uA + %.2f uA/V, PFD on-time %.0f ps (UP %.0f, DN %.0f), offset %+.1f ps" \
    [expr {$reference_intercept * 1e6}] [expr {$reference_slope * 1e6}] [expr {$on_time * 1e12}] \
    [expr {[dict get $pfd up_s] * 1e12}] [expr {[dict get $pfd dn_s] * 1e12}] [expr {$offset * 1e12}]]
puts [format "fit_on_time_ps = %.1f" [expr {$on_time * 1e12}]]
puts [format "fit_offset_ps = %.1f" [expr {$offset * 1e12}]]
puts [format "fit_dac_ohms = %.0f" $dac_ohms]

# Bandwidth and phase margin at every end code
set sweep [loop_sweep $fits model]
report_sweep $sweep model
set fallback_steps [dict get $sweep fallback_steps]

# Write the fitted behavioural blocks
set fitted [dict create on_time_s $on_time gain_up $gain_up gain_dn $gain_dn \
    r_ohm [dict get $filter r_ohm] c1_f [dict get $filter c1_f] c2_f [dict get $filter c2_f] \
    tap_first_v $tap_first tap_step_v $tap_step dac_ohms $dac_ohms \
    rail_low_v [dict get $dac_rails low_v] rail_high_v [dict get $dac_rails high_v] divclk_s [dict get $divider divclk_s]]
set channel [open [file join $work fitted_blocks.spice] w]
puts $channel [fitted_blocks $root $fitted [dict get $fits card]]
close $channel

# Run behavioural loops, three at a time
# jobs is a list of name and deck pairs. Returns a dict of name and results.
proc run_loops {jobs} {
    global work
    set running {}
    set results [dict create]
    set keys {lock_us locked_end code pull_us inject_us range loss rail vint_min vint_max end_us}
    while {[llength $jobs] || [llength $running]} {
        while {[llength $jobs] && [llength $running] < 3} {
            lassign [lrange $jobs 0 1] name text
            set jobs [lrange $jobs 2 end]
            spice_start $work $name $text
            lappend running $name
        }
        set name [lindex $running 0]
        set running [lrange $running 1 end]
        dict set results $name [fit_values [spice_wait $work $name] "run $name" $keys]
    }
    return $results
}

# Start the jitter estimate's runs at 750 MHz
# The ring runs in the band that the SAR picks for N = 15, at its lock point.
set jitter_code [sar_search ring_frequency 750e6]
set jitter_band [expr {$jitter_code >> 4}]
set jitter_volts [control_voltage $curve $jitter_band 750e6]
set kick_charge 5e-15
spice_start $work kicks [kick_deck $header $netlist $root $vdd $jitter_band $jitter_volts 750e6 $kick_charge]
spice_start $work stage_noise [stage_noise_deck $header $netlist $root $jitter_band $jitter_volts]
spice_start $work control_noise [control_noise_deck $header $netlist $root $jitter_band $jitter_volts]
spice_start $work pump_noise [pump_noise_deck $header $netlist $vdd $jitter_volts [reference_current $fits $jitter_volts]]
spice_start $work dac_power [dac_power_deck $header $netlist $vdd [expr {$jitter_code & 15}] $jitter_volts]
spice_wait $work stage_noise
spice_wait $work control_noise
spice_wait $work pump_noise
set power_parts [dict merge $power_parts [fit_values [spice_wait $work dac_power] "power" {dac_w}]]

# Settings for the hand-over sweep
# The lowest and highest lock points over every band and N, each driven in
# manual mode from the tap next to it on the rail's side, where a pull-in
# that overshoots reaches the rail soonest.
set lowest {}
set highest {}
for {set n 10} {$n <= 15} {incr n} {
    for {set band 0} {$band < 4} {incr band} {
        if {[catch {control_voltage $curve $band [expr {$n * $f_ref}]} volts]} continue
        if {$lowest eq {} || $volts < [lindex $lowest 2]} { set lowest [list $n $band $volts] }
        if {$highest eq {} || $volts > [lindex $highest 2]} { set highest [list $n $band $volts] }
    }
}
set settings {}
foreach setting [list $lowest $highest] side {low high} {
    lassign $setting n band volts
    set position [expr {($volts - $tap_first) / $tap_step}]
    set tap [expr {$side eq "low" ? int(floor($position)) : int(ceil($position))}]
    lappend settings [list $n $band [expr {max(0, min(15, $tap))}] $volts]
}

# Manual hand-over deck
proc manual_deck {name setting shift step_edge} {
    global root work vdd f_ref
    lassign $setting n band tap
    set schedule [model_schedule $f_ref 400 $step_edge $shift]
    set writes [list [list 6 1 [expr {$band | ($tap << 2)}]] [list 7 0 [expr {$n | (2 << 4) | (1 << 6)}]]]
    return [model_loop_deck $root $work $name $vdd $schedule $n $writes [expr {375 / $f_ref}] [expr {10 / $f_ref}]]
}

# Reference hand-overs and the fallback run
set fallback_n 10
set most -1
foreach n {10 11 12 13 14 15} steps $fallback_steps {
    if {$steps >= $most} { set most $steps; set fallback_n $n }
}
puts "model: behavioural loops at $corner"
set jobs {}
foreach setting $settings index {0 1} {
    lappend jobs handover_${index}_0 [manual_deck handover_${index}_0 $setting 0.0 10000]
}
set schedule [model_schedule $f_ref 2300 10000 0.0]
lappend jobs fallback [model_loop_deck $root $work fallback $vdd $schedule $fallback_n \
    [list [list 6 0 [expr {$fallback_n | (1 << 4) | (1 << 6)}]]] [expr {2250 / $f_ref}] [expr {10 / $f_ref}]]
set results [run_loops $jobs]

# SAR runs and the swept hand-overs
set jobs {}
for {set n 10} {$n <= 15} {incr n} {
    set schedule [model_schedule $f_ref 1050 10000 0.0]
    lappend jobs sar_$n [model_loop_deck $root $work sar_$n $vdd $schedule $n {} [expr {1000 / $f_ref}] [expr {10 / $f_ref}]]
}
set period [expr {1.0 / $f_ref}]
set step_edges {}
foreach setting $settings index {0 1} {
    set pull [dict get $results handover_${index}_0 pull_us]
    if {$pull < 0} {
        puts "model: the manual hand-over at N = [lindex $setting 0] never enabled the pump"
        lappend step_edges -1
        continue
    }
    set step_edge [expr {int(ceil(($pull * 1e-6 - 5e-9) / $period))}]
    lappend step_edges $step_edge
    foreach quarter {1 2 3} {
        lappend jobs handover_${index}_$quarter [manual_deck handover_${index}_$quarter $setting [expr {$quarter * $period / 4}] $step_edge]
    }
}
set results [dict merge $results [run_loops $jobs]]

# SAR lock
set sar_times {}
set sar_missing 0
for {set n 10} {$n <= 15} {incr n} {
    set run [dict get $results sar_$n]
    if {[dict get $run lock_us] < 0 || ![dict get $run locked_end]} {
        puts "model: SAR at N = $n did not lock within [format %.1f [dict get $run end_us]] us"
        set sar_missing 1
        continue
    }
    puts [format "model: SAR at N = %d locked at %.2f us on code %d" $n [dict get $run lock_us] [expr {int([dict get $run code])}]]
    lappend sar_times [dict get $run lock_us]
}
if {!$sar_missing} {
    lassign [extremes $sar_times] - slowest
    puts [format "sar_lock_us = %.3f" [lindex $sar_times $slowest]]
}

# Fallback lock
set run [dict get $results fallback]
if {[dict get $run lock_us] < 0 || ![dict get $run locked_end]} {
    puts "model: fallback at N = $fallback_n did not lock within [format %.1f [dict get $run end_us]] us"
} else {
    puts [format "model: fallback at N = %d locked at %.2f us" $fallback_n [dict get $run lock_us]]
    puts [format "fallback_lock_us = %.3f" [dict get $run lock_us]]
}

# Hand-over sweep
# Lock time counts from the hand-over edge, and a setting trips when the
# rail comparators or out_of_range rose after it.
set sweep_times {}
set sweep_misses 0
set sweep_trips 0
foreach setting $settings index {0 1} step_edge $step_edges {
    lassign $setting n band tap volts
    foreach quarter {0 1 2 3} {
        if {![dict exists $results handover_${index}_$quarter]} continue
        set run [dict get $results handover_${index}_$quarter]
        set hand [dict get $run pull_us]
        set tripped [expr {[dict get $run range] || [dict get $run rail]}]
        incr sweep_trips $tripped
        if {[dict get $run lock_us] < 0 || ![dict get $run locked_end] || $hand < 0} {
            incr sweep_misses
            puts [format "model: hand-over N = %d band %d tap %d (lock point %.3f V), phase %d/4: no lock, rail %d, out_of_range %d" \
                $n $band $tap $volts $quarter [dict get $run rail] [dict get $run range]]
            continue
        }
        set from_hand [expr {[dict get $run lock_us] + 1e6 * [falling_edge [model_schedule $f_ref 4 1 0.0] 1] - $hand}]
        lappend sweep_times $from_hand
        puts [format "model: hand-over N = %d band %d tap %d (lock point %.3f V), phase %d/4: locked %.2f us after hand-over, vint %.3f to %.3f V, rail %d, out_of_range %d" \
            $n $band $tap $volts $quarter $from_hand [dict get $run vint_min] [dict get $run vint_max] [dict get $run rail] [dict get $run range]]
    }
}
if {[llength $sweep_times]} {
    lassign [extremes $sweep_times] - slowest
    puts [format "handover_lock_us = %.3f" [lindex $sweep_times $slowest]]
}
puts "handover_misses = $sweep_misses"
puts "handover_trips = $sweep_trips"

# Random jitter estimate
set kick_output [spice_wait $work kicks]
set kick [fit_values $kick_output "kick" {ring_w bias_w}]

# Sum the loop's power at 750 MHz
# The ring and the bias come from the kick run, the divider from its fit at
# N = 15, the PFD and pump from their aligned cycle, and the DAC at the
# SAR's tap in lock.
set power_parts [dict merge $power_parts $kick]
set blocks [dict create]
dict for {key watts} $power_parts {
    dict set blocks [string range $key 0 end-2] $watts
}
set loop_watts [loop_power $blocks]
set line "model: loop power at 750 MHz"
foreach block {ring bias divider outbuf pfd pump dac} {
    append line [format ", %s %.3f mW" $block [expr {[dict get $blocks $block] * 1e3}]]
}
puts $line
set jitter_loop [loop_at $fits $jitter_band $jitter_volts]
set command [list $env(PYTHON_EXE) [file join $root model jitter.py] \
    --kicks [file join $work kicks.txt] --kick-start 30e-9 --kick-interval [expr {(4 + 7.0 / 31) / 750e6}] \
    --kick-count 31 --charge $kick_charge --stage-noise [file join $work stage_noise.txt] --pump-noise [file join $work pump_noise.txt] \
    --control-noise-vbp [file join $work control_noise_vbp.txt] \
    --control-noise-vbn [file join $work control_noise_vbn.txt] \
    --vdd $vdd --f-ref $f_ref --ratio [expr {int(round(750e6 / $f_ref))}] --k-n [dict get $jitter_loop k_n] --r [dict get $filter r_ohm] \
    --c1 [dict get $filter c1_f] --c2 [dict get $filter c2_f] --on-time $on_time \
    --injecting-gain [injecting_gain $jitter_loop] --temperature $env(SIGNOFF_TEMP) --power $loop_watts]
puts "model: random jitter estimate at 750 MHz, band $jitter_band, vctrl [format %.3f $jitter_volts] V"
if {[catch {exec {*}$command 2>@1} estimate]} {
    puts $estimate
    puts stderr "model: the jitter estimate failed"
    exit 1
}
puts $estimate

puts [format "model_cpu_s = %.0f" [finished_runs_cpu]]
