Bench CPU time
==============

The tables give the CPU time of each bench run as ngspice reports it (its total analysis time, summed over the runs of a deck), from the clean-clone run of ``.ci/run`` on commit b473a26 with an empty HOME on this 8-core machine. That run started at 17:07 and took 2886 s (48 minutes) of wall time in all. Its sign-off of ``signoff/treeclock.toml`` spent 2154 s of wall time on the spec check and 617 s on the three faults, and that of ``signoff/tc_ring.toml`` 91 s on its spec check, as each report gives them. A second clean-clone run on commit e9088a3, which changes only documents and the pending list, took 2580 s (43 minutes) of wall time. Every run shares the machine with the other corners' and benches' runs, which held the load average near 19 on the 8 cores while the 60 spo samples ran, so the times are those of a loaded machine and run higher than on a quiet one.

Loop bench
----------

.. list-table::
   :header-rows: 1

   * - Run
     - tt, s
     - ss, s
     - ff, s
   * - two alignment runs, side by side
     - 62 + 63
     - 66 + 63
     - 140 + 131
   * - two search runs, side by side
     - 330 + 339
     - 313 + 314
     - 249 + 280
   * - lock run, 200 steps a ring cycle
     - 792
     - not run
     - 723
   * - step run, 200 steps a ring cycle, beside the lock run
     - 784
     - not run
     - 732
   * - settling run, beside the transistor cycles
     - 2013
     - 1844
     - 1828

The ring sweep that the loop bench runs first took 117, 131 and 207 s at tt, ss and ff. The loop bench's wall time is set by its settling run, which runs beside the transistor cycles from the start. It still exceeds the 20-minute budget of the plan. Over the settling run's first 0.6 µs at tt, a behavioural output buffer, DAC or PFD in place of the transistor block cut its CPU by 39%, 36% and 27%, in a profile made outside CI, and none of the three blocks is leaner yet.

Other benches
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, s
     - ss, s
     - ff, s
   * - model bench (``model_cpu_s``, its runs side by side)
     - 1749
     - 1778
     - 1837
   * - spo bench, 20 mismatch samples
     - 2466
     - 1675
     - 1351

The model bench counts the CPU of its own ngspice runs, and its count rises when they share cores. Its charge-kick run for the jitter estimate took 258 to 262 s of it. Outside CI, on three cores of a quiet machine, the model bench took 687 to 795 s of user time a corner. The spo samples took 68 to 123 s on average a corner, against the plan's one CPU minute a sample.

The logic bench runs in Icarus and prints no CPU time of its own. Outside CI it took 87 s of CPU. The ring bench of each configuration prints no CPU time either, because its deck has no ``rusage`` line, and the loop bench's copy above is the nearest figure. The block testbenches run outside CI through ``make blocks``. The PFD and pump testbench took 208, 198 and 216 s at tt, ss and ff on commit f342684, whose PFD and pump are those of b473a26.
