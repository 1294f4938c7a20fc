# Closed loop bench

set root [pwd]
source [file join $root bench measure.tcl]
source [file join $root bench loop_decks.tcl]
source [file join $root bench cycles.tcl]
source [file join $root model fit_decks.tcl]
source [file join $root model behav_loop.tcl]
source [file join $root model loop_fits.tcl]

# Read the corner
read_corner loop {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} $root
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set work $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# Choose the run
# With no argument the bench makes the two-run split: a settling run on
# fitted ring and divider models, and transistor cycles in lock with a phase step.
# With "full" it makes the whole pull-in on transistors, and "opposite" turns
# the reference phase step against the frequency error. With "entry" it makes
# only the injection entry run on transistors.
set full [expr {"full" in $argv}]
set entry [expr {"entry" in $argv}]
set opposite [expr {"opposite" in $argv}]

set n 15
set f_ref 50e6
set f_target [expr {$n * $f_ref}]
set t_ld 100e-12
set half [expr {$vdd / 2.0}]

# Measure the ring
# Only what the SAR reads at N = 15 is timed, which is tap 0 of bands 1 to 3
# and then its final band at every tap. Every other code gives its pump
# current alone for the model card's reference line.
puts "loop: ring bench at $corner"
spice_start $work ring_1 [ring_deck $header $netlist $root [ring_plan {16 32 48} {}]]
set curve [used_ring_curve $work $header $netlist $root $f_ref $n sar_search]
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

# Injection entry run
# The sequencer raises the request from a pump-only lock, so the run starts
# at the pump-only loop's own equilibrium, where the free ring in the core
# runs at N times the reference. The injected loop's equilibrium lies 0.0 to
# 0.45% of frequency below it, which the pump alone turned into 100 to
# 170 ps of phase error within three cycles. The ring bench's curve, scaled
# by the alignment run, still left the ring 0.18% fast at tt and 0.32% at ff
# once the pump worked, so a short pump-only run at that point sets the last
# step.
if {$entry} {
    set steps 100
    set setup [cycles_align $work $header $netlist $root $vdd $n $code $curve]
    set lock [cycles_pump_lock $work $header $netlist $root $vdd $n $code $curve $setup pump_probe]
    set result [cycles_entry $work $header $netlist $root $vdd $n $code $setup [dict get $lock step] $steps $t_ld]
    puts [format "entry_vint_v = %.5f" [dict get $result volts]]
    puts [format "entry_cpu_s = %.0f" [expr {[dict get $setup cpu] + [dict get $lock cpu] + [dict get $result cpu]}]]
    puts "entry_settled = [dict get $result settled]"
    puts [format "entry_error_before_ps = %.1f" [expr {[dict get $result error_before] * 1e12}]]
    puts "entry_slip_cycles = [dict get $result slip_cycles]"
    puts [format "entry_phase_error_ps = %.1f" [expr {[dict get $result worst_error] * 1e12}]]
    puts "entry_count_right = [dict get $result count_right]"
    puts [format "loop_cpu_s = %.0f" [own_children_cpu]]
    exit 0
}

# Settling run
# The ring and divider are models fitted to the ring bench just run, and the
# other blocks of the loop are transistors. Ring fast means fb leads, so the
# reference moves 1 ns late at the end of the hold to add to the error.
set channel [open [file join $root model behav tc_ring.spice] r]
set ring_model [read $channel]
close $channel
set ring_model [string range $ring_model 0 [expr {[string first ".ends" $ring_model] + 4}]]
set channel [open [file join $root model behav tc_div.spice] r]
set divider_model [read $channel]
close $channel

# The output buffer is a stand-in too, because it sits outside the loop and
# the fitted ring already carries its input inverter's load. Gated or not, its
# delay chain and latch switch with the ring in every cycle, which cost the
# run 43% more Newton iterations over its first 0.6 us at tt. The transistor
# cycles keep the buffer for the power and the spur.
set channel [open [file join $root model behav tc_outbuf.spice] r]
set buffer_model [read $channel]
close $channel
set settle_cells [file join $work settle_cells.spice]
set channel [open $settle_cells w]
puts $channel [replace_cells $netlist {tc_ring tc_div tc_outbuf} \
    "$ring_model\n[ring_model_card $curve $vdd]\n$divider_model\n$buffer_model"]
