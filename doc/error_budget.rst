.. ----------------------------------------------------------------------------
.. error_budget.rst  error budget with the loop delay and the lead
.. ----------------------------------------------------------------------------

==============================
LEAP-BOUNCE error budget
==============================

1 Loop delay and the lead
=========================

Every traversal of INT between VTL and VTH ends one loop delay t_d after the
threshold is crossed, so it covers 1 V + 2 s t_d of capacitor voltage at a
ramp slope s = I / C, while the rebuild counts 1 V. The lead resistor R in
series with the MIM makes each comparator trip R C early, so a traversal
covers 1 V + 2 s (t_d - R C). Against the line through the origin and the
100 nA result, a current I then reads an error of about

    e(I) = -2 (s(I) - s(100 nA)) (t_d - R C)

which is -0.18% per ns of residual delay at 1 uA, and +0.02% per ns at the
residue-only points (200 pA to 10 nA), which see no delay of their own.

The delay has three parts. The table below gives each with the run that
measured it, at tt.

.. list-table::
   :header-rows: 1

   * - Part
     - At 1 V/us (ns)
     - Run
   * - Comparator, schematic
     - 16.0 up, 22.3 down
     - comparator_trip, signoff sim, tt, schematic
   * - Comparator, extracted
     - 38.1 (worst of both)
     - comparator_trip, signoff sim, tt, extracted comparator
   * - Comparator, latch and steering to the copy swap, schematic
     - 16.0 at VTH, 23.1 at VTL
     - loop_delay, signoff sim, tt, schematic
   * - Integrator ramp following (slope over unity-gain frequency)
     - about 35
     - capacitance, VG moves 3 mV at 0.1 V/us with a 4.5 MHz loop

With the core extracted the whole delay is about 66 ns at tt, taken from a
linearity run with a 60 kohm lead that read -1.14% at 1 uA. The lead is
70 kohm of res_high_po (W = 0.35 um, L = 69.3 um) with the 1 pF MIM, so R C
is 70 ns at tt. The resistor and MIM corners move R C by about +27% at
ss_cold and -24% at ff_hot, while the delay moves only by the comparator's
few ns. The full sign-off run of commit e81269e read +0.93% (tt), +2.15%
(ss_cold) and -2.46% (ff_hot) at 1 uA, so the residual t_d - R C is about
-5 ns at tt, -12 ns at ss_cold and +14 ns at ff_hot. The lead was sized to balance
ss_cold against ff_hot, so the row holds at every corner with about 0.5% to
spare, not the 1.5% that the first revision aimed at.

2 Budget
========

The table below redoes the allocation of the plan for the worst corner with
the residual delay of section 1, the delay term of the 100 nA line, and the
buffer pair step in the 10 nA column. Systematic terms add, and the 3-sigma
random terms add as a root sum of squares. Measured 3-sigma figures are from
the mismatch testbench of the same run (30 samples at tt).

.. list-table::
   :header-rows: 1

   * - Source
     - Figure
     - 1 nA
     - 10 nA
     - 1 uA
   * - Residual loop delay, worst corner
     - +14 ns at ff_hot
     - 0.3%
     - 0.3%
     - 2.5%
   * - Trip points against VTL or VTH, systematic
     - 0.6 mV measured
     - 0.1%
     - 0.1%
     - 0
   * - Charge onto VG at each bounce
     - 1 fC
     - 0.1%
     - 0.1%
     - 0
   * - Charge at the end of SETTLE and at hold
     - 0.31 fC reset, 0.08 fC hold, measured
     - 0.4%
     - 0.04%
     - 0
   * - Reference read settling
     - 0.1 mV
     - 0.1%
     - 0.01%
     - 0
   * - Buffer offset step, systematic
     - 0.06 mV measured
     - 0.01%
     - 0.01%
     - 0
   * - Leakage onto VG and the input node, 70 C
     - 7.3 pA darkness excess at ff_hot, measured, which also holds the two charges above
     - 0.7%
     - 0.07%
     - 0
   * - Systematic sum
     -
     - 1.7%
     - 0.6%
     - 2.5%
   * - Up/down copy mismatch, 3 sigma
     - 2.30%, measured
     - 1.15%
     - 1.15%
     - 0
   * - Trip spacing, 3 sigma
     - 7.4 mV extracted, measured
     - 0.7%
     - 0.7%
     - 0
   * - Trip point against reset level, 3 sigma
     - 7.9 mV integrator offset, measured
     - 0
     - 1.6%
     - 0
   * - Buffer pair step, 3 sigma
     - 3.9 mV, measured
     - 0.4%
     - 0.4%
     - 0
   * - Total, systematic plus random
     -
     - 3.1%
     - 2.8%
     - 2.5%

The 1 nA total exceeds the 3% row by this accounting, although the measured
error at 1 nA is 1.0% at the worst corner, because the random terms are not
simulated in the linearity testbench. The integrator offset, the trip spacing
and the darkness excess are each over their own budget and are listed as
pending.

3 Odd counts
============

With an odd count the rebuild subtracts the residue from k + 1, so the
reset level, which is VTL plus the integrator offset, enters twice. The
error is 2 V_os / VR. With the measured 7.9 mV at 3 sigma, 15 nA (VR = 1.5 V)
reads up to 1.1% off, 35 nA (VR = 3.5 V) 0.5%, and a 10 nA conversion that
ends just past its first bounce (VR near 1 V) 1.6%. The odd-count rows are
met at every corner without mismatch (0.49% and 0.36% worst), so this random
part is not in their figures.
