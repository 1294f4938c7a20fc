# Transistor-cycle helper tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure.tcl]
source [file join $here .. bench loop_decks.tcl]
source [file join $here .. bench cycles.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Zero-charge bracket
test bracket-known {the zero lies where the drift changes sign} -body {
    set bracket [search_bracket {{0.590 40e-6 0.600 1.0} {0.594 -45e-6 0.610 1.5} {0.585 1200e-6 0.590 0.0}}]
    list [lmap point $bracket {lindex $point 3}] [lmap value [search_zero $bracket] {format %.4f $value}]
} -result {{1.0 1.5} {0.6047 0.5919}}

test bracket-runaway {a point that pumps away past its neighbour is still ordered by its set vint} -body {
    set bracket [search_bracket {{0.4492 -70e-6 0.440 1.5} {0.4500 7000e-6 0.430 0.0}}]
    lmap point $bracket {lindex $point 3}
} -result {0.0 1.5}

test bracket-order {the same zero from the points in either order} -body {
    set up [search_zero [search_bracket {{0.58 30e-6 0.60 0.0} {0.59 -10e-6 0.61 1.5}}]]
    set down [search_zero [search_bracket {{0.59 -10e-6 0.61 1.5} {0.58 30e-6 0.60 0.0}}]]
    list [format %.4f [lindex $up 0]] [format %.4f [lindex $down 0]]
} -result {0.6075 0.6075}

test bracket-none {points that drift alike give no bracket} -body {
    search_bracket {{0.59 -40e-6 0.60 1.5} {0.60 -130e-6 0.61 3.0}}
} -result {}

test zero-alike {a pair that drifts alike fails} -body {
    search_zero {{0.59 -40e-6 0.60 1.5} {0.60 -130e-6 0.61 3.0}}
} -returnCodes error -match glob -result {*bracket no zero*}

test toward-lost-below {a falling vint closes in on the lost point below the lowest kept one} -body {
    lmap value [search_toward_lost {{0.68 -116e-6 0.69 1.5} {0.67 -65e-6 0.68 0.75}} {0.0 3.0}] {format %.2f $value}
} -result {0.50 0.25}

test toward-lost-above {a rising vint closes in on the lost point above the highest kept one, in either order} -body {
    set one [search_toward_lost {{0.60 40e-6 0.60 0.0} {0.61 20e-6 0.61 0.6}} {1.5 -1.0 2.4}]
    set two [search_toward_lost {{0.61 20e-6 0.61 0.6} {0.60 40e-6 0.60 0.0}} {2.4 -1.0 1.5}]
    list [lmap value $one {format %.2f $value}] [lmap value $two {format %.2f $value}]
} -result {{0.90 1.20} {0.90 1.20}}

test toward-lost-wrong-side {a lost point on the far side gives nothing} -body {
    search_toward_lost {{0.68 -116e-6 0.69 1.5} {0.67 -65e-6 0.68 0.75}} {3.0}
} -result {}

# Release placement
proc release_table {meta_change} {
    set times {}
    set clock {}
    set meta {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 10e-12}]
        lappend times $time
        # clock rises at 1.0, 2.0 and 3.0 ns
        set phase [expr {fmod($time, 1e-9)}]
        lappend clock [expr {$phase < 0.5e-9 ? 1.8 : 0.0}]
        lappend meta [expr {$time < $meta_change ? 0.0 : 1.8}]
    }
    return [dict create time $times v(xcore.xdiv.clock) $clock v(xcore.xdiv.reset_meta) $meta]
}

test release-known {the release moves to half a ring period before the sampling clock} -body {
    format %.2f [expr {[release_shift [release_table 2.1e-9] 0.9 1.8e-9 1e-9] * 1e9}]
} -result -0.30

test release-late {a release just after a clock rise moves later} -body {
    format %.2f [expr {[release_shift [release_table 3.1e-9] 0.9 2.05e-9 1e-9] * 1e9}]
} -result 0.45

