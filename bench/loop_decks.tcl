# Loop bench decks

# Corner settings and built libraries of a command bench
proc read_corner {tag names root} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "$tag: $name is not set"
            exit 1
        }
    }
    foreach needed [list [file join build rtl tc_logic_cosim.so] [file join build model tc_ring_va.osdi]] {
        if {![file exists [file join $root $needed]]} {
            puts stderr "$tag: $needed is missing, run make first"
            exit 1
        }
    }
    file copy -force [file join $root build rtl tc_logic_cosim.so] [file join $env(SIGNOFF_DIR) tc_logic_cosim.so]
}

# Bench parts shared by the decks
# The logic pins are driven through two kit inverters on a bench supply, so the
# core sees real edges and the core supply carries only the core's current.
proc bench_common {header netlist root vdd} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @CORE@ [file join $root analog tc_core.spice] @VDD@ $vdd] {
.include @HEADER@
.include @NETLIST@
.include @CORE@
.option method=trap klu

.subckt bench_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver

vcore vdd 0 @VDD@
vbench vdd_bench 0 @VDD@
cspine clk_out 0 200f

xcore vdd 0 ref band0 band1 c0 c1 c2 c3 drive dac_en pfd_en div_rst inj_req oe_req
+ n0 n1 n2 n3 clk_out slip rail_hi rail_lo divclk vctrl vint tc_core
}]
}

# Verilog-A models that a behavioural netlist needs
proc osdi_lines {netlist root} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {[string match -nocase *tc_ring_va* $text]} {
        return "pre_osdi [file join $root build model tc_ring_va.osdi]"
    }
    return ""
}

# Drivers for a list of core pins from sources named v_<pin>
proc bench_drivers {pins} {
    set text ""
    foreach pin $pins {
        append text "xdrv_$pin v_$pin $pin vdd_bench 0 bench_driver\n"
    }
    return $text
}

set core_inputs {band0 band1 c0 c1 c2 c3 drive dac_en pfd_en div_rst inj_req oe_req n0 n1 n2 n3}

# Ring frequency in the core at chosen codes
# vctrl and vint are held at each code's DAC tap with the pump off, and the
# ring runs free into its real loads. The reference runs and the divider is
# held in reset, which is how the logic starts it, so that whatever state the
# operating point leaves in the divider is cleared. One line a code:
# sweep code C mhz F.
proc sweep_deck {header netlist root vdd codes} {
    global core_inputs
    set text "treeclock ring sweep in the core\n"
    append text [bench_common $header $netlist $root $vdd]
    append text [bench_drivers $core_inputs]
    append text [string map [list @VDD@ $vdd] {
.param vtap=0.4 b0=0 b1=0 k0=0 k1=0 k2=0 k3=0
vfix_ctrl vctrl 0 {vtap}
vfix_int vint 0 {vtap}
vref_in v_ref 0 pulse(0 @VDD@ 5n 100p 100p 9.9n 20n)
xdrv_ref v_ref ref vdd_bench 0 bench_driver
v_band0 v_band0 0 {@VDD@*b0}
v_band1 v_band1 0 {@VDD@*b1}
v_c0 v_c0 0 {@VDD@*k0}
v_c1 v_c1 0 {@VDD@*k1}
v_c2 v_c2 0 {@VDD@*k2}
v_c3 v_c3 0 {@VDD@*k3}
v_drive v_drive 0 0
v_dac_en v_dac_en 0 @VDD@
v_pfd_en v_pfd_en 0 0
v_div_rst v_div_rst 0 @VDD@
v_inj_req v_inj_req 0 0
v_oe_req v_oe_req 0 0
v_n0 v_n0 0 @VDD@
v_n1 v_n1 0 @VDD@
v_n2 v_n2 0 @VDD@
v_n3 v_n3 0 @VDD@
.ic v(xcore.fb)=0

.control
@OSDI@
set num_threads=1
foreach code @CODES@
  let volts = @VDD@*(0.22 + ($code - 16*floor($code/16))*0.56/15)
  alterparam vtap = $&volts
  let bit = floor($code/32)
  alterparam b1 = $&bit
  let bit = floor($code/16) - 2*floor($code/32)
  alterparam b0 = $&bit
  reset
  tran 20p 35n
  meas tran t_first when v(xcore.ring_out)=@HALF@ rise=1 td=15n
  meas tran t_last when v(xcore.ring_out)=@HALF@ rise=5 td=15n
  let mhz = 4/(t_last - t_first)/1e6
  echo "sweep code $code mhz $&mhz"
  destroy all
end
.endc
.end
}]
    return [string map [list @HALF@ [expr {$vdd / 2.0}] @OSDI@ [osdi_lines $netlist $root] @CODES@ $codes] $text]
}

