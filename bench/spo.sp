tc_pfd and tc_cp static phase offset testbench

.option method=trap reltol=1e-4 klu noopiter
* The PFD's reset timing needs the tighter tolerance. At the default reltol and 50 ps steps
* its pulses moved by up to 25 ps and the offset at the low voltage by 31 ps.
* Plain Newton never finds the operating point here and gives up after 100 iterations,
* so noopiter goes straight to gmin stepping, which reaches the same point.
.csparam supply={vdd}
.csparam period={period}
.csparam window={window}
.csparam t_first={t_first}
.csparam ring_period={ring_period}

* A run times one or two reference edges, a cycle apart, with fb's Nth edge at a first and
* then a second phase behind ref. sel opens half a ring period around the Nth edge, so it
* follows the second phase by a longer cycle. fb gives only the (N-1)th and Nth ring cycles
* and rests low in between, because its other edges behind the closed gate moved no charge
* and cost half the time steps. Without the (N-1)th cycle the offset moved by 2 ps, and by
* 1.5 ps at 0.22 vdd even at reltol 1e-5 and 5 ps steps.
* The pump settles within 1 ns of an edge, so a cycle's charge is read over a window from
* half a nanosecond before its edge, and the cycles run 3.5 ns apart rather than a reference
* period. A second cycle 4 ns after the first, at the same phase, moved the same charge as
* one 20 ns after it within 1.2 aC at 0.22 vdd. A cycle 3.5 ns after one that moved 1.9 fC
* read 43 aC low, though, because vctrl is still displaced, so the cycle at the line's zero
* gets a run of its own.
* The sources below hold the first run's cycles. The control section moves the hold, the
* DAC code and the pulses by alter before each run rather than by parameters, because each
* reset reads the deck again for about 0.45 s of CPU.
.param t_first=2n period=20n cycle=3.5n window=2.5n
.param ring_period={period/15}

.subckt inverter in out vp vn wn=0.42 wp=0.84
Xn out in vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp out in vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends inverter

* supplies, the blocks on their own source
Vdut vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference, fb and sel through inverter pairs
Vref ref_src 0 PULSE(0 {vdd} {t_first} 50p 50p {cycle/2-50p} {cycle})
Xref1 ref_src ref_b vbench 0 inverter wn=0.84 wp=1.68
Xref2 ref_b ref vbench 0 inverter wn=1.68 wp=3.36
Vfb fb_first 0 PULSE(0 {vdd} {t_first-ring_period} 50p 50p {ring_period/2-50p} {ring_period} 2)
Vfb_second fb_src fb_first PULSE(0 {vdd} {t_first+cycle+40p-ring_period} 50p 50p {ring_period/2-50p} {ring_period} 2)
Xfb1 fb_src fb_b vbench 0 inverter wn=0.84 wp=1.68
Xfb2 fb_b fb vbench 0 inverter wn=1.68 wp=3.36
Vsel sel_src 0 PULSE(0 {vdd} {t_first-ring_period/4} 50p 50p {ring_period/2-50p} {cycle+40p})
Xsel1 sel_src sel_b vbench 0 inverter wn=0.84 wp=1.68
Xsel2 sel_b sel vbench 0 inverter wn=1.68 wp=3.36

* enable the PFD 1.5 ns ahead of the first edges, so that it starts from reset
Ven en_src 0 PULSE(0 {vdd} 0.3n 50p 50p 1u 2u)
Xen1 en_src en_b vbench 0 inverter
Xen2 en_b en vbench 0 inverter

* DAC code, enable and drive, one inverter each
Vc0 c0_src 0 {vdd}
Vc1 c1_src 0 {vdd}
Vc2 c2_src 0 {vdd}
Vc3 c3_src 0 0
Vdrive drive_src 0 {vdd}
Vdac_en dac_en_src 0 0
Xc0 c0_src c0 vbench 0 inverter
Xc1 c1_src c1 vbench 0 inverter
Xc2 c2_src c2 vbench 0 inverter
Xc3 c3_src c3 vbench 0 inverter
Xdrive drive_src drive vbench 0 inverter
Xdac_en dac_en_src dac_en vbench 0 inverter

