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

3 Linearity with the core extracted
===================================

The channel's linearity testbench was run with the input stage, copy,
int_cap and both comparators extracted at the eight sf and fs crossings of
both supplies and both temperatures, the two passive crossings and the three
CI corners, on commit 7a978e5 (integrator of failure notes section 11.1,
comparator of sections 11.2 to 11.9). The command was ``make
crossings-linearity``, which runs ``signoff sim benches/crossings/crossings.toml
linearity -j 3`` at those corners with its output in build/crossings/. The
table below gives the errors against the 100 nA line and VG less VTL half way
along the rising and falling ramps at 1 uA. The rows allow 3% and 35 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - 1 nA (%)
     - 10 nA (%)
     - 1 uA (%)
     - VG rising (mV)
     - VG falling (mV)
   * - sf_low_cold
     - sf
     - 1.62
     - 0
     - typical
     - -0.00
     - +0.13
     - +0.85
     - -21.9
     - +20.7
   * - sf_low_hot
     - sf
     - 1.62
     - 70
     - typical
     - +0.42
     - +0.09
     - +0.67
     - -23.0
     - +22.3
   * - sf_high_cold
     - sf
     - 1.98
     - 0
     - typical
     - -0.13
     - +0.02
     - +1.56
     - -19.6
     - +19.0
   * - sf_high_hot
     - sf
     - 1.98
     - 70
     - typical
     - -0.06
     - +0.06
     - +0.99
     - -21.0
     - +21.3
   * - fs_low_cold
     - fs
     - 1.62
     - 0
     - typical
     - +0.26
     - +0.14
     - +0.91
     - -22.2
     - +21.3
   * - fs_low_hot
     - fs
     - 1.62
     - 70
     - typical
     - +1.74
     - -0.06
     - -1.69
     - -26.2
     - +24.4
   * - fs_high_cold
     - fs
     - 1.98
     - 0
     - typical
     - -0.10
     - +0.03
     - +1.38
     - -20.5
     - +20.4
   * - fs_high_hot
     - fs
     - 1.98
     - 70
     - typical
     - +0.75
     - -0.10
     - -0.90
     - -24.6
     - +23.2
   * - ss_passives_low
     - ss
     - 1.62
     - 0
     - low
     - +0.60
     - +0.29
     - -1.43
     - -22.2
     - +20.8
   * - ff_passives_high
     - ff
     - 1.98
     - 70
     - high
     - -0.20
     - -0.10
     - +1.44
     - -22.9
     - +22.1
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - +0.02
     - +0.11
     - +1.09
     - -21.5
     - +21.0
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
     - +0.24
     - -0.00
     - +2.35
     - -21.9
     - +20.4
   * - ff_hot
     - ff
     - 1.98
     - 70
     - low
     - +0.16
     - +0.20
     - -0.27
     - -22.1
     - +22.5

Every figure is within its row. The tt, ss_cold and ff_hot rows read the
same, to the digits printed here, as the linearity rows of the CI run on
commit d131780, whose cells are those of this revision. The 1 uA error spans -1.69% (fs, 1.62 V,
70 C) to +2.35% (ss_cold). Before the two repairs the same testbench read
-6.35% at fs, 1.62 V, 70 C, and with the integrator alone mended -3.83% there
and -3.45% at fs, 1.98 V, 70 C (commit 69365fc, failure notes sections 11.1
and 11.2). The supply current row, judged at tt alone, is printed at every
corner by this run and reads up to 129.0 uA at fs, 1.98 V, 70 C.

comparator_trip was run at fs_high_hot, fs_low_hot and ff_passives_high on
the schematic of the same comparator (signoff sim of benches/crossings/
crossings.toml, commit 7a978e5). The lower trip point lies 0.31, 0.34 and
0.53 mV above VTL and the delay at 1 V/us is 23.7, 24.5 and 34.4 ns, so the
miss of section 2 at fs_high_hot is mended. The other block testbenches were
not rerun at the crossings with these cells.