close $channel
if {$full} {
    set settle_cells $netlist
}

set phase_step [expr {($error >= 0) == !$opposite ? 1e-9 : -1e-9}]
set schedule [loop_schedule $f_ref $phase_step]
puts [format "loop: edges 9 to 50 of the bias wait come every %.0f ns, %.0f ns sooner" \
    [expr {2e9 * [lindex [dict get $schedule widths] 8]}] [expr {1e9 * [dict get $schedule saved]}]]
puts "loop: [expr {$full ? {full transistor} : {settling}}] run at $corner, N = $n, band [expr {$code >> 4}], DAC code [expr {$code & 15}]"
set hold [expr {$full ? 0 : 20.5 / $f_ref}]
spice_start $work settle [loop_deck $header $settle_cells $root $vdd $n $code $schedule $work [dict get $handover step] $full $hold [expr {!$full}]]

# Transistor cycles beside the settling run
# A run that cannot hold injection reports its reason and counts as no lock,
# and the figures it could not make stay unprinted.
set cycles_held 0
if {!$full} {
    if {[catch {transistor_cycles $work $header $netlist $root $vdd $n $code $curve} cycles]} {
        puts "loop: transistor cycles failed: [lindex [split $cycles \n] 0]"
        set cycles [dict create count_right 0 sign_right 0]
    } else {
        set cycles_held 1
    }
}

# Model against transistors on a frequency step
# Both loops start in their own pump-only lock with injection never
# requested, and take the same reference, whose frequency rises 0.5% after
# three settled cycles. vctrl is read at each reference edge at the PFD from
# the step on, and the largest gap between the two responses is taken as a
# share of the vctrl step that the ring card's gain gives. The runs go in a
# folder of their own. They take the transistor cycles' alignment, which
# depends only on the corner and the SAR's code, or make their own when the
# cycles failed before it.
set compare_error {}
if {!$full} {
    set compare_work [file join $work compare]
    file mkdir $compare_work
    set compare_before 3
    set compare_after 10
    set compare_steps 100
    set compare_ratio [expr {1.0 / 1.005}]
    if {[catch {
        set compare_card [ring_model_card $curve $vdd]
        set compare_fits [loop_block_fits $compare_work $header $netlist $vdd $curve]
        set channel [open [file join $compare_work fitted_blocks.spice] w]
        puts $channel [fitted_blocks $root $compare_fits $compare_card]
        close $channel
        if {$cycles_held} {
            set compare_setup [dict merge [dict get $cycles align] {cpu 0.0}]
        } else {
            set compare_setup [cycles_align $compare_work $header $netlist $root $vdd $n $code $curve]
        }
        set compare_lock [cycles_pump_lock $compare_work $header $netlist $root $vdd $n $code $curve $compare_setup pump_probe]
        set transistor_step [cycles_step_run $compare_work $header $netlist $root $vdd $n $code $compare_setup \
            [dict get $compare_lock step] $compare_steps step_run $compare_before $compare_after $compare_ratio]
        set model_step [model_step_response $compare_work $root $vdd $n $code $compare_card \
            $compare_before $compare_after $compare_ratio $compare_steps]

        # Print both responses
        foreach label {transistor model} response [list $transistor_step $model_step] {
            set first [lindex [dict get $response vctrl] 0]
            puts [format "loop: %s vctrl from %.5f V, then %s mV" $label $first \
                [join [lmap value [lrange [dict get $response vctrl] 1 end] {format %+.3f [expr {($value - $first) * 1e3}]}] { }]]
        }
        set compare_error [step_response_error [dict get $transistor_step vctrl] [dict get $model_step vctrl] [dict get $model_step step]]
        set compare_cpu [expr {[dict get $compare_fits cpu] + [dict get $compare_setup cpu] + [dict get $compare_lock cpu] \
            + [dict get $transistor_step cpu] + [dict get $model_step cpu]}]
        puts [format "loop: the vctrl step for 0.5%% is %.3f mV on the ring card's gain, and the comparison took %.0f s of CPU" \
            [expr {[dict get $model_step step] * 1e3}] $compare_cpu]
    } reason]} {
        puts "loop: the model comparison failed: [lindex [split $reason \n] 0]"
        set compare_error {}
    }
}

