# Select bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval select {}

# Last edge before a time, or empty
proc select::last_before {edges time} {
    set found {}
    foreach edge $edges {
        if {$edge >= $time} break
        set found $edge
    }
    return $found
}

# First edge after a time, or empty
proc select::first_after {edges time} {
    foreach edge $edges {
        if {$edge > $time} { return $edge }
    }
    return {}
}

# Middle value of a list
proc select::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "select: no values for a median"
    }
    set sorted [lsort -real $values]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# Rising and falling edges of every node
proc select::edges {table threshold nodes} {
    set times [dict get $table time]
    set result [dict create]
    foreach {name column} $nodes {
        if {![dict exists $table $column]} {
            error "select: the table has no $column"
        }
        set values [dict get $table $column]
        dict set result $name rise [measure::crossings $times $values $threshold rise]
        dict set result $name fall [measure::crossings $times $values $threshold fall]
    }
    return $result
}

# Delay from each fb fall to the next n5 rise, with the reference level then
# Returns a list of {fall delay ref_high}.
proc select::n5_delays {edges} {
    set result {}
    set ref_rises [dict get $edges ref rise]
    set ref_falls [dict get $edges ref fall]
    foreach fall [dict get $edges fb fall] {
        set rise [first_after [dict get $edges n5 rise] $fall]
        if {$rise eq {}} continue
        set up [last_before $ref_rises $fall]
        set down [last_before $ref_falls $fall]
        set high [expr {$up ne {} && ($down eq {} || $up > $down)}]
        lappend result [list $fall [expr {$rise - $fall}] $high]
    }
    return $result
}

# Margins of one injected cycle
# ref is the reference rise at the mux and period the ring period. fb's own
# Nth rise is the fb rise nearest the reference edge. Times are in seconds and
# the returned margins in seconds, except the window fractions.
proc select::cycle {edges ref period} {
    set fb_rises [dict get $edges fb rise]
    set own {}
    foreach rise $fb_rises {
        if {$own eq {} || abs($rise - $ref) < abs($own - $ref)} { set own $rise }
    }
    if {$own eq {} || abs($own - $ref) > $period / 2.0} {
        error "select: no fb rise within half a period of the reference edge at $ref"
    }
    set early [expr {min($own, $ref)}]
    set late [expr {max($own, $ref)}]

    # ring select around the edges
    set open [last_before [dict get $edges sel rise] $early]
    set close [first_after [dict get $edges sel fall] $late]
    set selb_fall [last_before [dict get $edges selb fall] $early]
    set selb_rise [first_after [dict get $edges selb rise] $late]
    set fb_fall_before [last_before [dict get $edges fb fall] $early]
    set fb_fall_after [first_after [dict get $edges fb fall] $own]
    foreach {name value} [list "select opening" $open "select closing" $close "selb fall" $selb_fall \
            "selb rise" $selb_rise "fb fall before" $fb_fall_before "fb fall after" $fb_fall_after] {
        if {$value eq {}} {
            error "select: no $name around the reference edge at $ref"
        }
    }
    if {$open < $fb_fall_before} {
        error "select: the select opened before fb's fall at $fb_fall_before"
    }

    # PFD window around fb's own rise
    set window_open [last_before [dict get $edges pfd rise] $own]
    set window_close [first_after [dict get $edges pfd fall] $own]
    if {$window_open eq {} || $window_close eq {}} {
        error "select: no PFD window around fb's rise at $own"
    }

    dict set result phase [expr {$ref - $own}]
    dict set result own $own
    dict set result lead [expr {($early - $open) / $period}]
    dict set result close_margin [expr {$fb_fall_after - $close}]
    dict set result set_order [expr {$open - $selb_fall}]
    dict set result clear_order [expr {$close - $selb_rise}]
    dict set result set_fall $fb_fall_before
    dict set result clear_fall $fb_fall_after
    dict set result window_open [expr {($own - $window_open) / $period}]
    dict set result window_close [expr {($window_close - $own) / $period}]
    return $result
}

# n5's rise after one fb fall against the other falls at the same reference level
# skip lists the falls that are left out of the comparison.
proc select::n5_shift {delays fall skip} {
    set own {}
    set level {}
    foreach entry $delays {
        lassign $entry time delay high
        if {abs($time - $fall) < 1e-15} {
            set own $delay
            set level $high
        }
    }
    if {$own eq {}} {
        error "select: no n5 rise after the fb fall at $fall"
    }
    set others {}
    foreach entry $delays {
        lassign $entry time delay high
        if {$high != $level} continue
        set listed 0
        foreach other [concat [list $fall] $skip] {
            if {abs($time - $other) < 1e-15} { set listed 1 }
        }
        if {!$listed} { lappend others $delay }
    }
    return [expr {$own - [median $others]}]
}

