.. ----------------------------------------------------------------------------
.. cpu_time.rst  run time of each testbench
.. ----------------------------------------------------------------------------

=====================================
LEAP-BOUNCE testbench run times
=====================================

The times below are the wall time of each testbench inside one full
``signoff run signoff/leap_bounce.toml`` in CI on commit db98eb8, on an
8-core machine with one ngspice thread a run and eight runs at a time, with
the input stage, copy, int_cap and comparators extracted. They were taken from
the modification times of each run's deck and its last log, so they include
the start of ngspice and the post script, and runs that shared the machine
slow each other. ngspice's own CPU time was not captured. The spec check of
that run took 23 min 18 s of wall time. Its fault run did not start, because
the integrator's fault patch no longer applied to the revised cell, so the
fault run is not in these times.
For overrange each figure is the longest of the three runs at a corner, and
the longest of all was the 4 uA run at tt.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Conversions or runs
     - tt (s)
     - Slowest corner (s)
   * - back_to_back
     - three, with a wait
     - 233
     - 242
   * - back_to_back_dim
     - three, with a 50 ms wait, 70 C
     - 306
     - 321
   * - buffer_loop
     - one
     - 1
     - 1
   * - buffer_offset
     - one
     - 0
     - 0
   * - capacitance
     - one
     - 9
     - 9
   * - channel
     - one at 100 nA
     - 70
     - 73
   * - comparator_trip
     - one
     - 9
     - 9
   * - copy_sweep
     - one
     - 2
     - 2
   * - darkness
     - 0 A, then 100 nA
     - 105
     - 107
   * - dim
     - 100 nA and 200 pA, 70 C
     - 121
     - 130
   * - integrator_loop
     - eight loop copies, AC
     - 73
     - 73
   * - latch_race
     - 230 races
     - 80
     - 80
   * - latch_runts
     - 60 runts
     - 72
     - 73
   * - linearity
     - four
     - 351
     - 364
   * - mismatch
     - one sample (30 at tt, 172 s in all)
     - 6
     - 6
   * - odd_counts
     - 100 nA, 15 nA, 35 nA
     - 185
     - 185
   * - overrange
     - one at 3, 4 or 10 uA (three runs a corner)
     - 372
     - 372
   * - ripple
     - two
     - 276
     - 298
   * - settle
     - one
     - 3
     - 3
   * - startup
     - one, 60 ms
     - 1
     - 2
   * - startup_step
     - one
     - 2
     - 2
   * - testmode
     - three
     - 217
     - 227
   * - testmode_exit
     - three, with a 50 ms wait
     - 271
     - 284

The 100 nA channel transient took 70 s of wall time here, shared with seven
other runs. A separate run of the first-cut channel testbench alone took
34.4 s of user CPU time, so the budget of one CPU minute is expected to hold,
but it was not remeasured alone on the extracted core. The overrange runs are
the longest, because above full scale INT bounces more than 255 times, and
none exceeds ten minutes. The four drawn leaves' own configurations took
under a minute each and were not timed separately.

Revision after the drawn core
=============================

The CI run on commit a867508 took the channel's spec check from 08:22 to
09:02 UTC, 40 minutes, and its fault runs after that were stopped. It is not
a clean measure: for its first 10 minutes five other simulations shared the
8 cores, and two of the three model runs held a core each for the 20 minutes
of their time-out (failure notes, section 14.3). The summed wall time of the
runs of each testbench, from the modification times of their files, is
given below in minutes, with the longest single run.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Summed (min)
     - Longest run (s)
   * - overrange
     - 9
     - 97.1
     - 852
   * - back_to_back
     - 3
     - 26.4
     - 547
   * - back_to_back_dim
     - 3
     - 21.3
     - 600
   * - linearity
     - 3
     - 18.4
     - 401
   * - testmode
     - 3
     - 15.5
     - 318
   * - ripple
     - 3
     - 14.7
     - 314
   * - odd_counts
     - 3
     - 12.2
     - 250
   * - darkness
     - 3
     - 11.2
     - 245
   * - dim
     - 3
     - 6.6
     - 139
   * - mismatch
     - 30
     - 5.8
     - 17
   * - testmode_exit
     - 3
     - 4.5
     - 101
   * - channel
     - 3
     - 4.4
     - 89
   * - every other testbench
     - 
     - 9.4
     - 112

The idle clock between conversions now runs at 1 kHz instead of 100 kHz.
back_to_back_dim at tt took 371 s of CPU time with it against 456 s without
it (signoff sim, both runs sharing the machine), and testmode_exit, with its
50 ms wait, took 101 s in this run against 271 s in the CI run on db98eb8. The project's rows are now ordered with
the longest testbenches first, so that the short ones fill the cores at the
end. A whole CI run within 40 minutes on 8 cores was not shown in this
revision: the two later CI runs (commits ec03469 and 9c1e085)
shared the machine with each other's stopped runs and with the model
testbench's stalled conversions.

CI run on commit d131780
========================

The CI run on commit d131780, from a clean clone with nothing else running
on the 8 cores, took 33.6 minutes from start to end (11:51:01 to 12:24:39
UTC), within the 40 minutes. signoff reported 1360 s for the channel's spec
check and 595 s for its three fault runs; the four drawn leaves' own
configurations took under 20 s each, and the project's unit tests 10 s. The
model testbench's transistor conversions ran at full CPU from their start at
each corner and ended after about 4 minutes, so no deck stalled and the stall
watchdog did not act. The per-testbench times of this run were not taken: the
spans of the file modification times in its run folders sum to 547 minutes,
more than the 181 core-minutes that the spec check had, so they do not give
each run's own time.

The CI run on commit 0bb14a0, also from a clean clone on an otherwise idle
machine, took 34.9 minutes (14:07:55 to 14:42:48 UTC): 1402 s for the
channel's spec check and 630 s for its three fault runs. Its folder's name
had capital letters, and the model testbench's conversions started once at
each corner.

The CI run on commit 3827e83, the same cells with the model testbench's
restarts removed, took 38.9 minutes (15:12:20 to 15:51:15 UTC) on the same
idle machine: 1580 s for the spec check and 690 s for the fault runs, against
1402 s and 630 s on commit 0bb14a0, with the same table. The two runs differ
by four minutes with nothing else running, so the 40 minutes hold with a
margin of one to five minutes, and a slower machine or any other load would
exceed them. Cutting the overrange runs, the longest, is the next place to
look.
