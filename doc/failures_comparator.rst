.. ----------------------------------------------------------------------------
.. failures_comparator.rst  comparator notes, third-stage columns and gain
.. ----------------------------------------------------------------------------

9.11 Third stage in columns
---------------------------

On the floorplan of section 9.10 the third stage's nfets sat at the right end
of the lower row and its pfets about 25 um further right in the upper row, so
G3, O3, O4, XC and OUT each ran 20 to 32 um along the channel on neighbouring
tracks. O3 carried 15.3 fF of wiring (6.9 fF of it to G3) and O4 11.6 fF
(3.7 fF to XC and 2.3 fF to O3). Both are high-impedance nodes driven by
1 uA, and on the 12 mV/us ramp of the mismatch testbenches their load reads
as trip delay. The extracted netlist was simulated with these capacitors
removed one group at a time (comparator_mismatch, tt, 30 samples). Without
the O3 wiring the mean fell from 1.88 mV to 1.24 mV, and with the wiring
moved to VSS instead of removed it fell to 1.30 mV, so the load and the
coupling between the inverting nodes each account for about half.

The third stage is now drawn in columns, with every nfet below the pfet that
shares its drain or gate (pair under mirror, XT4 under XM4, and each output
inverter's nfet under its pfet), and n3 is placed so that the columns line
up across the channel. XT3 moved to the right end of n3. G3 and O3 rise from
opposite ends of their bars, XT4 has its drain on the left and its gate pad
on the right, so O4 no longer runs beside NB, and the tracks of O3 and O4
are no longer neighbours. The F1 and F2 tracks grew by 14 um to reach the
pair, which costs little because those nodes are loaded by 150 kohm.

The extracted wiring and the figures at tt are given below. Spacing is the
3 sigma figure of 30 samples in each testbench, and delay is from
comparator_trip.

.. list-table::
   :header-rows: 1

   * - Figure
     - Floorplan of section 9.10
     - Third stage in columns
   * - Wiring on O3, O4 (fF)
     - 15.3, 11.6
     - 8.2, 8.5
   * - comparator_mismatch spacing (mV)
     - 6.82
     - 5.84
   * - mean, sigma (mV)
     - 1.88, 1.65
     - 0.97, 1.63
   * - lower trip sigma (mV)
     - 1.66
     - 1.61
   * - mismatch spacing, channel testbench (mV)
     - 7.38
     - 7.38
   * - mean, sigma (mV)
     - 1.04, 2.11
     - 0.74, 2.21
   * - lower trip sigma (mV)
     - 1.58
     - 1.88
   * - Delay at 1 V/us, up and down (ns)
     - 38.1 (down)
     - 26.0, 32.4

The mean is now within 0.1 mV of its value with no third-stage wiring at all
(0.92 mV), and the comparator's own row is met. The channel testbench is not
helped, because its samples spread the lower trip point more. Every change to
the layout renumbers the extracted devices and so redraws which random
values fall on which device, and the lower trip sigma of the channel
testbench moved from 1.58 mV to 1.88 mV with no change to any device. In
that testbench 3 sigma of the spacing alone is 6.6 mV, so the remaining
error is the spread and not the layout.

9.12 First-stage gain and third-stage area
------------------------------------------

With the third stage in columns the spread was left. On the schematic
(comparator_mismatch, tt, 60 samples) the lower trip point spread 1.48 mV.
Setting the threshold mismatch of one device family to zero at a time, with
the same samples, left 1.25 mV without the lvt pfets, 1.30 mV without the lvt
nfets, 1.12 mV without the standard nfets and 1.45 mV without the resistors.
The standard nfets were the largest part although the lower trip point is set
by the PMOS pair, because the third-stage pair of 0.5 um2 and the idle NMOS
pair of the second stage sat behind a first-stage gain of only 3.
Enlarging the third-stage pair alone four times brought the lower trip sigma
to 1.34 mV.

The cell was changed as follows.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
   * - XRA1, XRA2, XRB1, XRB2
     - 100 kohm
     - 200 kohm, four strips of 50 um
   * - XRBC
     - 85 kohm
     - 35 kohm, so that B1 and B2 stay near 0.6 V
   * - XM2A, XM2B, XQ2A, XQ2B
     - W = 8 um, L = 1 um
     - W = 4 um, L = 1 um, four fingers of 1 um
   * - XM3A, XM3B, XD3, XM3
     - W = 1 um, L = 0.5 um
     - W = 2 um, L = 1 um

The larger loads double the first-stage gains (about 8 for the NMOS pair and
6 for the PMOS pair), so every later stage counts for half. The smaller
second-stage pairs keep the first-stage nodes light. With them at 8 um2 and
both loads at 200 kohm the extracted delay at ff_hot rose to 48.4 ns, because
at ff_hot the NMOS pair still conducts at VTL and A2 recovers slowly from the
100 mV overdrive ahead of the step. XRA1 and XRA2 at 150 kohm gave 44.7 ns
there, but an extracted lower trip sigma of 1.24 mV against 1.02 mV (150
samples), since the NMOS path adds gain at VTL in the drawn cell.

The extracted figures are listed below. The first two rows are the 30-sample
rows of the two testbenches, and the third is comparator_mismatch over 150
other seeds (1001 to 1150), which varies less with the drawing of the
samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Third stage in columns
     - Gain and area
   * - comparator_mismatch spacing, mean, sigma (mV)
     - 5.84, 0.97, 1.63
     - 5.36, 1.39, 1.32
   * - mismatch spacing, mean, sigma (mV)
     - 7.38, 0.74, 2.21
     - 5.09, 0.88, 1.40
   * - comparator_mismatch, 150 samples (mV)
     - not run
     - 5.36, 1.13, 1.41
   * - Lower trip sigma, both testbenches (mV)
     - 1.61, 1.88
     - 1.42, 1.12
   * - Wiring on A2, B2, O3 (fF)
     - 22.8, 33.1, 8.2
     - 21.9, 33.2, 7.7

The comparator_trip figures of the new cell follow, extracted and, in
parentheses, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Delay at 1 V/us, up (ns)
     - 28.0 (16.0)
     - 30.1 (18.0)
     - 29.7 (18.0)
   * - Delay at 1 V/us, down (ns)
     - 36.2 (24.0)
     - 38.5 (26.4)
     - 44.4 (28.4)
   * - Upper trip point (mV)
     - 0.09 (0.02)
     - 0.12 (0.04)
     - 0.05 (-0.01)
   * - Lower trip point (mV)
     - -0.10 (-0.01)
     - -0.15 (-0.06)
     - 0.71 (0.73)
   * - Current at mid-rail (uA)
     - 18.3
     - 17.2
     - 19.2

Both spacing rows are now met and the delay is below that of the floorplan of
section 9.10 (38.1 ns at tt, 45.6 ns at ff_hot). The input pairs are
unchanged, so the load on INT is as before. The delay row of 5 ns is still
missed by the same margin.
