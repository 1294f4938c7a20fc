# Transistor cycles in lock with injection

# Start ngspice on one deck in the background
# The kit's compatibility mode must be set before the deck is read, or a
# device with nf fingers takes w as the width of each finger.
proc spice_start {work name text} {
    # Write the init file once, because a run that starts while another
    # rewrites it reads it empty.
    set path [file join $work .spiceinit]
    if {![file exists $path]} {
        set init [open $path.part w]
        puts $init "set ngbehavior=hsa\nset ng_nomodcheck"
        close $init
        file rename -force $path.part $path
    }
    set channel [open [file join $work $name.sp] w]
    puts $channel $text
    close $channel
    file delete -force [file join $work $name.status]
    exec sh -c "cd '$work' && ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status" &
    puts "loop: started $name"
}

# Wait for a background run and check its log
# Returns the log text. A non-zero exit, an error line or a time step too
# small stops the bench.
proc spice_wait {work name} {
    set status_file [file join $work $name.status]
    while {![file exists $status_file] || [file size $status_file] == 0} {
        after 2000
    }
    set channel [open $status_file r]
    set status [string trim [read $channel]]
    close $channel
    set channel [open [file join $work $name.log] r]
    set output [read $channel]
    close $channel
    if {$status ne "0"} {
        puts stderr "loop: ngspice failed on $name with status $status, see $name.log"
        exit 1
    }
    foreach pattern {{^Error} {[Ee]rror:} {simulation\(s\) aborted} {Timestep too small}} {
        if {[regexp -line $pattern $output line]} {
            puts stderr "loop: $name: $line"
            exit 1
        }
    }
    puts [format "loop: %s took %.0f s of CPU" $name [analysis_seconds $output]]
    return $output
}

# CPU seconds of a run from ngspice's resource report
proc analysis_seconds {output} {
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $output -> seconds] || ![string is double -strict $seconds]} {
        error "loop: the run's log has no analysis time"
    }
    return $seconds
}

# Start and wait for one run
proc spice {work name text} {
    spice_start $work $name $text
    set output [spice_wait $work $name]
    return [list $output [analysis_seconds $output]]
}

# Rising fb edges inside the divider's window
proc gated_edges {table half} {
    set times [dict get $table time]
    set edges [measure::crossings $times [dict get $table v(xcore.fb)] $half rise]
    set gated {}
    foreach edge $edges gate [measure::resample_at $times [dict get $table v(xcore.sel)] $edges] {
        if {$gate > $half} { lappend gated $edge }
    }
    return $gated
}

# Slope of vint over whole reference cycles, in volts a cycle
proc vint_slope {table edges} {
    measure::slope [measure::resample_at [dict get $table time] [dict get $table v(vint)] $edges]
}

# Reference edges that fall outside every select window at the mux
proc edges_outside_window {table ref_edges half} {
    measure::window_misses [dict get $table time] [dict get $table v(xcore.xring.sel)] $ref_edges $half
}

# Distance from a time to the nearest edge
proc release_margin {edges time} {
    if {[llength $edges] == 0 || $time eq {}} {
        error "loop: no tap edge or no release to compare"
    }
    set margin {}
    foreach edge $edges {
        set distance [expr {abs($edge - $time)}]
        if {$margin eq {} || $distance < $margin} { set margin $distance }
    }
    return $margin
}