# SAR emulation on the measured curve
# The comparator counts W reference cycles: higher at W+2 or more, lower at
# W-2 or less, otherwise a timeout. Band bits use W = 64, DAC bits W = 32.
# lookup is a command prefix that returns the frequency of a code.
proc sar_search {lookup f_target} {
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set window [expr {$bit >= 4 ? 64 : 32}]
        set count [expr {int(floor($window * [{*}$lookup $trial] / $f_target))}]
        if {$count >= $window + 2} {
            continue
        } elseif {$count <= $window - 2} {
            set code $trial
        } elseif {$bit >= 4} {
            continue
        } else {
            return $trial
        }
    }
    return $code
}

# Hand-over error
# The SAR's final code is the preset. The comparator lets through up to 6.25%
# of frequency error, so the bench steps vint after the hold by the voltage
# that moves the ring from the SAR's tap to 6.25% fast, interpolating ln f
# between taps of the final band. Where the band cannot reach that, the step
# goes 6.25% slow instead.
proc handover_step {lookup f_target vdd} {
    set sar_code [sar_search $lookup $f_target]
    set band_base [expr {$sar_code & 48}]
    set sar_tap [expr {$sar_code & 15}]
    set tap_volts [lambda_tap $vdd]
    set start [{*}$tap_volts $sar_tap]
    if {abs([{*}$lookup $sar_code] / $f_target - 1) > 0.0625} {
        error "loop: the SAR ends on code $sar_code, [format %.1f [expr {[{*}$lookup $sar_code] / 1e6}]] MHz, outside the comparator's window"
    }
    foreach sign {1 -1} {
        set goal [expr {$f_target * (1 + $sign * 0.0625)}]
        set previous_tap $sar_tap
        set previous [{*}$lookup $sar_code]
        for {set tap [expr {$sar_tap + $sign}]} {$tap >= 0 && $tap < 16} {incr tap $sign} {
            set frequency [{*}$lookup [expr {$band_base | $tap}]]
            if {($frequency - $goal) * $sign >= 0} {
                set fraction [expr {log($goal / $previous) / log($frequency / $previous)}]
                set volts [expr {[{*}$tap_volts $previous_tap] + $fraction * ([{*}$tap_volts $tap] - [{*}$tap_volts $previous_tap])}]
                return [dict create sar_code $sar_code error [expr {$sign * 0.0625}] step [expr {$volts - $start}] \
                    start $start frequency [{*}$lookup $sar_code]]
            }
            set previous_tap $tap
            set previous $frequency
        }
    }
    error "loop: band [expr {$band_base >> 4}] reaches 6.25% from [expr {$f_target / 1e6}] MHz on neither side"
}

# DAC tap voltage as a command prefix
proc lambda_tap {vdd} { list apply {{vdd tap} {expr {$vdd * (0.22 + $tap * 0.56 / 15)}}} $vdd }

