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
     - 16.0 up, 24.0 down
     - comparator_trip, signoff sim, tt, schematic
   * - Comparator, extracted
     - 28.0 up, 36.2 down
     - comparator_trip, signoff sim, tt, extracted comparator
   * - Comparator, latch and steering to the copy swap, comparator extracted
     - 28.4 at VTH, 39.1 at VTL
     - loop_delay, signoff sim, tt, comparator extracted
   * - Integrator ramp following (slope over unity-gain frequency)
     - about 27
     - integrator_loop, 5.8 MHz unity-gain frequency at tt

With the core extracted the whole delay was about 66 ns at tt with the
comparator of section 9.10 of the failure notes. The resized comparator and
the faster integrator of section 10.10 shortened it, and the lead is now
61 kohm of res_high_po (W = 0.35 um, L = 60.4 um) with the 1 pF MIM, so R C
is about 61 ns at tt. The resistor and MIM corners move R C by about +27% at
ss_cold and -24% at ff_hot, while the delay moves only by a few ns. The CI
run on commit db98eb8 read +0.91% (tt), +2.67% (ss_cold) and -2.58%
(ff_hot) at 1 uA, so the residual t_d - R C is about -5 ns at tt, -15 ns at
ss_cold and +14 ns at ff_hot. The lead balances ss_cold against ff_hot, so
the row holds at every corner with about 0.3% to spare, not the 1.5% that
the first revision aimed at. A 70 kohm lead read +4.53% at ss_cold and
-1.25% at ff_hot with the same loop (linearity, signoff sim).

At fs and 70 C both the integrator's pair and the lower comparator's pair ran
in triode (failure notes, sections 11.1 and 11.2), which added about 22 ns
of integrator slope error and 40 ns of delay at VTL, and the 1 uA error
reached -6.35%. With the low-threshold mirror and the filtered comparator
well, loop_delay at tt reads 28.6 ns at VTH and 36.3 ns at VTL, and the
integrator's slope error shows as VG between 19.0 and 26.2 mV off VTL on
the ramps at 1 uA over every crossing. The lead is unchanged. Over the
thirteen corners of the corner crossings document, section 3, run with the
core extracted on a revision between commits d9081bb and f569db5 that is no
longer in the history, the 1 uA error spans -1.69% at fs, 1.62 V, 70 C
to +2.35% at ss_cold, so the residual delay spans about -13 ns to +9 ns
around its tt value. The project rows vg_offset_rise_1u and
vg_offset_fall_1u hold VG within 35 mV of VTL on the 1 uA ramps, which is
the integrator's 27 ns at tt and 8 ns more, 1.4% of the 3% at 1 uA.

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
     - -15 ns at ss_cold
     - 0.3%
     - 0.3%
     - 2.7%
   * - Trip points against VTL or VTH, systematic
     - 0.7 mV measured
     - 0.1%
     - 0.1%
     - 0
   * - Charge onto VG at each bounce
     - 1 fC
     - 0.1%
     - 0.1%
     - 0
   * - Charge at the end of SETTLE and at hold
     - 0.03 fC reset, 0.11 fC hold, measured
     - 0.14%
     - 0.01%
     - 0
   * - Reference read settling
     - 0.1 mV
     - 0.1%
     - 0.01%
     - 0
   * - Buffer offset step, systematic
     - 0.07 mV measured
     - 0.01%
     - 0.01%
     - 0
   * - Leakage onto VG and the input node, 70 C
     - 1.7 pA darkness excess on the 100 nA line at tt, measured, which also holds the two charges above
     - 0.17%
     - 0.02%
     - 0
   * - Systematic sum
     -
     - 0.9%
     - 0.6%
     - 2.7%
   * - Up/down copy mismatch, 3 sigma
     - 2.01%, measured
     - 1.0%
     - 1.0%
     - 0
   * - Trip spacing, 3 sigma
     - 5.6 mV extracted, measured
     - 0.56%
     - 0.56%
     - 0
   * - Trip point against reset level, 3 sigma
     - 7.4 mV integrator offset, measured
     - 0
     - 1.5%
     - 0
   * - Buffer pair step, 3 sigma
     - 4.2 mV, measured
     - 0.42%
     - 0.42%
     - 0
   * - Total, systematic plus random
     -
     - 2.1%
     - 2.5%
     - 2.7%

All three totals are within the 3% rows by this accounting. The random terms
are not simulated in the linearity testbench, which reads 0.25%, 0.30% and
2.67% at the worst corners. The integrator offset is over its own budget and
is listed as pending.

3 Odd counts
============

With an odd count the rebuild subtracts the residue from k + 1, so the
reset level, which is VTL plus the integrator offset, enters twice. The
error is 2 V_os / VR. With the measured 7.4 mV at 3 sigma, 15 nA (VR = 1.5 V)
reads up to 1.0% off, 35 nA (VR = 3.5 V) 0.4%, and a 10 nA conversion that
ends just past its first bounce (VR near 1 V) 1.5%. The odd-count rows are
met at every corner without mismatch (0.26% and 0.22% worst), so this random
part is not in their figures.
