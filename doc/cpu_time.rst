Bench CPU time
==============

The newest clean-clone run of ``.ci/run`` is on commit 38a9012, started with an empty HOME under ``/usr/bin/time -v`` on this 8-core machine while no other work ran. It exited 0 after 2154 s (35.9 minutes) of wall time and 10,043 s of CPU time (9,921 s user and 123 s system), with both sign-offs SIGNOFF OPEN and all three faults caught (173 s of wall time). It adds the loop bench's model comparison (see "Model comparison"). A clean clone of 325e29f, the same benches, took 31.8 minutes and 9,288 s just before, and stopped only on a pending row that the comparison had made stale, which shows how far this machine's CPU figures move from run to run.

Two clean-clone runs of commit 0858095, which changes only the README and the design review, were made later on the same machine with no other work running. The first was started through ``env -i`` with an empty HOME. It exited 0 after 45:13 of wall time and 12,818 s of CPU time (12,657 s user and 161 s system). The second was started as CI starts it, with the shared folder copied beside the clone. It exited 0 after 44:07 and 12,605 s (12,452 s user and 154 s system). Both ended SIGNOFF OPEN for both configurations with all three faults caught, and every loop figure was the same as in the run of 38a9012. In the second run the loop bench took 2,223, 2,179 and 2,290 s at tt, ss and ff, the settling run 881, 905 and 822 s, the transistor cycles 879, 799 and 940 s, the model bench 635, 698 and 646 s, the fits bench 98, 137 and 90 s, and the logic bench 78 s. The tree's benches are the same as in 38a9012, so the rise of about a quarter in every bench is this machine's, not the tree's. No cause was looked for.

.. list-table::
   :header-rows: 1

   * - Bench (CI run of 38a9012)
     - tt, s
     - ss, s
     - ff, s
   * - loop bench in all (``loop_cpu_s``)
     - 1734
     - 1724
     - 1851
   * - settling run (``settle_cpu_s``)
     - 648
     - 693
     - 632
   * - transistor cycles (``cycles_cpu_s``)
     - 696
     - 630
     - 753
   * - model comparison
     - 355
     - 344
     - 432
   * - the loop bench's ring sweep, two runs
     - 35.8
     - 56.9
     - 34.1
   * - model bench (``model_cpu_s``)
     - 529
     - 565
     - 531
   * - fits bench (``fits_cpu_s``)
     - 77
     - 114
     - 78
   * - spo bench, 20 samples (mean a sample, deck to log)
     - 347 (17.3)
     - 343 (17.2)
     - 371 (18.6)
   * - select bench, the corner and its crossing (deck to log)
     - 160
     - 159 and 175 (-40 C)
     - 204 and 156 (125 C, 1.71 V)
   * - leakage bench (deck to log)
     - not run
     - 10
     - 11 (125 C, 1.71 V)
   * - treeclock ring bench (deck to log)
     - 39
     - 42
     - 36
   * - tc_ring ring bench (deck to log)
     - 47
     - 48
     - 49

The logic bench took 69 s (``logic_cpu_s``).

The run of 657a9ad below came before the model comparison.

The newest clean-clone run of ``.ci/run`` is on commit 657a9ad, started with an empty HOME under ``/usr/bin/time -v`` on this 8-core machine while no other work ran. It exited 0 after 1998 s (33.3 minutes) of wall time and 10,386 s of CPU time (10,253 s user and 133 s system), with both sign-offs SIGNOFF OPEN and all three faults caught (146 s of wall time). That is within the plan's 45 minutes but over its 9,000 s. A clean-clone run of cddb5cb, whose benches were those of 9938b6a, took 45.1 minutes and 13,340 s (13,174 s user, 166 s system) on the same machine just before the changes below.

.. list-table::
   :header-rows: 1

   * - Bench (CI run of 657a9ad)
     - tt, s
     - ss, s
     - ff, s
   * - loop bench in all (``loop_cpu_s``)
     - 1676
     - 1661
     - 1698
   * - settling run (``settle_cpu_s``)
     - 782
     - 858
     - 756
   * - transistor cycles (``cycles_cpu_s``)
     - 846
     - 718
     - 894
   * - the loop bench's ring sweep, two runs
     - 48.3
     - 84.7
     - 48.3
   * - model bench (``model_cpu_s``)
     - 620
     - 655
     - 609
   * - fits bench (``fits_cpu_s``)
     - 77
     - 108
     - 77
   * - spo bench, 20 samples (mean a sample, deck to log)
     - 469 (23.5)
     - 394 (19.7)
     - 489 (24.4)
   * - select bench, the corner and its crossing (deck to log)
     - 168
     - 165 and 214 (-40 C)
     - 244 and 193 (125 C, 1.71 V)
   * - leakage bench (deck to log)
     - not run
     - 14
     - 12 (125 C, 1.71 V)
   * - treeclock ring bench (deck to log)
     - 56
     - 65
     - 56
   * - tc_ring ring bench (deck to log)
     - 37
     - 42
     - 38

The logic bench took 62 s (``logic_cpu_s``). In the transistor cycles the alignment run took 38 to 51 s, the two short runs 143 to 221 s each and the lock run 376 to 468 s. The deck figures are each run's time from its deck to its finished log, which includes any wait for a free core, so they overstate the CPU.

The run of 9938b6a below came before the changes in "Settling run and loop ring sweep" and "Transistor cycles from a predicted start".

The newest clean-clone run of ``.ci/run`` is on commit 9938b6a, started with an empty HOME under ``/usr/bin/time -v`` on this 8-core machine while no other work ran. It exited 0 after 2715 s (45.2 minutes) of wall time and 12,427 s of CPU time (12,282 s user and 146 s system), with both sign-offs SIGNOFF OPEN and all three faults caught. That is over the plan's 9,000 s. This machine also ran slower than for the runs below: the model bench of e5cba40 took 547 s at tt alone on the quiet machine in the same session, against 412 s in the CI run of 79a029e.

.. list-table::
   :header-rows: 1

   * - Bench (CI run of 9938b6a)
     - tt, s
     - ss, s
     - ff, s
   * - loop bench in all (``loop_cpu_s``)
     - 2394
     - 2409
     - 2369
   * - settling run (``settle_cpu_s``)
     - 812
     - 925
     - 755
   * - transistor cycles (``cycles_cpu_s``)
     - 1427
     - 1285
     - 1485
   * - the loop bench's ring sweep
     - 154.6
     - 198.6
     - 129.2
   * - model bench (``model_cpu_s``)
     - 600
     - 648
     - 611
   * - fits bench (``fits_cpu_s``)
     - 78
     - 107
     - 75
   * - spo bench, 20 samples (mean a sample, deck to log)
     - 398 (19.9)
     - 392 (19.6)
     - 448 (22.4)
   * - select bench, the corner and its crossing (deck to log)
     - 156
     - 152 and 188 (-40 C)
     - 181 and 168 (125 C, 1.71 V)
   * - leakage bench (deck to log)
     - not run
     - 10
     - 11 (125 C, 1.71 V)

