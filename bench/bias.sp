tc_bias start-up, output currents and compliance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/tc_bias.spice

.option method=trap
.csparam supply={vdd}

* step the supply, with diode PMOS consumers
vstep step 0 pwl(0 0 20n {vdd})
rstep step vdd_step 1
xstep vdd_step 0 cp_step amp_step ring_step dac_step tc_bias
vcp vdd_step cp_load 0
vamp vdd_step amp_load 0
vring vdd_step ring_load 0
vdac vdd_step dac_load 0
xlcp cp_step cp_step cp_load vdd_step sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlamp amp_step amp_step amp_load vdd_step sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlring ring_step ring_step ring_load vdd_step sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldac dac_step dac_step dac_load vdd_step sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp the supply over 10 us
vramp ramp 0 pwl(0 0 10u {vdd})
rramp ramp vdd_ramp 1
xramp vdd_ramp 0 cp_ramp amp_ramp ring_ramp dac_ramp tc_bias
vcpr vdd_ramp cp_ramp_load 0
xlcpr cp_ramp cp_ramp cp_ramp_load vdd_ramp sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlampr amp_ramp amp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlringr ring_ramp ring_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldacr dac_ramp dac_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* force ibias_cp over its output range
vsup sup 0 {vdd}
xdc sup 0 cp_dc amp_dc ring_dac dac_dc tc_bias
vforce cp_dc 0 0.9
xlampd amp_dc amp_dc sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlringd ring_dac ring_dac sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldacd dac_dc dac_dc sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
echo "bias: start-up transient"
tran 2n 14u 0 5n

* measure the settled currents after the step
let i_cp = -1
let i_amp = -1
let i_ring = -1
let i_dac = -1
let i_sup = -1
meas tran i_cp avg i(vcp) from=2.5u to=3u
meas tran i_amp avg i(vamp) from=2.5u to=3u
meas tran i_ring avg i(vring) from=2.5u to=3u
meas tran i_dac avg i(vdac) from=2.5u to=3u
meas tran i_sup avg i(vstep) from=2.5u to=3u
if i_cp < 2u | i_amp < 2u | i_ring < 2u | i_dac < 2u
  echo "bias: no output current after the supply step"
  set failed
end

* time the start-up from the start of the supply edge
let step_start = -1
let level = 0.9 * i_cp
meas tran step_start when i(vcp)=level rise=1
if step_start < 0
  echo "bias: step start-up not found"
  set failed
end

* time the start-up on the ramp against its own settled current
let ramp_final = -1
let ramp_start = -1
let ramp_half = -1
meas tran ramp_final avg i(vcpr) from=13u to=14u
let level = 0.9 * ramp_final
meas tran ramp_start when i(vcpr)=level rise=1
let level = 0.5 * ramp_final
meas tran ramp_half when i(vcpr)=level rise=1
if ramp_start < 0 | ramp_half < 0
  echo "bias: ramp start-up not found"
  set failed
end
let late = ramp_start - 10u
if late < 0
  let late = 0
end
let vdd_at_half = supply * ramp_half / 10u

let power = -i_sup * supply
let i_cp_ua = i_cp * 1e6
let i_amp_ua = i_amp * 1e6
let i_ring_ua = i_ring * 1e6
let i_dac_ua = i_dac * 1e6
let power_mw = power * 1e3
let start_step_us = step_start * 1e6
let start_ramp_us = late * 1e6
echo "i_cp_ua = $&i_cp_ua"
echo "i_amp_ua = $&i_amp_ua"
echo "i_ring_ua = $&i_ring_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "power_mw = $&power_mw"
echo "start_step_us = $&start_step_us"
echo "start_ramp_us = $&start_ramp_us"
echo "ramp_vdd_half_current = $&vdd_at_half"

echo "bias: output compliance sweep"
let sweep_stop = supply - 0.3
dc vforce 0.3 $&sweep_stop 0.05
let i_force = -i(vforce)
let i_low = i_force[0]
let i_high = i_force[length(i_force) - 1]
let i_spread = 100 * (vecmax(i_force) - vecmin(i_force)) / i_force[0]
if i_low < 2u
  echo "bias: no current at the bottom of the output range"
  set failed
end

let i_low_ua = i_low * 1e6
let i_high_ua = i_high * 1e6
echo "i_out_at_0v3_ua = $&i_low_ua"
echo "i_out_at_top_ua = $&i_high_ua"
echo "i_out_spread_pct = $&i_spread"
if $?failed
  quit 1
end
quit 0
.endc
.end
