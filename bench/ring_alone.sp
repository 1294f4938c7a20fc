* treeclock ring bench, ring alone

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/tc_ring.spice
.option method=trap klu noopiter
* Plain Newton never finds the operating point here and gives up after 100 iterations,
* so noopiter goes straight to gmin stepping, which reaches the same point.

* supply, control and band select
vsup vdd 0 {vdd}
vgnd vss 0 0
vctl vctrl 0 0.9
vb0 band0 0 0
vb1 band1 0 0

* bias from a bench sink at the 10 uA that tc_bias gives at tt
ibias_src ibias 0 10u

* reference held low, select held high for 0.5 ns to start the ring from a known state
* A select latch set by that pulse while the reference is high would hold n5 low and park
* the ring, so the reference is held low, and a set latch lets go through its starved clear.
vref_src refd 0 {vdd}
vsel_src seld 0 pwl(0 0 0.5n 0 0.55n {vdd})
xrn ref refd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp ref refd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn mux_sel seld vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp mux_sel seld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ref ref vss 8f
cw_mux_sel mux_sel vss 3f

xring vdd vss vctrl band0 band1 ref mux_sel fb tap out icp_ref ibias ref_rep tc_ring
cw_vctrl vctrl vss 5f

* PFD input gates on fb and ref_rep, enable side open
xfn1 fbg fb fbm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn2 fbm vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfp1 fbg fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfp2 fbg vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_fb fb vss 3f
cfbg fbg vss 2f
xrgn1 refg ref_rep refm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrgn2 refm vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrgp1 refg ref_rep vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrgp2 refg vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_ref_rep ref_rep vss 3f
crefg refg vss 2f

* divider input on tap
xtn tapg tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtp tapg tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_tap tap vss 3f
ctapg tapg vss 2f

* divider clock, output buffer input and spare gate on out, about 15 fF
xon1 og1 out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xop1 og1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xon2 og2 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop2 og2 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon3 og3 out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xop3 og3 out vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_out out vss 5f
cog1 og1 vss 2f
cog2 og2 vss 2f
cog3 og3 vss 2f

* charge pump reference diode on icp_ref
vicp icpd icp_ref 0
xcp icpd icpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_icp_ref icp_ref vss 3f

.control
set num_threads=1
save fb ref_rep vdd vicp#branch
op
let supply = v(vdd)
set vs = "$&supply"
let half = supply/2
set vmid = "$&half"
destroy $curplot

* sweep bands and DAC taps
* Unless sweep_all is set, only the end taps of each band are timed, then the lock band's
* taps that bracket 750 MHz, found by halving. The loop decks set it and may give a plan
* of the 64 codes: 2 times a code, 1 takes only its pump current, 0 leaves it out.
set sweep_all = 0
setplot new
set tab = $curplot
let ftab = 0*vector(64)
let itab = 0*vector(64)
let plan = 2 + 0*vector(64)
let vtab = vector(16)
let k = 0
while k < 16
  let vtab[k] = (0.22 + k*0.56/15)*$vs
  let k = k + 1
