.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=============================
LEAP-BOUNCE design review
=============================

1 Findings on the plan
======================

The plan was reviewed before design work by reading and arithmetic against the
specification. The table below keeps each finding with its failing case, its
severity, the fix taken into the design and the testbench or run that covers it.
Figures quoted in the last column are from the full sign-off run on the
schematic netlists of commit 9ad3ee2 unless a row names another run. The last
column says whether that coverage exists in the schematic channel now,
or which later part brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A passive integration node carries 70 to 200 fF of comparator, buffer,
       switch and wiring capacitance beside the 1 pF MIM, so the gain at 100 nA
       falls to 0.84 to 0.93 at tt.
     - serious
     - Active integrator with the MIM in its feedback, sized for 1.00 pF at tt.
     - ``channel`` (gain_100n) at every corner, and ``capacitance``
       (cap_040_pf, cap_090_pf, cap_140_pf). Both exist.
   * - 2
     - The comparator pairs change the node capacitance near each threshold,
       so the 1 nA residue sees 2% more capacitance than the sweep.
     - serious
     - INT is driven by the integrator, so input capacitance on INT carries no
       signal charge.
     - ``capacitance`` (cap_window_pct). Exists.
   * - 3
     - The copies' Early voltage near 9 V with drains on INT makes the copy
       current at INT = 0.45 V 5% above the sweep average.
     - serious
     - Copy drains stay at VG or VB. Both copies are cascoded.
     - ``copy_sweep`` at 200 pA, 1 nA, 100 nA and 1 uA, IOUT 0.38 to 0.42 V,
       every corner. Exists.
   * - 4
     - The error budget did not close at 1 nA, 10 nA or 200 pA.
     - serious
     - New allocation with tighter trip points, charges, leakage and
       reference settling, and a 2 us SETTLE.
     - ``linearity`` and ``dim`` at every corner exist. The 30 mismatch seeds
       through the model come with the model.
   * - 5
     - RESET moved the copy drains by up to 1 V and kicked the mirror gate, so
       the next conversion read 2 to 4% high.
     - serious
     - Copy drains stay at VG or VB in every phase.
     - ``back_to_back`` (1 nA after 1 uA against a fresh 1 nA) and
       ``back_to_back_dim`` (200 pA at 70 C after 1 uA and the 50 ms input
       start-up time, against a fresh 200 pA, row within 3%). Both exist.
   * - 6
     - The tester's 100 Mohm shunt draws 4 nA at VB, 20% of the 20 nA point.
     - serious
     - Test rows divide by the current measured into ATEST.
     - ``testmode`` prints atest_shunt_na (4 nA expected). Exists.
   * - 7
     - ATEST near 0 V leaks into the input at ff_hot, and entering test mode
       dumps 10 pF x 0.5 V through the input stage.
     - serious
     - T-switches parked at VB on both inputs, TM stable 0.2 ms before START.
     - ``dim`` runs with ATEST at 0 V through 100 Mohm at every corner, and
       ``testmode`` raises TM 0.2 ms before START. Both exist.
   * - 8
     - SW gated by INTEG read every odd count one too high.
     - serious
     - The latch inputs are gated, SW freezes, and the count uses the frozen
       SW, captured 24 CLK after INTEG falls.
     - ``odd_counts`` at 15 nA and 35 nA exists. The logic bench with SW edges
       near INTEG comes with the logic bench.
   * - 9
     - The input stage needs milliseconds to settle at 200 pA after power-up
       or a bright-to-dim step, and no bench showed it.
     - serious
     - Locked start-up row of 50 ms, GP decoupling only as ripple needs.
     - ``startup`` (settle_ms from a VDD ramp, against the diode current) at
       every corner exists, 44.1 ms worst (ss_cold). ``startup_step`` (step_settle_ms after a step from 1 uA to
       200 pA, row of 50 ms) exists, and ``testmode_exit`` covers a
       bright-to-dim step after test mode.
   * - 10
     - A wrapping rises counter made 6 uA read as 540 nA.
     - serious
     - Saturating rises counter, sticky MAX, COUNT = min(k, 255). Since
       commit 9bfc01f an overflow at SW edge 257 also ends the integration,
       and the logic fault sets that flag one rise early.
     - ``overrange`` at 3 uA on transistors exists. It reads MAX at tt and
       ff_hot but k = 249 at ss_cold, which is listed as open. The sweep over 250 to
       1100 edges comes with the logic bench, and 100 uA with the model.
   * - 11
     - An analog 20 MHz clock made CI exceed 30 minutes.
     - serious
     - CLK is an XSPICE digital source, overrange on transistors at 3 uA
       only.
     - Run time of every testbench at tt, in the run-time record. The 100 nA
       channel transient takes 31 s and the full run 8 min on 8 cores.
   * - 12
     - The residue reference is read through the buffer's PMOS pair and the
       hold level through its NMOS pair, so the pair offset step enters r.
     - minor
     - 1 mV systematic budget, the buffer is in the mismatch testbench.
     - ``mismatch`` prints buffer_offset_step_mv with no row (3.1 mV at
       3 sigma in a ``signoff sim`` of the testbench, schematic, 30 samples
       at tt), and ``buffer_offset`` holds its systematic part within 1 mV.
       Both exist.

