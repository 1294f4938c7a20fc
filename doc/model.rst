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
     - The ring bench deck, 64 codes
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
     - Behavioural DAC and rail thresholds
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

Random jitter estimate
----------------------

``rj_ps`` is an estimate, printed at every corner and judged at ss. The ring runs at the curve's 750 MHz point in the band that the SAR picks for N = 15. Thirty-one 5 fC kicks on the tap node, one every 4 7/31 periods, give the timing shift per coulomb over the cycle, and its mean and rms set how a stage's current noise moves the ring's edges. Three .noise runs give the device noise at the cycle's bias points.

.. list-table::
   :header-rows: 1

   * - Source
     - .noise run
     - Path to the timing
   * - Ring stages
     - One stage with its input and output held at half the supply, current into the output clamp
     - Kick sensitivity, five stages adding in power
   * - V-to-I, band mirrors and bias
     - The pump reference current over its gain from vctrl, device by device
     - k_n, as a voltage on vctrl
   * - Filter resistor
     - 4kTR, divided between C2 and the series R and C1
     - k_n
   * - Pump
     - tc_cp with UP on, current into a held vctrl, flowing for twice the on-time a cycle
     - Filter impedance and k_n, less the injecting loop's integral path

Each source's timing noise is integrated from 10 kHz to 25 MHz after the reference injection, which restarts the ring's timing error every reference cycle (a factor of 4·sin²(πf/f_ref)). The reference is taken as clean. The bench prints each source's share (``rj_estimate_*_ps``), the kick run's ring frequency and power, and the figure of merit 10·log10(σ²·P/1 mW) as ``rj_estimate_fom_db``, where P is the ring's and bias's power in the kick run.

Fault
-----

``tests/faults/pump_mirror_ratio.patch`` draws the pump's reference diode at twice the width of its copies, so every pump current is half of icp_ref. It is declared as a fault on ``spec:loop_bandwidth``.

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

The jitter estimate misses the specification's 9 ps at ss. The V-to-I, its amplifier and the band mirrors give 13.3 ps of the 14.3 ps there, from an input-referred noise of about 150 nV/√Hz at vctrl above 1 MHz at tt, where k_n is about 1 /V. The ring stages give 4.2 ps and tc_bias 2.7 ps.

The fault patch was checked on a copy of commit 8d87831 with ``tests/faults/pump_mirror_ratio.patch`` applied, by the same command at tt (``build/signoff/fault_tt`` in that copy). ``bw_mhz`` fell to 0.709 and 0.945 MHz, so the loop bandwidth row is missed, and ``pm_deg`` to 59.13.

The SAR's own hand-over near a rail was run once by hand outside the bench, from the ff run's fitted blocks (commit 8d87831): at N = 15 the SAR ends on code 48 (band 3, tap 0), and with the reference moved by a quarter, half or three quarters of a period at hand-over the rail comparator trips, the stepper moves one band and the loop locks at 10.46, 10.46 and 10.47 µs after reset release, against 9.27 µs with the reference unmoved. The bench's ``sar_lock_us`` takes the reference unmoved only.