end
let bad = 0
let fband = 0
let fprev = 0
let lock_f = 750
let halving = 0
let low = 0
let high = 15
let b = 0
let k = 0
let sweeping = 1
while sweeping > 0
  let j = 16*b + k
  let mode = 2
  if $sweep_all > 0
    let mode = plan[j]
  end
  let b0 = $vs*(b - 2*floor(b/2))
  let b1 = $vs*floor(b/2)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  let vc = vtab[k]
  alter vctl dc = $&vc

  * take the pump current from the operating point
  * It lies within 9 ppm of the mean over a timed period at every code at tt.
  if mode = 1
    op
    let ia = i(vicp)*1e6
    set ix = "$&ia"
    destroy $curplot
    setplot $tab
    let icp = $ix
    let itab[j] = icp
    if icp <= 0
      let bad = bad + 1
    end
    echo "band $&b tap $&k vctrl $&vc icp_ua $&icp"
  end

  if mode = 2
    * Start every code from its own operating point. After a step of vctrl or of the band
    * the V-to-I and the starving bias took 10 to 15 ns to settle, and a start from the
    * operating point settles in a few periods. At ss band 0 tap 0 the fifth period after
    * the start was still 0.2% long. The run pauses near each rise of fb from the sixth
    * on, and the first period within 0.05% of the one before it is timed, from the fifth
    * to the seventh. The pauses are set by a count of time points, because a pause set by
    * a time puts a breakpoint there. Rises are counted before they are measured, because
    * a failed measure voids the run.
    let period = 2e-9
    if fprev > 0
      let period = 1/(fprev*1e6)
    end
    let count = ceil((0.5e-9 + 5.1*period)/1e-11)
    let grow = ceil(0.25*period/1e-11)
    set count = "$&count"
    set grow = "$&grow"
    delete all
    stop after $count
    tran 10p 100n
    let edge = 4
    let ta = -1
    let tb = -1
    let before = -1
    let last = -1
    let going = 1
    while going > 0
      let points = length(time)
      let final = points - 1
      let previous = points - 2
      let up = v(fb) gt $vmid
      let ahead = up[1,$&final]
      let behind = up[0,$&previous]
      let started = time[1,$&final] gt 0.5e-9
      let rising = (ahead gt behind)*started
      let found = mean(rising)*length(rising)
      let tx = -1
      if found >= edge
        meas tran tx when v(fb)=$vmid rise=$&edge td=0.5n
      end
      if tx > 0
        if edge >= 6
          let newer = tx - last
          let older = last - before
          if abs(newer - older) <= 5e-4*newer or edge >= 8
            let ta = last
            let tb = tx
            let going = 0
          end
        end
        let before = last
        let last = tx
        let edge = edge + 1
      else
        if time[final] > 99.9e-9
          let going = 0
        else
          let count = points + $grow
          set count = "$&count"
          delete all
          stop after $count
          resume
        end
      end
    end
    let ia = 0
    if ta > 0 and tb > ta
      meas tran ia avg i(vicp) from=$&ta to=$&tb
    end
    let fx = 0
    if ta > 0 and tb > ta
      let fx = 1/(tb - ta)/1e6
    end
    let ix = ia*1e6
    set fx = "$&fx"
    set ix = "$&ix"
    destroy $curplot
    setplot $tab
    let freq = $fx
    let icp = $ix

    let ftab[j] = freq
    let itab[j] = icp
    if freq <= 0 or icp <= 0
      let bad = bad + 1
    end
    let fprev = freq
    if k = 0
      let fband = freq
    end
    echo "band $&b tap $&k vctrl $&vc f_mhz $&freq icp_ua $&icp"
  end

  * pick the next code
  if $sweep_all > 0
    let k = k + 1
    if k = 16
      let k = 0
      let b = b + 1
      let fprev = fband
    end
    if b = 4
      let sweeping = 0
    end
  else
    if halving > 0
      if freq > lock_f
        let high = k
      else
        let low = k
      end
      if freq <= 0
        let high = low
      end
    else
      if k = 0
        let k = 15
      else
        let k = 0
        let b = b + 1
        let fprev = fband
      end
      if b = 4
        let sweeping = 0
        let lock_band = -1
        let e = 0
        while e < 4
          if ftab[16*e] > 0 and ftab[16*e] < lock_f
            let lock_band = e
          end
          let e = e + 1
        end
        if lock_band >= 0
          if ftab[16*lock_band + 15] > lock_f
            let halving = 1
            let sweeping = 1
            let b = lock_band
          end
        end
      end
    end
    if halving > 0
      if high - low > 1
        let k = floor((low + high)/2)
        let fprev = ftab[16*b + low]
      else
        let sweeping = 0
      end
    end
  end
end

* count the codes left untimed
let untimed = 0
if $sweep_all > 0
  let j = 0
  while j < 64
    if plan[j] < 2
      let untimed = untimed + 1
    end
    let j = j + 1
  end
end
if untimed > 0
  echo "partial sweep: $&untimed codes untimed, so no band figures"
end