2 Cases from the second review
==============================

A second reading of the plan and the specification gave three more cases.
Each was checked on the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - After a 500 nA test the input stage recovers at 200 pA only through the
       decaying mirror current, so a conversion 0.2 ms after TM falls reads
       several times too high.
     - serious
     - The 0.2 ms rule applies to entering test mode only. After TM falls the
       datasheet asks for the input start-up time before START.
     - ``testmode_exit`` (exit_shift_pct, 500 nA test, then 200 pA after a
       50 ms wait) exists and is met within 0.23% at every corner.
   * - 14
     - The test-mode rows pass with the diode switch stuck closed, because a
       dark diode adds only 44 pA to 20 nA.
     - serious
     - The diode stays lit at 1 uA through both ATEST runs and their settling.
     - ``testmode`` keeps 1 uA on PD through both ATEST runs. Exists and
       is met at every corner.
   * - 15
     - INT reaching VTH as INTEG falls lets the gate cut the set pulse short,
       and a runt pulse on SW adds two counts.
     - serious
     - A metastability filter on the latch outputs, so SW changes once and
       fully or not at all.
     - ``latch_race`` sweeps UP and DOWN against INTEG's falling edge on
       transistors. Exists, with no runt pulse at any corner.

3 Findings on the first cut
===========================

The review of the revision after the first cut gave findings 16 to 24. The
table below keeps each with the fix taken and the testbench or run that
covers it. Its figures are worst over tt, ss_cold and ff_hot in the full
sign-off run named in the README's results section, with the input stage,
copy, int_cap and comparator extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Every traversal is longer than 1 V by twice the slope times the loop
       delay, so the error grows with the current, and the extraction adds
       delay.
     - serious
     - A lead resistor in series with the MIM (res_high_po, bypassed by a
       1 pF MIM), sized for the whole loop delay of the extracted core
       (comparator, latch, steering and the integrator's ramp following).
     - ``linearity`` error_1u at every corner. ``loop_delay`` prints the delay
       from INT crossing a threshold to the copy swap at 0.1 and 1 V/us with
       no row. The error budget of the loop delay is in the error budget
       document, section 2. The lead's time constant follows the resistor and
       MIM corners while the delay does not, so the 1 uA error spreads over
       the corners.
   * - 17
     - An unbypassed lead put a pole inside the integrator loop, and at ff_hot
       1 uA read 9.9% high with SW pulses of 2 to 3 ns.
     - serious
     - The lead is bypassed by a 1 pF MIM, and the integrator was
       recompensated for the comparators' load (0.5 pF Miller capacitor, an
       output stage of 32 uA and a tail of 3 uA since the overrange fix of
       finding 19). Single-point latch flips that the solver accepted
       were traced and removed by Gear integration and gmin = 1e-15 (failure
       notes, section 10.2).
     - ``integrator_loop`` in reset and in integration with the lead, both
       comparators, the latch inputs and the residue buffer on INT
       (integrator_phase_margin). The ff_hot linearity run.
   * - 18
     - The comparators' trip spacing was 51.9 mV at 3 sigma.
     - serious
     - Three comparator designs within 20 uA, recorded in the failure notes,
       section 7. The third, a three-stage resistor-loaded preamplifier with
       pairs of 60 and 300 um2 a device, is drawn, and two layout attempts
       with a doubled first-stage load (failure notes, sections 9.11 and
       9.12) bring the extracted spacing within 6 mV.
     - ``mismatch`` (comparator_spacing, schematic in the channel
       configuration) and ``comparator_mismatch`` in the comparator's own
       configuration, on the extracted comparators.
   * - 19
     - 3 uA at ss_cold read k = 249 without MAX.
     - moderate
     - The copies follow the diode to 10 uA (failure notes, section 9.15).
       The integrator lost VG above about 3 uA, because its 16 uA load could
       not source the rise copy and slew INT together and its first stage
       slewed at 4 V/us. The load is now 32 uA and the tail 3 uA (section
       10.10).
     - ``overrange`` at 3, 4 and 10 uA at every corner (overrange_max), and
       ``copy_sweep`` (copy_ratio_4u).
   * - 20
     - A conversion 0.2 ms after TM falls reads 200 pA about eight times high.
     - moderate
     - The input start-up time applies after TM falls.
     - ``testmode_exit`` at every corner.
   * - 21
     - Darkness read -6.8 pA at tt.
     - serious
     - Two causes found in the waveforms (failure notes, section 10.3): the
       default gmin across every junction, and the IOUT park opening while
       the hold switch joins IOUT to VG. The harness uses gmin = 1e-15, and
       the park is 1.26 um with half-size dummies on IOUT.
     - ``darkness`` dark_excess at every corner against the line through a
       100 nA result, limit 6 pA (0.2 fC at the end of SETTLE and at hold,
       and 1 pA of leakage on each of VG and the input node). The first
       figure, without that line, counted the MIM's corner (failure notes,
       section 10.11).
   * - 22
     - A runt on UP or DOWN during integration might turn the latch part way,
       so the filter passes a full SW pulse and the counter takes two edges.
     - serious
     - Shown harmless, no change to the latch.
     - ``latch_runts`` drives runts of 0.1 to 3 ns through the comparator's
       output stage on UP and DOWN from either state and bisects the width
       that just turns the latch (latch_runts_integrate, no returning pulse).
   * - 23
     - The drawn copy's locked row was its mismatch, which a capacitance
       extraction cannot move.
     - moderate
     - The row is the charge into IOUT at a turn of SW, within 1 fC.
     - ``copy_edge`` in the copy's own configuration, on the extracted copy.
   * - 24
     - The error budget set the 100 nA line's delay term to zero and left the
       buffer pair step out of the 10 nA column.
     - minor
     - The budget is redone with the chosen loop delay and the lead.
     - The error budget document, and ``linearity`` at every corner.

