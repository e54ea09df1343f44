.. ----------------------------------------------------------------------------
.. failures_copy.rst  copy headroom and ratio spread notes
.. ----------------------------------------------------------------------------

9.11 Copy headroom above full scale
-----------------------------------

Above full scale the overrange testbench read 3 uA as k = 238 and 10 uA as
218 to 234 at ss_cold, without MAX, and the copies were thought to stop
following the diode near 2.8 uA. The extracted input stage and copy were
run from 1 to 10 uA in the copy harness, with IOUT held at 0.35, 0.40 and
0.45 V. Both copies followed the diode at every corner, as the following
table shows for IOUT at 0.40 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise copy at 4 uA, 10 uA
     - Fall copy at 4 uA, 10 uA
     - GP and IN at 10 uA (V)
   * - tt
     - 0.989, 0.987
     - 1.001, 1.000
     - 0.48, 0.37
   * - ss_cold
     - 0.986, 0.983
     - 1.000, 0.999
     - 0.26, 0.21
   * - ff_hot
     - 0.992, 0.990
     - 1.001, 1.001
     - 0.72, 0.40

At ss_cold and 10 uA the NMOS pair of the input stage (XN2) leaves
saturation, because GP falls to 0.26 V, and IN drops from 0.4 V to 0.21 V.
The diode current still flows through XP1M, so the copies do not see it. At
ss_cold the rise copy keeps 95% of its current down to an IOUT of about
0.14 V at 4 uA and 0.17 V at 10 uA, and the fall copy up to about 1.4 V and
1.3 V.

The waveforms of the channel at 4 uA and ss_cold (overrange, 30 us, with
VG, IOUT, INT and the copy current saved) show the limit. After the lower
turn INT has fallen to 0.14 V, and it then rises at about 3.3 V/us, while
4 uA on the high-corner MIM needs 3.6 V/us. VG falls to 0.09 V within
0.15 us and stays there through the rise phase, so the rise copy sinks
3.2 uA with its drain at 0.08 V. During each fall phase VG rises to 0.82 V
and IOUT to 1.08 V, where the fall copy still delivers 3.98 uA. The count
above full scale is set by the integrator's swing and slew, not by the
copies. With the cell of section 9.13 the same run shows VG at 0.14 V and
3.32 uA in the rise phases (medians from 20 to 30 us), and the overrange
testbench reads k = 237, 222 and 217 at 3, 4 and 10 uA at ss_cold, none
with MAX.

The copy_sweep testbench now prints the lower copy ratio at 4 uA over IOUT
from 0.35 to 0.45 V (ratio_4u), with a row of at least 0.95.

9.12 Sources of the copy ratio spread
-------------------------------------

copy_sweep read a ratio spread of 1.15% at ff_hot with both cells extracted,
against the 1% row. The ratios of the extracted cells of commit cc22e96, from
one operating point a current in the copy harness with IOUT at 0.4 V, are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner, gmin
     - Rise copy at 1 nA, 100 nA, 1 uA
     - Fall copy at 1 nA, 100 nA, 1 uA
   * - tt, 1e-12
     - 1.0015, 0.9983, 0.9936
     - 1.0095, 1.0005, 1.0004
   * - ss_cold, 1e-12
     - 1.0003, 0.9959, 0.9906
     - 1.0077, 1.0005, 1.0002
   * - ff_hot, 1e-12
     - 1.0041, 1.0004, 0.9964
     - 1.0121, 1.0007, 1.0006
   * - tt, 1e-15
     - 1.0060, 0.9983, 0.9943
     - 1.0006, 1.0008, 1.0015
   * - ss_cold, 1e-15
     - 1.0046, 0.9950, 0.9905
     - 1.0011, 1.0008, 1.0003
   * - ff_hot, 1e-15
     - 1.0089, 1.0005, 0.9964
     - 1.0025, 1.0006, 1.0006

