Loop model
==========

The model bench (``model`` in ``signoff/treeclock.toml``) fits a behavioural loop to the transistor blocks at its corner and judges the acquisition, loop dynamics and random jitter from it. It runs once a corner as ``tclsh bench/model.tcl`` and needs ``make all`` first, which builds the Verilog-A ring and the logic's d_cosim library. Every figure comes from simulations that the bench makes at that corner through the corner's header and netlist.

Block fits
----------

The bench first runs short decks on the transistor blocks.

.. list-table::
   :header-rows: 1

   * - Fit
     - Deck
     - Used for
   * - Band curves and icp_ref
     - The ring bench deck, 64 codes in the model bench. The fits bench times only the bands that its SAR and fallback searches end in or read, and takes every other code's icp_ref from its operating point
     - Verilog-A ring card, k_n, I_cp and the SAR's codes
   * - R, C1 and C2
     - tc_lf, DC and 100 kHz
     - Loop equations and the behavioural filter
   * - UP and DN current over icp_ref
     - tc_cp at three control voltages
     - I_cp and the behavioural pump
   * - PFD on-time and offset
     - tc_pfd and tc_cp, aligned inputs, three cycles
     - Behavioural PFD reset delay
   * - DAC taps and Thevenin resistance
     - tc_dac, 16 codes open and loaded
     - Behavioural DAC
   * - DAC rail thresholds
     - tc_dac, the string's two threshold nodes
     - Behavioural rail comparators, which trip below threshold_low and above threshold_high, half a DAC step outside the end taps
   * - Clock to divclk and sel
     - tc_div at 750 MHz, N = 15
     - Behavioural divclk delay

Loop equations
--------------

With injection off the open-loop gain is L(s) = I_cp·k_n·f_ref·Z(s)/s with Z(s) = (1 + sRC1)/(s(C1 + C2)(1 + sRC1C2/(C1 + C2))), and the pump's sampling adds a delay of half a reference period. ``bw_mhz`` is the unity-gain frequency and ``pm_deg`` the phase margin there. They are evaluated for every N from 10 to 15 at the SAR's final code and at the lock point in the SAR's band and in the fallback's band, with k_n = d ln f / d vctrl from each band's cubic fit and I_cp the fitted pump ratio times icp_ref. The bench prints the smallest and the largest bandwidth, both under ``bw_mhz``, and the smallest margin. ``injecting_gain_min`` and ``injecting_gain_max`` give the integral gain a reference cycle of the injecting loop, T_ref·k_n·I_cp/(C1 + C2).

Behavioural loop
----------------

The behavioural loop is tc_core's wiring with the stand-ins of ``model/behav`` carrying the fitted figures, the Verilog-A ring with the fitted band curves, and the logic through d_cosim. You can rerun any of its decks by hand from the run folder, where the bench leaves ``fitted_blocks.spice``, the bus files and each deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - ``sar_lock_us``
     - SAR mode from reset release, N strapped, for N = 10 to 15, the slowest lock flag
   * - ``fallback_lock_us``
     - Fallback mode at the N whose target lies most band steps from band 2, from reset release
   * - ``handover_lock_us``, ``handover_misses``, ``handover_trips``
     - Manual mode at the lowest and the highest lock point over every band and N, from the tap on the rail's side, with the reference moved by 0, 1/4, 1/2 and 3/4 of a period at the first PFD comparison

A run that does not raise the lock flag prints its reason and no figure, so its row fails.

Model against transistors
-------------------------

The loop bench (``loop`` in ``signoff/treeclock.toml``) checks the model against the transistor loop on a reference frequency step and prints ``model_error_pct``. The settling run cannot serve, because its ring is the model's own ring card. Both runs start in their own pump-only lock with the injection request held low, take three settled reference cycles, and then see the reference frequency rise by 0.5% for ten more cycles. The loop's time constant is about 110 ns, so the ten cycles cover about two of them.

.. list-table::
   :header-rows: 1

   * - Run
     - How it starts
   * - Transistor step run
     - The whole transistor core at 100 steps a ring cycle. An alignment run places the reference on the divider's first window, and a four-cycle pump-only run times the ring with the pump working, as in the entry run. The step run then starts where the ring bench's slope puts 750 MHz from there, with the PFD enabled 3 ns before an aligned pair of edges
   * - Model step run
     - tc_core's wiring with the stand-ins, no logic, the pins held as in the transistor runs and the DAC undriven. The filter, pump and PFD are fitted in the loop bench itself, and the ring takes its card from the loop bench's ring sweep. A free run with the PFD off places the reference and corrects the card's 750 MHz point in the SAR's band by the ring's measured frequency