test release-no-change {a synchroniser that never changes fails} -body {
    release_shift [release_table 9e-9] 0.9 1.8e-9 1e-9
} -returnCodes error -match glob -result {*never changed*}

test release-missing-node {a table without the clock names the node} -body {
    release_shift [dict remove [release_table 2.1e-9] v(xcore.xdiv.clock)] 0.9 1.8e-9 1e-9
} -returnCodes error -match glob -result {*v(xcore.xdiv.clock)*}

# Search steps that end early
test step-refine-decided {a refining point whose drift differs from the low end's decides the step} -body {
    list [search_step_done {} 1 30e-6 {0.60 -5e-6 0.60 0.5} {1.0}] [search_step_done {} 1 30e-6 {0.60 8e-6 0.60 0.5} {1.0}]
} -result {1 0}

test step-bracket {a point that brackets the zero ends the step} -body {
    search_step_done {{0.59 -20e-6 0.59 0.0} {0.58 40e-6 0.58 -0.75}} 0 0.0 {0.58 40e-6 0.58 -0.75} {-1.5}
} -result 1

test step-wrong-side {a first point that puts the zero below leaves the point above unrun} -body {
    list [search_step_done {{0.59 -20e-6 0.59 0.0}} 0 0.0 {0.59 -20e-6 0.59 0.0} {1.5}] \
        [search_step_done {{0.59 20e-6 0.59 0.0}} 0 0.0 {0.59 20e-6 0.59 0.0} {1.5}]
} -result {1 0}

test step-further-out {a widening point that still drifts alike runs the next one out} -body {
    list [search_step_done {{0.59 -20e-6 0.59 0.0} {0.58 -9e-6 0.58 -0.75}} 0 0.0 {0.58 -9e-6 0.58 -0.75} {-1.5}] \
        [search_step_done {{0.59 20e-6 0.59 1.5} {0.60 9e-6 0.60 3.0}} 0 0.0 {0.60 9e-6 0.60 3.0} {4.5}]
} -result {0 0}

# Pump-off slopes
# Errors from e(k+1) - settled = b (e(k) - settled) - d, with b taken by the
# sign of e(k) - settled and d the reference's move at edge k+1.
proc tail_errors {first shifts settled lead lag} {
    set errors [list [expr {$settled + $first}]]
    set x $first
    foreach shift [lrange $shifts 0 end-1] next_shift [lrange $shifts 1 end] {
        set x [expr {($x > 0 ? $lead : $lag) * $x - ($next_shift - $shift)}]
        lappend errors [expr {$settled + $x}]
    }
    return $errors
}

set tail_shifts {100e-12 100e-12 0.0 0.0 0.0}

test slopes-known {a tail with a reference step each way gives each sign's slope} -body {
    set slopes [measure::injection_slopes [tail_errors -100e-12 $tail_shifts -30e-12 -0.8 -0.2] $tail_shifts -30e-12 40e-12]
    list [format %.3f [dict get $slopes lead]] [format %.3f [dict get $slopes lag]] \
        [llength [dict get $slopes pairs lead]] [llength [dict get $slopes pairs lag]]
} -result {-0.800 -0.200 1 2}

test slopes-swapped {the signs' slopes swapped come out swapped} -body {
    set slopes [measure::injection_slopes [tail_errors -100e-12 $tail_shifts -30e-12 -0.2 -0.8] $tail_shifts -30e-12 40e-12]
    list [format %.3f [dict get $slopes lead]] [format %.3f [dict get $slopes lag]]
} -result {-0.200 -0.800}

test slopes-other-step {a step the other way gives the same slopes} -body {
    set shifts {-100e-12 -100e-12 0.0 0.0 0.0}
    set slopes [measure::injection_slopes [tail_errors 100e-12 $shifts 20e-12 0.1 0.25] $shifts 20e-12 40e-12]
    list [format %.3f [dict get $slopes lead]] [format %.3f [dict get $slopes lag]]
} -result {0.100 0.250}

