Bench CPU time
==============

The table gives the CPU time of each loop bench run at each corner, as ngspice reports it (its total analysis time), from the clean-clone run of ``.ci/run`` on commit f0dfcf6 with an empty HOME on this 8-core machine. That run started at 06:02 and took 64 minutes of wall time in all. Every run of a corner shares the machine with the other corners' runs, so the times are those of a loaded machine.

.. list-table::
   :header-rows: 1

   * - Run
     - tt, s
     - ss, s
     - ff, s
   * - ring bench inside the loop bench
     - 191
     - 188
     - 172
   * - two alignment runs, side by side
     - 86 + 83
     - 78 + 76
     - 85 + 88
   * - two search runs, side by side
     - 290 + 294
     - 282, then stopped
     - 335 + 342
   * - lock run, 200 steps a ring cycle
     - 1088
     - not run
     - 1126
   * - step run, 200 steps a ring cycle, beside the lock run
     - 1048
     - not run
     - 1079
   * - settling run, beside the transistor cycles
     - 3483
     - 3069
     - 3332

The loop bench's wall time is set by its settling run, which runs beside the transistor cycles from the start. The settling run still exceeds the 20-minute budget of the plan, and the CI run exceeds its 45-minute aim. The PFD's slip path, about a third of the settling run's CPU, is not leaner yet. The DAC decode is, and a 1 µs transient of the DAC alone now takes 138 s against 283 s before, run side by side at tt.

The block testbenches run outside CI through ``make blocks``. Their latest CPU times at tt are 107 s for the DAC testbench and 486 s for the PFD and pump testbench (426 s at ss, 589 s at ff), from their own runs on these circuits while the loop was being changed. The ring's own configuration runs its ring bench at three corners in 193 s of wall time.