vctrl is read at each reference edge at the PFD from the step edge on (ref_rep on transistors, where the reference driver and replica add about 420 ps at tt, and the reference itself in the model, which has no replica delay). Each run's samples are taken less their value at the step edge, and ``model_error_pct`` is the largest difference between the two, as a share of the vctrl step that 0.5% needs on the ring card's gain at the model's lock point, ln(1.005)/k_n. The transistor run's own settled change cannot serve, because ten cycles do not settle it. The bench prints both rows of samples, so you can check the figure from the log. A comparison that fails prints its reason and no figure, so the row fails.

The runs go in the ``compare`` folder of the bench's run folder, where ``fitted_blocks.spice`` and the model decks can be rerun by hand. Their CPU is listed in the bench CPU times, "Model comparison".

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor lock vint, V
     - Model lock vctrl, V
     - vctrl step, mV
     - ``model_error_pct``
   * - tt
     - 0.60612
     - 0.59169
     - 4.444
     - 3.99
   * - ss
     - 0.69474
     - 0.67185
     - 5.909
     - 5.81
   * - ff
     - 0.50473
     - 0.49473
     - 3.511
     - 4.39

These figures come from a Tcl script outside the project that runs the loop bench's comparison section of branch commit 3429b4c on the header, netlist and ring tables of each corner's loop bench in the clean-clone CI run of 657a9ad. The model locks 10 to 23 mV below the transistor loop, because its card is the ring bench's ring, which runs about 1.9% faster than the ring in the core. At tt and ss the largest gap lies at the fifth reference edge after the step, where the transistor vctrl leads the model's by 0.18 and 0.34 mV. At ff it lies at the tenth and last, where the transistor vctrl lags by 0.15 mV and the gap is still growing. The same script with twenty cycles after the step at ff gave 9.48%, with the largest gap at the nineteenth edge, where the model's vctrl had risen 0.33 mV further than the transistor loop's. The bench keeps ten cycles for their CPU. The whole bench, ``signoff sim -j 1 --out build/cmp_tt signoff/treeclock.toml loop --corner tt`` on branch commit 3429b4c, gave the same 3.99% at tt from the same samples, and ss and ff were not run through the bench. The transistor run was also made at 50 steps a ring cycle at tt, which gave 16.67% because its start drifted (see the design failures, "Model comparison at 50 steps").

Typed parameters
~~~~~~~~~~~~~~~~

Every figure that a fit does not set is typed into the stand-ins or the decks. The table lists them with the reason each is not fitted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Reason
   * - Ring edge sharpness
     - 3
     - It is set for the time step, not the ring. Each output still crosses half the supply where the phase says, and at 3 its edges no longer cut the time step below 53.2 ps
   * - Ring injection strength, reference time constant and catch rate
     - k_inj 8, tau_ref 20 ps, catch_rate 128
     - No fit deck measures the pull of an injected edge. The select bench judges the transistor ring's injection instead, and the comparison runs with injection off
   * - Ring tap and output phase offsets, output resistance, logic threshold width
     - tap_lead 0.2, out_lag 0.15 cycles, r_out 100 Ohm, v_logic 50 mV
     - They place the tap and output crossings within a ring cycle and set their drive, which moves the divider's windows and clk_out but not the ring's frequency
   * - Reference replica delay
     - 0
     - The transistor ring delays the reference alike to the PFD and to the mux, so the model drops the delay from both
   * - PFD gate, flip-flop and output delays
     - 30 ps, 50 ps, 40 ps edges
     - Only the reset path's sum is fitted, through the on-time. The stand-in's own 110 ps are taken off the fitted reset delay
   * - PFD slip sampling delay
     - 150 ps
     - The PFD fit times UP and DN only, and this delay sets only when the slip flag is sampled
   * - Pump input and rail softness
     - 50 mV input, 100 mV from each rail
     - They smooth the switching for the solver. At the fitted control voltages, 0.22 and 0.78 of the supply, the fade is about 0.1%
   * - Pump ratios
     - One UP and one DN ratio
     - The mean of the three fitted control voltages, because the stand-in scales icp_ref by a constant
   * - Bias sinks
     - 10 uA each
     - icp_ref comes from the ring card's line, so the bias outputs only terminate the blocks' inputs
   * - Divider gate and flip-flop delays
     - 20 ps, 40 ps
     - Only the clock-to-divclk delay is fitted. The count and the windows keep the stand-in's timing against fb
   * - DAC line, switch and rail thresholds in the comparison
     - 0.22 and 0.78 of the supply, 4 kOhm, divclk 100 ps
     - The comparison holds drive low, so the DAC never reaches vint, and divclk feeds only the logic. The model bench fits all of them
   * - Output buffer delays and drive
     - 5 to 30 ps, 50 ps edges, 100 Ohm
     - The buffer lies outside the loop
   * - Wire loads and reference drive
     - 2 to 5 fF a net, 200 Ohm and 8 fF on ref
     - tc_core's estimated loads, until the drawn blocks give extracted ones

