# Jitter estimate decks

# Ring bench circuit at one band and control voltage
# The ring bench deck's circuit is kept with its loads, and its sweep gives
# way to the caller's control lines.
proc ring_circuit {header netlist root band volts} {
    set text [ring_deck $header $netlist $root]
    set text [string range $text 0 [expr {[string first "\n.control" $text] - 1}]]
    return [fit_map $text [list \
        "vctl vctrl 0 0.9" "vctl vctrl 0 $volts" \
        "vb0 band0 0 0" "vb0 band0 0 {vdd*[expr {$band & 1}]}" \
        "vb1 band1 0 0" "vb1 band1 0 {vdd*[expr {$band >> 1}]}"] "ring bench"]
}

# Charge kicks for the impulse sensitivity
# One kick of charge coulombs lands on tap every (4 + 7/31) periods, so 31
# kicks fall on 31 different phases. fb is written out for its edges.
# The run takes 200 steps a ring period at reltol 1e-4. At tt, 2 ps steps at
# reltol 1e-5 cost four times the CPU and gave a ring-stage term 2.5% larger,
# which is within the spread between the odd and the even kicks, because the
# few kicks on the sensitivity's steep flanks move with the ring's period.
proc kick_deck {header netlist root vdd band volts frequency charge} {
    set period [expr {1.0 / $frequency}]
    set step [format %.4g [expr {$period / 200}]]
    set interval [expr {(4 + 7.0 / 31) * $period}]
    set start 30e-9
    set points "0 0"
    for {set kick 0} {$kick < 31} {incr kick} {
        set time [expr {$start + $kick * $interval}]
        append points [format " %.6e 0 %.6e %.6e %.6e 0" [expr {$time - 5e-12}] $time [expr {$charge / 5e-12}] [expr {$time + 5e-12}]]
    }
    set stop [expr {$start + 32 * $interval}]
    set lines [split [ring_circuit $header $netlist $root $band $volts] \n]
    set text "treeclock ring charge kicks\n[join [lrange $lines 1 end] \n]"

    # Put the ring and the bias with its spare leg on their own supplies
    set text [fit_map $text {
        "xbias vdd vss" "xbias vdd_bias vss"
        "xtamp ibias_amp ibias_amp vdd vdd" "xtamp ibias_amp ibias_amp vdd_bias vdd_bias"
        "xring vdd vss" "xring vdd_ring vss"} "ring bench"]
    append text [string map [list @POINTS@ $points @STEP@ $step @STOP@ $stop @START@ $start @VDD@ $vdd] {
vsup_ring vdd_ring 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
ikick 0 tap pwl(@POINTS@)
.option reltol=1e-4

.control
set num_threads=1
save fb vsup_ring#branch vsup_bias#branch
tran @STEP@ @STOP@ 0 @STEP@
rusage all
meas tran ring_current avg i(vsup_ring) from=20n to=@STOP@
meas tran bias_current avg i(vsup_bias) from=20n to=@STOP@
let ring_power = -ring_current * @VDD@
let bias_power = -bias_current * @VDD@
echo "kick ring_w $&ring_power bias_w $&bias_power"
set wr_singlescale
set wr_vecnames
set wr_precision = 12
wrdata kicks.txt v(fb)
.endc
.end
}]
    return $text
}

# Device noise of one ring stage at its switching point
# Stage 2 has its input n1 and its output tap held at half the supply, and
# the current into the output clamp is the noise output. vctrl is held by a
# clean source, so its own noise is counted apart.
proc stage_noise_deck {header netlist root band volts} {
    set lines [split [ring_circuit $header $netlist $root $band $volts] \n]
    set text "treeclock ring stage noise\n[join [lrange $lines 1 end] \n]"

    # KLU breaks .noise, so the default solver is used
    set text [fit_map $text {".option method=trap klu" ".option method=trap"} "ring bench"]
    append text {
vclamp_in xring.n1 0 {vdd/2}
vclamp_out tap tap_hold 0
vhold_out tap_hold 0 dc {vdd/2} ac 1
hsense stage_noise 0 vclamp_out 1

.control
set num_threads=1
noise v(stage_noise) vhold_out dec 10 1k 1g 1
rusage all
setplot noise1
set wr_singlescale
set wr_vecnames
set wr_precision = 9
wrdata stage_noise.txt all
.endc
.end
}
    return $text
}

