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
proc kick_deck {header netlist root vdd band volts frequency charge} {
    set period [expr {1.0 / $frequency}]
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
    append text [string map [list @POINTS@ $points @STOP@ $stop @START@ $start @VDD@ $vdd] {
ikick 0 tap pwl(@POINTS@)
.option reltol=1e-5

.control
set num_threads=1
save fb vsup#branch
tran 2p @STOP@ 0 2p
rusage all
meas tran supply_current avg i(vsup) from=20n to=@STOP@
let power = -supply_current * @VDD@
echo "kick power_w $&power"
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