Random jitter estimate
----------------------

``rj_ps`` is an estimate, printed at every corner and judged at ss. The ring runs at the curve's 750 MHz point in the band that the SAR picks for N = 15. Thirty-one 5 fC kicks on the tap node, one every 4 7/31 periods, give the timing shift per coulomb over the cycle, and its mean and rms set how a stage's current noise moves the ring's edges. Three .noise decks give the device noise at the cycle's bias points. The starving PMOS and NMOS carry equal currents and set the rising and falling delays, so the control path's noise is the mean of the noise on vbp and on vbn, each referred to vctrl. A device ahead of both nodes moves them in the same sense below the bias poles, so its two parts add in amplitude. The pump reference copy (xmncp) is not on this path.

.. list-table::
   :header-rows: 1

   * - Source
     - .noise run
     - Path to the timing
   * - Ring stages
     - One stage with its input and output held at half the supply, current into the output clamp
     - Kick sensitivity, five stages adding in power
   * - V-to-I, band mirrors and bias
     - vbp and vbn, each over its gain from vctrl, averaged device by device
     - k_n, as a voltage on vctrl
   * - Filter resistor
     - 4kTR, divided between C2 and the series R and C1
     - k_n
   * - Pump
     - tc_cp with UP on, current into a held vctrl, flowing for twice the on-time a cycle
     - Filter impedance and k_n, less the injecting loop's integral path

Injection restarts the ring's timing error every reference cycle. The reference edge replaces every Nth ring edge, so edge n of a reference cycle carries the error that the ring built up over n ring periods, and the injected edge carries none. Averaged over the N edges of a cycle, a source of timing noise density S(f) therefore adds S(f)·w(f) with

   w(f) = (1/N)·Σ 4·sin²(π·f·n/(N·f_ref)), n = 0 to N − 1,

and N = 15 at 750 MHz. The weight holds for white and flicker sources alike. ``tests/test_jitter.py`` checks it against a seeded Monte Carlo of the reset process at N = 15 for a white and a flicker frequency source (2^16 reference cycles, within 1% and 4%). Each density is interpolated log-log between the .noise points onto a fine grid that starts exactly at 10 kHz and ends exactly at 25 MHz, and the estimate stops when the sweep does not cover either end. The reference is taken as clean, and the mux and the reference path are not in the estimate.

The figure of merit 10·log10(σ²·P/1 mW) is printed as ``rj_estimate_fom_db``, where P (``rj_estimate_power_mw``) is the loop's supply power at 750 MHz, summed from the bench's own runs below. Each block has its own supply source in its run. The bias outputs' currents are drawn by the consumers' mirrors, so they count in the consumers' supplies, and icp_ref counts in the pump's. The logic is not included.

.. list-table::
   :header-rows: 1

   * - Block
     - Run
     - Operating point
   * - tc_ring
     - Kick run
     - 750 MHz in the SAR's band for N = 15, loaded as in tc_core
   * - tc_bias and the spare leg on ibias_amp
     - Kick run
     - As above
   * - tc_div
     - Divider fit
     - 750 MHz, N = 15, one divided period, with the injection and output-enable requests low
   * - tc_outbuf
     - Its own run
     - Enabled, 750 MHz into the spine's 200 fF, 15 periods
   * - tc_pfd and tc_cp
     - PFD fit
     - Aligned inputs, the third reference cycle, pump reference at the ring's icp_ref
   * - tc_dac
     - Its own run
     - The SAR's tap for N = 15, switch open, vint and vrep held at the lock point, 50 MHz clock, two reference periods