* blocks as wired in tc_core
Xbias vdd 0 ibias_cp ibias_amp ibias_ring ibias_dac tc_bias
Xpfd vdd 0 ref fb sel en up upb dn dnb slip tc_pfd
Xcp vdd 0 up upb dn dnb ibias_cp icp_ref pump vrep tc_cp
Xlf vctrl vint 0 tc_lf
Xdac vdd 0 ibias_dac dac_en c0 c1 c2 c3 drive vint vrep ref rail_hi rail_lo tc_dac

* pump current into the filter
Vpump pump vctrl 0

* ring for its V-to-I input on vctrl and its pump reference
* Its tap is tied to ground to stop the ring, because a free ring sets a short time step in
* every run. No setting of its inputs stops it, since the park gate clears any select that
* the reference holds. The tie only breaks the stage loop, so the V-to-I, icp_ref and the
* idle currents at the operating point are the same as with the tap open.
Xring vdd 0 vctrl vdd 0 vdd vdd ring_fb 0 ring_out icp_ref ibias_ring ring_ref_rep tc_ring

* spare bias output as in tc_core
Xspare ibias_amp ibias_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rail flags into the logic's synchronisers
Xhi_load rail_hi rail_hi_b vbench 0 inverter
Xlo_load rail_lo rail_lo_b vbench 0 inverter

* estimated wire loads as in tc_core
Cw_ref ref 0 8f
Cw_fb fb 0 3f
Cw_sel sel 0 3f
Cw_up up 0 2f
Cw_dn dn 0 2f
Cw_upb upb 0 2f
Cw_dnb dnb 0 2f
Cw_icp_ref icp_ref 0 3f
Cw_vrep vrep 0 4f
Cw_vctrl vctrl 0 5f
Cw_vint vint 0 5f
Cw_slip slip 0 3f

* hold vint near the control voltage through 100 kOhm of poly
* Its time constant with C1 is 2 us, so it holds the operating point and passes a
* small, measured share of a cycle's charge.
Xhold vint hold 0 sky130_fd_pr__res_high_po_0p69 l=208
Vhold hold 0 {0.5*vdd}

.control
set num_threads=1

* read the deck again once
* The first load keeps every model card of the kit (about 105,000 lines) and a reset only
* those in use (6,550 lines). A Newton iteration then took about 15% less CPU at tt.
reset

let half = supply/2
let failed = 0
let offset_ps = 0
let corner_ps = vector(3)
let index = 0

* pulses for alter
* alter takes a vector at full precision, while $& prints six digits, which parts the edges
* that coincide in the deck by a few fs and cuts the time step to match.
let ref_pulse = vector(7)
let fb_pulse = vector(8)
let sel_pulse = vector(7)
let ref_pulse[0] = 0
let ref_pulse[1] = supply
let ref_pulse[2] = t_first
let ref_pulse[3] = 50p
let ref_pulse[4] = 50p
let fb_pulse[0] = 0
let fb_pulse[1] = supply
let fb_pulse[3] = 50p
let fb_pulse[4] = 50p
let fb_pulse[5] = ring_period/2 - 50p
let fb_pulse[6] = ring_period
let fb_pulse[7] = 2
let fb_second_pulse = fb_pulse
let sel_pulse[0] = 0
let sel_pulse[1] = supply
let sel_pulse[3] = 50p
let sel_pulse[4] = 50p
let sel_pulse[5] = ring_period/2 - 50p