# Reference edges and logic events, in reference cycles
# rst_n rises at cycle 2, and MANUAL and CTRL are written at edges 6 and 7.
# The logic waits for the bias until edge 51, so the hold ends at edge 67 and
# the first comparison is at edge 68. widths holds each edge's high time.
# Edges 9 to 50 of the bias wait come every fast seconds instead of every
# period, because the bench starts the bias at its operating point and the
# wait has nothing to settle. The ring runs free through the wait, so it
# reaches the hold at another phase.
proc loop_schedule {f_ref phase_step {cycles 263} {fast 4e-9}} {
    set period [expr {1.0 / $f_ref}]
    if {![string is double -strict $fast] || $fast <= 0 || $fast > $period} {
        error "loop: a bias wait period of '$fast' s does not fit a reference period of $period s"
    }
    set edges {}
    set widths {}
    for {set index 0} {$index <= $cycles} {incr index} {
        set time [expr {5e-9 + $index * $period - min(max($index - 8, 0), 42) * ($period - $fast)}]
        if {$index >= 68} { set time [expr {$time + $phase_step}] }
        lappend edges $time
        lappend widths [expr {($index >= 8 && $index < 50 ? $fast : $period) / 2}]
    }
    return [dict create period $period edges $edges widths $widths saved [expr {42 * ($period - $fast)}] \
        hold_end 67 first_compare 68 fine_start [lindex $edges end-10] stop [lindex $edges end] write_manual 6 write_ctrl 7]
}

# High time of each edge, half the period unless the schedule gives widths
proc edge_widths {schedule} {
    set edges [dict get $schedule edges]
    if {![dict exists $schedule widths]} {
        return [lrepeat [llength $edges] [expr {[dict get $schedule period] / 2}]]
    }
    set widths [dict get $schedule widths]
    if {[llength $widths] != [llength $edges]} {
        error "loop: a schedule of [llength $edges] edges has [llength $widths] widths"
    }
    foreach width $widths {
        if {![string is double -strict $width] || $width <= 100e-12} {
            error "loop: a reference high time of '$width' s is too short for its edges"
        }
    }
    return $widths
}

# Reference waveform as a PWL source
proc reference_pwl {schedule vdd} {
    set points "0 0"
    foreach edge [dict get $schedule edges] width [edge_widths $schedule] {
        append points [format " %.6e 0 %.6e %s %.6e %s %.6e 0" [expr {$edge - 50e-12}] [expr {$edge + 50e-12}] $vdd \
            [expr {$edge + $width - 50e-12}] $vdd [expr {$edge + $width + 50e-12}]]
    }
    return "vref_in v_ref 0 pwl($points)"
}

# Register writes for d_source
# Columns: rst_n we addr[1:0] wdata[7:0] n_strap[3:0] unused. Each change sits
# on a falling reference edge, half a period before the edge that samples it.
proc bus_vectors {schedule manual ctrl} {
    set strap "1s 1s 1s 1s"
    set manual_edge [dict get $schedule write_manual]
    set ctrl_edge [dict get $schedule write_ctrl]
    set lines [list "0 0s 0s 0s 0s [bits 0 8] $strap 0s"]
    lappend lines "[falling_edge $schedule 1] 1s 0s 0s 0s [bits 0 8] $strap 0s"
    lappend lines "[falling_edge $schedule [expr {$manual_edge - 1}]] 1s 1s 0s 1s [bits $manual 8] $strap 0s"
    lappend lines "[falling_edge $schedule [expr {$ctrl_edge - 1}]] 1s 1s 0s 0s [bits $ctrl 8] $strap 0s"
    lappend lines "[falling_edge $schedule $ctrl_edge] 1s 0s 0s 0s [bits 0 8] $strap 0s"
    return [join $lines "\n"]
}

# Time of the falling reference edge after rising edge index
proc falling_edge {schedule index} {
    format %.6e [expr {[lindex [dict get $schedule edges] $index] + [lindex [edge_widths $schedule] $index]}]
}

# Digital states of a value, most significant bit first
proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result "[expr {($value >> $bit) & 1}]s"
    }
    return [join $result " "]
}

# Breakpoints that refine the last ten reference cycles
# ngspice keeps one maximum step for a whole run, so a pulse source on a
# spare node forces four steps a period from start on.
proc refine_lines {start period} {
    set quarter [expr {$period / 4}]
    return "vfine fine 0 pulse(0 1 $start $quarter $quarter $quarter $period)\nrfine fine 0 1k\n"
}