# Control path noise referred to vctrl
# The ring's starving devices take their gates from vbp and vbn, so the noise
# of those two nodes over their gains from vctrl is the noise of the V-to-I,
# its amplifier, the band legs, the starving bias and tc_bias, as a voltage on
# vctrl. The pump reference copy is off this path and drops out.
proc control_noise_deck {header netlist root band volts} {
    set lines [split [ring_circuit $header $netlist $root $band $volts] \n]
    set text "treeclock ring control path noise\n[join [lrange $lines 1 end] \n]"
    set text [fit_map $text [list ".option method=trap klu" ".option method=trap" \
        "vctl vctrl 0 $volts" "vctl vctrl 0 dc $volts ac 1"] "ring bench"]
    append text {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set wr_precision = 9

* run the PMOS side, then the NMOS side
noise v(xring.vbp) vctl dec 10 1k 1g 1
setplot noise1
wrdata control_noise_vbp.txt all
noise v(xring.vbn) vctl dec 10 1k 1g 1
setplot noise3
wrdata control_noise_vbn.txt all
rusage all
.endc
.end
}
    return $text
}

# Pump current noise with UP on
# The pump's reference is drawn at the ring's current by a noiseless bench
# source, so the ring's own pump reference mirror is left out.
proc pump_noise_deck {header netlist vdd volts amperes} {
    append text [fit_head "treeclock pump noise" $header $netlist $vdd]
    append text [fit_bias {ibias_cp}]
    append text [string map [list @VDD@ $vdd @V@ $volts @I@ $amperes] {
xcp vdd 0 up upb dn dnb ibias_cp icp_ref vctrl vrep tc_cp
iref icp_ref 0 @I@
vsense vctrl vctrl_hold 0
vhold vctrl_hold 0 dc @V@ ac 1
hsense pump_noise 0 vsense 1
vup up 0 @VDD@
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 @VDD@
cw_vrep vrep 0 4f

.control
set num_threads=1
noise v(pump_noise) vhold dec 10 1k 1g
rusage all
setplot noise1
set wr_singlescale
set wr_vecnames
set wr_precision = 9
wrdata pump_noise.txt onoise_spectrum
.endc
.end
}]
    return $text
}

# Output buffer power at 750 MHz
# The buffer is enabled and drives the spine's 200 fF from a bench inverter
# pair, and its supply current is averaged over 15 periods.
proc outbuf_power_deck {header netlist vdd frequency} {
    set period [expr {1.0 / $frequency}]
    append text [fit_head "treeclock output buffer power" $header $netlist $vdd]
    append text [string map [list @VDD@ $vdd @PER@ $period] {
vring_src ring_src 0 pulse(0 @VDD@ 0 50p 50p {@PER@/2-50p} @PER@)
xring_drv ring_src ring_out vbench 0 fit_driver
cw_ring_out ring_out 0 5f
voe_src oe_src 0 @VDD@
xoe_drv oe_src oe vbench 0 fit_driver
cw_oe oe 0 3f
xout vdd 0 ring_out oe clk_out tc_outbuf
cspine clk_out 0 200f

.control
set num_threads=1
let start = 5 * @PER@
let stop = 20 * @PER@
tran 2p $&stop 0 2p
meas tran current avg i(vdut) from=$&start to=$&stop
let power = -current * @VDD@
echo "power outbuf_w $&power"
rusage all
.endc
.end
}]
    return $text
}

# DAC power in lock
# The switch is open, vint and vrep sit at the lock point, and the rail
# comparators are clocked by a 50 MHz reference. The supply current is
# averaged over two reference periods after the first.
proc dac_power_deck {header netlist vdd code volts} {
    append text [fit_head "treeclock DAC power" $header $netlist $vdd]
    append text [fit_bias {ibias_dac}]
    set levels {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend levels [expr {(($code >> $bit) & 1) * $vdd}]
    }
    append text [string map [list @VDD@ $vdd @V@ $volts @C0@ [lindex $levels 0] @C1@ [lindex $levels 1] \
        @C2@ [lindex $levels 2] @C3@ [lindex $levels 3]] {
vsup_dac vdd_dac 0 @VDD@
xdac vdd_dac 0 ibias_dac en c0 c1 c2 c3 drive vint vrep clk rail_hi rail_lo tc_dac
ven en 0 @VDD@
vdrive drive 0 0
vc0 c0 0 @C0@
vc1 c1 0 @C1@
vc2 c2 0 @C2@
vc3 c3 0 @C3@
vint_hold vint 0 @V@
vrep_hold vrep 0 @V@
vclk_src clk_src 0 pulse(0 @VDD@ 5n 100p 100p 9.9n 20n)
xclk_drv clk_src clk vbench 0 fit_driver
cw_clk clk 0 8f

.control
set num_threads=1
tran 20p 60n 0 20p
meas tran current avg i(vsup_dac) from=20n to=60n
let power = -current * @VDD@
echo "power dac_w $&power"
rusage all
.endc
.end
}]
    return $text
}