Fault
-----

``tests/faults/pump_mirror_ratio.patch`` draws the pump's reference diode at twice the width of its copies, so every pump current is half of icp_ref. It is declared as a fault on ``spec:fits_loop_bandwidth``.

The fits bench (``fits`` in ``signoff/treeclock.toml``, ``tclsh bench/fits.tcl``) runs only the ring, filter, pump and PFD fits and the loop equations, and prints ``bw_mhz``, ``pm_deg`` and its own CPU time as ``fits_cpu_s``. The project's rows ``fits_loop_bandwidth`` and ``fits_phase_margin`` hold it to the same bounds as the specification's rows, which still judge the model bench's figures. The fault therefore reruns the short bench alone. Both benches take the same fits from ``model/loop_fits.tcl``, and each makes its own, because benches share no results.

Results
-------

The figures below come from ``signoff sim signoff/treeclock.toml model --corner C --out build/signoff/model_C`` on commit 8d87831, run on three cores one corner after another. All are model figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``sar_lock_us`` (worst N)
     - 9.57 (N = 10)
     - 9.15 (N = 12)
     - 9.27 (N = 15)
   * - ``fallback_lock_us``
     - 4.63 (N = 15, no band step)
     - 6.19 (N = 15, no band step)
     - 4.01 (N = 11, one band step)
   * - ``bw_mhz``, smallest and largest
     - 1.320, 1.795
     - 1.339, 1.776
     - 1.412, 1.872
   * - ``pm_deg``, smallest
     - 63.10
     - 62.30
     - 61.98
   * - ``handover_lock_us``, worst locked setting
     - 2.90
     - 3.44
     - 2.34
   * - Hand-over settings without lock, of 8
     - 3
     - 0
     - 3
   * - ``rj_ps`` (estimate)
     - 15.54
     - 14.29
     - 17.03
   * - ``rj_estimate_fom_db``
     - -215.9
     - -216.8
     - -214.9
   * - CPU time, s
     - 792
     - 757
     - 889

At tt and ff the three settings without lock are the lowest lock point (0.439 V at tt, 0.441 V at ff) driven from DAC tap 0, whose voltage is the lower rail's threshold. With the reference moved by a quarter, half or three quarters of a period at hand-over, the pull-in takes vint below the rail for 8 cycles and manual mode sets out_of_range. The same setting locks when the reference is not moved. At ss the lowest lock point lies above tap 1 and every setting locks.

On commit 8d87831 the jitter estimate missed the specification's 9 ps at ss. Its control path term, then taken from icp_ref, gave 13.3 ps of the 14.3 ps, the ring stages 4.2 ps and tc_bias 2.7 ps. That term left out the band legs and the starving bias. The figures in the next section come from the corrected estimate.

The fault patch was checked on a copy of commit 8d87831 with ``tests/faults/pump_mirror_ratio.patch`` applied, by the same command at tt (``build/signoff/fault_tt`` in that copy). ``bw_mhz`` fell to 0.709 and 0.945 MHz, so the loop bandwidth row is missed, and ``pm_deg`` to 59.13.

The SAR's own hand-over near a rail was run once by hand outside the bench, from the ff run's fitted blocks (commit 8d87831): at N = 15 the SAR ends on code 48 (band 3, tap 0), and with the reference moved by a quarter, half or three quarters of a period at hand-over the rail comparator trips, the stepper moves one band and the loop locks at 10.46, 10.46 and 10.47 µs after reset release, against 9.27 µs with the reference unmoved. The bench's ``sar_lock_us`` takes the reference unmoved only.

Jitter after the V-to-I redesign
--------------------------------

