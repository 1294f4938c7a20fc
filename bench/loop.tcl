# Closed transistor loop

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
set library [file join $root build rtl tc_logic_cosim.so]
if {![file exists $library]} {
    puts stderr "loop: $library is missing, run make first"
    exit 1
}
file copy -force $library [file join $work tc_logic_cosim.so]

set n 15
set f_ref 50e6
set f_target [expr {$n * $f_ref}]
set t_ld 100e-12

# Run ngspice on one deck
proc spice {work name text} {
    set here [pwd]
    cd $work
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set started [clock milliseconds]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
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
    return [list $output $seconds]
}

# Ring frequency at one code, measured once
set curve [dict create]
proc ring_frequency {code} {
    global curve work env root vdd
    if {![dict exists $curve $code]} {
        set codes [list $code]
        if {[dict size $curve] >= 6} {
            # Sweep the rest of the band in one run
            set codes {}
            for {set tap 0} {$tap < 16} {incr tap} {
                set other [expr {($code & 48) | $tap}]
                if {![dict exists $curve $other]} { lappend codes $other }
            }
        }
        lassign [spice $work sweep [sweep_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $vdd $codes]] output seconds
        foreach other $codes {
            if {![regexp -line "^sweep code $other mhz (\\S+)\$" $output line value] || ![string is double -strict $value] || $value <= 0} {
                puts stderr "loop: the ring gave no frequency at code $other"
                exit 1
            }
            dict set curve $other [expr {$value * 1e6}]
        }
        puts [format "loop: %d codes swept in %.0f s" [llength $codes] $seconds]
    }
    return [dict get $curve $code]
}

# Pick the preset
puts "loop: emulating the SAR on the ring at $corner"
set preset [preset_code ring_frequency $f_target]
dict with preset {}
puts [format "loop: SAR ends on code %d (%.1f MHz), preset code %d (%.1f MHz, %+.2f%%)" \
    $sar_code [expr {[dict get $curve $sar_code] / 1e6}] $code [expr {$frequency / 1e6}] [expr {100 * $error}]]

# Run the loop from the preset
# Ring fast means fb leads, so the reference moves late by 1 ns to add to it.
set phase_step [expr {$error >= 0 ? 1e-9 : -1e-9}]
set schedule [loop_schedule $f_ref $phase_step]
puts "loop: pull-in run at $corner, N = $n, band [expr {$code >> 4}], DAC code [expr {$code & 15}]"
lassign [spice $work loop [loop_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $vdd $n $code $schedule $work]] output seconds
puts [format "loop: pull-in run took %.0f s" $seconds]

# Measure lock
set table [measure::read_table [file join $work loop.txt]]
set times [dict get $table time]
set half [expr {$vdd / 2.0}]
set ref_edges [measure::crossings $times [dict get $table v(ref)] $half rise]
set ring_edges [measure::crossings $times [dict get $table v(xcore.ring_out)] $half rise]
set feedback_edges {}
foreach edge [measure::crossings $times [dict get $table v(xcore.fb)] $half rise] \
        gate [measure::resample_at $times [dict get $table v(xcore.sel)] [measure::crossings $times [dict get $table v(xcore.fb)] $half rise]] {
    if {$gate > $half} { lappend feedback_edges $edge }
}
set decision [measure::lock_decision $times [dict get $table v(locked)] $ref_edges $ring_edges $feedback_edges $n $t_ld 10]
set flag_rises [measure::crossings $times [dict get $table v(locked)] $half rise]
set locked [dict get $decision locked]
if {$locked && ([dict get $schedule stop] - [lindex $flag_rises end]) < 30 / $f_ref} {
    puts "loop: the lock flag rose too late to be held for 20 cycles"
    set locked 0
}

# Measure spur and power over the last 10 reference cycles
set window_start [dict get $schedule fine_start]
set window_stop [dict get $schedule stop]
set step [expr {1.0 / ($f_target * 200)}]
set count [expr {int(round(($window_stop - $window_start) / $step))}]
set samples [measure::resample $times [dict get $table v(clk_out)] $window_start $step $count]
set spur [measure::spur_dbc $samples $step $f_target $f_ref]
set power [measure::mean_power $times [dict get $table i(vcore)] $vdd $window_start $window_stop]

# Report
set start_errors [measure::phase_errors [lrange $ref_edges [dict get $schedule first_compare] end] $feedback_edges]
puts "loop: lock flag rose at [expr {[llength $flag_rises] ? [format %.2f [expr {[lindex $flag_rises 0] * 1e6}]] : {never}}] us"
puts "loop: cycle counts [dict get $decision counts]"
puts [format "phase_error_start_ps = %.1f" [expr {[lindex $start_errors 0] * 1e12}]]
puts [format "preset_error_pct = %.2f" [expr {100 * $error}]]
puts [format "pullin_cpu_s = %.0f" $seconds]
puts "locked = $locked"
puts [format "phase_error_ps = %.1f" [expr {abs([dict get $decision worst_error]) * 1e12}]]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "spur_dbc = %.1f" $spur]
