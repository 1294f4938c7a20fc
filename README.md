# treeclock

treeclock is a multiplying DLL for SKY130 at 1.8 V. It is the fabric clock of a network-on-chip switch die and multiplies a 50 MHz reference by an integer N from 10 to 15, so it drives 500 to 750 MHz into the clock spine. A five-stage current-starved ring runs at N times the reference. A frequency comparator and a 6-bit successive-approximation register choose one of four ring bands and a DAC voltage, a charge pump pulls the ring in, and then the reference edge is injected into the ring once every reference cycle. The output stays gated until lock.

```
 ref ──┬─────────────────┬───────────────────────────────────┐
       │                 │                                   │ ref (injected)
       ▼                 ▼                                   ▼
   ┌────────┐ up,dn  ┌──────┐ vctrl ┌──────────────────────────────┐ ring ┌────────┐
   │  PFD   ├───────►│  CP  ├──┬───►│ ring: forced V-to-I, 4 bands,├─────►│ outbuf ├──► clk_out
   │ fb gate│        │ +rep │  │    │ 4 starved inverters + mux    │      │ + gate │   (200 fF)
   └───▲────┘        └──▲───┘  │    └──┬──────┬──────────▲─────────┘      └───▲────┘
       │ fb, sel        │icp  R, C2    │ fb   │ tap      │ mux_sel           │ oe
       │                │   C1 (vint)  │      ▼          │                   │
       └────────────────┼──── T-switch ◄─ DAC ┌──────────┴───────────────────┴──┐
                        │               rails │ TSPC ÷N: sel, divclk, retiming  │◄── ring
                   ┌────┴─────┐               └─────────────────────────────────┘
                   │ bias     │   ┌──────────────────────────────────────────────┐
                   │ (β-mult) │   │ logic (ref domain): sequencer, FC + SAR,     │
                   └──────────┘   │ fallback stepper, lock detector, registers   │
                                  └──────────────────────────────────────────────┘
```

## Results

Unless a paragraph names another run, every figure below comes from the clean-clone run of `.ci/run` on commit 79a029e (the sign-off of `signoff/treeclock.toml` and `signoff/tc_ring.toml` inside `make test`), which ended in SIGNOFF OPEN for both configurations with all three planted faults caught. Schematic figures come from transistor simulations with junction areas and estimated wire loads. Model figures come from the behavioural loop that the model bench fits to the blocks at the same corner, and the random jitter is an estimate. The ring has not been drawn yet, so no figure is extracted. Everything that fails is on the pending list, `signoff/pending`, with its reason.

### Ring and model

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest output, MHz (`f_low_mhz`) | 254.9 | 229.9 | 286.9 | at most 480 | ring bench, schematic |
| highest output, MHz (`f_high_mhz`) | 1216.6 | 1010.5 | 1530.1 | at least 780 | ring bench, schematic |
| smallest band overlap, % (`overlap_pct`) | 75.2 | 72.3 | 76.4 | at least 10 | ring bench, schematic |
| smallest band top over next bottom (`band_ratio_min`) | 1.70 | 1.61 | 1.78 | | ring bench, schematic |
| smallest I_cp·k_n, µA/V (`icp_kn_min_uav`) | 7.68 | 6.28 | 9.59 | | loop bench's ring sweep, schematic |
| period change between reference levels, injection off, % (`ref_level_pct`) | 0.023 | 0.014 | 0.056 | at most 0.1 | ring bench, schematic |
| period change at the reference's fall, injection off, ps (`ref_fall_ps`) | 0.75 | 0.60 | 1.08 | at most 3 | ring bench, schematic |
| SAR lock from reset, worst N, µs (`sar_lock_us`) | 10.73 | 10.19 | 10.23 | at most 15 | model bench, model |
| fallback lock from reset, µs (`fallback_lock_us`) | 5.67 | 7.23 | 3.59 | at most 40 | model bench, model |
| loop bandwidth, smallest and largest, MHz (`bw_mhz`) | 1.37, 1.85 | 1.37, 1.89 | 1.40, 1.88 | 0.8 to 3 | model bench, model |
| phase margin, smallest, degrees (`pm_deg`) | 62.9 | 61.5 | 62.0 | at least 55 | model bench, model |
| random jitter at 750 MHz, 10 kHz to 25 MHz, ps rms (`rj_ps`) | 5.40 | 4.34 | 7.57 | at most 9 at ss | model bench, estimate |
| jitter-power figure of merit, dB (`rj_estimate_fom_db`) | -218.8 | -221.0 | -215.6 | | model bench, estimate |
| hand-over settings without lock, of 8 (`handover_misses`) | 0 | 0 | 0 | | model bench, model |

