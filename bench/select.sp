treeclock select bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/tc_bias.spice
.include analog/tc_ring.spice
.include analog/tc_div.spice
.option method=trap klu

* Stimulus times are parameters that each run moves. A time past the stop
* time leaves that input still. Reference pulse k rises at rk, and ak = 0
* drops it.
.param nset=10 inject=0 width=5n vc=0.9 b0=0 b1=0
.param r1=1 r2=2 r3=3 r4=4 r5=5 r6=6 r7=7 r8=8 r9=9
.param a1=1 a2=1 a3=1 a4=1 a5=1 a6=1 a7=1 a8=1 a9=1

.subckt inverter in out vp vn wn=0.42 wp=0.84
Xn out in vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp out in vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends inverter

* supplies, the blocks on their own source
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}
vgnd vss 0 0

* control voltage and band
vctl vctrl 0 {vc}
vb0 band0 0 {b0}
vb1 band1 0 {b1}

* bias, with the unused outputs into diode loads as their consumers
xbias vdd vss ibias_cp ibias_amp ibias_ring ibias_dac tc_bias
xtcp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtamp ibias_amp ibias_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtdac ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference through an inverter pair
vref_src ref_src 0 pwl(0 0 {r1} 0 {r1+50p} {a1*vdd} {r1+width} {a1*vdd} {r1+width+50p} 0
+ {r2} 0 {r2+50p} {a2*vdd} {r2+width} {a2*vdd} {r2+width+50p} 0
+ {r3} 0 {r3+50p} {a3*vdd} {r3+width} {a3*vdd} {r3+width+50p} 0
+ {r4} 0 {r4+50p} {a4*vdd} {r4+width} {a4*vdd} {r4+width+50p} 0
+ {r5} 0 {r5+50p} {a5*vdd} {r5+width} {a5*vdd} {r5+width+50p} 0
+ {r6} 0 {r6+50p} {a6*vdd} {r6+width} {a6*vdd} {r6+width+50p} 0
+ {r7} 0 {r7+50p} {a7*vdd} {r7+width} {a7*vdd} {r7+width+50p} 0
+ {r8} 0 {r8+50p} {a8*vdd} {r8+width} {a8*vdd} {r8+width+50p} 0
+ {r9} 0 {r9+50p} {a9*vdd} {r9+width} {a9*vdd} {r9+width+50p} 0)
xref1 ref_src ref_b vbench 0 inverter wn=0.84 wp=1.68
xref2 ref_b ref vbench 0 inverter wn=1.68 wp=3.36

* divider controls through inverter pairs, reset released at 1 ns and the
* request raised at 3 ns, once the divider's flip-flops have left their start state
vrst_src rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xrst1 rst_src rst_b vbench 0 inverter
xrst2 rst_b rst vbench 0 inverter
vinj_src inj_src 0 pwl(0 0 3n 0 3.1n {inject*vdd})
xinj1 inj_src inj_b vbench 0 inverter
xinj2 inj_b inj_req vbench 0 inverter
voe oe_req 0 0
vn0 n0 0 {vdd*(nset-2*floor(nset/2))}
vn1 n1 0 {vdd*(floor(nset/2)-2*floor(nset/4))}
vn2 n2 0 {vdd*(floor(nset/4)-2*floor(nset/8))}
vn3 n3 0 {vdd*(floor(nset/8)-2*floor(nset/16))}

* ring and divider as wired in tc_core
xring vdd vss vctrl band0 band1 ref mux_sel fb tap ring_out icp_ref ibias_ring ref_rep tc_ring
xdiv vdd vss ring_out tap fb n0 n1 n2 n3 rst inj_req oe_req sel divclk mux_sel oe tc_div

* PFD input gate on fb and sel, pump reference diode, output buffer and logic inputs
xfn1 fbg fb fbm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn2 fbm sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfp1 fbg fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfp2 fbg sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrn1 refg ref_rep refm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn2 refm vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp1 refg ref_rep vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrp2 refg vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon ob_in ring_out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xop ob_in ring_out vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdivclk divclk divclk_b vbench 0 inverter wn=0.65 wp=1.26
xoe oe oe_b vbench 0 inverter

