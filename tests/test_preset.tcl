# Preset search tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench loop_decks.tcl]

# Ring with four bands of 1.6:1 and a band ratio of 1.45
proc ring {scale code} {
    expr {$scale * 300e6 * pow(1.45, $code >> 4) * (1 + 0.6 * ($code & 15) / 15.0)}
}

test sar-timeout {the SAR stops at the trial code that times out} -body {
    sar_search {ring 1.0} 750e6
} -result 36

test sar-slow-ring {a slower ring ends on a higher code} -body {
    sar_search {ring 0.933} 750e6
} -result 40

test sar-too-fast {a ring too fast for every code ends on code 0} -body {
    sar_search {ring 10.0} 750e6
} -result 0

test handover-fast-side {the step reaches 6.25% fast from the SAR tap} -body {
    set step [handover_step {ring 1.0} 750e6 1.8]
    set volts [expr {[dict get $step start] + [dict get $step step]}]
    set tap [expr {($volts / 1.8 - 0.22) * 15 / 0.56}]
    set frequency [expr {300e6 * 1.45 * 1.45 * (1 + 0.6 * floor($tap) / 15.0) * pow((1 + 0.6 * (floor($tap) + 1) / 15.0) / (1 + 0.6 * floor($tap) / 15.0), $tap - floor($tap))}]
    list [dict get $step sar_code] [dict get $step error] [expr {abs($frequency / 796.875e6 - 1) < 1e-9}]
} -result {36 0.0625 1}

test handover-slow-side {a band that cannot go 6.25% fast steps slow} -body {
    proc flat {code} { expr {$code >= 32 && $code < 48 ? 700e6 + ($code & 15) * 5e6 : ($code < 32 ? 400e6 : 1.2e9)} }
    set step [handover_step flat 750e6 1.8]
    list [dict get $step error] [expr {[dict get $step step] < 0}]
} -result {-0.0625 1}

test handover-none {a band that reaches neither side fails} -body {
    proc narrow {code} { expr {$code >= 32 && $code < 48 ? 720e6 + ($code & 15) * 1e6 : ($code < 32 ? 400e6 : 1.2e9)} }
    handover_step narrow 750e6 1.8
} -returnCodes error -match glob -result {*neither side*}