Both lock times include the sequencer's wait of 48 reference cycles (about 1 µs) for the bias after reset release. The loop equations judge the injection-off loop at every N from 10 to 15, at the SAR's final code and at the lock points of the SAR's and the fallback's bands. The jitter estimate combines the ring's impulse sensitivity from 31 charge kicks with .noise at the cycle's bias points, and it weights each source by the time-averaged spectrum of the reset that injection makes once a reference cycle, integrated from exactly 10 kHz to exactly 25 MHz. At ss its 4.34 ps is split into 3.43 ps from the V-to-I and band mirrors, 2.13 ps from the ring stages, 1.48 ps from tc_bias, 0.55 ps from the filter resistor and 0.22 ps from the pump, so the stretch goal of 7 ps is met as well. The figure of merit takes the whole loop's supply power at 750 MHz (4.23 mW at ss), summed from the model bench's own block runs. The document *Loop model* describes the fits, the equations and the estimate.

The hand-over sweep drives the lowest and highest lock points in manual mode and moves the reference by a quarter period at a time at the first comparison. Since the model's rail comparators trip half a DAC step outside the end taps, as the transistor DAC's do, every setting locks at every corner.

### Closed loop

The closed loop is judged by the specification's two-run split, because the whole pull-in on transistors takes more than 30 minutes a corner. The settling run takes the ring and divider as models fitted to the ring bench at that corner, keeps every other block as transistors and runs the logic through d_cosim. It starts from the code that the SAR would reach, with the worst hand-over error that the frequency comparator lets through (6.25% fast) and a 1 ns reference phase step that adds to it, and it stops 20 reference cycles after the lock flag rises.

The transistor cycles run after it on transistors alone, started in lock with injection on. One alignment run places the reference on the divider's first window and the divider's release half a ring period from its sampling clock. Search runs of five reference cycles then find the vint at which the filter takes no net charge over a reference cycle with injection on. The zero must lie between two runs whose drifts differ in sign, and it is never extrapolated. One lock run holds that point at 100 steps a ring cycle, judges the spur, the power and every ring period over its last 10 reference cycles, and then moves the reference 100 ps late and back. The pump must correct each step with the sign of that cycle's own phase error. `locked` is 1 only when the settling run locks and holds, and the transistor cycles count exactly N ring cycles in every reference cycle, inject on every reference edge and correct both steps with the right sign.

The ring's select is a latch in tc_ring. It is armed on fb's (N-1)th rise while the divider's mux_sel is high and set on fb's next fall, but only while the reference replica (ref_rep) is low, so a reference that leads by more than half a period is not injected in that cycle. It is cleared once fb is high and the injected edge has reached n1, after fb has been high for about 3T/10 through a starved delay, or once the whole ring has settled at a high reference's level, so that no reference phase can hold the ring. The mux's select devices sit next to n5 in both branches, each branch has its own starving pair, and the reference reaches the PFD and the mux through a two-stage replica of ring stages 3 and 4 with loads equal to fb's.

