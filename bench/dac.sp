tc_dac taps, settling, hold leakage and rail comparators
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../analog/tc_dac.spice

.option method=trap
.csparam supply={vdd}
.param lsb={0.56*vdd/15}
.param tap_low={0.22*vdd}
.param tap_high={0.78*vdd}

* shared supply, clock and enable
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clock_source clk 200
ven en_source 0 {vdd}
ren en_source en 200
vlow low 0 0

* settling: codes 0, 15, 6, 9 at 0, 1, 2 and 3 us, drive high throughout
vdda vdda 0 {vdd}
ia ibias_a 0 10u
vc0a c0s 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0 3u 0 3.0001u {vdd})
vc1a c1s 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
vc3a c3s 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0 3u 0 3.0001u {vdd})
rc0a c0s c0a 200
rc1a c1s c1a 200
rc2a c1s c2a 200
rc3a c3s c3a 200
vdrive_a drive_source_a 0 {vdd}
rdrive_a drive_source_a drive_a 200
vrep_a rep_source_a 0 0.9
rrep_a rep_source_a rep_a 500
xa vdda 0 ibias_a en c0a c1a c2a c3a drive_a vint_a rep_a clk hi_a lo_a tc_dac
c1a vint_a 0 20p
chi_a hi_a 0 5f
clo_a lo_a 0 5f

* leakage with drive low, vint and vrep 0.9 V above the bottom tap (b) and below the top tap (c)
ib ibias_b 0 10u
vrep_b rep_b 0 {tap_low + 0.9}
xb vdd 0 ibias_b en low low low low low vint_b rep_b clk hi_b lo_b tc_dac
c1b vint_b 0 20p
ic ibias_c 0 10u
vrep_c rep_c 0 {tap_high - 0.9}
vcode_c code_c 0 {vdd}
xc vdd 0 ibias_c en code_c code_c code_c code_c low vint_c rep_c clk hi_c lo_c tc_dac
c1c vint_c 0 20p
.ic v(vint_b)={tap_low + 0.9} v(vint_c)={tap_high - 0.9}

* the same, with vint held by a source that reads the leakage
ibh ibias_bh 0 10u
vint_bh vint_bh 0 {tap_low + 0.9}
xbh vdd 0 ibias_bh en low low low low low vint_bh vint_bh clk hi_bh lo_bh tc_dac
ich ibias_ch 0 10u
vint_ch vint_ch 0 {tap_high - 0.9}
xch vdd 0 ibias_ch en code_c code_c code_c code_c low vint_ch vint_ch clk hi_ch lo_ch tc_dac

* rail comparators: vint swept slowly through each end tap
vint_d vint_source_d 0 pwl(0 0.3 0.2u {tap_low - 0.03} 1.2u {tap_low + 0.03} 1.4u 0.9
+ 1.6u {tap_high - 0.03} 2.6u {tap_high + 0.03} 2.8u {vdd - 0.2} 3u {vdd - 0.2})
rint_d vint_source_d vint_d 1k
id ibias_d 0 10u
xd vdd 0 ibias_d en low low low low low vint_d vint_d clk hi_d lo_d tc_dac
chi_d hi_d 0 5f
clo_d lo_d 0 5f

* disabled
ie ibias_e 0 10u
vdde vdde 0 {vdd}
xe vdde 0 ibias_e low low low low low low vint_e vint_e clk hi_e lo_e tc_dac
rint_e vint_e 0 1meg

.control
set num_threads=1
echo "dac: transient, 4 us"
tran 0.1n 4u 0 1n uic

* tap voltages against 0.22 vdd + k 0.56 vdd / 15
let k = 0
let tap_error = 0
while k < 16
  let tap_now = 0
  meas tran tap_now find v(xa.tap$&k) at=0.9u
  let ideal = supply * (0.22 + k * 0.56 / 15)
  let error = abs(tap_now - ideal)
  if error > tap_error
    let tap_error = error
  end
  let k = k + 1
end
let tap0 = 0
let tap15 = 0
meas tran tap0 find v(xa.tap0) at=0.9u
meas tran tap15 find v(xa.tap15) at=0.9u
let tap_error_mv = tap_error * 1000
echo "tap0_v = $&tap0"
echo "tap15_v = $&tap15"
echo "tap_error_max_mv = $&tap_error_mv"

* full-scale settling, tap 0 to tap 15
let level = tap15 - lsb / 2
let t_half = -1
meas tran t_half when v(vint_a)=level rise=1 from=1u
let level = tap15 - 1m
let t_mv = -1
meas tran t_mv when v(vint_a)=level rise=1 from=1u
if t_half < 0 | t_mv < 0
  echo "dac: full-scale step did not settle"
  set failed