* Each control voltage gets the DAC code of its nearest tap and two runs. The first run's
* two cycles give a line through the charge, and the second run repeats one cycle at that
* line's zero. The zero is then taken from the parabola through all three cycles. The charge
* is not a straight line in the phase at the low voltage, so one line through points 40 ps
* apart misses by up to 8 ps.
* A cycle's charge is the pump's charge over its window plus the pump's idle current over the
* rest of the reference period, and the idle current that the other blocks and the hold draw
* from the filter over the whole period. Both idle currents come from the operating point.
foreach fraction 0.22 0.5 0.78
  let held = $fraction*supply
  alter vhold dc = held

  * set the nearest tap's code
  if $fraction lt 0.3
    alter vc3 dc = supply
  else
    alter vc3 dc = 0
  end
  if $fraction gt 0.7
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
  else
    alter vc0 dc = supply
    alter vc1 dc = supply
    alter vc2 dc = supply
  end
  let read_ok = 1

  * line through two cycles
  * A step cap of 300 or 500 ps moved the third cycle's charge by 22 aC at 0.22 vdd, and
  * 200 ps stays within 0.1 aC of 50 ps.
  * Each run ends about 0.1 ns after its last window, and a window past the end fails the
  * voltage, because a measure cuts such a window short without an error.
  let cycle = 3.5n
  let ref_pulse[5] = cycle/2 - 50p
  let ref_pulse[6] = cycle
  let fb_pulse[2] = t_first - ring_period
  let fb_second_pulse[2] = t_first + cycle + 40p - ring_period
  let sel_pulse[2] = t_first - ring_period/4
  let sel_pulse[6] = cycle + 40p
  alter @vref[pulse] = ref_pulse
  alter @vfb[pulse] = fb_pulse
  alter @vfb_second[pulse] = fb_second_pulse
  alter @vsel[pulse] = sel_pulse
  tran 5p 7.7n 0 200p
  rusage time
  let run_end = time[length(time) - 1]
  let ref_first = -1
  let ref_second = -1
  let fb_first = -1
  let fb_second = -1
  let pump_idle = 1
  let hold_idle = 1
  let pump_1 = 1
  let pump_2 = 1
  meas tran ref_first when v(ref)=half rise=1
  meas tran ref_second when v(ref)=half rise=2
  let from_first = ref_first - 0.5n
  let from_second = ref_second - 0.5n
  let to_first = from_first + window
  let to_second = from_second + window
  meas tran fb_first when v(fb)=half rise=1 from=from_first
  meas tran fb_second when v(fb)=half rise=1 from=from_second
  meas tran pump_idle find i(vpump) at=0
  meas tran hold_idle find i(vhold) at=0
  meas tran pump_1 integ i(vpump) from=from_first to=to_first
  meas tran pump_2 integ i(vpump) from=from_second to=to_second
  let phase_1 = fb_first - ref_first
  let phase_2 = fb_second - ref_second
  set ref_first = "$&ref_first"
  set ref_second = "$&ref_second"
  set fb_first = "$&fb_first"
  set fb_second = "$&fb_second"
  set pump_idle = "$&pump_idle"
  set hold_idle = "$&hold_idle"
  set pump_1 = "$&pump_1"
  set pump_2 = "$&pump_2"
  set phase_1 = "$&phase_1"
  set phase_2 = "$&phase_2"
  let late_second = to_second - run_end
  set late_second = "$&late_second"
  destroy all
  if $ref_first lt 0 or $ref_second lt 0 or $fb_first lt 0 or $fb_second lt 0
    let read_ok = 0
  end
  if $late_second gt 0
    let read_ok = 0
  end
  if abs($pump_idle) gt 1e-6 or abs($hold_idle) gt 1e-6
    let read_ok = 0
  end
  if abs($pump_1) gt 1e-12 or abs($pump_2) gt 1e-12
    let read_ok = 0
  end

  * i(vhold) is positive into the source, so it is charge that leaves vint
  let idle_charge = $hold_idle*period - $pump_idle*window
  let charge_1 = $pump_1 + idle_charge
  let charge_2 = $pump_2 + idle_charge
  let phase_1 = $phase_1
  let phase_2 = $phase_2
  let slope = (charge_2 - charge_1)/(phase_2 - phase_1)
  let slope_ua = slope*1e6
  if slope_ua lt 2 or slope_ua gt 200
    let read_ok = 0
    let slope = 1
  end
  let line_zero = phase_1 - charge_1/slope

  * one cycle at the line's zero
  * The bench's driver skew is the first cycle's pin phase less its source phase. A cycle of
  * a whole reference period keeps the second cycle out of the run.
  let shift = line_zero - phase_1
  if abs(shift) gt 200p
    let read_ok = 0
    let shift = 0
  end
  let cycle = 20n
  let ref_pulse[5] = cycle/2 - 50p
  let ref_pulse[6] = cycle
  let fb_pulse[2] = t_first + shift - ring_period
  let fb_second_pulse[2] = t_first + cycle + shift + 40p - ring_period
  let sel_pulse[2] = t_first + shift - ring_period/4
  let sel_pulse[6] = cycle + 40p
  alter @vref[pulse] = ref_pulse
  alter @vfb[pulse] = fb_pulse
  alter @vfb_second[pulse] = fb_second_pulse
  alter @vsel[pulse] = sel_pulse
  tran 5p 4.2n 0 200p
  rusage time
  let run_end = time[length(time) - 1]
  let ref_third = -1
  let fb_third = -1
  let pump_idle_3 = 1
  let hold_idle_3 = 1
  let pump_3 = 1
  meas tran ref_third when v(ref)=half rise=1
  let from_third = ref_third - 0.5n
  let to_third = from_third + window
  meas tran fb_third when v(fb)=half rise=1 from=from_third
  meas tran pump_idle_3 find i(vpump) at=0
  meas tran hold_idle_3 find i(vhold) at=0
  meas tran pump_3 integ i(vpump) from=from_third to=to_third
  let phase_3 = fb_third - ref_third
  set ref_third = "$&ref_third"
  set fb_third = "$&fb_third"
  set pump_idle_3 = "$&pump_idle_3"
  set hold_idle_3 = "$&hold_idle_3"
  set pump_3 = "$&pump_3"
  set phase_3 = "$&phase_3"
  let late_third = to_third - run_end
  set late_third = "$&late_third"
  destroy all
  if $ref_third lt 0 or $fb_third lt 0 or $late_third gt 0
    let read_ok = 0
  end
  if abs($pump_idle_3) gt 1e-6 or abs($hold_idle_3) gt 1e-6 or abs($pump_3) gt 1e-12
    let read_ok = 0
  end
  let charge_3 = $pump_3 + $hold_idle_3*period - $pump_idle_3*window
  let phase_3 = $phase_3

  * parabola through the three cycles, written about the third
  * A cycle's charge scatters by about 20 aC with the time steps, so a third cycle within 5 ps
  * of another, or a parabola whose slope there is more than a factor of 2 off the line's,
  * keeps the first run's line.
  let curve = 0
  let slope_3 = slope
  if abs(phase_3 - phase_1) gt 5p and abs(phase_3 - phase_2) gt 5p
    let secant_1 = (charge_1 - charge_3)/(phase_1 - phase_3)
    let secant_2 = (charge_2 - charge_3)/(phase_2 - phase_3)
    let curve = (secant_1 - secant_2)/(phase_1 - phase_2)
    let slope_3 = secant_1 + curve*(phase_3 - phase_1)
  end
  if slope_3 lt 0.5*slope or slope_3 gt 2*slope
    let slope_3 = slope
    let curve = 0
  end

  * solve it by Newton steps from the third cycle
  let step = -charge_3/slope_3
  repeat 4
    let step = -charge_3/(slope_3 + curve*step)
  end
  let zero_ps = (phase_3 + step)*1e12

  * report the voltage
  let pump_idle_pa = $pump_idle*1e12
  let hold_idle_pa = $hold_idle*1e12
  let charge_1_fc = charge_1*1e15
  let charge_2_fc = charge_2*1e15
  let charge_3_fc = charge_3*1e15
  let phase_1_ps = phase_1*1e12
  let phase_2_ps = phase_2*1e12
  let phase_3_ps = phase_3*1e12
  echo "spo: vctrl $&held V, idle current $&pump_idle_pa pA from the pump and $&hold_idle_pa pA into the hold, slope $&slope_ua uA"
  echo "spo: phase $&phase_1_ps ps charge $&charge_1_fc fC, phase $&phase_2_ps ps charge $&charge_2_fc fC, phase $&phase_3_ps ps charge $&charge_3_fc fC, zero $&zero_ps ps"
  if read_ok eq 0
    echo "Error: spo: the runs at $&held V were not read"
    let failed = failed + 1
  end
  let corner_ps[index] = zero_ps
  if abs(zero_ps) gt offset_ps
    let offset_ps = abs(zero_ps)
  end
  let index = index + 1
end

let offset_low_ps = corner_ps[0]
let offset_mid_ps = corner_ps[1]
let offset_high_ps = corner_ps[2]
if failed eq 0
  print offset_low_ps
  print offset_mid_ps
  print offset_high_ps
  print offset_ps
else
  echo "Error: spo: $&failed control voltages failed, so no offset is printed"
end
.endc
.end