* report band ends
if untimed = 0
  let fbot = vector(4)
  let ftop = vector(4)
  let b = 0
  while b < 4
    let fbot[b] = ftab[16*b]
    let ftop[b] = ftab[16*b + 15]
    let b = b + 1
  end
  let f_low_mhz = fbot[0]
  let f_high_mhz = ftop[3]
  echo "f_low_mhz = $&f_low_mhz"
  echo "f_high_mhz = $&f_high_mhz"
  let f_b0_low_mhz = fbot[0]
  let f_b0_high_mhz = ftop[0]
  let f_b1_low_mhz = fbot[1]
  let f_b1_high_mhz = ftop[1]
  let f_b2_low_mhz = fbot[2]
  let f_b2_high_mhz = ftop[2]
  let f_b3_low_mhz = fbot[3]
  let f_b3_high_mhz = ftop[3]
  echo "f_b0_low_mhz = $&f_b0_low_mhz"
  echo "f_b0_high_mhz = $&f_b0_high_mhz"
  echo "f_b1_low_mhz = $&f_b1_low_mhz"
  echo "f_b1_high_mhz = $&f_b1_high_mhz"
  echo "f_b2_low_mhz = $&f_b2_low_mhz"
  echo "f_b2_high_mhz = $&f_b2_high_mhz"
  echo "f_b3_low_mhz = $&f_b3_low_mhz"
  echo "f_b3_high_mhz = $&f_b3_high_mhz"

  * report overlap of adjacent bands
  let band_ratio_min = 1e9
  let b = 0
  while b < 3
    let overlap_pct = 0
    let span = ftop[b] - fbot[b]
    if span > 0
      let overlap_pct = (ftop[b] - fbot[b+1])/span*100
    end
    echo "overlap_pct = $&overlap_pct"
    let ratio = 0
    if fbot[b+1] > 0
      let ratio = ftop[b]/fbot[b+1]
    end
    if ratio < band_ratio_min
      let band_ratio_min = ratio
    end
    let b = b + 1
  end
  echo "band_ratio_min = $&band_ratio_min"

  * report pump current times normalised gain between neighbouring taps
  if $sweep_all > 0
    let icp_kn_min_uav = 1e9
    let icp_kn_max_uav = 0
    let kn_min_per_v = 1e9
    let kn_max_per_v = 0
    let b = 0
    while b < 4
      let k = 0
      while k < 15
        let j = 16*b + k
        let product = 0
        if ftab[j] > 0 and ftab[j+1] > 0
          let kn = ln(ftab[j+1]/ftab[j])/(vtab[k+1] - vtab[k])
          let product = kn*(itab[j] + itab[j+1])/2
          if kn < kn_min_per_v
            let kn_min_per_v = kn
          end
          if kn > kn_max_per_v
            let kn_max_per_v = kn
          end
        end
        if product < icp_kn_min_uav
          let icp_kn_min_uav = product
        end
        if product > icp_kn_max_uav
          let icp_kn_max_uav = product
        end
        let k = k + 1
      end
      let b = b + 1
    end
    echo "icp_kn_min_uav = $&icp_kn_min_uav"
    echo "icp_kn_max_uav = $&icp_kn_max_uav"
    echo "kn_min_per_v = $&kn_min_per_v"
    echo "kn_max_per_v = $&kn_max_per_v"
  end
  let icp_low_ua = itab[0]
  let icp_high_ua = itab[15]
  echo "icp_low_ua = $&icp_low_ua"
  echo "icp_high_ua = $&icp_high_ua"
end
echo "failed_points = $&bad"

* find the 750 MHz lock point
* The SAR keeps the highest band whose bottom tap runs below the target, and the control
* voltage is interpolated in ln f between the two taps around it. The loop decks read only
* the table, so their sweeps skip the run.
set lock_note = "no 750 MHz lock point in the ring table"
let lock_band = -1
let b = 0
while b < 4
  if ftab[16*b] > 0 and ftab[16*b] < lock_f
    let lock_band = b
  end
  let b = b + 1
end
if $sweep_all > 0
  set lock_note = "not measured in a sweep for the loop decks"
  let lock_band = -1
end
let lock_vc = -1
if lock_band >= 0
  let k = 0
  while k < 15
    let j = 16*lock_band + k
    if ftab[j] > 0 and ftab[j] <= lock_f and ftab[j+1] > lock_f
      let lock_vc = vtab[k] + (vtab[k+1] - vtab[k])*ln(lock_f/ftab[j])/ln(ftab[j+1]/ftab[j])
    end
    let k = k + 1
  end
end

