# Transistor cycles in lock with injection

# Queue ngspice on one deck
# Runs go one at a time, in the order queued, when a bench waits for one of
# them. Sign-off gives every bench one core, and here a run that shares its
# core with another costs about a third more CPU time.
# The kit's compatibility mode must be set before the deck is read, or a
# device with nf fingers takes w as the width of each finger.
proc spice_start {work name text} {
    global spice_queue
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
    file delete -force [file join $work $name.status] [file join $work $name.log]
    lappend spice_queue [list $work $name]
}

# Run one queued deck and keep its CPU time
# The run is a child that exec waits for, so the kernel adds its user and
# system time to this process's reaped children.
proc spice_run {work name} {
    global spice_cpu
    set before [own_children_cpu]
    puts "loop: running $name"
    exec sh -c "cd '$work' && ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status"
    set spice_cpu([file join $work $name]) [expr {[own_children_cpu] - $before}]
}

# CPU seconds of a finished run
proc spice_seconds {work name} {
    global spice_cpu
    set key [file join $work $name]
    if {![info exists spice_cpu($key)]} {
        error "loop: $name has not run"
    }
    return $spice_cpu($key)
}

# Wait for a queued run and check its log
# Returns the log text. A non-zero exit, an error line or a time step too
# small stops the bench.
proc spice_wait {work name} {
    global spice_queue spice_cpu
    if {![info exists spice_queue]} { set spice_queue {} }
    while {![info exists spice_cpu([file join $work $name])]} {
        if {[llength $spice_queue] == 0} {
            error "loop: $name was never queued"
        }
        set next [lindex $spice_queue 0]
        set spice_queue [lrange $spice_queue 1 end]
        spice_run {*}$next
    }
    set status_file [file join $work $name.status]
    if {![file exists $status_file]} {
        puts stderr "loop: ngspice left no status for $name, see $name.log"
        exit 1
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
    puts [format "loop: %s took %.1f s of CPU" $name [spice_seconds $work $name]]
    return $output
}

# Run one deck and wait for it
# Returns the log text and the run's CPU seconds.
proc spice {work name text} {
    spice_start $work $name $text
    set output [spice_wait $work $name]
    return [list $output [spice_seconds $work $name]]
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

# Column of a run's table, or a plain failure naming the node
proc column {table name} {
    if {![dict exists $table $name]} {
        error "loop: the run saved no $name, so a node it needs is missing or renamed"
    }
    dict get $table $name
}

# Release that the divider's reset synchroniser samples half a ring period early
# The synchroniser's first flip-flop clocks on the divider's clock, which rises
# a few gates after the tap's fall. The clock rise before the flip-flop's first
# change after the release is the one that sampled it, and the release moves so
# that it reaches the divider half a ring period before that rise. The same
# rise then samples it in every later run, whatever the time step.
proc release_shift {table half released ring_period} {
    set times [dict get $table time]
    set meta [column $table v(xcore.xdiv.reset_meta)]
    set changes [lsort -real [concat [measure::crossings $times $meta $half rise] [measure::crossings $times $meta $half fall]]]
    set changes [measure::between $changes $released [lindex $times end]]
    if {[llength $changes] == 0} {
        error "loop: the divider's reset synchroniser never changed after the release"
    }
    set clocks [measure::crossings $times [column $table v(xcore.xdiv.clock)] $half rise]
    set sample [lindex [measure::last_before [lindex $changes 0] $clocks] 0]
    if {$sample < $released} {
        error "loop: the synchroniser changed before a clock rise sampled the release"
    }
    return [expr {$sample - 0.5 * $ring_period - $released}]
}

# Reference edges of a run from one time on
# The PFD and the mux see the reference after the ring's replica stages, so
# every phase error and window is read on ref_rep, not on the core's pin.
proc run_ref_edges {table half from} {
    measure::between [measure::crossings [dict get $table time] [column $table v(xcore.ref_rep)] $half rise] $from [lindex [dict get $table time] end]
}

# n5's rise in the set cycle against the cycle before
# The set cycle is the fb fall on which the select opens. fb's fall reaches n5
# about 40 ps later while the reference is high than while it is low (the
# mux's idle branch), and the cycle after a late closing stalls, so each set
# cycle is compared with the fall just before it, at the same reference level.
# Prints the delays of the last reference cycle and returns the difference
# with the largest magnitude.
proc n5_set_delay {table half start stop} {
    set times [dict get $table time]
    set falls [measure::crossings $times [column $table v(xcore.fb)] $half fall]
    set opens [measure::between [measure::crossings $times [column $table v(xcore.xring.sel)] $half rise] $start $stop]
    set rises [measure::crossings $times [column $table v(xcore.xring.n5)] $half rise]
    if {[llength $opens] == 0} {
        error "loop: the select never opened between [format %.1f [expr {$start * 1e9}]] and [format %.1f [expr {$stop * 1e9}]] ns"
    }
    set set_falls [measure::last_before $opens $falls]
    set before_falls [measure::last_before $set_falls $falls]
    set set_delays [measure::follow_delays $set_falls $rises]
    set before_delays [measure::follow_delays $before_falls $rises]
    set worst 0.0
    foreach delay $set_delays before $before_delays {
        if {abs($delay - $before) > abs($worst)} { set worst [expr {$delay - $before}] }
    }
    if {[llength $set_falls] >= 2} {
        set last_falls [measure::between $falls [lindex $set_falls end-1] [lindex $set_falls end]]
        puts "loop: n5 rises [join [lmap value [measure::follow_delays $last_falls $rises] {format %.0f [expr {$value * 1e12}]}] { }] ps after fb's falls from one set cycle to the next"
    }
    puts [format "loop: n5 rises %s ps after fb's fall in the set cycles, %s ps in the cycles before" \
        [join [lmap value $set_delays {format %.0f [expr {$value * 1e12}]}] { }] \
        [join [lmap value $before_delays {format %.0f [expr {$value * 1e12}]}] { }]]
    return $worst
}

# Transistor cycles at one corner
# Returns a dict of figures. curve is the ring bench's table, code the SAR's.
proc transistor_cycles {work header netlist root vdd n code curve {steps 100}} {
    set setup [cycles_align $work $header $netlist $root $vdd $n $code $curve]
    set result [cycles_start $work $header $netlist $root $vdd $n $code $curve $setup $steps]
    dict set result cpu [expr {[dict get $setup cpu] + [dict get $result cpu]}]
    dict set result align $setup
    return $result
}

# Equilibrium from the predicted start, or from the search
# The short runs start at the predicted zero of the drift, and only when one
# of them loses the reference from the mux window does the bench fall back to
# the zero-charge search and start again from its zero.
proc cycles_start {work header netlist root vdd n code curve setup steps} {
    set start [predicted_start $curve $setup $n $code]
    if {![catch {cycles_equilibrium $work $header $netlist $root $vdd $n $code [dict merge $setup $start] $steps} result options]} {
        return $result
    }
    if {[lindex [dict get $options -errorcode] 0] ne "PROBE"} {
        return -options $options $result
    }
    puts "loop: $result, so the zero-charge search runs"
    set spent [lindex [dict get $options -errorcode] 1]
    set search [cycles_search $work $header $netlist $root $vdd $n $code $curve $setup]
    set result [cycles_equilibrium $work $header $netlist $root $vdd $n $code [dict merge $setup $search] $steps]
    dict set result cpu [expr {$spent + [dict get $search cpu] + [dict get $result cpu]}]
    return $result
}

# Predicted zero of the drift
# The injected loop's equilibrium lay 0.0% to 0.45% below the lock frequency,
# corrected by the core's ring against the ring bench's, at tt, ss and ff,
# so the first short run starts 0.25% below it. The drift then falls by 5 to
# 13 uV a cycle for each mV of vint (the short-run pairs of the CI run of
# 9938b6a), and the second short run moves by the middle of that.
proc predicted_start {curve setup n code} {
    set offset -0.25
    set volts [control_voltage $curve [expr {$code >> 4}] [expr {$n * 50e6 * (1 + $offset / 100.0) / [dict get $setup ratio]}]]
    puts [format "loop: the short runs start at %.4f V, %+.2f%% from the lock frequency" $volts $offset]
    return [dict create step [expr {$volts - [dict get $setup lock_volts]}] drift_slope -8e-3 cpu 0.0]
}

# Ring frequency at a control voltage, interpolating ln f between taps of a band
proc curve_frequency {curve band volts} {
    for {set tap 0} {$tap < 15} {incr tap} {
        set low [dict get $curve [expr {$band * 16 + $tap}]]
        set high [dict get $curve [expr {$band * 16 + $tap + 1}]]
        if {$tap == 14 || $volts <= [dict get $high volts]} {
            set fraction [expr {($volts - [dict get $low volts]) / ([dict get $high volts] - [dict get $low volts])}]
            return [expr {exp(log([dict get $low frequency]) + $fraction * log([dict get $high frequency] / [dict get $low frequency]))}]
        }
    }
}

# Reference timing of a run that starts away from the lock voltage
# The alignment run places the reference on fb's first window with vint at
# the lock voltage. A run whose charge pulse moves vint by step runs the ring
# faster or slower from the pulse's middle on, so its first window, and with
# it the reference and the PFD's enable, moves by the phase gained up to then.
# vctrl follows vint through the filter's R and C2 (about 17 ns at tt), which
# the estimate leaves out, so the first short run measures what share of it
# the ring gains, or a plain trim when the estimate is too small to scale.
proc run_timing {setup step} {
    set band [dict get $setup band]
    set volts [dict get $setup lock_volts]
    set ratio [expr {[curve_frequency [dict get $setup curve] $band $volts] / [curve_frequency [dict get $setup curve] $band [expr {$volts + $step}]]}]
    set elapsed [expr {[dict get $setup first_window] - [dict get $setup step_time] - 5e-9}]
    set advance [expr {$elapsed * (1 - $ratio)}]
    set scale [expr {[dict exists $setup advance_scale] ? [dict get $setup advance_scale] : 1.0}]
    set trim [expr {[dict exists $setup trim] ? [dict get $setup trim] : 0.0}]
    set anchor [expr {[dict get $setup anchor] - $scale * $advance + $trim}]
    return [dict create anchor $anchor pfd_on [expr {$anchor - 3e-9}] advance $advance scale $scale trim $trim]
}

# Advance scale or trim from a short run's first window
# The first window should see the settled error. What the run's first error
# lies off it is the share of the estimated advance that the ring did not
# gain. An estimate under 20 ps, or a share outside 0.3 to 2, says that the
# first error comes from something other than the step (a mismatch die at ss
# put fb 78 ps early with a 40 ps estimate), so the run is trimmed by the
# whole difference instead. Returns a dict of advance_scale and trim.
proc timing_correction {advance scale trim first settled} {
    set needed [expr {$scale * $advance - $trim - ($first - $settled)}]
    if {abs($advance) >= 20e-12} {
        set share [expr {$needed / $advance}]
        if {$share >= 0.3 && $share <= 2.0} {
            return [dict create advance_scale $share trim 0.0]
        }
    }
    return [dict create advance_scale $scale trim [expr {$scale * $advance - $needed}]]
}

# CPU of a finished run, in all and per reference cycle simulated
proc run_cost {work name stop} {
    set seconds [spice_seconds $work $name]
    puts [format "loop: %s ran %.1f reference cycles at %.2f s of CPU each" \
        $name [expr {$stop * 50e6}] [expr {$seconds / ($stop * 50e6)}]]
    return $seconds
}

# Alignment run
# With the pump and injection off the ring runs free at its lock voltage, so
# the reference can then be placed on the divider's first window. The run also
# gives the reference driver's delay, the ring's frequency in the core against
# the ring bench's, and the release that keeps clear of the divider's clock.
proc cycles_align {work header netlist root vdd n code curve} {
    set f_ref 50e6
    set period [expr {1.0 / $f_ref}]
    set half [expr {$vdd / 2.0}]
    set band [expr {$code >> 4}]
    set lock_volts [control_voltage $curve $band [expr {$n * $f_ref}]]
    set edges [reference_grid 5e-9 $period 4]
    set trial [expr {5e-9 + 0.5 * $period}]
    set output [lindex [spice $work align [cycles_deck $header $netlist $root $vdd $n $code $lock_volts $edges $trial 1 0 \
        [expr {$trial + 1.75 * $period}] 50 align 0.0 1 {v(xcore.xdiv.clock) v(xcore.xdiv.reset_meta)}]] 0]
    set cpu [spice_seconds $work align]
    set table [measure::read_table [file join $work align.txt]]
    set times [dict get $table time]
    set stop [lindex $times end]

    # Measure the free ring
    set released [lindex [measure::crossings $times [column $table v(div_rst)] $half fall] 0]
    if {$released eq {}} {
        error "loop: the divider's reset never fell in the alignment run"
    }
    set ring_edges [measure::between [measure::crossings $times [column $table v(xcore.ring_out)] $half rise] $released $stop]
    if {[llength $ring_edges] < 10} {
        error "loop: the ring gave [llength $ring_edges] edges after the release"
    }
    set periods [measure::periods [lrange $ring_edges end-9 end]]
    set ring_period [expr {[::tcl::mathop::+ {*}$periods] / [llength $periods]}]
    set ratio [expr {1.0 / ($ring_period * $n * $f_ref)}]

    # Place the release
    set shift [release_shift $table $half $released $ring_period]
    set release [expr {$trial + $shift}]
    puts [format "loop: the release moves %+.0f ps to lie half a ring period before the divider's sampling clock" [expr {$shift * 1e12}]]

    # Place the reference on the first window
    set gated [measure::between [gated_edges $table $half] [expr {$released + 1e-9}] $stop]
    if {[llength $gated] < 1} {
        error "loop: the divider gave no window after its release"
    }
    set driven [measure::crossings $times [column $table v(xcore.ref_rep)] $half rise]
    set delays {}
    foreach edge $edges {
        foreach time $driven {
            if {$time > $edge && $time < $edge + 1e-9} { lappend delays [expr {$time - $edge}] }
        }
    }
    if {[llength $delays] == 0} {
        error "loop: the reference driver and replica gave no edge"
    }
    set delay [expr {[::tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set anchor [expr {[lindex $gated 0] - $delay}]
    puts [format "loop: first divided edge at %.3f ns, %.1f ring periods after the release, reference driver and replica %.0f ps" \
        [expr {[lindex $gated 0] * 1e9}] [expr {([lindex $gated 0] - $released) / $ring_period}] [expr {$delay * 1e12}]]
    puts [format "loop: the ring runs at %.4f of the ring bench's frequency in the core" $ratio]
    return [dict create lock_volts $lock_volts release $release anchor $anchor pfd_on [expr {$anchor - 3e-9}] \
        step_time [expr {$release + 4e-9}] ratio $ratio ring_period $ring_period cpu $cpu \
        band $band curve $curve first_window [lindex $gated 0]]
}

# Ring frequency of a pump-only lock at a vint step
# The run starts like the entry run with the request held low and the PFD
# enabled on an aligned pair of edges, and 2N ring periods from the first
# ring edge after the second reference edge give the frequency. A free ring
# with the PFD off ran 0.2% slower than this at tt and 0.3% at ss at the same
# vint, so only a run with the pump working tells where its lock sits.
proc cycles_pump_probe {work header netlist root vdd n code setup step name} {
    set period [expr {1.0 / 50e6}]
    set half [expr {$vdd / 2.0}]
    set timing [run_timing $setup $step]
    set anchor [dict get $timing anchor]
    set cycles 4
    set edges [reference_grid $anchor $period $cycles]
    set stop [expr {$anchor + $cycles * $period + 1e-9}]
    spice $work $name [cycles_deck $header $netlist $root $vdd $n $code [dict get $setup lock_volts] $edges \
        [dict get $setup release] [dict get $timing pfd_on] 0 $stop 100 $name $step [dict get $setup step_time]]
    set table [measure::read_table [file join $work $name.txt]]
    set times [dict get $table time]
    set ref_edges [run_ref_edges $table $half [expr {$anchor - $period / 2}]]
    if {[llength $ref_edges] != $cycles + 1} {
        error "loop: $name gave [llength $ref_edges] reference edges, not [expr {$cycles + 1}]"
    }
    set errors [measure::phase_errors $ref_edges [gated_edges $table $half]]
    puts "loop: $name fb error [join [lmap value $errors {format %.0f [expr {$value * 1e12}]}] { }] ps"
    set ring_edges [measure::crossings $times [column $table v(xcore.ring_out)] $half rise]
    return [dict create frequency [cycle_frequency $ring_edges [lindex $ref_edges 1] [expr {2 * $n}]] cpu [run_cost $work $name $stop]]
}

# Mean frequency of count ring periods from the first edge after a time
proc cycle_frequency {edges from count} {
    set edges [measure::between $edges $from [lindex $edges end]]
    if {[llength $edges] < $count + 1} {
        error "loop: [llength $edges] ring edges after [format %.3f [expr {$from * 1e9}]] ns, not [expr {$count + 1}]"
    }
    expr {$count / ([lindex $edges $count] - [lindex $edges 0])}
}

# Neighbouring search points whose drifts differ in sign
# Each point is {reached drift set offset}. The points are ordered by the vint
# they were set to, and the first such pair is returned, or nothing.
proc search_bracket {points} {
    set points [lsort -real -index 2 $points]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        if {[lindex $low 1] * [lindex $high 1] <= 0} {
            return [list $low $high]
        }
    }
    return {}
}

# Set and reached vint of zero drift, interpolated inside a bracket
proc search_zero {bracket} {
    lassign $bracket low high
    lassign $low v0 s0 p0
    lassign $high v1 s1 p1
    if {$s0 * $s1 > 0} {
        error "loop: the two points drift alike, so they bracket no zero"
    }
    set fraction [expr {$s0 == $s1 ? 0.5 : $s0 / ($s0 - $s1)}]
    return [list [expr {$p0 + $fraction * ($p1 - $p0)}] [expr {$v0 + $fraction * ($v1 - $v0)}]]
}

# Two offsets a third and two thirds of the way to the nearest point left out
# Each point is {reached drift set offset}, all drifting alike. The zero lies
# above the points when vint rises and below when it falls, and only a lost
# offset on that side counts. Returns nothing when there is none.
proc search_toward_lost {points lost} {
    set offsets [lmap point $points {lindex $point 3}]
    if {[lindex $points 0 1] > 0} {
        set edge [::tcl::mathfunc::max {*}$offsets]
        set beyond [lmap offset $lost {expr {$offset > $edge ? $offset : [continue]}}]
        if {$beyond eq {}} { return {} }
        set nearest [::tcl::mathfunc::min {*}$beyond]
    } else {
        set edge [::tcl::mathfunc::min {*}$offsets]
        set beyond [lmap offset $lost {expr {$offset < $edge ? $offset : [continue]}}]
        if {$beyond eq {}} { return {} }
        set nearest [::tcl::mathfunc::max {*}$beyond]
    }
    return [list [expr {$edge + ($nearest - $edge) / 3.0}] [expr {$edge + 2 * ($nearest - $edge) / 3.0}]]
}

# Whether a search point decides its step
# points are the kept points so far, each {reached drift set offset}, point
# the one just run and rest the step's offsets still to run. In a refining
# step the first point whose drift differs in sign from the bracket's low end
# (low_drift) fixes the narrowest bracket, which is the first pair in the
# order of set vint whose drifts differ in sign, so the later points would not
# change it. In any other step a bracket ends the step, and so does a point
# whose drift puts the zero on its side away from every offset left, since the
# drift is taken to change sign once, as the widening assumes.
proc search_step_done {points refining low_drift point rest} {
    set drift [lindex $point 1]
    if {$refining} {
        return [expr {$drift * $low_drift <= 0}]
    }
    if {[search_bracket $points] ne {}} {
        return 1
    }
    set offset [lindex $point 3]
    if {$drift > 0} {
        return [expr {[::tcl::mathfunc::max {*}$rest] < $offset}]
    }
    if {$drift < 0} {
        return [expr {[::tcl::mathfunc::min {*}$rest] > $offset}]
    }
    return 0
}

# Search for zero net charge
# Every run starts like the alignment run, at the lock voltage, and a charge
# pulse 4 ns after the divider's release, once its reset synchroniser has
# sampled, moves vint to the run's point. A run started at another vint leaves
# the divider's reset a ring cycle earlier or later. The faster ring then
# brings fb to the first window ahead of the reference, and the PFD is enabled
# 3 ns before it. With injection the ring runs fast by the skew at the mux over
# one reference period, so the first two points are 0% and 1.5% fast, corrected
# by the core's ring against the ring bench's. Each run gives the drift of vint
# over its last three cycles. The zero must lie between two points whose drifts
# differ in sign, so two more points beyond the nearer end are run when the
# first two drift alike, and the bench stops when those do not bracket it
# either. A ring that lags lets the reference fall ahead of the mux window, and
# such a point is left out, so the points below 0% are closer together. The
# drift is far from linear in vint (at tt +1.2 mV a cycle at 0% against -45 uV
# at 1.5%), so two more points split the bracket in three, and the zero is
# interpolated inside the narrowest bracket, never extrapolated. The runs of
# a step go one at a time, nearest first, and a point that decides its step
# leaves the rest unrun (search_step_done). That makes three to four runs, or
# up to six with the widening, and up to two more for each step towards a
# point left out.
proc cycles_search {work header netlist root vdd n code curve setup} {
    set f_ref 50e6
    set period [expr {1.0 / $f_ref}]
    set half [expr {$vdd / 2.0}]
    set band [expr {$code >> 4}]
    set cycles 5
    set anchor [dict get $setup anchor]
    set lock_volts [dict get $setup lock_volts]
    set edges [reference_grid $anchor $period $cycles]
    set span 1.5
    set offsets [list 0.0 $span]
    set points {}
    set cpu 0.0
    set run 0
    set widened 0
    set refined 0
    set lost {}
    set bisections 0
    set low_drift 0.0
    while 1 {
        # Run the step's points one at a time, nearest first
        foreach offset $offsets {
            set volts [control_voltage $curve $band [expr {$n * $f_ref * (1 + $offset / 100.0) / [dict get $setup ratio]}]]
            set name search$run
            incr run
            spice_start $work $name [cycles_deck $header $netlist $root $vdd $n $code $lock_volts $edges [dict get $setup release] \
                [dict get $setup pfd_on] 1 [expr {$anchor + $cycles * $period + 1e-9}] 50 $name [expr {$volts - $lock_volts}] \
                [dict get $setup step_time]]
            spice_wait $work $name
            set cpu [expr {$cpu + [spice_seconds $work $name]}]
            set table [measure::read_table [file join $work $name.txt]]
            set outside [edges_outside_window $table [run_ref_edges $table $half [expr {$anchor + $period / 2}]] $half]
            if {$outside > 0} {
                puts [format "loop: %s at %+.2f%% left out, %d reference edges fell outside the mux window" $name $offset $outside]
                lappend lost $offset
                continue
            }
            set cycle_edges [measure::between $edges [expr {$anchor + 1.5 * $period}] [expr {$anchor + $cycles * $period}]]
            set slope [vint_slope $table $cycle_edges]
            set values [measure::resample_at [dict get $table time] [column $table v(vint)] $cycle_edges]
            set reached [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
            puts [format "loop: %s at %+.2f%% fast, vint %.4f V moves %+.1f uV a cycle" $name $offset $reached [expr {$slope * 1e6}]]
            set point [list $reached $slope $volts $offset]
            lappend points $point
            set rest [lrange $offsets [expr {[lsearch -exact $offsets $offset] + 1}] end]
            if {$rest ne {} && [search_step_done $points $refined $low_drift $point $rest]} {
                puts "loop: [join [lmap value $rest {format %+.2f%% $value}] { and }] left unrun, since this point decides the step"
                break
            }
        }
        set points [lsort -real -index 2 $points]
        set bracket [search_bracket $points]
        if {$bracket ne {} && $refined} break

        # Refine inside the bracket
        if {$bracket ne {}} {
            set low [lindex $bracket 0 3]
            set high [lindex $bracket 1 3]
            set offsets [list [expr {$low + ($high - $low) / 3.0}] [expr {$low + 2 * ($high - $low) / 3.0}]]
            set low_drift [lindex $bracket 0 1]
            set refined 1
            puts "loop: refining at [join [lmap offset $offsets {format %+.2f%% $offset}] { and }]"
            continue
        }

        # Close in on a point left out on the zero's side
        # vint falls while the ring runs fast, so a rising vint puts the zero
        # above the points and a falling one below. A ring that lags by about
        # 1% lets the reference lead fb's own edge by 200 ps, which cuts fb's
        # high time to a runt that the PFD window misses, so the zero can lie
        # between a kept point and a lost one.
        if {[llength $points] == 0} {
            error "loop: no search run kept the reference inside the mux window"
        }
        set offsets_run [lmap point $points {lindex $point 3}]
        set toward [search_toward_lost $points $lost]
        if {$toward ne {} && $bisections < 3} {
            incr bisections
            set offsets $toward
            puts "loop: closing in on a point left out, at [join [lmap offset $offsets {format %+.2f%% $offset}] { and }]"
            continue
        }

        # Widen beyond the nearer end
        if {$widened} {
            error "loop: $run search runs did not bracket zero net charge"
        }
        set widened 1
        if {[lindex $points 0 1] > 0} {
            set top [::tcl::mathfunc::max {*}$offsets_run]
            set offsets [list [expr {$top + $span}] [expr {$top + 2 * $span}]]
        } else {
            set bottom [::tcl::mathfunc::min {*}$offsets_run]
            set offsets [list [expr {$bottom - $span / 2}] [expr {$bottom - $span}]]
        }
        puts "loop: the search runs drift alike, widening to [join [lmap offset $offsets {format %+.1f%% $offset}] { and }]"
    }

    # Interpolate inside the bracket
    # Points are ordered and interpolated by the vint each run was set to,
    # because a run that pumps away reaches a mean vint past its neighbour's.
    lassign [search_zero $bracket] requested volts
    lassign $bracket low high
    set v0 [lindex $low 0]
    set v1 [lindex $high 0]
    puts [format "loop: zero charge near %.4f V, between %.4f and %.4f V, %+.2f mV from the lock voltage" \
        $volts $v0 $v1 [expr {($requested - $lock_volts) * 1e3}]]
    set drift_slope [expr {([lindex $high 1] - [lindex $low 1]) / ([lindex $high 2] - [lindex $low 2])}]
    return [dict create volts $volts step [expr {$requested - $lock_volts}] drift_slope $drift_slope cpu $cpu]
}

# Settled drift and phase error of a short run at 100 steps
# The search's runs go at 50 steps a ring cycle, where the ring settles
# against the reference at another phase, so their zero is not the lock
# run's. This run starts like the lock run and is read over the same settled
# cycles from the fourth on, because fb's error still rings at the third
# (+9.5 ps against a settled -40 ps in a run at ss).
proc cycles_probe {work header netlist root vdd n code setup step steps name} {
    set period [expr {1.0 / 50e6}]
    set half [expr {$vdd / 2.0}]
    set timing [run_timing $setup $step]
    set anchor [dict get $timing anchor]
    set cycles 7
    set window {4 7}
    set edges [reference_grid $anchor $period $cycles]
    set stop [expr {$anchor + $cycles * $period + 1e-9}]
    spice $work $name [cycles_deck $header $netlist $root $vdd $n $code [dict get $setup lock_volts] $edges \
        [dict get $setup release] [dict get $timing pfd_on] 1 $stop $steps $name $step [dict get $setup step_time]]
    set cpu [run_cost $work $name $stop]
    set table [measure::read_table [file join $work $name.txt]]
    set ref_edges [run_ref_edges $table $half [expr {$anchor - $period / 2}]]
    if {[llength $ref_edges] != $cycles + 1} {
        error "loop: $name gave [llength $ref_edges] reference edges, not [expr {$cycles + 1}]"
    }
    set settled [lrange $ref_edges {*}$window]
    if {[edges_outside_window $table [lrange $ref_edges 1 end] $half] > 0} {
        return -code error -errorcode [list PROBE $cpu] "loop: a reference edge fell outside the mux window in $name"
    }
    set all_errors [measure::phase_errors $ref_edges [gated_edges $table $half]]
    puts "loop: $name fb error [join [lmap value $all_errors {format %.0f [expr {$value * 1e12}]}] { }] ps"
    set errors [measure::phase_errors $settled [gated_edges $table $half]]
    set drift [vint_slope $table $settled]
    set error [expr {[::tcl::mathop::+ {*}$errors] / [llength $errors]}]
    puts [format "loop: %s at %+.2f mV, vint moves %+.2f uV a cycle with fb %+.1f ps late" \
        $name [expr {$step * 1e3}] [expr {$drift * 1e6}] [expr {$error * 1e12}]]
    return [dict create step $step drift $drift error $error cpu $cpu first [lindex $all_errors 0] timing $timing]
}

# Runs for the vint secant, each {step drift}
# runs holds the two short runs and then the lock runs, each {step drift error}.
proc secant_runs {runs} {
    set locks [lrange $runs 2 end]
    lmap run [expr {[llength $locks] >= 2 ? $locks : $runs}] {lrange $run 0 1}
}

# Lock runs corrected to the loop's equilibrium
# A lock run must start within the phase error that 3 ps stands for, or its
# spur, period error and pattern belong to the start. Its drift over the
# settled lock cycles, over the static slope (drift per ps of settled fb
# error between it and the other 100-step run whose error lies furthest from
# its own), gives that distance. Two short runs come first: one at the
# search's zero and one moved from it by the search bracket's slope, at least
# 0.5 mV so that the two differ. The lock run goes to their secant's zero,
# and a lock run that misses moves by the secant of the two runs nearest in
# vint, lock runs only once there are two. At most two corrections of the
# lock run are made, and the last run is reported.
proc cycles_equilibrium {work header netlist root vdd n code setup steps} {
    set limit 3e-12
    set corrections 2
    set shortest 0.5e-3
    set cpu 0.0
    set runs {}
    set step [dict get $setup step]
    foreach name {probe0 probe1} {
        if {[catch {cycles_probe $work $header $netlist $root $vdd $n $code $setup $step $steps $name} probe options]} {
            set reason [dict get $options -errorcode]
            if {[lindex $reason 0] eq "PROBE"} {
                return -code error -errorcode [list PROBE [expr {$cpu + [lindex $reason 1]}]] $probe
            }
            return -options $options $probe
        }
        set cpu [expr {$cpu + [dict get $probe cpu]}]
        lappend runs [list $step [dict get $probe drift] [dict get $probe error]]
        if {$name eq "probe0"} {
            set timing [dict get $probe timing]
            set setup [dict merge $setup [timing_correction [dict get $timing advance] [dict get $timing scale] \
                [dict get $timing trim] [dict get $probe first] [dict get $probe error]]]
            puts [format "loop: probe0's first window lay %+.1f ps off its settled error, so later runs take %.3f of the estimated %.0f ps advance, trimmed %+.1f ps" \
                [expr {([dict get $probe first] - [dict get $probe error]) * 1e12}] [dict get $setup advance_scale] \
                [expr {[dict get $timing advance] * 1e12}] [expr {[dict get $setup trim] * 1e12}]]
            set move [measure::zero_step [list [list $step [dict get $probe drift]]] [dict get $setup drift_slope]]
            if {abs($move) < $shortest} {
                set move [expr {$move < 0 ? -$shortest : $shortest}]
            }
            set step [expr {$step + $move}]
        }
    }
    if {[catch {measure::zero_step [lmap run $runs {lrange $run 0 1}]} move]} {
        puts "loop: the short runs give no secant ($move), so the lock run moves by the search bracket's slope"
        set move [measure::zero_step [list [lrange [lindex $runs end] 0 1]] [dict get $setup drift_slope]]
    }
    set step [expr {$step + $move}]
    set index 0
    while 1 {
        incr index
        set result [cycles_lock $work $header $netlist $root $vdd $n $code $setup $steps lock$index $step]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        set drift [dict get $result drift]
        set error [dict get $result error]

        # Static slope against the run furthest in error
        set other {}
        foreach run $runs {
            if {$other eq {} || abs([lindex $run 2] - $error) > abs([lindex $other 2] - $error)} { set other $run }
        }
        lappend runs [list $step $drift $error]
        puts [format "loop: lock%d at %+.2f mV drifts %+.2f uV a cycle with fb %+.1f ps late" \
            $index [expr {$step * 1e3}] [expr {$drift * 1e6}] [expr {$error * 1e12}]]
        if {[catch {measure::static_slope [lrange $other 1 2] [list $drift $error] 1e-12} slope]} {
            puts "loop: lock$index has no start error: $slope"
            set slope {}
            set start {}
            set met 0
        } else {
            set start [measure::start_error $drift $slope]
            set met [expr {abs($start) <= $limit}]
            puts [format "loop: static slope %.3f uV a cycle per ps, so lock%d starts %+.2f ps from equilibrium%s" \
                [expr {$slope * 1e-6}] $index [expr {$start * 1e12}] [expr {$met ? "" : ", outside 3 ps"}]]
        }
        if {$met || $index > $corrections} break

        # Correct vint from the run's own drift
        # fb's error still rings through the short runs' cycles at tt, so
        # their drifts lie off the lock runs' (+4.23 uV a cycle 0.36 mV below
        # a short run at -1.57 uV), and two lock runs give the secant alone.
        set step [expr {$step + [measure::zero_step [secant_runs $runs]]}]
        puts [format "loop: correcting vint to %+.2f mV for the next lock run" [expr {$step * 1e3}]]
    }
    set estimate $step
    if {!$met} {
        puts "loop: no lock run started within 3 ps of equilibrium, so the spur, period error, pattern, select margins and power are not printed"
        set estimate [expr {$step + [measure::zero_step [secant_runs $runs]]}]
    }
    return [dict merge $result [dict filter $setup key advance_scale trim] [dict create start_error $start static_slope $slope met $met lock_runs $index \
        equilibrium [expr {$start eq {} ? {} : $error - $start}] step $step estimate $estimate \
        volts [expr {[dict get $setup lock_volts] + $step}] cpu $cpu]]
}

# Lock, phase-step and pump-off run
# The run starts at lock_volts plus step with the pump on and injection held.
# Reference cycles 3 to 13 give the count, the period pattern, the spur and
# the power. The reference then moves 100 ps late at cycle 14 and back at 16,
# and each of those cycles' corrections is judged against its own phase error.
# The whole run goes at steps a ring cycle, because at 50 a step run settled
# about 150 ps later against the reference than at 200.
# The PFD's enable falls half a cycle after edge 17, so vint stays put, and
# the reference moves 100 ps late at edge 18 and back at 20. Pairs of edges
# from 18 to 22 then give the slope of fb's error on the error before it for
# each sign, with the lock cycles' mean error as the settled one.
proc cycles_lock {work header netlist root vdd n code setup steps name step} {
    set f_ref 50e6
    set period [expr {1.0 / $f_ref}]
    set half [expr {$vdd / 2.0}]
    set f_target [expr {$n * $f_ref}]
    set timing [run_timing $setup $step]
    set anchor [dict get $timing anchor]
    set window {3 13}
    set moves [dict create 14 100e-12 16 0.0]
    set pump_off 17
    set tail_moves [dict create 18 100e-12 20 0.0]
    set cycles 22
    set edges [reference_grid $anchor $period $cycles [dict merge $moves $tail_moves]]
    set stop [expr {$anchor + $cycles * $period + 1e-9}]
    spice $work $name [cycles_deck $header $netlist $root $vdd $n $code [dict get $setup lock_volts] $edges \
        [dict get $setup release] [dict get $timing pfd_on] 1 $stop $steps $name \
        $step [dict get $setup step_time] {v(xcore.xring.n5)} {} [expr {$anchor + ($pump_off + 0.5) * $period}]]
    set cpu [run_cost $work $name $stop]
    set table [measure::read_table [file join $work $name.txt]]
    set times [dict get $table time]

    # Pick the edges
    set ref_edges [run_ref_edges $table $half [expr {$anchor - $period / 2}]]
    if {[llength $ref_edges] != $cycles + 1} {
        error "loop: $name gave [llength $ref_edges] reference edges, not [expr {$cycles + 1}]"
    }
    set pumped [lrange $ref_edges 0 $pump_off]
    set last [lrange $ref_edges {*}$window]
    set ring_edges [measure::crossings $times [column $table v(xcore.ring_out)] $half rise]
    set counts [measure::ring_counts $pumped $ring_edges]
    set feedback_edges [gated_edges $table $half]
    set errors [measure::phase_errors $ref_edges $feedback_edges]
    puts "loop: $name counts $counts with the pump on, [measure::ring_counts [lrange $ref_edges $pump_off end] $ring_edges] off"
    puts "loop: $name fb error [join [lmap value $errors {format %.0f [expr {$value * 1e12}]}] { }] ps"

    # Period pattern
    set worst 0.0
    set index [lindex $window 0]
    set pattern {}
    foreach cycle_periods [measure::cycle_periods $last $ring_edges $n] {
        if {$cycle_periods eq {}} {
            error "loop: reference cycle $index of $name did not hold $n ring edges"
        }
        lappend pattern "period_pattern cycle $index: [join [lmap value $cycle_periods {format %.1f [expr {$value * 1e12}]}] { }] ps"
        set deviation [measure::worst_deviation $cycle_periods]
        if {abs($deviation) > abs($worst)} { set worst $deviation }
        incr index
    }

    # Spur, power and drift
    set resample_step [expr {1.0 / ($f_target * 200)}]
    set window_start [lindex $last 0]
    set window_stop [lindex $last end]
    set count [expr {int(round(($window_stop - $window_start) / $resample_step))}]
    set samples [measure::resample $times [column $table v(clk_out)] $window_start $resample_step $count]
    set spur [measure::spur_dbc $samples $resample_step $f_target $f_ref]
    set power [measure::mean_power $times [column $table i(vcore)] $vdd $window_start $window_stop]
    set outside [edges_outside_window $table [lrange $pumped 1 end] $half]
    set slip_high [expr {[lindex [measure::resample_at $times [column $table v(slip)] [list $window_stop]] 0] > $half}]

    # Select timing at the mux
    # The ring's own Nth edge is fb's gated edge, and the select must open
    # ahead of the earlier of it and the reference and close before fb falls
    # again.
    set lock_errors [measure::phase_errors $last $feedback_edges]

    # Drift and mean error of the settled cycles
    # fb's error still rings at the third edge, so both are read from the
    # fourth, as in the probe runs.
    set settled_edges [lrange $ref_edges [expr {[lindex $window 0] + 1}] [lindex $window 1]]
    set drift [vint_slope $table $settled_edges]
    set settled_errors [measure::phase_errors $settled_edges $feedback_edges]
    set settled [expr {[::tcl::mathop::+ {*}$settled_errors] / [llength $settled_errors]}]
    set own_edges [lmap ref $last error $lock_errors {expr {$ref + $error}}]
    set select [column $table v(xcore.xring.sel)]
    set opens [measure::crossings $times $select $half rise]
    set closes [measure::crossings $times $select $half fall]
    set margins [measure::select_margins $opens $closes $own_edges $last]
    set lead [::tcl::mathfunc::min {*}[lmap pair $margins {lindex $pair 0}]]
    set later [lmap ref $last own $own_edges {expr {max($ref, $own)}}]
    set fb_falls [measure::crossings $times [column $table v(xcore.fb)] $half fall]
    set close [::tcl::mathfunc::min {*}[measure::close_margins $closes $fb_falls $later]]

    # n5 in the set cycle against the cycle before
    set n5_set [n5_set_delay $table $half $window_start $window_stop]

    # Corrections after the phase steps
    # Each cycle's correction is the change of vint over it less the mean
    # change of the lock cycles before the step, and its phase error is taken
    # from the mean error of those cycles. The pump corrects right when the
    # correction has the sign of that error (fb late pumps up).
    set vint [measure::resample_at $times [column $table v(vint)] $pumped]
    set changes [measure::periods $vint]
    set quiet [lrange $changes 8 12]
    set quiet_errors [lrange $errors 8 12]
    set baseline [expr {[::tcl::mathop::+ {*}$quiet] / [llength $quiet]}]
    set error_baseline [expr {[::tcl::mathop::+ {*}$quiet_errors] / [llength $quiet_errors]}]
    set sign_right 1
    foreach index [dict keys $moves] {
        set error [expr {[lindex $errors $index] - $error_baseline}]
        set correction [expr {[lindex $changes $index] - $baseline}]
        puts [format "loop: step cycle %d, fb error %+.0f ps, vint correction %+.1f uV" \
            $index [expr {$error * 1e12}] [expr {$correction * 1e6}]]
        if {abs($error) < 50e-12 || $error * $correction <= 0} { set sign_right 0 }
    }

    # Slopes with the pump off
    # A reference edge outside the mux window is not injected, and its pair
    # would give the free ring's slope, so the slopes then fail.
    set tail [lrange $ref_edges [expr {$pump_off + 1}] end]
    set tail_outside [edges_outside_window $table $tail $half]
    set slopes {}
    if {$tail_outside > 0} {
        puts "loop: $tail_outside reference edges fell outside the mux window with the pump off, so $name gives no slope"
    } else {
        set shifts {}
        set shift 0.0
        for {set index [expr {$pump_off + 1}]} {$index <= $cycles} {incr index} {
            if {[dict exists $tail_moves $index]} { set shift [dict get $tail_moves $index] }
            lappend shifts $shift
        }
        set vint_tail [measure::resample_at $times [column $table v(vint)] [list [lindex $tail 0] [lindex $tail end]]]
        puts [format "loop: vint moves %+.1f uV over the pump-off cycles" [expr {([lindex $vint_tail 1] - [lindex $vint_tail 0]) * 1e6}]]
        if {[catch {measure::injection_slopes [lrange $errors [expr {$pump_off + 1}] end] $shifts $settled 40e-12} slopes]} {
            puts "loop: $name gives no slope: $slopes"
            set slopes {}
        } else {
            foreach sign {lead lag} {
                puts "loop: pump off, $sign pairs [join [lmap pair [dict get $slopes pairs $sign] \
                    {format {%+.0f to %+.0f} {*}[lmap value $pair {expr {$value * 1e12}}]}] {, }] ps, slope [format %+.3f [dict get $slopes $sign]]"
            }
        }
    }

    return [dict create counts $counts count_right [expr {[lsort -unique $counts] eq $n}] \
        sign_right $sign_right period_error [expr {abs($worst)}] spur $spur power $power drift $drift \
        error $settled outside $outside slip_high $slip_high lead $lead close $close n5_set $n5_set \
        pattern $pattern slopes $slopes cpu $cpu]
}

# Injection entry from a settled pump-only lock
# The run starts like the others, with vint moved by step, and the pump
# alone holds it for six reference cycles from the
# PFD's enable on an aligned pair of edges. The request then rises at
# mid-cycle, as the sequencer raises it after its clean cycles, and injection
# is held for 20 cycles. The pump-only cycles must already lie inside t_ld,
# or the run does not show an entry the sequencer would make.
proc cycles_entry {work header netlist root vdd n code setup step steps t_ld} {
    set f_ref 50e6
    set period [expr {1.0 / $f_ref}]
    set half [expr {$vdd / 2.0}]
    set timing [run_timing $setup $step]
    set anchor [dict get $timing anchor]
    set lock_volts [dict get $setup lock_volts]
    set before 6
    set held 20
    set cycles [expr {$before + $held}]
    set request [expr {$anchor + ($before - 0.5) * $period}]
    set edges [reference_grid $anchor $period $cycles]
    set stop [expr {$anchor + $cycles * $period + 1e-9}]
    spice $work entry [cycles_deck $header $netlist $root $vdd $n $code $lock_volts $edges \
        [dict get $setup release] [dict get $timing pfd_on] 1 $stop $steps entry \
        $step [dict get $setup step_time] {} $request]
    set cpu [run_cost $work entry $stop]
    set table [measure::read_table [file join $work entry.txt]]
    set times [dict get $table time]

    # Phase error and slip per cycle
    set ref_edges [run_ref_edges $table $half [expr {$anchor - $period / 2}]]
    if {[llength $ref_edges] != $cycles + 1} {
        error "loop: the entry run gave [llength $ref_edges] reference edges, not [expr {$cycles + 1}]"
    }
    set errors [measure::phase_errors $ref_edges [gated_edges $table $half]]
    set slips [measure::high_cycles $times [column $table v(slip)] $ref_edges $half]
    set counts [measure::ring_counts $ref_edges [measure::crossings $times [column $table v(xcore.ring_out)] $half rise]]
    set index 0
    foreach error [lrange $errors 0 end-1] slip $slips count $counts {
        puts [format "loop: entry cycle %2d %s, fb error %+5.0f ps, %d ring edges, slip %s" $index \
            [expr {$index < $before ? "pump only" : "injected "}] [expr {$error * 1e12}] $count [expr {$slip ? "high" : "low"}]]
        incr index
    }

    # Judge the entry
    set settled [lrange $errors [expr {$before - 3}] [expr {$before - 1}]]
    set worst_before [::tcl::mathfunc::max {*}[lmap value $settled {expr {abs($value)}}]]
    set slips_before [::tcl::mathop::+ {*}[lrange $slips [expr {$before - 3}] [expr {$before - 1}]]]
    set held_slips [lrange $slips $before end]
    set held_errors [lrange $errors $before end-1]
    return [dict create settled [expr {$worst_before < $t_ld && $slips_before == 0}] \
        error_before $worst_before slip_cycles [::tcl::mathop::+ {*}$held_slips] \
        worst_error [::tcl::mathfunc::max {*}[lmap value $held_errors {expr {abs($value)}}]] \
        count_right [expr {[lsort -unique [lrange $counts $before end]] eq $n}] \
        volts [expr {$lock_volts + $step}] cpu $cpu]
}

# Reference edges with a frequency step
# The grid of reference_grid through anchor, with every edge after step_edge
# (counted from the anchor edge) moved so that the periods from there on are
# ratio times the period.
proc stepped_grid {anchor period cycles step_edge ratio} {
    if {![string is integer -strict $step_edge] || $step_edge < 1 || $step_edge >= $cycles} {
        error "loop: a frequency step at edge '$step_edge' lies outside 1 to [expr {$cycles - 1}]"
    }
    if {![string is double -strict $ratio] || $ratio <= 0.5 || $ratio >= 2.0} {
        error "loop: a period ratio of '$ratio' is not a frequency step"
    }
    set step_time [expr {$anchor + $step_edge * $period}]
    lmap edge [reference_grid $anchor $period $cycles] {
        expr {$edge > $step_time + $period / 4 ? $step_time + ($edge - $step_time) * $ratio : $edge}
    }
}

# Largest gap between two vctrl step responses, as a share of the step
# Each list holds vctrl at the reference edges from the step edge on, and
# each is taken relative to its own first value. Returns percent.
proc step_response_error {reference other step} {
    if {[llength $reference] < 2 || [llength $reference] != [llength $other]} {
        error "loop: the step responses hold [llength $reference] and [llength $other] samples"
    }
    foreach value [concat $reference $other] {
        if {![string is double -strict $value]} {
            error "loop: a step response holds '$value'"
        }
    }
    if {![string is double -strict $step] || $step == 0.0} {
        error "loop: a vctrl step of '$step' V gives no share"
    }
    set worst 0.0
    foreach first $reference second $other {
        set gap [expr {($first - [lindex $reference 0]) - ($second - [lindex $other 0])}]
        if {abs($gap) > $worst} { set worst [expr {abs($gap)}] }
    }
    expr {100.0 * $worst / abs($step)}
}

# Pump-only lock of the transistor loop
# As in the entry run, the ring bench's curve scaled by the alignment run
# gives a first vint, and a short pump-only run corrects it along the curve.
# Returns a dict of the step from the alignment's lock voltage and the CPU.
proc cycles_pump_lock {work header netlist root vdd n code curve setup name} {
    set f_target [expr {$n * 50e6}]
    set band [expr {$code >> 4}]
    set lock_volts [dict get $setup lock_volts]
    set volts [control_voltage $curve $band [expr {$f_target / [dict get $setup ratio]}]]
    set free [cycles_pump_probe $work $header $netlist $root $vdd $n $code $setup [expr {$volts - $lock_volts}] $name]
    set gain [expr {log([curve_frequency $curve $band [expr {$volts + 1e-3}]] / [curve_frequency $curve $band [expr {$volts - 1e-3}]]) / 2e-3}]
    set corrected [expr {$volts + log($f_target / [dict get $free frequency]) / $gain}]
    puts [format "loop: with the pump on the ring runs at %.3f MHz at %.5f V, so the pump-only lock sits near %.5f V" \
        [expr {[dict get $free frequency] / 1e6}] $volts $corrected]
    return [dict create step [expr {$corrected - $lock_volts}] cpu [dict get $free cpu]]
}

# Transistor loop's response to a reference frequency step
# The run starts like the entry run with injection never requested. The
# reference periods shrink by ratio after edge before, and the run goes on
# for after more cycles. Returns a dict of vctrl and vint at each reference
# edge at the PFD from the step edge on, fb's error at every edge, and the
# CPU.
proc cycles_step_run {work header netlist root vdd n code setup step steps name before after ratio} {
    set period [expr {1.0 / 50e6}]
    set half [expr {$vdd / 2.0}]
    set timing [run_timing $setup $step]
    set anchor [dict get $timing anchor]
    set cycles [expr {$before + $after}]
    set edges [stepped_grid $anchor $period $cycles $before $ratio]
    set stop [expr {[lindex $edges end] + 1e-9}]
    spice $work $name [cycles_deck $header $netlist $root $vdd $n $code [dict get $setup lock_volts] $edges \
        [dict get $setup release] [dict get $timing pfd_on] 0 $stop $steps $name $step [dict get $setup step_time]]
    set cpu [run_cost $work $name $stop]
    set table [measure::read_table [file join $work $name.txt]]
    set ref_edges [run_ref_edges $table $half [expr {$anchor - $period / 2}]]
    if {[llength $ref_edges] != $cycles + 1} {
        error "loop: $name gave [llength $ref_edges] reference edges, not [expr {$cycles + 1}]"
    }
    set errors [measure::phase_errors $ref_edges [gated_edges $table $half]]
    puts "loop: $name fb error [join [lmap value $errors {format %.0f [expr {$value * 1e12}]}] { }] ps"
    set sampled [lrange $ref_edges $before end]
    set times [dict get $table time]
    return [dict create vctrl [measure::resample_at $times [column $table v(vctrl)] $sampled] \
        vint [measure::resample_at $times [column $table v(vint)] $sampled] errors $errors cpu $cpu]
}
