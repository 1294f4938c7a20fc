# Model code tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
source [file join $root bench measure.tcl]
source [file join $root bench loop_decks.tcl]
source [file join $root model fit_decks.tcl]
source [file join $root model loop_equations.tcl]
source [file join $root model behav_loop.tcl]
source [file join $root model loop_fits.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# The plan's first cut, whose crossover and margin were computed apart with
# numpy's complex arithmetic on a 2-million-point grid: 1.3701 MHz, 64.05 deg.
set plan_loop [dict create i_cp 20e-6 k_n 0.35 f_ref 50e6 r 25e3 c1 20e-12 c2 0.67e-12]

# Loop equations
test margins-known {the plan's loop crosses at 1.370 MHz with 64.05 deg} -body {
    set result [loop_margins $plan_loop]
    list [near [dict get $result bw_hz] 1.3701e6 2e3] [near [dict get $result pm_deg] 64.05 0.05]
} -result {1 1}

test margins-double-pump {twice the pump current nearly doubles the crossover} -body {
    set loop $plan_loop
    dict set loop i_cp 40e-6
    set ratio [expr {[dict get [loop_margins $loop] bw_hz] / [dict get [loop_margins $plan_loop] bw_hz]}]
    expr {$ratio > 1.8 && $ratio < 2.1}
} -result 1

test margins-delay {the integrator and the sampling delay take 94.9 deg at 1.37 MHz} -body {
    set omega [expr {2 * acos(-1) * 1.37e6}]
    set loop_phase [lindex [open_loop $omega $plan_loop] 1]
    set filter_phase [lindex [filter_impedance $omega 25e3 20e-12 0.67e-12] 1]
    near [expr {($filter_phase - $loop_phase) * 180 / acos(-1)}] 94.93 0.02
} -result 1

test margins-missing {a loop without C2 fails} -body {
    loop_margins [dict remove $plan_loop c2]
} -returnCodes error -match glob -result {*positive c2*}

test margins-negative {a negative pump current fails} -body {
    set loop $plan_loop
    dict set loop i_cp -20e-6
    loop_margins $loop
} -returnCodes error -match glob -result {*positive i_cp*}

test margins-garbled {a garbled value fails} -body {
    set loop $plan_loop
    dict set loop k_n 0.3x
    loop_margins $loop
} -returnCodes error -match glob -result {*positive k_n*}

test impedance-mid {between zero and pole the filter is about R} -body {
    lassign [filter_impedance [expr {2 * acos(-1) * 3e6}] 25e3 20e-12 0.67e-12] magnitude phase
    near $magnitude 23264 10
} -result 1

test injecting-known {the plan's injecting gain is 0.0068 a cycle} -body {
    near [injecting_gain $plan_loop] 0.00677 0.00002
} -result 1

test ring-gain-cubic {k_n is the cubic's slope at vctrl} -body {
    near [ring_gain {20.0 1.0 -0.5 0.25} 0.4 0.9] [expr {1.0 - 2 * 0.5 * 0.5 + 3 * 0.25 * 0.25}] 1e-12
} -result 1

# Fallback band
proc steps_curve {code} {
    set band [expr {$code >> 4}]
    set tap [expr {$code & 15}]
    expr {(300e6 + $band * 150e6) * (1 + $tap * 0.04)}
}
test fallback-down {a target below band 2 steps down} -body {
    fallback_band steps_curve 500e6
} -result {1 1}
test fallback-up {a target above band 2 steps up} -body {
    fallback_band steps_curve 1100e6
} -result {3 1}
test fallback-stay {a target inside band 2 takes no step} -body {
    fallback_band steps_curve 700e6
} -result {2 0}
test fallback-unreachable {a target that no band reaches fails} -body {
    fallback_band steps_curve 2e9
} -returnCodes error -match glob -result {*no band reaches*}

# Worst picks
test extremes-order {the smallest and largest are found in both orders} -body {
    list [extremes {1.2 0.9 2.5}] [extremes {2.5 0.9 1.2}]
} -result {{1 2} {1 0}}
test extremes-empty {an empty list fails} -body {
    extremes {}
} -returnCodes error -match glob -result {*no values*}

# Log parsing
test values-ok {a fit line reads by key} -body {
    fit_values "noise\nfit filter r_ohm 25000 c1_f 2e-11 c2_f 6.7e-13\n" "fit filter" {r_ohm c1_f c2_f}
} -result {r_ohm 25000 c1_f 2e-11 c2_f 6.7e-13}
test values-missing {a missing key fails} -body {
    fit_values "fit filter r_ohm 25000 c1_f 2e-11\n" "fit filter" {r_ohm c1_f c2_f}
} -returnCodes error -match glob -result {*printed no c2_f*}
test values-garbled {a garbled value fails} -body {
    fit_values "fit filter r_ohm 25k c1_f 2e-11 c2_f 6.7e-13\n" "fit filter" {r_ohm c1_f c2_f}
} -returnCodes error -match glob -result {*gives '25k'*}
test values-other-tag {a line of another tag is not read} -body {
    fit_values "fit filters r_ohm 1 c1_f 1 c2_f 1\n" "fit filter" {r_ohm}
} -returnCodes error -match glob -result {*printed no r_ohm*}
test rows-none {no line at all fails} -body {
    fit_rows "nothing here\n" "fit dac" {code volts ohms}
} -returnCodes error -match glob -result {*nothing begins*}
test rows-two {every line becomes a row} -body {
    llength [fit_rows "fit dac code 0 volts 0.4 ohms 2000\nfit dac code 1 volts 0.47 ohms 2100\n" "fit dac" {code volts ohms}]
} -result 2

# Fitted blocks and the bus
test map-missing {a piece that the stand-in lacks fails} -body {
    fit_map "R1 a b 25k" {"R1 a b 30k" "R1 a b 1k"} filter
} -returnCodes error -match glob -result {*has no 'R1 a b 30k'*}
test bus-early {a write before the reset release fails} -body {
    model_bus [model_schedule 50e6 10 100 0.0] 15 {{2 0 79}}
} -returnCodes error -match glob -result {*before the reset*}
test bus-back-to-back {two writes on adjacent edges keep the enable high between them} -body {
    set lines [split [model_bus [model_schedule 50e6 10 100 0.0] 15 {{6 1 10} {7 0 111}}] "\n"]
    list [llength $lines] [lindex [lindex $lines 2] 2] [lindex [lindex $lines 3] 2] [lindex [lindex $lines 4] 2]
} -result {5 1s 1s 0s}
test blocks-ring-card {the softer edges continue the ring's card, with or without its last newline} -body {
    set fits [dict create on_time_s 240e-12 gain_up 1.0 gain_dn 1.0 r_ohm 25e3 c1_f 20e-12 c2_f 0.67e-12 \
        tap_first_v 0.4 tap_step_v 0.067 dac_ohms 3e3 rail_low_v 0.36 rail_high_v 1.44 divclk_s 700e-12]
    lmap card [list ".model tc_ring_curves tc_ring_va\n+ alpha=1\n" ".model tc_ring_curves tc_ring_va\n+ alpha=1"] {
        lrange [split [string trimright [fitted_blocks $root $fits $card]] \n] end-2 end
    }
} -result {{{.model tc_ring_curves tc_ring_va} {+ alpha=1} {+ sharpness=3}} {{.model tc_ring_curves tc_ring_va} {+ alpha=1} {+ sharpness=3}}}
# Ring bench deck and curve
test ring-deck-full {the loop's ring deck swaps the models and times every code} -body {
    set lines [split [ring_deck /corner/header.spice /corner/netlist.spice $root] \n]
    set endc [lsearch -exact $lines .endc]
    list [lrange $lines 1 2] [llength [lsearch -all -regexp $lines {^\s*\.(lib|include) .*(sky130|analog/)}]] \
        [lsearch -all -inline -glob $lines {set sweep_all*}] [lindex $lines $endc-1]
} -result {{{.include /corner/header.spice} {.include /corner/netlist.spice}} 0 {{set sweep_all = 1}} {rusage all}}
test ring-deck-no-switch {a ring bench without its sweep switch fails} -setup {
    set fake [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ring_deck_[pid]]
    file mkdir [file join $fake bench]
    set channel [open [file join $fake bench ring.sp] w]
    puts $channel "* ring\n.control\nset sweep_all = 2\n.endc\n.end"
    close $channel
} -body {
    ring_deck header netlist $fake
} -cleanup {
    file delete -force $fake
} -returnCodes error -result {loop: the ring bench has 0 sweep_all switches, not one}

# Build a ring table of every code, or of the given codes only
proc ring_table {{codes {}}} {
    set text "f_low_mhz = 500\n"
    for {set code 0} {$code < 64} {incr code} {
        if {[llength $codes] && $code ni $codes} continue
        set band [expr {$code / 16}]
        set tap [expr {$code % 16}]
        append text "band $band tap $tap vctrl [expr {0.4 + 0.067 * $tap}] f_mhz [expr {400 + 100 * $band + 20 * $tap}] icp_ua [expr {10 + $tap}]\n"
    }
    return $text
}
test ring-curve-full {every code is read with its units} -body {
    set curve [ring_curve [ring_table]]
    set point [dict get $curve 37]
    list [dict size $curve] [near [dict get $point volts] 0.735 1e-9] [near [dict get $point frequency] 700e6 1] \
        [near [dict get $point current] 15e-6 1e-12]
} -result {64 1 1 1}
test ring-curve-ends {a table of the band ends only fails} -body {
    ring_curve [ring_table {0 15 16 31 32 47 48 63 39 40}]
} -returnCodes error -result {loop: the ring table holds 10 of 64 codes}
test ring-curve-dead {a code that did not run fails} -body {
    ring_curve [string map {"f_mhz 980 " "f_mhz 0 "} [ring_table]]
} -returnCodes error -result {loop: the ring did not run at band 3 tap 14}
test ring-curve-garbled {a garbled frequency fails} -body {
    ring_curve [string map {"f_mhz 980 " "f_mhz 9x0 "} [ring_table]]
} -returnCodes error -match glob -result {loop: ring table line * holds no number}
test ring-deck-plan {a plan gives every code its treatment in the deck} -body {
    set plan [lrepeat 64 0]
    lset plan 5 1
    lset plan 47 2
    set lines [split [ring_deck header netlist $root $plan] \n]
    set composed [lsearch -all -inline -glob $lines {compose plan *}]
    list [llength $composed] [lrange [lindex $composed 0] 3 end] [llength [lsearch -all -glob $lines {let plan =*}]]
} -result [list 1 [lreplace [lreplace [lrepeat 64 0] 5 5 1] 47 47 2] 0]
test ring-deck-whole {without a plan the deck times every code} -body {
    set lines [split [ring_deck header netlist $root] \n]
    list [llength [lsearch -all -glob $lines {compose plan *}]] [lsearch -all -inline -glob $lines {let plan =*}]
} -result {0 {{let plan = 2 + 0*vector(64)}}}
test ring-deck-short-plan {a plan of 63 codes fails} -body {
    ring_deck header netlist $root [lrepeat 63 2]
} -returnCodes error -match glob -result {loop: a ring plan needs 64 entries*}
test ring-deck-bad-plan {a plan entry other than 0, 1 or 2 fails} -body {
    ring_deck header netlist $root [lreplace [lrepeat 64 2] 9 9 3]
} -returnCodes error -match glob -result {loop: a ring plan needs 64 entries*}
test ring-deck-no-plan {a ring bench without its plan line fails} -setup {
    set fake [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ring_plan_[pid]]
    file mkdir [file join $fake bench]
    set channel [open [file join $fake bench ring.sp] w]
    puts $channel "* ring\n.control\nset sweep_all = 0\n.endc\n.end"
    close $channel
} -body {
    ring_deck header netlist $fake
} -cleanup {
    file delete -force $fake
} -returnCodes error -result {loop: the ring bench has 0 code plans, not one}
test ring-plan-codes {timed codes get 2 and current-only codes 1} -body {
    set plan [ring_plan {3 40} {0 41}]
    list [llength $plan] [lindex $plan 0] [lindex $plan 3] [lindex $plan 40] [lindex $plan 41] [lindex $plan 63]
} -result {64 1 2 2 1 0}

# Turn the lines of given codes into current-only lines
proc current_only_lines {table codes} {
    set lines {}
    foreach line [split $table \n] {
        if {[regexp {^band (\d+) tap (\d+) vctrl (\S+) f_mhz \S+ icp_ua (\S+)$} $line -> band tap volts microamps]
                && $band * 16 + $tap in $codes} {
            set line "band $band tap $tap vctrl $volts icp_ua $microamps"
        }
        lappend lines $line
    }
    return [join $lines \n]
}
test ring-curve-current-only {a current-only code that must be timed fails} -body {
    set timed {}
    for {set code 0} {$code < 64} {incr code} { if {$code != 5} { lappend timed $code } }
    ring_curve [current_only_lines [ring_table] {5 20}] $timed
} -returnCodes error -result {loop: the ring table has no frequency at band 1 tap 4}
test ring-curve-partial {a table with current-only codes reads when only the timed codes must have frequencies} -body {
    set timed {}
    for {set code 0} {$code < 64} {incr code} { if {$code ni {5 20}} { lappend timed $code } }
    set curve [ring_curve [current_only_lines [ring_table] {5 20}] $timed]
    list [dict size $curve] [dict exists $curve 5 frequency] [near [dict get $curve 5 current] 15e-6 1e-12] \
        [near [dict get $curve 6 frequency] 520e6 1] [dict keys $curve]
} -result [list 64 0 1 1 [lsearch -all [lrepeat 64 x] x]]
test ring-curve-whole-needs-all {by default every code must be timed} -body {
    ring_curve [current_only_lines [ring_table] {63}]
} -returnCodes error -result {loop: the ring table has no frequency at band 3 tap 15}
test ring-points-timed-wins {a timed line replaces a current-only one in either order} -body {
    set timed_line "band 2 tap 3 vctrl 0.6 f_mhz 650 icp_ua 12"
    set untimed_line "band 2 tap 3 vctrl 0.6 icp_ua 12.0001"
    list [dict get [ring_points "$untimed_line\n$timed_line"] 35 frequency] [dict get [ring_points "$timed_line\n$untimed_line"] 35 frequency] \
        [dict get [ring_points "$untimed_line\n$timed_line"] 35 current]
} -result {650000000.0 650000000.0 1.2e-5}
test ring-points-twice {a code timed twice fails} -body {
    ring_points "band 2 tap 3 vctrl 0.6 f_mhz 650 icp_ua 12\nband 2 tap 3 vctrl 0.6 f_mhz 651 icp_ua 12"
} -returnCodes error -result {loop: the ring tables time band 2 tap 3 twice}
test ring-points-dead-current {a current-only code without current fails} -body {
    ring_points "band 0 tap 7 vctrl 0.6 icp_ua 0"
} -returnCodes error -result {loop: the ring did not run at band 0 tap 7}
test ring-points-garbled-current {a garbled current fails} -body {
    ring_points "band 0 tap 7 vctrl 0.6 icp_ua 1x2"
} -returnCodes error -match glob -result {loop: ring table line * holds no number}
test schedule-step {edges from the step edge on move by the shift} -body {
    set edges [dict get [model_schedule 50e6 3 2 5e-9] edges]
    list [near [lindex $edges 1] 25e-9 1e-15] [near [lindex $edges 2] 50e-9 1e-15]
} -result {1 1}

# Loop fits
# A ring whose ln f rises 0.35 /V in every band from 300 MHz times 1.4 a band,
# taps from 0.4 V in steps of 1/15 V, a flat reference of 20 uA and a pump
# at exactly its reference: the plan's first cut at every code.
proc flat_fits {up dn} {
    set curve [dict create]
    for {set code 0} {$code < 64} {incr code} {
        set volts [expr {0.4 + ($code & 15) / 15.0}]
        set frequency [expr {300e6 * pow(1.4, $code >> 4) * exp(0.35 * ($volts - 0.4))}]
        dict set curve $code [dict create volts $volts frequency $frequency current 20e-6]
    }
    dict create vdd 1.8 f_ref 50e6 v_low 0.4 curve $curve cubics [band_cubics $curve 0.4] reference {20e-6 0.0} \
        filter [dict create r_ohm 25e3 c1_f 20e-12 c2_f 0.67e-12] \
        pump [pump_table [list [dict create vctrl 1.4 iref 20e-6 up [expr {$up * 20e-6}] dn [expr {$dn * 20e-6}]] \
            [dict create vctrl 0.4 iref 20e-6 up [expr {$up * 20e-6}] dn [expr {$dn * 20e-6}]]]]
}
test pump-gain-middle {the gain is the mean of UP and DN, interpolated} -body {
    set fits [dict create pump [pump_table [list [dict create vctrl 0.4 iref 1e-5 up 1e-5 dn 2e-5] \
        [dict create vctrl 1.4 iref 1e-5 up 3e-5 dn 4e-5]]]]
    list [near [pump_gain $fits 0.9] 2.5 1e-9] [near [pump_gain $fits 0.4] 1.5 1e-9] [near [pump_gain $fits 2.0] 3.5 1e-9]
} -result {1 1 1}
test pump-gain-order {rows in falling order give the same gains} -body {
    set rising [dict create pump [pump_table [list [dict create vctrl 0.4 iref 1e-5 up 1e-5 dn 1e-5] \
        [dict create vctrl 0.9 iref 1e-5 up 2e-5 dn 2e-5] [dict create vctrl 1.4 iref 1e-5 up 4e-5 dn 4e-5]]]]
    set falling [dict create pump [pump_table [list [dict create vctrl 1.4 iref 1e-5 up 4e-5 dn 4e-5] \
        [dict create vctrl 0.9 iref 1e-5 up 2e-5 dn 2e-5] [dict create vctrl 0.4 iref 1e-5 up 1e-5 dn 1e-5]]]]
    list [near [pump_gain $rising 1.15] 3.0 1e-9] [near [pump_gain $falling 1.15] 3.0 1e-9] [near [pump_gain $falling 0.65] 1.5 1e-9]
} -result {1 1 1}
test pump-gain-dead {a pump that gives no DN current fails} -body {
    pump_table [list [dict create vctrl 0.4 iref 1e-5 up 1e-5 dn 0.0] [dict create vctrl 1.4 iref 1e-5 up 1e-5 dn 1e-5]]
} -returnCodes error -match glob -result {*no current at vctrl 0.4*}
test pump-gain-one-point {a single pump point fails} -body {
    pump_table [list [dict create vctrl 0.4 iref 1e-5 up 1e-5 dn 1e-5]]
} -returnCodes error -match glob -result {*at least two*}
test reference-line {the reference current follows its line} -body {
    near [reference_current [dict create reference {5e-6 10e-6}] 0.9] 14e-6 1e-12
} -result 1
test sweep-known {every code of the flat ring gives the plan's loop} -body {
    set sweep [loop_sweep [flat_fits 1.0 1.0] test]
    lassign [extremes [dict get $sweep bw_mhz]] narrow wide
    list [expr {[llength [dict get $sweep bw_mhz]] >= 12}] [near [lindex [dict get $sweep bw_mhz] $narrow] 1.3701 0.002] \
        [near [lindex [dict get $sweep bw_mhz] $wide] 1.3701 0.002] [near [lindex [dict get $sweep pm_deg] 0] 64.05 0.05]
} -result {1 1 1 1}
test sweep-double-dn {a pump at twice its reference on average nearly doubles the crossover} -body {
    set ratio [expr {[lindex [dict get [loop_sweep [flat_fits 1.0 3.0] test] bw_mhz] 0] / 1.3701}]
    expr {$ratio > 1.6 && $ratio < 2.1}
} -result 1
# Used bands of the fits bench
# Bands from 300, 420, 560 and 760 MHz whose ln f rises 0.6, 0.55, 0.5 and
# 0.45 /V from 0.4 V and bends up by 0.1 /V^2, with a pump reference that
# bends up too. For N = 10 and 11 the SAR and the fallback end in band 1, and
# from N = 12 in band 2, so bands 0 and 3 are read only at the seed.
proc bent_curve {} {
    set curve [dict create]
    foreach base {300e6 420e6 560e6 760e6} slope {0.6 0.55 0.5 0.45} band {0 1 2 3} {
        for {set tap 0} {$tap < 16} {incr tap} {
            set x [expr {$tap / 15.0}]
            dict set curve [expr {$band * 16 + $tap}] [dict create volts [expr {0.4 + $x}] \
                frequency [expr {$base * exp($slope * $x + 0.1 * $x * $x)}] current [expr {5e-6 + 10e-6 * $x + 2e-6 * $x * $x}]]
        }
    }
    return $curve
}

# The ring points that a sweep of the given timed codes gives
proc timed_points {curve timed} {
    set points [dict create]
    dict for {code point} $curve {
        if {$code ni $timed} { dict unset point frequency }
        dict set points $code $point
    }
    return $points
}

# Fits from a curve and its cubics, with a flat pump
proc curve_fits {curve cubics} {
    set volts {}
    set currents {}
    dict for {code point} $curve {
        lappend volts [dict get $point volts]
        lappend currents [dict get $point current]
    }
    dict create vdd 1.8 f_ref 50e6 v_low 0.4 curve $curve cubics $cubics reference [polyfit $volts $currents 1] \
        filter [dict create r_ohm 25e3 c1_f 20e-12 c2_f 0.67e-12] \
        pump [pump_table [list [dict create vctrl 1.4 iref 20e-6 up 20e-6 dn 20e-6] [dict create vctrl 0.4 iref 20e-6 up 20e-6 dn 20e-6]]]
}

# Silence the sweep's lines
proc quiet_sweep {fits} {
    rename puts real_puts
    proc puts {args} {}
    set result [catch {loop_sweep $fits test} sweep]
    rename puts {}
    rename real_puts puts
    if {$result} { error $sweep }
    return $sweep
}

test wants-from-seed {from the seed the sweep wants the rest of bands 1 and 2} -body {
    set wanted [sweep_wants [timed_points [bent_curve] [sweep_seed]] 50e6]
    set expected {}
    for {set code 16} {$code < 48} {incr code} { if {$code ni [sweep_seed]} { lappend expected $code } }
    list [llength $wanted] [expr {$wanted eq $expected}]
} -result {29 1}
test wants-none-once-timed {with bands 1 and 2 and the seed timed nothing more is wanted} -body {
    set timed [sweep_seed]
    for {set code 16} {$code < 48} {incr code} { lappend timed $code }
    sweep_wants [timed_points [bent_curve] $timed] 50e6
} -result {}
test wants-nothing-timed {with nothing timed the SAR's first trial code's band is wanted} -body {
    sweep_wants [timed_points [bent_curve] {}] 50e6
} -result {32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47}
test wants-no-band {a target that no band reaches fails as the fallback does} -body {
    set curve [bent_curve]
    dict for {code point} $curve { dict set curve $code frequency [expr {[dict get $point frequency] * 3}] }
    sweep_wants [timed_points $curve [dict keys $curve]] 50e6
} -returnCodes error -match glob -result {model: no band reaches*}
test used-bands-same-sweep {the sweep on the used bands equals the sweep on the whole curve} -body {
    set curve [bent_curve]
    set timed [sweep_seed]
    set rounds 0
    while {[llength [set wanted [sweep_wants [timed_points $curve $timed] 50e6]]]} {
        lappend timed {*}$wanted
        incr rounds
    }
    set points [timed_points $curve $timed]
    set whole [quiet_sweep [curve_fits $curve [band_cubics $curve 0.4]]]
    set used [quiet_sweep [curve_fits $points [timed_cubics $points 0.4]]]
    list $rounds [llength $timed] [expr {$used eq $whole}] [llength [dict get $whole label]]
} -result {1 33 1 18}
test wants-one-search {the SAR alone at N = 15 wants the rest of its final band, then nothing} -body {
    set first [sweep_wants [timed_points [bent_curve] {16 32 48}] 50e6 15 sar_search]
    set timed [concat {16 32 48} $first]
    list $first [sweep_wants [timed_points [bent_curve] $timed] 50e6 15 sar_search]
} -result {{33 34 35 36 37 38 39 40 41 42 43 44 45 46 47} {}}
test wants-one-search-slow {a ring 10% slower ends the SAR in band 3} -body {
    set curve [bent_curve]
    dict for {code point} $curve { dict set curve $code frequency [expr {[dict get $point frequency] * 0.9}] }
    sweep_wants [timed_points $curve {16 32 48}] 50e6 15 sar_search
} -result {49 50 51 52 53 54 55 56 57 58 59 60 61 62 63}
test wants-bad-n {an N outside 10 to 15 fails} -body {
    sweep_wants [timed_points [bent_curve] {16 32 48}] 50e6 16 sar_search
} -returnCodes error -result {loop: N = '16' is outside 10 to 15}
test wants-bad-search {an unknown search fails} -body {
    sweep_wants [timed_points [bent_curve] {16 32 48}] 50e6 15 sar
} -returnCodes error -result {loop: 'sar' is neither sar_search nor fallback_band}
test wants-empty {an empty list of N fails} -body {
    sweep_wants [timed_points [bent_curve] {16 32 48}] 50e6 {} sar_search
} -returnCodes error -result {loop: a ring sweep needs at least one N and one search}
test timed-cubics-whole {on a whole curve the timed cubics are the band cubics} -body {
    expr {[timed_cubics [bent_curve] 0.4] eq [band_cubics [bent_curve] 0.4]}
} -result 1
test timed-cubics-partial {a band with an untimed tap has no cubic, and its gain fails} -body {
    set timed {}
    for {set code 16} {$code < 64} {incr code} { if {$code != 40} { lappend timed $code } }
    set cubics [timed_cubics [timed_points [bent_curve] $timed] 0.4]
    set fits [curve_fits [bent_curve] $cubics]
    list [lindex $cubics 0] [llength [lindex $cubics 1]] [lindex $cubics 2] [llength [lindex $cubics 3]] \
        [catch {loop_at $fits 2 0.6}] [catch {loop_at $fits 1 0.6}]
} -result {{} 4 {} 4 1 0}
test sweep-report {the narrowest and widest loops are printed in order} -body {
    set sweep [dict create label {a b c} bw_mhz {2.5 0.9 1.2} pm_deg {60 58 70} injecting {0.01 0.02 0.005}]
    set printed {}
    rename puts real_puts
    proc puts {args} { global printed; lappend printed [lindex $args end] }
    report_sweep $sweep test
    rename puts {}
    rename real_puts puts
    lrange $printed 1 3
} -result {{bw_mhz = 0.900} {bw_mhz = 2.500} {pm_deg = 58.00}}

# Loop power
set power_parts [dict create ring 1.5e-3 bias 0.2e-3 divider 0.6e-3 outbuf 1.0e-3 pfd 0.1e-3 pump 0.3e-3 dac 0.4e-3]
test power-sum {the seven blocks add up} -body {
    near [loop_power $power_parts] 4.1e-3 1e-12
} -result 1
test power-missing {a loop power without the DAC fails} -body {
    loop_power [dict remove $power_parts dac]
} -returnCodes error -match glob -result {*no dac*}
test power-negative {a block that gives power back fails} -body {
    loop_power [dict replace $power_parts pump -0.3e-3]
} -returnCodes error -match glob -result {*pump draws*}
test power-garbled {a garbled power fails} -body {
    loop_power [dict replace $power_parts outbuf 1.0e-3x]
} -returnCodes error -match glob -result {*outbuf draws*}
test power-extra {a block outside the loop fails} -body {
    loop_power [dict replace $power_parts logic 1e-3]
} -returnCodes error -match glob -result {*other than its own*}

# CPU of finished runs
set stat_line {4242 (tclsh (a) b) S 1 4242 4242 0 -1 4194560 900 5000 0 0 12 3 1234 66 20 0 1 0 100 0 0}
test children-known {cutime and cstime after the command field give the seconds} -body {
    near [children_cpu $stat_line 100] 13.0 1e-9
} -result 1
test children-ticks {the clock rate divides the ticks} -body {
    near [children_cpu $stat_line 250] 5.2 1e-9
} -result 1
test children-own-time {the bench's own time is not counted} -body {
    expr {[children_cpu {1 (x) S 1 1 1 0 -1 0 0 0 0 0 700 0 5 0 20} 100] == 0.05}
} -result 1
test children-short {a cut status fails} -body {
    children_cpu {4242 (tclsh) S 1 4242 4242 0 -1} 100
} -returnCodes error -match glob -result {*cut short*}
test children-garbled {a garbled count fails} -body {
    children_cpu {4242 (tclsh) S 1 4242 4242 0 -1 4194560 900 5000 0 0 12 3 12x4 66 20} 100
} -returnCodes error -match glob -result {*'12x4'*}
test children-no-command {a status without its command field fails} -body {
    children_cpu {4242 tclsh S 1} 100
} -returnCodes error -match glob -result {*no command field*}
test children-live {a finished child's CPU is counted} -body {
    set before [finished_runs_cpu]
    exec sh -c {i=0; while test $i -lt 200000; do i=$((i+1)); done}
    expr {[finished_runs_cpu] - $before > 0.05}
} -result 1


# Ring card lock point
set step_card ".model tc_ring_curves tc_ring_va\n+ v_low=0.396 v_high=1.404\n+ f_b3=500000000.0 c1_b3=1.0 c2_b3=-0.5 c3_b3=0.0\n"

test card-lock-known {the cubic's root and slope} -body {
    lassign [card_lock $step_card 3 [expr {500e6 * exp(0.18)}] 1.008] volts gain
    list [format %.5f $volts] [format %.4f $gain]
} -result {0.59600 0.8000}

test card-lock-straight {a straight band gives its slope} -body {
    set card [string map {c2_b3=-0.5 c2_b3=0.0} $step_card]
    lassign [card_lock $card 3 [expr {500e6 * exp(0.3)}] 1.008] volts gain
    list [format %.5f $volts] [format %.4f $gain]
} -result {0.69600 1.0000}

test card-lock-missing {a card without the band's coefficient fails} -body {
    card_lock [string map {c2_b3=-0.5 {}} $step_card] 3 600e6 1.008
} -returnCodes error -match glob -result {*no number for c2_b3*}

test card-lock-garbled {a garbled coefficient fails} -body {
    card_lock [string map {c1_b3=1.0 c1_b3=fast} $step_card] 3 600e6 1.008
} -returnCodes error -match glob -result {*no number for c1_b3*}

test card-lock-reach {a frequency outside the band fails} -body {
    card_lock $step_card 3 2e9 1.008
} -returnCodes error -match glob -result {*does not reach*}

# Step deck
test step-deck-pins {the deck holds the code, N and a low request} -body {
    set text [model_step_deck $root step 1.8 15 51 0.6 {1e-9 40e-9} 15e-9 37e-9 80e-9 100]
    list [regexp {v_inj_req inj_req 0 0\.0} $text] [regexp {v_band1 band1 0 1\.8} $text] [regexp {v_c2 c2 0 0\.0} $text] \
        [regexp {v_n3 n3 0 1\.8} $text] [regexp {\.ic v\(vint\)=0\.6 v\(vctrl\)=0\.6} $text] [regexp {tran 10p 80e-9 0 1\.333e-11} $text]
} -result {1 1 1 1 1 1}

cleanupTests
