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

Unless a paragraph names another run, every figure below comes from the clean-clone run of `.ci/run` on commit 38a9012 (the sign-off of `signoff/treeclock.toml` and `signoff/tc_ring.toml` inside `make test`), which ended in SIGNOFF OPEN for both configurations with all three planted faults caught. Schematic figures come from transistor simulations with junction areas and estimated wire loads. Model figures come from the behavioural loop that the model bench fits to the blocks at the same corner, and the random jitter is an estimate. The ring has not been drawn yet, so no figure is extracted. Everything that fails is on the pending list, `signoff/pending`, with its reason.

### Ring and model

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest output, MHz (`f_low_mhz`) | 208.5 | 194.2 | 235.3 | at most 480 | ring bench, schematic |
| highest output, MHz (`f_high_mhz`) | 1315.1 | 1098.1 | 1641.4 | at least 780 | ring bench, schematic |
| smallest band overlap, % (`overlap_pct`) | 74.4 | 70.7 | 76.5 | at least 10 | ring bench, schematic |
| smallest band top over next bottom (`band_ratio_min`) | 1.81 | 1.65 | 1.94 | | ring bench, schematic |
| smallest I_cp·k_n, µA/V (`icp_kn_min_uav`) | 9.15 | 6.76 | 11.68 | | model bench's ring sweep, schematic |
| period change between reference levels, injection off, % (`ref_level_pct`) | 0.024 | 0.012 | 0.062 | at most 0.1 | ring bench, schematic |
| period change at the reference's fall, injection off, ps (`ref_fall_ps`) | 0.82 | 0.69 | 1.17 | at most 3 | ring bench, schematic |
| SAR lock from reset, worst N, µs (`sar_lock_us`) | 10.61 | 11.07 | 10.31 | at most 15 | model bench, model |
| fallback lock from reset, µs (`fallback_lock_us`) | 5.51 | 6.93 | 4.47 | at most 40 | model bench, model |
| loop bandwidth, smallest and largest, MHz (`bw_mhz`) | 1.50, 2.04 | 1.49, 1.84 | 1.69, 2.24 | 0.8 to 3 | model bench, model |
| phase margin, smallest, degrees (`pm_deg`) | 62.0 | 61.9 | 61.5 | at least 55 | model bench, model |
| random jitter at 750 MHz, 10 kHz to 25 MHz, ps rms (`rj_ps`) | 5.74 | 5.14 | 6.26 | at most 9 at ss | model bench, estimate |
| jitter-power figure of merit, dB (`rj_estimate_fom_db`) | -218.4 | -219.8 | -217.3 | | model bench, estimate |
| hand-over settings without lock, of 8 (`handover_misses`) | 0 | 0 | 0 | | model bench, model |

Both lock times include the sequencer's wait of 48 reference cycles (about 1 µs) for the bias after reset release. The loop equations judge the injection-off loop at every N from 10 to 15, at the SAR's final code and at the lock points of the SAR's and the fallback's bands. The jitter estimate combines the ring's impulse sensitivity from 31 charge kicks with .noise at the cycle's bias points, and it weights each source by the time-averaged spectrum of the reset that injection makes once a reference cycle, integrated from exactly 10 kHz to exactly 25 MHz. At ss its 5.14 ps is split into 4.18 ps from the V-to-I and band mirrors, 2.19 ps from the ring stages, 1.91 ps from tc_bias, 0.68 ps from the filter resistor and 0.25 ps from the pump, so the stretch goal of 7 ps is met as well. It was 4.34 ps in the CI run of 79a029e, before the starving PMOS were given 1.8 times the leg current (see Closed loop), which made the ring faster at every code, so 750 MHz now lies lower in band 3 and the V-to-I runs at a lower current there. The figure of merit takes the whole loop's supply power at 750 MHz, summed from the model bench's own block runs. The document *Loop model* describes the fits, the equations and the estimate.

The hand-over sweep drives the lowest and highest lock points in manual mode and moves the reference by a quarter period at a time at the first comparison. Since the model's rail comparators trip half a DAC step outside the end taps, as the transistor DAC's do, every setting locks at every corner.

### Closed loop

The closed loop is judged by the specification's two-run split, because the whole pull-in on transistors takes more than 30 minutes a corner. The settling run takes the ring and divider as models fitted to the ring bench at that corner, keeps every other block as transistors and runs the logic through d_cosim. It starts from the code that the SAR would reach, with the worst hand-over error that the frequency comparator lets through (6.25% fast) and a 1 ns reference phase step that adds to it, and it stops 20 reference cycles after the lock flag rises. Through the sequencer's bias wait the bench's reference runs at 4 ns a cycle, because the bench starts the bias at its operating point, so the lock flag rises 672 ns sooner than it would from a cold start. The ring sweep behind the models times only the codes that the SAR reads at N = 15 and the band it ends in.

