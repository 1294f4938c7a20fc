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

Every figure below comes from a schematic simulation with junction areas and estimated wire loads, at the corner named. The ring has not been drawn yet, so no figure is extracted, and the loop model is not built yet. `signoff run signoff/treeclock.toml` ends in SIGNOFF OPEN: everything that fails is on the pending list, `signoff/pending`, with its reason.

The closed loop is judged by the specification's two-run split, because the whole pull-in on transistors takes more than 30 minutes a corner. The settling run takes the ring and divider as models fitted to the ring bench at that corner, keeps every other block as transistors and runs the logic through d_cosim. It starts from the code that the SAR would reach, with the worst hand-over error that the frequency comparator lets through (6.25% fast) and a 1 ns reference phase step that adds to it, and it stops 20 reference cycles after the lock flag rises.

The transistor cycles run beside it on transistors alone, started in lock with injection on. Two short alignment runs place the reference on the divider's first window, two search runs find the vint at which the filter takes no net charge over a reference cycle with injection on, and the lock run then holds that point for 13 reference cycles, the last 10 at 200 steps a ring cycle. A step run moves the reference 100 ps late and back, and the pump must correct each step with the right sign. `locked` is 1 only when the settling run locks and holds, and the transistor cycles count exactly N ring cycles in every reference cycle, inject on every reference edge and correct both steps with the right sign.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest output, MHz (`f_low_mhz`) | 283.8 | 291.2 | 309.9 | at most 480 | ring bench, schematic |
| highest output, MHz (`f_high_mhz`) | 1314.4 | 1110.0 | 1654.6 | at least 780 | ring bench, schematic |
| smallest band overlap, % (`overlap_pct`) | 75.3 | 73.6 | 75.9 | at least 10 | ring bench, schematic |
| smallest band top over next bottom (`band_ratio_min`) | 1.70 | 1.57 | 1.77 | | ring bench, schematic |
| smallest I_cp·k_n, µA/V (`icp_kn_min_uav`) | 7.36 | 4.15 | 9.55 | | ring bench, schematic |
| lock (`locked`) | 1 | 0 | 0 | 1 | loop bench, both runs |
| lock flag after reset, µs | 3.33 | 3.75 | 2.85 | | loop bench, settling run |
| phase error over the last 10 cycles, ps (`phase_error_ps`) | 11.9 | 6.2 | 18.6 | | loop bench, settling run |
| transistor cycles held in lock with injection (`cycles_held`) | 1 | 0 | 1 | | loop bench, transistor cycles |
| period at the injected edge minus the others, ps (`period_error_ps`) | -97.2 | not printed | 3599.2 | | loop bench, transistor cycles |
| reference spur, dBc (`spur_dbc`) | -14.2 | not printed | -0.4 | at most -30 at ss | loop bench, transistor cycles |
| supply power at 750 MHz, mW (`power_mw`) | 2.93 | not printed | 3.34 | at most 8 at tt | loop bench, transistor cycles |
| select lead before the earlier edge at the mux, ps (`select_lead_ps`) | 262 | not printed | 219 | | loop bench, transistor cycles |
| loop bench CPU time, settling run, s (`settle_cpu_s`) | 2687 | 2457 | 2702 | | loop bench |
| loop bench CPU time, transistor cycles, s (`cycles_cpu_s`) | 2447 | not printed | 2569 | | loop bench |

Every figure in the table comes from the clean-clone run of `.ci/run` on commit 0df6a68 (ring bench and loop bench inside `signoff run signoff/treeclock.toml`), which ended in SIGNOFF OPEN with `lock_typical` met. The ff transistor-cycle figures come from a lock run that held a wrong PFD pairing, so its period error and spur say nothing of the injection at ff. The SAR, the frequency comparator, the fallback stepper, the loop model with its bandwidth, phase margin and jitter estimate, the static phase offset bench, the logic's sign-off bench and flow, the ring layout and the four planted faults are not built yet, and `signoff/pending` lists each of them.

The transistor cycles hold lock with injection at tt only. At ss the divider's inject window reaches mux_sel about 0.5 ns after the tap's fall, so the ring's select opens only about 160 ps ahead of its own Nth edge, and the reference edge falls ahead of the window from the second cycle of the search run on, so the ss loop bench reports `locked = 0` and no spur. At ff the lock run counts 15 ring cycles in every reference cycle, but the PFD holds a wrong pairing from its first comparison and the step run's corrections come out with the wrong sign. The PFD once kept UP on for most of a reference period after seeing fb lag by about 160 ps at tt too, and that is the likely start. `lock_corners` and `reference_spur` stay on the pending list.

The spur is far from its limit. The ring's own fb edge and the reference reach the mux at different times, no replica stage matches their edges yet, and with injection off the ring's period is 1.4% longer while the reference is high than while it is low, because the mux's idle reference branch switches its inner node onto the ring. A mux with its reference branch turned round removed that, but made the injected path 300 to 700 ps slower, so it was not kept.

The ring also has its own configuration of kind analog, `signoff/tc_ring.toml`, with its ring bench on tc_ring alone (`bench/ring_alone.sp`, bias from a bench current). Its layout key is empty until the ring is drawn, so DRC, LVS and extraction are only noted, and its `range_high` row stays pending although the schematic ring reaches 1107 MHz at ss.

The PFD and pump now have their testbench, `bench/pfd_cp.sp` (run by `make blocks`). Its figures at tt, ss and ff are on-time 235, 291 and 187 ps, slip threshold 138, 157 and 119 ps, and UP to DN current mismatch 1.02, 1.22 and 0.89%, from `signoff sim bench/blocks.toml pfd_cp` on this commit's PFD and pump. It still misses one check at ss, where UP minus DN overshoots a lagging fb by 46 to 64 ps, and that miss is on the pending list.

The whole pull-in on transistors (`make loop-full`) was stopped after 57 minutes of CPU time at tt in an earlier commit, unfinished, so its lock result is not recorded yet.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Tcl 8.6 with its tcltest package, and `signoff`, the project's sign-off tool. `signoff` judges every figure against the specification's limits. Only a run whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the logic's d_cosim library and the Verilog-A ring model |
| `make loop` | runs the closed transistor loop at the typical corner and prints its figures |
| `make test` | runs the unit and logic tests and then `signoff run` whole on `signoff/treeclock.toml` and `signoff/tc_ring.toml` (this is what CI runs) |
| `make ring` | runs the ring bench at the typical, slow and fast corners |
| `make blocks` | runs the block testbenches (bias, DAC, output buffer, divider, PFD and pump) at every corner through `bench/blocks.toml`, outside sign-off |
| `make loop-full` | runs the whole pull-in on transistors at the typical corner, with both signs of the reference phase step (slow, over an hour) |

## Repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `tc_core.spice`, which wires them |
| `bench/` | ngspice testbenches and the loop bench with its measurement code |
| `model/` | the Verilog-A ring and the behavioural stand-in blocks |
| `rtl/`, `tb/` | the SystemVerilog logic and its testbenches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the design failures and the datasheet |
| `tests/` | unit tests, test cases and fixtures |