# Closed loop from the preset
proc loop_deck {header netlist root vdd n code schedule work step {refine 0} {hold 0} {held 0}} {
    global core_inputs
    set band [expr {$code >> 4}]
    set tap [expr {$code & 15}]
    set manual [expr {($tap << 2) | $band}]
    set ctrl [expr {$n | (2 << 4) | (1 << 6)}]
    set channel [open [file join $work bus.txt] w]
    puts $channel [bus_vectors $schedule $manual $ctrl]
    close $channel

    set ring_period [expr {[dict get $schedule period] / $n}]
    set step_max [expr {$ring_period / 50}]
    set fine_period [expr {$ring_period / 50}]
    set fine_start [dict get $schedule fine_start]
    set stop [dict get $schedule stop]

    # Charge for the vint step, on C1 + C2 at their drawn values
    set step_start [expr {[lindex [dict get $schedule edges] [dict get $schedule hold_end]] + 2e-9}]
    set step_current [expr {$step * 20.67e-12 / 10e-9}]

    set text "treeclock closed loop\n"
    append text [bench_common $header $netlist $root $vdd]
    append text [reference_pwl $schedule $vdd]\n
    append text "xdrv_ref v_ref ref vdd_bench 0 bench_driver\n"

    # Take the held pins from the logic's levels
    # With held set, the band, DAC code and N pins, which keep their level from
    # the register writes on, skip their bench drivers. Those 40 transistors
    # never switch after the writes and cost the settling run about a tenth of
    # its CPU.
    set static {band0 band1 c0 c1 c2 c3 n0 n1 n2 n3}
    set driven [expr {$held ? [lmap pin $core_inputs {expr {$pin in $static ? [continue] : $pin}}] : $core_inputs}]
    append text [bench_drivers $driven]
    if {$held} {
        foreach pin $static { append text "rheld_$pin v_$pin $pin 100\n" }
    }
    append text [string map [list @HALF@ [expr {$vdd / 2.0}] @VDD@ $vdd @STEP@ $step_max @STOP@ $stop \
        @FINE_START@ $fine_start @FINE@ $fine_period @FINE_QUARTER@ [expr {$fine_period / 4}] \
        @OSDI@ [osdi_lines $netlist $root] @STEP_CURRENT@ $step_current @STEP_START@ $step_start \
        @REFINE@ [expr {$refine ? [refine_lines $fine_start $fine_period] : ""}] \
        @STOP_RULE@ [expr {$hold > 0 ? [lindex [hold_lines $vdd $stop $hold] 0] : ""}] \
        @RESUME@ [expr {$hold > 0 ? [lindex [hold_lines $vdd $stop $hold] 1] : ""}]] {
* logic inputs
aref_in [ref slip rail_hi rail_lo divclk] [ref_d slip_d rail_hi_d rail_lo_d divclk_d] logic_in_bridge
.model logic_in_bridge adc_bridge(in_low=@HALF@ in_high=@HALF@ rise_delay=10p fall_delay=10p)
abus [rst_n we addr1 addr0 w7 w6 w5 w4 w3 w2 w1 w0 s3 s2 s1 s0 unused] bus
.model bus d_source(input_file="bus.txt")

* logic
alogic [ref_d rst_n we addr1 addr0 w7 w6 w5 w4 w3 w2 w1 w0 s3 s2 s1 s0 divclk_d slip_d rail_hi_d rail_lo_d unused]
+ [band1 band0 dac3 dac2 dac1 dac0 drive pfd_en div_rst inj_req oe_req n3 n2 n1 n0
+ locked loss_of_lock out_of_range injecting dac_en] tc_logic
.model tc_logic d_cosim(simulation="./tc_logic_cosim.so" delay=100p)

* logic outputs to levels
alevels [band1 band0 dac3 dac2 dac1 dac0 drive pfd_en div_rst inj_req oe_req n3 n2 n1 n0 dac_en locked]
+ [v_band1 v_band0 v_c3 v_c2 v_c1 v_c0 v_drive v_pfd_en v_div_rst v_inj_req v_oe_req v_n3 v_n2 v_n1 v_n0 v_dac_en v_locked] level_bridge
.model level_bridge dac_bridge(out_low=0 out_high=@VDD@ t_rise=100p t_fall=100p)

* hand-over error: a charge step onto C1 after the hold
istep 0 vint pulse(0 @STEP_CURRENT@ @STEP_START@ 100p 100p 9.9n 1)

@REFINE@
.ic v(xcore.fb)=0
.save v(ref) v(xcore.fb) v(xcore.sel) v(xcore.ring_out) v(clk_out) v(v_locked) i(vcore) v(vctrl) v(vint) v(v_pfd_en) v(v_inj_req)

.control
@OSDI@
set num_threads=1
@STOP_RULE@
tran 10p @STOP@ 0 @STEP@
@RESUME@
rusage all
set wr_singlescale
set wr_vecnames
set wr_precision = 9
wrdata loop.txt v(ref) v(xcore.fb) v(xcore.sel) v(xcore.ring_out) v(clk_out) v(v_locked) i(vcore) v(vctrl) v(vint) v(v_pfd_en) v(v_inj_req)
.endc
.end
}]
    return $text
}

