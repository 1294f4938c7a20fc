# Offset search tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Take the options and the search from the spo testbench
set bench [open [file join $root bench spo.sp]]
set text [read $bench]
close $bench
set search [string range $text [string first ".control" $text] [expr {[string first ".endc" $text] + 4}]]
regexp -line {^\.option .*$} $text options
set cases [open [file join $here cases spo_stand_in.sp]]
set stand_in [read $cases]
close $cases

# Run the search on the stand-in with some of its parameters replaced
proc search_on {replacements} {
    global stand_in search options
    set deck [string map $replacements $stand_in]
    set folder [file join [pwd] build tests spo]
    file mkdir $folder
    set path [file join $folder stand_in.sp]
    set out [open $path w]
    puts $out "$deck\n$options\n$search\n.end"
    close $out
    puts "test_spo: ngspice on [dict values $replacements]"
    catch {exec ngspice -b $path 2>@1} log
    set figures {}
    foreach line [split $log "\n"] {
        if {[regexp {^(offset\w*_ps) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
        if {[regexp {^spo: phase .* phase (\S+) ps charge \S+ fC, zero} $line -> third]} {
            dict lappend figures third $third
        }
    }
    if {[string match "*Error: spo*" $log]} {
        dict set figures error 1
    }
    return $figures
}

proc near {figures name value} {
    expr {[dict exists $figures $name] && abs([dict get $figures $name] - $value) <= 0.5}
}

test spo-known {20 ns of leak against a 20 uA pump give known offsets of either sign} -body {
    set figures [search_on {}]
    list [near $figures offset_low_ps -10] [near $figures offset_mid_ps 30] \
        [near $figures offset_high_ps -20] [near $figures offset_ps 30]
} -result {1 1 1 1}

test spo-curved {a pump whose charge is a parabola in the phase gives its zeros} -body {
    set figures [search_on {bend=0 bend=20 leak_high=20n leak_high=-20n}]
    list [near $figures offset_low_ps -11.27] [near $figures offset_mid_ps 24.16] \
        [near $figures offset_high_ps 17.08] [near $figures offset_ps 24.16]
} -result {1 1 1 1}

test spo-worst-first {the worst magnitude is picked when it comes first} -body {
    set figures [search_on {leak_low=10n leak_low=35n leak_mid=-30n leak_mid=-10n}]
    list [near $figures offset_low_ps -35] [near $figures offset_mid_ps 10] [near $figures offset_ps 35]
} -result {1 1 1}

test spo-pump-idle {a pump that idles at 15 nA out of the filter counts it over the whole period} -body {
    set figures [search_on {leak_low=10n leak_low=0 leak_mid=-30n leak_mid=0 leak_high=20n leak_high=0 pump_leak=0 pump_leak=-15n}]
    list [near $figures offset_low_ps 15] [near $figures offset_mid_ps 15] \
        [near $figures offset_high_ps 15] [near $figures offset_ps 15]
} -result {1 1 1 1}

test spo-third-cycle {the third cycle runs at the first line's zero at every voltage} -body {
    set figures [search_on {}]
    set third [dict get $figures third]
    list [llength $third] [expr {abs([lindex $third 0] + 10) < 0.5}] \
        [expr {abs([lindex $third 1] - 30) < 0.5}] [expr {abs([lindex $third 2] + 20) < 0.5}]
} -result {3 1 1 1}

test spo-code {each voltage sets the DAC code of its nearest tap} -body {
    set figures [search_on {{v(hold) < 0.6} {v(c3_src) > 0.9} {v(hold) < 1.2} {v(c0_src) > 0.9}}]
    list [near $figures offset_low_ps -10] [near $figures offset_mid_ps 30] [near $figures offset_high_ps -20]
} -result {1 1 1}

test spo-fb-missing {fb that never rises gives no offset} -body {
    set figures [search_on {fb_swing=1 fb_swing=0}]
    list [dict exists $figures offset_ps] [dict exists $figures error]
} -result {0 1}

test spo-no-pump {a pump of no current gives no offset} -body {
    set figures [search_on {icp=20u icp=0}]
    list [dict exists $figures offset_ps] [dict exists $figures error]
} -result {0 1}

test spo-no-ammeter {a deck without the pump's ammeter gives no offset} -body {
    set figures [search_on {{Vpump pump vctrl 0} {Rpump pump vctrl 1m}}]
    list [dict exists $figures offset_ps] [dict exists $figures error]
} -result {0 1}

test spo-window-past-end {a window that runs past the end of its run gives no offset} -body {
    set figures [search_on {window=2.5n window=3n}]
    list [dict exists $figures offset_ps] [dict exists $figures error]
} -result {0 1}

cleanupTests
