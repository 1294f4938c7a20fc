Ideal pump and filter for the offset search of the spo testbench

.csparam supply={vdd}
.csparam period={period}
.csparam window={window}
.param vdd=1.8
.param t_first=2n period=20n cycle=3.5n window=2.5n
.param phase_first=0 phase_second=40p
.param ring_period={period/15}
.param hold_volts={0.5*vdd} bit0=0 bit1=0 bit2=0 bit3=1
.param icp=20u leak_low=10n leak_mid=-30n leak_high=20n fb_swing=1 bend=0 pump_leak=0

* ref, fb and sel timed as in the testbench, with ref and fb given 2 ps edges so that the
* phase at their crossings is exactly the phase of the pump's pulse
Vref ref 0 PULSE(0 {vdd} {t_first} 2p 2p {cycle/2-2p} {cycle})
Vfb fb_first 0 PULSE(0 {vdd*fb_swing} {t_first+phase_first-ring_period} 2p 2p {ring_period/2-2p} {ring_period} 2)
Vfb_second fb fb_first PULSE(0 {vdd*fb_swing} {t_first+cycle+phase_second-ring_period} 2p 2p {ring_period/2-2p} {ring_period} 2)
Vsel sel 0 PULSE(0 {vdd} {t_first+phase_first-ring_period/4} 50p 50p {ring_period/2-50p} {cycle+phase_second-phase_first})

* pump of icp times the phase in each cycle, positive when fb lags, and pump_leak
* With bend above zero a ramp of 1 mV/ps runs while the pump is on and resets while sel is
* low, and bend times the ramp adds to the current, so the charge is icp*(phase + bend*phase^2/2 V/ps).
Bpump 0 pump I = {icp}*((v(ref) - v(fb))/{vdd} + {bend}*v(ramp)*abs(v(ref) - v(fb))/{vdd})*v(sel)/{vdd} + {pump_leak}
Vpump pump vctrl 0
Bramp 0 ramp I = 1m*abs(v(ref) - v(fb))/{vdd}*v(sel)/{vdd} - v(ramp)/1k*(1 - v(sel)/{vdd})
Cramp ramp 0 1p

* leak into vint, one value for each control voltage
* A cycle's charge is zero where icp times the phase cancels 20 ns of leak.
Ileak 0 vint dc {hold_volts < 0.6 ? leak_low : (hold_volts < 1.2 ? leak_mid : leak_high)}

* filter and hold
Rzero vctrl vint 25k
Cripple vctrl 0 0.75p
Cint vint 0 20p
Rhold vint hold 100k
Vhold hold 0 {hold_volts}