# Control lines that end the run hold seconds after the lock flag rises
# ngspice pauses when the flag's level crosses half the supply, drops that
# condition, and resumes up to the flag time plus hold. A flag that never rises
# lets the run go to its full length.
proc hold_lines {vdd stop hold} {
    set before "stop when v(v_locked) > [expr {$vdd / 2.0}]"
    set after [string map [list @STOP@ $stop @HOLD@ $hold] {let flag_time = time[length(time) - 1]
if flag_time < @STOP@
  let end_time = flag_time + @HOLD@
  echo "flag at $&flag_time s, run ends at $&end_time s"
  delete all
  stop when time > $&end_time
  resume
end}]
    return [list $before $after]
}

# Ring bench deck at the corner
# The ring bench's own model and cell lines give way to the corner's header
# and netlist, as sign-off does when it runs the deck, and the run reports
# its CPU time. The deck is set to time all 64 codes, or to follow a plan of
# 64 entries: 2 times a code, 1 takes only its pump current, 0 leaves it out.
proc ring_deck {header netlist root {plan {}}} {
    if {[llength $plan] && ([llength $plan] != 64 || [llength [lsearch -all -not -regexp $plan {^[012]$}]])} {
        error "loop: a ring plan needs 64 entries of 0, 1 or 2, not '$plan'"
    }
    set channel [open [file join $root bench ring.sp] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set text "[lindex $lines 0]\n.include $header\n.include $netlist\n"
    set switches 0
    set plans 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.(include|lib)\s} $line]} continue
        if {[regexp -nocase {^\s*\.endc} $line]} { append text "rusage all\n" }
        if {$line eq "set sweep_all = 0"} {
            set line "set sweep_all = 1"
            incr switches
        }
        if {$line eq "let plan = 2 + 0*vector(64)"} {
            if {[llength $plan]} { set line "compose plan values $plan" }
            incr plans
        }
        append text $line\n
    }
    if {$switches != 1} {
        error "loop: the ring bench has $switches sweep_all switches, not one"
    }
    if {$plans != 1} {
        error "loop: the ring bench has $plans code plans, not one"
    }
    return $text
}

