# Select bench measurement tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench select.tcl]
set cases [file join $here cases]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Build the edges of one injected cycle
# The ring period is 1 ns and fb's own Nth rise is at 10 ns. The select opens
# at open and closes at close, the PFD window spans window_open to
# window_close, and ref rises at ref.
proc cycle_edges {ref open close window_open window_close} {
    set fb_rises {8.0e-9 9.0e-9 10.0e-9 11.0e-9 12.0e-9}
    set fb_falls {7.5e-9 8.5e-9 9.5e-9 10.5e-9 11.5e-9 12.5e-9}
    return [dict create \
        fb [dict create rise $fb_rises fall $fb_falls] \
        ref [dict create rise [list $ref] fall {}] \
        sel [dict create rise [list $open] fall [list $close]] \
        selb [dict create rise [list [expr {$close - 20e-12}]] fall [list [expr {$open - 30e-12}]]] \
        pfd [dict create rise [list $window_open] fall [list $window_close]]]
}

puts "select bench tests: one injected cycle"

test cycle-lead-fb-first {lead runs from the select opening to fb when fb is earlier} -body {
    set result [select::cycle [cycle_edges 10.05e-9 9.7e-9 10.3e-9 9.6e-9 10.5e-9] 10.05e-9 1e-9]
    list [near [dict get $result lead] 0.3 1e-6] [near [dict get $result phase] 50e-12 1e-15]
} -result {1 1}

test cycle-lead-ref-first {lead runs to the reference edge when it is earlier} -body {
    set result [select::cycle [cycle_edges 9.9e-9 9.7e-9 10.3e-9 9.6e-9 10.5e-9] 9.9e-9 1e-9]
    list [near [dict get $result lead] 0.2 1e-6] [near [dict get $result phase] -100e-12 1e-15]
} -result {1 1}

test cycle-close-margin {the closing margin runs to fb's next fall, not to the edge} -body {
    set result [select::cycle [cycle_edges 10.05e-9 9.7e-9 10.3e-9 9.6e-9 10.5e-9] 10.05e-9 1e-9]
    near [dict get $result close_margin] 200e-12 1e-15
} -result 1

test cycle-late-close {a select that closes after fb's fall gives a negative margin} -body {
    set result [select::cycle [cycle_edges 10.05e-9 9.7e-9 10.6e-9 9.6e-9 10.5e-9] 10.05e-9 1e-9]
    near [dict get $result close_margin] -100e-12 1e-15
} -result 1

test cycle-order {selb leads sel at the set and at the clear} -body {
    set result [select::cycle [cycle_edges 10.05e-9 9.7e-9 10.3e-9 9.6e-9 10.5e-9] 10.05e-9 1e-9]
    list [near [dict get $result set_order] 30e-12 1e-15] [near [dict get $result clear_order] 20e-12 1e-15]
} -result {1 1}

test cycle-window {the PFD window's margins are shares of the period on each side} -body {
    set result [select::cycle [cycle_edges 10.05e-9 9.7e-9 10.3e-9 9.6e-9 10.45e-9] 10.05e-9 1e-9]
    list [near [dict get $result window_open] 0.4 1e-6] [near [dict get $result window_close] 0.45 1e-6]
} -result {1 1}

test cycle-no-fb {a reference edge with no fb rise near it fails} -body {
    select::cycle [cycle_edges 10.05e-9 9.7e-9 10.3e-9 9.6e-9 10.5e-9] 13.2e-9 1e-9
} -returnCodes error -match glob -result {*no fb rise*}