* estimated wire loads as in tc_core
cw_ref ref vss 8f
cw_fb fb vss 3f
cw_ref_rep ref_rep vss 3f
cw_tap tap vss 3f
cw_sel sel vss 3f
cw_mux_sel mux_sel vss 3f
cw_ring_out ring_out vss 5f
cw_icp_ref icp_ref vss 3f
cw_oe oe vss 3f
cw_divclk divclk vss 3f
cw_vctrl vctrl vss 5f
cw_fbg fbg vss 2f
cw_refg refg vss 2f
cw_ob ob_in vss 2f

.control
set num_threads=1
set saved = ( vdd fb sel ref ref_rep xring.n5 xring.n1 xring.sel xring.selb mux_sel )
save $saved
op
let supply = v(vdd)
set vs = "$&supply"
let half = supply/2
set vmid = "$&half"
destroy all

* The reference moves by t_inj either way from fb's own Nth rise.
set tinj = "100e-12"
set n = 10
let vlo = 0.22*$vs
let vhi = 0.78*$vs
set vlo = "$&vlo"
set vhi = "$&vhi"
setplot new
set keep = $curplot
let bad = 0

* The search and free runs move their sources by alter, without a reset, and
* the calibration and main runs read the deck again for their new pulse
* times. A value that goes through a parameter is printed to 16 digits and
* read back by the device parser, which can differ from the control
* language's reading in the last bit and move every later edge, so alter is
* given the parameter's value (exact for values of 6 digits).
define digits(x) nint(abs(x)/10^(floor(log10(abs(x)))-5))
define param(x) ((x gt 0) - (x lt 0))*(digits(x)*10^10)*10^(floor(log10(abs(x)))-15)

* The search, free and calibration runs pause every half target period and
* stop once the edges they measure are in. A pause at a point count leaves
* every time step as in the whole run, while a pause at a time adds one. A
* pause is also a save entry, so both are set again after each delete. An
* edge is counted once the sample before it lies past the window's start, so
* that a measure never finds fewer edges than the count, and a run that ends
* short of its edges measures nothing and gives no frequency.