* run there with a 50 MHz reference
* Injection stays off. The bench inverter gives ref a real edge, and ref_rep falls near
* 5, 25 and 45 ns. The bias has settled by 12 ns, where the count starts.
if lock_vc > 0
  echo "lock_band = $&lock_band"
  echo "lock_vctrl = $&lock_vc"
  let b0 = $vs*(lock_band - 2*floor(lock_band/2))
  let b1 = $vs*floor(lock_band/2)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vctl dc = $&lock_vc
  alter @vref_src[pulse] = [ 0 $vs 5n 100p 100p 9.9n 20n ]
  set lock_mhz = "$&lock_f"
  delete all
  tran 10p 51n

  * measure periods against the reference level
  * Periods that hold a reference edge, and the one after each, leave the plateaus. The
  * worst at an edge is taken against the mean of both plateaus for the period that holds
  * it and against the new level's plateau for the one after.
  let count = floor(38e-9*$lock_mhz*1e6)
  let rises = vector(count)
  let missing = 0
  let k = 0
  while k < count
    let n = k + 1
    let tx = -1
    meas tran tx when v(fb)=$vmid rise=$&n td=12n
    if tx <= 0
      let missing = missing + 1
    end
    let rises[k] = tx
    let k = k + 1
  end
  let ref_rise1 = -1
  let ref_rise2 = -1
  let ref_fall1 = -1
  let ref_fall2 = -1
  meas tran ref_rise1 when v(ref_rep)=$vmid rise=1 td=12n
  meas tran ref_rise2 when v(ref_rep)=$vmid rise=2 td=12n
  meas tran ref_fall1 when v(ref_rep)=$vmid fall=1 td=12n
  meas tran ref_fall2 when v(ref_rep)=$vmid fall=2 td=12n
  let edges = vector(4)
  let edges[0] = ref_rise1
  let edges[1] = ref_fall1
  let edges[2] = ref_rise2
  let edges[3] = ref_fall2
  let e = 0
  while e < 4
    if edges[e] <= 0
      let missing = missing + 1
    end
    let e = e + 1
  end
  let kinds = vector(count)
  let levels = vector(count)
  let periods = vector(count)
  let sum_high = 0
  let sum_low = 0
  let n_high = 0
  let n_low = 0
  let k = 0
  while k < count - 1
    let periods[k] = rises[k+1] - rises[k]
    let kinds[k] = 0
    let levels[k] = -1
    let e = 0
    while e < 4
      if edges[e] > rises[k] and edges[e] <= rises[k+1]
        let kinds[k] = 1 + e - 2*floor(e/2)
      end
      if edges[e] <= rises[k]
        let levels[k] = 1 - (e - 2*floor(e/2))
      end
      let e = e + 1
    end
    if k > 0
      if kinds[k] = 0 and kinds[k-1] > 0 and kinds[k-1] < 3
        let kinds[k] = kinds[k-1] + 2
      end
    end
    if kinds[k] = 0 and levels[k] = 1
      let sum_high = sum_high + periods[k]
      let n_high = n_high + 1
    end
    if kinds[k] = 0 and levels[k] = 0
      let sum_low = sum_low + periods[k]
      let n_low = n_low + 1
    end
    let k = k + 1
  end

  if n_high >= 3 and n_low >= 3 and missing = 0
    let period_high = sum_high/n_high
    let period_low = sum_low/n_low
    let period_mean = (period_high + period_low)/2
    let ref_level_pct = 100*abs(period_high - period_low)/period_mean
    let ref_fall_ps = 0
    let ref_rise_ps = 0
    let k = 0
    while k < count - 1
      let deviation = 0
      if kinds[k] = 1 or kinds[k] = 2
        let deviation = abs(periods[k] - period_mean)*1e12
      end
      if kinds[k] = 3
        let deviation = abs(periods[k] - period_high)*1e12
      end
      if kinds[k] = 4
        let deviation = abs(periods[k] - period_low)*1e12
      end
      if kinds[k] = 1 or kinds[k] = 3
        if deviation > ref_rise_ps
          let ref_rise_ps = deviation
        end
      end
      if kinds[k] = 2 or kinds[k] = 4
        if deviation > ref_fall_ps
          let ref_fall_ps = deviation
        end
      end
      let k = k + 1
    end
    let high_ps = period_high*1e12
    let low_ps = period_low*1e12
    echo "period_ref_high_ps = $&high_ps"
    echo "period_ref_low_ps = $&low_ps"
    echo "ref_level_pct = $&ref_level_pct"
    echo "ref_fall_ps = $&ref_fall_ps"
    echo "ref_rise_ps = $&ref_rise_ps"
  else
    echo "reference level: $&missing edges missing, $&n_high high and $&n_low low plateau periods"
  end
else
  echo "reference level: $lock_note"
end
.endc
.end