# Periods of the reference cycle that starts at one injected edge
proc select::cycle_periods {edges ref next_ref n} {
    set rises {}
    foreach rise [dict get $edges n1 rise] {
        if {$rise > $ref && $rise <= [first_after [dict get $edges n1 rise] $next_ref]} {
            lappend rises $rise
        }
    }
    set periods [measure::periods $rises]
    if {[llength $periods] != $n} {
        error "select: the injected cycle holds [llength $periods] ring periods, not $n"
    }
    return $periods
}

# Longest fb period around a removed reference pulse, as a share of the period
# The time from the last rise to the stop counts as a period, so a ring that
# parks on the pulse after the removed one shows even if it never restarts.
proc select::missing_late {edges start stop period} {
    set rises [measure::between [dict get $edges fb rise] $start $stop]
    if {[llength $rises] < 3} {
        error "select: the ring stopped after the removed reference pulse"
    }
    set longest [expr {$stop - [lindex $rises end]}]
    foreach length [measure::periods $rises] {
        set longest [expr {max($longest, $length)}]
    }
    return [expr {$longest / $period - 1.0}]
}

# Reference phase and span of each injected cycle but the last
# The span runs from fb's own Nth rise at one reference edge to fb's own Nth
# rise at the next, so it holds the N ring periods that start at the injected
# edge. Each entry is {phase span}, in seconds.
proc select::spans {cycles} {
    set result {}
    foreach this [lrange $cycles 0 end-1] next [lrange $cycles 1 end] {
        foreach entry [list $this $next] {
            foreach key {phase own} {
                if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                    error "select: an injected cycle has no $key"
                }
            }
        }
        lappend result [list [dict get $this phase] [expr {[dict get $next own] - [dict get $this own]}]]
    }
    return $result
}

# Ring's phase shift after the injected edge per unit of reference phase
# The first span is the on-time cycle, where the calibration puts the
# reference on fb's own edge. The figure is the span's change against it over
# the reference phase's change, so an ideal injection reads 1 and a ring that
# ignores the reference reads 0. side picks the cycles whose reference leads
# fb (lead) or lags it (lag), and of those the one whose phase lies nearest
# t_inj from the on-time cycle. A phase under half of t_inj fails, because
# the edge interpolation would then swamp the figure.
proc select::inject_shift {spans side tinj} {
    if {$side ni {lead lag}} {
        error "select: side must be lead or lag, not $side"
    }
    if {![string is double -strict $tinj] || $tinj <= 0} {
        error "select: t_inj must be a positive time, not $tinj"
    }
    if {[llength $spans] < 2} {
        error "select: the injection shift needs the on-time cycle and one more"
    }
    foreach entry $spans {
        if {[llength $entry] != 2 || ![string is double -strict [lindex $entry 0]] \
                || ![string is double -strict [lindex $entry 1]]} {
            error "select: a span entry is not {phase span}: $entry"
        }
    }
    lassign [lindex $spans 0] phase_on span_on

    set best {}
    foreach entry [lrange $spans 1 end] {
        lassign $entry phase span
        set move [expr {$phase - $phase_on}]
        if {($side eq "lead" && $move >= 0) || ($side eq "lag" && $move <= 0)} continue
        if {$best eq {} || abs(abs($move) - $tinj) < abs(abs([lindex $best 0]) - $tinj)} {
            set best [list $move [expr {$span - $span_on}]]
        }
    }
    if {$best eq {}} {
        error "select: no injected cycle whose reference ${side}s fb's own edge"
    }
    lassign $best move change
    if {abs($move) < $tinj / 2.0} {
        error [format "select: the reference %ss fb's own edge by only %.1f ps" $side [expr {abs($move) * 1e12}]]
    }
    return [dict create shift [expr {$change / $move}] phase $move]
}

# Read a cases line: tag, nine reference source times, n, t_inj and the supply
proc select::read_cases {path} {
    if {![file readable $path]} {
        error "select: no cases file at $path"
    }
    set channel [open $path r]
    set fields [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $fields] != 13} {
        error "select: $path has [llength $fields] fields, not 13"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "select: $path holds $field, which is not a number"
        }
    }
    set tag [lindex $fields 0]
    lassign [lrange $fields 10 end] n tinj supply
    return [dict create tag $tag sources [lrange $fields 1 9] n [expr {int($n)}] tinj $tinj supply $supply]
}