foreach target 480 780
  echo "select bench: $target MHz"

  * Find the band and control voltage from free-running points at the ends of
  * the control range and a log-linear fit between them. Each point waits
  * five target periods for the bias, as the ring bench does, and counts four
  * periods. The points above the low end run faster than it, so they stop
  * five and a half of its periods after the wait. Every stop time lies on
  * the step grid, because a run stopped off the grid can end in a time step
  * too small.
  let fgoal = $target*1e6
  let band = 0
  if $target > 600
    let band = 3
  end
  let tdel = 5/fgoal
  if tdel > 12e-9
    let tdel = 12e-9
  end
  let tstop = tdel + 16/fgoal
  let tstop = 2e-11*ceil(tstop/2e-11)
  set tdel = "$&tdel"
  set tstop = "$&tstop"
  let chunk = ceil(0.5/(fgoal*20e-12))
  set chunk = "$&chunk"
  alterparam inject=0
  alterparam a1=0
  alterparam a2=0
  alterparam a3=0
  alterparam a4=0
  alterparam a5=0
  alterparam a6=0
  alterparam a7=0
  alterparam a8=0
  alterparam a9=0
  let level = @vref_src[pwl]
  let k = 0
  while k < 9
    let level[5+8*k] = 0
    let level[7+8*k] = 0
    let k = k + 1
  end
  alter @vref_src[pwl] = level
  let level = @vinj_src[pwl]
  let level[5] = 0
  alter @vinj_src[pwl] = level
  let tries = 0
  let fitted = 0
  while tries < 4
    let b0 = $vs*(band - 2*floor(band/2))
    let b1 = $vs*floor(band/2)
    set b0 = "$&b0"
    set b1 = "$&b1"
    alterparam b0=$b0
    alterparam b1=$b1
    if b0 > 0
      alter vb0 dc = param($b0)
    else
      alter vb0 dc = 0
    end
    if b1 > 0
      alter vb1 dc = param($b1)
    else
      alter vb1 dc = 0
    end
    let flo = 0
    let fhi = 0
    let point = 0
    foreach vpoint $vlo $vhi
      alterparam vc=$vpoint
      alter vctl dc = param($vpoint)
      set tend = $tstop
      if point = 1 and flo > 0
        let tend = tdel + 5.5/flo
        let tend = 2e-11*ceil(tend/2e-11)
        if tend < tstop
          set tend = "$&tend"
        end
      end
      * pause until fb's fifth rise after the wait
      let pause = ceil((tdel + 3/fgoal)/20e-12)
      set pause = "$&pause"
      stop after $pause
      tran 20p $tend 0 20p
      let waiting = 1
      while waiting > 0
        let count = length(time)
        let high = v(fb) gt $vmid
        let found = mean(((high[1,count-1] - high[0,count-2]) gt 0.5)*(time[0,count-2] gt $tdel))*(count-1)
        if found > 4.5 or count < $pause or time[count-1] > $tend - 1e-11
          let waiting = 0
        else
          let pause = $pause + $chunk
          set pause = "$&pause"
          delete all
          save $saved
          stop after $pause
          resume
        end
      end
      delete all
      save $saved
      let ta = -1
      let tb = -1
      if found > 4.5
        meas tran ta when v(fb)=$vmid rise=1 td=$tdel
        meas tran tb when v(fb)=$vmid rise=5 td=$tdel
      end
      let fx = 0
      if ta > 0 and tb > ta
        let fx = 4/(tb - ta)
      end
      set fx = "$&fx"
      destroy $curplot
      setplot $keep
      if point = 0
        let flo = $fx
      else
        let fhi = $fx
      end
      let point = point + 1
    end
    echo "select bench: band $&band from $&flo to $&fhi Hz"
    let tries = tries + 1
    if fhi > 0 and fgoal > fhi and band < 3
      let band = band + 1
    else
      if flo > 0 and fgoal < flo and band > 0
        let band = band - 1
      else
        let tries = 4
        if flo > 0 and fhi > flo
          let fitted = 1
        end
      end
    end
  end
  if fitted = 0
    echo "select bench: no band reaches $target MHz"
    let bad = bad + 1
    continue
  end
  let vset = $vlo + ($vhi - $vlo)*ln(fgoal/flo)/ln(fhi/flo)

  * refine once between the fitted point and the end on the target's side
  set vset = "$&vset"
  alterparam vc=$vset
  alter vctl dc = param($vset)
  let tend = tdel + 5.5/flo
  let tend = 2e-11*ceil(tend/2e-11)
  if tend < tstop
    set tend = "$&tend"
  else
    set tend = $tstop
  end
  * pause until fb's fifth rise after the wait
  let pause = ceil((tdel + 3/fgoal)/20e-12)
  set pause = "$&pause"
  stop after $pause
  tran 20p $tend 0 20p
  let waiting = 1
  while waiting > 0
    let count = length(time)
    let high = v(fb) gt $vmid
    let found = mean(((high[1,count-1] - high[0,count-2]) gt 0.5)*(time[0,count-2] gt $tdel))*(count-1)
    if found > 4.5 or count < $pause or time[count-1] > $tend - 1e-11
      let waiting = 0
    else
      let pause = $pause + $chunk
      set pause = "$&pause"
      delete all
      save $saved
      stop after $pause
      resume
    end
  end
  delete all
  save $saved
  let ta = -1
  let tb = -1
  if found > 4.5
    meas tran ta when v(fb)=$vmid rise=1 td=$tdel
    meas tran tb when v(fb)=$vmid rise=5 td=$tdel
  end
  let fx = 0
  if ta > 0 and tb > ta
    let fx = 4/(tb - ta)
  end
  set fx = "$&fx"
  destroy $curplot
  setplot $keep
  let fmid = $fx
  let vfit = vset
  if fmid > 0
    if fgoal < fmid
      let vset = $vlo + (vfit - $vlo)*ln(fgoal/flo)/ln(fmid/flo)
    else
      let vset = vfit + ($vhi - vfit)*ln(fgoal/fmid)/ln(fhi/fmid)
    end
  end
  if vset < $vlo
    let vset = $vlo
  end
  if vset > $vhi
    let vset = $vhi
  end
  set vset = "$&vset"
  alterparam vc=$vset
  alter vctl dc = param($vset)
  echo "select bench: band $&band vctrl $vset V"

  * Free run with the divider counting: fb's own rise inside the first two
  * PFD windows gives N whole periods and where the first window falls. A
  * glitch on sel while the divider leaves its start state is skipped.
  let tstep = 1e-12*floor(1e12/(60*fgoal))
  set tstep = "$&tstep"
  let tstop = 1.5e-9 + (2*$n + 5)/fgoal
  let tstop = tstep*ceil(tstop/tstep)
  set tstop = "$&tstop"
  let chunk = ceil(0.5/(fgoal*tstep))
  set chunk = "$&chunk"
  * pause until fb rises in the second window
  let pause = ceil((3e-9 + $n/fgoal)/tstep)
  set pause = "$&pause"
  stop after $pause
  tran $tstep $tstop 0 $tstep
  let waiting = 1
  while waiting > 0
    let count = length(time)
    let high = v(sel) gt $vmid
    let windows = mean(((high[1,count-1] - high[0,count-2]) gt 0.5)*(time[0,count-2] gt 3e-9))*(count-1)
    let found = 0
    if windows > 1.5
      meas tran w2 when v(sel)=$vmid rise=2 td=3n
      let high = v(fb) gt $vmid
      let found = mean(((high[1,count-1] - high[0,count-2]) gt 0.5)*(time[0,count-2] gt w2))*(count-1)
    end
    if found > 0.5 or count < $pause or time[count-1] > $tstop - 1e-12
      let waiting = 0
    else
      let pause = $pause + $chunk
      set pause = "$&pause"
      delete all
      save $saved
      stop after $pause
      resume
    end
  end
  delete all
  save $saved
  let w1 = -1
  let w2 = -1
  let f1 = -1
  let f2 = -1
  if found > 0.5
    meas tran w1 when v(sel)=$vmid rise=1 td=3n
    meas tran w2 when v(sel)=$vmid rise=2 td=3n
  end
  if w1 > 0 and w2 > w1
    meas tran f1 when v(fb)=$vmid rise=1 from=$&w1
    meas tran f2 when v(fb)=$vmid rise=1 from=$&w2
  end
  set f1 = "$&f1"
  set f2 = "$&f2"
  destroy $curplot
  setplot $keep
  let f1 = $f1
  let f2 = $f2
  if f1 <= 0 or f2 <= f1
    echo "select bench: no PFD window in the free run at $target MHz"
    let bad = bad + 1
    continue
  end
  let cycle = f2 - f1
  let fring = $n/cycle/1e6
  echo "select bench: free run $&fring MHz"

  * Calibrate: inject two reference cycles of N free periods each, and take
  * how far the second reference edge lands after fb's own Nth rise. The
  * first guess adds the replica's two starved stages, a fifth of a period.
  let ref_delay = 40e-12 + cycle/$n/5
  let t1 = f1 - ref_delay
  let t2 = t1 + cycle
  set t1 = "$&t1"
  set t2 = "$&t2"
  let half_cycle = 1e-11*floor(cycle/2/1e-11)
  set half_cycle = "$&half_cycle"
  alterparam inject=1
  alterparam width=$half_cycle
  alterparam r1=$t1
  alterparam r2=$t2
  alterparam a1=1
  alterparam a2=1
  reset
  let tstop = t2 + 3/fgoal
  let tstop = tstep*ceil(tstop/tstep)
  set tstop = "$&tstop"
  * pause until fb's own rise and the second reference edge are in
  let pause = ceil(t2/tstep)
  set pause = "$&pause"
  stop after $pause
  tran $tstep $tstop 0 $tstep
  let waiting = 1
  while waiting > 0
    let count = length(time)
    let high = v(sel) gt $vmid
    let windows = mean(((high[1,count-1] - high[0,count-2]) gt 0.5)*(time[0,count-2] gt 3e-9))*(count-1)
    let high = v(ref_rep) gt $vmid
    let edges = mean(((high[1,count-1] - high[0,count-2]) gt 0.5)*(time[0,count-2] gt 3e-9))*(count-1)
    let found = 0
    if windows > 1.5 and edges > 1.5
      meas tran w when v(sel)=$vmid rise=2 td=3n
      let high = v(fb) gt $vmid
      let found = mean(((high[1,count-1] - high[0,count-2]) gt 0.5)*(time[0,count-2] gt w))*(count-1)
    end
    if found > 0.5 or count < $pause or time[count-1] > $tstop - 1e-12
      let waiting = 0
    else
      let pause = $pause + $chunk
      set pause = "$&pause"
      delete all
      save $saved
      stop after $pause
      resume
    end
  end
  delete all
  save $saved
  let w = -1
  let fown = -1
  let rin = -1
  if found > 0.5
    meas tran w when v(sel)=$vmid rise=2 td=3n
  end
  if w > 0
    meas tran fown when v(fb)=$vmid rise=1 from=$&w
    meas tran rin when v(ref_rep)=$vmid rise=2 td=3n
  end
  set fown = "$&fown"
  set rin = "$&rin"
  destroy $curplot
  setplot $keep
  let fown = $fown
  let rin = $rin
  if fown <= 0 or rin <= 0
    echo "select bench: calibration run failed at $target MHz"
    let bad = bad + 1
    continue
  end
  let offset = rin - fown
  echo "select bench: reference lands $&offset s after fb at nominal period"

  * Reference cycles: entry, twice on time, t_inj early, on time, t_inj late,
  * on time, one pulse removed, and the cycle after it. Each moved edge
  * follows an edge on time, because the period after an injected edge
  * depends on where that edge fell.
  let step = cycle - offset
  let t2 = t1 + step
  let t3 = t2 + step
  let t4 = t3 + step - $tinj
  let t5 = t4 + step + $tinj
  let t6 = t5 + step + $tinj
  let t7 = t6 + step - $tinj
  let t8 = t7 + step
  let t9 = t8 + step
  set t2 = "$&t2"
  set t3 = "$&t3"
  set t4 = "$&t4"
  set t5 = "$&t5"
  set t6 = "$&t6"
  set t7 = "$&t7"
  set t8 = "$&t8"
  set t9 = "$&t9"
  alterparam r2=$t2
  alterparam r3=$t3
  alterparam r4=$t4
  alterparam r5=$t5
  alterparam r6=$t6
  alterparam r7=$t7
  alterparam r8=$t8
  alterparam r9=$t9
  alterparam a3=1
  alterparam a4=1
  alterparam a5=1
  alterparam a6=1
  alterparam a7=1
  alterparam a8=0
  alterparam a9=1
  reset

  * Run past pulse 9's fall, because a pulse that arrives while the ring is
  * still late from the removed one can set the select with the reference
  * high and hold the ring until the reference falls.
  let tstop = t9 + $half_cycle + 3/fgoal
  let tstop = tstep*ceil(tstop/tstep)
  set tstop = "$&tstop"
  tran $tstep $tstop 0 $tstep
  set wr_singlescale
  set wr_vecnames
  wrdata select_{$target}.txt v(fb) v(ref_rep) v(xring.n5) v(xring.n1) v(xring.sel) v(xring.selb) v(sel) v(mux_sel)
  echo "$target $t1 $t2 $t3 $t4 $t5 $t6 $t7 $t8 $t9 $n $tinj $vs" > select_{$target}.cases
  destroy $curplot
  setplot $keep
end

if bad > 0
  echo "select bench: $&bad runs failed"
  quit 1
end
.endc
.end
