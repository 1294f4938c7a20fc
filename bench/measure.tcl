# Waveform measurements

namespace eval measure {
    namespace export read_table crossings periods ring_counts phase_errors lock_decision tone spur_dbc mean_power
    namespace export between slope window_misses select_margins
    namespace export cycle_periods worst_deviation follow_delays last_before close_margins high_cycles
    namespace export injection_slopes static_slope start_error zero_step
}

# Read an ngspice wrdata table
# The file is written with wr_singlescale and wr_vecnames, so the first line
# names the columns and every later line holds exactly that many numbers.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2 || [string is double -strict [lindex $names 0]]} {
        error "measure: $path has no header of vector names"
    }
    foreach name $names { dict set table $name {} }
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $number has [llength $fields] fields, expected $width"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $number holds '$field', not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns { dict set table $name $column }
    return $table
}

# Interpolated threshold crossings
# direction is rise or fall. Times are interpolated linearly between samples.
proc measure::crossings {times values threshold direction} {
    if {[llength $times] != [llength $values]} {
        error "measure: time and value lists differ in length"
    }
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set below_before [expr {$previous_value < $threshold}]
        set below_now [expr {$value < $threshold}]
        if {($direction eq "rise" && $below_before && !$below_now) ||
            ($direction eq "fall" && !$below_before && $below_now)} {
            set fraction [expr {($threshold - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Differences of successive edge times
proc measure::periods {edges} {
    set result {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

# Ring edges in each reference cycle
# Returns one count for every interval between successive reference edges.
proc measure::ring_counts {ref_edges ring_edges} {
    set counts {}
    set index 0
    set total [llength $ring_edges]
    foreach start [lrange $ref_edges 0 end-1] stop [lrange $ref_edges 1 end] {
        while {$index < $total && [lindex $ring_edges $index] < $start} { incr index }
        set count 0
        while {$index < $total && [lindex $ring_edges $index] < $stop} {
            incr count
            incr index
        }
        lappend counts $count
    }
    return $counts
}

# Phase error at each reference edge
# The error is the feedback edge time minus the reference edge time, taken for
# the feedback edge nearest each reference edge, so a late feedback is positive.
proc measure::phase_errors {ref_edges feedback_edges} {
    if {[llength $feedback_edges] == 0} {
        error "measure: no feedback edges"
    }
    set result {}
    foreach ref $ref_edges {
        set best {}
        foreach edge $feedback_edges {
            set error [expr {$edge - $ref}]
            if {$best eq {} || abs($error) < abs($best)} { set best $error }
        }
        lappend result $best
    }
    return $result
}

# Lock decision over the last cycles
# Locked means the lock flag rose and stayed high to the end, and each of the
# last `cycles` reference cycles held exactly n ring cycles with a phase error
# below the threshold. Returns a dict of locked, worst phase error and counts.
proc measure::lock_decision {flag_times flag_values ref_edges ring_edges feedback_edges n threshold cycles} {
    set half [expr {([::tcl::mathfunc::max {*}$flag_values] + [::tcl::mathfunc::min {*}$flag_values]) / 2.0}]
    set rises [crossings $flag_times $flag_values $half rise]
    set falls [crossings $flag_times $flag_values $half fall]
    set flag_ok [expr {[llength $rises] > 0 && [lindex $flag_values end] > $half}]
    if {$flag_ok && [llength $falls] > 0 && [lindex $falls end] > [lindex $rises end]} {
        set flag_ok 0
    }
    if {[llength $ref_edges] < $cycles + 1} {
        error "measure: only [llength $ref_edges] reference edges, $cycles cycles needed"
    }
    set window [lrange $ref_edges end-$cycles end]
    set counts [ring_counts $window $ring_edges]
    set errors [phase_errors [lrange $window 1 end] $feedback_edges]
    set worst 0.0
    foreach error $errors {
        if {abs($error) > abs($worst)} { set worst $error }
    }
    set counts_ok 1
    foreach count $counts {
        if {$count != $n} { set counts_ok 0 }
    }
    set locked [expr {$flag_ok && $counts_ok && abs($worst) < $threshold}]
    return [dict create locked $locked worst_error $worst counts $counts flag_ok $flag_ok]
}

# Amplitude of one tone
# Samples are uniform over an exact number of the tone's periods, so one DFT
# bin (Goertzel) gives the amplitude without a window.
proc measure::tone {values step frequency} {
    set count [llength $values]
    if {$count < 8} {
        error "measure: too few samples for a tone"
    }
    set omega [expr {2.0 * acos(-1) * $frequency * $step}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $values {
        set angle [expr {$omega * $index}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Reference spur relative to the carrier
# The larger of the two sidebands at carrier +- reference is returned in dBc.
proc measure::spur_dbc {values step carrier reference} {
    set main [tone $values $step $carrier]
    if {$main <= 0} {
        error "measure: no carrier at $carrier Hz"
    }
    set lower [tone $values $step [expr {$carrier - $reference}]]
    set upper [tone $values $step [expr {$carrier + $reference}]]
    set side [expr {max($lower, $upper)}]
    if {$side <= 0} { return -300.0 }
    return [expr {20.0 * log10($side / $main)}]
}

# Uniform resampling
# Linear interpolation of a waveform onto count points from start with step.
proc measure::resample {times values start step count} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    if {$start < [lindex $times 0] || $start + ($count - 1) * $step > [lindex $times end] * (1 + 1e-12)} {
        error "measure: resampling window lies outside the waveform"
    }
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$start + $point * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Waveform values at given times
# Times must be in ascending order and inside the waveform.
proc measure::resample_at {times values at} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach time $at {
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            error "measure: time $time lies outside the waveform"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Mean supply power over a window
# current is the current into the supply source's positive node (ngspice sign),
# so a delivering supply shows a negative current.
proc measure::mean_power {times currents supply start stop} {
    if {$stop <= $start} {
        error "measure: empty power window"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end] * (1 + 1e-12)} {
        error "measure: power window lies outside the waveform"
    }
    set energy 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        if {$b <= $a} continue
        set ia [expr {$i0 + ($i1 - $i0) * ($a - $t0) / ($t1 - $t0)}]
        set ib [expr {$i0 + ($i1 - $i0) * ($b - $t0) / ($t1 - $t0)}]
        set energy [expr {$energy + 0.5 * ($ia + $ib) * ($b - $a)}]
    }
    return [expr {-$supply * $energy / ($stop - $start)}]
}

# Edges inside a time span, ends included
proc measure::between {edges start stop} {
    set result {}
    foreach edge $edges {
        if {$edge >= $start && $edge <= $stop} { lappend result $edge }
    }
    return $result
}

# Least-squares slope of values taken once a cycle, in units a cycle
proc measure::slope {values} {
    set count [llength $values]
    if {$count < 2} {
        error "measure: a slope needs at least two values"
    }
    set mean_x [expr {($count - 1) / 2.0}]
    set mean_y [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum_xy 0.0
    set sum_xx 0.0
    set index 0
    foreach value $values {
        set sum_xy [expr {$sum_xy + ($index - $mean_x) * ($value - $mean_y)}]
        set sum_xx [expr {$sum_xx + ($index - $mean_x) ** 2}]
        incr index
    }
    return [expr {$sum_xy / $sum_xx}]
}

# Edges at which a gate waveform is below its threshold
# Counts the edges that fall outside every window of the gate.
proc measure::window_misses {times gate edges threshold} {
    set misses 0
    foreach level [resample_at $times $gate $edges] {
        if {$level < $threshold} { incr misses }
    }
    return $misses
}

# Margins of a select window around two edges
# For each pair of edges (the ring's own edge and the reference edge of one
# cycle), lead is the earlier edge minus the last opening before it, and lag
# the first closing after the later edge minus that edge. Returns a list of
# {lead lag} pairs, one for each cycle.
proc measure::select_margins {opens closes first second} {
    set result {}
    foreach a $first b $second {
        if {$a eq {} || $b eq {}} {
            error "measure: select margins need edges in pairs"
        }
        set early [expr {min($a, $b)}]
        set late [expr {max($a, $b)}]
        set open {}
        foreach time $opens {
            if {$time < $early} { set open $time }
        }
        set close {}
        foreach time $closes {
            if {$time > $late} { set close $time; break }
        }
        if {$open eq {} || $close eq {}} {
            error "measure: no select window around the edges at $early"
        }
        lappend result [list [expr {$early - $open}] [expr {$close - $late}]]
    }
    return $result
}

# Ring periods of each reference cycle
# A cycle that holds exactly n ring edges, with one ring edge before it, gives
# n periods: from that edge to the first edge inside, then edge to edge. Any
# other cycle gives an empty list, so the result holds one entry a cycle.
proc measure::cycle_periods {ref_edges ring_edges n} {
    if {$n < 2} {
        error "measure: a period pattern needs n of at least 2"
    }
    set result {}
    foreach start [lrange $ref_edges 0 end-1] stop [lrange $ref_edges 1 end] {
        set inside {}
        set before {}
        foreach edge $ring_edges {
            if {$edge < $start} { set before $edge }
            if {$edge >= $start && $edge < $stop} { lappend inside $edge }
        }
        if {[llength $inside] != $n || $before eq {}} {
            lappend result {}
        } else {
            lappend result [periods [concat [list $before] $inside]]
        }
    }
    return $result
}

# Signed deviation from the mean with the largest magnitude
proc measure::worst_deviation {values} {
    if {[llength $values] < 2} {
        error "measure: a deviation needs at least two values"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
    set worst 0.0
    foreach value $values {
        if {abs($value - $mean) > abs($worst)} { set worst [expr {$value - $mean}] }
    }
    return $worst
}

# Time from each start to the first end after it
proc measure::follow_delays {starts ends} {
    set result {}
    foreach start $starts {
        set found {}
        foreach end $ends {
            if {$end > $start} { set found $end; break }
        }
        if {$found eq {}} {
            error "measure: nothing follows the edge at $start"
        }
        lappend result [expr {$found - $start}]
    }
    return $result
}

# Last edge before each time
proc measure::last_before {times edges} {
    set result {}
    foreach time $times {
        set found {}
        foreach edge $edges {
            if {$edge < $time} { set found $edge }
        }
        if {$found eq {}} {
            error "measure: no edge before $time"
        }
        lappend result $found
    }
    return $result
}

# Margin of each select closing before the next fall
# For each edge, the select's first closing after it must come before fb's
# first fall after it. Returns that fall minus that closing, so a select that
# closes late gives a negative margin.
proc measure::close_margins {closes falls edges} {
    set result {}
    foreach edge $edges {
        set close {}
        foreach time $closes {
            if {$time > $edge} { set close $time; break }
        }
        set fall {}
        foreach time $falls {
            if {$time > $edge} { set fall $time; break }
        }
        if {$close eq {} || $fall eq {}} {
            error "measure: no select closing or no fall after the edge at $edge"
        }
        lappend result [expr {$fall - $close}]
    }
    return $result
}

# Cycles in which a flag was high
# Returns one 0 or 1 for every interval between successive edges, 1 where the
# flag's waveform reaches the threshold anywhere inside.
proc measure::high_cycles {times values edges threshold} {
    if {[llength $times] != [llength $values]} {
        error "measure: time and value lists differ in length"
    }
    if {[llength $edges] < 2} {
        error "measure: a flag count needs at least two edges"
    }
    if {[lindex $edges 0] < [lindex $times 0] || [lindex $edges end] > [lindex $times end]} {
        error "measure: the edges run past the waveform"
    }
    set result {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set high [expr {[lindex [resample_at $times $values [list $start]] 0] >= $threshold}]
        foreach time $times value $values {
            if {$time > $start && $time < $stop && $value >= $threshold} { set high 1; break }
        }
        lappend result $high
    }
    return $result
}

# Slope of the injected phase error with the pump off, for each sign
# errors holds e at successive reference edges with the pump off over every
# interval between them, and shifts each edge's phase shift (later positive).
# A reference that moves by d between two edges lowers the later e by d, so
# each pair gives x = e(k) - settled and y = e(k+1) + d - settled, and y = b x.
# A pair with x of at least minimum counts for lead (x > 0, the reference ahead
# of its settled place) or lag (x < 0). Returns a dict of lead and lag, each
# the slope through the origin of its pairs, and the pairs themselves.
proc measure::injection_slopes {errors shifts settled minimum} {
    if {[llength $errors] != [llength $shifts]} {
        error "measure: [llength $errors] errors against [llength $shifts] shifts"
    }
    if {[llength $errors] < 2} {
        error "measure: a slope needs at least two edges"
    }
    foreach value [concat $errors $shifts [list $settled $minimum]] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    if {$minimum <= 0} {
        error "measure: the smallest error of a pair must be positive"
    }
    set pairs [dict create lead {} lag {}]
    foreach error [lrange $errors 0 end-1] next [lrange $errors 1 end] \
            shift [lrange $shifts 0 end-1] next_shift [lrange $shifts 1 end] {
        set x [expr {$error - $settled}]
        if {abs($x) < $minimum} continue
        set y [expr {$next + ($next_shift - $shift) - $settled}]
        dict lappend pairs [expr {$x > 0 ? "lead" : "lag"}] [list $x $y]
    }
    set result [dict create pairs $pairs]
    foreach sign {lead lag} {
        set sum_xy 0.0
        set sum_xx 0.0
        foreach pair [dict get $pairs $sign] {
            lassign $pair x y
            set sum_xy [expr {$sum_xy + $x * $y}]
            set sum_xx [expr {$sum_xx + $x * $x}]
        }
        if {$sum_xx == 0} {
            error "measure: no pair of edges with a $sign of at least [format %.0f [expr {$minimum * 1e12}]] ps"
        }
        dict set result $sign [expr {$sum_xy / $sum_xx}]
    }
    return $result
}

# Drift of vint per unit of settled phase error between two runs
# Each run is {drift error} at its own fixed start. fb late pumps vint up, so
# the drift must rise with the error, and the two errors must lie at least
# minimum apart for the ratio to mean anything.
proc measure::static_slope {first second minimum} {
    foreach run [list $first $second] {
        if {[llength $run] != 2 || ![string is double -strict [lindex $run 0]] || ![string is double -strict [lindex $run 1]]} {
            error "measure: a run must be {drift error}, not '$run'"
        }
    }
    lassign $first drift_a error_a
    lassign $second drift_b error_b
    if {abs($error_b - $error_a) < $minimum} {
        error "measure: the two runs' errors lie [format %.2f [expr {abs($error_b - $error_a) * 1e12}]] ps apart, under [format %.2f [expr {$minimum * 1e12}]] ps"
    }
    set slope [expr {($drift_b - $drift_a) / ($error_b - $error_a)}]
    if {$slope <= 0} {
        error "measure: the drift falls as fb's error rises, so the runs give no static slope"
    }
    return $slope
}

# Distance from equilibrium, as the phase error that the drift stands for
proc measure::start_error {drift slope} {
    if {![string is double -strict $drift] || ![string is double -strict $slope]} {
        error "measure: drift '$drift' and slope '$slope' must be numbers"
    }
    if {$slope <= 0} {
        error "measure: the static slope must be positive"
    }
    return [expr {$drift / $slope}]
}

# vint step towards zero drift from the last run
# Each run is {vint drift}. The drift's slope against vint is slope when
# given, or else comes from the last run and the other run nearest to it in
# vint, and the step is the zero of that line through the last run. A faster
# ring makes fb early and pumps vint down, so a slope that is not negative
# fails.
proc measure::zero_step {runs {slope {}}} {
    if {[llength $runs] < ($slope eq {} ? 2 : 1)} {
        error "measure: a correction needs [expr {$slope eq {} ? "two runs" : "a run"}]"
    }
    foreach run $runs {
        if {[llength $run] != 2 || ![string is double -strict [lindex $run 0]] || ![string is double -strict [lindex $run 1]]} {
            error "measure: a run must be {vint drift}, not '$run'"
        }
    }
    lassign [lindex $runs end] volts drift
    if {$slope ne {}} {
        if {![string is double -strict $slope] || $slope >= 0} {
            error "measure: the drift's slope against vint must be negative, not '$slope'"
        }
        return [expr {-$drift / $slope}]
    }
    set nearest {}
    foreach run [lrange $runs 0 end-1] {
        if {[lindex $run 0] == $volts} continue
        if {$nearest eq {} || abs([lindex $run 0] - $volts) < abs([lindex $nearest 0] - $volts)} {
            set nearest $run
        }
    }
    if {$nearest eq {}} {
        error "measure: every run sits at the same vint"
    }
    set slope [expr {($drift - [lindex $nearest 1]) / ($volts - [lindex $nearest 0])}]
    if {$slope >= 0} {
        error "measure: the drift does not fall as vint rises, so there is no zero to step to"
    }
    return [expr {-$drift / $slope}]
}

# CPU seconds of reaped children, from the text of /proc/PID/stat
# The fields after the command's closing parenthesis start at the state, so
# cutime and cstime are the 14th and 15th of them.
proc children_cpu {text ticks} {
    set close [string last ")" $text]
    if {$close < 0} {
        error "measure: the process status has no command field"
    }
    set fields [string range $text [expr {$close + 1}] end]
    if {![string is list $fields] || [llength $fields] < 15} {
        error "measure: the process status is cut short"
    }
    set user [lindex $fields 13]
    set system [lindex $fields 14]
    if {![string is entier -strict $user] || ![string is entier -strict $system] || $ticks <= 0} {
        error "measure: the process status gives '$user' and '$system' for the children's time"
    }
    return [expr {double($user + $system) / $ticks}]
}

# CPU seconds of this process's reaped children
proc own_children_cpu {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    children_cpu $text [exec getconf CLK_TCK]
}

package provide measure 1.0
