.. ----------------------------------------------------------------------------
.. crossings.rst  block testbenches at the corner crossings
.. ----------------------------------------------------------------------------

==================================
LEAP-BOUNCE corner crossings
==================================

1 Corners
=========

Each block's shortest testbench, and the channel's linearity testbench with
the core extracted, are run outside CI at the crossings that the
specification's ranges allow. The configuration benches/crossings/crossings.toml
adds the corners below to the channel's configuration. The block testbenches
run at the first eight, and linearity at the sf and fs corners, the three
passive crossings and the CI corners.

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
   * - sf_low_cold, sf_low_hot
     - sf
     - 1.62
     - 0, 70
     - typical
   * - sf_high_cold, sf_high_hot
     - sf
     - 1.98
     - 0, 70
     - typical
   * - fs_low_cold, fs_low_hot
     - fs
     - 1.62
     - 0, 70
     - typical
   * - fs_high_cold, fs_high_hot
     - fs
     - 1.98
     - 0, 70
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
   * - ff_cold_passives_high
     - ff
     - 1.98
     - 0
     - high

The block testbenches were run on commit 1cfd2ac, and the channel's
linearity and the solver-accuracy record on commit 926af6e, with the channel
harness at trtol = 0.3 (failure notes, section 19.1), the clock tick on rising
CLK edges only (section 19.4) and the nodeset of PD (section 19.5). The cells
did not change between the two commits. The logic moved to a gated sequencer
clock after the linearity runs (commit aed6f1c), and those were not repeated.
``make crossings`` runs them all: ``make crossings-blocks`` runs
``signoff sim benches/crossings/crossings.toml BENCH --corner CORNER
--schematic`` for each block testbench and corner, each in a folder of its
own, ``make crossings-linearity`` runs linearity, and ``make
solver-accuracy`` the solver record. doc/plots/crossings_table.py writes the
tables of sections 2 to 4 from their logs, here the block table alone
(``make crossings-tables RUN="commit 1cfd2ac" BLOCKS_ONLY=1``).

2 Block testbenches
===================

.. include:: crossings_blocks.rst

Every block works at every crossing, and every row but two holds. The
comparator's delay at 1 V/us, a row of the project that misses at every
corner and stands on the pending list, reads 23.7 to 34.4 ns against 5 ns,
longest at ff_passives_high. Its trip points lie within 0.53 mV of their
thresholds, the integrator's loop keeps at least 60.4 degrees of phase
margin and the residue buffer's at least 51.9 degrees (ss_passives_low).

The input start-up time has no value at four of the five crossings at 70 C.
There the rise copy ends 3.1 to 4.5 pA (1.20 to 1.75%) above the diode
current of 200 pA (255.6 pA with the diode's dark current), an excess that
appears at 70 C alone, as junction leakage would, so it never comes within 1%
of the diode current as the row asks. It comes within 1% of its own final
current 29.0 to 45.6 ms after the VDD ramp. At fs_high_hot it ends 0.74%
above and the row holds. At the other crossings the time reads 37.9 to
49.2 ms, longest at sf_low_cold, within 0.9 ms of the 50 ms row. The misses
are on the pending list.

3 Linearity with the core extracted
===================================

.. include:: crossings_linearity.rst

One conversion of the fifty-six has an SW edge that no comparator pulse
explains: at fs_high_hot the latch turned in the 10 nA conversion 0.18 us
before INTEG fell, in one short step, while INT stood 0.3 mV above VTH and
the upper comparator had not yet tripped (failure notes, section 19.4). k
stayed 1 and the 10 nA error reads -0.12%, but the turn came early by about
the comparator's delay. The same corner had no such edge with both CLK edges
ticked (commit c311f71). The miss is on the pending list.

The 1 uA error misses its 3% at one crossing, ff_cold_passives_high (ff,
1.98 V, 0 C, resistors and MIM high), where it reads +4.19%. There the lead,
long with the high passives, over-cancels a loop delay that is short with
fast devices in the cold, which is the case the CI corners do not reach
because they pair the MOS and passive corners. The LEAP-BOUNCE Architecture,
section 12.1, gives +4.2% for a run there with reltol 1e-4, so the figure is
the circuit's and not the solver's. It is not mended here. Over the other
thirteen corners the 1 uA error spans -1.79% (fs_low_hot) to +2.36%
(ss_cold), and 1 nA and 10 nA stay within 1.75% and 0.34%. VG sits 19 to
26 mV off VTL between the turns, within the 35 mV rows.

The supply current row, which holds at tt alone, is printed at every corner
by these runs and reads up to 129.0 uA at fs_high_hot.

4 Solver accuracy
=================

.. include:: crossings_solver.rst

The harness's trtol = 0.3 changes the rebuilt current of the 1 uA conversion
at ff_cold_passives_high by +0.010% against reltol 1e-4 added to the same
settings, well inside the 0.3% allowed, and neither run has an unexplained
turn. The same conversion at trtol = 1, the setting before, read 947.03 nA
with ten unexplained edges, 2.34% above the reltol run (failure notes,
section 19.1).
