tc_cp and tc_dac leakage into C1 and pump current match at the lock point

.option method=trap noinit
.csparam supply={vdd}
.csparam period={period}

* The lock point is the slow corner's control voltage at 750 MHz, and the DAC
* code is the tap nearest to it. Both stay fixed at the other corners.
.param lock_volts=0.816 bit0=1 bit1=1 bit2=1 bit3=0
.param period=20n phase=5n t0=8n ring_period={20n/15} en_level=0

.subckt inverter in out vp vn wn=0.42 wp=0.84
Xn out in vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp out in vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends inverter

* supplies, the blocks on their own source
Vdut vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference, fb and sel through inverter pairs
* fb runs at the ring's rate and its rising edge at t0 + phase falls in the
* middle of a half-period sel window.
Vref ref_src 0 PULSE(0 {vdd} {t0} 50p 50p 9.95n 20n)
Xref1 ref_src ref_b vbench 0 inverter wn=0.84 wp=1.68
Xref2 ref_b ref vbench 0 inverter wn=1.68 wp=3.36
Vfb fb_src 0 PULSE(0 {vdd} {t0+phase-ring_period*floor((t0+phase-1n)/ring_period)} 50p 50p {ring_period/2-50p} {ring_period})
Xfb1 fb_src fb_b vbench 0 inverter wn=0.84 wp=1.68
Xfb2 fb_b fb vbench 0 inverter wn=1.68 wp=3.36
Vsel sel_src 0 PULSE(0 {vdd} {t0+phase-ring_period/4} 50p 50p {ring_period/2-50p} 20n)
Xsel1 sel_src sel_b vbench 0 inverter wn=0.84 wp=1.68
Xsel2 sel_b sel vbench 0 inverter wn=1.68 wp=3.36
Ven en_src 0 {vdd*en_level}
Xen1 en_src en_b vbench 0 inverter
Xen2 en_b en vbench 0 inverter

* DAC code, enable and drive, one inverter each
* The DAC is enabled with drive low, so the T-switch is open as in lock.
Vc0 c0_src 0 {vdd*(1-bit0)}
Vc1 c1_src 0 {vdd*(1-bit1)}
Vc2 c2_src 0 {vdd*(1-bit2)}
Vc3 c3_src 0 {vdd*(1-bit3)}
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
Xdac vdd 0 ibias_dac dac_en c0 c1 c2 c3 drive dac_out vrep ref rail_hi rail_lo tc_dac

* pump and DAC currents into the filter, each through its own 0 V source
Vpump pump vctrl 0
Vdac dac_out vint 0

* ring for its V-to-I input on vctrl and its pump reference
* mux_sel and ref high park the ring, which leaves icp_ref as in lock.
Xring vdd 0 vctrl vdd 0 vdd vdd ring_fb ring_tap ring_out icp_ref ibias_ring ring_ref_rep tc_ring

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

* hold both plates of the filter at the lock point
* A drift of 1 nA on C1 stays inside the simulator's voltage tolerance, so the
* leakage is read from the sources. Their currents add up to all that flows
* into the filter, and the zero resistor carries none of it.
Vhold_ctrl vctrl 0 {lock_volts}
Vhold_int vint 0 {lock_volts}

.control
set num_threads=1
let failed = 0

* leakage with the PFD disabled and the pump idle
echo "leak: operating point at the lock point"
alterparam en_level=0
reset
op
let pump_current = i(vpump)
let dac_current = i(vdac)
let ctrl_current = i(vhold_ctrl)
let int_current = i(vhold_int)
set pump_current = "$&pump_current"
set dac_current = "$&dac_current"
set ctrl_current = "$&ctrl_current"
set int_current = "$&int_current"
destroy all
if abs($pump_current) gt 1e-6 or abs($dac_current) gt 1e-6 or abs($ctrl_current) gt 1e-6 or abs($int_current) gt 1e-6
  echo "Error: leak: the leakage was not read"
  let failed = failed + 1
end

* i(vpump) and i(vdac) are positive into the filter, the holds' currents too
let leak_pump_na = $pump_current*1e9
let leak_dac_na = $dac_current*1e9
let leak_net_na = ($ctrl_current + $int_current)*1e9
let leak_other_na = leak_net_na - leak_pump_na - leak_dac_na
echo "leak: pump $&leak_pump_na nA, DAC $&leak_dac_na nA, other blocks $&leak_other_na nA, net $&leak_net_na nA into the filter"

* UP and DN currents with the filter held
* A 5 ns pulse each way, the current read over its middle 2 ns.
echo "leak: current match runs"
alterparam en_level=1
alterparam phase=5n
reset
tran 5p 12.6n 0 50p
rusage time
let up_current = -1
meas tran up_current avg i(vpump) from=10.5n to=12.5n
set up_current = "$&up_current"
destroy all
alterparam phase=-5n
reset
tran 5p 8n 0 50p
rusage time
let dn_current = 1
meas tran dn_current avg i(vpump) from=5.5n to=7.5n
set dn_current = "$&dn_current"
destroy all

if $up_current le 0 or $dn_current ge 0
  echo "Error: leak: the pump current was not read"
  let failed = failed + 1
end
let up_ua = $up_current*1e6
let dn_ua = -$dn_current*1e6
let updn_pct = 200*abs(up_ua - dn_ua)/(up_ua + dn_ua)
echo "leak: UP $&up_ua uA, DN $&dn_ua uA"

* sum the shares
* Their magnitudes are added, so that a share of the other sign cannot hide one.
let leak_na = abs(leak_pump_na) + abs(leak_dac_na) + abs(leak_other_na)
let leak_ps = leak_na*1e-9*period/((up_ua + dn_ua)/2*1e-6)*1e12

if failed eq 0
  print leak_pump_na
  print leak_dac_na
  print leak_other_na
  print leak_net_na
  print leak_na
  print leak_ps
  print up_ua
  print dn_ua
  print updn_pct
else
  echo "Error: leak: $&failed measurements failed, so no figure is printed"
end
.endc
.end
