.. ----------------------------------------------------------------------------
.. cpu_time.rst  run time of each testbench at tt
.. ----------------------------------------------------------------------------

=====================================
LEAP-BOUNCE testbench run times
=====================================

The times below are the wall time of each tt run inside one full
``signoff run signoff/leap_bounce.toml`` on an 8-core machine, with one
ngspice thread a run and eight runs at a time. They were taken from the
creation time of each run's deck and the last write of its log, so they
include the start of ngspice and the post script. ngspice's own CPU time
was not captured in these runs. A separate ``signoff sim`` of the channel
testbench alone took 34.4 s of user CPU time. The whole run took 8 min 1 s
of wall time (52.6 min of user CPU time).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Conversions or runs
     - Wall time (s)
   * - channel
     - one at 100 nA
     - 31
   * - darkness
     - one at 0 A
     - 24
   * - dim (70 C)
     - 100 nA and 200 pA
     - 66
   * - odd_counts
     - 100 nA, 15 nA, 35 nA
     - 76
   * - back_to_back
     - three, with a wait
     - 107
   * - overrange
     - one at 3 uA
     - 118
   * - testmode
     - three
     - 127
   * - testmode_exit
     - three, with a 50 ms wait
     - 135
   * - linearity
     - four
     - 165
   * - ripple
     - two
     - 174
   * - latch_race
     - 230 races
     - 82
   * - capacitance
     - one
     - 4
   * - comparator_trip, integrator_loop, settle, buffer_loop,
       buffer_offset, copy_sweep, startup, one mismatch sample
     - one each
     - 1 to 3

The 100 nA channel transient is within its budget of one CPU minute. The 3 uA
overrange conversion (about 300 bounces) takes about two minutes, and no
testbench exceeds ten minutes.

The testbenches below were added after that run. Their times are the wall
time of one ``signoff sim`` at tt on the same machine, with at most one other
run of the project at a time, except back_to_back_dim, which was timed at
ff_hot and 70 C.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Conversions or runs
     - Wall time (s)
   * - back_to_back_dim (ff_hot, 70 C)
     - three, with a 50 ms wait
     - 161
   * - latch_runts
     - 60 runts
     - 85
   * - loop_delay
     - four threshold crossings
     - 12
   * - copy_edge
     - two turns and two checks
     - 8
   * - startup_step
     - one
     - 1