test slopes-free-ring {a ring that ignores the injection gives a slope of one} -body {
    set errors {-50e-12 -50e-12 50e-12 50e-12 50e-12}
    set slopes [measure::injection_slopes $errors {100e-12 100e-12 0.0 0.0 0.0} 0.0 40e-12]
    list [format %.3f [dict get $slopes lead]] [format %.3f [dict get $slopes lag]]
} -result {1.000 1.000}

test slopes-one-sign {a tail that never leads fails} -body {
    measure::injection_slopes {-100e-12 -60e-12 -30e-12} {0.0 0.0 0.0} 0.0 40e-12
} -returnCodes error -match glob -result {*no pair of edges with a lead*}

test slopes-lengths {errors and shifts of different lengths fail} -body {
    measure::injection_slopes {-100e-12 20e-12 84e-12} {0.0 0.0} 0.0 40e-12
} -returnCodes error -match glob -result {*3 errors against 2 shifts*}

test slopes-garbled {an error that is no number fails} -body {
    measure::injection_slopes {-100e-12 nan? 84e-12} {0.0 0.0 0.0} 0.0 40e-12
} -returnCodes error -match glob -result {*is not a number*}

# Static slope and start error
test static-known {two runs give the drift's change per ps of error} -body {
    format %.3f [expr {[measure::static_slope {-7.9e-6 -39e-12} {-3.25e-6 -31.4e-12} 1e-12] * 1e-6}]
} -result 0.612

test static-order {the two runs in either order give the same slope} -body {
    list [format %.4f [expr {[measure::static_slope {1.22e-6 -24.1e-12} {-3.25e-6 -31.4e-12} 1e-12] * 1e-6}]] \
        [format %.4f [expr {[measure::static_slope {-3.25e-6 -31.4e-12} {1.22e-6 -24.1e-12} 1e-12] * 1e-6}]]
} -result {0.6123 0.6123}

test static-close {runs whose errors lie too close fail} -body {
    measure::static_slope {-7.9e-6 -39e-12} {-7.5e-6 -38.5e-12} 1e-12
} -returnCodes error -match glob -result {*0.50 ps apart*}

test static-wrong-sign {a drift that falls as fb's error rises fails} -body {
    measure::static_slope {-7.9e-6 -31.4e-12} {-3.25e-6 -39e-12} 1e-12
} -returnCodes error -match glob -result {*no static slope*}

test static-garbled {a run that is not two numbers fails} -body {
    measure::static_slope {-7.9e-6} {-3.25e-6 -31.4e-12} 1e-12
} -returnCodes error -match glob -result {*must be {drift error}*}

test start-known {a drift over the static slope gives ps from equilibrium, with its sign} -body {
    list [format %.2f [expr {[measure::start_error -7.9e-6 0.6e6] * 1e12}]] \
        [format %.2f [expr {[measure::start_error 1.2e-6 0.6e6] * 1e12}]]
} -result {-13.17 2.00}

test start-bad-slope {a slope that is not positive fails} -body {
    measure::start_error -7.9e-6 -0.6e6
} -returnCodes error -match glob -result {*must be positive*}

test start-garbled {a drift that is no number fails} -body {
    measure::start_error {} 0.6e6
} -returnCodes error -match glob -result {*must be numbers*}

# Correction step
test zero-known {two runs put the zero between them by their secant} -body {
    format %.3f [expr {[measure::zero_step {{0.8159 -7.9e-6} {0.8150 -3.25e-6}}] * 1e3}]
} -result -0.629

test zero-nearest {the secant uses the run nearest the last in vint, in any order} -body {
    set one [measure::zero_step {{0.8100 40e-6} {0.8159 -7.9e-6} {0.8150 -3.25e-6}}]
    set two [measure::zero_step {{0.8159 -7.9e-6} {0.8100 40e-6} {0.8150 -3.25e-6}}]
    list [format %.3f [expr {$one * 1e3}]] [format %.3f [expr {$two * 1e3}]]
} -result {-0.629 -0.629}