The control path's noise came mostly from the thermal noise of xmnv, xmpr, xmprc, the band legs and the vbp and vbn diodes, not from the V-to-I's amplifier. I_vtoi now runs at eight times its first value with every mirror scaled to keep the ring's currents and icp_ref, and the vbp and vbn diodes carry much more of the starving current (see "Random jitter estimate" in Design failures). The figures below come from ``signoff sim signoff/treeclock.toml model --corner ss --out build/signoff/model_ss_v8`` on commit 4de6b73, and from the same command on commit 932ef86 (``build/signoff/model_ss``), where I_vtoi ran at four times its first value and the vbn chain at the starving size. All are model figures, and every ``rj`` figure is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure at ss
     - 932ef86
     - 4de6b73
   * - ``rj_ps`` (estimate)
     - 9.41
     - 8.34
   * - V-to-I and band mirrors, ps
     - 7.70
     - 6.39
   * - Ring stages, ps
     - 4.29
     - 4.23
   * - tc_bias, ps
     - 3.06
     - 3.06
   * - Filter resistor, ps
     - 1.12
     - 1.12
   * - Pump, ps
     - 0.41
     - 0.41
   * - ``rj_estimate_fom_db``
     - -218.52
     - -218.31
   * - ``rj_estimate_power_mw`` (kick run, ring and bias)
     - 1.591
     - 2.120
   * - ``bw_mhz``, smallest and largest
     - 1.375, 1.806
     - 1.378, 1.809
   * - ``pm_deg``, smallest
     - 62.1
     - 62.08
   * - ``sar_lock_us``
     - 9.75
     - 9.63
   * - ``fallback_lock_us``
     - 6.19
     - 6.15

The same command at tt and ff on commit 4de6b73 (``build/signoff/model_tt_v8`` and ``build/signoff/model_ff_v8``) gave ``rj_ps`` estimates of 9.88 and 12.65 ps, of which the ring stages give 6.30 and 9.59 ps, the control path 6.76 and 7.25 ps and tc_bias 3.24 and 3.69 ps. The jitter row is judged at ss only. ``bw_mhz`` is 1.344 to 1.810 at tt and 1.395 to 1.810 at ff, ``pm_deg`` 63.04 and 61.92, ``sar_lock_us`` 9.59 and 9.31, and ``fallback_lock_us`` 4.59 and 4.15. Three hand-over settings at each of tt and ff end without lock, as on commit 8d87831.

The ring bench (``signoff sim signoff/treeclock.toml ring --corner C --out build/signoff/ring_v8_C`` on commit 1e21113, whose circuit is that of 4de6b73) was compared code by code with the same bench on main's circuits (``build/signoff/ring_before_C``). The ring's frequency moved by -1.73 to +0.08% at tt, -4.54 to -0.83% at ss and -0.44 to +0.57% at ff, and icp_ref by +0.11 to +1.32%, +0.39 to +1.90% and -2.42 to +0.18%. The largest moves are at the bottom of band 0 at ss. range_low, range_high and band_overlap are 278.9 MHz, 1305.5 MHz and 74.6% at tt, 278.0 MHz, 1095.5 MHz and 73.6% at ss, and 309.1 MHz, 1647.3 MHz and 75.9% at ff.

The estimate now meets the specification's 9 ps at ss and misses its 7 ps stretch. With the ring stages, tc_bias, the filter resistor and the pump as they are, the stretch needs the control path below about 4.5 ps.

At ss both runs have four hand-over settings without lock, against none on commit 8d87831. The ring's band 3 now reaches down to 550 MHz at ss, so the lowest lock point is N = 11 in band 3 at 0.378 V, below DAC tap 0 and the lower rail's threshold. Driven from tap 0 in manual mode, the loop trips the rail and sets out_of_range at every hand-over phase. The SAR picks band 2 for N = 11.

Jitter with the reset weighting
-------------------------------

The figures below come from ``signoff sim signoff/treeclock.toml model --corner ss --out build/signoff/model_ss_ccfb612`` and the same command at tt and ff (``build/signoff/model_tt_ccfb612`` and ``build/signoff/model_ff_ccfb612``), all on commit ccfb612, which weights the sources by the reset process, integrates to exactly 25 MHz, sums the loop's power and takes the rail thresholds from the DAC's string. The circuits are those of commit 0fda6fc. All are model figures, and every ``rj`` figure is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - tt
     - ff
   * - ``rj_ps`` (estimate)
     - 5.07
     - 5.98
     - 7.56
   * - V-to-I and band mirrors, ps
     - 3.91
     - 4.10
     - 4.37
   * - Ring stages, ps
     - 2.62
     - 3.86
     - 5.74
   * - tc_bias, ps
     - 1.77
     - 1.87
     - 2.13
   * - Filter resistor, ps
     - 0.63
     - 0.71
     - 0.79
   * - Pump, ps
     - 0.24
     - 0.24
     - 0.23
   * - ``rj_estimate_power_mw`` (loop at 750 MHz)
     - 3.887
     - 4.161
     - 4.467
   * - ``rj_estimate_fom_db``
     - -220.0
     - -218.27
     - -215.93
   * - ``sar_lock_us``
     - 9.59
     - 9.59
     - 9.31
   * - ``handover_lock_us``
     - 3.375
     - 3.155
     - 2.595
   * - ``handover_misses``, ``handover_trips``
     - 0, 0
     - 0, 0
     - 0, 0

