.. ----------------------------------------------------------------------------
.. crossings.rst  block testbenches at the corner crossings
.. ----------------------------------------------------------------------------

==================================
LEAP-BOUNCE corner crossings
==================================

1 Corners
=========

Each block's shortest testbench was run once, outside CI, at the crossings
that the specification's ranges allow, on the schematic netlists of commit
83d6f21 (third comparator design, 49 kohm lead, which enters only
integrator_loop here). The command was ``make crossings``, which runs
``signoff sim benches/crossings/crossings.toml BENCH --corner CORNER
--schematic`` for every pair. The configuration benches/crossings/crossings.toml
adds the corners below to the channel's configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62
     - 70
     - high
   * - ff_low_hot
     - ff
     - 1.62
     - 70
     - low
   * - sf_low_cold
     - sf
     - 1.62
     - 0
     - typical
   * - sf_high_hot
     - sf
     - 1.98
     - 70
     - typical
   * - fs_low_cold
     - fs
     - 1.62
     - 0
     - typical
   * - fs_high_hot
     - fs
     - 1.98
     - 70
     - typical
   * - ss_passives_low
     - ss
     - 1.62
     - 0
     - low
   * - ff_passives_high
     - ff
     - 1.98
     - 70
     - high

2 Results
=========

The table gives each row's figure at the corners in the order of section 1.
A figure marked with an asterisk misses its limit.

.. list-table::
   :header-rows: 1

   * - Row (testbench)
     - ss_hot
     - ff_low_hot
     - sf_low_cold
     - sf_high_hot
     - fs_low_cold
     - fs_high_hot
     - ss_passives_low
     - ff_passives_high
   * - buffer_phase_margin (buffer_loop), deg
     - 59.9
     - 58
     - 54.8
     - 60.6
     - 59.4
     - 63.1
     - 51.7
     - 64.5
   * - capacitance_window (capacitance), %
     - -0.0787
     - -0.0376
     - -0.0322
     - -0.0247
     - -0.0483
     - -0.0276
     - -0.0314
     - -0.0451
   * - charge_hold (capacitance), fC
     - 0.0409
     - 0.0609
     - 0.0639
     - 0.0502
     - 0.0427
     - 0.0398
     - 0.0486
     - 0.0502
   * - charge_reset (capacitance), fC
     - 0.0454
     - 0.0379
     - 0.0237
     - -0.0338
     - 0.0639
     - 0.0133
     - 0.0516
     - -0.0235
   * - comparator_delay (comparator_trip), ns
     - 26.4*
     - 22.4*
     - 20.3*
     - 20.4*
     - 20.3*
     - 50.4*
     - 18.5*
     - 40.4*
   * - trip_high (comparator_trip), mV
     - 0.025
     - -0.106
     - 0.016
     - 0.025
     - 0.005
     - -0.059
     - 0.011
     - 0.006
   * - trip_low (comparator_trip), mV
     - 0.0368
     - 0.352
     - -0.0266
     - 0.0106
     - 0.0254
     - 3.3*
     - -0.0024
     - 0.898
   * - copy_ratio_spread (copy_sweep), %
     - 0.818
     - 0.714
     - 0.476
     - 0.657
     - 0.539
     - 0.647
     - 0.549
     - 0.65
   * - integrator_phase_margin (integrator_loop), deg
     - 84.7
     - 66.5
     - 74
     - 68.2
     - 72.3
     - 68.1
     - 56
     - 69.2
   * - latch_runts (latch_race)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - residue_settling (settle), us
     - 1.12
     - 0.877
     - 0.966
     - 0.949
     - 1.05
     - 1.05
     - 0.874
     - 1.12
   * - input_startup (startup), ms
     - 31.3
     - 26.9
     - 38.6
     - 27.8
     - 33.4
     - 29.2
     - 35.8
     - 26.6

Every block works at every crossing. Two figures of the comparator miss. Its
delay at 1 V/us, a row of the project that misses at every corner, rises to
50.4 ns at fs_high_hot and 40.4 ns at ff_passives_high against 22 to 26 ns at
the three sign-off corners. Its lower trip point lies 3.30 mV above VTL at
fs_high_hot, against 2 mV, and the upper trip point and the spacing hold
there. The slow PMOS first stage at fs is the likely cause, since the lower
trip is the one on the PMOS path, but no further run was made. Neither is
mended. Both are listed in signoff/pending.

After the comparator's resize (failure notes, section 9.12) its shortest
testbench was run again at fs_high_hot alone (signoff sim of comparator_trip
on benches/crossings/crossings.toml, schematic). The lower trip point lies
2.73 mV above VTL and the delay at 1 V/us is 55.5 ns. The other crossings
were not rerun with the resized comparator or with the integrator of
section 10.10.