Two errors overlap. The fall copy's excess at 1 nA (0.8 to 1.2%) is ngspice's
default gmin. Across the PMOS junctions of the steering switches and the
cascodes it injects about 7 pA into FALL, RISE and IOUT from their wells,
which raises the fall copy and lowers the rise copy, and it adds about 2 pA
on the diode side. With gmin at 1e-15 the fall copy's excess is 0.25% at
ff_hot, which is the junction leakage at 70 C. The rise copy falls by 1.2 to
1.4% from 1 nA to 1 uA at every corner, and the default gmin hid part of it.
Its NMOS mirror was self-cascoded, with the diode side's drain at RD and the
output's at RISE = 0.4 V. RD rises from 0.2 to 0.34 V at 1 nA to 0.52 to
0.6 V at 1 uA, and the output current moved by about 0.5% for 100 mV of
drain, so the ratio followed RD. The schematic, with single devices of
64 um and 40 um, drifted by 1.3 to 1.4% as well, so the finger width of
section 9.5 is not the cause.

9.13 Cascode bias for the rise mirror
-------------------------------------

The NMOS mirror was first varied in the copy harness with the extracted
input stage and a schematic copy written as the drawn fingers (four of
10/16 and four of 10/0.5 on each side of the mirror), with gmin at 1e-14. The following table gives the rise copy's spread from
1 nA to 1 uA for each variant. The drawn fingers here carry their own
diffusions, so the 70 C leakage and the ff_hot figures are higher than in
the extraction.

.. list-table::
   :header-rows: 1

   * - NMOS mirror
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
   * - self-cascode, cascodes 10/0.5 (as drawn)
     - 1.30
     - 1.46
     - 1.75
   * - self-cascode, cascodes 10/1
     - 0.94
     - 0.99
     - 1.48
   * - self-cascode, cascodes 10/2
     - 1.05
     - 1.17
     - 1.51
   * - self-cascode, sixteen cascode fingers of 10/0.5
     - 0.33
     - 0.45
     - 0.84
   * - cascodes on VCN from a quarter copy
     - 0.14
     - 0.26
     - 0.72

The cascodes now take their gate from VCN, a bias made by a quarter copy of
GP (XBM, W = 4 um, L = 4 um, with XBC of 4/0.5) into a diode of W = 1 um,
L = 8 um (XBN), so ND and NO sit at one level whatever RD does. XBM needs no
matching and is short, which keeps its gate charge off GP. The bias costs a
quarter of the diode current. XBN sits beside the NMOS cascodes and XBM and
XBC beside the PMOS cascodes, and the cell grew by 0.7% for the VCN track
in the middle channel. At ss_cold the rise copy keeps 95% of its current
down to an IOUT of 0.125 V at 4 uA and 0.175 V at 10 uA.

copy_sweep now runs with gmin at 1e-14. At 1e-15 the ratios scattered by
about 0.2% from one current to the next at tt and ss_cold, where ngspice's
operating point of the parked nodes is poorly defined, and at 1e-14 a
junction carries about 0.01 pA. The figures of copy_sweep are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Ratio spread, 1 nA to 1 uA (%), extracted
     - 0.173
     - 0.271
     - 0.229
   * - Ratio spread (%), schematic
     - 0.159
     - 0.227
     - 0.307
   * - Lower copy ratio at 4 uA, IOUT 0.35 to 0.45 V, extracted
     - 0.9995
     - 0.9980
     - 1.0000
   * - Rise and fall ratio at 10 uA, extracted
     - 0.9979, 1.0005
     - 0.9959, 0.9987
     - 0.9987, 1.0010

The other figures of the copy and the input stage moved as follows (signoff
sim with the copy and input stage extracted, commit cc22e96 against this
cell). The mismatch samples are not the same draws, because the three new
devices take their place in ngspice's random sequence ahead of the
integrator and the comparators. In the same runs the comparator spacing
read 8.49 mV against 7.38 mV and the integrator offset -6.88 mV against
-7.91 mV at 3 sigma, although neither cell changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Turn charge (copy_edge), tt, ss_cold, ff_hot (fC)
     - -0.869, -0.855, -0.867
     - -0.860, -0.835, -0.860
   * - Start-up at 200 pA (startup), tt, ss_cold, ff_hot (ms)
     - 32.7, 36.0, 27.2
     - 33.7, 36.3, 27.3
   * - 1 uA to 200 pA step (startup_step), tt, ss_cold, ff_hot (ms)
     - 6.01, 5.79, 5.26
     - 5.98, 5.76, 5.26
   * - Up/down copy, 3 sigma of 30 samples (mismatch), tt (%)
     - 2.30
     - 2.01
   * - Darkness excess (darkness), tt, ss_cold, ff_hot (pA)
     - -1.70, -0.53, 7.27
     - -1.81, -0.44, 6.62
   * - Copy area (um2)
     - 11775
     - 11858