The transistor cycles now make an alignment run, three or four search runs of five cycles at 50 steps (79 to 131 s each), two probe runs of 8.9 cycles at 100 steps (200 to 262 s each) and one lock run of 22 cycles (530 to 584 s). That is about 24 to 27 s a reference cycle at 100 steps, against 13.4 s in the CI run of 79a029e. The logic bench took 70 s and the faults 180 s of wall time.

The run of 79a029e below is the one that the earlier changes were measured against.

The figures below come from the clean-clone run of ``.ci/run`` on commit 79a029e, started with an empty HOME under ``/usr/bin/time -v`` on this 8-core machine with no other work on it. It exited 0 after 1771 s (29.5 minutes) of wall time and 8,873 s of CPU time (8,806 s user and 66 s system), with 501% of a core on average. Both sign-offs ended SIGNOFF OPEN. The sign-off of ``signoff/treeclock.toml`` spent 1476 s of wall time on its spec check and 243 s on the three faults, and that of ``signoff/tc_ring.toml`` 34 s on its spec check. The run before, on commit c247a85, took 65 minutes and 20,977 s. A second clean-clone run of the same tree (commit 5367aef, which adds only a test helper's refactor) pinned to two of the cores with ``taskset -c 0,1`` exited 0 after 86 minutes (5180 s) and took 9,988 s of CPU (9,912 s user, 76 s system), over the 9,000 s. In it the loop bench took 1481, 1412 and 1807 s at tt, ss and ff, with the transistor cycles at 663, 505 and 1083 s against 518, 416 and 692 s on 8 cores, and the model and fits benches about the same as on 8 cores. Why the transistor cycles cost more there was not looked into.

The command benches print their own CPU, the kernel's user and system time of their finished ngspice and Icarus runs (``loop_cpu_s``, ``settle_cpu_s``, ``cycles_cpu_s``, ``model_cpu_s``, ``fits_cpu_s`` and ``logic_cpu_s``). The deck benches print none, so their figures below are each run's time from its deck to its finished log, which at one run a core is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench (CI run of 79a029e)
     - tt, s
     - ss, s
     - ff, s
   * - loop bench in all (``loop_cpu_s``)
     - 1323
     - 1294
     - 1438
   * - settling run (``settle_cpu_s``)
     - 690
     - 737
     - 641
   * - transistor cycles (``cycles_cpu_s``)
     - 518
     - 416
     - 692
   * - the loop bench's ring sweep
     - 115.5
     - 140.5
     - 105.5
   * - model bench (``model_cpu_s``, with its ring sweep)
     - 412
     - 436
     - 404
   * - fits bench (``fits_cpu_s``, with its ring sweep)
     - 133
     - 160
     - 123
   * - spo bench, 20 samples (mean a sample)
     - 474 (23.7)
     - 411 (20.5)
     - 550 (27.5)
   * - select bench, the corner and its crossing
     - 150
     - 152 and 190 (-40 C)
     - 197 and 152 (125 C, 1.71 V)
   * - treeclock ring bench
     - 34
     - 39
     - 32
   * - tc_ring ring bench
     - 31
     - 34
     - 29

The logic bench took 58.0 s (``logic_cpu_s``). The three faults rerun the logic bench once and the fits and ring benches at each corner, about 580 s by the figures above. The transistor cycles made 4, 3 and 5 search runs at tt, ss and ff (each 51 to 85 s), a lock run of 254, 238 and 264 s and an alignment run of 20 to 36 s.

Runs one at a time
------------------

Every command bench now runs its ngspice decks one at a time (``spice_start`` queues a deck and ``spice_wait`` runs the queue up to it), because sign-off hands each bench one core, and the loop bench's two or three runs beside each other put more processes on the machine than it had cores. A run is a child that Tcl waits for, so the kernel adds its user and system time to the bench's reaped children, and each run's CPU (the ``took`` lines) and the loop bench's ``settle_cpu_s``, ``cycles_cpu_s`` and ``loop_cpu_s`` are that count. Before, they were ngspice's analysis time, which in this build is wall time, and a run that the bench script had not reaped when it exited was missing from ``/usr/bin/time``'s total.

On this machine a process's CPU time grows with the load on the other cores, and more for a large deck than for a small one. The same ring deck (a five-stage ring, 150 ns) took 23.5 s of user time alone, 24.4 s with two copies at once, 29.0 s with eight and 36.4 s with sixteen on the 8 cores, and 30.5 s with two copies on one core. The settling run at tt took 1005 s of CPU on one core while the other seven ran helpers' benches, against 702 s of analysis time on three otherwise idle cores in an earlier calibration.

Loop bench
----------

The zero-charge search now runs a step's points one at a time, the nearer one first, and leaves the rest of the step unrun once a point decides it (``search_step_done``): a bracket ends a widening step, a first point whose drift puts the zero on its far side leaves the point beyond it unrun, and a refining point whose drift differs from the bracket's low end fixes the narrowest bracket. The bracket and the zero come out as if every point had run, as long as the drift changes sign once, which the widening already takes for granted.

.. list-table::
   :header-rows: 1

   * - Loop bench
     - tt before
     - tt after
     - ss after
     - ff after
   * - search runs
     - 6
     - 4
     - 3
     - 5
   * - zero-charge vint, V
     - 0.6631
     - 0.6631
     - 0.8159
     - 0.5106
   * - ``spur_dbc``
     - -38.6
     - -38.6
     - -28.9
     - -27.5
   * - ``period_error_ps``
     - 77.9
     - 77.9
     - 62.0
     - 116.5
   * - ``power_mw``
     - 4.516
     - 4.516
     - 4.276
     - 4.787
   * - ``locked``
     - 1
     - 1
     - 1
     - 0
   * - CPU of the whole bench, s
     - 2632
     - 2046
     - 1950
     - 2335

Before is main at 71ec866 with its runs side by side on three cores, after is 34211bb with one run at a time on one core, both at ``signoff sim signoff/treeclock.toml loop --corner C`` with the bench's process tree counted by a cpuacct cgroup while the other cores ran other benches. The ss and ff figures are those of the CI run of c247a85, which made 4 and 6 search runs there. In the after runs the settling run took 1005, 962 and 842 s, the transistor cycles 788, 775 and 1306 s (lock run 395, 437 and 530 s) and the ring sweep 245, 204 and 178 s.

In the CI run of 79a029e, which also has the ring decks' settled frequencies (see Ring benches), the lock run gave ``spur_dbc`` -39.6, -28.9 and -24.9 dBc and ``period_error_ps`` 75.1, 62.0 and 134.8 ps at tt, ss and ff. At ff the SAR's curve moved by up to 0.03%, the search's zero moved from 0.5106 to 0.5100 V, and the two-cycle pattern of fb's error grew from about 80 to about 125 ps, so the ff lock, which misses already, is that sensitive to its start.

The settling run was profiled again by the swap method over its first 2.0 us at tt, two decks started together on two cores of a loaded machine. With every block on transistors it took 394.5 s of user time, with the behavioural DAC 190.9 s (started beside it), and with the behavioural PFD 188.2 s against 315.3 s with the behavioural pump (that pair started together later). Time points (81,617 to 82,128) and Newton iterations (0.295 to 0.311 million) hardly change, so the DAC and the PFD each cost about half of the device evaluations, and the two shares do not add up, which this profile does not explain. Both blocks are in the loop (the DAC hands vint over at the end of the hold and its rail comparators watch vint for the logic), so both stay on transistors. The time step is the 50 steps a ring cycle of the maximum step throughout. A maximum step of a tenth of a ring period over the first 0.6 us, where the PFD is off, took 8,560 time points and 42.3 s against 23,215 and 68.6 s, but ngspice keeps one maximum step for a run, and the breakpoints that would bring back 50 steps a ring cycle from the hold's end cut the step and the integration order after each one, so this was not tried in the settling run.

Ring benches
------------

Each code now starts from its own operating point with gmin stepping, skips five ring periods and times the first later period that lies within 0.05% of the one before it, where it used to wait 5/f (at most 12 ns) and time four periods. Run as a ring bench, a deck times only the two end taps of every band and then halves the lock band's taps down to the two around 750 MHz (12 codes at tt and ss). The model bench gets all 64 codes through ``ring_deck``, which sets the deck's ``sweep_all``, and the fits and loop benches give the deck a plan of codes (below, and in "Settling run and loop ring sweep"). The gain figures (``kn_min_per_v``, ``kn_max_per_v``, ``icp_kn_min_uav`` and ``icp_kn_max_uav``) come only from a whole sweep, and no row uses them.

.. list-table::
   :header-rows: 1

   * - Run, user and system time
     - before, s
     - after, s
   * - treeclock ring bench, tt (d92ba00 against 41a904d)
     - 115.7
     - 37.2
   * - tc_ring ring bench, tt (the same commits)
     - 121.2
     - 34.8
   * - treeclock ring bench, ss (the same commits)
     - 145.8
     - 42.4
   * - whole sweep, tt, alone one after the other (841f2bc against 9d1796c)
     - 159.0
     - 117.4
   * - tc_ring whole sweep, tt, the same way
     - 148.3
     - 106.2

Every figure that the two ring benches print at tt and ss is the same on both sides of the last change, to every printed digit (f_low 254.896 and f_high 1216.56 MHz, ``ref_level_pct`` 0.0230175 and ``ref_fall_ps`` 0.75 at tt for treeclock). The per-code change moved every tt frequency by at most 0.022% (band 0 tap 0, 254.952 to 254.896 MHz, the settled value), every pump current by at most 0.0009%, ``ref_level_pct`` from 0.02083 to 0.02302 and ``ref_fall_ps`` from 0.7546 to 0.7500 at tt. At ss band 0's taps 0 to 3 moved by up to 0.31%, because the old 12 ns wait gave only about three periods at 230 MHz, and a 60 ns run from the operating point settles where the new deck reads.

A whole sweep at tt (the ring deck of ``signoff sim signoff/treeclock.toml fits --corner tt`` on e5cba40, rerun with ``rusage`` after every code beside another run) spent its time as below. Each operating point takes about 560 Newton iterations of gmin stepping, each transient runs at exactly the 10 ps step to fb's sixth rise (the seventh at band 0 tap 0) at 3.4 iterations a point, and the times are ngspice's analysis times, which here are wall times.

.. list-table::
   :header-rows: 1

   * - Part of the sweep
     - time points
     - transients, s
     - operating points, s
   * - band 0, 16 codes
     - 23,624
     - 36.8
     - 3.8
   * - band 1, 16 codes
     - 18,699
     - 33.2
     - 3.5
   * - band 2, 16 codes
     - 14,848
     - 24.7
     - 3.5
   * - band 3, 16 codes
     - 11,663
     - 21.8
     - 3.9
   * - 750 MHz run
     - 5,144
     - 9.6
     -

A code takes 485 (band 3 tap 15) to 2,498 (band 0 tap 0) time points and 1.0 to 3.7 s. Fewer settled periods and source stepping for the operating points were tried too (see the design failures) and not used.

A sweep for the loop decks now leaves out the 750 MHz run, whose figures only the ring bench prints, and is otherwise the same deck, so the loop and model benches get the same table to every digit. The fits bench reads frequencies only in the bands that its SAR and fallback end in for some N, and the pump current of every code. Its deck therefore follows a plan. A first run times tap 0 of bands 1 to 3 and band 2's top tap, and each later run times every untimed tap of a band that a search ends in or reads on the frequencies so far, until no search reads an untimed code. The last run also takes the operating point's pump current at every other code, which lies within 9 ppm of the mean over a timed period. At tt and ss this times bands 2 and 3 (33 codes) and at ff bands 1 to 3 (48 codes), each in two runs.

.. list-table::
   :header-rows: 1

   * - Figure or run, tt
     - before (e5cba40)
     - after (229fa37)
   * - frequencies, worst change
     -
     - 0% (every timed code the same to six digits)
   * - pump currents, worst change
     -
     - 0.00087% (band 1 tap 6, 11.4336 to 11.4335 uA, from the operating point)
   * - fits bench ``bw_mhz``
     - 1.368 to 1.852
     - the same
   * - fits bench ``pm_deg``
     - 62.87
     - the same
   * - whole sweep, time points
     - 73,978
     - 68,834
   * - whole sweep, CPU, s (the two decks started together)
     - 122.5
     - 115.3
   * - fits bench's sweep, CPU, s (started together)
     - 116.8
     - 55.7 (9.4 and 46.3)
   * - fits bench, ``fits_cpu_s``
     - 148
     - 75
   * - model bench, ``model_cpu_s``
     - 547
     - 491

The paired runs were ``ngspice -b`` under ``/usr/bin/time`` on the decks that the benches wrote, the old deck on one core beside the new one on another. The bench figures come from ``signoff sim signoff/treeclock.toml fits --corner C`` and ``signoff sim signoff/treeclock.toml model --corner tt``, run before and after on a machine shared with other work, so their CPU times compare only roughly. The model bench printed every figure the same before and after. At ss and ff the fits bench printed the same ``bw_mhz`` (1.368 to 1.894 and 1.403 to 1.884), ``pm_deg`` (61.48 and 61.95) and sweep lines, every timed frequency was the same to six digits and every current within 0.00073%, and ``fits_cpu_s`` went from 187 to 92 s at ss and from 138 to 88 s at ff. Both ring benches at tt printed every figure the same as before. The loop bench and the pump fault were not rerun.

Spo bench
---------

The spo bench ties the ring's tap to ground, so the ring stands at its operating point while its V-to-I still sets icp_ref, and it moves the hold, the DAC code and its pulses by ``alter`` after one reset at the start instead of a reset before each of its six runs. A tt sample now takes 2,233 to 2,273 time points and 13,133 to 13,910 Newton iterations, against 2,643 to 2,685 and 17,752 to 18,336 before, and the six operating points still take 2,290 to 2,950 of them (5,054 at ff).

.. list-table::
   :header-rows: 1

   * - Run
     - before, ps at 0.22, 0.5, 0.78 vdd
     - before, s
     - after, ps
     - after, s
   * - tt nominal
     - 19.57, -13.38, -5.96
     - 24.4
     - 19.31, -12.83, -5.71
     - 15.5
   * - tt sample 1
     - 2.18, -24.77, -14.06
     - 23.5
     - 1.42, -23.16, -14.28
     - 17.8
   * - tt sample 2
     - 0.75, -30.66, -26.97
     - 23.7
     - -0.11, -29.62, -26.15
     - 15.8
   * - tt sample 3
     - 42.34, 1.51, 6.39
     - 23.5
     - 40.62, 1.80, 7.09
     - 18.1
   * - tt sample 4
     - 48.24, -10.78, -6.49
     - 26.7
     - 48.10, -10.66, -5.69
     - 17.8
   * - ss sample 1
     - -8.77, -39.03, -10.21
     - 20.8
     - -9.58, -40.13, -8.72
     - 16.8
   * - ff sample 1
     - 13.45, -28.73, -27.29
     - 26.2
     - 14.56, -29.67, -25.90
     - 18.2

Before is main at e5cba40 and after is commit 15fa282. Each deck was built as ``signoff sim signoff/treeclock.toml spo --corner C`` builds it for that sample (the kit's mismatch section and the sample's seed), the old and the new deck of a row were started together, two ngspice runs on the shared 8-core machine, and the time is each finished run's user and system time. A second batch of the same tt runs took 22.3 to 25.3 s before and 15.7 to 17.0 s after, so a tt sample costs about 30% less, an ss sample about 19% and an ff sample about 31%. Scaled from the CI run of 79a029e, the 60 samples come to about 1,040 s against 1,435 s, which still misses the 660 s line.

The offsets moved by up to 1.72 ps (tt sample 3 at 0.22 vdd), 1.49 ps at ss and 1.39 ps at ff, more than the 0.5 ps that the change was to keep. Most of that is the bench's own scatter with its time steps. The old deck with only its print step at 4 ps instead of 5 ps moved by up to 2.33 ps (tt sample 2 at 0.78 vdd), while the new deck gave every offset to the last digit. Both decks were also run at reltol 1e-5 with a 5 ps step cap, and there the tt offsets of old and new agree within 0.64 ps except sample 3 at 0.22 vdd (41.31 against 42.33 ps). A 4.8 ps cap moved those runs by up to 0.85 ps on its own. Against its own fine run, the old deck was off by up to 2.67 ps (0.88 ps on average over the fifteen offsets) and the new deck by up to 2.83 ps (1.19 ps). The attempts that were dropped are in the design failures under "Static phase offset bench at 11 s a sample".

The change before this one is below.

The spo bench reads a cycle's charge at a 0 V source on the pump's output over 2.5 ns from half a nanosecond before the reference edge, and adds the pump's idle current over the rest of the reference period and the hold's current over the whole period, both from the operating point. The two AC runs for the node capacitances and 18 ns of every cycle's tail are gone. Each deck was run alone on a core (``/usr/bin/time -v``), before at 841f2bc and after at d2ea09b, with the decks that ``signoff sim signoff/treeclock.toml spo --corner tt --samples 4`` writes.

.. list-table::
   :header-rows: 1

   * - tt run
     - before, ps at 0.22, 0.5, 0.78 vdd
     - before, s
     - after, ps
     - after, s
   * - nominal
     - 20.42, -12.36, -6.49
     - 141.6
     - 19.57, -13.38, -5.96
     - 22.0
   * - sample 1
     - 1.90, -23.21, -15.08
     - 103.8
     - 2.18, -24.77, -14.06
     - 21.5
   * - sample 2
     - 0.49, -30.87, -26.11
     - 99.9
     - 0.75, -30.66, -26.97
     - 20.8
   * - sample 3
     - 40.42, 1.98, 6.36
     - 99.3
     - 42.34, 1.51, 6.39
     - 21.5
   * - sample 4
     - 47.23, -10.68, -6.20
     - 127.0
     - 48.24, -10.78, -6.49
     - 21.9

The offsets moved by 0.04 to 1.93 ps with no common sign. The old bench itself moved by up to 1.35 ps when only its print step went from 5 to 4 ps (sample 1 at 0.5 vdd), and the new sample 1 lies within 0.2 ps of that run. Sample 1 took 19.5 s at ss and 24.6 s at ff after the change. The 15 s line is not met; the design failures give the attempts.

Select bench
------------

The select bench's search points above the low end stop five low-end periods after their wait, and the search and free runs move the control voltage, the band and the PWL levels by alter with each parameter's exact value instead of alterparam and a reset (7f5172a, 141.2 s against 146.6 s at tt).

The search, free and calibration runs now pause on a count of time points every half target period and stop once the edges they measure are in: fb's fifth rise after the wait in a search point, fb's rise in the second PFD window in the free run, and fb's own rise and the second reference edge in the calibration. A pause at a point count leaves every time step as in the whole run, so the main runs start from the same control voltage and pulse times, and both waveform files and every figure the bench printed before are byte for byte the same at tt. The two runs below were started together, each as ``signoff sim signoff/treeclock.toml select --corner tt --at temp=27 --at vdd=1.8 -j 1`` under ``/usr/bin/time -v``, before on e5cba40 and after on branch commit 3844bbb, while other benches loaded the machine (a load of about 18 on 8 cores).

.. list-table::
   :header-rows: 1

   * - tt run
     - before
     - after
   * - 480 MHz search points, time points
     - 2208, 1663, 1663
     - 1417, 993, 993
   * - 480 MHz free run and calibration, time points
     - 1597, 1561
     - 1383, 1398
   * - 480 MHz main run, time points
     - 6215
     - 6215
   * - 780 MHz search points, time points
     - 1372, 834, 834
     - 810, 579, 612
   * - 780 MHz free run and calibration, time points
     - 1624, 1510
     - 1343, 1349
   * - 780 MHz main run, time points
     - 6079
     - 6079
   * - time points in all
     - 27,160
     - 23,171
   * - CPU time (user and system), s
     - 139.3
     - 121.7
   * - ``ring_mhz_480``, ``ring_mhz_780``
     - 486.91, 797.23
     - 486.91, 797.23
   * - ``phase_480_early_ps``, ``phase_480_late_ps``
     - -83.7, 10.9
     - -83.7, 10.9
   * - ``set_shift_ps``, worst of 12
     - 6.44
     - 6.44
   * - ``missing_late`` at 480 and 780 MHz
     - 0.4574, 0.5711
     - 0.4574, 0.5711

The after column also prints ``inject_shift_lead`` and ``inject_shift_lag`` (the design failures, "Injection shift on the select bench"), which take no run of their own. The same bench took 136.8 s at ss, 180.5 s at ff, 147.1 s at ss and -40 °C and 154.1 s at ff, 125 °C and 1.71 V, one point a command and two commands at once on the same loaded machine, so about 740 s for the five runs against about 841 s in the CI run of 79a029e, which was not run beside it. The ss and -40 °C run now gives its figures (see the design failures). The two main runs at 60 steps a ring cycle hold 12,294 of the 23,171 time points, and they are what keeps the bench above the 240 s of its budget line.

Model and fits benches
----------------------

The model bench's kick run takes 200 steps a ring period at reltol 1e-4 (2 ps and 1e-5 before), and its behavioural loop runs take a maximum step of 53.2 ps with the ring model's edges at sharpness 3, which leaves each output's crossing where it was. Its run limits are counts of reference cycles. Each run below is alone on one core, ``signoff sim signoff/treeclock.toml model --corner tt`` on 841f2bc and on branch commit cbb7db8.

.. list-table::
   :header-rows: 1

   * - Figure or run
     - before
     - after
   * - ``sar_lock_us``
     - 10.79
     - 10.73
   * - ``fallback_lock_us``
     - 5.65
     - 5.69
   * - ``handover_misses``
     - 0
     - 0
   * - ``bw_mhz``, ``pm_deg``
     - 1.368 to 1.852, 62.87
     - the same
   * - ``rj_ps``, ring stages' share, ps
     - 5.4557, 3.4456
     - 5.4014, 3.3589
   * - kick run, s
     - 165.3
     - 56.5
   * - six SAR runs, s
     - 206.3
     - 124.1
   * - fallback and eight hand-over runs, s
     - 146.8
     - 80.5
   * - every run but the ring sweep, s
     - 577
     - 321

The SAR codes are unchanged and the lock flags move by at most three reference cycles. At ss and ff the bench took 318 and 343 s without its ring sweep, with ``rj_ps`` 4.3549 and 7.5385 ps against 4.35 and 7.24 ps in the CI run of c247a85. At ff the kick run's sensitivity has its steepest flanks, and main's kick deck rerun on the same ff deck gives 5.522 ps for the ring stages against 5.912 ps at the new step, so the estimate there is about 4% more pessimistic. The fits bench at tt took 127.7 s of CPU on d92ba00 (with the per-code ring change), against 203.2 s on 71ec866.

The logic bench now prints ``logic_cpu_s``. It took 63.0 s at 71ec866.

Leakage bench
-------------

The leakage bench makes one operating point and two transients of 12.6 and 8 ns. Sign-off runs it twice, at ss and at ff at 125 °C and 1.71 V, which adds about 21 s to the 8,873 s of the CI run of 79a029e. The decks that ``signoff sim -j 1 signoff/treeclock.toml leak --corner tt,ss,ff`` wrote on branch commit c786738 were each run again alone with ngspice under ``/usr/bin/time``, one at a time on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Leakage deck
     - user and system time, s
   * - tt
     - 11.5
   * - ss
     - 11.3
   * - ff
     - 14.4
   * - ff at 125 °C and 1.71 V
     - 9.6

The six runs of that command, signoff's own work included, took 65.4 s of CPU.

Earlier changes, before and after
---------------------------------

Each bench that changed was run once at tt before and after the change, and the figures agree within the bench's resolution.

The spo bench drives fb only near its Nth edges, caps the time step at 200 ps and takes the zero from a parabola through three cycles in place of a four-run search. Both runs are ``signoff sim signoff/treeclock.toml spo --corner tt`` on a quiet core, on 86994fb and on the branch commit 18eab4c, with the same seeds.

.. list-table::
   :header-rows: 1

   * - Run
     - before, ps at 0.22, 0.5, 0.78 vdd
     - before, s
     - after, ps
     - after, s
   * - nominal
     - 20.55, -13.02, -5.73
     - 45.8
     - 20.43, -12.91, -5.60
     - 22.2
   * - sample 1
     - 2.52, -22.02, -14.13
     - 46.6
     - 3.04, -22.16, -14.57
     - 20.4
   * - sample 2
     - 5.30, -27.23, -23.24
     - 46.7
     - 6.02, -29.71, -25.48
     - 22.1
   * - sample 3
     - 40.81, 1.98, 5.90
     - 63.3
     - 41.46, 1.88, 6.64
     - 19.5
   * - sample 4
     - 46.23, -9.91, -5.96
     - 62.6
     - 48.49, -10.49, -5.97
     - 19.6

The old search read far offsets short: in one ss sample it gave -72.7 ps where the parabola gives -80.2 ps.

The model bench was split so that the fits and loop equations run as their own short bench, which the pump fault reruns alone. At tt (``signoff sim signoff/treeclock.toml model --corner tt`` on 86994fb and on the branch commit 37f641e) every figure is unchanged: ``sar_lock_us`` 9.550, ``fallback_lock_us`` 4.610, ``bw_mhz`` 1.341 to 1.815, ``pm_deg`` 63.02, ``rj_ps`` 9.8799 and ``handover_misses`` 3. Its CPU count went from 2997 s (the old count, a sum of wall times of runs sharing one core) to 886 s of kernel CPU, and the fits bench took 120 s.

The settling run now takes the behavioural output buffer, because the gated transistor buffer switched with the ring in every cycle and cut the time step for the whole circuit. Over the run's first 0.6 µs at tt the swap cut the CPU time from 293.3 to 137.2 s and the Newton iterations from 152,846 to 106,980 (one run each on a loaded machine). The whole run at tt then gave the lock flag at 3.366 µs and ``phase_error_ps`` 1.7 (branch commit 902577d), against 3.37 µs and 2.6 ps in the CI run of b473a26. In the CI run of 9ad6fc9 it gave 3.37 µs and 1.5 ps.

The transistor cycles now make one alignment run, a bracketed search of five-cycle runs, and one lock and step run at 100 steps a ring cycle. The lock run alone was made at 100 and at 200 steps from the same start (vint 0.5937 V, tt, branch commit 47435be):

.. list-table::
   :header-rows: 1

   * - Figure
     - 100 steps
     - 200 steps
   * - ``spur_dbc``
     - -11.77
     - -11.44
   * - ``period_error_ps``
     - 148.1
     - 147.7
   * - ``power_mw``
     - 4.1093
     - 4.1075
   * - fb error, ps
     - -130 to -142
     - -138 to -149
   * - analysis time, s
     - 802
     - 1963

At tt, the old transistor cycles (86994fb) and the new ones (CI run of 9ad6fc9) both count 15 in every cycle and correct both steps with the right sign. The new search brackets its zero at 0.5916 V where the old one extrapolated to 0.5848 V, and the new lock run gives a spur of -12.9 dBc against -14.1 dBc and a power of 4.104 mW against 4.095 mW. The old lock and step runs took 1198 and 1136 s, the merged run 663 s.

The DAC bench gained the rail thresholds, an offset sweep for each comparator and the leakage at 2 nA. It took 72.0, 60.7 and 84.7 s of user time at tt, ss and ff before and 111.3, 55.9 and 140.1 s after (branch commit afabc71, on a shared core). Its 20 mismatch samples at tt took 617 s. The output buffer bench now also prints ``gated_power_mw`` (0.105 mW at tt), and every other figure is unchanged.

The settling run takes the band, DAC code and N pins, which keep their level after the register writes, from the logic's levels through 100 Ohm instead of through bench drivers, which removes 40 transistors that never switch afterwards. CPU times on this machine compare only between runs started together on the same core (the same 0.6 µs deck took 108.7 s alone and 205.0 to 248.4 s beside another run, with the same 108,091 Newton iterations), so the pair below was started together at tt (commit 0fda6fc against branch commit 19566b3).

.. list-table::
   :header-rows: 1

   * - Settling run, tt
     - before
     - after
   * - first 0.6 µs, CPU, s
     - 205.9
     - 185.1
   * - first 0.6 µs, Newton iterations
     - 108,091
     - 106,501
   * - lock flag, µs
     - 3.366
     - 3.366
   * - ``phase_error_ps``
     - 1.52
     - 1.39
   * - phase error at hand-over, ps
     - -2091.8
     - -2004.3

The undriven pins switch a little earlier at the register write, which moves the free ring's phase at hand-over by 87 ps. The hand-over error stays well past the 1 ns step that the run must show.

The spo bench starts its operating points with gmin stepping (``noopiter``), because every one of them failed plain Newton for 100 iterations first. Three samples at tt took 136.6 s before (0fda6fc) and 134.2 s after (branch commit 16f0511), started together, and every offset agrees to 0.0001 ps (sample 1: 1.5094, -25.2105 and -14.5546 ps at 0.22, 0.5 and 0.78 vdd).

The logic bench runs its behavioural core at 200 steps a reference period instead of 400. With the eight new recovery cases it took 63.5 s of CPU (branch commit b1c7a32) against 89.9 s for the 23 cases before (0fda6fc), and every code it ends on is unchanged except ``boundary_band3``, whose search ends on code 36 instead of 35. Lock times move by at most 0.15 µs.

The model bench gained two short decks for the loop's power (output buffer 3.7 s, DAC 4.5 s). Run side by side on one core at tt it took 693 s before (0fda6fc) and 677 s after (branch commit ccfb612), and every figure other than ``rj_ps``, the power and the hand-over sweep matched its single run.

Budget
------

The plan's CPU budget for CI is 9,000 s. The lines below add up to 8,850 s with the benches still to come, and the CI run of 79a029e stands beside each line where it runs the bench. The benches of today already take 8,873 s against their 6,950 s of lines, so the ripple bench, the flow and the drawn ring's checks do not fit yet.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget, s
     - CI run of 79a029e, s
   * - settling runs, three corners
     - 2,100
     - 2,068
   * - transistor cycles, three corners
     - 1,500
     - 1,626 (over)
   * - the loop bench's ring sweeps, three corners
     - 300
     - 361 (over)
   * - model bench with its ring sweeps, three corners
     - 1,050
     - 1,252 (over)
   * - fits bench with its ring sweeps, three corners
     - 300
     - 416 (over)
   * - spo, 60 samples
     - 660
     - 1,435 (over)
   * - ring benches of both configurations
     - 240
     - 199
   * - select bench, five runs
     - 240
     - 841 (over)
   * - logic
     - 60
     - 58
   * - faults
     - 450
     - about 580 (over)
   * - build and unit tests
     - 50
     - about 40
   * - ripple, three corners
     - 1,200
     - not built
   * - flow
     - 500
     - not built
   * - drawn ring's DRC, LVS and extraction
     - 200
     - not built

Equilibrium start
-----------------

The transistor cycles now make, after the alignment run and the search at 50 steps a ring cycle, two short runs at 100 steps (7 reference cycles, 8.9 simulated) and one to three lock runs of 22 reference cycles (23.9 simulated), where the lock run used to be 17 cycles (18.9 simulated). The lock run's five extra cycles are its pump-off tail. Each run prints its simulated reference cycles and its CPU a cycle. All runs below are ``signoff sim signoff/treeclock.toml loop --corner C``, on e5cba40 (before) and on branch commit 2f3c7eb (after), while up to five other lock-sized decks ran on the machine. The CPU a cycle of the same deck moved from 12.2 to 21.7 s with that load (the ss lock run of 2f3c7eb, once by hand and once in the bench), so the runs are compared by their simulated cycles as well as by their seconds.

.. list-table::
   :header-rows: 1

   * - Run (ss)
     - before, s
     - before, s a cycle
     - after, s
     - after, s a cycle
   * - alignment, 2.5 cycles at 50 steps
     - 31.6
     - 12.6
     - 30.7
     - 12.3
   * - search, 3 runs of 6.9 cycles at 50 steps
     - 263.3
     - 12.7
     - 237.8
     - 11.5
   * - short runs, 2 of 8.9 cycles at 100 steps
     - none
     -
     - 360.1
     - 20.3
   * - lock run, 18.9 and 23.9 cycles at 100 steps
     - 316.0
     - 16.7
     - 517.0
     - 21.7
   * - ``cycles_cpu_s``
     - 611
     -
     - 1146
     -

At tt the same command on 2f3c7eb took ``cycles_cpu_s`` 3135 s under a heavier load: alignment 33.0 s, four search runs 365.9 s (13.3 s a cycle), the two short runs 506.5 s (28.5 s a cycle) and three lock runs 2229.4 s (28.4 to 33.0 s a cycle), because no lock run met the start row (see the design failures, "Short runs read inside the start transient at tt"). The old bench was not run at tt in the same session, and the CI run of 79a029e gave 518 s there. Near 30 s a cycle, the CPU of one deck rose to about 2.5 times its quiet figure.

At ss the first lock run met the start row, so the after column holds one lock run. The 100-step cycles went from 18.9 to 41.7. At the CI run's cost of 12.6 s a cycle (its ss lock run, 238 s for 18.9 cycles) that adds about 287 s, so ``cycles_cpu_s`` would come to about 700 s at ss against the 500 s line, and every correction of a lock run adds about 300 s more. The pins that keep one level now take it through 100 Ohm, which removes 52 bench transistors from every cycles deck. The ss alignment deck of 2f3c7eb and a copy with the bench drivers put back, run one after the other twice on a loaded machine with ``/usr/bin/time``, took 44.1 and 40.1 s against 47.3 and 43.1 s of user and system time (about 7% less), with the same 1942 time points and the ring's last edge and the first divided edge at the same time to 0.1 ps.

The entry run (``signoff sim bench/blocks.toml entry --corner ss``, outside CI) took ``entry_cpu_s`` 2298 s on 2f3c7eb: alignment 52.5 s, search 415.1 s, short runs 511.4 s, one lock run 704.3 s and the entry run 667.2 s (27.9 cycles at 100 steps, 23.9 s a cycle).

Settling run and loop ring sweep
--------------------------------

The loop bench's ring sweep now times only the codes that the SAR reads at N = 15. A first run times tap 0 of bands 1 to 3, and a second run times every tap of the band that the SAR ends in and takes the operating point's pump current at each of the other codes (``used_ring_curve`` with the SAR alone, as the fits bench does for its own searches). At tt, ss and ff the SAR ends in band 3, so 18 codes are timed. The hand-over step, the transistor cycles' control voltage and the model card's band cubic all read that band, and the card's pump reference line still takes every code's current. The card keeps four bands. A band with an untimed tap takes the cubic of the nearest fully timed band, because the settling run selects it only while the logic holds its reset code before the hold, when the divider is in reset and the pump is off.

The settling run's reference gives edges 9 to 50 every 4 ns instead of every 20 ns. This is the sequencer's bias wait, in which drive, the PFD's enable and the injection request are low and the divider is held in reset. The bench starts the bias at its operating point, so the wait has nothing to settle. The register writes at edges 6 and 7, the hold from edge 51 to edge 67 and every later edge keep the 20 ns period and their indices, and the run ends 672 ns sooner. In every run below vint leaves its START level right after edge 51, where drive rises, and the PFD's enable rises right after edge 67, so the hold starts and ends on the same edges as before.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``sar_code``
     - 51
     - 51
     - 53
     - 53
     - 49
     - 49
   * - ``handover_error_pct``
     - 6.25
     - 6.25
     - 6.25
     - 6.25
     - 6.25
     - 6.25
   * - ``settle_locked``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - lock flag, us
     - 4.20627
     - 3.53427
     - 4.72630
     - 4.05430
     - 3.78625
     - 3.13425
   * - lock flag after edge 67, ns
     - 2861.16
     - 2861.16
     - 3381.16
     - 3381.16
     - 2441.16
     - 2461.16
   * - vint at edge 67, V
     - 0.597726
     - 0.597726
     - 0.687014
     - 0.687014
     - 0.486760
     - 0.486760
   * - ring's next rise after edge 67, ps
     - 176.1
     - 7.3
     - 2.8
     - 110.3
     - 1098.2
     - 85.6
   * - ``settle_phase_error_start_ps``
     - -1351.0
     - -1514.9
     - -1515.7
     - -1410.5
     - -1563.4
     - -1241.9
   * - ``phase_error_ps``
     - 2.5
     - 3.4
     - 4.0
     - 4.1
     - 11.1
     - 12.7
   * - ring sweep CPU, s
     - 121.1
     - 38.4 (8.5 and 29.9)
     - 196.1
     - 79.2 (17.5 and 61.7)
     - 124.8
     - 36.2 (8.1 and 28.1)
   * - settling run CPU, s (``settle_cpu_s``)
     - 798.5
     - 754.5
     - 782.4
     - 745.2
     - 665.2
     - 648.9
   * - settling run, time points
     - 205,075
     - 180,153
     - 222,843
     - 197,495
     - 189,902
     - 166,152
   * - settling run, Newton iterations
     - 821,099
     - 749,059
     - 883,327
     - 808,962
     - 774,672
     - 711,539

Before is main at b0f6d4d and after is branch commit f21b2a7. Each column comes from a Tcl script outside the project that runs the tree's loop bench script with the corner's header and netlist from the CI run of 9938b6a and with the transistor cycles left out, so that the bench makes only its ring sweep and its settling run. The two trees were started together at each corner, one ngspice run each, while other helpers' benches ran on the machine. Every timed frequency and its pump current came out the same to every printed digit, and the currents taken from operating points lie within 9 ppm of the timed sweep's.

At tt and ss the lock flag rises exactly 672 ns sooner, and at ff one reference cycle after that. At every corner vint and vctrl at the end of the hold agree to 1 uV. The first phase error and the settled error move because the ring runs free through the wait, so its phase when the divider leaves reset depends on how long the wait lasts and on the ring's curve in the reset band. The ring's next rise after edge 67 moved by 169 ps at tt, 108 ps at ss and 337 ps at ff (modulo its period), and the first phase error by 164, 105 and 322 ps. The first phase error was therefore never set by the design, and any change to the wait moves it by up to a ring period. The before runs at tt and ff took the same time points and iterations as the CI run of 9938b6a, so their figures are also that run's.

A third tt run used the new schedule with the before run's whole ring table, so that band 0 kept its own curve and only the wait changed. The 672 ns are 140.0056 of the ring's periods in the reset band (4799.81 ps), and the ring's next rise after edge 67 moved by 7.6 ps, from 176.1 to 183.7 ps. The first phase error moved by 7.9 ps to -1343.1 ps and ``phase_error_ps`` stayed 2.5, but the lock flag rose one reference cycle later, 2881.16 ns after edge 67. A few ps of ring phase at the release can therefore move the lock flag by a reference cycle, which is the resolution of that figure. This run took 628 s of CPU for 180,792 time points and 748,698 iterations, against 754.5 s for 180,153 and 749,059 in the after run, which shows how much of the CPU figures the machine's load sets.

The fits bench calls the same two procedures with every N and both searches. Run with ``signoff sim signoff/treeclock.toml fits --corner tt`` on branch commit 886a237, it timed the same 33 codes in two runs and printed the same figures and sweep lines as in the CI run of 9938b6a, with ``fits_cpu_s`` 80 against 78 s.

The changes save 127 s at tt, 154 s at ss and 105 s at ff of the loop bench in the paired runs, most of it in the ring sweep. The settling run's time points fell by 11 to 13% at every corner, but its iterations only by 8 to 9%, because the 672 ns taken out were the run's cheapest stretch. At tt the 24,922 time points that went cost 2.9 Newton iterations each (the difference of the two runs), against 4.0 over the whole old run. Its CPU fell by 2 to 6% in the paired runs, which lies within the scatter that the load gives (see the third tt run). The pull-in from the end of the hold to 20.5 cycles past the lock flag now holds 85% of the run's time points.

Transistor cycles from a predicted start
----------------------------------------

The transistor cycles now make an alignment run, two short runs from a predicted start and the lock run, and the zero-charge search only when a short run loses the reference from the mux window. Before is each corner's loop bench in the clean-clone CI run of cddb5cb. After is branch commit 39d6fc1, run by a Tcl script outside the project on the same corners' header, netlist and ring table, three corners at once beside another helper's two settling runs, so both sides ran on a loaded machine and their CPU compares only roughly.

.. list-table::
   :header-rows: 1

   * - Run or figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - alignment run, s
     - 45.4
     - 40.4
     - 30.6
     - 39.3
     - 49.7
     - 45.4
   * - search runs at 50 steps, s
     - 4 runs, 434.7
     - none
     - 3 runs, 305.1
     - none
     - 3 runs, 417.9
     - none
   * - short runs, 2 of 8.9 cycles, s
     - 356.4
     - 369.7
     - 347.6
     - 408.0
     - 391.7
     - 442.3
   * - lock run, 23.9 cycles, s
     - 385.1
     - 463.8
     - 341.1
     - 444.1
     - 415.7
     - 513.4
   * - ``cycles_cpu_s``
     - 1222
     - 874
     - 1024
     - 891
     - 1275
     - 1001
   * - ``start_error_ps``
     - 0.82
     - 0.33
     - 1.29
     - -0.14
     - 1.69
     - 0.73
   * - ``equilibrium_error_ps``
     - 0.8
     - 1.0
     - -11.6
     - -12.5
     - 11.0
     - 15.2
   * - ``period_error_ps``
     - 30.1
     - 13.9
     - 20.3
     - 20.4
     - 54.7
     - 29.6
   * - ``spur_dbc``
     - -36.6
     - -37.3
     - -45.5
     - -42.5
     - -29.0
     - -28.4
   * - ``power_mw``
     - 4.331
     - 4.331
     - 4.006
     - 4.006
     - 4.722
     - 4.720
   * - ``slope_lead``, ``slope_lag``
     - -0.450, -0.188
     - -0.453, -0.180
     - -0.425, -0.156
     - -0.419, -0.150
     - -0.556, -0.312
     - -0.588, -0.291

The lock vint moved by at most 0.3 mV. The period error and the spur move because the start's ringing, which reached into the lock cycles from which both are read, is gone (see the design failures, "Start transient and entry, second round"). The slopes agree within 0.03. The same runs cost 16 to 18 s a reference cycle at 100 steps in the CI run and 17 to 25 s here, so on a quiet machine the after column should come to about 650 to 750 s a corner, against the plan's 500 s.

The entry run (``make entry``, outside CI) no longer needs the injected loop's equilibrium. It makes the alignment run, a four-cycle pump-only run and the entry run, 574 to 672 s a corner in the runs above (``entry_cpu_s``), against 2298 s at ss before.

Model comparison
----------------

The loop bench's comparison with the model (see the loop model, "Model against transistors") adds these runs at every corner. They come from a Tcl script outside the project that runs the bench's comparison section of branch commit 3429b4c on the header, netlist and ring tables of each corner's loop bench in the clean-clone CI run of 657a9ad, with two corners at once while four mismatch loop benches ran on the machine. Each figure is the kernel's CPU for the run, as the bench counts it.

.. list-table::
   :header-rows: 1

   * - Run
     - tt, s
     - ss, s
     - ff, s
   * - Filter, pump and PFD fits
     - 16.4
     - 15.3
     - 15.5
   * - Alignment run, 2.5 cycles at 50 steps
     - 33.1
     - 22.8
     - 31.4
   * - Pump-only run, 5.9 cycles at 100 steps
     - 101.9
     - 93.4
     - 105.5
   * - Step run, 14.8 cycles at 100 steps
     - 196.7
     - 234.4
     - 274.0
   * - Model free run and step run
     - 2.5
     - 2.7
     - 2.9
   * - In all
     - 351
     - 368
     - 429

That is 351 to 429 s a corner, about 1,150 s in all, against the 250 s a corner set aside for it, so ``ci_time`` moves further from its line. The step run costs 13.3 to 18.5 s a reference cycle here, against 16 to 20 s for the transistor cycles' runs in the CI run of 657a9ad. Two savings are left. The alignment run is the transistor cycles' own deck run again, because ``transistor_cycles`` does not return its alignment, and sharing it would save 23 to 33 s. The step run's 14.8 cycles are 1.9 cycles before the anchor edge, three settled cycles and ten after the step, and two settled cycles would save one. A step run at 50 steps took 144.2 s at tt against 196.7 s, but its start drifted (see the design failures, "Model comparison at 50 steps").

The whole loop bench at tt (``signoff sim -j 1 --out build/cmp_tt signoff/treeclock.toml loop --corner tt`` on branch commit 3429b4c, beside four mismatch loop benches) spent 493 s on the comparison: fits 24.1 s, alignment 41.4 s, pump-only run 120.8 s, step run 303.3 s (20.5 s a cycle) and model runs 3.0 s. Its ``loop_cpu_s`` was 2162 s, or 1,669 s without the comparison, against 1,676 s in the CI run of 657a9ad. Its transistor cycles took 13% more than there (``cycles_cpu_s`` 954 s against 846 s) and its settling run 677 s against 782 s. ss and ff were not run through the bench.