test cycle-early-open {a select that opened before fb's fall fails} -body {
    select::cycle [cycle_edges 10.05e-9 9.4e-9 10.3e-9 9.6e-9 10.5e-9] 10.05e-9 1e-9
} -returnCodes error -match glob -result {*before fb's fall*}

test cycle-no-window {a missing PFD window fails} -body {
    set edges [cycle_edges 10.05e-9 9.7e-9 10.3e-9 9.6e-9 10.5e-9]
    dict set edges pfd rise {}
    select::cycle $edges 10.05e-9 1e-9
} -returnCodes error -match glob -result {*no PFD window*}

puts "select bench tests: n5 delays"

# fb falls every 1 ns; n5 rises 100 ps later with ref low and 130 ps with ref
# high, except after the falls listed in slow, which take 40 ps more.
proc delay_edges {slow} {
    set fb_falls {}
    set n5_rises {}
    for {set index 0} {$index < 8} {incr index} {
        set fall [expr {1e-9 + $index * 1e-9}]
        lappend fb_falls $fall
        set delay [expr {$fall > 4.2e-9 ? 130e-12 : 100e-12}]
        if {$index in $slow} { set delay [expr {$delay + 40e-12}] }
        lappend n5_rises [expr {$fall + $delay}]
    }
    return [dict create fb [dict create rise {} fall $fb_falls] n5 [dict create rise $n5_rises fall {}] \
        ref [dict create rise {4.2e-9} fall {}]]
}

test shift-same-level {the shift compares with falls at the same reference level} -body {
    set delays [select::n5_delays [delay_edges {5}]]
    list [near [select::n5_shift $delays 6e-9 {}] 40e-12 1e-15] [near [select::n5_shift $delays 2e-9 {}] 0 1e-15]
} -result {1 1}

test shift-sign {a fast rise gives a negative shift} -body {
    set delays [select::n5_delays [delay_edges {4 6 7}]]
    near [select::n5_shift $delays 6e-9 {}] -40e-12 1e-15
} -result 1

test shift-skip {falls in the skip list stay out of the comparison} -body {
    set delays [select::n5_delays [delay_edges {5 6 7}]]
    near [select::n5_shift $delays 6e-9 {7e-9 8e-9}] 40e-12 1e-15
} -result 1

test shift-missing {a fall with no n5 rise after it fails} -body {
    set delays [select::n5_delays [delay_edges {}]]
    select::n5_shift $delays 3.5e-9 {}
} -returnCodes error -match glob -result {*no n5 rise*}

puts "select bench tests: periods and the removed pulse"

test periods-count {an injected cycle must hold n periods} -body {
    set edges [dict create n1 [dict create rise {1e-9 2e-9 3e-9 4.1e-9 5e-9} fall {}]]
    set periods [select::cycle_periods $edges 0.9e-9 3.95e-9 3]
    list [llength $periods] [near [lindex $periods 2] 1.1e-9 1e-15]
} -result {3 1}

test periods-wrong-count {a cycle with another count fails} -body {
    set edges [dict create n1 [dict create rise {1e-9 2e-9 3e-9 4e-9 5e-9} fall {}]]
    select::cycle_periods $edges 0.9e-9 3.95e-9 4
} -returnCodes error -match glob -result {*holds 3 ring periods, not 4*}

test missing-late {the late edge is the longest period over the period, less one} -body {
    set edges [dict create fb [dict create rise {1e-9 2e-9 3.3e-9 4.3e-9 5.3e-9} fall {}]]
    near [select::missing_late $edges 0.5e-9 6e-9 1e-9] 0.3 1e-9
} -result 1

test missing-held {a ring held until the stop counts the time since its last rise} -body {
    set edges [dict create fb [dict create rise {1e-9 2e-9 3e-9} fall {}]]
    near [select::missing_late $edges 0.5e-9 9e-9 1e-9] 5.0 1e-9
} -result 1

test missing-parked {a ring that stops fails} -body {
    set edges [dict create fb [dict create rise {1e-9 2e-9} fall {}]]
    select::missing_late $edges 0.5e-9 9e-9 1e-9
} -returnCodes error -match glob -result {*stopped*}

puts "select bench tests: injection shift"

# Spans of a ring with a 20 ns span at the on-time phase, which moves by lead
# times the reference phase where it leads and by lag where it lags
proc ring_spans {lead lag phase_on phases} {
    set spans [list [list $phase_on 20e-9]]
    foreach phase $phases {
        set move [expr {$phase - $phase_on}]
        set slope [expr {$move < 0 ? $lead : $lag}]
        lappend spans [list $phase [expr {20e-9 + $slope * $move}]]
    }
    return $spans
}

proc shift_of {spans side} { dict get [select::inject_shift $spans $side 100e-12] shift }

test shift-ideal {an ideal injection moves the ring by the reference's phase} -body {
    set spans [ring_spans 1.0 1.0 0 {-100e-12 100e-12}]
    list [near [shift_of $spans lead] 1.0 1e-9] [near [shift_of $spans lag] 1.0 1e-9]
} -result {1 1}

test shift-ignored {a ring that ignores the reference reads 0} -body {
    set spans [ring_spans 0.0 0.0 0 {-100e-12 100e-12}]
    list [near [shift_of $spans lead] 0.0 1e-9] [near [shift_of $spans lag] 0.0 1e-9]
} -result {1 1}

test shift-sides {each side reads its own slope} -body {
    set spans [ring_spans 1.6 0.2 0 {-100e-12 100e-12}]
    list [near [shift_of $spans lead] 1.6 1e-9] [near [shift_of $spans lag] 0.2 1e-9]
} -result {1 1}

test shift-on-time-offset {phases count from the on-time cycle} -body {
    set spans [ring_spans 1.6 0.5 30e-12 {-70e-12 130e-12}]
    set lead [select::inject_shift $spans lead 100e-12]
    list [near [dict get $lead shift] 1.6 1e-9] [near [dict get $lead phase] -100e-12 1e-18] \
        [near [shift_of $spans lag] 0.5 1e-9]
} -result {1 1 1}

test shift-nearest {the cycle nearest t_inj is read, in either order} -body {
    set on {0 20e-9}
    set near_cycle [list 90e-12 [expr {20e-9 + 90e-12}]]
    set far_cycle [list 300e-12 [expr {20e-9 + 600e-12}]]
    list [near [shift_of [list $on $near_cycle $far_cycle] lag] 1.0 1e-9] \
        [near [shift_of [list $on $far_cycle $near_cycle] lag] 1.0 1e-9]
} -result {1 1}

test shift-no-side {a run with no lagging cycle fails} -body {
    select::inject_shift [ring_spans 1.0 1.0 0 {-100e-12 -90e-12}] lag 100e-12
} -returnCodes error -match glob -result {*no injected cycle whose reference lags*}

test shift-small {a phase under half of t_inj fails} -body {
    select::inject_shift [ring_spans 1.0 1.0 0 {-100e-12 40e-12}] lag 100e-12
} -returnCodes error -match glob -result {*lags fb's own edge by only 40.0 ps*}

test shift-garbled {a span that is no number fails} -body {
    select::inject_shift [list {0 20e-9} {-100e-12 x}] lead 100e-12
} -returnCodes error -match glob -result {*not {phase span}*}

test shift-alone {the on-time cycle alone fails} -body {
    select::inject_shift [list {0 20e-9}] lead 100e-12
} -returnCodes error -match glob -result {*on-time cycle and one more*}

test spans-edges {a span runs from fb's own rise to the next one} -body {
    set cycles [list [dict create phase 1e-12 own 10e-9] [dict create phase -90e-12 own 30.5e-9] \
        [dict create phase 5e-12 own 50.2e-9]]
    set spans [select::spans $cycles]
    list [llength $spans] [near [lindex $spans 0 1] 20.5e-9 1e-18] [near [lindex $spans 1 0] -90e-12 1e-18] \
        [near [lindex $spans 1 1] 19.7e-9 1e-18]
} -result {2 1 1 1}

test spans-missing {a cycle with no fb rise fails} -body {
    select::spans [list [dict create phase 1e-12 own 10e-9] [dict create phase -90e-12]]
} -returnCodes error -match glob -result {*has no own*}

puts "select bench tests: input files"

test cases-ok {a cases line reads its times, n and supply} -body {
    set result [select::read_cases [file join $cases select_ok.cases]]
    list [llength [dict get $result sources]] [dict get $result n] [dict get $result supply]
} -result {9 10 1.8}

test cases-garbled {a field that is no number fails} -body {
    select::read_cases [file join $cases select_garbled.cases]
} -returnCodes error -match glob -result {*not a number*}

test cases-short {a short cases line fails} -body {
    select::read_cases [file join $cases select_short.cases]
} -returnCodes error -match glob -result {*not 13*}

test cases-missing {a missing cases file fails} -body {
    select::read_cases [file join $cases no_such.cases]
} -returnCodes error -match glob -result {*no cases file*}

test edges-missing-column {a table without a node fails} -body {
    select::edges [dict create time {0 1 2} v(fb) {0 1 0}] 0.5 {fb v(fb) ref v(ref)}
} -returnCodes error -match glob -result {*no v(ref)*}

test median-order {the median does not depend on the order} -body {
    list [select::median {3 1 2}] [select::median {1 2 3}] [select::median {4 1 3 2}]
} -result {2 2 2.5}

cleanupTests