The transistor cycles run after it on transistors alone, started in lock with injection on. One alignment run places the reference on the divider's first window and the divider's release half a ring period from its sampling clock. Every later run moves vint and vctrl together from there by a charge pulse, and its reference moves by the phase that the ring gains from that step, so fb's first divided edge meets the reference without a start transient. Because the injected loop's integral gain is only about 0.005 a cycle, a lock run keeps nearly all of its start's error. Two short runs of about nine reference cycles at 100 steps a ring cycle therefore come first, the first 0.25% below the lock frequency and the second moved by the first one's drift, and the lock run starts at the zero of their drifts. A search for zero net charge with shorter runs is made only when a short run loses the reference from the mux window. The lock run's own drift over the static slope of drift against settled phase error gives its distance from the loop's equilibrium (`start_error_ps`, at most 3 ps), and a run that misses it is corrected from its own drift, twice at most. Only a run that meets it prints the spur, the power, the select timing and every ring period over its reference cycles 3 to 13. The lock run then moves the reference 100 ps late and back, and the pump must correct each step with the sign of that cycle's own phase error. In its last five cycles the PFD's enable is low and the reference moves 100 ps each way, so that vint stays put and the slope b of fb's error on the cycle before gives what the injection alone does (`slope_lead`, `slope_lag`, between -0.15 and 0.3 in the plan; an ideal MDLL gives 0). `locked` is 1 only when the settling run locks and holds, and the transistor cycles count exactly N ring cycles in every reference cycle, inject on every reference edge and correct both steps with the right sign.

The starving PMOS of every stage carry 1.8 times the leg current, while the starving NMOS carry the leg current as before. With equal currents the starving NMOS sank 1.4 to 1.75 times what the PMOS gave, because vbn is taken from a copy of the PMOS diode at a larger drain voltage. Each rising node then crept towards vdd for most of a half period, and an early injected edge fell through nodes that were still rising, so the ring moved by about twice the reference's lead at ff (b about -0.9) and held a two-cycle pattern there. With the currents balanced every node settles before its next fall, the ring moves by 1.2 to 1.6 times the reference's move, and the loop locks at every corner. The slope rows are still missed. Three attempts and what is left are recorded in the document *Design failures* ("Ring overshoot").

The ring's select is a latch in tc_ring. It is armed on fb's (N-1)th rise while the divider's mux_sel is high and set on fb's next fall, but only while the reference replica (ref_rep) is low, so a reference that leads by more than half a period is not injected in that cycle. It is cleared once fb is high and the injected edge has reached n1, after fb has been high for about 3T/10 through a starved delay, or once the whole ring has settled at a high reference's level, so that no reference phase can hold the ring. The mux's select devices sit next to n5 in both branches, each branch has its own starving pair, and the reference reaches the PFD and the mux through a two-stage replica of ring stages 3 and 4 with loads equal to fb's.