.. list-table::
   :header-rows: 1

   * - Loop power at 750 MHz, mW
     - ss
     - tt
     - ff
   * - tc_ring
     - 1.963
     - 2.048
     - 2.093
   * - tc_bias and spare leg
     - 0.057
     - 0.058
     - 0.063
   * - tc_div
     - 0.348
     - 0.372
     - 0.404
   * - tc_outbuf
     - 0.886
     - 0.965
     - 1.052
   * - tc_pfd
     - 0.048
     - 0.052
     - 0.057
   * - tc_cp
     - 0.236
     - 0.254
     - 0.292
   * - tc_dac
     - 0.349
     - 0.412
     - 0.505

With the whole-period weighting and the cut at 19.95 MHz the same circuits gave 9.88 ps at tt (commit 0fda6fc, ``build/signoff/model_tt_before``), 1.65 times the present figure. At ss the old estimate was last run on commit 4de6b73 (8.34 ps), whose tc_cp and tc_dac differ from the present ones. The estimate now meets the specification's 9 ps at ss and its 7 ps stretch. At ff, where the row is not judged, the ring stages give the largest share.

With the rails half a step outside the end taps, every hand-over setting locks at every corner. The settings that ended without lock before (three at tt and at ff on commit 4de6b73, four at ss) were driven from tap 0 and tripped the old rail at tap 0 during the pull-in. The SAR's lock at N = 10 moved from 9.55 to 9.59 µs at tt, and at N = 14 from 8.61 to 8.55 µs, although neither run comes near a rail in either version. The thresholds are the only change to the fitted blocks, and they also move the time steps, because the solver's tolerance scales with the comparators' input voltages. The lock flag then rises two or three reference cycles apart.


Bias wait
---------

The sequencer waits 48 reference cycles (about 1 µs) after the synchronised reset release before its first search or hold, because tc_bias must start within 1 µs. The model runs the same logic through d_cosim, so the wait is in every acquisition time, and the SAR lock budget of 15 µs holds it. In the clean-clone CI run of commit c247a85, with the wait and on the landed select latch, the model bench gave ``sar_lock_us`` 10.79, 9.99 and 10.25 µs, ``fallback_lock_us`` 5.65, 7.19 and 3.59 µs and ``rj_ps`` 5.46, 4.35 and 7.24 ps at tt, ss and ff, with every hand-over setting locked. At ss the estimate splits into 3.43 ps from the V-to-I and band mirrors, 2.15 ps from the ring stages, 1.48 ps from tc_bias, 0.55 ps from the filter resistor and 0.22 ps from the pump, and the figure of merit is -221.0 dB on 4.23 mW.

Time steps
----------

The behavioural loop runs take a maximum step of 53.2 ps, and the ring model in them has its output edges at sharpness 3 (6 in the loop bench's settling run and in ``make loop-behav``). Each output still crosses half the supply where the model's phase says, so the step sets only how finely the edges are drawn. The kick run takes 200 steps a ring period at reltol 1e-4. In the clean-clone CI run of 79a029e the bench gave ``sar_lock_us`` 10.73, 10.19 and 10.23 µs, ``fallback_lock_us`` 5.67, 7.23 and 3.59 µs and ``rj_ps`` 5.40, 4.34 and 7.57 ps at tt, ss and ff, with ``model_cpu_s`` 412, 436 and 404 s. Against the earlier 26.6 ps and 2 ps steps the SAR codes are the same and the lock flags move by at most three reference cycles. The ring stages' share of the estimate at ff is 5.91 ps at the new kick step against 5.52 ps at 2 ps on the same deck, because the sensitivity's flanks are steepest there, so the ff estimate is about 4% high. The document *Bench CPU time* gives the runs side by side.