test zero-given-slope {a given slope steps from the last run alone} -body {
    list [format %.3f [expr {[measure::zero_step {{0.8159 -7.9e-6}} -5e-3] * 1e3}]] \
        [format %.3f [expr {[measure::zero_step {{0.8159 4e-6}} -5e-3] * 1e3}]]
} -result {-1.580 0.800}

test zero-rising {a drift that rises with vint fails} -body {
    measure::zero_step {{0.8150 -7.9e-6} {0.8159 -3.25e-6}}
} -returnCodes error -match glob -result {*does not fall*}

test zero-one-run {one run without a slope fails} -body {
    measure::zero_step {{0.8159 -7.9e-6}}
} -returnCodes error -match glob -result {*needs two runs*}

test zero-same-vint {runs at one vint fail} -body {
    measure::zero_step {{0.8159 -7.9e-6} {0.8159 -3.25e-6}}
} -returnCodes error -match glob -result {*same vint*}

test zero-garbled {a run that is not two numbers fails} -body {
    measure::zero_step {{0.8159 -7.9e-6} {0.8150}}
} -returnCodes error -match glob -result {*must be {vint drift}*}

test secant-lock-runs {two lock runs give the secant without the short runs} -body {
    set runs {{20.40e-3 -3.77e-6 -11.9e-12} {19.90e-3 -1.57e-6 -7.7e-12} {19.54e-3 4.23e-6 0.5e-12} {19.80e-3 2.69e-6 -1.7e-12}}
    list [secant_runs $runs] [format %.2f [expr {[measure::zero_step [secant_runs $runs]] * 1e3}]]
} -result {{{19.54e-3 4.23e-6} {19.80e-3 2.69e-6}} 0.45}

test secant-one-lock-run {one lock run still uses the short runs} -body {
    llength [secant_runs {{20.40e-3 -3.77e-6 -11.9e-12} {19.90e-3 -1.57e-6 -7.7e-12} {19.54e-3 4.23e-6 0.5e-12}}]
} -result 3

# Queued runs
# A stand-in ngspice on PATH appends the deck's name to a shared file and
# spins for a moment, so the order and the CPU count can be read.
proc stand_in_folder {} {
    set folder [file join [tcltest::temporaryDirectory] queue_[pid]]
    file mkdir [file join $folder bin]
    set script [file join $folder bin ngspice]
    set channel [open $script w]
    puts $channel "#!/bin/sh\necho \"\$2\" >> ../order.txt\ni=0\nwhile \[ \$i -lt 200000 \]; do i=\$((i+1)); done\necho done"
    close $channel
    file attributes $script -permissions 0755
    file mkdir [file join $folder work]
    return $folder
}

test queue-order {waiting for a later run first runs the earlier ones in order} -body {
    set folder [stand_in_folder]
    set saved $::env(PATH)
    set ::env(PATH) "[file join $folder bin]:$saved"
    set work [file join $folder work]
    spice_start $work first "* first"
    spice_start $work second "* second"
    spice_wait $work second
    set ::env(PATH) $saved
    set channel [open [file join $folder order.txt] r]
    set order [string trim [read $channel]]
    close $channel
    file delete -force $folder
    list [split $order \n] [expr {[spice_seconds $work first] > 0}] [expr {[spice_seconds $work second] > 0}]
} -result {{first.sp second.sp} 1 1}

# Ring frequency between taps
proc test_curve {} {
    set curve [dict create]
    for {set code 0} {$code < 64} {incr code} {
        set tap [expr {$code & 15}]
        dict set curve $code [dict create volts [expr {0.4 + 0.06 * $tap}] frequency [expr {500e6 * exp(0.05 * $tap + 0.2 * ($code >> 4))}] current 10e-6]
    }
    return $curve
}

test frequency-between-taps {ln f is interpolated between the taps that bound the voltage} -body {
    set curve [test_curve]
    list [format %.4f [expr {[curve_frequency $curve 1 0.43] / 1e6}]] [format %.4f [expr {[curve_frequency $curve 1 0.46] / 1e6}]]
} -result {626.1614 642.0127}