`period_error_ps` is the largest deviation of any of the N periods of an injected reference cycle from their mean, and the bench log prints every period of each cycle on a `period_pattern` line. Each listed period begins at a ring_out rise, the first at the one that the injected edge makes, and ends at the next. In the last lock cycle at tt the first two read 1331.7 and 1319.5 ps and the other thirteen 1334.1 to 1334.7 ps, at ss 1353.7, 1321.2 and 1332.0 to 1333.1 ps, and at ff 1310.6, 1312.5 and 1336.0 to 1337.1 ps. The start no longer rings into the lock cycles at tt and ss, so their figures (13.9 and 20.4 ps) are the settled pattern, in which the second period at tt is 13.8 ps short and the period that begins at the injected edge at ss is 20.4 ps long. At ff fb's error still swings by 24 ps over the first four cycles, and the worst figure, 29.6 ps, is in reference cycle 3, against 22.7 ps once settled.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lock (`locked`) | 1 | 1 | 1 | 1 | loop bench, both runs |
| lock flag after reset, µs | 3.53 | 4.05 | 3.13 | | loop bench, settling run |
| phase error over the last 10 cycles, ps (`phase_error_ps`) | 3.4 | 4.1 | 12.7 | | loop bench, settling run |
| transistor cycles held in lock with injection (`cycles_held`) | 1 | 1 | 1 | | loop bench, transistor cycles |
| corrections of the right sign (`cycles_sign_right`) | 1 | 1 | 1 | | loop bench, transistor cycles |
| lock run's start from the equilibrium, ps (`start_error_ps`) | 0.33 | -0.14 | 0.73 | at most 3 (plan) | loop bench, transistor cycles |
| phase error at the equilibrium, ps (`equilibrium_error_ps`) | 1.0 | -12.5 | 15.2 | | loop bench, transistor cycles |
| pump-off slope, reference leading and lagging (`slope_lead`, `slope_lag`) | -0.453, -0.180 | -0.419, -0.150 | -0.588, -0.291 | -0.15 to 0.3 (plan) | loop bench, transistor cycles |
| largest period deviation in an injected cycle, ps (`period_error_ps`) | 13.9 | 20.4 | 29.6 | at most 20 at tt and ss (plan) | loop bench, transistor cycles |
| reference spur, dBc (`spur_dbc`) | -37.3 | -42.5 | -28.4 | at most -30 at ss | loop bench, transistor cycles |
| supply power at 750 MHz, mW (`power_mw`) | 4.33 | 4.01 | 4.72 | at most 8 at tt | loop bench, transistor cycles |
| select lead before the earlier edge at the mux, ps (`select_lead_ps`) | 454 | 373 | 501 | at least T/8 = 167 (plan) | loop bench, transistor cycles |
| select closing before fb's next fall, ps (`select_close_ps`) | 221 | 180 | 248 | at least 0 (plan) | loop bench, transistor cycles |
| model against transistors on a 0.5% frequency step, % (`model_error_pct`) | 3.99 | 5.81 | 4.39 | at most 20 | loop bench, comparison runs |
| static phase offset, worst of 20 samples, ps (`offset_ps`) | 72.4 | 79.4 | 77.8 | at most 40 | spo bench, schematic, mismatch |

The transistor cycles hold lock with injection at every corner, so `lock_corners` is met, and every lock run started within 0.8 ps of its equilibrium, the first at each corner. The spur meets -30 dBc at ss, the corner where the specification judges it, with 12.5 dB to spare, and misses it by 1.6 dB at ff. The period error meets the plan's 20 ps at tt and misses it by 0.4 ps at ss, and both slope rows miss at every corner, so those rows stay on the pending list.

The loop bench also compares the model with transistors on the loop's response to a frequency step. A transistor loop and the behavioural loop, fitted at the same corner from the filter, pump and PFD runs and the ring's model card, each start in their own pump-only lock with injection off. After three settled cycles the reference frequency rises by 0.5%, and vctrl is read at every reference edge for ten cycles. `model_error_pct` is the largest gap between the two responses as a share of the vctrl step that the card's gain gives for 0.5%. The model agrees within 3.99, 5.81 and 4.39% at tt, ss and ff, so `model_agreement` is met. At ff the gap still grows at the tenth cycle, and a run of 20 cycles after the step gave 9.48% (a script outside the project on branch commit 3429b4c). The document *Loop model* lists the model's parameters that are still typed, with their reasons.

Under mismatch the spur follows the static offset. `make spur-samples` (outside CI) runs the loop bench at ss under four mismatch seeds, each lock run at its own equilibrium: the spur is -35.3 and -32.8 dBc at offsets of +15.0 and +16.6 ps, -31.3 dBc at -34.4 ps and -25.7 dBc at +40.9 ps, so a die at the edge of the offset row misses -30 dBc by 4.3 dB (the document *Design failures*, "Spur under mismatch at ss"). The spo bench's worst die cannot be carried into the loop bench, as the pending row `worst_sample_spur` says.

The injection entry run (`make entry`, outside CI) starts the pump-only loop at its own lock point, which a four-cycle pump-only run finds, and raises the request after six pump-only cycles. Every pump-only cycle lies within t_ld (`entry_settled` 1, worst 24.6, 58.6 and 65.7 ps at tt, ss and ff), the slip flag stays low in all 26 cycles, and the injected loop holds -16, -5 and -21 ps after 20 cycles (`signoff sim bench/blocks.toml entry --corner C` on commit ab5d44e).

The leakage bench (`bench/leak.sp`) holds vctrl and vint at the ss lock point with the PFD disabled and the DAC's switch open. At 125 °C the pump and the DAC's switch leak 0.262 nA into C1 together, almost all of it the DAC's, against 1.5 nA at ss and at ff, 125 °C and 1.71 V, and UP and DN differ by 0.62% at ss against 1.5%.