`period_error_ps` is the largest deviation of any of the N periods of an injected reference cycle from their mean, and the bench log prints every period of each cycle on a `period_pattern` line. At tt the last cycle reads 1340.1, 1316.2 and then 1333.4 to 1334.4 ps thirteen times, and at ss 1383.6, 1323.3 and then 1329.6 to 1330.7 ps. The first period after the injected edge is long at ss and ff, because n5 rises late after the injected edge. At tt the bench's worst deviation, 75.1 ps, comes from the first cycles after the start, where fb's error still swings.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lock (`locked`) | 1 | 1 | 0 | 1 | loop bench, both runs |
| lock flag after reset, µs | 4.25 | 4.75 | 3.79 | | loop bench, settling run |
| phase error over the last 10 cycles, ps (`phase_error_ps`) | 0.8 | 8.1 | 11.2 | | loop bench, settling run |
| transistor cycles held in lock with injection (`cycles_held`) | 1 | 1 | 1 | | loop bench, transistor cycles |
| corrections of the right sign (`cycles_sign_right`) | 1 | 1 | 1 | | loop bench, transistor cycles |
| largest period deviation in an injected cycle, ps (`period_error_ps`) | 75.1 | 62.0 | 134.8 | at most 20 at tt and ss (plan) | loop bench, transistor cycles |
| reference spur, dBc (`spur_dbc`) | -39.6 | -28.9 | -24.9 | at most -30 at ss | loop bench, transistor cycles |
| supply power at 750 MHz, mW (`power_mw`) | 4.52 | 4.28 | 4.78 | at most 8 at tt | loop bench, transistor cycles |
| select lead before the earlier edge at the mux, ps (`select_lead_ps`) | 384 | 356 | 409 | at least T/8 = 167 (plan) | loop bench, transistor cycles |
| select closing before fb's next fall, ps (`select_close_ps`) | 136 | 133 | 129 | at least 0 (plan) | loop bench, transistor cycles |
| static phase offset, worst of 20 samples, ps (`offset_ps`) | 66.9 | 79.2 | 79.9 | at most 40 | spo bench, schematic, mismatch |

The transistor cycles hold lock with injection at tt and ss. At ff they count 15 ring cycles in every reference cycle with the slip flag low and correct both steps with the right sign, but fb's error alternates by about 125 ps from one cycle to the next and one reference edge falls outside the select window, so `lock_corners` stays on the pending list. The spur meets -30 dBc at tt and misses it by 1.1 dB at ss, the corner where the specification judges it. Three attempts on it are recorded in the document *Design failures*, and the late n5 rise after the injected edge is what is left.

The select bench runs tc_ring with tc_div, the tap taken from the ring itself, at 480 and 780 MHz, with the reference early, on time and late and with one reference pulse removed, at tt, ss and ff and at the two crossings (ss at -40 °C, ff at 125 °C and 1.71 V). The select leads the earlier edge by at least 0.17 T (ss) and closes at least 52.5 ps ahead of fb's next fall. It misses its set-shift row (up to 39.3 ps at ff against 2 ps) and its removed-pulse row (the late edge is up to 0.76 T at ss against 0.5 T, although the ring no longer stops), and at ss and -40 °C it prints no figure, because band 0 at 0.4 V never reaches its fifth fb rise. Those rows are listed.

The static phase offset misses 40 ps at every corner, in 36 of the 60 samples. Four attempts on the pump and PFD are recorded in the document *Design failures*, and none met the row at every corner without raising the jitter estimate, so the pump and PFD are unchanged.

### Logic and faults

The SAR, the frequency comparator, the fallback stepper, the acquisition timer and the register block are built. The logic bench closes the loop around a behavioural core typed from the ring bench at tt and runs 31 cases, among them SAR lock for N = 10 to 15, targets that no band reaches, a stuck PFD pairing, every illegal write, searches that end on DAC code 0 and 15, and the recovery paths: a slip right after the injection request (two searches, then out_of_range), a manual write and a mode change in lock (the output enable must have fallen before the band moves), four separate drifts that each relock, the hand-over at the end of a search, strap values outside 10 to 15, and the bias wait. It reports `failures = 0`, and the Icarus reset test reports `reset_unknowns = 0`. The straps are taken once after reset release, and a value outside 10 to 15 sets bad_write and leaves N at 10.