test handover-out-of-window {a SAR that ends far from the target fails} -body {
    proc far {code} { expr {$code >= 32 && $code < 48 ? 749e6 + ($code & 15) * 0.01e6 : ($code < 32 ? 400e6 : 1.2e9)} }
    handover_step far 750e6 1.8
} -returnCodes error -match glob -result {*outside the comparator's window*}

test schedule-step {the phase step moves every edge from the first comparison on} -body {
    set schedule [loop_schedule 50e6 1e-9 80]
    set edges [dict get $schedule edges]
    list [format %.1f [expr {([lindex $edges 68] - [lindex $edges 67]) * 1e9}]] \
        [format %.1f [expr {([lindex $edges 67] - [lindex $edges 66]) * 1e9}]]
} -result {21.0 20.0}

test bus-write-order {MANUAL is written before CTRL, each half a cycle ahead of its edge} -body {
    set schedule [loop_schedule 50e6 0 40]
    set lines [split [bus_vectors $schedule 0x26 0x6F] "\n"]
    list [lindex $lines 2] [lindex $lines 3]
} -result {{1.150000e-07 1s 1s 0s 1s 0s 0s 1s 0s 0s 1s 1s 0s 1s 1s 1s 1s 0s} {1.350000e-07 1s 1s 0s 0s 0s 1s 1s 0s 1s 1s 1s 1s 1s 1s 1s 1s 0s}}

test schedule-fast-wait {edges 9 to 50 come 4 ns apart, and the hold keeps the reference period} -body {
    set schedule [loop_schedule 50e6 1e-9]
    set edges [dict get $schedule edges]
    set widths [dict get $schedule widths]
    list [lmap index {7 8 9 50 51 67 68} {format %.3f [expr {[lindex $edges $index] * 1e9}]}] \
        [lmap index {7 8 49 50 67} {format %.1f [expr {[lindex $widths $index] * 1e9}]}] \
        [format %.1f [expr {[dict get $schedule saved] * 1e9}]] [dict get $schedule hold_end] [dict get $schedule first_compare]
} -result {{145.000 165.000 169.000 333.000 353.000 673.000 694.000} {10.0 2.0 2.0 10.0 10.0} 672.0 67 68}

test schedule-fast-slower {a 10 ns wait saves 420 ns} -body {
    set schedule [loop_schedule 50e6 0 80 10e-9]
    list [format %.3f [expr {[lindex [dict get $schedule edges] 51] * 1e9}]] [format %.1f [expr {[dict get $schedule saved] * 1e9}]]
} -result {605.000 420.0}

test schedule-fast-none {a wait at the reference period gives the plain grid} -body {
    set edges [dict get [loop_schedule 50e6 0 80 20e-9] edges]
    list [format %.3f [expr {[lindex $edges 50] * 1e9}]] [format %.3f [expr {[lindex $edges 67] * 1e9}]]
} -result {1005.000 1345.000}

test schedule-fast-too-long {a wait period longer than the reference period fails} -body {
    loop_schedule 50e6 0 80 30e-9
} -returnCodes error -match glob -result {*does not fit a reference period*}

test schedule-fast-garbled {a garbled wait period fails} -body {
    loop_schedule 50e6 0 80 4n
} -returnCodes error -match glob -result {*'4n'*}

test schedule-fast-zero {a zero wait period fails} -body {
    loop_schedule 50e6 0 80 0
} -returnCodes error -match glob -result {*does not fit a reference period*}

test pwl-widths {each edge stays high for its own width} -body {
    reference_pwl [dict create period 20e-9 edges {5e-9 25e-9} widths {2e-9 10e-9}] 1.8
} -result {vref_in v_ref 0 pwl(0 0 4.950000e-09 0 5.050000e-09 1.8 6.950000e-09 1.8 7.050000e-09 0 2.495000e-08 0 2.505000e-08 1.8 3.495000e-08 1.8 3.505000e-08 0)}

test pwl-half-period {without widths every edge stays high for half a period} -body {
    reference_pwl [dict create period 20e-9 edges {5e-9 25e-9}] 1.8
} -result {vref_in v_ref 0 pwl(0 0 4.950000e-09 0 5.050000e-09 1.8 1.495000e-08 1.8 1.505000e-08 0 2.495000e-08 0 2.505000e-08 1.8 3.495000e-08 1.8 3.505000e-08 0)}

test pwl-width-count {a schedule with a width missing fails} -body {
    reference_pwl [dict create period 20e-9 edges {5e-9 25e-9} widths {2e-9}] 1.8
} -returnCodes error -result {loop: a schedule of 2 edges has 1 widths}

test pwl-width-garbled {a garbled or too short width fails} -body {
    list [catch {reference_pwl [dict create period 20e-9 edges {5e-9 25e-9} widths {2e-9 x}] 1.8}] \
        [catch {reference_pwl [dict create period 20e-9 edges {5e-9 25e-9} widths {2e-9 50e-12}] 1.8}]
} -result {1 1}

test falling-edge-width {the falling edge follows the edge's own width} -body {
    set schedule [loop_schedule 50e6 0 80]
    list [falling_edge $schedule 7] [falling_edge $schedule 8] [falling_edge $schedule 50]
} -result {1.550000e-07 1.670000e-07 3.430000e-07}

# Ring curve whose bands follow known cubics in vctrl above 0.396 V, with a
# pump reference current of 5 uA plus 10 uA/V. Bands listed in untimed have
# no frequencies.
proc cubic_curve {untimed} {
    set curve [dict create]
    foreach band {0 1 2 3} base {200e6 300e6 450e6 650e6} slope {2.0 1.6 1.2 0.9} {
        for {set tap 0} {$tap < 16} {incr tap} {
            set volts [expr {1.8 * (0.22 + $tap * 0.56 / 15)}]
            set x [expr {$volts - 0.396}]
            set point [dict create volts $volts current [expr {5e-6 + 10e-6 * $volts}]]
            if {$band ni $untimed} {
                dict set point frequency [expr {$base * exp($slope * $x - 0.3 * $x * $x + 0.05 * $x * $x * $x)}]
            }
            dict set curve [expr {$band * 16 + $tap}] $point
        }
    }
    return $curve
}

# Base frequency in MHz and slope of each band in a card
proc card_bands {card} {
    set result {}
    foreach band {0 1 2 3} {
        if {![regexp "f_b$band=(\\S+) c1_b$band=(\\S+) c2_b$band=(\\S+)" $card -> base slope bend]} {
            error "test: the card has no band $band"
        }
        lappend result [format "%.1f %.3f %.3f" [expr {$base / 1e6}] $slope $bend]
    }
    return $result
}

test card-timed {every timed band gets its own cubic and the pump line its slope} -body {
    set card [ring_model_card [cubic_curve {}] 1.8]
    regexp {r_deg=(\S+) i_fixed=(\S+)} $card -> resistance current
    list [card_bands $card] [format %.0f $resistance] [format %.2e $current]
} -result {{{200.0 2.000 -0.300} {300.0 1.600 -0.300} {450.0 1.200 -0.300} {650.0 0.900 -0.300}} 100000 5.00e-06}

test card-one-band {with only band 3 timed every band takes its cubic} -body {
    card_bands [ring_model_card [cubic_curve {0 1 2}] 1.8]
} -result [lrepeat 4 {650.0 0.900 -0.300}]

test card-nearest {an untimed band takes the nearest timed band, in either order} -body {
    list [card_bands [ring_model_card [cubic_curve {1 2}] 1.8]] [card_bands [ring_model_card [cubic_curve {0 3}] 1.8]]
} -result {{{200.0 2.000 -0.300} {200.0 2.000 -0.300} {650.0 0.900 -0.300} {650.0 0.900 -0.300}} {{300.0 1.600 -0.300} {300.0 1.600 -0.300} {450.0 1.200 -0.300} {450.0 1.200 -0.300}}}

test card-tie {an untimed band between two timed bands takes the lower} -body {
    lindex [card_bands [ring_model_card [cubic_curve {0 2}] 1.8]] 2
} -result {300.0 1.600 -0.300}

test card-partial-band {a band with one untimed tap counts as untimed} -body {
    set curve [cubic_curve {}]
    dict unset curve 36 frequency
    lindex [card_bands [ring_model_card $curve 1.8]] 2
} -result {300.0 1.600 -0.300}

test card-none-timed {a curve without a fully timed band fails} -body {
    ring_model_card [cubic_curve {0 1 2 3}] 1.8
} -returnCodes error -result {loop: the ring card needs one band timed at every tap}

test card-missing-code {a curve without a code fails} -body {
    set curve [cubic_curve {}]
    dict unset curve 17
    ring_model_card $curve 1.8
} -returnCodes error -match glob -result {*17*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "preset tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
