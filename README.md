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

The closed loop is judged by the specification's two-run split, because the whole pull-in on transistors takes more than 30 minutes a corner. The settling run takes the ring and divider as models fitted to the ring bench at that corner, keeps every other block as transistors and runs the logic through d_cosim. It starts from the code that the SAR would reach, with the worst hand-over error that the frequency comparator lets through (6.25% fast) and a 1 ns reference phase step that adds to it. The transistor run takes 12 reference cycles on transistors alone, started 1% fast near the lock voltage with the pump on and injection off, and shows the divider's count and the sign of the pump's correction. `locked` is 1 only when the settling run locks and holds and the transistor run counts and corrects right.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest output, MHz (`f_low_mhz`) | 325.9 | 362.6 | 350.0 | at most 480 | ring bench, schematic |
| highest output, MHz (`f_high_mhz`) | 1387.6 | 1172.3 | 1748.1 | at least 780 | ring bench, schematic |
| smallest band overlap, % (`overlap_pct`) | 74.4 | 74.6 | 75.3 | at least 10 | ring bench, schematic |
| smallest band top over next bottom (`band_ratio_min`) | 1.65 | 1.45 | 1.72 | | ring bench, schematic |
| smallest I_cp·k_n, µA/V (`icp_kn_min_uav`) | 6.93 | 3.63 | 9.02 | | ring bench, schematic |
| lock (`locked`) | 1 | 1 | not read | 1 | loop bench, both runs |
| lock flag after reset, µs | 3.15 | 3.49 | not read | | loop bench, settling run |
| phase error over the last 10 cycles, ps (`phase_error_ps`) | 29.3 | 21.8 | not read | | loop bench, settling run |
| supply power at 757 MHz, mW (`power_mw`) | 2.92 | 2.71 | not read | at most 8 at tt | loop bench, transistor run |
| reference spur with injection (`spur_dbc`) | not measured | not measured | not measured | at most -30 at ss | pending |
| loop bench CPU time, settling run, s | 2840 | 2168 | not read | | loop bench |

The ring bench figures come from `signoff sim signoff/treeclock.toml ring` at each corner. The loop figures at tt and ss come from the loop bench's own decks run by hand on these circuits with the corner headers that sign-off writes, before the CI run. The ff loop run was stopped unfinished, and the CI run's own figures had not been read when this table was written. CPU times were taken on a machine running several simulations at once. The SAR, the frequency comparator, the fallback stepper, the loop model with its bandwidth, phase margin and jitter estimate, the static phase offset bench, the logic's sign-off bench and flow, the ring layout and the four planted faults are not built yet, and `signoff/pending` lists each of them.

The PFD and charge pump in this commit are first cuts taken while their own testbench (`bench/pfd_cp.sp`) was still being written, so their on-time, slip threshold and current match are not measured yet.

The reference spur is not measured yet. The transistor run has injection off and runs 1% fast, so no reference spur can be read from it. A scratch run of the ring with injection on showed its own fb edge about 209 ps ahead of the reference at the mux, which would give a spur near -16 dBc, so the mux needs matching before the spur row can be met.

The whole pull-in on transistors (`make loop-full`) was stopped after 57 minutes of CPU time at tt, unfinished, so its lock result is not recorded yet.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Tcl 8.6 with its tcltest package, and `signoff`, the project's sign-off tool. `signoff` judges every figure against the specification's limits. Only a run whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the logic's d_cosim library and the Verilog-A ring model |
| `make loop` | runs the closed transistor loop at the typical corner and prints its figures |
| `make test` | runs the unit and logic tests and then `signoff run signoff/treeclock.toml`, whole (this is what CI runs) |
| `make ring` | runs the ring bench at the typical, slow and fast corners |
| `make blocks` | runs the block testbenches (bias, DAC, output buffer and divider) at every corner through `bench/blocks.toml`, outside sign-off |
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
