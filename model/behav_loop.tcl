# Behavioural loop for the model

# Read a behavioural block
proc behav_text {root name} {
    set channel [open [file join $root model behav $name.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

# Replace exact pieces of a block's text
# Every piece must be found, so that a changed stand-in cannot go unfitted.
proc fit_map {text pairs block} {
    foreach {old new} $pairs {
        if {[string first $old $text] < 0} {
            error "model: the $block stand-in has no '$old' to fit"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# Behavioural blocks with the corner's fitted figures
# fits holds on_time_s, gain_up, gain_dn, r_ohm, c1_f, c2_f, tap_first_v,
# tap_step_v, dac_ohms, rail_low_v, rail_high_v, divclk_s, and card is the
# ring's model card.
proc fitted_blocks {root fits card} {
    dict with fits {}
    set text "* treeclock behavioural blocks fitted at the corner, written by bench/model.tcl\n"
    append text [behav_text $root tc_bias]\n
    append text [behav_text $root tc_outbuf]\n

    # PFD reset delay
    # The stand-in's flop, gate and OR delays add about 110 ps to its reset
    # delay, so the delay is the measured on-time less that.
    set reset [expr {max($on_time_s - 110e-12, 10e-12)}]
    append text [fit_map [behav_text $root tc_pfd] [list \
        "pfd_reset_delay d_buffer (rise_delay=100p fall_delay=100p" \
        "pfd_reset_delay d_buffer (rise_delay=$reset fall_delay=$reset"] PFD]\n

    # Pump currents as ratios of its reference
    append text [fit_map [behav_text $root tc_cp] [list \
        "Bup vdd vctrl I = i(Vref_sense) *" "Bup vdd vctrl I = i(Vref_sense) * $gain_up *" \
        "Bdn vctrl vss I = i(Vref_sense) *" "Bdn vctrl vss I = i(Vref_sense) * $gain_dn *"] pump]\n

    # Filter values at the corner
    append text [fit_map [behav_text $root tc_lf] [list \
        "R1 vctrl vint 25k" "R1 vctrl vint $r_ohm" \
        "C1 vint vss 20p" "C1 vint vss $c1_f" \
        "C2 vctrl vss 0.67p" "C2 vctrl vss $c2_f"] filter]\n

    # DAC taps as a straight line, its switch and the string's rail thresholds
    append text [fit_map [behav_text $root tc_dac] [list \
        "V = v(vdd, vss) * (0.22 + 0.56 / 15 * (" "V = ($tap_first_v + $tap_step_v * (" \
        "(v(tap) - v(vint)) / 4k" "(v(tap) - v(vint)) / $dac_ohms" \
        "v(vint, vss) - 0.78 * v(vdd, vss)" "v(vint, vss) - $rail_high_v" \
        "0.22 * v(vdd, vss) - v(vint, vss)" "$rail_low_v - v(vint, vss)"] DAC]\n

    # Divider clock to divclk
    # Only divclk is delayed, because the counter and the windows must keep
    # the stand-in's timing against fb. Its own path takes about 66 ps.
    set late [expr {max($divclk_s - 66e-12, 1e-12)}]
    append text [fit_map [behav_text $root tc_div] [list \
        "Aout \[sel_d divclk_q mux_d oe_q\]" \
        "Adiv_late divclk_q divclk_late div_late\n.model div_late d_buffer (rise_delay=$late fall_delay=$late input_load=0)\nAout \[sel_d divclk_late mux_d oe_q\]"] divider]\n

    # Ring with the fitted curves and softer edges
    # Each output still crosses half the supply where the phase says, and at
    # sharpness 3 its edges no longer cut the time step below 53.2 ps.
    set ring [behav_text $root tc_ring]
    append text [string range $ring 0 [expr {[string first ".ends" $ring] + 4}]]\n
    append text "[string trimright $card]\n+ sharpness=3\n"
    return $text
}

# Reference edges with a phase step
# Rising edges every period from 5 ns, moved by shift from edge step_edge on.
proc model_schedule {f_ref cycles step_edge shift} {
    set period [expr {1.0 / $f_ref}]
    set edges {}
    for {set index 0} {$index <= $cycles} {incr index} {
        set time [expr {5e-9 + $index * $period}]
        if {$index >= $step_edge} { set time [expr {$time + $shift}] }
        lappend edges $time
    }
    return [dict create period $period edges $edges]
}

# Register bus for d_source
# Columns: rst_n we addr[1:0] wdata[7:0] n_strap[3:0] unused. rst_n rises on
# the falling edge after edge 1. Each write is a list of edge, address and
# data, in rising order, set up on the falling edge before that edge. The
# enable drops after a write unless another write takes the next edge.
proc model_bus {schedule strap writes} {
    set straps [bits $strap 4]
    set lines [list "0 0s 0s 0s 0s [bits 0 8] $straps 0s"]
    lappend lines "[falling_edge $schedule 1] 1s 0s 0s 0s [bits 0 8] $straps 0s"
    set taken {}
    foreach write $writes { lappend taken [lindex $write 0] }
    foreach write $writes {
        lassign $write edge address data
        if {$edge < 3} {
            error "model: a write at edge $edge comes before the reset is released"
        }
        lappend lines "[falling_edge $schedule [expr {$edge - 1}]] 1s 1s [bits $address 2] [bits $data 8] $straps 0s"
        if {[expr {$edge + 1}] ni $taken} {
            lappend lines "[falling_edge $schedule $edge] 1s 0s 0s 0s [bits 0 8] $straps 0s"
        }
    }
    return [join $lines "\n"]
}

# Behavioural loop deck
# The logic runs through d_cosim from the bus file bus_<name>.txt. The run
# stops hold seconds after the lock flag rises, or at stop. Its results are
# echoed as one line: run key value ...
# The step is at most 53.2 ps, 25 a ring cycle at 750 MHz. At 26.6 ps the runs
# took twice the CPU at tt and gave the same codes, with lock flags within
# three reference cycles of these.
proc model_loop_deck {root work name vdd schedule strap writes stop hold} {
    set channel [open [file join $work bus_$name.txt] w]
    puts $channel [model_bus $schedule $strap $writes]
    close $channel
    set release [falling_edge $schedule 1]
    lassign [hold_lines $vdd $stop $hold] stop_rule resume
    set half [expr {$vdd / 2.0}]

    set text "treeclock behavioural loop\n"
    append text [string map [list @VDD@ $vdd @HALF@ $half @NAME@ $name] {
.include fitted_blocks.spice
.param vdd=@VDD@
.option method=trap

* supply and reference through a driver's impedance
vdd vdd 0 @VDD@
rref v_ref ref 200
cw_ref ref 0 8f
}]
    append text [reference_pwl $schedule $vdd]\n
    append text [string map [list @VDD@ $vdd @HALF@ $half @NAME@ $name @STOP@ $stop @RELEASE@ $release \
        @STOP_RULE@ $stop_rule @RESUME@ $resume @OSDI@ [file join $root build model tc_ring_va.osdi]] {
* blocks as tc_core wires them, with a resistor for the spare bias leg
xbias vdd 0 ibias_cp ibias_amp ibias_ring ibias_dac tc_bias
rspare vdd ibias_amp 70k
xpfd vdd 0 ref_rep fb sel pfd_en up upb dn dnb slip tc_pfd
xcp vdd 0 up upb dn dnb ibias_cp icp_ref vctrl vrep tc_cp
xlf vctrl vint 0 tc_lf
xring vdd 0 vctrl band0 band1 ref mux_sel fb tap ring_out icp_ref ibias_ring ref_rep tc_ring
xdiv vdd 0 ring_out tap fb n0 n1 n2 n3 div_rst inj_req oe_req sel divclk mux_sel oe tc_div
xdac vdd 0 ibias_dac dac_en c0 c1 c2 c3 drive vint vrep ref rail_hi rail_lo tc_dac
xout vdd 0 ring_out oe clk_out tc_outbuf
cspine clk_out 0 200f

* wire loads of tc_core
cw_fb fb 0 3f
cw_tap tap 0 3f
cw_sel sel 0 3f
cw_mux_sel mux_sel 0 3f
cw_ring_out ring_out 0 5f
cw_up up 0 2f
cw_dn dn 0 2f
cw_upb upb 0 2f
cw_dnb dnb 0 2f
cw_icp_ref icp_ref 0 3f
cw_vrep vrep 0 4f
cw_oe oe 0 3f
cw_divclk divclk 0 3f
cw_vctrl vctrl 0 5f
cw_vint vint 0 5f

* logic through d_cosim
aref_in [ref slip rail_hi rail_lo divclk] [ref_d slip_d rail_hi_d rail_lo_d divclk_d] logic_in_bridge
.model logic_in_bridge adc_bridge(in_low=@HALF@ in_high=@HALF@ rise_delay=10p fall_delay=10p)
abus [rst_n we addr1 addr0 w7 w6 w5 w4 w3 w2 w1 w0 s3 s2 s1 s0 unused] bus
.model bus d_source(input_file="bus_@NAME@.txt")
alogic [ref_d rst_n we addr1 addr0 w7 w6 w5 w4 w3 w2 w1 w0 s3 s2 s1 s0 divclk_d slip_d rail_hi_d rail_lo_d unused]
+ [band1_d band0_d c3_d c2_d c1_d c0_d drive_d pfd_en_d div_rst_d inj_req_d oe_req_d n3_d n2_d n1_d n0_d
+ locked_d loss_of_lock_d out_of_range_d injecting_d dac_en_d] tc_logic
.model tc_logic d_cosim(simulation="./tc_logic_cosim.so" delay=100p)
alevels [band1_d band0_d c3_d c2_d c1_d c0_d drive_d pfd_en_d div_rst_d inj_req_d oe_req_d n3_d n2_d n1_d n0_d
+ dac_en_d locked_d loss_of_lock_d out_of_range_d injecting_d]
+ [band1 band0 c3 c2 c1 c0 drive pfd_en div_rst inj_req oe_req n3 n2 n1 n0
+ dac_en v_locked v_loss v_range v_injecting] level_bridge
.model level_bridge dac_bridge(out_low=0 out_high=@VDD@ t_rise=100p t_fall=100p)

.save v(v_locked) v(v_loss) v(v_range) v(v_injecting) v(pfd_en) v(vint) v(vctrl) v(rail_hi) v(rail_lo)
+ v(band1) v(band0) v(c3) v(c2) v(c1) v(c0)

.control
pre_osdi @OSDI@
set num_threads=1
@STOP_RULE@
tran 53.2p @STOP@ 0 53.2p
@RESUME@
rusage all

* results, -1 where an event never came
let t_end = time[length(time) - 1]
let t_lock = -1
let t_pull = -1
let t_inject = -1
meas tran flag_max max v(v_locked)
meas tran pull_max max v(pfd_en)
meas tran inject_max max v(v_injecting)
if flag_max gt @HALF@
  meas tran t_lock when v(v_locked)=@HALF@ rise=1
end
if pull_max gt @HALF@
  meas tran t_pull when v(pfd_en)=@HALF@ rise=1
end
if inject_max gt @HALF@
  meas tran t_inject when v(v_injecting)=@HALF@ rise=1
end
let lock_us = (t_lock - @RELEASE@) * 1e6
if t_lock lt 0
  let lock_us = -1
end
let locked_end = v(v_locked)[length(time) - 1] gt @HALF@
let range_max = 0
let loss_max = 0
let high_max = 0
let low_max = 0
let vint_min = 0
let vint_max = 0
let code = -1
if t_pull gt 0
  meas tran range_max max v(v_range) from=$&t_pull to=$&t_end
  meas tran loss_max max v(v_loss) from=$&t_pull to=$&t_end
  meas tran high_max max v(rail_hi) from=$&t_pull to=$&t_end
  meas tran low_max max v(rail_lo) from=$&t_pull to=$&t_end
  meas tran vint_min min v(vint) from=$&t_pull to=$&t_end
  meas tran vint_max max v(vint) from=$&t_pull to=$&t_end
  let code = 0
  foreach bit band1 band0 c3 c2 c1 c0
    meas tran level find v($bit) at=$&t_pull
    let code = 2 * code + (level gt @HALF@)
  end
end
let range_hit = range_max gt @HALF@
let loss_hit = loss_max gt @HALF@
let rail_hit = (high_max gt @HALF@) or (low_max gt @HALF@)
let end_us = t_end * 1e6
let pull_us = t_pull * 1e6
let inject_us = t_inject * 1e6
echo "run @NAME@ lock_us $&lock_us locked_end $&locked_end code $&code pull_us $&pull_us inject_us $&inject_us range $&range_hit loss $&loss_hit rail $&rail_hit vint_min $&vint_min vint_max $&vint_max end_us $&end_us"
.endc
.end
}]
    return $text
}

# One band's curve from a ring model card
# Returns v_low, ln f at v_low and the three coefficients of x = vctrl - v_low.
proc card_band {card band} {
    set values [dict create]
    foreach name [list v_low f_b$band c1_b$band c2_b$band c3_b$band] {
        if {![regexp "\[ +\]$name=(\[^ \n\]+)" $card -> value] || ![string is double -strict $value]} {
            error "model: the ring card has no number for $name"
        }
        dict set values $name $value
    }
    if {[dict get $values f_b$band] <= 0} {
        error "model: the ring card's f_b$band is not positive"
    }
    list [dict get $values v_low] [expr {log([dict get $values f_b$band])}] \
        [dict get $values c1_b$band] [dict get $values c2_b$band] [dict get $values c3_b$band]
}

# Control voltage where a band of the card runs at a frequency, and its gain
# The card's cubic is solved by bisection over span volts above v_low, where
# it must rise. Returns the voltage and d ln f / d vctrl there, per volt.
proc card_lock {card band frequency span} {
    lassign [card_band $card $band] v_low lnf c1 c2 c3
    set target [expr {log($frequency)}]
    set low 0.0
    set high $span
    foreach x [list $low $high] {
        lappend ends [expr {$lnf + $c1 * $x + $c2 * $x * $x + $c3 * $x * $x * $x - $target}]
    }
    if {[lindex $ends 0] > 0 || [lindex $ends 1] < 0} {
        error "model: band $band of the ring card does not reach [format %.2f [expr {$frequency / 1e6}]] MHz"
    }
    for {set round 0} {$round < 60} {incr round} {
        set x [expr {($low + $high) / 2}]
        if {$lnf + $c1 * $x + $c2 * $x * $x + $c3 * $x * $x * $x < $target} { set low $x } else { set high $x }
    }
    set x [expr {($low + $high) / 2}]
    set gain [expr {$c1 + 2 * $c2 * $x + 3 * $c3 * $x * $x}]
    if {$gain <= 0} {
        error "model: band $band of the ring card falls at [format %.2f [expr {$frequency / 1e6}]] MHz"
    }
    list [expr {$v_low + $x}] $gain
}

# Behavioural loop with held pins and a given reference
# The fitted blocks come from fitted_blocks.spice in the run folder. There is
# no logic, so the pins hold their levels as in the transistor cycles, and
# the request stays low. The divider leaves reset at release and the PFD is
# enabled at pfd_on.
proc model_step_deck {root name vdd n code volts edges release pfd_on stop steps} {
    set period [expr {1.0 / 50e6}]
    set levels [dict create band0 [expr {($code >> 4) & 1}] band1 [expr {($code >> 5) & 1}] \
        c0 [expr {$code & 1}] c1 [expr {($code >> 1) & 1}] c2 [expr {($code >> 2) & 1}] c3 [expr {($code >> 3) & 1}] \
        drive 0 dac_en 1 oe_req 1 inj_req 0 \
        n0 [expr {$n & 1}] n1 [expr {($n >> 1) & 1}] n2 [expr {($n >> 2) & 1}] n3 [expr {($n >> 3) & 1}]]
    set text "treeclock behavioural loop on a reference step\n"
    append text [string map [list @VDD@ $vdd] {
.include fitted_blocks.spice
.param vdd=@VDD@
.option method=trap

vdd vdd 0 @VDD@
rref v_ref ref 200
cw_ref ref 0 8f
}]
    append text [reference_pwl [dict create period $period edges $edges] $vdd]\n
    dict for {pin level} $levels {
        append text "v_$pin $pin 0 [expr {$level * $vdd}]\n"
    }
    append text [string map [list @VDD@ $vdd @STOP@ $stop @STEP@ [expr {floor($period / $n / $steps * 1e14) / 1e14}] \
        @VOLTS@ $volts @RELEASE@ $release @PFD_ON@ $pfd_on @NAME@ $name @OSDI@ [file join $root build model tc_ring_va.osdi]] {
v_div_rst div_rst 0 pwl(0 @VDD@ @RELEASE@ @VDD@ {@RELEASE@+100p} 0)
v_pfd_en pfd_en 0 pwl(0 0 @PFD_ON@ 0 {@PFD_ON@+100p} @VDD@)

* blocks as tc_core wires them
xbias vdd 0 ibias_cp ibias_amp ibias_ring ibias_dac tc_bias
rspare vdd ibias_amp 70k
xpfd vdd 0 ref_rep fb sel pfd_en up upb dn dnb slip tc_pfd
xcp vdd 0 up upb dn dnb ibias_cp icp_ref vctrl vrep tc_cp
xlf vctrl vint 0 tc_lf
xring vdd 0 vctrl band0 band1 ref mux_sel fb tap ring_out icp_ref ibias_ring ref_rep tc_ring
xdiv vdd 0 ring_out tap fb n0 n1 n2 n3 div_rst inj_req oe_req sel divclk mux_sel oe tc_div
xdac vdd 0 ibias_dac dac_en c0 c1 c2 c3 drive vint vrep ref rail_hi rail_lo tc_dac
xout vdd 0 ring_out oe clk_out tc_outbuf
cspine clk_out 0 200f

* wire loads of tc_core
cw_fb fb 0 3f
cw_tap tap 0 3f
cw_sel sel 0 3f
cw_mux_sel mux_sel 0 3f
cw_ring_out ring_out 0 5f
cw_up up 0 2f
cw_dn dn 0 2f
cw_upb upb 0 2f
cw_dnb dnb 0 2f
cw_icp_ref icp_ref 0 3f
cw_vrep vrep 0 4f
cw_oe oe 0 3f
cw_divclk divclk 0 3f
cw_vctrl vctrl 0 5f
cw_vint vint 0 5f
.ic v(vint)=@VOLTS@ v(vctrl)=@VOLTS@

.save v(ref) v(fb) v(sel) v(ring_out) v(vctrl) v(vint)

.control
pre_osdi @OSDI@
set num_threads=1
tran 10p @STOP@ 0 @STEP@
rusage all
set wr_singlescale
set wr_vecnames
set wr_precision = 9
wrdata @NAME@.txt v(ref) v(fb) v(sel) v(ring_out) v(vctrl) v(vint)
.endc
.end
}]
    return $text
}

# Model loop's response to a reference frequency step
# A free run with the PFD off places the reference on the divider's first
# window and corrects the card's lock voltage by the ring's measured
# frequency. The step run then starts there with the PFD enabled 3 ns before
# that window, and takes the same grid as the transistor run. Returns a dict
# of vctrl at each reference edge from the step edge on, the vctrl step that
# ratio needs from the card's gain, and the CPU.
proc model_step_response {work root vdd n code card before after ratio steps} {
    set period [expr {1.0 / 50e6}]
    set half [expr {$vdd / 2.0}]
    set f_target [expr {$n * 50e6}]
    set band [expr {$code >> 4}]
    lassign [card_lock $card $band $f_target [expr {0.56 * $vdd}]] volts gain
    set release [expr {5e-9 + 0.5 * $period}]

    # Time the free ring and place the reference
    set edges [reference_grid 5e-9 $period 3]
    set stop [expr {$release + 2.5 * $period}]
    spice $work model_align [model_step_deck $root model_align $vdd $n $code $volts $edges $release $stop $stop $steps]
    set cpu [spice_seconds $work model_align]
    set table [measure::read_table [file join $work model_align.txt]]
    set times [dict get $table time]
    set ring_edges [measure::between [measure::crossings $times [column $table v(ring_out)] $half rise] $release $stop]
    if {[llength $ring_edges] < 2 * $n} {
        error "loop: the model's ring gave [llength $ring_edges] edges after the release"
    }
    set measured [expr {(2 * $n) / ([lindex $ring_edges end] - [lindex $ring_edges end-[expr {2 * $n}]])}]
    set fb_edges [measure::crossings $times [column $table v(fb)] $half rise]
    set gated {}
    foreach edge $fb_edges gate [measure::resample_at $times [column $table v(sel)] $fb_edges] {
        if {$gate > $half && $edge > $release + 1e-9} { lappend gated $edge }
    }
    if {![llength $gated]} {
        error "loop: the model's divider gave no window after its release"
    }
    set driven [measure::crossings $times [column $table v(ref)] $half rise]
    set delays {}
    foreach edge $edges {
        foreach time $driven {
            if {$time > $edge && $time < $edge + 1e-9} { lappend delays [expr {$time - $edge}] }
        }
    }
    if {![llength $delays]} {
        error "loop: the model's reference gave no edge"
    }
    set anchor [expr {[lindex $gated 0] - [::tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set corrected [expr {$volts + log($f_target / $measured) / $gain}]
    puts [format "loop: the model's ring runs at %.3f MHz at %.5f V on its card, so its lock sits at %.5f V" \
        [expr {$measured / 1e6}] $volts $corrected]

    # Run the step from the corrected lock
    set cycles [expr {$before + $after}]
    set edges [stepped_grid $anchor $period $cycles $before $ratio]
    set stop [expr {[lindex $edges end] + 1e-9}]
    spice $work model_step [model_step_deck $root model_step $vdd $n $code $corrected $edges $release [expr {$anchor - 3e-9}] $stop $steps]
    set cpu [expr {$cpu + [spice_seconds $work model_step]}]
    set table [measure::read_table [file join $work model_step.txt]]
    set times [dict get $table time]
    set ref_edges [measure::between [measure::crossings $times [column $table v(ref)] $half rise] [expr {$anchor - $period / 2}] $stop]
    if {[llength $ref_edges] != $cycles + 1} {
        error "loop: the model's step run gave [llength $ref_edges] reference edges, not [expr {$cycles + 1}]"
    }
    set fb_edges [measure::crossings $times [column $table v(fb)] $half rise]
    set feedback {}
    foreach edge $fb_edges gate [measure::resample_at $times [column $table v(sel)] $fb_edges] {
        if {$gate > $half} { lappend feedback $edge }
    }
    set errors [measure::phase_errors $ref_edges $feedback]
    puts "loop: model_step fb error [join [lmap value $errors {format %.0f [expr {$value * 1e12}]}] { }] ps"
    set sampled [lrange $ref_edges $before end]
    return [dict create vctrl [measure::resample_at $times [column $table v(vctrl)] $sampled] \
        vint [measure::resample_at $times [column $table v(vint)] $sampled] \
        volts $corrected step [expr {log(1.0 / $ratio) / $gain}] errors $errors cpu $cpu]
}