| planted fault | slip | caught by |
|---|---|---|
| `sar_keeps_higher` | the SAR keeps the trial bit when the comparator answers higher | `logic_bench` |
| `pump_mirror_ratio` | the pump's reference diode drawn at twice the width of its copies | `fits_loop_bandwidth` |
| `ring_bias_diode_wide` | the ring's starving-bias diode drawn at twice its width | `range_high` |

The ring also has its own configuration of kind analog, `signoff/tc_ring.toml`, with its ring bench on tc_ring alone (`bench/ring_alone.sp`, bias from a bench current). Its layout key is empty until the ring is drawn, so DRC, LVS and extraction are only noted, and its rows stay pending although the schematic ring meets them (worst range_high 1008.1 MHz, ref_level 0.0555% and ref_fall_step 1.12 ps).

The PFD and pump testbench, `bench/pfd_cp.sp` (run by `make blocks`), still misses `dn_lag_ok` at ss, where UP minus DN overshoots a lagging fb by 46 to 64 ps, and a new enable case shows that an enable released 250 to 450 ps ahead of an edge pair at tt holds one output for a whole reference period (`signoff sim bench/blocks.toml pfd_cp` on branch commit 164b2b1). Both causes are written in the document *Design failures*, and both misses are listed. The rail comparators' thresholds lie half a DAC step (33.6 mV at 1.8 V) outside the end taps, with offsets of 4.59 and 4.76 mV rms under 20 mismatch samples at tt (branch commit afabc71).

The whole pull-in on transistors (`make loop-full`) has not been run to the end, so its lock result is not recorded yet. This CI run took 29.5 minutes of wall time on 8 cores and 8,873 s of user and system time, inside the plan's 45 minutes and 9,000 s, but with no room yet for the ripple bench, the flow and the drawn ring's checks. Pinned to two cores, the same tree took 86 minutes and 9,988 s, inside CI's 120 minutes but over 9,000 s. The document *Bench CPU time* gives each bench's share.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Tcl 8.6 with its tcltest package, a Python 3 with NumPy named by `$PYTHON_EXE` (the jitter estimate), and `signoff`, the project's sign-off tool. `signoff` judges every figure against the specification's limits. Only a run whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the logic's d_cosim library and the Verilog-A ring model |
| `make loop` | runs the closed transistor loop at the typical corner (22 minutes on one core beside the other benches in the CI run, one ngspice run at a time), prints each running deck's simulated time every 30 s and the bench's own lines as they come, and ends by listing the rows that missed. It exits 0 once the run has finished, and non-zero only when a simulation fails |
| `make test` | runs the unit and logic tests and then `signoff run` whole on `signoff/treeclock.toml` and `signoff/tc_ring.toml` (this is what CI runs) |
| `make ring` | runs the ring bench at the typical, slow and fast corners |
| `make logic-test` | runs the logic's Icarus testbenches: frequency comparator, SAR, fallback stepper, the manual path and the reset test |
| `make logic-bench` | runs the closed-loop logic bench around its behavioural core |
| `make blocks` | runs the block testbenches (bias, DAC, output buffer, divider, PFD and pump) at every corner through `bench/blocks.toml`, outside sign-off |
| `make loop-full` | runs the whole pull-in on transistors at the typical corner, with both signs of the reference phase step (slow, over an hour) |
| `make entry` | enters injection from a settled pump-only lock at tt, ss and ff and holds it for 20 reference cycles (transistors, outside sign-off) |

## Repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `tc_core.spice`, which wires them |
| `bench/` | ngspice testbenches and the loop bench with its measurement code |
| `model/` | the Verilog-A ring, the behavioural stand-in blocks, the block fits, the loop equations and the jitter estimate |
| `rtl/`, `tb/` | the SystemVerilog logic and its testbenches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the design failures, the loop model and the bench CPU times |
| `tests/` | unit tests, test cases and fixtures |