4 Findings on the drawn core
============================

The review of the drawn core gave findings 25 to 27. The table below keeps
each with the fix taken and the testbench or run that covers it. The
crossing figures are from ``make crossings-linearity`` (the corner crossings
document, section 3), and the others from the CI run named in the README's
results section, with the input stage, copy, int_cap and comparator
extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - At fs, 1.62 V, 70 C the 1 uA error was -6.35% and VG sat about 43 mV
       off VTL between the turns.
     - serious
     - Two causes found from the operating point (failure notes, sections
       11.1 and 11.2). The integrator's low-threshold pair ran in triode over
       a standard NMOS mirror, which halved its gain and unity-gain
       frequency. The mirror and driver are now low-threshold NMOS. The lower
       comparator's PMOS pair ran in triode for the same reason, which
       doubled its delay. Its well is now held at VDD through a 160 ns
       filter. The lead is unchanged.
     - ``linearity`` with the core extracted at the eight sf and fs crossings
       (1.62 and 1.98 V, 0 and 70 C), the two passive crossings and the CI
       corners (``make crossings-linearity``); project rows
       vg_offset_rise_1u and vg_offset_fall_1u (35 mV, from the error
       budget) in ``linearity`` at every corner; ``integrator_loop`` in
       reset and integration with the comparators, latch and buffer on INT.
   * - 26
     - The comparator's trip spacing read 6.01 mV at 3 sigma, 1.15 mV of it a
       mean made by 12 mV/us ramps.
     - serious
     - Both mismatch testbenches ramp at 0.5 mV/us over 8 mV either side of
       each threshold, and a nominal run at 0.5 and 0.25 mV/us moves the
       spacing by 0.045 mV (failure notes, section 11.3). Area went to the
       second-stage pairs and the third-stage mirror, and the layout keeps
       the two sides of each node apart (sections 11.4 to 11.9).
     - ``comparator_mismatch`` in the comparator's configuration and
       ``mismatch`` in the channel's (comparator_spacing, 30 fixed samples,
       4.8 mV target in both).
   * - 27
     - CI took 28 of its 30 minutes before the model and the flow.
     - moderate
     - The idle clock between conversions runs at 1 kHz instead of 100 kHz,
       which saves about 85 s of CPU time in each run with a 50 ms wait. No
       figure was dropped.
     - The testbench run times document, from the CI run.