# Ring points from ring bench tables
# One line a code: band B tap K vctrl V f_mhz F icp_ua I, or without the
# frequency for a code whose pump current alone was taken. A timed line
# takes the place of an untimed one, and a code timed twice fails.
proc ring_points {output} {
    set points [dict create]
    foreach {line band tap volts mhz microamps} [regexp -all -line -inline \
            {^band (\d+) tap (\d+) vctrl (\S+)(?: f_mhz (\S+))? icp_ua (\S+)$} $output] {
        set values [list $volts $microamps]
        if {$mhz ne ""} { lappend values $mhz }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "loop: ring table line '$line' holds no number"
            }
        }
        if {($mhz ne "" && $mhz <= 0) || $microamps <= 0} {
            error "loop: the ring did not run at band $band tap $tap"
        }
        set code [expr {$band * 16 + $tap}]
        set point [dict create volts $volts current [expr {$microamps * 1e-6}]]
        if {$mhz ne ""} {
            if {[dict exists $points $code frequency]} {
                error "loop: the ring tables time band $band tap $tap twice"
            }
            dict set point frequency [expr {$mhz * 1e6}]
        } elseif {[dict exists $points $code]} {
            continue
        }
        dict set points $code $point
    }
    return $points
}

# Ring curve from the ring bench's tables
# Every code needs its pump current, and every code in timed (all 64 unless
# given) its frequency.
proc ring_curve {output {timed {}}} {
    set points [ring_points $output]
    if {[dict size $points] != 64} {
        error "loop: the ring table holds [dict size $points] of 64 codes"
    }
    if {![llength $timed]} {
        for {set code 0} {$code < 64} {incr code} { lappend timed $code }
    }
    foreach code $timed {
        if {![dict exists $points $code frequency]} {
            error "loop: the ring table has no frequency at band [expr {$code >> 4}] tap [expr {$code & 15}]"
        }
    }

    # Keep the codes in order, so that fits over them add up alike
    set curve [dict create]
    for {set code 0} {$code < 64} {incr code} {
        dict set curve $code [dict get $points $code]
    }
    return $curve
}

# Least-squares polynomial
# Returns the coefficients c0 .. c<degree> of y = sum c_i x^i.
proc polyfit {xs ys degree} {
    set size [expr {$degree + 1}]
    if {[llength $xs] != [llength $ys] || [llength $xs] < $size} {
        error "loop: a fit of degree $degree needs at least $size points"
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs { set sum [expr {$sum + pow($x, $row + $column)}] }
            lappend line $sum
        }
        set sum 0.0
        foreach x $xs y $ys { set sum [expr {$sum + $y * pow($x, $row)}] }
        lappend line $sum
        lappend matrix $line
    }

    # Eliminate with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} { set best $row }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "loop: the fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Ring model card fitted to the ring bench
# Each band's ln f is a cubic in vctrl above the bottom tap, and the pump
# reference is a straight line in vctrl over every code. The line's offset can
# be negative because the transistor pump reference bends upwards.
# A band with an untimed tap takes the cubic of the nearest fully timed band,
# the lower one on a tie. The settling run selects such a band only before the
# hold, while the divider is held in reset, so its curve sets nothing but the
# free-running ring's phase when the hold begins.
proc ring_model_card {curve vdd} {
    set v_low [expr {0.22 * $vdd}]
    set cubics {}
    set volts_all {}
    set currents {}
    for {set band 0} {$band < 4} {incr band} {
        set xs {}
        set ys {}
        for {set tap 0} {$tap < 16} {incr tap} {
            set point [dict get $curve [expr {$band * 16 + $tap}]]
            lappend volts_all [dict get $point volts]
            lappend currents [dict get $point current]
            if {[dict exists $point frequency]} {
                lappend xs [expr {[dict get $point volts] - $v_low}]
                lappend ys [expr {log([dict get $point frequency])}]
            }
        }
        if {[llength $xs] == 16} {
            lappend cubics [polyfit $xs $ys 3]
        } else {
            lappend cubics {}
        }
    }

    # Fill the untimed bands from their nearest timed band
    set card ".model tc_ring_curves tc_ring_va\n+ v_low=$v_low v_high=[expr {0.78 * $vdd}]\n"
    for {set band 0} {$band < 4} {incr band} {
        set timed_band {}
        foreach distance {0 1 2 3} {
            foreach other [list [expr {$band - $distance}] [expr {$band + $distance}]] {
                if {$other >= 0 && $other < 4 && [llength [lindex $cubics $other]]} {
                    set timed_band $other
                    break
                }
            }
            if {$timed_band ne {}} break
        }
        if {$timed_band eq {}} {
            error "loop: the ring card needs one band timed at every tap"
        }
        lassign [lindex $cubics $timed_band] c0 c1 c2 c3
        append card "+ f_b$band=[expr {exp($c0)}] c1_b$band=$c1 c2_b$band=$c2 c3_b$band=$c3\n"
    }
    lassign [polyfit $volts_all $currents 1] intercept slope
    if {$slope <= 0 || $intercept + $slope * $v_low <= 0} {
        error "loop: the pump reference is not positive and rising over the control range"
    }
    append card "+ alpha=1 r_deg=[expr {1.0 / $slope}] i_fixed=$intercept\n"
    return $card
}

