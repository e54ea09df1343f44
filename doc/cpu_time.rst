.. ----------------------------------------------------------------------------
.. cpu_time.rst  run time of each testbench
.. ----------------------------------------------------------------------------

=====================================
LEAP-BOUNCE testbench run times
=====================================

The times below are the wall time of each testbench inside one full
``signoff run signoff/leap_bounce.toml`` on commit e81269e, on an 8-core
machine with one ngspice thread a run and eight runs at a time, with the
input stage, copy, int_cap and comparators extracted. They were taken from
the modification times of each run's deck and its last log, so they include
the start of ngspice and the post script, and runs that shared the machine
slow each other. ngspice's own CPU time was not captured. The whole run took
20 min 15 s of wall time, including the fault run of the integrator.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Conversions or runs
     - tt (s)
     - Slowest corner (s)
   * - back_to_back
     - three, with a wait
     - 244
     - 260
   * - back_to_back_dim
     - three, with a 50 ms wait, 70 C
     - 324
     - 341
   * - buffer_loop
     - one
     - 1
     - 2
   * - buffer_offset
     - one
     - 0
     - 1
   * - capacitance
     - one
     - 6
     - 6
   * - channel
     - one at 100 nA
     - 61
     - 61
   * - comparator_trip
     - one
     - 7
     - 8
   * - copy_sweep
     - one
     - 1
     - 1
   * - darkness
     - one at 0 A
     - 43
     - 44
   * - dim
     - 100 nA and 200 pA, 70 C
     - 97
     - 115
   * - integrator_loop
     - eight loop copies, AC
     - 53
     - 53
   * - latch_race
     - 230 races
     - 85
     - 92
   * - latch_runts
     - 60 runts
     - 84
     - 84
   * - linearity
     - four
     - 275
     - 287
   * - mismatch
     - one sample (30 at tt)
     - 5
     - 5
   * - odd_counts
     - 100 nA, 15 nA, 35 nA
     - 133
     - 133
   * - overrange
     - one at 3, 4 or 10 uA (three runs a corner)
     - 228
     - 291
   * - ripple
     - two
     - 251
     - 263
   * - settle
     - one
     - 3
     - 4
   * - startup
     - one, 60 ms
     - 2
     - 3
   * - startup_step
     - one
     - 1
     - 3
   * - testmode
     - three
     - 173
     - 174
   * - testmode_exit
     - three, with a 50 ms wait
     - 284
     - 285

The 100 nA channel transient took 61 s of wall time here, shared with seven
other runs. A separate run of the first-cut channel testbench alone took
34.4 s of user CPU time, so the budget of one CPU minute still holds, but it
was not remeasured alone on the extracted core. No testbench exceeds ten
minutes. The four drawn leaves' own configurations were not timed.