# Figures of one frequency
# Reference pulses 2 to 7 sit on time, on time, t_inj early, on time, t_inj
# late and on time, pulse 8 is removed and pulse 9 follows it. The removed
# pulse is judged from pulse 7 to the end of the run.
proc select::figures {table cases} {
    set edges [edges $table [expr {[dict get $cases supply] / 2.0}] \
        {fb v(fb) ref v(ref_rep) n5 v(xring.n5) n1 v(xring.n1) sel v(xring.sel) selb v(xring.selb) pfd v(sel)}]
    set n [dict get $cases n]

    set refs {}
    foreach source [dict get $cases sources] index {1 2 3 4 5 6 7 8 9} {
        if {$index == 8} {
            lappend refs {}
            continue
        }
        set edge [first_after [dict get $edges ref rise] $source]
        if {$edge eq {} || $edge > $source + 1e-9} {
            error "select: no reference edge within 1 ns of $source"
        }
        lappend refs $edge
    }
    lassign $refs r1 r2 r3 r4 r5 r6 r7 r8 r9
    set period [median [measure::periods [measure::between [dict get $edges fb rise] $r1 $r7]]]

    set cycles {}
    foreach ref [list $r2 $r3 $r4 $r5 $r6 $r7] { lappend cycles [cycle $edges $ref $period] }

    set delays [n5_delays $edges]
    set skip {}
    foreach result $cycles { lappend skip [dict get $result set_fall] [dict get $result clear_fall] }
    set figures [dict create period $period phases {} lead {} close_margin {} set_order {} clear_order {} \
        set_shift {} stall {} window_open {} window_close {}]
    foreach result $cycles {
        foreach key {lead close_margin set_order clear_order window_open window_close} {
            dict lappend figures $key [dict get $result $key]
        }
        dict lappend figures phases [dict get $result phase]
        dict lappend figures set_shift [n5_shift $delays [dict get $result set_fall] $skip]
        dict lappend figures stall [n5_shift $delays [dict get $result clear_fall] $skip]
    }
    set spans [spans $cycles]
    foreach side {lead lag} {
        dict set figures shift_$side [inject_shift $spans $side [dict get $cases tinj]]
    }
    dict set figures periods [cycle_periods $edges $r2 $r3 $n]
    dict set figures missing_late [missing_late $edges $r7 [lindex [dict get $table time] end] $period]
    return $figures
}

# Print the figures of every frequency
proc select::report {folder tags} {
    foreach tag $tags {
        set cases [read_cases [file join $folder select_$tag.cases]]
        puts "select bench: reading the $tag MHz run"
        set figures [figures [measure::read_table [file join $folder select_$tag.txt]] $cases]
        set period [dict get $figures period]
        puts [format "ring_mhz_%s = %.2f" $tag [expr {1e-6 / $period}]]
        foreach phase [dict get $figures phases] name {on_time_a on_time_b early on_time_c late on_time_d} {
            puts [format "phase_%s_%s_ps = %.1f" $tag $name [expr {$phase * 1e12}]]
        }
        foreach lead [dict get $figures lead] { puts [format "select_lead = %.4f" $lead] }
        foreach margin [dict get $figures close_margin] { puts [format "select_close_margin_ps = %.1f" [expr {$margin * 1e12}]] }
        foreach value [dict get $figures set_order] { puts [format "select_set_order_ps = %.1f" [expr {$value * 1e12}]] }
        foreach value [dict get $figures clear_order] { puts [format "select_clear_order_ps = %.1f" [expr {$value * 1e12}]] }
        foreach value [dict get $figures set_shift] { puts [format "set_shift_ps = %.2f" [expr {abs($value) * 1e12}]] }
        foreach value [dict get $figures stall] { puts [format "stall_%s_ps = %.2f" $tag [expr {$value * 1e12}]] }
        foreach value [dict get $figures window_open] { puts [format "pfd_open_lead = %.4f" $value] }
        foreach value [dict get $figures window_close] { puts [format "pfd_close_lag = %.4f" $value] }
        foreach side {lead lag} {
            set shift [dict get $figures shift_$side]
            puts [format "inject_shift_%s = %.3f" $side [dict get $shift shift]]
            puts [format "inject_phase_%s_%s_ps = %.1f" $tag $side [expr {[dict get $shift phase] * 1e12}]]
        }
        set index 1
        foreach value [dict get $figures periods] {
            puts [format "period_%s_%02d_ps = %.1f" $tag $index [expr {$value * 1e12}]]
            incr index
        }
        puts [format "missing_late = %.4f" [dict get $figures missing_late]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "select bench: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {select::report $env(SIGNOFF_DIR) {480 780}} message]} {
        puts stderr "select bench: $message"
        exit 1
    }
}
