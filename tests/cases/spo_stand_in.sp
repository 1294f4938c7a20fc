Ideal pump and filter for the offset search of the spo testbench

.csparam supply={vdd}
.csparam period={period}
.csparam window={window}
.csparam t_first={t_first}
.csparam ring_period={ring_period}
.param vdd=1.8
.param t_first=2n period=20n cycle=3.5n window=2.5n
.param ring_period={period/15}
.param icp=20u leak_low=10n leak_mid=-30n leak_high=20n fb_swing=1 bend=0 pump_leak=0

* ref, fb and sel with the testbench's names, which its alters move and give 50 ps edges
* The pump integrates the difference of ref and fb, which for two edges of one shape is exactly
* the phase between their crossings.
Vref ref 0 PULSE(0 {vdd} {t_first} 50p 50p {cycle/2-50p} {cycle})
Vfb fb_first 0 PULSE(0 {vdd} {t_first-ring_period} 50p 50p {ring_period/2-50p} {ring_period} 2)
Vfb_second fb_sum fb_first PULSE(0 {vdd} {t_first+cycle+40p-ring_period} 50p 50p {ring_period/2-50p} {ring_period} 2)
Bfb fb 0 V = v(fb_sum)*{fb_swing}
Vsel sel 0 PULSE(0 {vdd} {t_first-ring_period/4} 50p 50p {ring_period/2-50p} {cycle+40p})

* DAC code sources that the testbench sets
Vc0 c0_src 0 {vdd}
Vc1 c1_src 0 {vdd}
Vc2 c2_src 0 {vdd}
Vc3 c3_src 0 0

* pump of icp times the phase in each cycle, positive when fb lags, and pump_leak
* With bend above zero a ramp of 1 mV/ps runs while the pump is on and resets while sel is
* low, and bend times the ramp adds to the current, so the charge is icp*(phase + bend*phase^2/2 V/ps).
Bpump 0 pump I = {icp}*((v(ref) - v(fb))/{vdd} + {bend}*v(ramp)*abs(v(ref) - v(fb))/{vdd})*v(sel)/{vdd} + {pump_leak}
Vpump pump vctrl 0
Bramp 0 ramp I = 1m*abs(v(ref) - v(fb))/{vdd}*v(sel)/{vdd} - v(ramp)/1k*(1 - v(sel)/{vdd})
Cramp ramp 0 1p

* leak into vint, one value for each control voltage
* A cycle's charge is zero where icp times the phase cancels 20 ns of leak.
Bleak 0 vint I = v(hold) < 0.6 ? {leak_low} : (v(hold) < 1.2 ? {leak_mid} : {leak_high})

* filter and hold
Rzero vctrl vint 25k
Cripple vctrl 0 0.75p
Cint vint 0 20p
Rhold vint hold 100k
Vhold hold 0 {0.5*vdd}