# Netlist with chosen cells replaced
# Drops the named subcircuits from the corner's netlist and appends the
# replacement text.
proc replace_cells {netlist names replacement} {
    set channel [open $netlist r]
    set lines [split [read $channel] "\n"]
    close $channel
    set text ""
    set skipping 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [lsearch -exact $names [string tolower $name]] >= 0} {
            set skipping 1
        }
        if {!$skipping} { append text $line\n }
        if {$skipping && [regexp -nocase {^\s*\.ends} $line]} { set skipping 0 }
    }
    return $text$replacement
}

# Control voltage for a frequency, interpolating ln f between taps of a band
proc control_voltage {curve band frequency} {
    for {set tap 0} {$tap < 15} {incr tap} {
        set low [dict get $curve [expr {$band * 16 + $tap}]]
        set high [dict get $curve [expr {$band * 16 + $tap + 1}]]
        set f_low [dict get $low frequency]
        set f_high [dict get $high frequency]
        if {$frequency >= $f_low && $frequency <= $f_high} {
            set fraction [expr {log($frequency / $f_low) / log($f_high / $f_low)}]
            return [expr {[dict get $low volts] + $fraction * ([dict get $high volts] - [dict get $low volts])}]
        }
    }
    error "loop: band $band does not reach [expr {$frequency / 1e6}] MHz"
}