5 Findings on the whole specification
=====================================

The review of the channel with the whole specification built gave findings
28 to 37. The table below keeps the four that concern the solver, the run
time and the records, with the fix taken and the run that covers it.
Findings 28, 30, 33, 34, 35 and 37 (the lead against temperature and the
passives, and the model at the bright end) are open and belong to the next
revision of the loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - At ff, 1.98 V, 0 C with resistors and MIM high the latch exchanged
       states within one step with no comparator output and went back, two
       false counts, and no check could see a flip at any corner.
     - serious
     - Each conversion record carries the UP pulses that began while SW was
       low, the DOWN pulses that began while SW was high and the SW edges of
       INTEGRATE, and rebuild.py reports the edges that they leave
       unexplained. The count showed flips at the CI corner ff_hot too (16
       in the linearity testbench), most of them turns about 10 ns early.
       The harness sets trtol = 0.3 (failure notes, section 19.1).
     - Rows unexplained_turns_BENCH (at most 0) in all eleven channel
       testbenches and the model testbench at every corner
       (all 0 at tt, ss_cold and ff_hot in the CI run on commit c65b60c); linearity at ff, 1.98 V, 0 C, high in the corner
       crossings document, section 3.
   * - 31
     - CI used 251 CPU-minutes, past what a 2-core machine finishes in 120
       minutes, and the model fault reran the model's transistor
       conversions at three corners.
     - serious
     - Where a conversion's time goes was measured first (failure notes,
       sections 19.1, 19.2 and 19.4): the clock tick, about 90% of a 100 nA
       conversion, cannot be removed without time reversals in the Icarus
       bridge, but the logic acts on rising edges only, so only those are
       ticked now. An overflow ends the integration at SW edge 257. The
       model's line errors have a testbench of their own with no transistor
       conversions, so the model fault reruns 1.8 instead of 7.8 CPU-minutes
       a corner. No figure, row or corner left CI.
     - The testbench run times document, from the final clean-clone run
       (the CI run on commit c65b60c used 220 CPU-minutes in 40 minutes, and
       the one on commit 75bc8ae 310 in 55, so both limits are still missed
       and stand on the pending list).
   * - 32
     - The crossings record and other documents named runs on commits that
       the history no longer holds.
     - moderate
     - The crossings were rerun, the logic bench, the flow and the counter
       fault rerun, and every other reference to a lost commit rephrased as
       a revision no longer in the history.
     - The corner crossings document (block testbenches on commit c311f71,
       linearity and solver accuracy on commit 926af6e), the
       logic document, section 5, and a check of every commit hash in the
       documents against git log.
   * - 36
     - reltol 1e-4 everywhere would raise CI's conversions by about 1.6
       times, and a turn check alone cannot see solver error that adds no
       turn.
     - serious
     - trtol = 0.3 removed every unexplained edge at the CI corners and at
       ff, 1.98 V, 0 C, high, at 1.06 times the Newton iterations at 100 nA
       and 1.24 to 1.29 times at 1 uA, against 1.7 times for reltol 1e-4.
       With the tick on rising CLK edges one edge remains at the crossing
       fs, 1.98 V, 70 C (failure notes, section 19.4), on the pending list.
     - The solver-accuracy record (make solver-accuracy on commit 926af6e),
       in the corner crossings document, section 4: the 1 uA conversion at
       ff, 1.98 V, 0 C, high reads 925.44 nA at the harness's settings and
       925.35 nA with reltol 1e-4 (+0.010%, 0.3% allowed).
   * - 37
     - The supply row counted the analog top only; the logic at 20 MHz added
       38.6 uA.
     - serious
     - Gated sequencer clock and a small clock tree; 121.8 uA remains, on the
       pending list.
     - ``supply`` testbench, row supply_current_channel (failure notes,
       section 20).
   * - 38
     - Start-up was timed against the copy's own current at default gmin;
       the ripple stretch goal held at one phase only.
     - moderate
     - gmin 1e-14, Gear, diode reference; phase dependence stated.
     - ``startup`` at every corner and crossing; ``ripple_delay`` sweep at
       ff_hot.
   * - 39
     - The top contact slot of every res_high_po strip broke licon.15 and
       licon.8; the sign-off deck checks the first only inside areaid:core
       and the second nowhere.
     - moderate
     - Both slots against the body (failure notes, section 9.19).
     - tests/test_layout.py on every drawn leaf.