The select bench runs tc_ring with tc_div, the tap taken from the ring itself, at 480 and 780 MHz, with the reference early, on time and late and with one reference pulse removed, at tt, ss and ff and at the two crossings (ss at -40 °C, ff at 125 °C and 1.71 V). The select leads the earlier edge by at least 0.176 T (ss) and closes at least 84.8 ps ahead of fb's next fall, and the PFD's window meets its rows at every point, the ss and -40 °C crossing included. The ring's phase shift after the injected edge per unit of reference phase is 1.11 to 1.63 against 0.7 to 1.15 (1.83 to 2.13 at tt and ff before the currents were balanced), and only the lagging reference at ss and -40 °C meets it. The bench also misses its set-shift row (up to 20.3 ps at ff against 2 ps) and its removed-pulse row (the late edge is up to 0.75 T at ss and -40 °C against 0.5 T, although the ring no longer stops). Those rows are listed.

The static phase offset misses 40 ps at every corner, in 34 of the 60 samples. Four attempts on the pump and PFD are recorded in the document *Design failures*, and none met the row at every corner without raising the jitter estimate, so the pump and PFD are unchanged.

### Logic and faults

The SAR, the frequency comparator, the fallback stepper, the acquisition timer and the register block are built. The logic bench closes the loop around a behavioural core typed from the ring bench at tt and runs 31 cases, among them SAR lock for N = 10 to 15, targets that no band reaches, a stuck PFD pairing, every illegal write, searches that end on DAC code 0 and 15, and the recovery paths: a slip right after the injection request (two searches, then out_of_range), a manual write and a mode change in lock (the output enable must have fallen before the band moves), four separate drifts that each relock, the hand-over at the end of a search, strap values outside 10 to 15, and the bias wait. It reports `failures = 0`, and the Icarus reset test reports `reset_unknowns = 0`. The straps are taken once after reset release, and a value outside 10 to 15 sets bad_write and leaves N at 10. The registers take writes from the third rising reference edge after rst_n rises. A write before that is lost.

The band and DAC code are found once, at the temperature and supply of the search, and are not tracked afterwards. A search made cold may not hold once the die is hot. At the fast corner a band found at -40 °C does not reach some N at 125 °C (schematic runs of the whole core outside CI), so vint reaches the low rail, and the sequencer clears `locked`, gates the output, sets `loss_of_lock`, steps one band and relocks. Where the clock must not stop, restart the search (a CTRL write) once the die has reached its working temperature.

| planted fault | slip | caught by |
|---|---|---|
| `sar_keeps_higher` | the SAR keeps the trial bit when the comparator answers higher | `logic_bench` |
| `pump_mirror_ratio` | the pump's reference diode drawn at twice the width of its copies | `fits_loop_bandwidth` |
| `ring_bias_diode_wide` | the ring's starving-bias diode drawn at twice its width | `band_overlap` |

The ring also has its own configuration of kind analog, `signoff/tc_ring.toml`, with its ring bench on tc_ring alone (`bench/ring_alone.sp`, bias from a bench current). Its layout key is empty until the ring is drawn, so DRC, LVS and extraction are only noted, and its rows stay pending although the schematic ring meets them (worst range_high 1095.5 MHz, ref_level 0.064% and ref_fall_step 1.07 ps, `signoff sim signoff/tc_ring.toml ring` on commit 0f6d0d2).

The PFD and pump testbench, `bench/pfd_cp.sp` (run by `make blocks`), still misses `dn_lag_ok` at ss, where UP minus DN overshoots a lagging fb by 46 to 64 ps, and a new enable case shows that an enable released 250 to 450 ps ahead of an edge pair at tt holds one output for a whole reference period (`signoff sim bench/blocks.toml pfd_cp` on branch commit 164b2b1). Both causes are written in the document *Design failures*, and both misses are listed. The rail comparators' thresholds lie half a DAC step (33.6 mV at 1.8 V) outside the end taps, with offsets of 4.59 and 4.76 mV rms under 20 mismatch samples at tt (branch commit afabc71).

The whole pull-in on transistors (`make loop-full`) has not been run to the end, so its lock result is not recorded yet. This CI run took 35.9 minutes of wall time on 8 cores and 10,043 s of user and system time (9,921 s user, 123 s system), under the plan's 45 minutes but over its 9,000 s, so it may not finish on a two-core machine inside CI's 120 minutes. The loop bench took 1,724 to 1,851 s a corner with the model comparison (344 to 432 s of it), against about 2,400 s without it before: the transistor cycles no longer search for the zero-charge vint (630 to 753 s), the bench's ring sweep times only the SAR's codes (34 to 57 s), and the settling run's bias wait runs on a fast reference (632 to 693 s). The document *Bench CPU time* gives each bench's share, and the row `ci_time` of the pending list says what is left.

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
