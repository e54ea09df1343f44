.. ----------------------------------------------------------------------------
.. failures_comparator.rst  comparator layout notes, third-stage columns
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
