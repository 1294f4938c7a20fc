Bench CPU time
==============

The table gives the CPU time of each loop bench run at each corner, as ngspice reports it (its total analysis time), from the clean-clone run of ``.ci/run`` on commit 0df6a68 with an empty HOME on this 8-core machine. That run started at 11:43 and took 51 minutes of wall time in all. Its sign-off of ``signoff/treeclock.toml`` spent 2916 s of wall time on the spec check and that of ``signoff/tc_ring.toml`` 117 s, as each report gives it. The earlier clean-clone run on commit f0dfcf6, with the same circuits and benches, took 64 minutes and 3069 to 3483 s for its settling runs. Every run of a corner shares the machine with the other corners' runs, so the times are those of a loaded machine.

.. list-table::
   :header-rows: 1

   * - Run
     - tt, s
     - ss, s
     - ff, s
   * - ring bench inside the loop bench
     - 198
     - 193
     - 200
   * - two alignment runs, side by side
     - 84 + 85
     - 81 + 79
     - 96 + 95
   * - two search runs, side by side
     - 273 + 261
     - 242 + 255
     - 283 + 284
   * - lock run, 200 steps a ring cycle
     - 885
     - not run
     - 953
   * - step run, 200 steps a ring cycle, beside the lock run
     - 859
     - not run
     - 858
   * - settling run, beside the transistor cycles
     - 2687
     - 2457
     - 2702

The loop bench's wall time is set by its settling run, which runs beside the transistor cycles from the start. The settling run still exceeds the 20-minute budget of the plan, and the CI run exceeds its 45-minute aim. The PFD's slip path, about a third of the settling run's CPU, is not leaner yet. The DAC decode is, and a 1 µs transient of the DAC alone now takes 138 s against 283 s before, run side by side at tt.

The block testbenches run outside CI through ``make blocks``. Their latest CPU times at tt are 107 s for the DAC testbench and 486 s for the PFD and pump testbench (426 s at ss, 589 s at ff), from their own runs on these circuits while the loop was being changed. The ring bench of ``signoff/treeclock.toml`` is the deck that the loop bench runs first, but run on its own it prints no CPU time, because the deck has no ``rusage`` line; the loop bench's copy above is the nearest figure. The ring's own configuration ran its ring bench at three corners in 117 s of wall time in the same CI run.