test frequency-past-ends {past the end taps the end pair's line goes on} -body {
    set curve [test_curve]
    list [format %.3f [expr {log([curve_frequency $curve 0 1.36] / 500e6)}]] [format %.3f [expr {log([curve_frequency $curve 0 0.34] / 500e6)}]]
} -result {0.800 -0.050}

# Reference timing from the alignment run
proc test_setup {} {
    dict create band 1 lock_volts 0.46 curve [test_curve] first_window 36e-9 step_time 11e-9 anchor 35.6e-9
}

test timing-faster {a run set above the lock voltage moves the reference earlier by the phase gained} -body {
    set timing [run_timing [test_setup] 0.012]
    list [format %.2f [expr {[dict get $timing advance] * 1e12}]] [format %.2f [expr {(35.6e-9 - [dict get $timing anchor]) * 1e12}]] \
        [format %.2f [expr {([dict get $timing anchor] - [dict get $timing pfd_on]) * 1e9}]]
} -result {199.00 199.00 3.00}

test timing-slower {a run set below it moves the reference later} -body {
    expr {[dict get [run_timing [test_setup] -0.012] anchor] > 35.6e-9}
} -result 1

test timing-scaled {a measured share and trim apply to the estimate} -body {
    set timing [run_timing [dict merge [test_setup] {advance_scale 0.5 trim 10e-12}] 0.012]
    format %.2f [expr {(35.6e-9 - [dict get $timing anchor]) * 1e12}]
} -result 89.50

test predicted-start {the short runs start 0.25% below the lock frequency, corrected by the core's ring} -body {
    set curve [test_curve]
    set lock [control_voltage $curve 1 620e6]
    set start [predicted_start $curve [dict create ratio 0.98 lock_volts $lock] 13 [expr {16 + 3}]]
    set volts [expr {$lock + [dict get $start step]}]
    list [format %.5f [expr {[curve_frequency $curve 1 $volts] / 500e6}]] [dict get $start drift_slope]
} -result {1.32321 -8e-3}

# Free ring frequency
test cycle-frequency {count periods from the first edge after a time, not the ones before} -body {
    set edges {}
    set time 0.0
    for {set index 0} {$index < 40} {incr index} {
        lappend edges $time
        set time [expr {$time + ($index < 20 ? 1.5e-9 : 1.25e-9)}]
    }
    list [format %.2f [expr {[cycle_frequency $edges 29.9e-9 10] / 1e6}]] [format %.2f [expr {[cycle_frequency $edges 0.1e-9 2] / 1e6}]]
} -result {800.00 666.67}

test cycle-frequency-short {too few edges after the time fail} -body {
    cycle_frequency {1e-9 2e-9 3e-9} 0 10
} -returnCodes error -match glob -result {*not 11*}

# Share of the advance from the first window
test correction-share {a first window 108 ps late off the settled error leaves 0.486 of a 211 ps advance} -body {
    set correction [timing_correction 211e-12 1.0 0.0 96e-12 -12.5e-12]
    list [format %.3f [dict get $correction advance_scale]] [dict get $correction trim]
} -result {0.486 0.0}

test correction-early {a first window early off the settled error asks for more than the estimate} -body {
    format %.3f [dict get [timing_correction 100e-12 1.0 0.0 -30e-12 0.0] advance_scale]
} -result 1.300

test correction-small {an estimate under 20 ps is kept and the rest trimmed} -body {
    set correction [timing_correction 10e-12 1.0 0.0 25e-12 5e-12]
    list [dict get $correction advance_scale] [format %.1f [expr {[dict get $correction trim] * 1e12}]]
} -result {1.0 20.0}

test correction-wild {a share outside 0.3 to 2 trims the whole difference instead} -body {
    set late [timing_correction 100e-12 1.0 0.0 300e-12 0.0]
    set early [timing_correction -39.5e-12 1.0 0.0 -97e-12 -19.2e-12]
    list [dict get $late advance_scale] [format %.1f [expr {[dict get $late trim] * 1e12}]] \
        [dict get $early advance_scale] [format %.1f [expr {[dict get $early trim] * 1e12}]]
} -result {1.0 300.0 1.0 -77.8}

