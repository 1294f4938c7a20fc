# Closed loop bench

set root [pwd]
source [file join $root bench measure.tcl]
source [file join $root bench loop_decks.tcl]

# Read the corner
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "loop: $name is not set"
        exit 1
    }
}
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set work $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
foreach needed [list [file join build rtl tc_logic_cosim.so] [file join build model tc_ring_va.osdi]] {
    if {![file exists [file join $root $needed]]} {
        puts stderr "loop: $needed is missing, run make first"
        exit 1
    }
}
file copy -force [file join $root build rtl tc_logic_cosim.so] [file join $work tc_logic_cosim.so]

# Choose the run
# With no argument the bench makes the two-run split: a settling run on
# fitted ring and divider models and ten reference cycles on transistors.
# With "full" it makes the whole pull-in on transistors, and "opposite" turns
# the reference phase step against the frequency error.
set full [expr {"full" in $argv}]
set opposite [expr {"opposite" in $argv}]

set n 15
set f_ref 50e6
set f_target [expr {$n * $f_ref}]
set t_ld 100e-12
set half [expr {$vdd / 2.0}]

# Run ngspice on one deck
# The kit's compatibility mode must be set before the deck is read, or a
# device with nf fingers takes w as the width of each finger.
proc spice {work name text} {
    set init [open [file join $work .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck"
    close $init
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $work
    set started [clock milliseconds]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    cd $here
    set log [open [file join $work $name.log] w]
    puts $log $output
    close $log
    if {$status} {
        puts stderr "loop: ngspice failed on $name, see $name.log"
        exit 1
    }
    foreach pattern {{^Error} {[Ee]rror:} {simulation\(s\) aborted} {Timestep too small}} {
        if {[regexp -line $pattern $output line]} {
            puts stderr "loop: $name: $line"
            exit 1
        }
    }
    puts [format "loop: %s took %.0f s" $name $seconds]
    return [list $output $seconds]
}

# Rising feedback edges inside the divider's window
proc gated_edges {table half} {
    set times [dict get $table time]
    set edges [measure::crossings $times [dict get $table v(xcore.fb)] $half rise]
    set gated {}
    foreach edge $edges gate [measure::resample_at $times [dict get $table v(xcore.sel)] $edges] {
        if {$gate > $half} { lappend gated $edge }
    }
    return $gated
}

# Measure the ring
puts "loop: ring bench at $corner"
lassign [spice $work ring [ring_deck $header $netlist $root]] output seconds
set curve [ring_curve $output]
proc ring_frequency {code} {
    global curve
    dict get $curve $code frequency
}

# Pick the preset and the hand-over step
set handover [handover_step ring_frequency $f_target $vdd]
set code [dict get $handover sar_code]
set error [dict get $handover error]
puts [format "loop: SAR ends on code %d (%.1f MHz), vint steps %+.1f mV after the hold for %+.2f%%" \
    $code [expr {[dict get $handover frequency] / 1e6}] [expr {1e3 * [dict get $handover step]}] [expr {100 * $error}]]

# Settling run
# The ring and divider are models fitted to the ring bench just run, the
# other blocks are transistors. Ring fast means fb leads, so the reference
# moves 1 ns late at the end of the hold to add to the error.
set channel [open [file join $root model behav tc_ring.spice] r]
set ring_model [read $channel]
close $channel
set ring_model [string range $ring_model 0 [expr {[string first ".ends" $ring_model] + 4}]]
set channel [open [file join $root model behav tc_div.spice] r]
set divider_model [read $channel]
close $channel
set settle_cells [file join $work settle_cells.spice]
set channel [open $settle_cells w]
puts $channel [replace_cells $netlist {tc_ring tc_div} "$ring_model\n[ring_model_card $curve $vdd]\n$divider_model"]
close $channel
if {$full} {
    set settle_cells $netlist
}

set phase_step [expr {($error >= 0) == !$opposite ? 1e-9 : -1e-9}]
set schedule [loop_schedule $f_ref $phase_step]
puts "loop: [expr {$full ? {full transistor} : {settling}}] run at $corner, N = $n, band [expr {$code >> 4}], DAC code [expr {$code & 15}]"
lassign [spice $work settle [loop_deck $header $settle_cells $root $vdd $n $code $schedule $work [dict get $handover step] $full]] output settle_seconds

set table [measure::read_table [file join $work loop.txt]]
set times [dict get $table time]
set ref_edges [measure::crossings $times [dict get $table v(ref)] $half rise]
set ring_edges [measure::crossings $times [dict get $table v(xcore.ring_out)] $half rise]
set feedback_edges [gated_edges $table $half]
set decision [measure::lock_decision $times [dict get $table v(v_locked)] $ref_edges $ring_edges $feedback_edges $n $t_ld 10]
set flag_rises [measure::crossings $times [dict get $table v(v_locked)] $half rise]
set settled [dict get $decision locked]
if {$settled && ([dict get $schedule stop] - [lindex $flag_rises end]) < 30 / $f_ref} {
    puts "loop: the lock flag rose too late to be held for 20 cycles"
    set settled 0
}
set start_errors [measure::phase_errors [lrange $ref_edges [dict get $schedule first_compare] end] $feedback_edges]
puts "loop: settling run lock flag at [expr {[llength $flag_rises] ? [format %.2f [expr {[lindex $flag_rises 0] * 1e6}]] : {never}}] us, counts [dict get $decision counts]"

# Full run figures
if {$full} {
    set window_start [dict get $schedule fine_start]
    set window_stop [dict get $schedule stop]
    set step [expr {1.0 / ($f_target * 200)}]
    set count [expr {int(round(($window_stop - $window_start) / $step))}]
    set samples [measure::resample $times [dict get $table v(clk_out)] $window_start $step $count]
    puts [format "full_phase_error_start_ps = %.1f" [expr {[lindex $start_errors 0] * 1e12}]]
    puts [format "full_cpu_s = %.0f" $settle_seconds]
    puts "full_locked = $settled"
    puts [format "full_phase_error_ps = %.1f" [expr {abs([dict get $decision worst_error]) * 1e12}]]
    puts [format "full_power_mw = %.3f" [expr {[measure::mean_power $times [dict get $table i(vcore)] $vdd $window_start $window_stop] * 1e3}]]
    puts [format "full_spur_dbc = %.1f" [measure::spur_dbc $samples $step $f_target $f_ref]]
    exit 0
}

# Transistor cycles
set band [expr {$code >> 4}]
set volts [control_voltage $curve $band [expr {$f_target * 1.01}]]
set cycles 12
puts [format "loop: transistor run at %s from vctrl = %.3f V (1%% fast)" $corner $volts]
lassign [spice $work cycles [transistor_deck $header $netlist $root $vdd $n $code $volts $cycles]] output cycle_seconds

set table [measure::read_table [file join $work cycles.txt]]
set times [dict get $table time]
set ref_edges [measure::crossings $times [dict get $table v(ref)] $half rise]
set ring_edges [measure::crossings $times [dict get $table v(xcore.ring_out)] $half rise]
set feedback_edges [gated_edges $table $half]
if {[llength $feedback_edges] < 6} {
    puts stderr "loop: the transistor run gave [llength $feedback_edges] divided edges"
    exit 1
}
# The first divided period runs from the divider's reset release, so the
# count is judged from the second on. The ring starts 1% fast and its phase
# at the first comparison is wherever the release left it, so the pump's
# correction is right when vctrl falls over the run.
set counts [lrange [measure::ring_counts $feedback_edges $ring_edges] 1 end]
set counts_right [expr {[lsort -unique $counts] eq $n}]
set errors [measure::phase_errors $feedback_edges $ref_edges]
set error_sum 0.0
foreach value [lrange $errors 1 end] { set error_sum [expr {$error_sum - $value}] }
set vctrl_moves [measure::resample_at $times [dict get $table v(vctrl)] [list [lindex $feedback_edges 1] [lindex $feedback_edges end]]]
set vctrl_change [expr {[lindex $vctrl_moves 1] - [lindex $vctrl_moves 0]}]
set sign_right [expr {$vctrl_change < 0}]
puts [format "loop: transistor counts %s, mean fb error %.0f ps, vctrl moves %+.1f mV" \
    $counts [expr {1e12 * $error_sum / ([llength $errors] - 1)}] [expr {1e3 * $vctrl_change}]]

# Power over the last 10 reference cycles
# This run has injection off and runs 1% fast, so it gives no reference spur.
set window_stop [expr {5e-9 + $cycles / $f_ref}]
set window_start [expr {$window_stop - 10 / $f_ref}]
set power [measure::mean_power $times [dict get $table i(vcore)] $vdd $window_start $window_stop]

# Report
set locked [expr {$settled && $counts_right && $sign_right}]
puts [format "settle_phase_error_start_ps = %.1f" [expr {[lindex $start_errors 0] * 1e12}]]
puts [format "handover_error_pct = %.2f" [expr {100 * $error}]]
puts [format "sar_code = %d" $code]
puts [format "settle_cpu_s = %.0f" $settle_seconds]
puts [format "cycles_cpu_s = %.0f" $cycle_seconds]
puts "settle_locked = $settled"
puts "cycles_count_right = $counts_right"
puts "cycles_sign_right = $sign_right"
puts "locked = $locked"
puts [format "phase_error_ps = %.1f" [expr {abs([dict get $decision worst_error]) * 1e12}]]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