# Reference cycles on transistors with injection on
# The ring starts free at volts with the divider in reset and the pump off.
# The divider leaves reset at release, the PFD is enabled at pfd_on, and the
# reference runs on the given rising edges. With inject set the request rises
# at the release, as the logic would raise it, so the divider's first
# mid-count arms the mux window. A request that is high at the operating point
# can leave mux_sel high and the ring parked on a low reference. steps
# sets the maximum time step as a fraction of a ring period, rounded down to
# 10 fs. At ss the exact fraction (1.3333...e-11 s at N = 15) stopped a lock
# run with "Timestep too small" just short of a reference breakpoint, and the
# rounded step ran through. A charge pulse
# onto the filter at step_time moves vint by step volts (C1 + C2 at their
# drawn values), so that runs at different vint stay alike until then. C2's
# share goes straight onto vctrl, because through R it would reach vctrl
# about 17 ns late, and the ring, still slow at the first reference edge,
# put fb 130 ps late in the cycle after it. extra
# names more vectors to save, a request time raises the injection request
# then instead of at the release, and pfd_off drops the PFD's enable, which
# holds both pump switches off.
# The pins that keep one level take it through 100 Ohm instead of a bench
# driver, because their 52 transistors never switch and cost every step.
proc cycles_deck {header netlist root vdd n code volts edges release pfd_on inject stop steps name {step 0.0} {step_time 1} {extra {}} {request {}} {pfd_off {}}} {
    global core_inputs
    set period [expr {1.0 / 50e6}]
    set ring_period [expr {$period / $n}]
    set levels [dict create band0 [expr {($code >> 4) & 1}] band1 [expr {($code >> 5) & 1}] \
        c0 [expr {$code & 1}] c1 [expr {($code >> 1) & 1}] c2 [expr {($code >> 2) & 1}] c3 [expr {($code >> 3) & 1}] \
        drive 0 dac_en 1 oe_req 1 \
        n0 [expr {$n & 1}] n1 [expr {($n >> 1) & 1}] n2 [expr {($n >> 2) & 1}] n3 [expr {($n >> 3) & 1}]]

    set text "treeclock reference cycles on transistors\n"
    append text [bench_common $header $netlist $root $vdd]
    append text [bench_drivers [lmap pin $core_inputs {expr {[dict exists $levels $pin] ? [continue] : $pin}}]]
    dict for {pin level} $levels {
        append text "v_$pin v_$pin 0 [expr {$level * $vdd}]\nrheld_$pin v_$pin $pin 100\n"
    }
    append text [reference_pwl [dict create period $period edges $edges] $vdd]\n
    set vectors [concat {v(ref) v(xcore.ref_rep) v(xcore.fb) v(xcore.tap) v(div_rst) v(xcore.sel) v(xcore.mux_sel) v(xcore.xring.sel) v(xcore.ring_out) v(clk_out) i(vcore) v(vctrl) v(vint) v(slip)} $extra]
    append text [string map [list @VDD@ $vdd @STOP@ $stop @STEP@ [expr {floor($ring_period / $steps * 1e14) / 1e14}] @VOLTS@ $volts \
        @RELEASE@ $release @PFD_ON@ $pfd_on @NAME@ $name @VECTORS@ $vectors @INJECT@ [expr {$inject * $vdd}] \
        @REQUEST@ [expr {$request eq {} ? $release : $request}] \
        @PFD_OFF@ [expr {$pfd_off eq {} ? "" : " $pfd_off $vdd [expr {$pfd_off + 100e-12}] 0"}] \
        @STEP_CURRENT@ [expr {$step * 20.0e-12 / 10e-9}] @CTRL_CURRENT@ [expr {$step * 0.67e-12 / 10e-9}] @STEP_TIME@ $step_time] {
xdrv_ref v_ref ref vdd_bench 0 bench_driver
v_div_rst v_div_rst 0 pwl(0 @VDD@ @RELEASE@ @VDD@ {@RELEASE@+100p} 0)
v_pfd_en v_pfd_en 0 pwl(0 0 @PFD_ON@ 0 {@PFD_ON@+100p} @VDD@@PFD_OFF@)
v_inj_req v_inj_req 0 pwl(0 0 @REQUEST@ 0 {@REQUEST@+100p} @INJECT@)
istep 0 vint pulse(0 @STEP_CURRENT@ @STEP_TIME@ 100p 100p 9.9n 1)
istep_ctrl 0 vctrl pulse(0 @CTRL_CURRENT@ @STEP_TIME@ 100p 100p 9.9n 1)
.ic v(vint)=@VOLTS@ v(vctrl)=@VOLTS@ v(xcore.fb)=0

.save @VECTORS@

.control
set num_threads=1
tran 10p @STOP@ 0 @STEP@
rusage all
set wr_singlescale
set wr_vecnames
set wr_precision = 9
wrdata @NAME@.txt @VECTORS@
.endc
.end
}]
    return $text
}

# Reference edges on a grid through one time
# Rising edges every period through anchor, up to cycles periods past it.
# steps is a dict of reference cycle index (counted from the anchor edge) and
# the phase shift applied from that edge on. Every grid starts with one edge
# at 1 ns and leaves out grid edges in the period after it, because the mux
# select can come out of the operating point high and park the ring on a low
# reference. The first edge frees it at the same time in every run, so the
# divider's windows fall at the same times after its release.
proc reference_grid {anchor period cycles {steps {}}} {
    set first [expr {-int(floor(($anchor - 1e-9 - $period) / $period))}]
    set edges [list 1e-9]
    for {set index $first} {$index <= $cycles} {incr index} {
        set shift 0.0
        dict for {from amount} $steps {
            if {$index >= $from} { set shift $amount }
        }
        lappend edges [expr {$anchor + $index * $period + $shift}]
    }
    return $edges
}