test correction-trim-adds {a trim adds to the trim already made} -body {
    format %.1f [expr {[dict get [timing_correction 10e-12 1.0 5e-12 25e-12 5e-12] trim] * 1e12}]
} -result 25.0

test queue-unknown {waiting for a run that was never queued fails} -body {
    spice_wait [file join [tcltest::temporaryDirectory] nowhere] never
} -returnCodes error -match glob -result {*never queued*}

test queue-not-run {asking the CPU of a run that has not run fails} -body {
    spice_seconds [file join [tcltest::temporaryDirectory] nowhere] never
} -returnCodes error -match glob -result {*has not run*}

# Frequency-step grid
test stepped-grid-known {edges after the step come 0.5% sooner each} -body {
    lmap edge [stepped_grid 40e-9 20e-9 5 2 0.995] {format %.1f [expr {$edge * 1e9}]}
} -result {1.0 40.0 60.0 80.0 99.9 119.8 139.7}

test stepped-grid-slower {a ratio above one moves the edges later} -body {
    lmap edge [lrange [stepped_grid 40e-9 20e-9 5 2 1.005] end-1 end] {format %.1f [expr {$edge * 1e9}]}
} -result {120.2 140.3}

test stepped-grid-edge {a step at the anchor or the last edge fails} -body {
    list [catch {stepped_grid 40e-9 20e-9 5 0 0.995}] [catch {stepped_grid 40e-9 20e-9 5 5 0.995}]
} -result {1 1}

test stepped-grid-garbled {a garbled ratio fails} -body {
    stepped_grid 40e-9 20e-9 5 2 fast
} -returnCodes error -match glob -result {*not a frequency step*}

# Step response gap
test step-gap-known {the worst gap over the vctrl step} -body {
    format %.2f [step_response_error {0.600 0.601 0.603} {0.500 0.5012 0.5026} 0.004]
} -result {10.00}

test step-gap-double {a response twice as large gives 100%} -body {
    format %.2f [step_response_error {0.600 0.602 0.604} {0.500 0.504 0.508} 0.004]
} -result {100.00}

test step-gap-sign {a response of the wrong sign gives 200%} -body {
    format %.2f [step_response_error {0.600 0.602 0.604} {0.500 0.498 0.496} 0.004]
} -result {200.00}

test step-gap-orders {the worst gap is found wherever it lies and in either order} -body {
    list [format %.2f [step_response_error {0.6 0.601 0.602} {0.6 0.600 0.605} 0.004]] \
        [format %.2f [step_response_error {0.6 0.600 0.605} {0.6 0.601 0.602} 0.004]] \
        [format %.2f [step_response_error {0.6 0.604 0.602} {0.6 0.601 0.603} 0.004]]
} -result {75.00 75.00 75.00}

test step-gap-negative-step {a falling step gives the same share} -body {
    format %.2f [step_response_error {0.600 0.599 0.597} {0.500 0.4988 0.4974} -0.004]
} -result {10.00}

test step-gap-length {responses of unequal length fail} -body {
    step_response_error {0.6 0.601 0.602} {0.6 0.601} 0.004
} -returnCodes error -match glob -result {*samples*}

test step-gap-single {a single sample fails} -body {
    step_response_error {0.6} {0.6} 0.004
} -returnCodes error -match glob -result {*samples*}

test step-gap-garbled {a garbled sample fails} -body {
    step_response_error {0.6 0.601 nan?} {0.6 0.601 0.602} 0.004
} -returnCodes error -match glob -result {*holds*}

test step-gap-zero {a zero or missing step fails} -body {
    list [catch {step_response_error {0.6 0.601} {0.6 0.602} 0.0}] [catch {step_response_error {0.6 0.601} {0.6 0.602} {}}]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "cycles tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