end
let settle_half_lsb_ns = (t_half - 1u) * 1e9
let settle_1mv_ns = (t_mv - 1u) * 1e9
echo "settle_half_lsb_ns = $&settle_half_lsb_ns"
echo "settle_1mv_ns = $&settle_1mv_ns"

* Thevenin resistance from the tap 6 to tap 9 step, through its 63 % point
let v6 = 0
let v9 = 0
meas tran v6 find v(vint_a) at=2.99u
meas tran v9 find v(xa.tap9) at=3.99u
let level = v6 + 0.632 * (v9 - v6)
let t_tau = -1
meas tran t_tau when v(vint_a)=level rise=1 from=3u
if t_tau < 0
  echo "dac: tap 6 to 9 step not found"
  set failed
end
let rth_kohm = (t_tau - 3u) / 20p / 1000
echo "rth_step_kohm = $&rth_kohm"

* power with the string on and the clock running
let i_supply = 0
meas tran i_supply avg i(vdda) from=0.2u to=0.9u
let power_mw = -i_supply * supply * 1000
echo "power_mw = $&power_mw"
let i_off = 0
meas tran i_off avg i(vdde) from=0.2u to=3.9u
let off_ua = -i_off * 1e6
echo "disabled_current_ua = $&off_ua"

* leakage into vint with drive low
let vb1 = 0
let vb2 = 0
let vc1 = 0
let vc2 = 0
meas tran vb1 find v(vint_b) at=1u
meas tran vb2 find v(vint_b) at=4u
meas tran vc1 find v(vint_c) at=1u
meas tran vc2 find v(vint_c) at=4u
let leak_drift_low_na = 20p * (vb2 - vb1) / 3u * 1e9
let leak_drift_high_na = 20p * (vc2 - vc1) / 3u * 1e9
let ib_held = 0
let ic_held = 0
meas tran ib_held avg i(vint_bh) from=1u to=4u
meas tran ic_held avg i(vint_ch) from=1u to=4u
let leak_held_low_na = ib_held * 1e9
let leak_held_high_na = ic_held * 1e9
echo "leak_drift_low_tap_na = $&leak_drift_low_na"
echo "leak_drift_high_tap_na = $&leak_drift_high_na"
echo "leak_held_low_tap_na = $&leak_held_low_na"
echo "leak_held_high_tap_na = $&leak_held_high_na"

* rail comparator decisions
let half = supply / 2
let checks = 0
let hi_check = 0
let lo_check = 0
meas tran hi_check find v(hi_d) at=0.15u
meas tran lo_check find v(lo_d) at=0.15u
if hi_check > half | lo_check < half
  echo "dac: wrong decision below the bottom tap"
  let checks = checks + 1
end
meas tran hi_check find v(hi_d) at=1.35u
meas tran lo_check find v(lo_d) at=1.35u
if hi_check > half | lo_check > half
  echo "dac: wrong decision inside the range"
  let checks = checks + 1
end
meas tran hi_check find v(hi_d) at=2.95u
meas tran lo_check find v(lo_d) at=2.95u
if hi_check < half | lo_check > half
  echo "dac: wrong decision above the top tap"
  let checks = checks + 1
end
meas tran hi_check find v(hi_e) at=2.95u
meas tran lo_check find v(lo_e) at=2.95u
if hi_check > half | lo_check > half
  echo "dac: rail output high while disabled"
  let checks = checks + 1
end
echo "rail_check_failures = $&checks"
if checks > 0
  set failed
end

* thresholds, read at the clock edge that made each decision
let t_lo = -1
let t_hi = -1
meas tran t_lo when v(lo_d)=half fall=1 from=0.2u
meas tran t_hi when v(hi_d)=half rise=1 from=1.4u
if t_lo < 0 | t_hi < 0
  echo "dac: a rail output never switched"
  set failed
end
let edge_lo = 5n + floor((t_lo - 5n) / 20n) * 20n
let edge_hi = 5n + floor((t_hi - 5n) / 20n) * 20n
let v_edge = 0
let tap_edge = 0
meas tran v_edge find v(vint_d) at=edge_lo
meas tran tap_edge find v(xd.tap0) at=edge_lo
let lo_error_mv = (v_edge - tap_edge) * 1000
meas tran v_edge find v(vint_d) at=edge_hi
meas tran tap_edge find v(xd.tap15) at=edge_hi
let hi_error_mv = (v_edge - tap_edge) * 1000
let delay_lo_ns = (t_lo - edge_lo) * 1e9
let delay_hi_ns = (t_hi - edge_hi) * 1e9
echo "rail_lo_threshold_error_mv = $&lo_error_mv"
echo "rail_hi_threshold_error_mv = $&hi_error_mv"
echo "clk_to_rail_lo_ns = $&delay_lo_ns"
echo "clk_to_rail_hi_ns = $&delay_hi_ns"

if $?failed
  quit 1
end
quit 0
.endc
.end
