# Reference level measurement tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ref_level_[pid]]
file mkdir $work

# Run ngspice as sign-off sets it up
set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1\nset numdgt=10\nset ngbehavior=hsa"
close $channel

# Cut the text between two markers out of a ring deck
proc deck_section {path first last what} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first $first $text]
    set stop [string first $last $text]
    if {$start < 0 || $stop < 0} {
        error "no $what in $path"
    }
    return [string range $text $start $stop]
}

# Cut the measurement out of a ring deck
proc measure_block {path} {
    deck_section $path "  * measure periods against the reference level" "\nelse\n  echo \"reference level: \$lock_note" \
        "reference level measurement"
}

# Build fb rises from a list of periods in ps
proc fb_rises {periods} {
    set time 12.05e-9
    set rises [list $time]
    foreach period $periods {
        set time [expr {$time + $period * 1e-12}]
        lappend rises $time
    }
    return $rises
}

# Put a reference edge in the middle of each listed period
proc edges_in {rises indices} {
    set edges {}
    foreach index $indices {
        lappend edges [expr {([lindex $rises $index] + [lindex $rises $index+1]) / 2}]
    }
    return $edges
}

# Turn edge times into a PWL list for a pulse 100 ps wide at each time
proc pulses {rises} {
    set points "0 0"
    foreach time $rises {
        append points [format " %.6e 0 %.6e 1.8 %.6e 1.8 %.6e 0" [expr {$time - 25e-12}] [expr {$time + 25e-12}] \
            [expr {$time + 200e-12}] [expr {$time + 250e-12}]]
    }
    return $points
}

# Turn reference edges into a PWL list, low until the first rise
proc levels {edges} {
    set points "0 0"
    set value 0
    foreach time $edges {
        set next [expr {1.8 - $value}]
        append points [format " %.6e %g %.6e %g" [expr {$time - 50e-12}] $value [expr {$time + 50e-12}] $next]
        set value $next
    }
    return $points
}

# Run the block on given waveforms and read its figures
proc run_block {name fb_points ref_points} {
    global root work
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel "reference level test $name"
    puts $channel "vfb fb 0 pwl($fb_points)"
    puts $channel "vref ref_rep 0 pwl($ref_points)"
    puts $channel "rfb fb 0 1k"
    puts $channel "rref ref_rep 0 1k"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "tran 5p 51n"
    puts $channel "set vmid = 0.9"
    puts $channel "set lock_mhz = 750"
    puts $channel [measure_block [file join $root bench ring.sp]]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $work
    catch {exec ngspice -b $deck 2>@1} output
    cd $here
    set figures [dict create]
    foreach {line key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Reference rises in periods 3 and 17, falls in 10 and 24
set holders {3 10 17 24}

# Build 33 periods from the plateau lengths and the edge periods
proc sequence {high low special} {
    set periods {}
    for {set index 0} {$index < 33} {incr index} {
        set level [expr {($index > 3 && $index < 10) || ($index > 17 && $index < 24)}]
        set period [expr {$level ? $high : $low}]
        if {[dict exists $special $index]} { set period [dict get $special $index] }
        lappend periods $period
    }
    return $periods
}

# High plateau 1333 ps, low 1320 ps; the fall periods 20 and 26 ps short of their mean,
# so the worst is the second; each period after a rise 7 ps long
set high_long [sequence 1333 1320 {3 1326.5 4 1340 10 1306.5 17 1326.5 18 1340 24 1300.5}]

# High plateau 1320 ps, low 1333 ps; the periods after the falls 11 and 5 ps long, so the
# worst is the first; the second rise's period 4 ps short
set low_long [sequence 1320 1333 {3 1326.5 10 1326.5 11 1344 17 1322.5 24 1326.5 25 1338}]

test both-decks-same {the ring decks measure the reference level alike} -body {
    string equal [measure_block [file join $root bench ring.sp]] [measure_block [file join $root bench ring_alone.sp]]
} -result 1

# Cut the control section out of a ring deck
proc control_block {path} {
    deck_section $path "\n.control\n" "\n.endc\n" "control section"
}

test both-decks-sweep {the ring decks sweep and report alike, with the sweep switch off} -body {
    set ring [control_block [file join $root bench ring.sp]]
    list [string equal $ring [control_block [file join $root bench ring_alone.sp]]] \
        [regexp -all -line {^set sweep_all = 0$} $ring]
} -result {1 1}

test high-long {a longer period at the high level, the worst fall at the second fall} -body {
    puts "running high-long"
    set rises [fb_rises $high_long]
    set figures [run_block high_long [pulses $rises] [levels [edges_in $rises $holders]]]
    list [near [dict get $figures ref_level_pct] [expr {100.0 * 13 / 1326.5}] 0.01] \
        [near [dict get $figures period_ref_high_ps] 1333 0.2] \
        [near [dict get $figures period_ref_low_ps] 1320 0.2] \
        [near [dict get $figures ref_fall_ps] 26 0.3] \
        [near [dict get $figures ref_rise_ps] 7 0.3]
} -result {1 1 1 1 1}

test low-long {a longer period at the low level, the worst fall after the first fall} -body {
    puts "running low-long"
    set rises [fb_rises $low_long]
    set figures [run_block low_long [pulses $rises] [levels [edges_in $rises $holders]]]
    list [near [dict get $figures ref_level_pct] [expr {100.0 * 13 / 1326.5}] 0.01] \
        [near [dict get $figures period_ref_high_ps] 1320 0.2] \
        [near [dict get $figures period_ref_low_ps] 1333 0.2] \
        [near [dict get $figures ref_fall_ps] 11 0.3] \
        [near [dict get $figures ref_rise_ps] 4 0.3]
} -result {1 1 1 1 1}

test missing-fall {a reference that never falls gives no figure} -body {
    puts "running missing-fall"
    set rises [fb_rises $high_long]
    set figures [run_block missing_fall [pulses $rises] [levels [edges_in $rises {3}]]]
    list [dict exists $figures ref_level_pct] [dict exists $figures ref_fall_ps]
} -result {0 0}

test stopped-ring {a ring that stops gives no figure} -body {
    puts "running stopped-ring"
    set rises [fb_rises $high_long]
    set figures [run_block stopped_ring [pulses [lrange $rises 0 10]] [levels [edges_in $rises $holders]]]
    list [dict exists $figures ref_level_pct] [dict exists $figures ref_fall_ps]
} -result {0 0}

test garbled-deck {a deck without the measurement fails} -body {
    set path [file join $work garbled.sp]
    set channel [open $path w]
    puts $channel "ring deck without a measurement"
    close $channel
    measure_block $path
} -returnCodes error -match glob -result {no reference level measurement*}

file delete -force $work
cleanupTests