# Transistor cycles at one corner
# Returns a dict of figures. curve is the ring bench's table, code the SAR's.
proc transistor_cycles {work header netlist root vdd n code curve} {
    set f_ref 50e6
    set period [expr {1.0 / $f_ref}]
    set half [expr {$vdd / 2.0}]
    set band [expr {$code >> 4}]
    set lock_volts [control_voltage $curve $band [expr {$n * $f_ref}]]

    # Find the first divided edge
    # With the pump and injection off the ring runs free at its lock voltage,
    # so the reference can then be placed on the divider's first window. The
    # divider's reset synchroniser samples on the tap's fall, and a release
    # close to that edge leaves reset a ring cycle earlier or later from one
    # run to the next, so two runs release half a ring period apart and the
    # one whose release lies farther from a tap fall is kept.
    set edges [reference_grid 5e-9 $period 4]
    set best -1.0
    foreach index {0 1} {
        set trial [expr {5e-9 + 0.5 * $period + $index * 0.5 / ($n * $f_ref)}]
        spice_start $work align$index [cycles_deck $header $netlist $root $vdd $n $code $lock_volts $edges $trial 1 0 \
            [expr {$trial + 1.75 * $period}] 50 align$index]
    }
    set cpu 0.0
    foreach index {0 1} {
        set cpu [expr {$cpu + [analysis_seconds [spice_wait $work align$index]]}]
        set trial_table [measure::read_table [file join $work align$index.txt]]
        set times [dict get $trial_table time]
        set released [lindex [measure::crossings $times [dict get $trial_table v(div_rst)] $half fall] 0]
        set margin [release_margin [measure::crossings $times [dict get $trial_table v(xcore.tap)] $half fall] $released]
        puts [format "loop: release %d lies %.0f ps from a tap fall" $index [expr {$margin * 1e12}]]
        if {$margin > $best} {
            set best $margin
            set table $trial_table
            set release [expr {5e-9 + 0.5 * $period + $index * 0.5 / ($n * $f_ref)}]
        }
    }
    set gated [measure::between [gated_edges $table $half] [expr {$release + 1e-9}] [lindex [dict get $table time] end]]
    if {[llength $gated] < 1} {
        error "loop: the divider gave no window after its release"
    }
    set driven [measure::crossings [dict get $table time] [dict get $table v(ref)] $half rise]
    set delays {}
    foreach edge $edges {
        foreach time $driven {
            if {$time > $edge && $time < $edge + 1e-9} { lappend delays [expr {$time - $edge}] }
        }
    }
    if {[llength $delays] == 0} {
        error "loop: the reference driver gave no edge"
    }
    set delay [expr {[::tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set anchor [expr {[lindex $gated 0] - $delay}]
    set pfd_on [expr {$anchor - 3e-9}]
    set ring_edges [measure::between [measure::crossings [dict get $table time] [dict get $table v(xcore.ring_out)] $half rise] \
        $release [lindex [dict get $table time] end]]
    if {[llength $ring_edges] < 10} {
        error "loop: the ring gave [llength $ring_edges] edges after the release"
    }
    set periods [measure::periods [lrange $ring_edges end-9 end]]
    set ratio [expr {[llength $periods] / ([::tcl::mathop::+ {*}$periods] * $n * $f_ref)}]
    puts [format "loop: first divided edge at %.3f ns, %.1f ring periods after the release, reference driver %.0f ps" \
        [expr {[lindex $gated 0] * 1e9}] [expr {([lindex $gated 0] - $release) * $n * $f_ref}] [expr {$delay * 1e12}]]
    puts [format "loop: the ring runs at %.4f of the ring bench's frequency in the core" $ratio]

    # Search for zero net charge
    # Every run starts like the alignment run, at the lock voltage, and a
    # charge pulse 4 ns after the divider's release, once its reset synchroniser
    # has sampled, moves vint to the run's point. A run started at another vint
    # leaves the divider's reset a ring cycle earlier or later. The faster ring
    # then brings fb to the first window ahead of the reference, and the PFD is
    # enabled 3 ns before it. A PFD that first saw fb lagging by about 160 ps
    # left UP on for most of a reference period (open), so no run lets fb lag
    # at the start. Two short runs with injection then bracket the vint at
    # which the filter takes no net charge over a reference cycle, and
    # a secant on the vint each run reached finds it. With injection the ring
    # runs fast by the skew at the mux over one reference period, so both
    # points are fast, corrected by the ratio of the core's ring to the ring
    # bench's. A ring that lags lets the reference fall ahead of the mux window.
    set cycles 7
    set step_time [expr {$release + 4e-9}]
    set points [list [control_voltage $curve $band [expr {$n * $f_ref * 1.015 / $ratio}]] \
        [control_voltage $curve $band [expr {$n * $f_ref * 1.03 / $ratio}]]]
    set edges [reference_grid $anchor $period $cycles]
    foreach volts $points index {0 1} {
        spice_start $work search$index [cycles_deck $header $netlist $root $vdd $n $code $lock_volts $edges $release \
            $pfd_on 1 [expr {$anchor + $cycles * $period + 1e-9}] 50 search$index [expr {$volts - $lock_volts}] $step_time]
    }
    set slopes {}
    set reached {}
    foreach index {0 1} {
        set cpu [expr {$cpu + [analysis_seconds [spice_wait $work search$index]]}]
        set table [measure::read_table [file join $work search$index.txt]]
        set ref_edges [measure::between [measure::crossings [dict get $table time] [dict get $table v(ref)] $half rise] \
            [expr {$anchor + $period / 2}] [lindex [dict get $table time] end]]
        set outside [edges_outside_window $table $ref_edges $half]
        if {$outside > 0} {
            error "loop: $outside reference edges of search$index fell outside the mux window"
        }
        set cycle_edges [measure::between $edges [expr {$anchor + 2.5 * $period}] [expr {$anchor + $cycles * $period}]]
        lappend slopes [vint_slope $table $cycle_edges]
        set values [measure::resample_at [dict get $table time] [dict get $table v(vint)] $cycle_edges]
        lappend reached [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    lassign $reached v0 v1
    lassign $slopes s0 s1
    if {$s0 == $s1 || $v0 == $v1} {
        error "loop: the search runs moved vint alike, so no zero can be found"
    }
    set volts [expr {$v0 - $s0 * ($v1 - $v0) / ($s1 - $s0)}]
    set scale [expr {($v1 - $v0) / ([lindex $points 1] - [lindex $points 0])}]
    set step [expr {($volts - $lock_volts) / $scale}]
    puts [format "loop: vint %.4f V moves %+.1f uV a cycle, %.4f V moves %+.1f uV, zero charge near %.4f V" \
        $v0 [expr {$s0 * 1e6}] $v1 [expr {$s1 * 1e6}] $volts]
    if {$volts < $v0 - 2 * abs($v1 - $v0) || $volts > $v1 + 2 * abs($v1 - $v0)} {
        error "loop: the zero-charge vint lies far outside the search points"
    }

    # Run in lock, and with phase steps
    # The lock run gives the count, the period error at the injected edge, the
    # spur and the power at 200 steps a ring cycle over its last 10 cycles,
    # from the first cycle after the PFD's first. The step run moves the
    # reference 100 ps late at cycle 5 and back at cycle 9, also at 200 steps
    # a ring cycle, because at 50 its ring settled about 150 ps later against
    # the reference than the lock run's did at the same vint.
    set cycles 13
    set edges [reference_grid $anchor $period $cycles]
    spice_start $work inject [cycles_deck $header $netlist $root $vdd $n $code $lock_volts $edges $release \
        $pfd_on 1 [expr {$anchor + $cycles * $period + 1e-9}] 200 inject $step $step_time]
    set step_cycles 12
    set step_edges [reference_grid $anchor $period $step_cycles [dict create 5 100e-12 9 0.0]]
    spice_start $work steps [cycles_deck $header $netlist $root $vdd $n $code $lock_volts $step_edges $release \
        $pfd_on 1 [expr {$anchor + $step_cycles * $period + 1e-9}] 200 steps $step $step_time]
    set cpu [expr {$cpu + [analysis_seconds [spice_wait $work inject]]}]
    set cpu [expr {$cpu + [analysis_seconds [spice_wait $work steps]]}]

    # Judge the lock run
    set table [measure::read_table [file join $work inject.txt]]
    set times [dict get $table time]
    set stop [lindex $times end]
    set ref_all [measure::crossings $times [dict get $table v(ref)] $half rise]
    set ref_edges [measure::between $ref_all $anchor $stop]
    set ring_edges [measure::crossings $times [dict get $table v(xcore.ring_out)] $half rise]
    set counts [measure::ring_counts $ref_edges $ring_edges]
    set last [lrange $ref_edges end-10 end]
    set period_errors [measure::injected_period_errors $last $ring_edges $n]
    if {[llength $period_errors] == 0} {
        error "loop: no reference cycle of the lock run held $n ring edges"
    }
    set sum 0.0
    foreach value $period_errors { set sum [expr {$sum + $value}] }
    set period_error [expr {$sum / [llength $period_errors]}]
    set f_target [expr {$n * $f_ref}]
    set step [expr {1.0 / ($f_target * 200)}]
    set window_start [lindex $last 0]
    set window_stop [lindex $last end]
    set count [expr {int(round(($window_stop - $window_start) / $step))}]
    set samples [measure::resample $times [dict get $table v(clk_out)] $window_start $step $count]
    set spur [measure::spur_dbc $samples $step $f_target $f_ref]
    set power [measure::mean_power $times [dict get $table i(vcore)] $vdd $window_start $window_stop]
    set drift [vint_slope $table $last]
    set outside [edges_outside_window $table [lrange $ref_edges 1 end] $half]
    set slip_high [expr {[lindex [dict get $table v(slip)] end] > $half}]
    set feedback_edges [gated_edges $table $half]
    set errors [measure::phase_errors $last $feedback_edges]
    set own_edges {}
    foreach ref $last error $errors { lappend own_edges [expr {$ref + $error}] }
    set select [dict get $table v(xcore.xring.sel)]
    set margins [measure::select_margins [measure::crossings $times $select $half rise] \
        [measure::crossings $times $select $half fall] $own_edges $last]
    set lead [::tcl::mathfunc::min {*}[lmap pair $margins {lindex $pair 0}]]
    set lag [::tcl::mathfunc::min {*}[lmap pair $margins {lindex $pair 1}]]
    puts "loop: lock run counts $counts"
    puts [format "loop: lock run fb error %s ps, vint drifts %+.1f uV a cycle" \
        [join [lmap value $errors {format %.0f [expr {$value * 1e12}]}] " "] [expr {$drift * 1e6}]]

    # Judge the step run
    # Each cycle's correction is the change of vint over that cycle less the
    # mean change of the cycles without a step, and its phase error is taken
    # from the mean error of those cycles. The pump corrects right when the
    # correction has the sign of that error (fb late pumps up).
    set table [measure::read_table [file join $work steps.txt]]
    set times [dict get $table time]
    set ref_all [measure::crossings $times [dict get $table v(ref)] $half rise]
    set ref_edges [measure::between $ref_all $anchor [lindex $times end]]
    set feedback_edges [gated_edges $table $half]
    set errors [measure::phase_errors $ref_edges $feedback_edges]
    set vint [measure::resample_at $times [dict get $table v(vint)] $ref_edges]
    set changes [measure::periods $vint]
    set quiet {}
    set quiet_errors {}
    foreach index {3 4 7 8 11} {
        lappend quiet [lindex $changes $index]
        lappend quiet_errors [lindex $errors $index]
    }
    set baseline [expr {[::tcl::mathop::+ {*}$quiet] / [llength $quiet]}]
    set error_baseline [expr {[::tcl::mathop::+ {*}$quiet_errors] / [llength $quiet_errors]}]
    set sign_right 1
    foreach index {5 9} {
        set error [expr {[lindex $errors $index] - $error_baseline}]
        set correction [expr {[lindex $changes $index] - $baseline}]
        puts [format "loop: step cycle %d, fb error %+.0f ps, vint correction %+.1f uV" \
            $index [expr {$error * 1e12}] [expr {$correction * 1e6}]]
        if {abs($error) < 50e-12 || $error * $correction <= 0} { set sign_right 0 }
    }

    return [dict create counts $counts count_right [expr {[lsort -unique $counts] eq $n}] \
        sign_right $sign_right period_error $period_error spur $spur power $power drift $drift \
        outside $outside slip_high $slip_high lead $lead lag $lag volts $volts lock_volts $lock_volts cpu $cpu]
}