set output [spice_wait $work settle]
set settle_seconds [spice_seconds $work settle]
set table [measure::read_table [file join $work loop.txt]]
set times [dict get $table time]
set ref_edges [measure::crossings $times [dict get $table v(ref)] $half rise]
set ring_edges [measure::crossings $times [dict get $table v(xcore.ring_out)] $half rise]
set feedback_edges [gated_edges $table $half]
set decision [measure::lock_decision $times [dict get $table v(v_locked)] $ref_edges $ring_edges $feedback_edges $n $t_ld 10]
set flag_rises [measure::crossings $times [dict get $table v(v_locked)] $half rise]
set settled [dict get $decision locked]
if {$settled && ([lindex $times end] - [lindex $flag_rises end]) < 20 / $f_ref} {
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

# Report
if {$compare_error ne {}} {
    puts [format "model_error_pct = %.2f" $compare_error]
}
set locked [expr {$settled && $cycles_held && [dict get $cycles count_right] && [dict get $cycles sign_right] && [dict get $cycles outside] == 0}]
puts [format "settle_phase_error_start_ps = %.1f" [expr {[lindex $start_errors 0] * 1e12}]]
puts [format "handover_error_pct = %.2f" [expr {100 * $error}]]
puts [format "sar_code = %d" $code]
puts [format "settle_cpu_s = %.0f" $settle_seconds]
puts [format "loop_cpu_s = %.0f" [own_children_cpu]]
puts "settle_locked = $settled"
puts "cycles_held = $cycles_held"
puts "cycles_count_right = [dict get $cycles count_right]"
puts "cycles_sign_right = [dict get $cycles sign_right]"
puts "locked = $locked"
puts [format "phase_error_ps = %.1f" [expr {abs([dict get $decision worst_error]) * 1e12}]]
if {$cycles_held} {
    puts [format "cycles_cpu_s = %.0f" [dict get $cycles cpu]]
    puts "cycles_lock_runs = [dict get $cycles lock_runs]"
    puts [format "cycles_vint_v = %.5f" [dict get $cycles volts]]
    puts [format "cycles_drift_uv = %.2f" [expr {[dict get $cycles drift] * 1e6}]]
    if {[dict get $cycles start_error] ne {}} {
        puts [format "static_slope_uv_ps = %.3f" [expr {[dict get $cycles static_slope] * 1e-6}]]
        puts [format "start_error_ps = %.2f" [expr {[dict get $cycles start_error] * 1e12}]]
        puts [format "equilibrium_error_ps = %.1f" [expr {[dict get $cycles equilibrium] * 1e12}]]
    }
    puts "cycles_outside_window = [dict get $cycles outside]"
    puts "cycles_slip_high = [dict get $cycles slip_high]"
    puts [format "n5_set_delay_ps = %.1f" [expr {[dict get $cycles n5_set] * 1e12}]]
    if {[dict get $cycles slopes] ne {}} {
        puts [format "slope_lead = %.3f" [dict get $cycles slopes lead]]
        puts [format "slope_lag = %.3f" [dict get $cycles slopes lag]]
    }

    # Figures of a run at equilibrium only
    if {[dict get $cycles met]} {
        puts [join [dict get $cycles pattern] \n]
        puts [format "select_lead_ps = %.0f" [expr {[dict get $cycles lead] * 1e12}]]
        puts [format "select_close_ps = %.0f" [expr {[dict get $cycles close] * 1e12}]]
        puts [format "period_error_ps = %.1f" [expr {[dict get $cycles period_error] * 1e12}]]
        puts [format "spur_dbc = %.1f" [dict get $cycles spur]]
        puts [format "power_mw = %.3f" [expr {[dict get $cycles power] * 1e3}]]
    }
}
